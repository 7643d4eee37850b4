// Self-checking directed testbench of gelrange_ctrl, compiled with the RTL or with the gate-level
// netlist on the kit's functional models.
//
// Around the controller: an ideal SAR stand-in (three CDACs that sample the differential input
// at the fall of trk_k and subtract their bits' weights, one ideal comparator on the CDAC whose
// con_k is high, undecided at exactly zero) and two ideal range comparators that fire on rclk.
// Input and levels are in LSB of the differential input: Vd = -512 .. +512, range boundaries at
// +/-512/3.
//
// Every output is compared with the contract's timing table 7 ns after every edge of CLK:
// choice at fall c0, tracking, decisions, code and READY at rise c25, presets and refresh, the
// flush after reset and after each mode change. Prints "failures = N" and "unknowns = N"
// (outputs X or Z once reset has been asserted); `make -C rtl test` fails unless both are 0.

`timescale 1ns/1ps

module tb_gelrange_ctrl;

  localparam real      TCK  = 31.25;   // 32 MHz
  localparam int       K    = 4;       // c0 of frame 0 at the K-th rising edge after rst_n rises
  localparam [8:0]     MASK = 9'd355;  // the controller's default PRESET_MASK
  localparam real      RB   = 512.0 / 3.0;

  // ------------------------------------------------------------------ the controller
  logic       clk = 1'b0, rst_n = 1'b0;
  logic       rps_en = 1'b0, sel1 = 1'b0, sel2 = 1'b0;
  logic [4:0] trim1 = 5'd0, trim3 = 5'd0;
  logic       cmp_p = 1'b0, cmp_n = 1'b0, r1p = 1'b0, r1n = 1'b0, r3p = 1'b0, r3n = 1'b0;
`include "ctrl_dut.svh"

  always #(TCK / 2) clk = ~clk;

  // ------------------------------------------------------------------ scenario
  // One entry a frame. rst: the frame is frame 0 after a reset. f1/f3: range comparator 1/3
  // 0 = ideal, 1 = held undecided (both outputs low), 2 = forced to "in range" (p high),
  // 3 = forced to "not in range" (n high), 4 = both outputs high, 5 = "in range" decided 0.1 ns
  // after rise c0, the edge that registers it (the register holds undecided).
  localparam int N = 49;
  bit       s_rst[N], s_rps[N], s_s2[N], s_s1[N];
  bit [4:0] s_t1[N], s_t3[N];
  real      s_vd[N];
  int       s_f1[N], s_f3[N];

  task automatic e(int n, bit rst, bit rps, bit s2, bit s1, bit [4:0] t1, bit [4:0] t3,
                   real vd, int f1 = 0, int f3 = 0);
    s_rst[n] = rst; s_rps[n] = rps; s_s2[n] = s2; s_s1[n] = s1; s_t1[n] = t1; s_t3[n] = t3;
    s_vd[n] = vd; s_f1[n] = f1; s_f3[n] = f3;
  endtask

  initial begin
    // RPS mode after reset: flush, every range, the ends, undecided and conflicting range
    // comparators, a trim change (no flush), the refresh at the eighth frame after the flush.
    e(0, 1, 1, 0, 0, 11, 20,    0.0);       // flush
    e(1, 0, 1, 0, 0, 11, 20,  300.5);       // range 1 -> CDAC1, code 812
    e(2, 0, 1, 0, 0, 11, 20, -300.5);       // range 3 -> CDAC3, code 211
    e(3, 0, 1, 0, 0, 11, 20,    0.0);       // Vd = 0 exactly: b0 undecided -> 511
    e(4, 0, 1, 0, 0,  7, 25,  100.25);      // trim change, range 2 -> 612
    e(5, 0, 1, 0, 0,  7, 25,  511.9);       // top code 1023
    e(6, 0, 1, 0, 0,  7, 25, -511.7);       // bottom code 0
    e(7, 0, 1, 0, 0,  7, 25,  250.5, 1, 0); // range comparator 1 undecided -> CDAC2
    e(8, 0, 1, 0, 0,  7, 25, -250.5, 2, 0); // conflicting -> CDAC2; 8th: refresh
    e(9, 0, 1, 0, 0,  7, 25, -200.5, 0, 1); // range comparator 3 undecided -> CDAC2
    e(10, 0, 1, 0, 0,  7, 25,  171.5);       // just in range 1
    // The registered decision held at each of its 16 values (design review R20): range
    // comparator 1 and 3 each undecided (00), not in range (01), in range (10) or both high (11);
    // trk, ns, con and SL must name one CDAC through the frame, the one the rule gives
    for (int i = 0; i < 16; i++)
      e(11 + i, 0, 1, 0, 0, 7, 25, 37.5 + i, (i / 4 == 0) ? 1 : (i / 4 == 1) ? 3 : (i / 4 == 2) ? 2 : 4,
        (i % 4 == 0) ? 1 : (i % 4 == 1) ? 3 : (i % 4 == 2) ? 2 : 4);
    e(27, 0, 1, 0, 0,  7, 25,  300.5, 5, 0); // range 1 decided just after rise c0 -> CDAC2
    // Conventional mode: each {sel2, sel1}, a flush after each change.
    e(28, 0, 0, 0, 1,  7, 25,    0.0);       // flush
    e(29, 0, 0, 0, 1,  7, 25, -400.5);       // CDAC1
    e(30, 0, 0, 0, 0,  7, 25,    0.0);       // flush
    e(31, 0, 0, 0, 0,  7, 25,  400.5);       // CDAC2
    e(32, 0, 0, 1, 0,  7, 25,    0.0);       // flush
    e(33, 0, 0, 1, 0,  7, 25,  -10.5);       // CDAC3
    e(34, 0, 0, 1, 1,  7, 25,    0.0);       // flush
    e(35, 0, 0, 1, 1,  7, 25,   20.5);       // CDAC2
    e(36, 0, 1, 1, 1,  7, 25,    0.0);       // flush back to RPS
    e(37, 0, 1, 1, 1,  7, 25,  300.5);       // cut short at c10 by the reset
    // Reset in the middle of a frame, into conventional mode on CDAC3; refresh at frame 8.
    e(38, 1, 0, 1, 0,  3, 30,    0.0);       // flush after reset
    for (int i = 39; i < N; i++)
      e(i, 0, 0, 1, 0, 3, 30, -500.5 + 97.25 * (i - 39));
  end

  // ------------------------------------------------------------------ frame position
  int  n_edge = 0;                     // rising edges since rst_n rose (0 while rst_n low)
  int  seg0   = 0;                     // scenario entry of frame 0 of this reset
  always @(posedge clk or negedge rst_n)
    if (!rst_n) n_edge <= 0;
    else        n_edge <= n_edge + 1;
  wire       in_frames = rst_n && (n_edge >= K);
  wire [4:0] cyc       = 5'((n_edge - K) % 32);
  wire int   ent       = seg0 + (n_edge - K) / 32;

  // ------------------------------------------------------------------ expected frame kinds
  bit  exp_flush[N], exp_refresh[N];
  int  exp_k[N], exp_code[N];
  initial begin
    int since;
    #1;
    since = 0;
    for (int n = 0; n < N; n++) begin
      bit r1, r3;
      exp_flush[n] = s_rst[n] || (n > 0 && {s_rps[n], s_s2[n], s_s1[n]} !=
                                             {s_rps[n-1], s_s2[n-1], s_s1[n-1]});
      since = exp_flush[n] ? 0 : since + 1;
      exp_refresh[n] = !exp_flush[n] && since > 0 && since % 8 == 0;
      // "in range" as the controller reads its register: p high and n low
      r1 = s_f1[n] == 2 || (s_f1[n] == 0 && s_vd[n] > RB);
      r3 = s_f3[n] == 2 || (s_f3[n] == 0 && -s_vd[n] > RB);
      if (exp_flush[n])       exp_k[n] = 0;
      else if (s_rps[n])    exp_k[n] = (r1 && !r3) ? 1 : (r3 && !r1) ? 3 : 2;
      else                    exp_k[n] = ({s_s2[n], s_s1[n]} == 2'b01) ? 1 :
                                         ({s_s2[n], s_s1[n]} == 2'b10) ? 3 : 2;
      // Ideal binary search, ties read as 0: code = ceil(Vd + 512) - 1, clipped.
      exp_code[n] = $rtoi($ceil(s_vd[n] + 512.0)) - 1;
      if (exp_code[n] < 0)    exp_code[n] = 0;
      if (exp_code[n] > 1023) exp_code[n] = 1023;
    end
  end

  // ------------------------------------------------------------------ stimulus
  real vd = 0.0;
  int  f1 = 0, f3 = 0;

  task automatic apply_pins(int n);
    rps_en = s_rps[n]; sel2 = s_s2[n]; sel1 = s_s1[n];
    trim1 = s_t1[n]; trim3 = s_t3[n];
  endtask

  initial begin
    apply_pins(0);
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;       // half-way between rising edges
    for (int n = 1; n < N; n++) begin
      // Pins of frame n at fall c10 of frame n-1; input at fall c28.
      wait (in_frames && ent == n - 1 && cyc == 5'd10);
      @(negedge clk);
      if (s_rst[n]) begin
        rst_n = 1'b0;                  // asynchronous, mid-frame
        apply_pins(n);
        vd = s_vd[n]; f1 = s_f1[n]; f3 = s_f3[n];
        seg0 = n;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
      end else begin
        apply_pins(n);
        wait (cyc == 5'd28);
        @(negedge clk);
        vd = s_vd[n]; f1 = s_f1[n]; f3 = s_f3[n];
      end
    end
    wait (in_frames && ent == N - 1 && cyc == 5'd31);
    @(posedge clk);
    #10;
    report();
  end

  // ------------------------------------------------------------------ analog stand-in
  real vs[1:3];                        // sampled input of each CDAC
  always @(negedge trk_1) vs[1] = vd;
  always @(negedge trk_2) vs[2] = vd;
  always @(negedge trk_3) vs[3] = vd;

  function automatic real dac(input [9:1] up, input [9:1] dn);
    dac = 0.0;
    for (int j = 1; j <= 9; j++) dac += (real'(dn[j]) - real'(up[j])) * (2.0 ** (j - 1));
  endfunction

  int failures = 0, unknowns = 0, checks = 0;

  always @(posedge cclk) begin
    real d;
    #2;
    case ({con_3, con_2, con_1})
      3'b001:  d = vs[1] - dac(up_1, dn_1);
      3'b010:  d = vs[2] - dac(up_2, dn_2);
      3'b100:  d = vs[3] - dac(up_3, dn_3);
      default: begin
        d = 0.0;
        failures++;
        $display("FAIL t=%0t: cclk with con = %b", $time, {con_3, con_2, con_1});
      end
    endcase
    cmp_p = d > 0.0;
    cmp_n = d < 0.0;
  end
  always @(negedge cclk) begin
    #1 cmp_p = 1'b0;
    cmp_n = 1'b0;
  end

  // each output pair: {p, n} of a comparator in mode f for the differential x (vd or -vd)
  function automatic logic [1:0] rng_out(int f, real x);
    case (f)
      0:       return (x > RB) ? 2'b10 : 2'b01;
      2:       return 2'b10;
      3:       return 2'b01;
      4:       return 2'b11;
      default: return 2'b00;                     // 1 undecided; 5 decides later
    endcase
  endfunction
  always @(posedge rclk) begin
    #3;
    {r1p, r1n} = rng_out(f1, vd);
    {r3p, r3n} = rng_out(f3, -vd);
    if (f1 == 5 || f3 == 5) begin
      #(TCK / 2 - 3 + 0.1);                      // 0.1 ns after rise c0
      if (f1 == 5) {r1p, r1n} = 2'b10;
      if (f3 == 5) {r3p, r3n} = 2'b10;
    end
  end
  always @(negedge rclk) begin
    #1 {r1p, r1n, r3p, r3n} = 4'b0000;
  end

  // ------------------------------------------------------------------ the checker
  logic [9:0] last_code = 10'd0;
  logic       last_sl1 = 1'b0, last_sl2 = 1'b0;

  function automatic bit in_h(int h, int lo, int hi);
    return h >= lo && h <= hi;
  endfunction

  task automatic chk(string name, logic [15:0] got, logic [15:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 30)
        $display("FAIL t=%0t entry %0d c%0d%s: %s = %h, expected %h", $time, ent, cyc,
                 clk ? "" : " fall", name, got, want);
    end
  endtask

  task automatic check_unknowns();
    logic [117:0] all;
    all = {code, ready, sl1, sl2, pre, cclk, rclk,
           trk_1, con_1, prs_1, ns_1, up_1, dn_1, tt_1,
           trk_2, con_2, prs_2, ns_2, up_2, dn_2, tt_2,
           trk_3, con_3, prs_3, ns_3, up_3, dn_3, tt_3};
    if ((^all) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10) $display("UNKNOWN t=%0t: outputs %b", $time, all);
    end
  endtask

  // Outputs in reset and before frame 0: pre = 1 and prs = 1 (top plates held at VCM), the rest 0
  // (trim words not checked there).
  task automatic check_reset();
    last_code = 10'd0;
    last_sl1  = 1'b0;
    last_sl2  = 1'b0;
    chk("code", code, 0);
    chk("ready/sl1/sl2", {ready, sl1, sl2}, 0);
    chk("pre/cclk/rclk", {pre, cclk, rclk}, 3'b100);
    chk("trk", {trk_3, trk_2, trk_1}, 0);
    chk("con", {con_3, con_2, con_1}, 0);
    chk("prs", {prs_3, prs_2, prs_1}, 3'b111);
    chk("ns", {ns_3, ns_2, ns_1}, 0);
    chk("up_1", up_1, 0); chk("dn_1", dn_1, 0);
    chk("up_2", up_2, 0); chk("dn_2", dn_2, 0);
    chk("up_3", up_3, 0); chk("dn_3", dn_3, 0);
    if (!rst_n) begin
      chk("tt_1", tt_1, 0); chk("tt_2", tt_2, 0); chk("tt_3", tt_3, 0);
    end
  endtask

  // Bottom-plate pattern of CDAC j at half-cycle h of the frame (h = 2N after rise cN,
  // 2N+1 after fall cN).
  task automatic want_dac(int n, int h, int j, output logic [9:1] up, output logic [9:1] dn);
    bit conv, mine, idle_ref;
    logic [9:1] pu, pd;
    conv     = !exp_flush[n];
    mine     = conv && exp_k[n] == j;
    idle_ref = exp_refresh[n] && exp_k[n] != j;
    pu = (s_rps[n] && j == 3) ? MASK : 9'd0;
    pd = (s_rps[n] && j == 1) ? MASK : 9'd0;
    up = 0; dn = 0;
    if (mine && in_h(h, 12, 53)) begin
      for (int b = 1; b <= 9; b++)
        if (h >= 48 - 4 * b) begin               // bit b moves at rise c(24-2b)
          dn[b] = exp_code[n][b];
          up[b] = !exp_code[n][b];
        end
    end else if ((mine || exp_flush[n]) && in_h(h, 54, 59)) begin
      up = pu; dn = pd;
    end else if (idle_ref && in_h(h, 52, 59)) begin
      up = pu; dn = pd;
    end
  endtask

  task automatic check_frame(int ph);
    int  n, h, k;
    bit  conv, cc;
    logic [9:1] u, d;
    n    = ent;
    h    = 2 * cyc + ph;
    k    = exp_k[n];
    conv = !exp_flush[n];
    if (n >= N) return;
    cc = 0;
    for (int i = 0; i <= 9; i++) if (in_h(h, 10 + 4 * i, 12 + 4 * i)) cc = 1;
    if (conv && h == 50) begin
      last_code = 10'(exp_code[n]);
      last_sl1  = (k == 1);
      last_sl2  = (k == 3);
    end
    // rclk from fall c31 (of the frame before) to fall c0
    chk("rclk",  rclk,  (h == 0 && conv && s_rps[n]) ||
                        (h == 63 && n + 1 < N && !s_rst[n + 1] && !exp_flush[n + 1] && s_rps[n + 1]));
    chk("pre",   pre,   !(conv && in_h(h, 8, 50)));
    chk("cclk",  cclk,  conv && cc);
    chk("ready", ready, conv && in_h(h, 50, 51));
    chk("code",  code,  last_code);
    chk("sl1/sl2", {sl1, sl2}, {last_sl1, last_sl2});
    chk("trk", {trk_3, trk_2, trk_1}, (conv && in_h(h, 1, 6)) ? 3'(1 << (k - 1)) : 3'b000);
    chk("ns",  {ns_3, ns_2, ns_1},    (conv && in_h(h, 1, 7)) ? 3'(1 << (k - 1)) : 3'b000);
    chk("con", {con_3, con_2, con_1}, (conv && in_h(h, 9, 49)) ? 3'(1 << (k - 1)) : 3'b000);
    for (int j = 1; j <= 3; j++) begin
      logic want_prs;
      // frame 0 after a reset: prs held from reset until rise c29
      want_prs = s_rst[n]                             ? in_h(h, 0, 57) :
                 ((conv && k == j) || exp_flush[n]) ? in_h(h, 52, 57) :
                 (exp_refresh[n] && k != j)           ? in_h(h, 54, 57) : 1'b0;
      want_dac(n, h, j, u, d);
      case (j)
        1: begin chk("prs_1", prs_1, want_prs); chk("up_1", up_1, u); chk("dn_1", dn_1, d); end
        2: begin chk("prs_2", prs_2, want_prs); chk("up_2", up_2, u); chk("dn_2", dn_2, d); end
        3: begin chk("prs_3", prs_3, want_prs); chk("up_3", up_3, u); chk("dn_3", dn_3, d); end
      endcase
    end
    if (h < 20) begin                            // trim words, static since c10 of the last frame
      chk("tt_1", tt_1, s_t1[n]);
      chk("tt_2", tt_2, 5'd16);
      chk("tt_3", tt_3, s_t3[n]);
    end
  endtask

  always @(clk) begin
    int ph;
    ph = clk ? 0 : 1;
    #7;
    if ($time > 1) check_unknowns();
    if (in_frames) check_frame(ph);
    else           check_reset();
  end

  always @(negedge rst_n) begin                  // reset clears at once
    #1 check_reset();
  end

  // One line a converted frame.
  always @(posedge clk) begin
    #8;
    if (in_frames && ent < N && cyc == 5'd25 && !exp_flush[ent])
      $display("entry %2d: %s vd = %8.2f LSB  CDAC%0d  code %4d (expected %4d) refresh %0d",
               ent, s_rps[ent] ? "RPS " : "conv", s_vd[ent], sl1 ? 1 : sl2 ? 3 : 2, code,
               exp_code[ent], exp_refresh[ent]);
  end

  task automatic report();
    $display("frames = %0d", N);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  endtask

  initial begin
    #(TCK * 32 * (N + 4));
    $display("FAIL: timeout");
    failures++;
    report();
  end

endmodule
