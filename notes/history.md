# History: earlier figures, runs and costs

What the project's front page (README) said before it became a front page, kept as it was
written: the figures of earlier commits with their runs, the schematic array's figures that the
drawn array replaced, the measurements of simulation cost, and CI's time commit by commit. Every
figure names its run and commit; none is rerun here. The current figures are in the README and
the datasheet.

## State as of the model's landing (commit 16f1044 and after)

This is the first cut with the repairs of its review (design review R12 to R19, docs/review.md):
every block is a transistor circuit of the kit and the whole converter runs in ngspice with its
synthesised controller: the six CDAC arrays extracted from their layout, the other blocks at
schematic level with estimated loads on the wires between blocks; every transistor row of the
specification (function, peak_ratio, analog_power, staircase_inl, gain_mismatch) is judged by
`signoff run` in CI at its corners. One block is drawn: the CDAC array (layout/cdac_array.py), DRC
and LVS clean, its matching judged on its extracted netlist in its own sign-off
(signoff/cdac_array.toml), and every converter row simulates that extraction in all six places. A real-number SystemVerilog
model of the whole converter (model/gelrange_model.sv) runs the same controller RTL cycle by
cycle, with every number taken from block benches at the corner and mismatch seed of its run; it
gives the DNL and SNDR rows, agrees with the transistors on a 32-level staircase, and carries the
controller's self-checking bench. signoff/pending lists everything open.

## Results as of commit 4540cf8 (transistors) and 9a249e4 (model)

"Model" figures come from the real-number model, whose numbers the model bench takes from block
benches at the corner and mismatch seed of its run (datasheet, "The model"). "Extracted" figures simulate the drawn CDAC array's extraction
(C only, reduced as the views table says) in all six places of the converter, with every other
block at schematic level and estimated loads on the wires between blocks; they come from
`.ci/run` on a clean clone of commit 4540cf8 (`signoff run -j 4 signoff/gelrange.toml` within it;
empty HOME, nothing else on the machine), whose circuits, logic and benches are this text's, and the bench figures that no row judges from the
bench folders of that run. "Schematic" figures simulate the schematic array, from `signoff sim
signoff/gelrange.toml BENCH --corner C` on commit dea1c34, whose CI run gave the same figures
for every row; they are kept to show what the drawn array changed. Corners are tt / ss_cold /
ff_hot.

| row (specification) | limit | extracted (CI, commit 4540cf8) | schematic array (commit dea1c34) |
|---|---|---|---|
| function_tt: largest code error, DC levels from power-up, tt | <= 3 LSB | 1.059 LSB | 0.842 LSB |
| function: the same at every corner (bench convert: three parts side by side, the first from power-up, the others from reset with settled references) | <= 3 LSB | 1.059 / 0.781 / 1.914 LSB; code margin at Vd = +/-VREF 10 / 13 / 7 codes (R3); every flag of the levels 35 mV either side of both boundaries right | 0.842 / 0.502 / 1.779 LSB; margin 17 / 18 / 16 codes |
| peak_ratio: peak input current, conventional / RPS (bench peak: the larger of the RPS part, 16 conversions of a continuous sine, and the boundary part, 4 choices 5 mV before a crossing; references settled) | >= 2.0 (stretch 2.4) | 2.88 / 2.93 / 2.79, stretch met too: conventional 396 / 389 / 386 uA, RPS 137 / 133 / 138 uA; presets within 7.5 / 4.9 / 14.1 mV (signoff/pending, preset_mask) | 2.84 / 2.95 / 2.77: conventional 390 / 380 / 381 uA, RPS 137 / 129 / 138 uA; presets within 1.9 / 1.2 / 8.1 mV |
| analog_power: VDDA and VREF at 1.8 V, 27 C, 1 MS/s (bench power, RPS, references settled) | <= 50 uW | 37.6 uW (VDDA 22.4, VREF 15.2; VDDD 3.1 apart) | 28.7 uW (VDDA 18.1, VREF 10.6; VDDD 0.8 apart) |
| gain_mismatch: after trim, ss_cold, 3 mismatch samples (bench trim, 30 conversions a sample) | <= 0.5 LSB | 0.124 / 0.131 / 0.041 LSB for samples 1 / 2 / 3: the trim keeps both words at 16 (each merged unit group of the array drew one unit's mismatch, sqrt(units) too much: notes, design failures, "the `mf` fix was wrong"; rerun by the CI of the change that mends it) | 0.041 / 0 / 0.053 LSB, with each MIM half drawing the mismatch of one unit (notes, design failures) |
| staircase_inl: 32 levels after trim (bench staircase) | <= 2 LSB | 1.258 / 1.032 / 1.806 LSB (nominal devices; the trim leaves both words at 16) | 0.645 / 0.839 / 1.161 LSB |
| weight_dnl (signoff/cdac_array.toml): the drawn array alone, 5 mismatch samples | <= 0.9 LSB | 15 values from 0.252 to 0.466 LSB, the largest at ff_hot (Magic's netlist as it is): SIGNOFF PASS; by corner 0.306..0.397 / 0.252..0.352 / 0.382..0.466 in commit dea1c34's run | 0.008 without mismatch |
| dnl: largest \|DNL\| after trim, code density, 5 mismatch samples a corner (bench model) | <= 0.9 LSB | model: 0.468 / 0.358 / 0.579 LSB (the largest of each corner's five samples; the samples differ by under 0.001; `.ci/run` on a clean clone of commit 96404ea, two of whose runs stopped in the trim, mended in commit 948e8b6 and rerun there: datasheet) | |
| sndr: 467 kHz at -0.5 dBFS, 4096 coherent samples, 5 mismatch samples a corner (bench model) | >= 54 dB (stretch 57) | model: 57.75 / 58.62 / 56.39 dB (the lowest of five; up to 57.99 / 58.88 / 56.62; the runs of the row above) | |
| model_agreement: the model against the transistors on the staircase's 32 levels after trim, tt | <= 1 LSB | extracted and model: 1 LSB, 24 of 32 codes equal, the transistors' staircase 1.258 LSB as before (`.ci/run` on a clean clone of commit 16f1044, its staircase at tt) | |
| ctrl_reset: unknown outputs after reset, Icarus, gate level | 0 | 0 | 0 |
| ctrl_route / ctrl_setup / ctrl_hold: stock flow, slow and fast, 5 % derate | 0 / >= 0 / >= 0 ns | 0 / +0.27 / +0.09 ns | 0 / +0.27 / +0.09 ns |
| ctrl_power (reported, no limit; OpenSTA's default activity, mostly the 32 MHz clock into the flops) | - | 531 uW; from the activity of a VCD of 20 conversions in RPS mode on the flow's final netlist, 535 uW (`make ctrl-power-vcd`; both the larger of slow and fast) | 531 uW |
| ctrl_bench (self-checking bench around the model: codes, READY, SL1/SL2, flushes, refreshes, mode changes, undecided range comparators, resets in mid-frame) | 0 failures | 0 failures in 827 checks over 58 frames (`signoff sim signoff/gelrange.toml ctrl_bench --corner tt`) | |

Other figures (`signoff sim signoff/gelrange.toml BENCH --corner C`; these benches judge no row
and were run on the schematic array, commit dea1c34, unless a line says otherwise; not rerun on
the extracted array):

- Wake-up (design review R12; bench wakeup, from a 50 ns supply ramp, RPS, four levels 35 mV
  either side of both boundaries): 8.2 / 9.2 / 5.2 us at tt / ss_cold / ff_hot from the start of the supply ramp (7.9 / 8.9 / 4.9 us from the reset's release): conversions 7 / 8 / 4 are the first from which every code and flag is right; before them the range flags of the levels 35 mV from a boundary are wrong while the ladder's R1 and R2 taps (5.5 pF on ~163 kOhm) settle, and the references start settled in every bench of steady-state figures.
- Input current after a flush and after a refresh against steady frames (R18; benches
  refresh_lo, _mid, _hi, DC input Vd = +0.6 V, tt): after a flush / after a refresh / steady 88.2 / 85.3 / 84.2 uA at VREF/2 - 50 mV, 63.6 / 63.8 / 64.1 uA at VREF/2 and 95.6 / 93.2 / 92.7 uA at VREF/2 + 50 mV: at most 4.7 % over steady (limit of the review: 10 %); VCM's lowest over the frames 12.8 / 5.6 / 0.3 mV below VREF/2.
- The two above on the drawn array, but with PRESET_MASK 360 (commit 55bfdf5's tree, taken back
  since: signoff/pending, preset_mask; `signoff sim signoff/gelrange.toml wakeup --corner
  tt,ss_cold,ff_hot -j 3` and `refresh_lo refresh_mid refresh_hi --corner tt -j 3`): wake-up
  8.17 / 9.17 / 5.17 us from the supply ramp (conversions 7 / 8 / 4); after a flush / after a
  refresh / steady 92.3 / 89.3 / 88.1, 68.7 / 68.8 / 69.0 and 101.2 / 98.5 / 97.9 uA at the three
  common modes, at most 4.7 % over steady; VCM's lowest 12.7 / 5.1 / 0.2 mV below VREF/2.
- VCM buffer (bench vcmbuf, tt / ss_cold / ff_hot): 13.6 / 8.0 / 21.4 uW, phase margin 69 / 76 /
  64 degrees, a 2.15 pC flush at +/-50 mV of input common mode leaves <= 0.14 / 1.24 / 0.04 mV 10 ns
  before the next preset and 13..18 mV at the end of its own preset.
- Range comparator: its threshold moves ~102 mV at every corner as the input's common mode moves
  50 mV from VREF/2 (bench rngcmp; design review R19, open: signoff/pending).
- The converter's gain (bench convert, extracted, CI on commit 4540cf8): +/-VREF converts to 11
  and 1013 at tt, 13 and 1010 at ss_cold, 7 and 1015 at ff_hot: the over-range margin of R3 is 10 /
  13 / 7 codes, so the codes 0..6 and 1016..1023 are not reached from inputs inside +/-VREF at any
  corner. On the schematic array the margins were 17 / 18 / 16 (code gain ~0.97); the drawn
  array's wiring (0.378 fF a unit from each bottom plate onto TOP, 88 fF from TOP to VSS) takes
  the code gain toward 1 (the mechanism is not broken down further).
- The drawn array (signoff/cdac_array.toml, CI on commit 4540cf8): DRC (KLayout's kit deck and
  Magic) and netgen LVS clean; 31,381 um2; wiring 3,210 fF. Its own bench (cdac) on Magic's
  netlist, commit dea1c34: top-plate node 1142..1150 / 1124..1131 / 1165..1175 Cu (schematic
  1056.6 / 1056.3 / 1056.9: the 0.378 fF a unit), the MSB half settled to 0.1 % in 19.1..19.6 ns
  at ss_cold (schematic 15.1, budget 20; C-only extraction, so wire resistance would add). In the
  converter: analog power 37.6 uW against 28.7 on the schematic array, from the wiring's charge
  on VREF and VDDA (and VDDD 3.1 uW against 0.8, the control lines' wiring that ctldrv drives).

Block figures (schematic, each block's own bench, tt / ss_cold / ff_hot), from the cell headers:
bootstrap Ron <= 339 / 425 / 349 ohm, turn-on 1.25 / 1.99 / 1.03 ns; cdac_array node 1063 Cu
with its switches, MSB half settled to 0.1 % in 15.1 ns at ss_cold, one trim unit -0.54 LSB at full
scale; sarcmp decides 0.6 mV in 2.1 / 3.9 / 1.5 ns, noise estimate 0.35 / 0.25 / 0.50 mV rms (from
.noise, an estimate: ngspice has no periodic noise analysis and its transients are silent);
rngcmp decides 20 mV beyond threshold in 5.2 / 7.2 / 4.7 ns; ladder draws 1.66 uA at tt.

## Simulation cost

The controller's interface was redesigned for cost (design review R17): one ctldrv stage (two
transistors) on each of the 69 switching lines where a kit buf_1 (four) sat on all 131 lines,
pins and static lines included. Measured with /usr/bin/time on a 5.4 us copy of the convert deck
(power-up, the flush and four conversions, tt, plain ngspice on signoff's netlist), the two run
side by side while six other ngspice runs shared the eight cores:

| | CPU-s | of it loading and subcircuit expansion | codes of the four levels |
|---|---|---|---|
| before (kit buffers) | 582 | ~35 | 512, 981, 42, 841 |
| after (ctldrv) | 245 | 36 (28 expansion, 7 parsing) | 511, 981, 42, 841 |

ngspice's rusage for the "after" run: 40,573 Newton iterations over 11,563 time points (9,812
accepted), 76 % of the transient in device loading. That is ~39 CPU-s of transient a conversion
under that load, not the 20 aimed at: the rest is the analog blocks' ~1,000 transistors, and the
time steps their edges force (about 1,800 accepted points a us). `.option bypass=1` saved 10 % more
on the same deck and was not taken (a simulator setting is judged on whole benches, not tried
here on them). signoff/pending, key sim_cost.

The drawn array costs more than the schematic one: Magic writes each of its 1,223 MIM units as
an instance of its own and couples nearly every pair of its 77 nets (2,584 wiring capacitances an
array). On the convert bench's RPS part (7.3 us, 6 conversions and a flush from reset, tt, plain
ngspice on signoff's decks with /usr/bin/time, four runs side by side), commit 4540cf8's tree:

| array in the converter | CPU-s | CPU-s a simulated us | Newton iterations | codes of the six levels |
|---|---|---|---|---|
| schematic | 167 | 22.9 | 56,897 | 342, 691, 662, 361, 332, 1006 |
| extracted, units merged (m = mf = units) | 309 | 42.3 | 58,364 | 339, 694, 664, 359, 329, 1013 |
| extracted, units merged, couplings under 1 fF to VSS at both ends (what the converter simulates) | 232 | 31.8 | 58,587 | the same as merged |
| the same, every coupling to VSS (not taken) | 218 | 29.9 | 60,015 | 326, 707, 676, 347, 316, 1023 |

The whole convert bench at tt (`signoff sim ... convert --corner tt`, three runs side by side):
653 CPU-s on the schematic array, 1,656 on the merged extraction and 1,745 on Magic's netlist as
it is. A conversion on the drawn array thus costs ~32 CPU-s of transient at tt, against the 20
aimed at (signoff/pending, key sim_cost).

Per bench and corner on the schematic array (the commits up to dea1c34), CPU-minutes of ngspice
(from `ps` near each run's end, measured while 12 to 17 ngspice runs shared the eight cores,
which raises CPU time a conversion by about half against the lightly loaded figure above), and
wall times of dea1c34's runs, made while 18 to 25 ngspice runs shared the eight cores; the
extracted array's wall times in CI follow the table:

| bench | conversions + flushes | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| convert (three parts side by side, each from reset; one deck of 18 + 4 before, ~27 CPU-min and 49 wall) | 8 + 1, 6 + 1 and 4 + 4 | 11.5 wall | 11.5 wall | 9 wall |
| peak (three parts side by side) | 16 + 1, 17 + 2 and 4 + 1 | ~20 a part, ~55 in all (~29 wall) | the same | the same | |
| power | 10 + 1 | ~15 (24 wall) | - | - |
| trim (one process a CDAC; 30 conversions when no word moves, at most 46 when both do) | 30 + 3 a sample | - | 39 wall for the three samples side by side | - |
| staircase (the trim, then four processes of 8 levels each from reset) | 30 + 3, then 32 + 4 | 58 wall, the three corners side by side | the same | the same |
| wakeup | 16 + 1 | ~18 (25 wall) | ~18 (25 wall) | ~18 (25 wall) | |
| refresh_lo, _mid, _hi (one process each) | 12 + 3 | ~15 each (20 to 24 wall; estimated from `ps` 13 minutes into the runs) | - | - |
| cdac_array's sign-off (`signoff run -j 3`): 15 runs of the array's bench, DRC, LVS, the layout fault | - | 60 for all corners and samples (38 wall; 19 to 22 wall while ~20 other runs shared the machine) | | |
| ctrl_flow | - | 4 (2.5 wall on 8 cores) | - | - |

The real-number model's benches (this change; `/usr/bin/time` on `signoff sim`, several runs
sharing the eight cores):

| bench | what a run does | CPU and wall |
|---|---|---|
| model (rows dnl, sndr; 5 mismatch samples a corner) | five block benches side by side (model_cdac, model_sarcmp, sarcmp_noise, model_rngcmp, bootstrap: the two lean decks are bench sarcmp's and rngcmp's circuits with only the searches the model takes, held equal by a test), the trim on the model (90 to 138 conversions, one vvp each), a 10,240-conversion ramp and a 4,096-conversion sine in Icarus, each in eight runs side by side (since commit 96404ea) | ~167 CPU-s a run, 73 s wall for two runs side by side at tt (`signoff sim signoff/gelrange.toml model --corner tt --samples 2` under /usr/bin/time, commit 96404ea; ~265 CPU-s a run with the full sarcmp and rngcmp benches and four parts); the 15 runs at -j 3: 57 CPU-min, 13.8 minutes wall (commit 948e8b6) |
| model_cdac (within model) | the six arrays with their bootstraps and topsw, 1.94 us | 46 / 50 / 49 CPU-s at tt / ss_cold / ff_hot (nominal; two mismatch samples at tt, 90) |
| staircase (rows staircase_inl, model_agreement) | the trim and 32 levels on transistors as before; the model's block benches beside them and its 32 levels after | about 35 minutes wall at tt while up to 25 other ngspice runs shared the eight cores (`signoff sim signoff/gelrange.toml staircase --corner tt`, commit 53bd113); CPU not measured |
| model_budget, model_old_mim (no row; `make model-budget`, `make model-old-mim`) | the model bench, then five more sines (budget) | about one model run each |
| ctrl_bench | 58 frames of the model in Icarus | ~1 CPU-s |
| iwave (no row; `make plots`) | two 5.4 us decks of the whole converter side by side | 705 CPU-s, 6.1 minutes wall at tt while the model's benches ran beside it (`signoff sim signoff/gelrange.toml iwave --corner tt`, commit 5eee674's circuits) |

The model in Icarus costs 6 to 13 ms a conversion (the controller's RTL ~2.3 ms of it; the more
the machine is shared, the more).

A tester process (ngspice in pipe mode) holds ~0.94 GB at tt and ~0.71 GB at ss_cold, most of it
the kit's model cards; it grew by ~60 MB a conversion until commit dea1c34 (notes, design failures).
signoff counts a command bench as one core whatever it starts, so `make test` runs the converter's
configuration with `-j 4`: at most four benches at once, about 16 ngspice in 23 GB.

CI's time, `.ci/run` on a clean clone, empty HOME, 8 cores. Commit b3230ae (convert and peak at
three corners, power, the flow; schematic): 58 minutes. Commit dea1c34 (every transistor row:
the trim, 3 samples, and the staircase, 3 corners, added, about 455 conversions in all;
schematic array): 73 minutes (4,369 s; the array's sign-off 7, the converter's rows 60, its two
faults 6), on the machine of that time. Commit 4540cf8 (the same rows on the extracted array),
on this machine with nothing else running: 57 minutes (3,397 s), rc 0, the time of the whole
`.ci/run`; within it signoff reports 170 s for the array's row weight_dnl (SIGNOFF PASS: DRC,
LVS, the row, its layout fault caught), 2,909 s for the converter's spec check (`-j 4`; SIGNOFF
OPEN with only the model's rows dnl, sndr, model_agreement and ctrl_bench open) and 310 s for
its two faults (both caught). Wall minutes of each bench in that run, from its files' times (four benches at
once, each with up to four ngspice): convert 8 at each corner; peak 16 / 18 / 17 (tt / ss_cold /
ff_hot); staircase 19 / 22 / 20; trim 13, 13 and 8 for its three samples; power 7; ctrl_flow 3.
It took less than commit dea1c34's 73 minutes on a dearer netlist; the two ran on different
machines and neither was repeated on the other's, so the difference is not broken down. The plan aims at 30 minutes:
at ~32 CPU-s a conversion, ~455 conversions take ~4 CPU-hours, about 30 minutes of eight cores
fully used before any loading, flush or fault, so CI cannot fit 30 minutes with every transistor
row in it; it is 27 minutes over.
Commit e660ff0 (the circuits, logic and benches of 4540cf8 again, with this text's pending list):
59 minutes (3,522 s), rc 0, every row's figure equal to 4540cf8's, the two configurations' verdicts
and faults as there; nothing else ran on the machine.
Commit 16f1044 (the model, its bench and rows, the planted fault of the model rows, the MIM
mismatch mended; the model's long records still one run each, which commit 9b66fe8 splits into
four side by side): `.ci/run` on a clean clone with an empty HOME was started at 08:54 while
other runs of this change shared the machine, and had not ended when the session had to stop, so
its time is not known. By 10:16 it had passed pytest (90 tests), the controller's testbenches
(RTL and gate level), the array's sign-off (SIGNOFF PASS, its spec 503 s), and in the converter's
sign-off it had run convert (1.059 / 0.781 / 1.914 LSB, margins 10 / 13 / 7 codes), peak (2.88 /
2.93 / 2.79) and the staircase at tt (1.258 LSB, model_diff_lsb 1): the figures of commit
4540cf8's CI. The rest (staircase at ss_cold and ff_hot, trim, power, the 15 model runs, the
controller's benches, the three planted faults) had not reported. The added work is about 15
model runs of ~330 CPU-s each in the converter's run and 15 more, one bench at a time, in the
planted fault of the dnl row.
In CI on commit 55bfdf5 (PRESET_MASK 360) the staircase at ff_hot printed 2.419 LSB, over its
limit; that run was stopped before its verdict and the change taken back (notes, design
failures).
The project's CI of commit 16f1044's change (with its docs) did not finish within CI's 7,200 s:
its converter's spec check had reported and its faults were running. Commit 96404ea cut the model
bench's cost (lean block decks for the offset and the range threshold, records in eight parts:
~167 CPU-s a run against ~265). `.ci/run` on a clean clone of commit 96404ea (empty HOME, 8
cores; a few block runs of a few minutes each shared the machine in its first 30 minutes, and the
model bench's 15 runs at -j 3 in its last 14): 150 minutes (9,027 s), exit status 2. The array's
sign-off took 8 minutes (SIGNOFF PASS, its spec 465 s); the converter's spec check 6,771 s and its
faults 1,767 s. Every transistor row gave the figures of CI on commit 4540cf8 (convert 1.059 /
0.781 / 1.914 LSB, peak 2.88 / 2.93 / 2.79, staircase 1.258 / 1.032 / 1.806 LSB with
model_diff_lsb 1 / 2 / 1, gain mismatch 0.041 / 0.048 / 0.048 LSB, power 37.6 uW), and the
controller's rows theirs; the model's rows dnl and sndr erred, as two of their fifteen runs
stopped in the model's trim (ss_cold and ff_hot sample 2; notes, design failures, mended in
commit 948e8b6); so the planted fault of the dnl row, which took the ss_cold DNL to 2.32 to 4.88
LSB in all five samples, could not count as caught (signoff counts a catch only on a row that
passes without the fault); the other two faults were caught. The benches took about 2.5 times
their wall time in CI on commit 4540cf8 (convert 21 against 8 minutes at tt, peak 38 against 16)
on the same circuits and benches with the same load pattern; the machines of the two runs are
not compared further. On this machine CI is over its 120 minutes (signoff/pending, sim_cost).
`.ci/run` on a clean clone of commit 948e8b6 (empty HOME, nothing else on the machine), started
at 15:05: pytest and the controller's tests passed, the array's sign-off gave SIGNOFF PASS (its
spec 745 s), and the converter's spec check passed 14 of 14 rows in 7,012 s, every transistor
figure as in the run of 96404ea and all 15 model runs with the figures of the datasheet. Its three
planted faults were running at 17:17, when the session had to stop, so its verdict and whole
time are not known; they would make it about 150 minutes.

The project's CI of that code (commit e78ce40) stopped at 7,200 s with its faults running. Commit
c2e49d2 (bench cdac on ngspice's own time steps with a save list: 39 against 200 CPU-s a run, the
same weights and DNL; the converter's sign-off at `-j 6`, two cores a fault; notes, design
failures, "CI over its 7,200 s"): `.ci/run` on a clean clone, empty HOME, nothing else on the
machine, rc 0 in 7,320 s (122 minutes): the array's sign-off SIGNOFF PASS (spec 94 s), the
converter's SIGNOFF PASS (spec 14 of 14 rows in 6,340 s, every figure as in the runs above;
faults 3 of 3 caught in 853 s: dnl 4.879 LSB at ss_cold with the driver fault). The power
bench started after every other run of the spec check
and ran ~14 minutes alone; `-j 7` since then starts it earlier (not run through `.ci/run`).
Measured bench by bench on that machine (CPU-s under /usr/bin/time, commit e78ce40): convert
1,851 at tt, peak 3,532 at tt, staircase 5,899 at tt, trim 2,758 a sample at ss_cold, model ~211
a sample: the spec check holds ~49,000 CPU-s, about 100 minutes of the eight cores.

signoff counts a command bench as one core whatever it starts. `make test` runs the converter's
configuration with `-j 7` (commit c2e49d2: `-j 6`; before it `-j 4`): each of the three planted
faults, which signoff runs side by side after the spec check, gets 7 // 3 = 2 cores (with `-j 4`,
one: the dnl row's fault ran its fifteen model runs one after another), and the power bench,
whose row comes after the fifteen model runs, starts while staircases and trims still run. At
`-j 6` 21 ngspice held ~15 GB of the 23 in CI.

Clean-clone CI of commit 1f49364 (design review R20: one register a range-comparator output; R21:
the couplings onto TOP kept in the reduction and bit 6's weight binary in the drawing; the wake-up
bench with the presets; `-j 7`): `.ci/run`, empty HOME, rc 0 in 6,952 s; pytest 115 passed; the
array's SIGNOFF PASS (spec 88 s, weight_dnl 0.083 to 0.198 LSB); the converter's SIGNOFF PASS,
spec 14 of 14 in 5,942 s, faults 3 of 3 in 892 s. Figures, tt / ss_cold / ff_hot: convert 0.816 /
0.781 / 1.972 LSB (margins 11 / 13 / 7 codes); peak ratio 2.4815 / 2.4716 / 2.5114 (RPS 159.6 /
157.4 / 153.6 uA, conventional 395.9 / 389.0 / 385.7); staircase 0.839 / 0.903 / 1.613 LSB;
gain mismatch 0.0413 LSB in each sample; DNL 0.217 / 0.224 / 0.210 LSB; SNDR at least 59.88 /
60.28 / 58.63 dB; power 37.94 uW; model_diff 1; controller 0 failures in 827 checks, 0 unknowns,
0 violations, +0.37 / +0.16 ns, 497 uW. Short block benches ran beside it, one at a time, during part of
the run.


Clean-clone CI of commit 296def6 (the bench clock without a pulse source's breakpoints, edges seen
20 ps after their crossings, and `.option bypass=1`; a later session's machine, faster than the
earlier ones): `.ci/run`, empty HOME, rc 2 in 3,327 s: the converter's spec 13 of 14 in 2,926 s,
staircase_inl 2.097 LSB at ff_hot over its 2 (tt 0.968, ss_cold 0.903); faults 3 of 3 in 345 s.
Bypass was taken out (notes, design failures, "CI over its 7,200 s again").

Clean-clone CI of commit 892a209 (that clock, no bypass; the same machine): `.ci/run`, empty HOME,
rc 0 in 3,784 s; pytest 115 passed; the array's SIGNOFF PASS (spec 36 s); the converter's SIGNOFF
PASS, spec 14 of 14 in 3,348 s, faults 3 of 3 in 383 s. Figures, tt / ss_cold / ff_hot: convert
0.974 / 0.781 / 1.632 LSB (margins 10 / 13 / 8 codes); peak ratio 2.4839 / 2.4750 / 2.5060 (RPS
159.2 / 157.2 / 153.7 uA, conventional 395.5 / 389.0 / 385.3); staircase 0.871 / 0.903 / 1.516
LSB (quantisation 0.645 / 0.613 / 0.935); gain mismatch 0.0413 LSB in each sample; DNL 0.217 /
0.224 / 0.210 LSB; SNDR at least 59.88 / 60.28 / 58.63 dB; power 37.95 uW; model_diff 1; the
controller's figures as before. Four probe decks of one ngspice each ran beside it. Its spec
check's timeline (run folders' times): convert 980 to 1,000 s, peak 2,005 to 2,094 s, staircases
2,105 to 2,150 s each (ss_cold and ff_hot from 980 s), trim samples ~1,100 s each, model runs
~100 s each, power 754 s from 2,595 s, alone for its last ~180 s.

Clean-clone CI of commit 126e36b (892a209's circuits and benches; comments, docs and pending
since): `.ci/run`, empty HOME, rc 0 in 3,826 s; both configurations SIGNOFF PASS, the converter's
spec 14 of 14 in 3,325 s, faults 3 of 3 in 444 s; every figure of report.json equal to commit
892a209's. Nothing else ran beside it.

Clean-clone CI of commit 061987d (892a209's circuits and benches; README and datasheet text
since): `.ci/run`, empty HOME, rc 0 in 6,280 s wall (45,313 CPU-s user); both configurations
SIGNOFF PASS, the converter's spec 14 of 14 in 5,360 s, faults 3 of 3 in 801 s; the worst
figures of report.json equal to commit 892a209's (convert 1.632, peak ratio 2.475, staircase
1.516 LSB, gain mismatch 0.0413, DNL 0.224, SNDR 58.63 dB, power 37.95 uW, model_agreement 1, setup
+0.37 / hold +0.16 ns, 497 uW). Nothing of this project ran beside it; why it took 1.7 times
commit 126e36b's 3,826 s was not looked into.
