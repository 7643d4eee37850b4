Gelrange peak, RPS part: the mode change, then 16 RPS conversions of a continuous sine
* One of the three parts of the peak bench (tester/peak.py runs them side by side and prints the
* ratio). Architecture plan, "Benches", peak: a full-scale sine at 15/32 of the sample rate, 16
* conversions in RPS mode after the flush that the mode change starts. Also:
* - the first conversion after the mode change (design review R6), printed apart;
* - each CDAC's preset error just before each RPS range choice (design review R1);
* - trim words 31 on CDAC1 and 0 on CDAC3 (design review R4; benches/peak_bnd.sp has 0 and 31).
* Nothing of the bench's own making draws current in the window (design review R13): the sine
* runs on without a step, the trim words are static from the start (they change only across a
* reset: interface document, "trim"), and the references start settled (settled = 1, R12).
* Frames: 0 flush after reset (conventional, CDAC2); 1 conventional; RPS from c10 of frame 1;
* 2 flush; 3..18 RPS, the window.
.param settled=1
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

.param pi_={4*atan(1)}
.param fin={15/32*1e6} tsamp1={tf0+1u+3.5*tclk} tc10={tf0+10*tclk}
* sample n (c3 fall of frame n) at phase 90 + 168.75 (n - 1) degrees
bvd vd 0 v = {vref}*sin(2*pi_*{fin}*(time-({tsamp1})) + pi_/2)
bvinp vinp_src 0 v = {vref/2} + v(vd)/2
bvinn vinn_src 0 v = {vref/2} - v(vd)/2

vrps RPS_EN 0 pwl(0 0 {tc10+1u} 0 {tc10+1u+1n} {vdd})
vsel1 SEL1 0 0
vsel2 SEL2 0 0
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

.csparam vref_c={vref}
.control
set num_threads=1
save v(vinp_src) v(VINP) v(vinn_src) v(VINN) v(xadc.top1p) v(xadc.top1n)
+ v(xadc.top2p) v(xadc.top2n) v(xadc.top3p) v(xadc.top3n)
tran 1n 19.4u 0 5n
set frames = ( 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 )
.endc
.include benches/peak_window.sp
.control
echo "rps_peak_ua = $&peak_ua"
echo "first_rps_ua = $&first_ua"
echo "preset_err_mv = $&perr_mv"
.endc
.end
