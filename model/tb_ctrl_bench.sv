// tb_ctrl_bench: self-checking bench of the controller (rtl/gelrange_ctrl.sv) running inside the
// real-number model (model/gelrange_model.sv, which instantiates it as ctrl).
//
// Built without MODEL_PARAMS, so the model runs on its nominal defaults (load_defaults()): equal
// arrays, no charge injection, no comparator offset, no range threshold error, noise off. The
// bench drives VINP and VINN with one DC level a frame about the common mode VREF/2, CLK at
// 32 MHz, RST_N, RPS_EN, SEL1, SEL2, TRIM1 and TRIM3, and checks each frame against the
// contract ("Gelrange: block interfaces and controller timing", sections "A conversion frame"
// and "Controller ports"):
//   code     within +/-1 of the expected code (below), read at rise c25 of each converting frame
//   READY    high for cycle c25 of each converting frame and nowhere else (sampled 7 ns after
//            every edge, and exactly one rising edge a converting frame, none in a flush)
//   SL1/SL2  set at rise c25 from the CDAC that converts: in RPS mode range 1 (Vd > VREF/3) ->
//            SL1, range 3 (Vd < -VREF/3) -> SL2, else neither; in conventional mode the selected
//            CDAC ({SEL2, SEL1} = 01 CDAC1, 00 CDAC2, 10 CDAC3, 11 CDAC2); held with CODE
//            between READYs
//   choice   trk_k high from fall c0 to fall c3 for the converting CDAC only, never in a flush
//   presets  prs_k (dut.prs[k]) high from rise c26 (converted CDAC, or every CDAC in a flush) or
//            rise c27 (idle CDACs in a refresh) to rise c29; from reset to rise c29 in frame 0;
//            each presetting CDAC's bottoms in its mode's preset pattern at rise c28, the others'
//            at the start pattern; after rise c30 each preset CDAC's top plates at the voltage
//            that equation (1) of the model gives for that preset (within 1 uV)
//   flush    frame 0 after reset and the frame after any change of RPS_EN, SEL1 or SEL2
//   refresh  every eighth frame after a flush
//   reset    while RST_N is low and until frame 0: READY, SL1, SL2 and CODE 0, every prs 1
// The scenario, 60 frames: every range and each conventional selection; levels 2 and 3 mV either
// side of both range boundaries, three more 10 mV from one, Vd = 0 and +/-0.95 VREF; range comparators held undecided (dut.r1p and dut.r1n, or dut.r3p and dut.r3n,
// forced low over the frame's choice) and conflicting (one forced to "in range" against the
// other's decision); a change of SEL1 in RPS mode, of RPS_EN both ways and of {SEL2, SEL1}
// through every value in conventional mode, with two flushes in a row; a trim change in
// conventional mode; three refreshes in RPS mode and one in conventional mode; two resets in the
// middle of a frame (one in the conversion, one in the preset, each with new pins), each followed
// by frames that must flush and then convert right. Trim words differ from 16 so that a
// conversion on the wrong CDAC moves the code as well as the flags.
//
// The expected code is the ideal binary search on the charge that each array of the converting
// CDAC samples, with the model's own parameters (dut.c_a, c_b, c_t, c_fix, c_cmp, q_inj0/1,
// v_os, vref, vcm) and the CDAC's trim word (TRIM1, 16 or TRIM3): at the sampling instant the
// node holds Q = V_in C_s - Q_b (bit 6 and the selected trim units on TOP, the start pattern
// elsewhere), plus the comparator node's VCM C_cmp when it joins; each decision compares the two
// sides' (Q + sum C_i Vb_i) / C with the bits decided so far, and moves bit 9-i as the contract
// says. So the code's gain, its trim dependence and its wiring capacitance come from the model,
// and the bench checks that the controller runs the model as the contract says. The model's
// code can differ from this by one and still be right: it samples the tracked voltage of a
// first-order RC (residual ~1e-6 of the step over 93.75 ns), and it sums the node's charge in a
// different order; a level within that of a decision threshold may flip that decision, and in
// a binary search without redundancy a flipped decision at its threshold moves the code by one.
// A sequencing error in the upper bits (a wrong CDAC, a bit moved at the wrong edge or the wrong
// way, a code taken at the wrong time) moves the code by more than one at most levels; an error
// confined to the last step or two can hide in the tolerance. The expectation holds only
// without noise and offset drawn by seed: the bench fails a check when the model's noise is on.
//
// Prints "failures = N" and "checks = M". A time-out ends the run with $fatal and no figure.
// Run by model/ctrl_bench.sh (signoff's bench ctrl_bench): about a second in Icarus.

`timescale 1ns/1ps

module tb_ctrl_bench;

  localparam real TCK  = 31.25;       // 32 MHz
  localparam int  K    = 4;           // c0 of frame 0 at the K-th rising edge after RST_N rises
  localparam real VREF = 1.2;         // the model's nominal reference
  localparam real VCMI = VREF / 2.0;  // input common mode
  localparam real RB   = VREF / 3.0;  // range boundary

  // ------------------------------------------------------------------ the model
  logic       clk = 1'b0, rst_n;
  logic       rps_en = 1'b0, sel1 = 1'b0, sel2 = 1'b0;
  logic [4:0] trim1 = 5'd16, trim3 = 5'd16;
  real        vinp = VCMI, vinn = VCMI;
`include "model_dut.svh"

  always #(TCK / 2) clk = ~clk;

  // ------------------------------------------------------------------ scenario
  // One entry a frame. cut: 0, or the cycle of the previous frame at which RST_N falls (this
  // entry is then frame 0 after that reset). vd: Vd = VINP - VINN in volts. f1/f3: range
  // comparator 1/3 as the model decides (0), held undecided (1) or forced to "in range" (2).
  localparam int N = 60;
  int       s_cut[N];
  bit       s_rps[N], s_s2[N], s_s1[N];
  bit [4:0] s_t1[N], s_t3[N];
  real      s_vd[N];
  int       s_f1[N], s_f3[N];

  task automatic e(int n, int cut, bit rps, bit s2, bit s1, bit [4:0] t1, bit [4:0] t3,
                   real vd, int f1 = 0, int f3 = 0);
    s_cut[n] = cut; s_rps[n] = rps; s_s2[n] = s2; s_s1[n] = s1; s_t1[n] = t1; s_t3[n] = t3;
    s_vd[n] = vd; s_f1[n] = f1; s_f3[n] = f3;
  endtask

  initial begin
    // RPS mode from reset, trim words 5 and 27 held from the start.
    e( 0, -1, 1, 0, 0,  5, 27,  0.0);             // flush (frame 0 after reset)
    e( 1,  0, 1, 0, 0,  5, 27,  0.0);             // Vd = 0: CDAC2, first decision undecided
    e( 2,  0, 1, 0, 0,  5, 27,  0.95 * VREF);     // CDAC1
    e( 3,  0, 1, 0, 0,  5, 27, -0.95 * VREF);     // CDAC3
    e( 4,  0, 1, 0, 0,  5, 27,  RB + 0.003);      // CDAC1
    e( 5,  0, 1, 0, 0,  5, 27,  RB - 0.003);      // CDAC2
    e( 6,  0, 1, 0, 0,  5, 27, -RB - 0.003);      // CDAC3
    e( 7,  0, 1, 0, 0,  5, 27, -RB + 0.003);      // CDAC2
    e( 8,  0, 1, 0, 0,  5, 27,  0.55, 1, 0);      // r1 undecided -> CDAC2; refresh
    e( 9,  0, 1, 0, 0,  5, 27, -0.55, 0, 1);      // r3 undecided -> CDAC2
    e(10,  0, 1, 0, 0,  5, 27, -0.70, 2, 0);      // r1 forced against r3: conflict -> CDAC2
    e(11,  0, 1, 0, 0,  5, 27,  0.70, 0, 2);      // r3 forced against r1: conflict -> CDAC2
    e(12,  0, 1, 0, 0,  5, 27,  0.30);            // CDAC2
    e(13,  0, 1, 0, 0,  5, 27,  RB + 0.010);      // CDAC1
    e(14,  0, 1, 0, 0,  5, 27, -0.20);            // CDAC2
    e(15,  0, 1, 0, 0,  5, 27,  0.90);            // CDAC1
    e(16,  0, 1, 0, 0,  5, 27, -0.90);            // CDAC3; refresh
    e(17,  0, 1, 0, 0,  5, 27,  0.0123);          // CDAC2
    e(18,  0, 1, 0, 1,  5, 27,  0.0);             // SEL1 changed in RPS mode: flush
    e(19,  0, 1, 0, 1,  5, 27,  0.50);            // CDAC1 (SEL ignored in RPS mode)
    // Conventional mode: each {SEL2, SEL1}, a flush after each change.
    e(20,  0, 0, 0, 1,  5, 27,  0.0);             // RPS_EN low: flush
    e(21,  0, 0, 0, 1,  5, 27, -1.0);             // CDAC1, trim 5
    e(22,  0, 0, 0, 1, 20, 27,  0.80);            // CDAC1, trim 20: a trim change starts no flush
    e(23,  0, 0, 0, 0, 20, 27,  0.0);             // flush
    e(24,  0, 0, 1, 0, 20, 27,  0.0);             // flush again at once
    e(25,  0, 0, 1, 0, 20, 27, -0.80);            // CDAC3, trim 27
    e(26,  0, 0, 1, 0, 20, 27,  RB + 0.003);      // CDAC3: no range choice in this mode
    e(27,  0, 0, 1, 1, 20, 27,  0.0);             // flush
    e(28,  0, 0, 1, 1, 20, 27, -1.10);            // CDAC2 ...
    e(29,  0, 0, 1, 1, 20, 27, -0.70);
    e(30,  0, 0, 1, 1, 20, 27, -0.30);
    e(31,  0, 0, 1, 1, 20, 27,  0.0);
    e(32,  0, 0, 1, 1, 20, 27,  0.25);
    e(33,  0, 0, 1, 1, 20, 27,  0.60);
    e(34,  0, 0, 1, 1, 20, 27,  0.95 * VREF);
    e(35,  0, 0, 1, 1, 20, 27,  1.10);            // refresh in conventional mode
    e(36,  0, 0, 1, 1, 20, 27, -RB - 0.003);
    e(37,  0, 0, 0, 0, 20, 27,  0.0);             // flush
    e(38,  0, 0, 0, 0, 20, 27,  0.35);            // CDAC2 with {SEL2, SEL1} = 00
    e(39,  0, 1, 0, 0, 20, 27,  0.0);             // back to RPS: flush
    e(40,  0, 1, 0, 0, 20, 27,  0.50);            // CDAC1, trim 20
    e(41,  0, 1, 0, 0, 20, 27, -0.50);            // CDAC3, trim 27
    e(42,  0, 1, 0, 0, 20, 27,  0.10);            // cut short at c12 by the reset
    // Reset in the conversion; RPS again with new trim words (changed across the reset).
    e(43, 12, 1, 0, 0,  9, 14,  0.0);             // flush (frame 0 after reset)
    e(44,  0, 1, 0, 0,  9, 14,  RB + 0.002);      // CDAC1
    e(45,  0, 1, 0, 0,  9, 14, -RB - 0.002);      // CDAC3
    e(46,  0, 1, 0, 0,  9, 14,  RB - 0.002);      // CDAC2
    e(47,  0, 1, 0, 0,  9, 14, -RB + 0.002);      // CDAC2
    e(48,  0, 1, 0, 0,  9, 14,  0.95 * VREF);
    e(49,  0, 1, 0, 0,  9, 14, -0.95 * VREF);
    e(50,  0, 1, 0, 0,  9, 14,  0.0);
    e(51,  0, 1, 0, 0,  9, 14,  RB - 0.010);      // refresh
    e(52,  0, 1, 0, 0,  9, 14, -RB + 0.010);
    e(53,  0, 1, 0, 0,  9, 14,  0.75);            // CDAC1; cut at c27, in its preset
    // Reset in the preset, into conventional mode on CDAC3.
    e(54, 27, 0, 1, 0,  9, 30,  0.0);             // flush (frame 0 after reset)
    e(55,  0, 0, 1, 0,  9, 30, -1.14);            // CDAC3, trim 30
    e(56,  0, 0, 1, 0,  9, 30,  0.60);
    e(57,  0, 0, 1, 0,  9, 30,  0.0);
    e(58,  0, 0, 1, 0,  9, 30,  1.14);
    e(59,  0, 0, 1, 0,  9,  2, -0.42);            // trim 2 (changed in conventional mode)
  end

  // ------------------------------------------------------------------ frame position
  int n_edge = 0;                     // rising edges since RST_N rose (0 while RST_N low)
  int seg0   = 0;                     // scenario entry of frame 0 of this reset
  always @(posedge clk or negedge rst_n)
    if (!rst_n) n_edge <= 0;
    else        n_edge <= n_edge + 1;
  wire       in_frames = (rst_n === 1'b1) && (n_edge >= K);
  wire [4:0] cyc       = 5'((n_edge - K) % 32);
  wire int   ent       = seg0 + (n_edge - K) / 32;

  // ------------------------------------------------------------------ expected frame kinds
  bit exp_flush[N], exp_refresh[N], exp_cut[N];
  int exp_k[N];
  initial begin
    int since;
    #1;
    since = 0;
    for (int n = 0; n < N; n++) begin
      bit r1, r3;
      exp_flush[n] = s_cut[n] != 0 || (n > 0 && {s_rps[n], s_s2[n], s_s1[n]} !=
                                                 {s_rps[n-1], s_s2[n-1], s_s1[n-1]});
      exp_cut[n] = n + 1 < N && s_cut[n + 1] > 0;
      since = exp_flush[n] ? 0 : since + 1;
      exp_refresh[n] = !exp_flush[n] && since % 8 == 0;
      // the model's range comparators: r1p = Vd > VREF/3 + thr1, r3p = -Vd > VREF/3 + thr3
      r1 = s_f1[n] == 2 || (s_f1[n] == 0 && s_vd[n] > dut.vref / 3.0 + dut.thr1);
      r3 = s_f3[n] == 2 || (s_f3[n] == 0 && -s_vd[n] > dut.vref / 3.0 + dut.thr3);
      if (exp_flush[n])  exp_k[n] = 0;
      else if (s_rps[n]) exp_k[n] = (r1 && !r3) ? 1 : (r3 && !r1) ? 3 : 2;
      else               exp_k[n] = ({s_s2[n], s_s1[n]} == 2'b01) ? 1 :
                                    ({s_s2[n], s_s1[n]} == 2'b10) ? 3 : 2;
    end
  end

  // ------------------------------------------------------------------ equation (1) of the model
  // The trim word of CDAC k in entry n: tt_1 = TRIM1, tt_2 = 16, tt_3 = TRIM3.
  function automatic logic [4:0] tword(int k, int n);
    return (k == 1) ? s_t1[n] : (k == 3) ? s_t3[n] : 5'd16;
  endfunction

  // The node of array a (side a % 2 of CDAC a / 2 + 1) with bottoms up/dn/ns/tw: sum C over the
  // units not on TOP (plus C_fix), and sum C Vb.
  task automatic sums(input int a, input logic [9:1] up, input logic [9:1] dn, input bit ns,
                      input logic [4:0] tw, output real cs, output real qb);
    bit lo_a, hi_b;
    cs = dut.c_fix[a];
    qb = 0.0;
    for (int j = 1; j <= 9; j++) begin
      if (j == 6 && ns) continue;               // bit 6 on TOP while sampling
      lo_a = (a % 2) ? up[j] : dn[j];           // half A to VSS (else VREF)
      hi_b = (a % 2) ? dn[j] : up[j];           // half B to VREF (else VSS)
      cs += dut.c_a[10 * a + j] + dut.c_b[10 * a + j];
      qb += dut.c_a[10 * a + j] * (lo_a ? 0.0 : dut.vref) + dut.c_b[10 * a + j] * (hi_b ? dut.vref : 0.0);
    end
    for (int i = 0; i < 5; i++) begin
      if (tw[i] && ns) continue;                // selected trim unit on TOP while sampling
      cs += dut.c_t[5 * a + i];
      qb += dut.c_t[5 * a + i] * (tw[i] ? dut.vcm : 0.0);
    end
  endtask

  // Ideal binary search on the charge that CDAC k samples from (vp, vn); ties read 0.
  task automatic want_code(input int k, input real vp, input real vn, input logic [4:0] tw,
                           output int c);
    real q [0:1], vv [0:1], cs, qb, vs;
    logic [9:1] up, dn;
    bit b;
    up = '0; dn = '0; c = 0;
    for (int s = 0; s < 2; s++) begin
      int a;
      a = 2 * (k - 1) + s;
      vs = s ? vn : vp;
      sums(a, up, dn, 1'b1, tw, cs, qb);
      q[s] = vs * cs - qb + dut.q_inj0[a] + dut.q_inj1[a] * vs + dut.vcm * dut.c_cmp;
    end
    for (int i = 0; i <= 9; i++) begin
      for (int s = 0; s < 2; s++) begin
        sums(2 * (k - 1) + s, up, dn, 1'b0, tw, cs, qb);
        vv[s] = (q[s] + qb) / (cs + dut.c_cmp);
      end
      b = (vv[0] - vv[1] - dut.v_os) > 0.0;
      c = 2 * c + b;
      if (i <= 8) begin
        dn[9 - i] = b;
        up[9 - i] = !b;
      end
    end
  endtask

  // Preset patterns of the frame's mode (RPS: CDAC1 dn = mask, CDAC3 up = mask; else none).
  function automatic logic [9:1] pre_up(int k, int n);
    return (s_rps[n] && k == 3) ? 9'(dut.PRESET_MASK) : 9'd0;
  endfunction
  function automatic logic [9:1] pre_dn(int k, int n);
    return (s_rps[n] && k == 1) ? 9'(dut.PRESET_MASK) : 9'd0;
  endfunction

  // Top plate of array a after a preset with up/dn, once the bottoms are back at the start
  // pattern: the charge that VCM left on the node, Q = VCM C_p - Q_bp, over the start pattern.
  task automatic want_top(input int a, input logic [9:1] up, input logic [9:1] dn,
                          input logic [4:0] tw, output real v);
    real cp, qp, c0, q0;
    sums(a, up, dn, 1'b0, tw, cp, qp);
    sums(a, 9'd0, 9'd0, 1'b0, tw, c0, q0);
    v = (dut.vcm * cp - qp + q0) / c0;
  endtask

  // ------------------------------------------------------------------ stimulus
  task automatic apply(int n);
    rps_en = s_rps[n]; sel2 = s_s2[n]; sel1 = s_s1[n];
    trim1 = s_t1[n]; trim3 = s_t3[n];
    vinp = VCMI + s_vd[n] / 2.0;
    vinn = VCMI - s_vd[n] / 2.0;
    // range comparators held for this frame's choice, released after fall c0
    if (s_f1[n] == 1) begin force dut.r1p = 1'b0; force dut.r1n = 1'b0; end
    if (s_f1[n] == 2) begin force dut.r1p = 1'b1; force dut.r1n = 1'b0; end
    if (s_f3[n] == 1) begin force dut.r3p = 1'b0; force dut.r3n = 1'b0; end
    if (s_f3[n] == 2) begin force dut.r3p = 1'b1; force dut.r3n = 1'b0; end
  endtask

  task automatic release_range(int n);
    if (s_f1[n] != 0) begin release dut.r1p; release dut.r1n; end
    if (s_f3[n] != 0) begin release dut.r3p; release dut.r3n; end
  endtask

  // wait for cycle c of frame n (entry n), read 1 ns after each rising edge, where the frame
  // position has settled
  task automatic wait_cycle(int n, int c);
    forever begin
      @(posedge clk);
      #1;
      if (in_frames && ent == n && cyc == 5'(c)) break;
    end
  endtask

  initial begin
    rst_n = 1'b1;
    #1;
    apply(0);
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;                // half-way between rising edges
    for (int n = 1; n < N; n++) begin
      int cut;
      cut = s_cut[n];
      if (cut > 0) begin
        // reset in the middle of frame n-1, at fall c(cut); frame n is frame 0 after it
        wait_cycle(n - 1, cut);
        @(negedge clk);
        rst_n = 1'b0;
        seg0 = n;
        apply(n);
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
      end else begin
        // pins and input of frame n at fall c26 of frame n-1: after its sampling instant, in
        // time for the synchronisers before the mode is compared at rise c31
        wait_cycle(n - 1, 26);
        @(negedge clk);
        apply(n);
      end
      if (s_f1[n] != 0 || s_f3[n] != 0) begin
        wait_cycle(n, 0);
        @(negedge clk);
        #3 release_range(n);
      end
    end
    wait_cycle(N - 1, 31);
    @(negedge clk);
    #10;
    report();
  end

  // ------------------------------------------------------------------ the checker
  int failures = 0, checks = 0, frames_done = 0;

  task automatic chk(string name, bit ok, string detail = "");
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40)
        $display("FAIL t=%0t entry %0d: %s %s", $time, in_frames ? ent : seg0, name, detail);
    end
  endtask

  // what the frame saw, half-cycle h = 2N after rise cN, 2N + 1 after fall cN
  logic [63:0] v_ready, v_trk [1:3], v_prs [1:3];
  logic [9:1]  v_up [1:3], v_dn [1:3];
  int          n_ready = 0;             // rising edges of READY this frame
  bit          hold_ok, rst_ok = 1'b1;
  logic [9:0]  held_code = 10'd0;
  logic        held_sl1 = 1'b0, held_sl2 = 1'b0;

  always @(posedge ready) n_ready++;

  function automatic logic [63:0] span(int lo, int hi);
    logic [63:0] m;
    m = '0;
    for (int h = lo; h <= hi; h++) m[h] = 1'b1;
    return m;
  endfunction

  // half-cycles where a frame's vector is high, as "rise cA..fall cB" runs (X reads as high)
  function automatic string runs(logic [63:0] v);
    string r;
    int h0;
    r = "";
    h0 = -1;
    for (int h = 0; h <= 64; h++) begin
      bit on;
      on = (h < 64) && (v[h] !== 1'b0);
      if (on && h0 < 0) h0 = h;
      if (!on && h0 >= 0) begin
        if (r != "") r = {r, ", "};
        r = {r, $sformatf("%s c%0d..%s c%0d", (h0 % 2) ? "fall" : "rise", h0 / 2,
                          ((h - 1) % 2) ? "fall" : "rise", (h - 1) / 2)};
        h0 = -1;
      end
    end
    if (r == "") r = "never";
    return r;
  endfunction

  task automatic sample_frame(int ph);
    int  n, h, k, want;
    bit  conv;
    n = ent;
    h = 2 * cyc + ph;
    if (n >= N) return;
    k    = exp_k[n];
    conv = !exp_flush[n];
    if (h == 0) begin
      v_ready = '0;
      for (int j = 1; j <= 3; j++) begin v_trk[j] = '0; v_prs[j] = '0; end
      hold_ok = 1'b1;
      if (s_cut[n] != 0 || n == 0) begin     // frame 0: the reset state held until now
        chk("reset state", rst_ok);
        rst_ok = 1'b1;
      end
      n_ready = 0;
    end
    v_ready[h] = ready;
    v_trk[1][h] = dut.trk[1]; v_trk[2][h] = dut.trk[2]; v_trk[3][h] = dut.trk[3];
    v_prs[1][h] = dut.prs[1]; v_prs[2][h] = dut.prs[2]; v_prs[3][h] = dut.prs[3];
    if (h == 56)
      for (int j = 1; j <= 3; j++) begin v_up[j] = dut.up[j]; v_dn[j] = dut.dn[j]; end

    // code and flags at rise c25; held everywhere else
    if (conv && h == 50) begin
      want_code(k, VCMI + s_vd[n] / 2.0, VCMI - s_vd[n] / 2.0, tword(k, n), want);
      chk("code", (^code) !== 1'bx && (int'(code) - want <= 1) && (want - int'(code) <= 1),
          $sformatf("= %0d, expected %0d +/- 1 (CDAC%0d, trim %0d, Vd = %.4f V)",
                    code, want, k, tword(k, n), s_vd[n]));
      chk("sl1/sl2", {sl1, sl2} === {k == 1, k == 3},
          $sformatf("= %b%b, expected %b%b (CDAC%0d)", sl1, sl2, k == 1, k == 3, k));
      $display("entry %2d: %s Vd = %+8.4f V  CDAC%0d  code %4d (expected %4d)%s", n,
               s_rps[n] ? "RPS " : "conv", s_vd[n], sl1 ? 1 : sl2 ? 3 : 2, code, want,
               exp_refresh[n] ? "  refresh" : "");
      held_code = code; held_sl1 = sl1; held_sl2 = sl2;
    end else if ({code, sl1, sl2} !== {held_code, held_sl1, held_sl2}) begin
      if (hold_ok)
        $display("NOTE t=%0t entry %0d c%0d: code/sl1/sl2 = %0d/%b/%b moved from %0d/%b/%b",
                 $time, n, cyc, code, sl1, sl2, held_code, held_sl1, held_sl2);
      hold_ok = 1'b0;
    end

    if (h == 63) frame_end(n);
  endtask

  task automatic frame_end(int n);
    int  k;
    bit  conv;
    logic [63:0] w;
    k    = exp_k[n];
    conv = !exp_flush[n];
    frames_done++;
    if (exp_flush[n]) $display("entry %2d: flush (%s)", n, s_rps[n] ? "RPS" : "conv");
    chk("ready", v_ready === (conv ? span(50, 51) : 64'd0) && n_ready == (conv ? 1 : 0),
        $sformatf("high %s with %0d rising edges, expected %s", runs(v_ready), n_ready,
                  conv ? "rise c25..fall c25 with 1" : "never"));
    chk("code/sl1/sl2 held between READYs", hold_ok);
    for (int j = 1; j <= 3; j++) begin
      w = (conv && k == j) ? span(1, 6) : 64'd0;
      chk($sformatf("trk_%0d", j), v_trk[j] === w,
          $sformatf("high %s, expected %s", runs(v_trk[j]), runs(w)));
      // prs: from reset in frame 0; rise c26 for the converted CDAC or all in a flush; rise c27
      // for an idle CDAC in a refresh; all fall at rise c29
      w = (s_cut[n] != 0 || n == 0)     ? span(0, 57) :
          ((conv && k == j) || !conv)   ? span(52, 57) :
          exp_refresh[n]                ? span(54, 57) : 64'd0;
      chk($sformatf("prs_%0d", j), v_prs[j] === w,
          $sformatf("high %s, expected %s", runs(v_prs[j]), runs(w)));
      if (w != 0) begin
        real t0, t1, w0, w1;
        chk($sformatf("preset pattern %0d", j), {v_up[j], v_dn[j]} === {pre_up(j, n), pre_dn(j, n)},
            $sformatf("up %b dn %b", v_up[j], v_dn[j]));
        t0 = dut.v[2 * (j - 1)];
        t1 = dut.v[2 * (j - 1) + 1];
        want_top(2 * (j - 1),     pre_up(j, n), pre_dn(j, n), tword(j, n), w0);
        want_top(2 * (j - 1) + 1, pre_up(j, n), pre_dn(j, n), tword(j, n), w1);
        chk($sformatf("CDAC%0d top plates after the preset", j),
            t0 - w0 < 1e-6 && w0 - t0 < 1e-6 && t1 - w1 < 1e-6 && w1 - t1 < 1e-6,
            $sformatf("P %.6f N %.6f V, expected %.6f %.6f", t0, t1, w0, w1));
      end else
        chk($sformatf("CDAC%0d bottoms idle", j), {v_up[j], v_dn[j]} === 18'd0,
            $sformatf("up %b dn %b", v_up[j], v_dn[j]));
    end
  endtask

  // in reset and until frame 0: READY, SL1, SL2 and CODE 0, top plates held at VCM (prs)
  task automatic sample_reset();
    held_code = 10'd0; held_sl1 = 1'b0; held_sl2 = 1'b0;
    if ({code, ready, sl1, sl2} !== 13'd0 || {dut.prs[1], dut.prs[2], dut.prs[3]} !== 3'b111) begin
      if (rst_ok)
        $display("NOTE t=%0t: in reset code %0d ready %b sl %b%b prs %b%b%b", $time, code, ready,
                 sl1, sl2, dut.prs[1], dut.prs[2], dut.prs[3]);
      rst_ok = 1'b0;
    end
  endtask

  always @(clk) begin
    int ph;
    ph = clk ? 0 : 1;
    #7;
    if (rst_n === 1'b0 || (rst_n === 1'b1 && !in_frames)) sample_reset();
    else if (in_frames) sample_frame(ph);
  end

  always @(negedge rst_n) begin           // the reset clears at once
    #1 sample_reset();
  end

  // the expectation is made without noise: the model must run on its noiseless defaults
  initial begin
    #2;
    chk("model defaults: noise off, nominal reference", dut.kt_noise == 0 && dut.v_n == 0.0 &&
        dut.vref == VREF && dut.vcm == VCMI);
  end

  task automatic report();
    int want_frames;
    want_frames = 0;
    for (int n = 0; n < N; n++) if (!exp_cut[n]) want_frames++;
    chk("frames completed", frames_done == want_frames,
        $sformatf("%0d of %0d", frames_done, want_frames));
    $display("frames = %0d", frames_done);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #(TCK * 32 * (N + 4));
    $display("tb_ctrl_bench: time-out after %0d of %0d frames", frames_done, N);
    $fatal(1, "time-out");
  end

endmodule
