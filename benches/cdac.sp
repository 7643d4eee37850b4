* cdac bench: the array alone: top-plate node capacitance, bit weights, DNL from them, MSB
* bottom-plate settling (benches/cdac_sample.sp has the array with its bootstrap and topsw: the
* node with the switches, the sampled gain and the trim step)
* VREF through 10 ohm, VCM through 100 ohm, supplies through 1 ohm; every control input from a
* kit buf_2 on VDDD fed by a pulse or level with 1 ns edges. No other cell of the project, so the
* drawn array's sign-off (signoff/cdac_array.toml, row weight_dnl) runs it on its extracted layout
* (Magic's netlist as it is), and the converter's configuration on the reduced netlist that the
* converter simulates (layout/cdac_array_units.py): the weights of bits 1, 2 and 6 (half B) and of
* trim units 0 and 1 show whether the reduction keeps them (design review R21).
*   xc : conversion state (NS = 0, start pattern, TT = 0), TOP on an AC source: C_node
*   xw : TOP floating (10 GOhm to VCM); R9..R1 rise one after the other (half B of each bit to
*        VREF: the top-plate step of each bit), then L9 rises (half A of bit 9 to VSS):
*        bottom-plate settling of the 256-Cu halves; then L8..L1 rise one after the other (half A
*        of each bit to VSS: its step); then TT0 and TT1 rise (trim units 0 and 1 from VSS to
*        VCM: weight_t0_units, weight_t1_units, nominally 1 and 2). dnl_lsb: the largest |DNL| over the 10-bit codes of a
*        converter whose bit weights are this array's measured steps (the SAR's thresholds:
*        a decision of 1 moves the threshold up by half A's step, a 0 down by half B's; end-point
*        LSB). Equal binary steps give 0.
* Start pattern: all L = R = 0 (half A on VREF, half B on VSS).

* trtol = 1: the transient's steps follow the truncation error 7 times tighter than ngspice's
* default (see .control)
.option trtol=1

vdd vdd 0 {vdd}
rdd vdd vdda 1
vddd vddd 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 10
vcm vcm_s 0 {vref/2}
rcm vcm_s vcm 100

.subckt tbuf in out vddd
xb in 0 0 vddd vddd out sky130_fd_sc_hd__buf_2
.ends tbuf

* static levels
vhi hin 0 {vdd}
vlo lon 0 0
xbhi hin hi vddd tbuf
xblo lon lo vddd tbuf

* --- node capacitance -------------------------------------------------------------------------
vtopc topc 0 dc {vref/2} ac 1
xc topc lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vref vcm vdda 0
+ cdac_array
vcu cutop 0 dc {vref/2} ac 1
xcu cutop 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 mult=1

* --- bit weights and settling, TOP floating ----------------------------------------------------
* R9 rises at 20 ns, R8 at 50 ns ... R1 at 260 ns; L9 rises at 290 ns; L8 at 400 ns, L7 at 430 ns
* ... L1 at 610 ns
vr9 pr9 0 pwl(0 0 19.5n 0 20.5n {vdd})
vr8 pr8 0 pwl(0 0 49.5n 0 50.5n {vdd})
vr7 pr7 0 pwl(0 0 79.5n 0 80.5n {vdd})
vr6 pr6 0 pwl(0 0 109.5n 0 110.5n {vdd})
vr5 pr5 0 pwl(0 0 139.5n 0 140.5n {vdd})
vr4 pr4 0 pwl(0 0 169.5n 0 170.5n {vdd})
vr3 pr3 0 pwl(0 0 199.5n 0 200.5n {vdd})
vr2 pr2 0 pwl(0 0 229.5n 0 230.5n {vdd})
vr1 pr1 0 pwl(0 0 259.5n 0 260.5n {vdd})
vl9 pl9 0 pwl(0 0 289.5n 0 290.5n {vdd})
vl8 pl8 0 pwl(0 0 399.5n 0 400.5n {vdd})
vl7 pl7 0 pwl(0 0 429.5n 0 430.5n {vdd})
vl6 pl6 0 pwl(0 0 459.5n 0 460.5n {vdd})
vl5 pl5 0 pwl(0 0 489.5n 0 490.5n {vdd})
vl4 pl4 0 pwl(0 0 519.5n 0 520.5n {vdd})
vl3 pl3 0 pwl(0 0 549.5n 0 550.5n {vdd})
vl2 pl2 0 pwl(0 0 579.5n 0 580.5n {vdd})
vl1 pl1 0 pwl(0 0 609.5n 0 610.5n {vdd})
xbr9 pr9 wr9 vddd tbuf
xbr8 pr8 wr8 vddd tbuf
xbr7 pr7 wr7 vddd tbuf
xbr6 pr6 wr6 vddd tbuf
xbr5 pr5 wr5 vddd tbuf
xbr4 pr4 wr4 vddd tbuf
xbr3 pr3 wr3 vddd tbuf
xbr2 pr2 wr2 vddd tbuf
xbr1 pr1 wr1 vddd tbuf
xbl9 pl9 wl9 vddd tbuf
xbl8 pl8 wl8 vddd tbuf
xbl7 pl7 wl7 vddd tbuf
xbl6 pl6 wl6 vddd tbuf
xbl5 pl5 wl5 vddd tbuf
xbl4 pl4 wl4 vddd tbuf
xbl3 pl3 wl3 vddd tbuf
xbl2 pl2 wl2 vddd tbuf
xbl1 pl1 wl1 vddd tbuf
* trim units 0 and 1 (TT0 at 640 ns, TT1 at 670 ns: each unit's bottom from VSS to VCM, NS = 0)
vt0 pt0 0 pwl(0 0 639.5n 0 640.5n {vdd})
vt1 pt1 0 pwl(0 0 669.5n 0 670.5n {vdd})
xbt0 pt0 wt0 vddd tbuf
xbt1 pt1 wt1 vddd tbuf
xw topw wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wr9 wr8 wr7 wr6 wr5 wr4 wr3 wr2 wr1 lo lo lo lo wt1 wt0
+ vref vcm vdda 0 cdac_array
rtopw topw vcm 10G

.control
set num_threads=1
save all
op
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cn = abs(imag(i(vtopc)))/w
let cu = abs(imag(i(vcu)))/w
let cnode_ff = 1e15*cn
let cu_ff = 1e15*cu
let cnode_units = cn/cu
set cn_s = $&cn
set cu_s = $&cu
echo "cu_ff = $&cu_ff"
echo "cnode_ff = $&cnode_ff"
echo "cnode_units = $&cnode_units"
* the transient saves only the nodes it reads (save all kept every node of Magic's netlist at
* every step) and lets ngspice choose its steps, at most 0.5 ns, with a truncation error 7 times
* tighter than its default (trtol = 1, above), in place of steps of at most 0.05 ns. On Magic's
* netlist (the array's sign-off, three corners, five mismatch samples each) every step and weight
* read within 0.012 % of the fixed steps' and dnl_lsb within 0.0008 LSB (the largest, 0.466239
* at ff_hot sample 3, the same), at 39 CPU-s a run against 200 (tt, sample 1); the MSB settling
* reads up to 2 % shorter (9.085 / 4.724 ns against 9.134 / 4.800 at tt, sample 1): the same
* measure on coarser points
delete all
save topw vdd wr9 wl9 xw.b9b xw.b9a
tran 0.05n 700n 0 0.5n
* --- top-plate step of each bit (mV), and in units of Cu (step / one-unit step) ---------------
let lsbu = 1.2*$cu_s/$cn_s
foreach k 9 8 7 6 5 4 3 2 1
  let ta = (20 + 30*(9-$k))*1e-9 - 0.5e-9
  let tb = ta + 28.5e-9
  meas tran va find v(topw) at=$&ta
  meas tran vb find v(topw) at=$&tb
  let dv = 1000*(vb-va)
  let wu = (vb-va)/lsbu
  echo "step_b{$k}_mv = $&dv"
  echo "weight_b{$k}_units = $&wu"
end
* --- top-plate step of each bit's half A (mV, negative): L9 at 290 ns, L8..L1 from 400 ns -----
foreach k 8 7 6 5 4 3 2 1
  let ta = (400 + 30*(8-$k))*1e-9 - 0.5e-9
  let tb = ta + 28.5e-9
  meas tran va find v(topw) at=$&ta
  meas tran vb find v(topw) at=$&tb
  let dv = 1000*(vb-va)
  echo "step_a{$k}_mv = $&dv"
end
meas tran va find v(topw) at=289.5n
meas tran vb find v(topw) at=318n
let dv = 1000*(vb-va)
echo "step_a9_mv = $&dv"
* --- trim units 0 and 1 in units of Cu (their bottom moves by VCM = VREF/2) -------------------
foreach i 0 1
  let ta = (640 + 30*$i)*1e-9 - 0.5e-9
  let tb = ta + 28.5e-9
  meas tran va find v(topw) at=$&ta
  meas tran vb find v(topw) at=$&tb
  let dv = 1000*(vb-va)
  let wu = (vb-va)/(0.5*lsbu)
  echo "step_t{$i}_mv = $&dv"
  echo "weight_t{$i}_units = $&wu"
end
* --- DNL of the 10-bit codes from the measured steps ------------------------------------------
* sa[k], sb[k]: the top-plate steps of bit k's halves A and B (V, both positive)
let sa = vector(10)*0
let sb = vector(10)*0
foreach k 9 8 7 6 5 4 3 2 1
  let ta = (20 + 30*(9-$k))*1e-9 - 0.5e-9
  let tb = ta + 28.5e-9
  meas tran va find v(topw) at=$&ta
  meas tran vb find v(topw) at=$&tb
  let sb[$k] = vb-va
end
foreach k 8 7 6 5 4 3 2 1
  let ta = (400 + 30*(8-$k))*1e-9 - 0.5e-9
  let tb = ta + 28.5e-9
  meas tran va find v(topw) at=$&ta
  meas tran vb find v(topw) at=$&tb
  let sa[$k] = va-vb
end
meas tran va find v(topw) at=289.5n
meas tran vb find v(topw) at=318n
let sa[9] = va-vb
* code c = 0..1023 (decisions MSB first): the transition from c-1 to c lies at the threshold of the
* decision of c's lowest 1, the sum over the decisions above it of +sa (a 1: bit k = m-1 switched
* half A down) or -sb (a 0: half B up); code bit m switches bit m-1
let code = vector(1024)
let thr = code*0
foreach k 1 2 3 4 5 6 7 8 9
  let pw = 2^$k
  let dbit = floor(code/pw) % 2
  let below = (code % pw) gt 0
  let thr = thr + below*(dbit*sa[$k] - (1-dbit)*sb[$k])
end
let lsbv = (thr[1023]-thr[1])/1022
let dnl = (thr[2,1023]-thr[1,1022])/lsbv - 1
let dnl_lsb = vecmax(abs(dnl))
echo "dnl_lsb = $&dnl_lsb"
* --- settling of a 256-Cu half's bottom plate to 0.1 % of VREF after its input moves ----------
meas tran t9r when v(wr9)=0.5*vdd rise=1
meas tran f9r find v(xw.b9b) at=48n
meas tran s9r when v(xw.b9b)=f9r-1.2e-3 rise=1
meas tran t9f when v(wl9)=0.5*vdd rise=1
meas tran f9f find v(xw.b9a) at=395n
meas tran s9f when v(xw.b9a)=f9f+1.2e-3 fall=1
let settle_rise_ns = 1e9*(s9r-t9r)
let settle_fall_ns = 1e9*(s9f-t9f)
echo "msb_settle_rise_ns = $&settle_rise_ns"
echo "msb_settle_fall_ns = $&settle_fall_ns"
.endc
.end
