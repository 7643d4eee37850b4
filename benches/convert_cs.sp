Gelrange convert, part 3 of 3: -VREF in RPS, then one conventional conversion on each CDAC
* The convert bench's third part (benches/convert_up.sp has the whole bench's description).
* Its references start settled (settled = 1), as after a long reset: the power-up is part 1's.
* Frames: 0 flush; 1 RPS, -VREF (the code margin, R3); mode -> conventional on CDAC1 during 1,
* 2 flush, 3 CDAC1; -> CDAC2 during 3, 4 flush, 5 CDAC2; -> CDAC3 during 5, 6 flush, 7 CDAC3.
* Its frames are the convert bench's 15..21.
.param settled=1
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

* differential input, volts, level n held from c10 of frame n-2 (the frame before its flush)
.param L15=-1.2 L17=-0.9 L19=0.25 L21=0.9
.param tc10={tf0+10*tclk}
vdiff vd 0 pwl(0 {L15}
+ {tc10+1u} {L15} {tc10+1u+2n} {L17} {tc10+3u} {L17} {tc10+3u+2n} {L19}
+ {tc10+5u} {L19} {tc10+5u+2n} {L21})
* the driver: common mode VREF/2, each side half the difference
bvinp vinp_src 0 v = {vref/2} + v(vd)/2
bvinn vinn_src 0 v = {vref/2} - v(vd)/2

* mode: RPS until c10 of frame 1, then conventional: SEL 01 (CDAC1), 00 (CDAC2), 10 (CDAC3)
vrps RPS_EN 0 pwl(0 {vdd} {tc10+1u} {vdd} {tc10+1u+1n} 0)
vsel1 SEL1 0 pwl(0 0 {tc10+1u} 0 {tc10+1u+1n} {vdd} {tc10+3u} {vdd} {tc10+3u+1n} 0)
vsel2 SEL2 0 pwl(0 0 {tc10+5u} 0 {tc10+5u+1n} {vdd})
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
tran 1n 8.3u 0 5n
let tclk = 31.25n
let tf0 = 12*tclk
echo "# frame vd rps sel1 sel2 ready sl1 sl2 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9" > levels.txt
* each row carries the convert bench's frame number: this deck's frame + 14
foreach k 1 3 5 7
  let ts = tf0 + $k*1u + 3.5*tclk + 1n
  let tr = tf0 + $k*1u + 25.5*tclk + 1n
  let n = $k + 14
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
