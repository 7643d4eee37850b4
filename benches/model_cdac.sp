* model_cdac bench: the six CDAC arrays of the converter, each with what sits on its top plate
* there, characterised for the real-number model: sampled gain and offset, the top-plate step of
* every half of every bit and of every trim unit, the top-plate node capacitance and the top's
* leakage drift. Each array is measured on itself, so in a mismatch sample each prints its own
* mismatch. Models and cells come from signoff (no .lib of its own): the arrays are the drawn
* array's extraction, as in the converter. VREF through 10 ohm, VCM through 100 ohm, supplies
* through 1 ohm.
*
* Arrays xa1p xa1n xa2p xa2n xa3p xa3n: the converter's CDAC1..3, P and N sides. On each top
* plate, as in the top level (netlist/gelrange.py): its own bootstrap from its own input node
* (a PWL source through the driver's 1 kOhm), one topsw a P/N pair (CON = PRS = 0 throughout,
* CMPP = CMPN = VREF/2 from a bench source) and 15 fF of top wire to VSS.
* Control: every switching input through one ctldrv stage (Y = not A, on VDDD) fed by a PWL with
* 1 ns edges, the PWL being the complement, as the controller's last gate hands it over.
*   NS, TRK : one stage a CDAC pair, driving both arrays' NS or both bootstraps' TRK, as ns_k
*             and trk_k do in the converter
*   L9..L1, R9..R1 : one stage a line and a CDAC pair (54 stages, as many as the converter's
*             up/dn stages), driving that input of both arrays. In the converter an up/dn stage
*             drives a half-A driver of one array and a half-B pre-inverter of the other; here
*             both inputs are of one kind, so the L edges are a little slower and the R edges a
*             little faster. Steps are read settled (below), so the edges' shape does not enter.
*   TT4..TT0 : straight from level sources with 1 ns edges, shared by the six arrays, as the
*             converter's static trim lines come straight from the controller's outputs.
*
* Sequence (all six arrays at once):
*   frame 1: NS and TRK rise at 10 ns (TT = 00000, start pattern L = R = 0); TRK falls at
*            104 ns (94 ns of tracking: the sampling instant), NS at 120 ns; held_lo read at
*            180 ns. VIN = 0.3 V, moved to 0.9 V at 150 ns while TRK is low.
*   frame 2: the same 200 ns later: TRK falls at 304 ns, NS at 320 ns, held_hi read at 380 ns.
*            From here on TRK = NS = 0 and the top floats.
*   steps  : one edge every 60 ns. L9 at 440 ns (half A of bit 9 from VREF to VSS) takes the top
*            from held_hi (~0.88 V) to ~VCM; then each lower bit's halves in turn from there:
*            R8 at 500 ns (half B from VSS to VREF), L8 at 560 ns (half A from VREF to VSS) ...
*            R1 at 1340 ns, L1 at 1400 ns; no edge for 60 ns (the top's change over
*            1460.5..1519.5 ns, at ~VCM, is its leakage drift); TT0 at 1520 ns ... TT4
*            at 1760 ns (the trim unit's bottom from VSS to VCM, NS = 0); the charge (below);
*            R9 at 1880 ns, up by its step again. Each step is read 0.5 ns before and 58.5 ns
*            after its edge. Bits 8..1 and the trim units step from ~VCM up (where a conversion
*            takes its small steps), each bit's halves over the same top voltages, and the top
*            stays within ~VCM ... 1 V: no switch on it turns on. Every small step and the
*            charge follow a small step: 60 ns after R9's 0.28 V step the top still moved by a
*            few uV with these time steps (trim unit 0 read 0.5148 and 0.5213 mV with the
*            largest step 20 and 5 ns, and 0.5188 after L1), so R9 comes last.
*   charge : an ideal current source puts 500 fC onto each top plate from 1820 to 1831 ns
*            (a 1 ns ramp, 9 ns at 50 uA, a 1 ns ramp); read at 1819.5 and 1848.5 ns.
* Why 60 ns and not 30 (the cdac bench's spacing): at ss_cold the drawn array's bit-4 half B
* (0.42 um driver, its 54 fF of MIM and ~75 fF of extracted wiring) reaches only 95.1 % of VREF
* 28.5 ns after R4 (bits 3 and 5: 99.0 and 99.4 %), so a 30 ns spacing read sb_1p_4_mv = 8.707
* against 8.923 settled (sa_1p_4_mv -8.770 against -8.926); 60 ns leave it within 20 uV of VREF
* (run at ss_cold, no mismatch) and cost ~5 % more Newton iterations.
* Why no third frame at 0.6 V before the steps (an earlier version had one, to step from ~VCM):
* at tt, stepping each bit's halves B then A from held_hi (top 0.88 to 1.17 V) moved no figure
* by more than 0.011 % against the same from the third frame's ~VCM, and the frame took ~14 % of
* the Newton iterations; the order above keeps the small steps at ~VCM without it.
*
* Node capacitance: C_tot = Q / dV with Q = 500 fC, the pulse's charge, and dV the top's step.
* An ideal current source adds no capacitance, so no bench element sits on the node in any
* measurement (cx_ff = 0), unlike a bench capacitor stepped from a source, which would stay on
* the node through every step. C_tot is the node in the conversion state (NS = 0, all L = R = 1,
* TT = 11111: every bottom plate on a driver or VCM, as in any SAR cycle), top at ~0.62 V, with
* its bootstrap, its share of the topsw and the 15 fF of wire.
*
* Printed for each array a = 1p 1n 2p 2n 3p 3n:
*   held_lo_<a>_v, held_hi_<a>_v  held top plate (V) after NS falls, VIN = 0.3 / 0.9 V
*   gain_<a>                      (held_hi - held_lo) / 0.6 V
*   sb_<a>_<k>_mv  k = 9..1       step of half B of bit k (R rising), positive
*   sa_<a>_<k>_mv  k = 9..1       step of half A of bit k (L rising), negative as measured
*   st_<a>_<i>_mv  i = 0..4       step of trim unit TTi (rising, NS = 0), positive
*   ctot_<a>_ff                   top-plate node capacitance, conversion state (fF)
*   drift_<a>_mv                  the top's change over 59 ns with no edge, top at ~VCM: its
*                                 leakage. Every step above is read over 59 ns and includes it,
*                                 uncorrected: a step from ~VCM less drift is the step without
*                                 it (at ff_hot -0.027 mV, which brings bit 1's halves from
*                                 0.987 and -1.042 mV to 1.0146 and -1.0148; the leakage grows
*                                 with the top's voltage: -0.040 mV at 0.88 V)
* and cx_ff = 0, the bench capacitance on the node in these figures.
*
* Cost: the converter's model rows run this deck at three corners and five samples. ngspice
* chooses its own steps (largest 20 ns) with a truncation error 7 times tighter than its default
* (trtol = 1) in place of a fixed small step, KLU as in the converter's fixture, and only the
* six tops are saved. Against 0.05 ns steps: see .control. signoff sim under /usr/bin/time, on a
* shared machine: 46, 50 and 49 CPU-s at tt, ss_cold and ff_hot; 90 for two mismatch samples.

vdd vdd 0 {vdd}
rdd vdd vdda 1
vddd_s vddd_s 0 {vdd}
rddd vddd_s vddd 1
vref vref_s 0 {vref}
rref vref_s vref 10
vcm vcm_s 0 {vref/2}
rcm vcm_s vcm 100
* the comparator side of each topsw: held at VREF/2, as the comparator's precharge holds it
vcmp cmpx 0 {vref/2}
* CON and PRS low throughout
vlo lo 0 0
* KLU: a fifth less CPU on the converter (benches/fixture.sp). trtol = 1 (default 7): see above.
* reltol stays at its default: at ss_cold (nominal; this sequence less its drift gap) reltol =
* 1e-4 moved no bit step by more than 0.03 %, trim unit 0 by 0.067 % (0.35 uV), held levels by
* 0.026 mV and C_tot by 0.026 %, at twice the Newton iterations (10,450 against 5,316). Bit 4's
* halves read 8.923 and 8.926 mV with either; with the 30 ns spacing of an earlier version they
* read 8.66 and 8.77 mV at the default and 8.70 and 8.77 at 1e-4: the spacing, not Newton's
* tolerance (above).
.option klu trtol=1

* --- control waveforms: the complement of each line (ctldrv inverts) --------------------------
* NS high 10..120 and 210..320 ns; TRK high 10..104 and 210..304 ns
vns pns 0 pwl(0 {vdd} 9.5n {vdd} 10.5n 0 119.5n 0 120.5n {vdd} 209.5n {vdd} 210.5n 0
+ 319.5n 0 320.5n {vdd})
vtr ptr 0 pwl(0 {vdd} 9.5n {vdd} 10.5n 0 103.5n 0 104.5n {vdd} 209.5n {vdd} 210.5n 0
+ 303.5n 0 304.5n {vdd})
* L9 at 440 ns (the top from held_hi to ~VCM); then R8 at 500 ns, L8 at 560 ns ... R1 at
* 1340 ns, L1 at 1400 ns, each pair returning the top to ~VCM; R9 last, at 1880 ns
vl9 pl9 0 pwl(0 {vdd} 439.5n {vdd} 440.5n 0)
vr8 pr8 0 pwl(0 {vdd} 499.5n {vdd} 500.5n 0)
vl8 pl8 0 pwl(0 {vdd} 559.5n {vdd} 560.5n 0)
vr7 pr7 0 pwl(0 {vdd} 619.5n {vdd} 620.5n 0)
vl7 pl7 0 pwl(0 {vdd} 679.5n {vdd} 680.5n 0)
vr6 pr6 0 pwl(0 {vdd} 739.5n {vdd} 740.5n 0)
vl6 pl6 0 pwl(0 {vdd} 799.5n {vdd} 800.5n 0)
vr5 pr5 0 pwl(0 {vdd} 859.5n {vdd} 860.5n 0)
vl5 pl5 0 pwl(0 {vdd} 919.5n {vdd} 920.5n 0)
vr4 pr4 0 pwl(0 {vdd} 979.5n {vdd} 980.5n 0)
vl4 pl4 0 pwl(0 {vdd} 1039.5n {vdd} 1040.5n 0)
vr3 pr3 0 pwl(0 {vdd} 1099.5n {vdd} 1100.5n 0)
vl3 pl3 0 pwl(0 {vdd} 1159.5n {vdd} 1160.5n 0)
vr2 pr2 0 pwl(0 {vdd} 1219.5n {vdd} 1220.5n 0)
vl2 pl2 0 pwl(0 {vdd} 1279.5n {vdd} 1280.5n 0)
vr1 pr1 0 pwl(0 {vdd} 1339.5n {vdd} 1340.5n 0)
vl1 pl1 0 pwl(0 {vdd} 1399.5n {vdd} 1400.5n 0)
vr9 pr9 0 pwl(0 {vdd} 1879.5n {vdd} 1880.5n 0)
* TT0 rises at 1520 ns, TT1 at 1580 ns ... TT4 at 1760 ns: levels on the pins, no stage
vt0 tt0 0 pwl(0 0 1519.5n 0 1520.5n {vdd})
vt1 tt1 0 pwl(0 0 1579.5n 0 1580.5n {vdd})
vt2 tt2 0 pwl(0 0 1639.5n 0 1640.5n {vdd})
vt3 tt3 0 pwl(0 0 1699.5n 0 1700.5n {vdd})
vt4 tt4 0 pwl(0 0 1759.5n 0 1760.5n {vdd})

* --- the three CDACs: for each, one ctldrv stage a control line driving that input of both
* arrays; its two arrays, each with its bootstrap, input, top wire and charge source; one topsw
* CDAC1
xns1 pns ns1 vddd 0 ctldrv
xtr1 ptr trk1 vddd 0 ctldrv
xl9_1 pl9 l9_1 vddd 0 ctldrv
xl8_1 pl8 l8_1 vddd 0 ctldrv
xl7_1 pl7 l7_1 vddd 0 ctldrv
xl6_1 pl6 l6_1 vddd 0 ctldrv
xl5_1 pl5 l5_1 vddd 0 ctldrv
xl4_1 pl4 l4_1 vddd 0 ctldrv
xl3_1 pl3 l3_1 vddd 0 ctldrv
xl2_1 pl2 l2_1 vddd 0 ctldrv
xl1_1 pl1 l1_1 vddd 0 ctldrv
xr9_1 pr9 r9_1 vddd 0 ctldrv
xr8_1 pr8 r8_1 vddd 0 ctldrv
xr7_1 pr7 r7_1 vddd 0 ctldrv
xr6_1 pr6 r6_1 vddd 0 ctldrv
xr5_1 pr5 r5_1 vddd 0 ctldrv
xr4_1 pr4 r4_1 vddd 0 ctldrv
xr3_1 pr3 r3_1 vddd 0 ctldrv
xr2_1 pr2 r2_1 vddd 0 ctldrv
xr1_1 pr1 r1_1 vddd 0 ctldrv
xa1p top1p l9_1 l8_1 l7_1 l6_1 l5_1 l4_1 l3_1 l2_1 l1_1
+ r9_1 r8_1 r7_1 r6_1 r5_1 r4_1 r3_1 r2_1 r1_1 ns1 tt4 tt3 tt2 tt1 tt0 vref vcm vdda 0 cdac_array
xa1n top1n l9_1 l8_1 l7_1 l6_1 l5_1 l4_1 l3_1 l2_1 l1_1
+ r9_1 r8_1 r7_1 r6_1 r5_1 r4_1 r3_1 r2_1 r1_1 ns1 tt4 tt3 tt2 tt1 tt0 vref vcm vdda 0 cdac_array
vin1p vs1p 0 pwl(0 0.3 150n 0.3 151n 0.9)
rin1p vs1p in1p 1k
xbs1p in1p top1p trk1 vdda 0 bootstrap
vin1n vs1n 0 pwl(0 0.3 150n 0.3 151n 0.9)
rin1n vs1n in1n 1k
xbs1n in1n top1n trk1 vdda 0 bootstrap
xts1 top1p top1n cmpx cmpx lo lo vcm vdda 0 topsw
cwt1p top1p 0 15f
cwt1n top1n 0 15f
iq1p 0 top1p pwl(0 0 1820n 0 1821n 50u 1830n 50u 1831n 0)
iq1n 0 top1n pwl(0 0 1820n 0 1821n 50u 1830n 50u 1831n 0)

* CDAC2
xns2 pns ns2 vddd 0 ctldrv
xtr2 ptr trk2 vddd 0 ctldrv
xl9_2 pl9 l9_2 vddd 0 ctldrv
xl8_2 pl8 l8_2 vddd 0 ctldrv
xl7_2 pl7 l7_2 vddd 0 ctldrv
xl6_2 pl6 l6_2 vddd 0 ctldrv
xl5_2 pl5 l5_2 vddd 0 ctldrv
xl4_2 pl4 l4_2 vddd 0 ctldrv
xl3_2 pl3 l3_2 vddd 0 ctldrv
xl2_2 pl2 l2_2 vddd 0 ctldrv
xl1_2 pl1 l1_2 vddd 0 ctldrv
xr9_2 pr9 r9_2 vddd 0 ctldrv
xr8_2 pr8 r8_2 vddd 0 ctldrv
xr7_2 pr7 r7_2 vddd 0 ctldrv
xr6_2 pr6 r6_2 vddd 0 ctldrv
xr5_2 pr5 r5_2 vddd 0 ctldrv
xr4_2 pr4 r4_2 vddd 0 ctldrv
xr3_2 pr3 r3_2 vddd 0 ctldrv
xr2_2 pr2 r2_2 vddd 0 ctldrv
xr1_2 pr1 r1_2 vddd 0 ctldrv
xa2p top2p l9_2 l8_2 l7_2 l6_2 l5_2 l4_2 l3_2 l2_2 l1_2
+ r9_2 r8_2 r7_2 r6_2 r5_2 r4_2 r3_2 r2_2 r1_2 ns2 tt4 tt3 tt2 tt1 tt0 vref vcm vdda 0 cdac_array
xa2n top2n l9_2 l8_2 l7_2 l6_2 l5_2 l4_2 l3_2 l2_2 l1_2
+ r9_2 r8_2 r7_2 r6_2 r5_2 r4_2 r3_2 r2_2 r1_2 ns2 tt4 tt3 tt2 tt1 tt0 vref vcm vdda 0 cdac_array
vin2p vs2p 0 pwl(0 0.3 150n 0.3 151n 0.9)
rin2p vs2p in2p 1k
xbs2p in2p top2p trk2 vdda 0 bootstrap
vin2n vs2n 0 pwl(0 0.3 150n 0.3 151n 0.9)
rin2n vs2n in2n 1k
xbs2n in2n top2n trk2 vdda 0 bootstrap
xts2 top2p top2n cmpx cmpx lo lo vcm vdda 0 topsw
cwt2p top2p 0 15f
cwt2n top2n 0 15f
iq2p 0 top2p pwl(0 0 1820n 0 1821n 50u 1830n 50u 1831n 0)
iq2n 0 top2n pwl(0 0 1820n 0 1821n 50u 1830n 50u 1831n 0)

* CDAC3
xns3 pns ns3 vddd 0 ctldrv
xtr3 ptr trk3 vddd 0 ctldrv
xl9_3 pl9 l9_3 vddd 0 ctldrv
xl8_3 pl8 l8_3 vddd 0 ctldrv
xl7_3 pl7 l7_3 vddd 0 ctldrv
xl6_3 pl6 l6_3 vddd 0 ctldrv
xl5_3 pl5 l5_3 vddd 0 ctldrv
xl4_3 pl4 l4_3 vddd 0 ctldrv
xl3_3 pl3 l3_3 vddd 0 ctldrv
xl2_3 pl2 l2_3 vddd 0 ctldrv
xl1_3 pl1 l1_3 vddd 0 ctldrv
xr9_3 pr9 r9_3 vddd 0 ctldrv
xr8_3 pr8 r8_3 vddd 0 ctldrv
xr7_3 pr7 r7_3 vddd 0 ctldrv
xr6_3 pr6 r6_3 vddd 0 ctldrv
xr5_3 pr5 r5_3 vddd 0 ctldrv
xr4_3 pr4 r4_3 vddd 0 ctldrv
xr3_3 pr3 r3_3 vddd 0 ctldrv
xr2_3 pr2 r2_3 vddd 0 ctldrv
xr1_3 pr1 r1_3 vddd 0 ctldrv
xa3p top3p l9_3 l8_3 l7_3 l6_3 l5_3 l4_3 l3_3 l2_3 l1_3
+ r9_3 r8_3 r7_3 r6_3 r5_3 r4_3 r3_3 r2_3 r1_3 ns3 tt4 tt3 tt2 tt1 tt0 vref vcm vdda 0 cdac_array
xa3n top3n l9_3 l8_3 l7_3 l6_3 l5_3 l4_3 l3_3 l2_3 l1_3
+ r9_3 r8_3 r7_3 r6_3 r5_3 r4_3 r3_3 r2_3 r1_3 ns3 tt4 tt3 tt2 tt1 tt0 vref vcm vdda 0 cdac_array
vin3p vs3p 0 pwl(0 0.3 150n 0.3 151n 0.9)
rin3p vs3p in3p 1k
xbs3p in3p top3p trk3 vdda 0 bootstrap
vin3n vs3n 0 pwl(0 0.3 150n 0.3 151n 0.9)
rin3n vs3n in3n 1k
xbs3n in3n top3n trk3 vdda 0 bootstrap
xts3 top3p top3n cmpx cmpx lo lo vcm vdda 0 topsw
cwt3p top3p 0 15f
cwt3n top3n 0 15f
iq3p 0 top3p pwl(0 0 1820n 0 1821n 50u 1830n 50u 1831n 0)
iq3n 0 top3n pwl(0 0 1820n 0 1821n 50u 1830n 50u 1831n 0)

* the tops start at VCM's level in the operating point (they float there: TRK = 0); frame 1
* tracks them to 0.3 V
.ic v(top1p)={vref/2} v(top1n)={vref/2} v(top2p)={vref/2} v(top2n)={vref/2}
.ic v(top3p)={vref/2} v(top3n)={vref/2}

.control
set num_threads=1
save top1p top1n top2p top2n top3p top3n
* Time steps: ngspice's own, at most 20 ns, trtol = 1. Against fixed 0.05 ns steps (default
* trtol, 16 times the CPU) at tt, nominal: no step moved by more than 0.027 % (trim unit 0; bits
* 2 to 9 within 0.007 %), the held levels by 0.038 mV (gain equal to six digits), C_tot by
* 0.002 %. An earlier order of the same steps (after a third frame), at ss_cold: 0.03 %, 0.054 mV.
* linearize puts the saved tops on the 0.5 ns grid of the tran step, on which every read time
* falls (each read lies in a settled stretch, so the interpolation adds nothing).
tran 0.5n 1940n 0 20n
linearize
let dt = time[1]-time[0]
echo "cx_ff = 0"
foreach a 1p 1n 2p 2n 3p 3n
  * --- sampled levels and gain ---
  let lo = v(top{$a})[floor(180e-9/dt + 0.5)]
  let hi = v(top{$a})[floor(380e-9/dt + 0.5)]
  let g = (hi-lo)/0.6
  echo "held_lo_{$a}_v = $&lo"
  echo "held_hi_{$a}_v = $&hi"
  echo "gain_{$a} = $&g"
  * --- leakage: 59 ns with no edge, top at ~VCM ---
  let va = v(top{$a})[floor(1460.5e-9/dt + 0.5)]
  let vb = v(top{$a})[floor(1519.5e-9/dt + 0.5)]
  let dv = 1000*(vb-va)
  echo "drift_{$a}_mv = $&dv"
  * --- bit 9: half A (L9 at 440 ns), half B (R9 at 1880 ns) ---
  let te = 440e-9
  let va = v(top{$a})[floor((te - 0.5e-9)/dt + 0.5)]
  let vb = v(top{$a})[floor((te + 58.5e-9)/dt + 0.5)]
  let sa9 = 1000*(vb-va)
  let te = 1880e-9
  let va = v(top{$a})[floor((te - 0.5e-9)/dt + 0.5)]
  let vb = v(top{$a})[floor((te + 58.5e-9)/dt + 0.5)]
  let sb9 = 1000*(vb-va)
  echo "sb_{$a}_9_mv = $&sb9"
  echo "sa_{$a}_9_mv = $&sa9"
  * --- bits 8..1: half B (R rising: R8 at 500 ns ... R1 at 1340 ns), then half A (L rising,
  * 60 ns later) ---
  foreach k 8 7 6 5 4 3 2 1
    let te = (500 + 120*(8-$k))*1e-9
    let va = v(top{$a})[floor((te - 0.5e-9)/dt + 0.5)]
    let vb = v(top{$a})[floor((te + 58.5e-9)/dt + 0.5)]
    let dv = 1000*(vb-va)
    echo "sb_{$a}_{$k}_mv = $&dv"
    let te = te + 60e-9
    let va = v(top{$a})[floor((te - 0.5e-9)/dt + 0.5)]
    let vb = v(top{$a})[floor((te + 58.5e-9)/dt + 0.5)]
    let dv = 1000*(vb-va)
    echo "sa_{$a}_{$k}_mv = $&dv"
  end
  * --- trim unit i: TT0 at 1520 ns ... TT4 at 1760 ns ---
  foreach i 0 1 2 3 4
    let te = (1520 + 60*$i)*1e-9
    let va = v(top{$a})[floor((te - 0.5e-9)/dt + 0.5)]
    let vb = v(top{$a})[floor((te + 58.5e-9)/dt + 0.5)]
    let dv = 1000*(vb-va)
    echo "st_{$a}_{$i}_mv = $&dv"
  end
  * --- node capacitance: 500 fC at 1820 ns, C_tot = Q/dV ---
  let va = v(top{$a})[floor(1819.5e-9/dt + 0.5)]
  let vb = v(top{$a})[floor(1848.5e-9/dt + 0.5)]
  let ct = 1e15*500e-15/(vb-va)
  echo "ctot_{$a}_ff = $&ct"
end
.endc
.end
