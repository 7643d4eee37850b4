# Gelrange datasheet (first cut: CDAC arrays drawn and extracted, other blocks schematic)

10-bit, 1 MS/s fully differential SAR ADC with Range Pre-selection Sampling, SKY130 hard macro.
Every figure below names its bench and what it simulated: "extracted" runs hold the drawn CDAC
array's extraction (C only) in all six places with the other blocks at schematic level and
estimated loads on the wires between blocks (`.ci/run` on a clean clone of commit 4540cf8, or a
`signoff sim` run that the line names); "schematic" runs hold the schematic array (commit
dea1c34) and were not rerun on the extracted one. No figure comes from a model. The README's
results table names the runs.

## Pins

| pin | dir | function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to VREF each, common mode VREF/2 |
| VREF | in | 1.2 V reference (the bench feeds it through 10 ohm); 36 pF MIM decoupling inside |
| VDDA | supply | analog, 1.62 to 1.98 V |
| VDDD | supply | controller and its output stages, same range as VDDA |
| VSS | supply | ground |
| CLK | in | 32 MHz, 32 cycles a conversion (1 MS/s) |
| RST_N | in | active low; released synchronously; the first frame after release is a flush. In reset every CDAC's top plates and the comparator inputs are held at VCM |
| RPS_EN | in | 1: Range Pre-selection Sampling; 0: conventional sampling on the CDAC that SEL chooses |
| SEL1, SEL2 | in | conventional mode: {SEL2, SEL1} = 01 CDAC1, 00 or 11 CDAC2, 10 CDAC3 |
| TRIM1[4:0], TRIM3[4:0] | in | gain trim of CDAC1 and CDAC3, about -0.54 LSB at full scale a step (bench cdac_sample, schematic; the production trim measures it), 16 nominal (CDAC2 fixed at 16) |
| CODE[9:0] | out | code, ~511 at Vd = 0; valid from READY until the next READY |
| READY | out | high for one CLK cycle (cycle 25 of the frame) when a new code is out |
| SL1, SL2 | out | the CDAC that converted: SL1 CDAC1 (range 1, Vd > VREF/3), SL2 CDAC3 (range 3), neither CDAC2 |

Timing, cycle by cycle: "Gelrange: block interfaces and controller timing", section "A conversion
frame". Any change of RPS_EN, SEL1 or SEL2 costs one frame (a flush, READY low) in which all three
CDACs are preset again. The trim words start no flush: change them in conventional mode or across
a reset, never in RPS mode, where an idle CDAC would keep a preset up to ~17 mV off until its next
preset (interface document, "trim").

## Characteristics (tt / ss_cold / ff_hot)

| figure | value | bench, netlist |
|---|---|---|
| largest code error from the endpoint line, DC levels in both modes | 1.059 / 0.781 / 1.914 LSB (specification <= 3) | convert, extracted |
| input range: codes of Vd = -VREF and +VREF | 11 and 1013 / 13 and 1010 / 7 and 1015: an over-range margin of 10 / 13 / 7 codes (design review R3) | convert, extracted |
| peak input current from the 1 kohm driver, conventional and RPS, full-scale sine at 15/32 fs, and their ratio | 396 / 389 / 386 uA and 137 / 133 / 138 uA: ratio 2.88 / 2.93 / 2.79 (specification >= 2.0, stretch 2.4) | peak, extracted |
| RPS presets: largest error of a CDAC's top plates against its preset before a range choice | 7.5 / 4.9 / 14.1 mV (PRESET_MASK 355, a third of the schematic array's node: signoff/pending, preset_mask) | peak, extracted |
| input current after a flush or a refresh against a steady frame, DC input, input common mode VREF/2 - 50 mV / VREF/2 / VREF/2 + 50 mV, tt | +4.7 / -0.4 / +3.1 % (after a flush 88.2 / 63.6 / 95.6 uA, steady 84.2 / 64.1 / 92.7 uA) | refresh_lo, refresh_mid, refresh_hi, schematic |
| analog power (VDDA + VREF), RPS, near-Nyquist sine, 1.8 V, 27 C | 37.6 uW (VDDA 22.4, VREF 15.2; VDDD 3.1 apart) (specification <= 50) | power, extracted |
| linearity after trim: 32 DC levels, largest distance from the endpoint line | 1.258 / 1.032 / 1.806 LSB with nominal devices, both trim words at 16 (specification <= 2) | staircase, extracted |
| gain mismatch between the CDACs after trim, ss_cold, 3 fixed-seed mismatch samples | 0.124 / 0.131 / 0.041 LSB (samples 1 / 2 / 3; specification <= 0.5): untrimmed the gains lie that close, and the trim keeps both words at 16 | trim, extracted |
| wake-up: supply ramp to the first conversion from which codes and range flags are right | 8.2 / 9.2 / 5.2 us from the supply ramp (7.9 / 8.9 / 4.9 us from the reset's release); the codes are right from the first conversion, the range flags of inputs near a boundary from then on | wakeup, schematic |
| controller power from the flow (default activity, the larger of slow and fast) | 531 uW | ctrl_flow |
| gain trim step | -0.54 / -0.53 / -0.54 LSB at full scale | cdac_sample, schematic |
| sampling switch on-resistance, worst over 0..1.2 V | 339 / 425 / 349 ohm | bootstrap, schematic |
| comparator input noise, estimate from .noise | 0.35 / 0.25 / 0.50 mV rms | sarcmp_noise, schematic |
| comparator offset sigma, 10 mismatch samples at tt | 1.0 mV | sarcmp, schematic |
| range threshold error, nominal, and its largest move over input common modes VREF/2 +/- 50 mV | 1.0 / 0.3 / 1.4 mV; 101.8 / 101.8 / 102.5 mV (design review R19, not mended: the threshold holds only at the common mode VREF/2) | rngcmp, schematic |
| range threshold, 10 mismatch samples at tt | mean +4.9 mV, sigma 4.0 mV | rngcmp, schematic |
| VCM buffer: power, phase margin, error before the next preset after a 2.15 pC flush at +/-50 mV of input common mode | 13.6 / 8.0 / 21.4 uW; 69 / 76 / 64 degrees; <= 0.14 / 1.24 / 0.04 mV | vcmbuf, schematic |
| CDAC array, drawn: DNL from its bit weights, 5 mismatch samples | 15 values from 0.252 to 0.466 LSB over the three corners (specification <= 0.9) | cdac on Magic's extraction of the array alone (signoff/cdac_array.toml) |
| CDAC array, drawn: area, wiring | 31,381 um2 (233.4 x 134.4 um), 3,210 fF | signoff/cdac_array.toml |
| simulation cost: one conversion at tt | ~32 CPU-s of transient (the convert bench's RPS part, extracted; 23 on the schematic array) | README, simulation cost |

Input common mode: the rows above hold at VREF/2. Over VREF/2 +/- 50 mV the range comparator's
threshold moves by about twice the offset (so a wrong range choice near a boundary costs input
current, never the code); the VCM buffer is characterised there, and the refresh benches run the
whole converter there.

Linearity and trim (benches staircase and trim in CI on commit 4540cf8, extracted): 32 DC levels
after trim stay within 1.258 / 1.032 / 1.806 LSB of the endpoint line at tt / ss_cold / ff_hot
with nominal devices (limit 2 LSB; 0.645 / 0.839 / 1.161 on the schematic array); the gain
mismatch after trim at ss_cold in three fixed-seed mismatch samples is 0.124 / 0.131 / 0.041 LSB
(limit 0.5 LSB): untrimmed the CDACs' gains already lie that close, and the trim keeps both
words at 16. Block figures at six crossings of process, supply, temperature and passives beyond
the three corners: the review table, "Crossings" (the ladder's VREF current, 2.07 uA, misses the
plan's 2 uA at ss, 1.62 V, -40 C with res and cap low). Not characterised yet: DNL and SNDR (the
model). signoff/pending lists each.
