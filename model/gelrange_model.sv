// gelrange_model: real-number model of the whole Gelrange converter.
//
// The analog blocks are written as their equations; the controller is the product's own
// rtl/gelrange_ctrl.sv, which drives the model cycle by cycle exactly as it drives the transistors.
// Every number below comes from the block benches run at the model's corner and mismatch seed
// (tester/model.py writes them into model_params.svh); the defaults in load_defaults() are the
// architecture plan's nominal values, used only by the controller's testbench around the model.
//
// Conventions: volts, farads, seconds (time in ns from `timescale). Array a = 2(k-1) + s holds
// CDAC k's side s (s = 0: P, 1: N). Interface: "Gelrange: block interfaces and controller timing".
//
// Equations
//   Top-plate node of array a. Each unit capacitor C_i has its bottom plate at Vb_i (VREF, VSS or
//   VCM) or on TOP (then it holds no charge and is not part of the node). With Q the node's charge,
//       V_top = (Q + sum_i C_i Vb_i) / (C_fix + sum_i C_i)                              (1)
//   C_fix: everything on TOP to a fixed node (the dummies, the array's wiring to VSS, the
//   bootstrap's and topsw's junctions, the top wire). Q is conserved while TOP floats; while a
//   switch drives TOP (tracking, preset), Q follows from (1) with V_top the driven voltage.
//   Bottom plates (controller outputs up_k, dn_k, ns_k, tt_k):
//       P: half A of bit j on VSS when dn[j] else VREF; half B on VREF when up[j] else VSS
//       N: half A on VSS when up[j] else VREF;   half B on VREF when dn[j] else VSS
//       bit 6 while NS: both halves on TOP (the over-range units that do not sample)
//       trim unit i: on TOP while NS and tt[i], on VCM when tt[i] and not NS, else VSS
//   Tracking (trk_k): TOP follows its input through the source resistance and the bootstrapped
//   switch, a first-order RC with tau = (R_src + R_on(VIN)) C_node, integrated in steps of DT.
//   Sampling instant (fall of trk_k): the bootstrapped switch injects charge
//       dQ = q_inj0 + q_inj1 V_top,  (from the sampled gain and pedestal that the CDAC bench
//   measures through the bootstrap, against what (1) predicts), and the node holds kT/C noise:
//       V_top += sqrt(k T / C_node) n,   n ~ N(0, 1), a seeded draw.
//   Comparator connection (con_k): TOP joins the comparator's input node, C_cmp per side,
//   precharged to VCM while pre: charge sharing, (1) with C_cmp added to the node and C_cmp VCM
//   to its charge.
//   Main comparator, on each rise of cclk:
//       cmp_p = (V_cmpP - V_cmpN - V_os + v_n n) > 0,  v_n the .noise estimate of the sarcmp
//   bench (ngspice has no periodic noise analysis: an estimate, seeded draws n ~ N(0, 1)); both
//   outputs fall with cclk. An exact zero leaves both outputs low (undecided).
//   Range comparators, on each rise of rclk: r1p = Vd > VREF/3 + thr1, r3p = -Vd > VREF/3 + thr3,
//   Vd = VINP - VINN, thr1 and thr3 from the rngcmp bench; the other output is the complement;
//   both fall with rclk.
//   Presets (prs_k): TOP of both sides shorted to VCM; what is left on TOP when prs falls and the
//   bottoms return to the start pattern follows from (1).

`timescale 1ns/1ps

module gelrange_model #(
    parameter logic [8:0] PRESET_MASK = 9'd355
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rps_en,
    input  logic       sel1,
    input  logic       sel2,
    input  logic [4:0] trim1,
    input  logic [4:0] trim3,
    output logic [9:0] code,
    output logic       ready,
    output logic       sl1,
    output logic       sl2
);

  // ---------------------------------------------------------------- the controller
  logic       cmp_p = 1'b0, cmp_n = 1'b0, r1p = 1'b0, r1n = 1'b0, r3p = 1'b0, r3n = 1'b0;
  logic       pre, cclk, rclk;
  logic       trk [1:3], con [1:3], prs [1:3], ns [1:3];
  logic [9:1] up [1:3], dn [1:3];
  logic [4:0] tt [1:3];

`ifdef MODEL_CTRL_GATES
  // the synthesised netlist (its PRESET_MASK fixed at synthesis)
  gelrange_ctrl ctrl (
`else
  gelrange_ctrl #(.PRESET_MASK(PRESET_MASK)) ctrl (
`endif
      .clk(clk), .rst_n(rst_n), .rps_en(rps_en), .sel1(sel1), .sel2(sel2),
      .trim1(trim1), .trim3(trim3), .cmp_p(cmp_p), .cmp_n(cmp_n),
      .r1p(r1p), .r1n(r1n), .r3p(r3p), .r3n(r3n),
      .code(code), .ready(ready), .sl1(sl1), .sl2(sl2), .pre(pre), .cclk(cclk), .rclk(rclk),
      .trk_1(trk[1]), .con_1(con[1]), .prs_1(prs[1]), .ns_1(ns[1]), .up_1(up[1]), .dn_1(dn[1]),
      .tt_1(tt[1]),
      .trk_2(trk[2]), .con_2(con[2]), .prs_2(prs[2]), .ns_2(ns[2]), .up_2(up[2]), .dn_2(dn[2]),
      .tt_2(tt[2]),
      .trk_3(trk[3]), .con_3(con[3]), .prs_3(prs[3]), .ns_3(ns[3]), .up_3(up[3]), .dn_3(dn[3]),
      .tt_3(tt[3]));

  // ---------------------------------------------------------------- parameters
  localparam real KB = 1.380649e-23;
  real vref, vcm, temp_k;             // reference, common-mode buffer output, temperature
  real c_a [0:59];                    // half A of bit j, array a: c_a[10 a + j] (F)
  real c_b [0:59];                    // half B of bit j: c_b[10 a + j]
  real c_t [0:29];                    // trim unit i (weights 1, 2, 4, 8, 16 units): c_t[5 a + i]
  real c_fix [0:5];                   // the node's capacitance to fixed nodes
  real q_inj0 [0:5], q_inj1 [0:5];    // charge injected at the sampling instant: q0 + q1 V_top
  real c_cmp;                         // comparator input node, per side
  real r_src, r_on0, r_on1;           // source resistance; switch R_on at VIN = 0 and VREF
  real v_os, v_n;                     // main comparator: offset and rms noise (input-referred)
  real thr1, thr3;                    // range thresholds' errors
  real t_dec, t_rdec;                 // comparator and range comparator decision times (ns)
  int  kt_noise;                      // 1: kT/C noise on; 0: off
  int  seed;
  int  noise_on;

  task automatic load_defaults;
    real cu;
    vref = 1.2; vcm = 0.6; temp_k = 300.15;
    cu = 5.4e-15;                     // cap_mim_m3_1 1.5 x 1.5 um, typical
    for (int a = 0; a < 6; a++) begin
      for (int j = 1; j <= 9; j++) begin
        c_a[10 * a + j] = cu * (1 << (j - 1));
        c_b[10 * a + j] = cu * (1 << (j - 1));
      end
      for (int i = 0; i < 5; i++) c_t[5 * a + i] = cu * (1 << i);
      c_fix[a] = 2 * cu + 100e-15;    // dummies and ~100 fF of wiring and switches
      q_inj0[a] = 0.0; q_inj1[a] = 0.0;
    end
    c_cmp = 400e-15;
    r_src = 1000.0; r_on0 = 250.0; r_on1 = 340.0;
    v_os = 0.0; v_n = 0.0; thr1 = 0.0; thr3 = 0.0;
    t_dec = 2.0; t_rdec = 5.0;
    kt_noise = 0; seed = 1;
  endtask

  initial begin
    load_defaults();
`ifdef MODEL_PARAMS
    // the block runs' figures (tester/model.py writes this file in the run folder)
`include "model_params.svh"
`endif
    if (!$value$plusargs("seed=%d", seed)) ;
    // +noise=0: kT/C and comparator noise off (static figures, comparisons with the noiseless
    // transistor transient)
    noise_on = 1;
    if ($value$plusargs("noise=%d", noise_on)) ;
    if (noise_on == 0) begin
      kt_noise = 0; v_n = 0.0;
    end
    // the SNDR budget's cases (tester/model.py --budget): one noise at a time, and an ideal DAC
    if ($test$plusargs("no_ktc")) kt_noise = 0;
    if ($test$plusargs("no_cmp_noise")) v_n = 0.0;
    if ($test$plusargs("ideal_dac")) ideal_dac();
  end

  // Each array's bit halves and trim units made exactly binary in its own mean unit, the node's
  // total kept (the budget's case without DAC errors)
  task ideal_dac;
    real units, cu;
    for (int a = 0; a < 6; a++) begin
      units = 0.0; cu = 0.0;
      for (int j = 1; j <= 9; j++) begin
        cu += c_a[10 * a + j] + c_b[10 * a + j];
        units += 2.0 * (1 << (j - 1));
      end
      for (int i = 0; i < 5; i++) begin cu += c_t[5 * a + i]; units += (1 << i); end
      cu = cu / units;
      for (int j = 1; j <= 9; j++) begin
        c_a[10 * a + j] = cu * (1 << (j - 1));
        c_b[10 * a + j] = cu * (1 << (j - 1));
      end
      for (int i = 0; i < 5; i++) c_t[5 * a + i] = cu * (1 << i);
    end
  endtask

  // ---------------------------------------------------------------- noise: seeded draws
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // ---------------------------------------------------------------- the arrays' nodes
  real q [0:5];                       // charge of each top-plate node
  real v [0:5];                       // its voltage
  real vtrk [0:5];                    // the tracked voltage while its switch is on
  real qc [0:1];                      // comparator input nodes' charge (while not connected)
  real vc [0:1];                      // and voltage
  logic drv [0:5];                    // TOP driven (tracking or preset) at the last update
  logic by_prs [0:5];                 // ... and by the preset short (else by tracking)
  logic joined [0:5];                 // TOP joined to the comparator node at the last update

  function int kof(int a); return a / 2 + 1; endfunction

  // sum_i C_i over the units not on TOP, and sum_i C_i Vb_i (equation 1), bit j's share
  task bit_terms(input int a, input int j, input logic u, input logic d, input logic n,
                           output real cs, output real qbj);
    logic lo_a, hi_b;
    if (j == 6 && n) begin cs = 0.0; qbj = 0.0; return; end   // over-range units on TOP
    lo_a = a[0] ? u : d;                        // half A to VSS
    hi_b = a[0] ? d : u;                        // half B to VREF
    cs = c_a[10 * a + j] + c_b[10 * a + j];
    qbj = c_a[10 * a + j] * (lo_a ? 0.0 : vref) + c_b[10 * a + j] * (hi_b ? vref : 0.0);
  endtask

  // the whole sum, for the node of array a with the controls of now
  task bottoms(input int a, output real csum, output real qb);
    int k;
    real cs, qbj;
    k = kof(a);
    csum = c_fix[a]; qb = 0.0;
    for (int j = 1; j <= 9; j++) begin
      bit_terms(a, j, up[k][j], dn[k][j], ns[k], cs, qbj);
      csum += cs; qb += qbj;
    end
    for (int i = 0; i < 5; i++) begin
      if (tt[k][i] && ns[k]) continue;          // selected trim unit on TOP while sampling
      csum += c_t[5 * a + i];
      qb += c_t[5 * a + i] * (tt[k][i] ? vcm : 0.0);
    end
  endtask

  // Bring CDAC k's two nodes up to date with its controls `now` (0.1 ns after they move). A node
  // driven before this update keeps the charge that its driven voltage gave it with the old
  // bottoms; its new state then follows.
  real cs_old [0:5], qb_old [0:5];    // the node's sums at the last update (without C_cmp)
  logic [26:0] seen [1:3];            // each CDAC's controls at the last update
  task update_cdac(input int k, input logic [26:0] now);
    // now = {trk, prs, con, ns, up[9:1], dn[9:1], tt[4:0]}: up[j] = now[13+j], dn[j] = now[4+j]
    real csum, qb, cn, cs0, q0, cs1, q1;
    logic [9:1] moved;
    int a;
    for (int s = 0; s < 2; s++) begin
      a = 2 * (k - 1) + s;
      // the sums of equation (1): again in full when NS or the trim moved, else bit by bit
      if (seen[k][23] !== now[23] || seen[k][4:0] !== now[4:0]) bottoms(a, csum, qb);
      else begin
        csum = cs_old[a]; qb = qb_old[a];
        moved = (seen[k][22:14] ^ now[22:14]) | (seen[k][13:5] ^ now[13:5]);
        if (moved != 9'd0)
          for (int j = 1; j <= 9; j++) if (moved[j]) begin
            bit_terms(a, j, seen[k][13 + j], seen[k][4 + j], now[23], cs0, q0);
            bit_terms(a, j, now[13 + j], now[4 + j], now[23], cs1, q1);
            csum += cs1 - cs0; qb += q1 - q0;
          end
      end
      if (drv[a]) q[a] = (by_prs[a] ? vcm : vtrk[a]) * cs_old[a] - qb_old[a];
      // leaving the comparator: the comparator node keeps its share at the common voltage
      if (joined[a] && !now[24]) begin
        qc[s] = v[a] * c_cmp;
        q[a] -= v[a] * c_cmp;
      end
      if (!joined[a] && now[24]) q[a] += qc[s];
      cn = csum + (now[24] ? c_cmp : 0.0);
      if (now[25])      v[a] = vcm;
      else if (now[26]) v[a] = vtrk[a];
      else              v[a] = (q[a] + qb) / cn;
      drv[a] = now[25] | now[26];
      by_prs[a] = now[25];
      joined[a] = now[24];
      cs_old[a] = csum; qb_old[a] = qb;
    end
    seen[k] = now;
    update_cmp();
  endtask

  // the comparator's input nodes: a CDAC's top while its con is high, VCM while pre, else held
  task update_cmp;
    int other;
    for (int s = 0; s < 2; s++) begin
      other = -1;
      for (int kk = 1; kk <= 3; kk++) if (joined[2 * (kk - 1) + s]) other = 2 * (kk - 1) + s;
      if (other >= 0)   vc[s] = v[other];
      else if (pre) begin vc[s] = vcm; qc[s] = vcm * c_cmp; end
      else              vc[s] = qc[s] / c_cmp;
    end
  endtask

  initial begin
    for (int a = 0; a < 6; a++) begin
      q[a] = 0.0; v[a] = 0.0; vtrk[a] = 0.0; drv[a] = 1'b0; by_prs[a] = 1'b0; joined[a] = 1'b0;
      cs_old[a] = 1.0; qb_old[a] = 0.0;
    end
    qc[0] = 0.0; qc[1] = 0.0; vc[0] = 0.0; vc[1] = 0.0;
    for (int kk = 1; kk <= 3; kk++) seen[kk] = 'x;
  end

  // after any of CDAC k's controls moves (they move on clock edges, several at one edge: one
  // update 0.1 ns later takes them together), and after pre
  for (genvar k = 1; k <= 3; k++) begin : g_node
    always @(trk[k], prs[k], con[k], ns[k], up[k], dn[k], tt[k])
      #0.1 update_cdac(k, {trk[k], prs[k], con[k], ns[k], up[k], dn[k], tt[k]});
  end
  always @(pre) #0.1 update_cmp();

  // ---------------------------------------------------------------- tracking and sampling
  // The input is read where the circuit reads it: the model raises need_input and the bench
  // sets VINP and VINN for that instant before the model goes on (a DC bench may ignore it).
  event need_input;
  localparam real DT = 3.125;         // ns, the tracking step: 30 a track
  for (genvar k = 1; k <= 3; k++) begin : g_track
    always @(posedge trk[k]) begin : track
      real qb, e, rc [0:1], u0 [0:1], u1, tau;
      int a;
      #0.05;
      -> need_input; #0;
      for (int s = 0; s < 2; s++) begin
        a = 2 * (k - 1) + s;
        vtrk[a] = v[a];
        bottoms(a, rc[s], qb);                  // the node that the switch charges
        rc[s] = rc[s] * 1e9;                    // tau = R rc, in ns
        u0[s] = s ? vinn : vinp;
      end
      // first-order RC, exact for an input linear over each step:
      //   v1 = u1 + (v0 - u0) e - (u1 - u0) (tau / DT) (1 - e),  e = exp(-DT / tau)
      while (trk[k] === 1'b1) begin
        #(DT);
        -> need_input; #0;
        for (int s = 0; s < 2; s++) begin
          a = 2 * (k - 1) + s;
          u1 = s ? vinn : vinp;
          tau = (r_src + r_on0 + (r_on1 - r_on0) * u1 / vref) * rc[s];
          e = $exp(-DT / tau);
          vtrk[a] = u1 + (vtrk[a] - u0[s]) * e - (u1 - u0[s]) * (tau / DT) * (1.0 - e);
          u0[s] = u1;
        end
      end
    end
    // the sampling instant: after the update of the fall of trk (q from the tracked voltage)
    always @(negedge trk[k]) begin
      #0.2;
      for (int s = 0; s < 2; s++) begin
        int a; real csum, qb;
        a = 2 * (k - 1) + s;
        bottoms(a, csum, qb);
        q[a] += q_inj0[a] + q_inj1[a] * v[a];
        if (kt_noise) q[a] += $sqrt(KB * temp_k * csum) * gauss();
        v[a] = (q[a] + qb) / csum;
      end
    end
  end

  // ---------------------------------------------------------------- comparators
  always @(posedge cclk) begin : decide
    real x;
    #0.15;
    x = vc[0] - vc[1] - v_os + (v_n > 0.0 ? v_n * gauss() : 0.0);
    #(t_dec - 0.15);
    if (cclk) begin
      cmp_p = x > 0.0;
      cmp_n = x < 0.0;
    end
  end
  always @(negedge cclk) begin cmp_p = 1'b0; cmp_n = 1'b0; end

  always @(posedge rclk) begin : range
    real vd;
    -> need_input; #0;
    vd = vinp - vinn;
    #(t_rdec);
    if (rclk) begin
      r1p = vd > vref / 3.0 + thr1;  r1n = ~r1p;
      r3p = -vd > vref / 3.0 + thr3; r3n = ~r3p;
    end
  end
  always @(negedge rclk) begin r1p = 1'b0; r1n = 1'b0; r3p = 1'b0; r3n = 1'b0; end

endmodule
