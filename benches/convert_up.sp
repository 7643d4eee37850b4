Gelrange convert, part 1 of 3: RPS levels from power-up
* The convert bench (tester/convert.py runs its three parts side by side, each from reset, and
* tester/convert_post.py judges their rows together): the whole converter (every analog block as
* transistors, the synthesised controller through d_cosim) converts DC levels. Architecture plan,
* "Benches", convert; design review R2 (levels 12 mV about both boundaries, judged without
* flags), R3 (levels at +/-VREF give the code margin), R5 (Vd = 0 exactly), R6 (from power-up).
* This part: power-up. Every supply and VREF ramps from 0 (settled = 0), the references with
* them; frame 0 is the flush, frames 1..8 convert Vd = 0, +/-0.95 VREF, +/-0.8 and the levels
* 12 mV about both boundaries, in RPS mode. Inputs change at c10 of the frame before, after its
* sample. Its frames are the convert bench's 1..8.
.param settled=0
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

* differential input, volts, level n held from c10 of frame n-1 (2 ns edges)
.param L1=0 L2=1.14 L3=-1.14 L4=0.8 L5=-0.8 L6=0.412 L7=0.388 L8=-0.388
.param tc10={tf0+10*tclk}
vdiff vd 0 pwl(0 {L1}
+ {tc10+1u} {L1} {tc10+1u+2n} {L2}   {tc10+2u} {L2} {tc10+2u+2n} {L3}
+ {tc10+3u} {L3} {tc10+3u+2n} {L4}   {tc10+4u} {L4} {tc10+4u+2n} {L5}
+ {tc10+5u} {L5} {tc10+5u+2n} {L6}   {tc10+6u} {L6} {tc10+6u+2n} {L7}
+ {tc10+7u} {L7} {tc10+7u+2n} {L8})
* the driver: common mode VREF/2, each side half the difference
bvinp vinp_src 0 v = {vref/2} + v(vd)/2
bvinn vinn_src 0 v = {vref/2} - v(vd)/2

vrps RPS_EN 0 {vdd}
vsel1 SEL1 0 0
vsel2 SEL2 0 0
* trim words at mid-range (16): the convert bench judges the converter untrimmed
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
save v(vd) v(RPS_EN) v(SEL1) v(SEL2) v(READY) v(SL1) v(SL2) v(CODE0) v(CODE1) v(CODE2)
+ v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(CODE8) v(CODE9)
tran 1n 9.3u 0 5n
let tclk = 31.25n
let tf0 = 12*tclk
echo "# frame vd rps sel1 sel2 ready sl1 sl2 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9" > levels.txt
* each row carries the convert bench's frame number: this deck's frame + 0
foreach k 1 2 3 4 5 6 7 8
  let ts = tf0 + $k*1u + 3.5*tclk + 1n
  let tr = tf0 + $k*1u + 25.5*tclk + 1n
  let n = $k + 0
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
  echo "$&n $&q_vd $&q_rps $&q_s1 $&q_s2 $&q_rdy $&q_sl1 $&q_sl2 $&q_b0 $&q_b1 $&q_b2 $&q_b3 $&q_b4 $&q_b5 $&q_b6 $&q_b7 $&q_b8 $&q_b9" >> levels.txt
end
.endc
.end
