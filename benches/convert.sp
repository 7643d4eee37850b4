Gelrange convert: DC levels from power-up, RPS mode and one conventional conversion on each CDAC
* The whole converter (every analog block as transistors, the synthesised controller through
* d_cosim) converts DC levels from supply ramp and reset. Architecture plan, "Benches", convert;
* design review R2 (levels 12 mV about both boundaries, judged without flags), R3 (levels at
* +/-VREF give the code margin), R5 (Vd = 0 exactly), R6 (from power-up); second review of the
* plan, case 2 (levels 35 mV about both boundaries, flags judged).
*
* Frames (1 us each): 0 flush; 1..15 RPS levels; mode -> conventional on CDAC1 during 15,
* 16 flush, 17 CDAC1; -> CDAC2 during 17, 18 flush, 19 CDAC2; -> CDAC3 during 19, 20 flush,
* 21 CDAC3. Inputs change at c10 of the frame before, after its sample.
* The deck writes levels.txt (one row a conversion); tester/convert_post.py prints the figures.
* Power-up: every supply and VREF ramps from 0 (settled = 0), the references with them.
.param settled=0
.include benches/fixture.sp
.include netlist/gelrange.sp
.model gelrange_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelrange_ctrl.vvp"]

* differential input, volts, level n held from c10 of frame n-1 (2 ns edges)
.param L1=0 L2=1.14 L3=-1.14 L4=0.8 L5=-0.8 L6=0.412 L7=0.388 L8=-0.388 L9=-0.412
+ L10=0.435 L11=0.365 L12=-0.365 L13=-0.435 L14=1.2 L15=-1.2 L17=-0.9 L19=0.25 L21=0.9
.param tc10={tf0+10*tclk}
vdiff vd 0 pwl(0 {L1}
+ {tc10+1u} {L1} {tc10+1u+2n} {L2}   {tc10+2u} {L2} {tc10+2u+2n} {L3}
+ {tc10+3u} {L3} {tc10+3u+2n} {L4}   {tc10+4u} {L4} {tc10+4u+2n} {L5}
+ {tc10+5u} {L5} {tc10+5u+2n} {L6}   {tc10+6u} {L6} {tc10+6u+2n} {L7}
+ {tc10+7u} {L7} {tc10+7u+2n} {L8}   {tc10+8u} {L8} {tc10+8u+2n} {L9}
+ {tc10+9u} {L9} {tc10+9u+2n} {L10}  {tc10+10u} {L10} {tc10+10u+2n} {L11}
+ {tc10+11u} {L11} {tc10+11u+2n} {L12} {tc10+12u} {L12} {tc10+12u+2n} {L13}
+ {tc10+13u} {L13} {tc10+13u+2n} {L14} {tc10+14u} {L14} {tc10+14u+2n} {L15}
+ {tc10+15u} {L15} {tc10+15u+2n} {L17} {tc10+17u} {L17} {tc10+17u+2n} {L19}
+ {tc10+19u} {L19} {tc10+19u+2n} {L21})
* the driver: common mode VREF/2, each side half the difference
bvinp vinp_src 0 v = {vref/2} + v(vd)/2
bvinn vinn_src 0 v = {vref/2} - v(vd)/2

* mode: RPS until c10 of frame 15, then conventional: SEL 01 (CDAC1), 00 (CDAC2), 10 (CDAC3)
vrps RPS_EN 0 pwl(0 {vdd} {tc10+15u} {vdd} {tc10+15u+1n} 0)
vsel1 SEL1 0 pwl(0 0 {tc10+15u} 0 {tc10+15u+1n} {vdd} {tc10+17u} {vdd} {tc10+17u+1n} 0)
vsel2 SEL2 0 pwl(0 0 {tc10+19u} 0 {tc10+19u+1n} {vdd})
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
tran 1n 22.5u 0 5n
let tclk = 31.25n
let tf0 = 12*tclk
echo "# frame vd rps sel1 sel2 ready sl1 sl2 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9" > levels.txt
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 17 19 21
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
