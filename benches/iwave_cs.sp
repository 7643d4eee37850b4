Gelrange iwave, conventional part: CDAC2, full-scale sine near Nyquist, 4 conversions, input current written out
* One of the two parts of the iwave bench (tester/iwave.py runs them side by side and prints each
* part's peak; docs/plots.py draws the datasheet's plot of input current against time from their
* files). The peak bench's conventional part (benches/peak_cs.sp) cut to its frames 0..4: frame 0
* the flush after reset, frames 1..4 conventional conversions on CDAC2 (SEL2 = SEL1 = 0), trim
* words at mid-range (16), references settled (settled = 1, design review R12). The stimulus and
* the transient are benches/iwave_body.sp's, shared with the RPS part; peak_cs.sp holds its
* stimulus and measurement in its own text with a 16-conversion transient, so it cannot be
* included whole.
.param settled=1
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

vrps RPS_EN 0 0
vt14 TRIM1_4 0 {vdd}
vt13 TRIM1_3 0 0
vt12 TRIM1_2 0 0
vt11 TRIM1_1 0 0
vt10 TRIM1_0 0 0
vt34 TRIM3_4 0 {vdd}
vt33 TRIM3_3 0 0
vt32 TRIM3_2 0 0
vt31 TRIM3_1 0 0
vt30 TRIM3_0 0 0
.include benches/iwave_body.sp
.end
