Gelrange power: analog power from VDDA and VREF, RPS mode, full-scale sine near Nyquist
* Architecture plan, "Benches", power: tt, RPS, a full-scale sine at 15/32 of the sample rate,
* VDDA and VREF averaged over 8 conversions after 2 of warm-up (frames 3..10; frame 0 is the
* flush after reset). VDDD (controller and interface buffers) is the controller's power, which
* the flow reports; it is printed here for information only. The references start settled
* (settled = 1: design review R12), so no charging of the ladder's decoupling counts as power.
.param settled=1
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

.param fin={15/32*1e6}
* sample n (c3 fall of frame n) at phase 90 + 168.75 n degrees
.param tsamp1={tf0+1u+3.5*tclk}
bvd vd 0 v = {vref}*sin(2*pi*{fin}*(time-{tsamp1}) + pi/2)
bvinp vinp_src 0 v = {vref/2} + v(vd)/2
bvinn vinn_src 0 v = {vref/2} - v(vd)/2

vrps RPS_EN 0 {vdd}
vsel1 SEL1 0 0
vsel2 SEL2 0 0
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

.csparam vdd_c={vdd}
.csparam vref_c={vref}
.control
set num_threads=1
save i(vdda_s) i(vref_s) i(vddd_s) v(READY)
tran 1n 11.4u 0 5n
let t1 = 12*31.25n + 3u
let t2 = t1 + 8u
meas tran q_ia avg i(vdda_s) from=$&t1 to=$&t2
meas tran q_ir avg i(vref_s) from=$&t1 to=$&t2
meas tran q_id avg i(vddd_s) from=$&t1 to=$&t2
meas tran q_ready integ v(READY) from=$&t1 to=$&t2
let vdda_uw = -q_ia*vdd_c*1e6
let vref_uw = -q_ir*vref_c*1e6
let analog_uw = vdda_uw + vref_uw
let vddd_uw = -q_id*vdd_c*1e6
let readies = q_ready/(vdd_c*31.25n)
echo "vdda_uw = $&vdda_uw"
echo "vref_uw = $&vref_uw"
echo "analog_uw = $&analog_uw"
echo "vddd_uw = $&vddd_uw"
echo "ready_cycles = $&readies"
.endc
.end
