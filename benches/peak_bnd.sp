Gelrange peak, boundary part: 4 RPS conversions whose range choice falls 5 mV before a crossing
* One of the three parts of the peak bench (tester/peak.py runs them side by side and prints the
* ratio). Second review of the plan, case 2: the range choice falls 5 mV before each of the four
* boundary crossings of a full-scale sine at 15/32 of the sample rate, so that the CDAC chosen is
* the one that the sine is leaving. Trim words 0 on CDAC1 and 31 on CDAC3 (design review R4;
* benches/peak_rps.sp has 31 and 0), static from the start; references start settled (R12).
* The sine's phase is moved between conversions, each time over 20 cycles (c6 to c26 of the frame
* before, a raised-cosine ramp of the phase, at most half a turn) while no CDAC tracks, so no step
* of the bench's own draws current in the window (design review R13).
* Frames: 0 flush after reset (RPS); 1..4 RPS at the crossings, the window.
.param settled=1
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

.param pi_={4*atan(1)}
.param fin={15/32*1e6} tsamp1={tf0+1u+3.5*tclk}
.param th={asin(1/3)} dlt={0.005/(vref*cos(asin(1/3)))}
* phase of the sine at the range choice of frame n, without an offset: the range comparators
* fire at fall c31 of the frame before (+0.5 ns), 4 cycles before frame n's sample at fall c3
.param p1={2*pi_*fin*(0u-4*tclk+0.5n)+pi_/2} p2={2*pi_*fin*(1u-4*tclk+0.5n)+pi_/2}
.param p3={2*pi_*fin*(2u-4*tclk+0.5n)+pi_/2} p4={2*pi_*fin*(3u-4*tclk+0.5n)+pi_/2}
* offsets that put the choice dlt before the crossings: up through +VREF/3, down through
* +VREF/3, down through -VREF/3, up through -VREF/3
.param o1={th-dlt-p1} o2={pi_-th-dlt-p2} o3={pi_+th-dlt-p3} o4={2*pi_-th-dlt-p4}
* the moves from one offset to the next, each taken the short way round (within +/- half a turn)
.param d2={o2-o1-2*pi_*floor((o2-o1+pi_)/(2*pi_))} d3={o3-o2-2*pi_*floor((o3-o2+pi_)/(2*pi_))}
.param d4={o4-o3-2*pi_*floor((o4-o3+pi_)/(2*pi_))}
* each move starts at c6 of the frame before and lasts 20 cycles (ends 5.5 cycles before the
* range comparators fire)
.param t2={tf0+1u+6*tclk} t3={tf0+2u+6*tclk} t4={tf0+3u+6*tclk} tw={20*tclk}
* every brace stands in parentheses: after a minus sign a brace expression was seen to read as
* text in a B source (notes, design failures)
bvd vd 0 v = {vref}*sin(2*pi_*{fin}*(time-({tsamp1})) + pi_/2 + ({o1})
+ + ({d2})*(0.5-0.5*cos(pi_*min(max((time-({t2}))/({tw}),0),1)))
+ + ({d3})*(0.5-0.5*cos(pi_*min(max((time-({t3}))/({tw}),0),1)))
+ + ({d4})*(0.5-0.5*cos(pi_*min(max((time-({t4}))/({tw}),0),1))))
bvinp vinp_src 0 v = {vref/2} + v(vd)/2
bvinn vinn_src 0 v = {vref/2} - v(vd)/2

vrps RPS_EN 0 {vdd}
vsel1 SEL1 0 0
vsel2 SEL2 0 0
* TRIM1 = 0, TRIM3 = 31
vt14 TRIM1_4 0 0
vt13 TRIM1_3 0 0
vt12 TRIM1_2 0 0
vt11 TRIM1_1 0 0
vt10 TRIM1_0 0 0
vt34 TRIM3_4 0 {vdd}
vt33 TRIM3_3 0 {vdd}
vt32 TRIM3_2 0 {vdd}
vt31 TRIM3_1 0 {vdd}
vt30 TRIM3_0 0 {vdd}

.csparam vref_c={vref}
.control
set num_threads=1
save v(vd) v(vinp_src) v(VINP) v(vinn_src) v(VINN) v(xadc.top1p) v(xadc.top1n)
+ v(xadc.top2p) v(xadc.top2n) v(xadc.top3p) v(xadc.top3n) v(SL1) v(SL2) v(READY)
tran 1n 5.4u 0 5n
set frames = ( 1 2 3 4 )
.endc
.include benches/peak_window.sp
.control
* the level at each choice, and the range flags that the choice gave (READY at rise c25)
foreach n 1 2 3 4
  let tc = tf0 + $n*1u + 0.5n
  let tr = tf0 + $n*1u + 25.5*31.25n + 1n
  meas tran q_vd find v(vd) at=$&tc
  meas tran q_sl1 find v(SL1) at=$&tr
  meas tran q_sl2 find v(SL2) at=$&tr
  echo "choice_$n: vd = $&q_vd sl1 = $&q_sl1 sl2 = $&q_sl2"
end
echo "boundary_ua = $&peak_ua"
echo "boundary_preset_err_mv = $&perr_mv"
.endc
.end
