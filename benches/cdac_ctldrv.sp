cdac_ctldrv bench: the MSB halves' bottom-plate settling with the converter's control stage
* The drawn array (its extraction, as in the converter), two of them as one CDAC's P and N sides,
* each bit-9 control line driven as the converter drives it: one ctldrv stage (cells/ctldrv.sp,
* on VDDD) a line, fed with the complement of the line by a PWL with 1 ns edges, each stage
* driving one input of each array (up_9 -> P's R9 and N's L9; dn_9 -> P's L9 and N's R9). Bench
* cdac measures the same settling with kit buf_2 drivers, one input each; the plan's budget is
* 20 ns at ss_cold (design review, smaller items of the corners-and-layout landing).
* Every other control input at 0 (start pattern, NS = 0, TT = 0); TOP floating (10 GOhm to VCM).
* VREF through 10 ohm, VCM through 100 ohm, supplies through 1 ohm.
*   up_9 rises at 20 ns: P's half B of bit 9 from VSS to VREF (msb_settle_rise_ns)
*   dn_9 rises at 80 ns: P's half A of bit 9 from VREF to VSS (msb_settle_fall_ns)
* Each settling time runs from the array's control input crossing VDD/2 to the half's bottom plate
* within 0.1 % of VREF (1.2 mV) of its value at the end of the window, as bench cdac reads it.

vdd vdd 0 {vdd}
rdd vdd vdda 1
vddd_s vddd_s 0 {vdd}
rddd vddd_s vddd 1
vref vref_s 0 {vref}
rref vref_s vref 10
vcm vcm_s 0 {vref/2}
rcm vcm_s vcm 100

* the complements of up_9 and dn_9 into their stages
vu9 pu9 0 pwl(0 {vdd} 19.5n {vdd} 20.5n 0)
vd9 pd9 0 pwl(0 {vdd} 79.5n {vdd} 80.5n 0)
xsu pu9 up9 vddd 0 ctldrv
xsd pd9 dn9 vddd 0 ctldrv

* P array: L9 = dn_9, R9 = up_9; N array: L9 = up_9, R9 = dn_9
xp topp dn9 0 0 0 0 0 0 0 0 up9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdda 0 cdac_array
xn topn up9 0 0 0 0 0 0 0 0 dn9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdda 0 cdac_array
rtp topp vcm 10G
rtn topn vcm 10G

.csparam vddc={vdd}
.control
set num_threads=1
save v(up9) v(dn9) v(xp.b9b) v(xp.b9a)
tran 0.01n 140n
meas tran t9r when v(up9)=0.5*vddc rise=1
meas tran f9r find v(xp.b9b) at=78n
meas tran s9r when v(xp.b9b)=f9r-1.2e-3 rise=1
meas tran t9f when v(dn9)=0.5*vddc rise=1
meas tran f9f find v(xp.b9a) at=138n
meas tran s9f when v(xp.b9a)=f9f+1.2e-3 fall=1
let settle_rise_ns = 1e9*(s9r-t9r)
let settle_fall_ns = 1e9*(s9f-t9f)
echo "msb_settle_rise_ns = $&settle_rise_ns"
echo "msb_settle_fall_ns = $&settle_fall_ns"
.endc
.end
