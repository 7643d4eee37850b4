# Gelrange datasheet

10-bit, 1 MS/s fully differential SAR ADC hard macro in SKY130 for the baseband of a low-power
radio receiver. Range Pre-selection Sampling (RPS) keeps three CDACs preset to the thirds of the
input range and lets two range comparators choose, before each sample, the CDAC whose preset lies
nearest the input: the baseband driver then charges the sampling capacitor through about a sixth
of the range instead of a half, and its peak current falls by about 2.5 (peak bench, CI on commit
892a209), and by about 2.3 where a range boundary is crossed just after the range decision (an
estimate: signoff/pending, r20_peak). Every CDAC converts the full range, so a wrong range choice
costs input current, never the code.

Every figure below names the run that made it and what it simulated:
- "extracted": the whole converter with the drawn CDAC array's extraction (C only) in all six
  places, the other blocks as schematic transistors with estimated loads on the wires between
  blocks, the synthesised controller through d_cosim;
- "schematic": the same with the schematic array, or a block's own bench on its schematic;
- "model": the real-number model (model/gelrange_model.sv), whose every number comes from block
  benches run at the same corner and mismatch seed (below, "The model").
Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V,
125 C, res and cap low); "a / b / c" lists tt / ss_cold / ff_hot. Runs named "CI on commit X"
are `.ci/run` on a clean clone (`signoff run` on each configuration within it, as `make test`
runs it); runs named
by a `signoff sim` command were made on the commit they name.

![layout of the CDAC array](cdac_array_layout.png)

`.ci/run` on a clean clone of commit 892a209 (its circuits, logic and models are this text's; its
bench clock reaches the logic at most 20 ps after each crossing, notes, design failures, "CI over
its 7,200 s again") gave every figure of the table below that a row judges, each row met (both
configurations SIGNOFF PASS); the controller's power from a VCD (535 uW) comes only from the run
its line names.

## The specification's rows

| row | limit | figure (tt / ss_cold / ff_hot) | margin, worst | run |
|---|---|---|---|---|
| peak input current, conventional over RPS, full-scale sine near Nyquist, 1 kOhm a side | >= 2.0 (stretch 2.4) | 2.484 / 2.475 / 2.506 | 0.475 (stretch met at the bench's phases, failing (about 2.3) where a range boundary is crossed just after the range decision (signoff/pending, r20_peak)) | peak, extracted, CI on commit 892a209 |
| 32 DC levels after trim, largest distance from the endpoint line | <= 2 LSB | 0.871 / 0.903 / 1.516 LSB (of which an ideal quantiser of the same gain and offset scores 0.645 / 0.613 / 0.935: tester.staircase_floor) | 0.48 LSB | staircase, extracted, CI on commit 892a209 |
| gain mismatch between the CDACs after trim, ss_cold, 3 fixed-seed mismatch samples | <= 0.5 LSB | 0.041 LSB in each of the 3 samples, both words at 16 | 0.46 LSB | trim, extracted, CI on commit 892a209 |
| largest \|DNL\| after trim, 5 fixed-seed mismatch samples a corner | <= 0.9 LSB | 0.217 / 0.224 / 0.210 LSB (the largest of each corner's five samples); the model takes each DAC step as settled (signoff/pending, model_dac_settling), so at ss_cold, where bit 4 has not settled at the next decision, the converter's DNL is higher than this figure | 0.68 LSB | model, CI on commit 892a209 |
| SNDR near Nyquist (467 kHz, -0.5 dBFS), 5 samples a corner | >= 54 dB (stretch 57) | 59.88 / 60.28 / 58.63 dB (the lowest of five; up to 59.98 / 60.50 / 58.96) | 4.6 dB (stretch met) | model, CI on commit 892a209 |
| analog power, VDDA and VREF, 1.8 V, 27 C, 1 MS/s | <= 50 uW | 37.95 uW (VDDA 22.46, VREF 15.49; VDDD 3.24 apart) | 12.05 uW | power, extracted, CI on commit 892a209 |
| the model against the transistors, 32-level staircase after trim, tt | <= 1 LSB | 1 LSB; 2 LSB at ss_cold, where no row judges it (signoff/pending, model_dac_settling) | 0 | staircase, extracted and model, CI on commit 892a209 |
| function: DC levels from power-up, largest code error from the endpoint line | <= 3 LSB | 0.974 / 0.781 / 1.632 LSB | 1.37 LSB | convert, extracted, CI on commit 892a209 |
| controller: self-checking bench around the model | 0 failures | 0 failures in 827 checks over 58 frames | - | ctrl_bench (Icarus, the controller's RTL inside the model), CI on commit 892a209 |
| controller: reset, routing, slack at slow and fast with 5 % derate | 0 / 0 / >= 0 / >= 0 | 0 unknowns; 0 violations; setup +0.37 ns, hold +0.16 ns | - | ctrl_reset, ctrl_flow, CI on commit 892a209 |
| controller power (reported, no limit) | - | 497 uW with OpenSTA's default activity (CI on commit 892a209); 535 uW with the activity of a VCD of 20 conversions on the controller before design review R20 (commit 4540cf8's) | - | ctrl_flow; `make ctrl-power-vcd` (flow/power_vcd.sh), not rerun on this controller |

What is not met or not built yet is listed in signoff/pending with its best figure.

## Pins

| pin | dir | function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to VREF each, common mode VREF/2 |
| VREF | in | 1.2 V reference (the bench feeds it through 10 ohm); 36 pF MIM decoupling inside |
| VDDA | supply | analog, 1.62 to 1.98 V |
| VDDD | supply | controller and its output stages: VDDD and VDDA are one supply on two pins (architecture plan, revision 4); the converter is not specified with them apart |
| VSS | supply | ground |
| CLK | in | 32 MHz, 32 cycles a conversion (1 MS/s) |
| RST_N | in | active low; released synchronously; the first frame after release is a flush. In reset every CDAC's top plates and the comparator inputs are held at VCM |
| RPS_EN | in | 1: Range Pre-selection Sampling; 0: conventional sampling on the CDAC that SEL chooses |
| SEL1, SEL2 | in | conventional mode: {SEL2, SEL1} = 01 CDAC1, 00 or 11 CDAC2, 10 CDAC3 |
| TRIM1[4:0], TRIM3[4:0] | in | gain trim of CDAC1 and CDAC3, about -0.51 LSB at full scale a step (-0.50 / -0.51 / -0.52 at ss_cold / tt / ff_hot: bench cdac_sample, drawn array, commit 01a29a5; the production trim measures it), 16 nominal (CDAC2 fixed at 16) |
| CODE[9:0] | out | code, ~511 at Vd = 0; valid from READY until the next READY |
| READY | out | high for one CLK cycle (cycle 25 of the frame) when a new code is out |
| SL1, SL2 | out | the CDAC that converted: SL1 CDAC1 (range 1, Vd > VREF/3), SL2 CDAC3 (range 3), neither CDAC2 |

## Timing

Cycle by cycle: "Gelrange: block interfaces and controller timing", section "A conversion frame".
In short: the range comparators fire at fall c31 of the frame before, their four outputs are
registered once at rise c0 (one flip-flop each), and the choice follows from them at fall c0; the
chosen CDAC tracks from fall c0 to fall c3 (94 ns, the sampling instant at fall c3); ten
decisions from c5 to c24; CODE, READY and SL1/SL2 at rise c25; the converted CDAC is preset again
in c26 to c30, and every eighth frame the two idle CDACs too. Any change of RPS_EN, SEL1 or SEL2
costs one frame (a flush, READY low) in which all three CDACs are preset. The trim words start no
flush: change them in conventional mode or across a reset, never in RPS mode, where an idle CDAC
would keep a preset up to ~17 mV off until its next preset (interface document, "trim").

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDDA = VDDD (one supply on two pins) | 1.62 V | 1.8 V | 1.98 V |
| VREF | - | 1.2 V | - |
| temperature | -40 C | 27 C | 125 C |
| CLK | - | 32 MHz | - |
| conversion rate | - | 1 MS/s | - |
| input, each side | 0 | - | VREF |
| input common mode | - | VREF/2 | - |
| source resistance of each input (the driver the rows are judged through) | - | 1 kOhm | - |

Input common mode: the rows hold at VREF/2. Over VREF/2 +/- 50 mV the range comparator's threshold
moves by about 100 mV (bench rngcmp; design review R19, open: signoff/pending), which costs input
current near a boundary, never the code.

## Characteristics

| figure | value (tt / ss_cold / ff_hot) | bench, netlist |
|---|---|---|
| input range: codes of Vd = -VREF and +VREF, trim words 16 | 10 and 1013 / 13 and 1010 / 8 and 1015: an over-range margin of 10 / 13 / 8 codes (design review R3; other trim words: signoff/pending, over_range_all_words) | convert, extracted, CI on commit 892a209 |
| peak input current from the 1 kohm driver, conventional and RPS, full-scale sine at 15/32 fs | 395 / 389 / 385 uA and 159 / 157 / 154 uA (the range is chosen a cycle before tracking starts, design review R20: signoff/pending, r20_peak) | peak, extracted, CI on commit 892a209 |
| RPS presets: largest error of a CDAC's top plates against its preset before a range choice | 7.1 / 4.6 / 12.9 mV (PRESET_MASK 355, a third of the schematic array's node: signoff/pending, preset_mask) | peak, extracted, CI on commit 892a209 |
| input current after a flush or a refresh against a steady frame, DC input, input common mode VREF/2 - 50 mV / VREF/2 / VREF/2 + 50 mV, tt | +4.7 / -0.4 / +3.1 % | refresh_lo, refresh_mid, refresh_hi, schematic, commit dea1c34 |
| wake-up: supply ramp to the first conversion from which codes, range flags and RPS presets (within their steady error) are right | 15.2 / 18.2 / 14.2 us, 18.2 us at the crossing x_ff_hot_rc_high, the VCM buffer's slowest start (14.9 / 17.9 / 13.9 / 17.9 us from the reset's release); codes and flags alone are right from conversion 7 / 8 / 4 (8 at the crossing); the presets come right at a refresh (every eighth frame) or after a CDAC's own conversion, so the figure moves a frame at a time | wakeup, extracted, commit cd27a76 (tt) and 8dd50d3 (the others), before bit 6's compensation |
| sampling switch on-resistance, worst over 0..1.2 V | 339 / 425 / 349 ohm | bootstrap, schematic |
| comparator input-referred noise, estimate from .noise (ngspice has no periodic noise analysis and its transients are silent) | 0.35 / 0.25 / 0.50 mV rms | sarcmp_noise, schematic |
| comparator offset sigma, 10 mismatch samples at tt | 1.0 mV | sarcmp, schematic |
| range threshold error, nominal | 1.0 / 0.3 / 1.4 mV | rngcmp, schematic |
| VCM buffer: power, phase margin | 13.6 / 8.0 / 21.4 uW; 69 / 76 / 64 degrees | vcmbuf, schematic |
| CDAC array, drawn: DNL from its bit weights, 5 mismatch samples | 15 values from 0.083 to 0.198 LSB over the three corners | cdac on Magic's extraction of the array alone (signoff/cdac_array.toml), CI on commit 1f49364 |
| CDAC array, drawn: area, wiring | 31,381 um2 (233.4 x 134.4 um), 3,210 fF (the wiring before bit 6's compensation, commit 0263dbf, which takes ~6 fF off TOP's) | signoff/cdac_array.toml |

## Linearity and noise (model)

![transfer, DNL and INL](plot_transfer.png)

![spectrum near Nyquist](plot_spectrum.png)

The plots are one model run at tt with nominal devices (`signoff sim signoff/gelrange.toml
model_budget --corner tt --samples 0`, commit 53bd113, whose model_cdac still read each step
28.5 ns after its edge; at tt the steps settle well within that): largest |DNL| 0.468 LSB, largest |INL|
0.62 LSB, SNDR 57.98 dB, SFDR 71.0 dB, ENOB 9.34. The DNL comes from a code-density test: a ramp
over -VREF..+VREF, 10 conversions a code, in RPS mode with the trimmed words and the model's noise
off (DNL is static; with the noise on the same ramp reads 0.664 LSB at tt, the noise scattering
single codes' counts: notes, design failures). The SNDR comes from 4096 coherent samples of a
sine of 1913/4096 fs (467 kHz) at -0.5 dBFS with the noise on. The DNL's pattern, spikes every 64
codes and an INL sawtooth, is the drawn array's as it was in that run: bit 6's halves heavy by
their switches' coupling onto TOP and bits 1 and 2 light by the netlist reduction (design review
R21). Both are mended since (the reduction keeps every coupling onto TOP; bit 6's weight is binary
in the drawing, commit 0263dbf: the array's weight DNL 0.085 / 0.075 / 0.086 LSB at tt / ss_cold /
ff_hot against 0.311 / 0.242 / 0.370, bench cdac on Magic's netlist, nominal); this run predates
them (with them, CI on commit 892a209: DNL 0.217 / 0.224 / 0.210 LSB, SNDR at least 59.88 /
60.28 / 58.63 dB; the plots are not remade).

What limits the SNDR (`make model-budget`: the sine again with one term taken out at a time, tt,
nominal devices, the run above): quantisation with the sampler's error 45 % of the noise and
distortion power (61.3 dB alone: the code gain of ~0.97 and the -0.5 dBFS cost 0.7 dB against an
ideal 10-bit 62.0 dB), the DAC's static error 38 % (bit weights: 58.7 dB without the noise),
the comparator's noise 17 % (58.7 dB without it), kT/C nothing measurable (-0.4 %, within the
seed-to-seed scatter of one run against another: the node is ~6.3 pF, 26 uV rms a side). Over
the corners the comparator's noise estimate sets the order: 0.25 / 0.35 / 0.50 mV rms at ss_cold /
tt / ff_hot, and the SNDR rows' lowest samples 58.61 / 57.82 / 56.34 dB; the stretch row's 57 dB
is missed at ff_hot only.

DNL under the kit's older MIM mismatch figure (design review R9; 2.8 %/sqrt(um2) where the models
that signoff simulates draw 0.47: the model adds to each unit group a seeded draw of the
difference): 0.567 to 0.762 LSB over 5 samples at tt, SNDR 56.9 to 57.4 dB (`signoff sim
signoff/gelrange.toml model_old_mim --corner tt --samples 5`, commit 53bd113); limit 0.9. Not
run at ss_cold and ff_hot (`make model-old-mim` runs all three).

## The model

model/gelrange_model.sv reads like its equations: each array's top-plate node holds a charge Q,
its voltage is (Q + sum C_i Vb_i) / (C_fix + sum C_i) with every unit group's bottom plate at VREF,
VSS, VCM or on TOP as the controller's outputs put it, Q is conserved while TOP floats, and the
switches (tracking through the 1 kOhm source and the bootstrapped switch's R_on, the preset, the
connection to the comparator's precharged node) set or share it. The main comparator compares
the two comparator nodes with its offset and a seeded draw of its .noise estimate (an estimate:
ngspice has no periodic noise analysis), the range comparators compare Vd with +/-VREF/3 plus
their threshold error, and the sampling instant adds the switch's charge injection and a seeded
kT/C draw. The controller is the product's RTL, rtl/gelrange_ctrl.sv, driving the model cycle by
cycle. Its numbers come from block benches run by the model bench (tester/model.py) at the
corner and seed of the run: model_cdac (the six arrays with their bootstraps, topsw and top wire:
every bit half's and trim unit's step, node capacitance, sampled gain and pedestal), model_sarcmp
(offset: bench sarcmp's circuit and offset search alone), sarcmp_noise (noise), model_rngcmp
(threshold error: bench rngcmp's circuit and threshold search alone; a test holds both lean decks
equal to their full benches, and at tt they print the same figures), bootstrap (on-resistance).

## Trim procedure

tester/trim.py, as a tester runs it (the same code on the transistors and on the model): in
conventional mode each CDAC converts fixed DC levels; two transitions near +/-0.92 VREF are
bisected to 1/16 LSB and give each CDAC's gain; TRIM1 and TRIM3 are chosen together to minimise
the largest gain difference between two CDACs (design review R10), written, and the moved CDACs
measured again; the step a unit is measured from that verification and the words solved again
(design review R14). 30 conversions when no word moves, up to 46 when both do. On the
transistors the comparator is noiseless; the model's is not, so on the model each decision is
the majority of three conversions (second review of the plan, case 3): 90 conversions, no word
moved, gain mismatch after trim 0.08 to 0.21 LSB at tt, 0.04 to 0.21 at ss_cold, 0 to 0.13 at
ff_hot (5 samples each, `signoff sim signoff/gelrange.toml model --corner C` (C = tt, ss_cold, ff_hot, three side by side), commit 9a249e4). When the start level's code is read one high under
that noise, the transition above it lies beyond the first 1.25 LSB bracket: the bracket then
moves up, at most twice (since commit 948e8b6; before it, two of the fifteen model runs of
commit 96404ea's CI stopped there). The trim has not yet moved a word on the transistors: with the
kit's mismatch the CDACs' gains lie within 0.13 LSB untrimmed.

## Input current

![input current against time](plot_input_current.png)

Bench iwave, extracted, tt (`signoff sim signoff/gelrange.toml iwave --corner tt`, commit
5eee674's circuits with the bench added): the current of VINP's 1 kOhm over four conversions of a
full-scale sine at 15/32 fs in each mode, 377 uA peak conventional and 125 uA RPS (the peak_ratio
row's bench covers 16 conversions and a boundary part).

## Simulation cost

One conversion of the whole converter on the drawn array cost ~32 CPU-s of transient at tt on
commit 4540cf8's machine (README, "Simulation cost") and costs 60 to 80 CPU-s on the machine of
the later runs: a 5.2 us tester deck at tt (four conventional conversions) took 370 CPU-s with
one other run beside it, of which 11,034 time points and 37,198 Newton iterations, 73 % of it
device loading (commit e78ce40). Each bench at one corner there (`signoff sim
signoff/gelrange.toml BENCH` under /usr/bin/time, commit e78ce40, 6 to 18 ngspice sharing the
eight cores): convert 1,851 CPU-s at tt, peak 3,532 at tt, staircase 5,899 at tt, trim 2,758 a
mismatch sample at ss_cold, model ~211 a sample at tt; the converter's spec check in all holds
~49,000 CPU-s, about 100 minutes of the eight cores. The model bench at one corner and sample takes ~167 CPU-s and 73 s
wall for two samples side by side at tt (`signoff sim signoff/gelrange.toml model --corner tt
--samples 2` under /usr/bin/time, commit 96404ea; ~265 CPU-s a run before, with the full sarcmp
and rngcmp benches): its five block benches side by side (model_cdac the longest, ~50 s), the trim
on the model (90 conversions, one vvp each, ~4 s), a 10,240-conversion ramp and a
4,096-conversion sine in Icarus (5.8 ms a conversion alone), each in eight runs side by side.
README, "Simulation cost", has each bench's time.
