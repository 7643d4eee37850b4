Gelrange iwave, RPS part: full-scale sine near Nyquist, 4 RPS conversions, input current written out
* One of the two parts of the iwave bench (tester/iwave.py runs them side by side and prints each
* part's peak; docs/plots.py draws the datasheet's plot of input current against time from their
* files). The peak bench's RPS part (benches/peak_rps.sp) cut short: the same sine and trim words
* (31 on CDAC1, 0 on CDAC3: design review R4), references settled (settled = 1, design review
* R12), but RPS_EN is high from the start, so that the flush after reset (frame 0) presets all
* three CDACs with RPS patterns and frames 1..4 are RPS conversions; peak_rps.sp reaches RPS
* through a mode change from conventional (frames 0..2), which would take this deck past 6 us.
* The first RPS frame after a flush drew at most 4.7 % over a steady one (benches refresh_lo, _mid,
* _hi, DC input, schematic array: README, "Results"). The stimulus and the transient are
* benches/iwave_body.sp's, shared with the conventional part.
.param settled=1
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

vrps RPS_EN 0 {vdd}
* TRIM1 = 31, TRIM3 = 0
vt14 TRIM1_4 0 {vdd}
vt13 TRIM1_3 0 {vdd}
vt12 TRIM1_2 0 {vdd}
vt11 TRIM1_1 0 {vdd}
vt10 TRIM1_0 0 {vdd}
vt34 TRIM3_4 0 0
vt33 TRIM3_3 0 0
vt32 TRIM3_2 0 0
vt31 TRIM3_1 0 0
vt30 TRIM3_0 0 0
.include benches/iwave_body.sp
.end
