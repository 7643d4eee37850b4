Gelrange peak, conventional part: CDAC2, full-scale sine near Nyquist, 16 conversions
* One of the three parts of the peak bench (tester/peak.py runs them side by side and prints the
* ratio). Architecture plan, "Benches", peak: a full-scale sine at 15/32 of the sample rate, 16
* conversions in conventional mode on CDAC2; the current in each side's 1 kohm source resistance.
* Frames: 0 flush after reset; 1..16 conventional on CDAC2. Sample n (fall c3 of frame n) at
* phase 90 + 168.75 (n - 1) degrees, so the first lands on the sine's crest. The references start
* settled (settled = 1: design review R12), as in the RPS parts.
.param settled=1
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

.param pi_={4*atan(1)}
.param fin={15/32*1e6} tsamp1={tf0+1u+3.5*tclk}
bvd vd 0 v = {vref}*sin(2*pi_*{fin}*(time-{tsamp1}) + pi_/2)
bvinp vinp_src 0 v = {vref/2} + v(vd)/2
bvinn vinn_src 0 v = {vref/2} - v(vd)/2
vrps RPS_EN 0 0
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

.control
set num_threads=1
save v(vinp_src) v(VINP) v(vinn_src) v(VINN)
tran 1n 17.4u 0 5n
let tf0 = 12*31.25n
let ip = abs(v(vinp_src)-v(VINP))/1k
let in = abs(v(vinn_src)-v(VINN))/1k
let ii = ip*(ip ge in) + in*(in gt ip)
let wcs = (time ge tf0+1u)*(time lt tf0+17u)
let cs_ua = vecmax(ii*wcs)*1e6
echo "cs_peak_ua = $&cs_ua"
.endc
.end
