// The real-number model under test and its outputs, shared by its benches (model/tb_model.sv,
// model/tb_ctrl_bench.sv, flow/tb_power_vcd.sv); each declares the inputs clk, rst_n, rps_en,
// sel1, sel2, trim1, trim3 and the reals vinp, vinn with its own start values.
  wire [9:0] code;
  wire       ready, sl1, sl2;

  gelrange_model dut (.vinp(vinp), .vinn(vinn), .clk(clk), .rst_n(rst_n), .rps_en(rps_en),
                      .sel1(sel1), .sel2(sel2), .trim1(trim1), .trim3(trim3),
                      .code(code), .ready(ready), .sl1(sl1), .sl2(sl2));
