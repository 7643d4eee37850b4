* vcmbuf: preset reference buffer. Drives the converter's VCM net (CDAC presets, the comparator's
* precharge) from the ladder's VCM tap, so that preset charge no longer lands on ~183 kOhm.
* Ports: IN (the ladder's VCM tap), OUT (the VCM net; the cell's 60 pF decoupling is on it),
* FB (sense input: tie to OUT at the load; the bench breaks the loop there), VDDA, VSS.
* Circuit: a PMOS-input error amplifier whose high-impedance node X is loaded by RZ to a replica of
* the output stage, and a common-source output (class-A PMOS source, driven NMOS sink) into the
* decoupling, whose pole is the dominant one. The loop is proportional (no integrator at X): after a
* preset kick OUT returns to its static point with the loop's time constant (~0.2 us), instead of
* paying back the kick's area with an overshoot, and the replica makes that static point carry no
* error proportional to the quiescent current. The sink is exponential in X; what the buffer can
* source is MP's current (4.6 uA tt, 3.0 uA ss_cold), against 2.15 uA average for a flush-size
* kick every 1 us.
* Figures (schematic; signoff sim signoff/gelrange.toml vcmbuf --corner C: benches/vcmbuf.sp with
* the ladder cell, its VCM tap on 3.6 pF, on VREF 1.2 V through 10 ohm, VDDA through 1 ohm;
* tt / ss_cold / ff_hot):
*   power from VDDA, quiet: 13.6 / 8.0 / 21.4 uW (Iref 0.46, tail 1.41, replica 1.13, output
*   4.55 uA at tt)
*   phase margin, plates off / 43 pF on through 300 ohm: 69.2/78.0, 75.8/81.7, 64.4/75.6 deg;
*   unity gain 0.80/0.48, 0.49/0.30, 1.03/0.60 MHz
*   DC error against VREF/2 (buffer and ladder, nominal): +0.03 / +0.42 / -0.53 mV
*   43 pF at VINCM 0.55 / 0.65 V (2.15 pC) every 1 us, error 10 ns before the next preset:
*   +0.14/-0.03, -1.24/+0.01, +0.04/-0.01 mV; step on OUT ~20 mV; error at the end of the
*   156 ns preset -17/+14, -18/+15, -17/+13 mV (the decoupling holds the kick; the buffer's
*   few uA refill it over ~0.5 us); the buffer's input kicks the ladder's tap 0.32 / 0.13 / 0.65 mV
*   start-up from a 50 ns ramp of VDDA and VREF to within 1 mV: 12.0 / 14.6 / 10.0 us, set by the
*   ladder's VCM tap (3.6 pF on ~183 kOhm; 32.0 / 38.0 / 26.6 us with the 22 pF it had before the
*   buffer); OUT follows the tap within 0.2 us
*   supply rejection 1 kHz / 100 kHz / 1 MHz: -66/-32/-26, -67/-32/-29, -60/-32/-25 dB
*   output noise 10 Hz..10 MHz: 93 / 76 / 114 uV rms (.noise; common mode to every user of VCM)
*   20 mismatch samples at tt (with the 22 pF tap it had then: --samples 20): buffer offset sigma
*   1.07 mV (-2.16..+2.25), ladder tap 0.63 mV, OUT against VREF/2 1.35 mV; kick error <= 0.10 mV,
*   phase margin 68.0..71.1 deg in every sample
.subckt vcmbuf IN OUT FB VDDA VSS

* --- bias: Iref = (VDDA - Vsg(MPB))/RB, 0.46 uA at tt (0.30 ss_cold, 0.64 ff_hot). Low-threshold
* PMOS throughout: the plain pfet_01v8 has |Vt| near 1.1 V at ss, -40 C and no headroom at 1.62 V.
* MPB wide enough to sit near weak inversion (Vsg ~0.5 V), L = 2 for the mirrors' output resistance.
* RB: 12 x 240 kOhm res_high_po (2.9 MOhm), no start-up state to escape ----------------------------
XMPB pb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1 pb rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB10 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=240
XRB12 rb11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=240

* --- error amplifier ---------------------------------------------------------------------------
* tail: 3 units of MPB, 1.41 uA
XMT tail pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* input pair: 240 um2 each, weak inversion (gm 12.4 uS at tt); 10.9 mV um gives 0.70 mV a device,
* 0.99 mV for the pair. FB on the diode side: OUT up -> X up -> MN sinks more
XM1 d FB tail VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2 x2 IN tail VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* mirror: long and narrow so that gm3 ~ 0.4 gm1 and its mismatch refers to the input at ~0.4x
XM3 d d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 x d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RX in M2's drain: X rests ~0.13 V below D; 227 kOhm x 0.7 uA lifts M2's drain to D (the
* drop follows the pair's current, and D - X follows it across corners), so the pair's
* drain-voltage difference leaves no systematic offset
XRX x2 x VSS sky130_fd_pr__res_high_po w=0.35 l=227
* RZ: the first stage's gain, gm1 x (RZ + 1/gm(MNR)) ~3.5, low enough that the pole at X (~50 fF)
* stays above the loop's unity gain with the output pole dominant
XRZ x r VSS sky130_fd_pr__res_high_po w=0.35 l=270

* --- replica of the output stage at 1/4 (MPR 18/72 of MP, MNR one unit of four): r is the gate
* voltage at which the output NMOS sinks what MP sources, so X rests there with no current in RZ
* and no error at the static point; its Vds follow the output's (r ~ OUT) -------------------------
XMPR r pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNR r r VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- output stage -------------------------------------------------------------------------------
* class-A source: 9 units of MPB, 4.55 uA at tt; what the buffer can source
XMP OUT pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
* driven sink: four units (each as the replica's MNR, no m=), near weak inversion (gm 84 uS at tt)
* and light on X (~40 fF); exponential in X, so it sinks far more than its 4.55 uA when needed
XMN1 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decoupling: 33 x (30 x 30 um) MIM, 60 pF: a 2.15 pC kick steps OUT by ~21 mV with the 43 pF
* of plates on it; the dominant pole of the loop
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 mult=33
.ends vcmbuf
