// tb_power_vcd: the activity of the routed controller over 20 conversions, for its power.
//
// The flow's final netlist (6_final.v, renamed gelrange_ctrl_gl by flow/power_vcd.sh) runs on
// the kit's functional models (zero delay) inside the real-number model (model/gelrange_model.sv,
// nominal defaults), which closes the loop: its comparators decide on the charge that the
// controller's CDAC sequence leaves, so every flop, decision and preset toggles as in a
// conversion run. RPS mode, trim words 16, input Vd = 1.0 V sin(2 pi 3 t / 20 us) about
// VREF/2 (three periods over the 20 conversions: every range and both boundaries crossed).
// The VCD holds the netlist's scope (tb_power_vcd.dut.ctrl.gl) over exactly 20 frames, from rise
// c0 of the first conversion (frame 1, after the flush) to rise c0 of frame 21. The run fails
// ($fatal) unless those frames give 20 READYs with known codes.
//
//   +vcd=FILE   where to write the VCD

`timescale 1ns/1ps

// The model instantiates gelrange_ctrl with its PRESET_MASK; the netlist was synthesised with
// the controller's default, so this shell holds the netlist under the RTL's name and parameter.
module gelrange_ctrl #(
    parameter logic [8:0] PRESET_MASK = 9'd355
) (
    input  logic       clk, rst_n, rps_en, sel1, sel2,
    input  logic [4:0] trim1, trim3,
    input  logic       cmp_p, cmp_n, r1p, r1n, r3p, r3n,
    output logic [9:0] code,
    output logic       ready, sl1, sl2, pre, cclk, rclk,
    output logic       trk_1, con_1, prs_1, ns_1,
    output logic [9:1] up_1, dn_1,
    output logic [4:0] tt_1,
    output logic       trk_2, con_2, prs_2, ns_2,
    output logic [9:1] up_2, dn_2,
    output logic [4:0] tt_2,
    output logic       trk_3, con_3, prs_3, ns_3,
    output logic [9:1] up_3, dn_3,
    output logic [4:0] tt_3
);
  initial if (PRESET_MASK != 9'd355) $fatal(1, "the netlist holds PRESET_MASK 355, not %0d", PRESET_MASK);
  gelrange_ctrl_gl gl (
      .clk(clk), .rst_n(rst_n), .rps_en(rps_en), .sel1(sel1), .sel2(sel2),
      .trim1(trim1), .trim3(trim3), .cmp_p(cmp_p), .cmp_n(cmp_n),
      .r1p(r1p), .r1n(r1n), .r3p(r3p), .r3n(r3n),
      .code(code), .ready(ready), .sl1(sl1), .sl2(sl2), .pre(pre), .cclk(cclk), .rclk(rclk),
      .trk_1(trk_1), .con_1(con_1), .prs_1(prs_1), .ns_1(ns_1), .up_1(up_1), .dn_1(dn_1),
      .tt_1(tt_1),
      .trk_2(trk_2), .con_2(con_2), .prs_2(prs_2), .ns_2(ns_2), .up_2(up_2), .dn_2(dn_2),
      .tt_2(tt_2),
      .trk_3(trk_3), .con_3(con_3), .prs_3(prs_3), .ns_3(ns_3), .up_3(up_3), .dn_3(dn_3),
      .tt_3(tt_3));
endmodule

module tb_power_vcd;
  localparam real TCK   = 31.25;      // 32 MHz
  localparam int  NCONV = 20;
  localparam real AMP   = 1.0;        // V, differential
  localparam int  PER   = 3;          // input periods over the run

  logic       clk = 1'b0, rst_n = 1'b1;
  logic       rps_en = 1'b1, sel1 = 1'b0, sel2 = 1'b0;
  logic [4:0] trim1 = 5'd16, trim3 = 5'd16;
  real        vinp = 0.6, vinn = 0.6;
`include "model_dut.svh"

  always #(TCK / 2) clk = ~clk;

  real t0 = 0.0;
  // the input, a continuous function of time set whenever the model reads it
  always @(dut.need_input) begin : set_input
    real vd;
    vd = AMP * $sin(6.283185307179586 * PER * ($realtime - t0) / (NCONV * 32 * TCK));
    vinp = dut.vcm + vd / 2.0;
    vinn = dut.vcm - vd / 2.0;
  end

  int  count = 0;
  bit  window = 1'b0;
  int  ranges [1:3] = '{0, 0, 0};
  always @(negedge clk) if (window && ready === 1'b1) begin
    if ((^{code, sl1, sl2}) === 1'bx) $fatal(1, "unknown output at conversion %0d", count);
    $display("conversion %2d: code %4d sl1 %b sl2 %b", count + 1, code, sl1, sl2);
    ranges[sl1 ? 1 : sl2 ? 3 : 2]++;
    count++;
  end

  string vcd;
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");
    #1 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;               // half-way between rising edges
    repeat (4 + 32) @(posedge clk);            // rise c0 of frame 1, the first conversion
    t0 = $realtime;
    $dumpfile(vcd);
    $dumpvars(0, dut.ctrl.gl);
    window = 1'b1;
    repeat (32 * NCONV) @(posedge clk);        // rise c0 of frame 21
    $dumpflush;
    window = 1'b0;
    if (count != NCONV) $fatal(1, "%0d READYs in %0d frames", count, NCONV);
    $display("window = %.3f us from %.3f us", (($realtime - t0) / 1000.0), t0 / 1000.0);
    $display("conversions = %0d (CDAC1 %0d, CDAC2 %0d, CDAC3 %0d)", count, ranges[1], ranges[2],
             ranges[3]);
    $finish;
  end

  initial begin
    #(TCK * 32 * (NCONV + 4));
    $fatal(1, "time-out");
  end
endmodule
