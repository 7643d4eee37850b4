* rngcmp: range comparator. A switched-capacitor front end makes the comparison linear, then a
* StrongARM latch with one NMOS input pair, output inverters. CLK = 0: reset (latch nodes to
* VDDA, OUTP = OUTN = 0); the latch gates GP, GN are held at REFP while the bottom plates of CP
* and CN sit on INN and REFN. CLK rising: the gates float (the sampling instant, one gate delay
* after CLK), CP's bottom moves to INP and CN's to REFP, and the latch fires about 1 ns later:
*   GP - GN = k ((INP - INN) - (REFP - REFN)),  k = C / (C + gate node),
* so OUTP rises when INP - INN > REFP - REFN, else OUTN rises; both stay low while undecided. The
* input common mode appears nowhere (nor does the references' own), and the gates sit at about
* REFP + 0.4 k near the threshold and never below REFP on the winning side, so (0, 0) and
* (1.2, 1.2) decide like any other input. The one CLK pulse is all it needs: every other phase
* comes from an inverter chain inside the cell. INP and INN see the caps only through switches:
* CLK rising draws C_s (INP - INN) from INP, CLK falling returns it through INN (C_s: CP in
* series with the gate node), and the latch's firing kick goes to INP through CP. REFP gives
* C_s (REFP - REFN) a decision, which REFN takes back at reset: a steady current from R2 to R1
* in the converter (two comparators), which narrows R2 - R1 by a few mV (not in this bench).
* Figures (schematic; signoff sim signoff/gelrange.toml rngcmp --corner C, benches/rngcmp.sp;
* sources 1 kohm + 0.3 pF, REFP/REFN from the ladder cell):
*   decision at +/-20 mV beyond the threshold: ss_cold 9.3/9.4 ns, tt 7.8/8.0 ns, ff_hot 8.0/8.2 ns
*   (at the threshold exactly: 12.1, 9.5, 8.7 ns; the choice is read 15.6 ns after CLK rises)
*   threshold error (ladder included) at input common modes VREF/2 - 50 mV, VREF/2, VREF/2 + 50 mV:
*   tt -0.92, -0.77, -0.62 mV; ss_cold -3.77, -0.33, +5.09 mV; ff_hot -1.43, -1.36, -1.36 mV;
*   largest move with the common mode 0.15 (tt), 5.4 (ss_cold), 0.07 (ff_hot) mV. At ss_cold the
*   switches to INP and REFP have little overdrive near 0.8 V, so the firing kick is held a little
*   differently on the two sides as INP moves; a weak tail (0.42/4) keeps that to 5 mV
*   threshold error, 10 mismatch samples at tt (--samples 10, ladder included): mean -1.1 mV,
*   sigma 3.8 mV, -5.3 to +4.3 mV; |mean| + 3 sigma 12.6 mV. Common-mode move within each sample
*   at most 0.22 mV
*   sign correct at the deadline in every case at every corner and sample: Vd = +/-20 mV beyond
*   the threshold, +/-1.2 V, 0 V, (0, 0) and (1.2, 1.2). At exactly (0.8, 0.4), on the threshold,
*   the output follows the sign of the threshold error: OUTP (error -0.3 to -1.4 mV) at each corner
*   peak current in a 1 kohm source (firing and reset): at +/-20 mV beyond the threshold 25.6 (tt),
*   18.1 (ss_cold), 30.5 (ff_hot) uA; at Vd = +/-1.2 V up to 56.5, 48.4, 63.6 uA. Mostly the step
*   C_s (INP - INN) at CLK rising into the bench's 0.3 pF (OVER the first cut's 10 uA and 24 uA)
*   energy from VDDA a decision near the threshold: tt 0.31, ss_cold 0.24, ff_hot 0.44 pJ (OVER
*   0.1 pJ, and over the first cut's 0.13 pJ), about half in the phase chain and switch gates
*   the latch's drains DP, DN rise to about 2.5 V for a few hundred ps as the pair's channels form,
*   in this cell and in the first cut alike (waveforms of plain-ngspice copies of the bench at tt)
.subckt rngcmp INP INN REFP REFN CLK OUTP OUTN VDDA VSS
* --- phases from CLK (the one rclk pulse), all inside the cell: a chain CLK > A1 > ... > A8 = EN.
* A1 = not CLK opens the gate resets at once (the sampling instant); S, SB open the reset-phase
* switches; R, RB close the evaluation switches two gate delays later (break before make on both
* edges); EN fires the latch after the starved stage A4 > A5 has let the bottom plates settle.
* Minimum gates: each node is a few fF, and with the switch gates they take about half the energy.
XI1P A1 CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1N A1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P A2 A1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3P A3 A2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4P A4 A3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* starved stage: A5 falls through an lvt 0.42/2 whose gate sits on REFP (0.8 V): a near-constant
* ~1 uA that takes 1 to 1.5 ns to pull A5 down (settling time for the bottom plates before EN),
* with no switching gate of its own to charge; A5 rises at full speed when CLK falls. lvt: the
* plain device is near its threshold at 0.8 V at ss, -40 C
XI5P A5 A4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5N x5 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5S A5 REFP x5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI6P A6 A5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI6N A6 A5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI7P A7 A6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI7N A7 A6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI8P EN A7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI8N EN A7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* R = NOR(A1, A3): high from CLK + 4 gate delays to CLK falling + 2; RB = not R
XGR1P r1 A1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGR2P R A3 r1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGR1N R A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGR2N R A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGRBP RB R VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGRBN RB R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* S = NOR(CLK, A4): low from CLK rising + 1 to CLK falling + 5; SB = NAND(A1, A5): the same
* window from CLK + 2 to CLK falling + 6. So S/SB open before R closes, and R opens before S closes
XGS1P s1 CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS2P S A4 s1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS1N S CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS2N S A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGT1P SB A1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGT2P SB A5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGT1N SB A1 t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGT2N t1 A5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- switched-capacitor front end. Gate GP (drives the OUTP side) through CP: bottom BP on INN
* while CLK = 0, on INP after; gate GN (OUTN side) through CN: bottom BN on REFN, then on REFP. Both
* gates are held at REFP while CLK = 0 and float after A1 falls, so
*   GP = REFP + k (INP - INN),  GN = REFP + k (REFP - REFN),  GP - GN = k (Vd - (REFP - REFN)):
* no input common mode anywhere, and near the threshold both gates sit at REFP + 0.4 k (well
* above the pair's threshold at ss, -40 C). GP spans REFP -/+ 1.2 k over Vd = -/+1.2 V, within
* the oxide.
* caps: cap_mim_m3_1 5.3 x 5.3 um, ~59 fF against the gate node (input device, switch); top plate
* (the quiet side) on the gate. Mismatch 0.47 %/sqrt(28 um2): ~0.13 % between CP and CN, ~0.5 mV
* of threshold (CN steps 0.4 V)
XCP GP BP sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=1 mult=1
XCN GN BN sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=1 mult=1
* gate resets to REFP: lvt 0.42/0.15, on while CLK = 0 (A1); both gates see the same switch at the
* same voltage when it opens, so its charge injection is common mode
XSGP GP A1 REFP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSGN GN A1 REFP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset-phase switches (INN, REFN): small lvt transmission gates; they have the whole ~1 us between
* pulses to settle
XSAn BP S INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSAp BP SB INN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSCn BN S REFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSCp BN SB REFN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* evaluation switches (INP, REFP): both near 0.8 V at the threshold, where at 1.62 V and -40 C
* neither half of a gate has much overdrive; 2 um lvt each so that the bottom plates hold through
* the latch's firing kick (0.42 um moved the threshold by 52 mV over the common-mode range at
* ss_cold, with a 0.42/0.5 tail, in a plain-ngspice copy of the bench). Equal on both sides, and
* at the same voltage at the threshold
XSBn BP R INP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBp BP RB INP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDn BN R REFP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDp BN RB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- latch: StrongARM, one input pair (the gates above), internal nodes reset to VDDA while EN = 0
* tail: weak (0.42/4): the pair's channels form over ~1 ns, so the gates' charge leaves through the
* bottom plates slowly and each side's switch and source hold it alike; with 0.42/0.5 the charge
* came as a step and the threshold moved by 26 mV over the common-mode range at ss_cold (same
* plain-ngspice copy); the cost is a slower decision
XMT S0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* input pair: 4 x 1.5 um, 6 um2 each (3.36 mV um: 1.37 mV a device), plain nfet_01v8 for its
* matching; its gate capacitance against the 59 fF caps sets k
XMA DP GP S0 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC DN GN S0 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch: 0.42 um2 each, as in the first cut
XM3 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 XP XN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM6 XN XP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* reset switches to VDDA: small; longer ones inject their channel charge into these few-fF nodes
XR1 DP EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 DN EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3 XP EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4 XN EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output inverters, skewed to trip low: an undecided latch reads as both low
XIP1 OUTP XP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN1 OUTP XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIP2 OUTN XN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN2 OUTN XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends rngcmp
