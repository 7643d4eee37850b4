* rngcmp: range comparator. StrongARM latch with two NMOS input pairs on one tail, output
* inverters. CLK=0: reset (internal nodes to VDDA), OUTP = OUTN = 0. CLK=1: OUTP rises when
* INP - INN > REFP - REFN (INP + REFN > INN + REFP), else OUTN rises; both stay low while undecided.
* The four input devices are equal and share the tail, so with INP + INN = REFP + REFN the
* threshold is exact by symmetry, whatever the devices' bias (INP, INN 0..1.2 V; REFP 0.8, REFN 0.4).
* NMOS inputs: near the threshold the gates sit at 0.4 and 0.8 V, where an NMOS holds little
* channel charge (energy, kickback) and the plain nfet_01v8 has the kit's best matching
* (3.36 mV um). Kickback: the tail is weak, so the source node falls slowly when CLK
* rises and the gates' charge leaves through 1 kohm as a small current.
* Figures (schematic, benches/rngcmp.sp; sources 1 kohm + 0.3 pF, REFP/REFN from the ladder cell):
*   decision at +/-20 mV beyond the threshold: ss_cold 7.2/7.8 ns, tt 5.2/5.5 ns, ff_hot 4.7/4.9 ns
*   peak current in a 1 kohm source (firing and reset): ~10 uA near the threshold (below), <= 24 uA at
*   Vd = +/-1.2 V (tt 22.8, ss_cold 20.6, ff_hot 23.8 uA)
*   threshold error, 10 mismatch samples at tt (ladder included): mean +4.9 mV, sigma 4.0 mV,
*   -3.1 to +9.8 mV; nominal 1.0 (tt), 0.3 (ss_cold), 1.4 (ff_hot) mV
*   energy from VDDA near the threshold: tt 0.13, ss_cold 0.095, ff_hot 0.19 pJ (over 0.1 pJ)
*   sign correct for Vd from -1.2 to +1.2 V at 0.6 V common mode and at (0, 0); WRONG at
*   (1.2, 1.2): with both INP and INN at 1.2 V the reference pair carries almost no current and the
*   input devices' channel charge, partly drawn from DP/DN, decides (see notes).
*   threshold against the input's common mode (design review R19): at VREF/2 - 50 / + 50 mV it errs
*   by +102.8 / -100.7 (tt), +101.3 / -101.5 (ss_cold), +104.0 / -97.3 mV (ff_hot): the symmetry
*   above holds only at INP + INN = REFP + REFN; off it, the INN- and REFN-gated devices (0.35..0.45 V,
*   below the nfet's threshold voltage) carry nothing and the decision is INP against REFP alone
*   (thr_cm_*; signoff sim signoff/gelrange.toml rngcmp --corner C). Not mended yet (notes)
*   peak current near the threshold: 10.2 / 8.4 / 11.6 uA at tt / ss_cold / ff_hot
.subckt rngcmp INP INN REFP REFN CLK OUTP OUTN VDDA VSS
* tail: weak (0.42/0.5), a few tens of uA at most; limits the gate current at firing
XMT S CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* input devices: 2 x 3 um, 6 um2 each (1.37 mV a device)
XMA DP INP S VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB DP REFN S VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC DN INN S VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD DN REFP S VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch: 0.42 um2 each, since the pairs' pre-gain near the threshold is only a few and
* minimum-size latch devices (13 and 23 mV sigma) set the threshold spread
XM3 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 XP XN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM6 XN XP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* reset switches to VDDA: small; longer ones inject their channel charge into these few-fF nodes
XR1 DP CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 DN CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3 XP CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4 XN CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output inverters, skewed to trip low: an undecided latch reads as both low
XIP1 OUTP XP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN1 OUTP XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIP2 OUTN XN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN2 OUTN XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends rngcmp
