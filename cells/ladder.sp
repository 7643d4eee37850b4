* ladder: reference taps from VREF. Six equal res_high_po units in series, so that the taps are
* ratios of matched units: R1 = VREF/3, VCM = VREF/2, R2 = 2 VREF/3. Each tap has MIM decoupling
* to VSS (top plate c0 on the tap, the quiet side).
* Unit: 0.35 x 120 um, ~122 kohm typical: ~730 kohm in all, 1.6 uA from 1.2 V typical
* (<= 2 uA at res low and 125 C). Thevenin resistance: R1 and R2 ~163 kohm, VCM ~183 kohm.
* VCM tap 2 x (30 x 30 um) ~ 3.6 pF: it feeds only the vcmbuf's input (the presets and the
* comparator's precharge draw on the buffer's output: design review R18), and a small cap lets it
* start in ~10 us (tau ~0.7 us) where 22 pF took ~30 us (R12); the buffer's own kick on it is
* ~0.3 mV (bench vcmbuf). R1, R2 3 x (30 x 30 um) ~ 5.5 pF: a 5 fC kick of a range comparator
* moves them 0.9 mV and recovers with tau ~0.9 us.
* Figures (schematic, benches/ladder.sp, VREF 1.2 V through 10 ohm):
*   VREF current: tt 1.66, ss_cold 1.55, ff_hot 1.78 uA
*   tap errors, nominal: R1 -0.006, VCM -0.008, R2 -0.011 mV at every corner (the 10 ohm source);
*   10 mismatch samples at tt: sigma R1 0.98, VCM 0.60, R2 0.70, R2 - R1 1.1 mV
*   residual 1 us after the bench's kicks (VCM 20 fC, R1 and R2 5 fC at once): VCM 1.38/1.36/1.38,
*   R1 and R2 1.20/1.17/1.22 mV (tt/ss_cold/ff_hot; the VCM kick, on 3.6 pF, pulls R1 and R2
*   through the ladder; in the converter the VCM tap carries only the buffer's input)
*   VCM 2 pC on the tap alone: 96/95/96 mV after 1 us, 9.3/10.9/7.9 us to return within 1 mV
*   VCM 20 fC every 1 us, same sign: standing shift 2.3/2.6/2.0 mV
*   (signoff sim signoff/gelrange.toml ladder --corner C, with the 3.6 pF VCM tap)
*   VCM noise at 1 kHz 55 nV/rtHz at tt (sqrt(4kT x 183 kohm) = 55): the resistors are noisy
.subckt ladder VREF R1 VCM R2 VSS
* from the top: two units to R2, one to VCM, one to R1, two to VSS
XRU1 VREF T5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRU2 T5 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRU3 R2 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRU4 VCM R1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRU5 R1 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRU6 T0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120
XCR1 R1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2
XCR2 R2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3
.ends ladder
