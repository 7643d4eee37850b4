Gelrange wakeup: power-up and reset release to the first conversion whose code and flags are right
* The whole converter (every analog block as transistors, the synthesised controller through
* d_cosim) from a 50 ns ramp of every supply and VREF (settled = 0), the ladder's taps and the
* VCM buffer starting from 0 with them; RST_N released at 8.5 cycles as in every bench. RPS mode
* from reset, trim words 16. The input repeats four DC levels 35 mV either side of each range
* boundary, so that every frame also judges the range flags where the references' start-up would
* show first: Vd = +0.435, -0.365, +0.365, -0.435 V, frame n holding level (n - 1) mod 4.
* Design review R12 and R23. Before each frame's tracking (1 ns before rise c0) the deck also
* reads every CDAC's top plates against their presets (VCM + VREF/3 and VCM - VREF/3 for CDAC1's
* P and N sides, VCM for CDAC2's, the opposite for CDAC3's), as the peak bench does, and writes
* the largest error of the six to presets.txt. tester/wakeup_post.py prints wakeup_us: from the
* start of the supply ramp to the READY of the first conversion from which on every code lies
* within 1 LSB of its level's last code, every flag is right and the presets lie within their
* steady error (the largest of the last four frames' errors, plus 1 mV); and wakeup_from_reset_us,
* from RST_N's release, and the frame from which codes and flags alone are right.
* Frames (1 us each): 0 flush; 1..24 RPS conversions (the VCM buffer takes 10 to 17 us to come
* within 1 mV: bench vcmbuf).
.param settled=0
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

* differential input: four levels in turn, 35 mV either side of each boundary (the function rows
* judge flags from 30 mV), from c10 of the frame before (2 ns edges)
.param va=0.435 vb=-0.365 vc=0.365 vd4=-0.435
.param tc10={tf0+10*tclk}
vdiff vd 0 pwl(0 {va}
+ {tc10+1u} {va} {tc10+1u+2n} {vb}   {tc10+2u} {vb} {tc10+2u+2n} {vc}
+ {tc10+3u} {vc} {tc10+3u+2n} {vd4}   {tc10+4u} {vd4} {tc10+4u+2n} {va}
+ {tc10+5u} {va} {tc10+5u+2n} {vb}   {tc10+6u} {vb} {tc10+6u+2n} {vc}
+ {tc10+7u} {vc} {tc10+7u+2n} {vd4}   {tc10+8u} {vd4} {tc10+8u+2n} {va}
+ {tc10+9u} {va} {tc10+9u+2n} {vb}   {tc10+10u} {vb} {tc10+10u+2n} {vc}
+ {tc10+11u} {vc} {tc10+11u+2n} {vd4}   {tc10+12u} {vd4} {tc10+12u+2n} {va}
+ {tc10+13u} {va} {tc10+13u+2n} {vb}   {tc10+14u} {vb} {tc10+14u+2n} {vc}
+ {tc10+15u} {vc} {tc10+15u+2n} {vd4}   {tc10+16u} {vd4} {tc10+16u+2n} {va}
+ {tc10+17u} {va} {tc10+17u+2n} {vb}   {tc10+18u} {vb} {tc10+18u+2n} {vc}
+ {tc10+19u} {vc} {tc10+19u+2n} {vd4}   {tc10+20u} {vd4} {tc10+20u+2n} {va}
+ {tc10+21u} {va} {tc10+21u+2n} {vb}   {tc10+22u} {vb} {tc10+22u+2n} {vc}
+ {tc10+23u} {vc} {tc10+23u+2n} {vd4})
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

.csparam vref_c={vref}
.control
set num_threads=1
save v(vd) v(RPS_EN) v(SEL1) v(SEL2) v(READY) v(SL1) v(SL2) v(CODE0) v(CODE1) v(CODE2)
+ v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(CODE8) v(CODE9)
+ v(xadc.top1p) v(xadc.top1n) v(xadc.top2p) v(xadc.top2n) v(xadc.top3p) v(xadc.top3n)
* 24 frames: six of each level
tran 1n 25.4u 0 5n
let tclk = 31.25n
let tf0 = 12*tclk
let vcm = vref_c/2
let d3 = vref_c/3
echo "# frame vd rps sel1 sel2 ready sl1 sl2 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9" > levels.txt
echo "# frame preset_err_mv (the largest of the six top plates against their presets)" > presets.txt
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let tp = tf0 + $n*1u - 1n
  meas tran q1p find v(xadc.top1p) at=$&tp
  meas tran q1n find v(xadc.top1n) at=$&tp
  meas tran q2p find v(xadc.top2p) at=$&tp
  meas tran q2n find v(xadc.top2n) at=$&tp
  meas tran q3p find v(xadc.top3p) at=$&tp
  meas tran q3n find v(xadc.top3n) at=$&tp
  let e = vector(6)
  let e[0] = abs(q1p-vcm-d3)
  let e[1] = abs(q1n-vcm+d3)
  let e[2] = abs(q2p-vcm)
  let e[3] = abs(q2n-vcm)
  let e[4] = abs(q3p-vcm+d3)
  let e[5] = abs(q3n-vcm-d3)
  let perr_mv = 1e3*vecmax(e)
  echo "$n $&perr_mv" >> presets.txt
  let ts = tf0 + $n*1u + 3.5*tclk + 1n
  let tr = tf0 + $n*1u + 25.5*tclk + 1n
  meas tran q_vd find v(vd) at=$&ts
  meas tran q_rps find v(RPS_EN) at=$&ts
  meas tran q_s1 find v(SEL1) at=$&ts
  meas tran q_s2 find v(SEL2) at=$&ts
  meas tran q_rdy find v(READY) at=$&tr
  meas tran q_sl1 find v(SL1) at=$&tr
  meas tran q_sl2 find v(SL2) at=$&tr
  meas tran q_b0 find v(CODE0) at=$&tr
  meas tran q_b1 find v(CODE1) at=$&tr
  meas tran q_b2 find v(CODE2) at=$&tr
  meas tran q_b3 find v(CODE3) at=$&tr
  meas tran q_b4 find v(CODE4) at=$&tr
  meas tran q_b5 find v(CODE5) at=$&tr
  meas tran q_b6 find v(CODE6) at=$&tr
  meas tran q_b7 find v(CODE7) at=$&tr
  meas tran q_b8 find v(CODE8) at=$&tr
  meas tran q_b9 find v(CODE9) at=$&tr
  echo "$n $&q_vd $&q_rps $&q_s1 $&q_s2 $&q_rdy $&q_sl1 $&q_sl2 $&q_b0 $&q_b1 $&q_b2 $&q_b3 $&q_b4 $&q_b5 $&q_b6 $&q_b7 $&q_b8 $&q_b9" >> levels.txt
end
.endc
.end
