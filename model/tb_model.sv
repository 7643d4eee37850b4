// tb_model: runs the real-number model like a tester, from the command line (tester/model.py).
//
//   +mode=rps | +mode=1 | +mode=2 | +mode=3   RPS, or conventional sampling on CDAC 1, 2 or 3
//   +trim1=W +trim3=W                         trim words (held from reset)
//   +seed=N                                   the noise draws' seed
//   +cm=V                                     input common mode (default VREF/2)
//   +out=FILE                                 one line a conversion: code sl1 sl2
// and one stimulus (Vd = VINP - VINN, volts):
//   +levels=FILE          one DC level a conversion (changed at the fall of READY, as the tester does)
//   +ramp=N +vlo=V +vhi=V N conversions of a ramp from vlo to vhi, continuous in time
//   +sine=N +cycles=M +amp=A   N conversions of A sin(2 pi M t / (N us)): coherent sampling
//   with +first=K +total=T, the N conversions are K .. K+N-1 of a record of T (the ramp and the
//   sine run over T conversions, and this run starts at the K-th): a long record in segments
//
// The input is a continuous function of time, set whenever the model reads it; the model tracks
// it through its source resistance. Frame 0 after reset is a flush (READY low); the run ends after N
// conversions. Prints "conversions = N" at the end, or "tb_model: error ..." and $fatal.

`timescale 1ns/1ps

module tb_model;
  localparam real TCK = 31.25;        // 32 MHz: one conversion each 32 cycles, 1 MS/s

  logic clk = 1'b0, rst_n = 1'b0, rps_en = 1'b0, sel1 = 1'b0, sel2 = 1'b0;
  logic [4:0] trim1 = 5'd16, trim3 = 5'd16;
  real vinp = 0.6, vinn = 0.6;
`include "model_dut.svh"

  always #(TCK / 2) clk = ~clk;

  string mode, out_name, levels_name;
  int    n = 0, count = 0, fout, fin, w1, w3, kind = 0, cycles = 1, r, first = 0, total = 0;
  real   cm = 0.6, vlo = -1.2, vhi = 1.2, amp = 1.0, vd = 0.0, t0 = 0.0;
  real   lev [$];

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "rps";
    if ($value$plusargs("trim1=%d", w1)) trim1 = w1[4:0];
    if ($value$plusargs("trim3=%d", w3)) trim3 = w3[4:0];
    if (!$value$plusargs("out=%s", out_name)) begin
      $display("tb_model: error: no +out=FILE"); $fatal(1);
    end
    if (mode == "rps")    rps_en = 1'b1;
    else if (mode == "1") sel1 = 1'b1;
    else if (mode == "3") sel2 = 1'b1;
    else if (mode != "2") begin $display("tb_model: error: +mode=%s", mode); $fatal(1); end
    if ($value$plusargs("levels=%s", levels_name)) begin
      real x;
      kind = 1;
      fin = $fopen(levels_name, "r");
      if (fin == 0) begin $display("tb_model: error: cannot read %s", levels_name); $fatal(1); end
      while ($fscanf(fin, "%f\n", x) == 1) lev.push_back(x);
      $fclose(fin);
      n = lev.size();
      if (n > 0) vd = lev[0];
    end else if ($value$plusargs("ramp=%d", n)) begin
      kind = 2;
      r = $value$plusargs("vlo=%f", vlo);
      r = $value$plusargs("vhi=%f", vhi);
    end else if ($value$plusargs("sine=%d", n)) begin
      kind = 3;
      r = $value$plusargs("cycles=%d", cycles);
      r = $value$plusargs("amp=%f", amp);
    end
    if (kind == 0 || n <= 0) begin $display("tb_model: error: no stimulus"); $fatal(1); end
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (!$value$plusargs("total=%d", total)) total = n;
    if (first < 0 || first + n > total) begin
      $display("tb_model: error: conversions %0d..%0d of a record of %0d", first, first + n - 1, total);
      $fatal(1);
    end
    fout = $fopen(out_name, "w");
    if (fout == 0) begin $display("tb_model: error: cannot write %s", out_name); $fatal(1); end
    // reset released between edges (rising edges at (n + 1/2) TCK); frame 0 (the flush) starts
    // at the 4th rise after it, 3.25 TCK later; the model's parameters are loaded by then
    #(10 * TCK + TCK / 4) rst_n = 1'b1;
    if (!$value$plusargs("cm=%f", cm)) cm = dut.vref / 2.0;
    t0 = $realtime + 3.25 * TCK + 32 * TCK;   // rise c0 of frame 1, the first conversion
  end

  // the input: a continuous function of time (ns), t = 0 at c0 of the record's first conversion, set
  // whenever the model reads it (its event need_input)
  always @(dut.need_input) begin : set_input
    real t;
    t = $realtime - t0 + first * 32 * TCK;
    case (kind)
      2: vd = vlo + (vhi - vlo) * t / (total * 32 * TCK);
      3: vd = amp * $sin(6.283185307179586 * cycles * t / (total * 32 * TCK));
      default: ;
    endcase
    vinp = cm + vd / 2.0;
    vinn = cm - vd / 2.0;
  end

  // one line a conversion at READY; a DC level moves on at READY's fall
  always @(negedge clk) if (rst_n && ready === 1'b1) begin
    if ((^{code, sl1, sl2}) === 1'bx) begin
      $display("tb_model: error: unknown output at conversion %0d", count); $fatal(1);
    end
    $fdisplay(fout, "%0d %0d %0d", code, sl1, sl2);
    count++;
    if (kind == 1 && count < n) vd = lev[count];
    if (count == n) begin
      $fclose(fout);
      $display("conversions = %0d", count);
      $finish;
    end
  end

  // a run that stops converting is an error, not a short file
  initial begin
    #(1.0e3 * (n + 20) + 1.0e5);
    $display("tb_model: error: %0d of %0d conversions before the time-out", count, n);
    $fatal(1);
  end
endmodule
