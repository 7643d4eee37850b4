# Gelrange

A 10-bit, 1 MS/s fully differential SAR ADC hard macro in SKY130 for the baseband of a low-power
radio receiver, whose headline figure is the peak current that it draws from the baseband driver.
Range Pre-selection Sampling (RPS) keeps three CDACs, each preset to one third of the input range;
before each sample two small range comparators choose the CDAC whose preset lies nearest the
input, so the driver charges the sampling capacitor through about a sixth of the range instead of
a half. The specification asks for at least half the peak current of conventional sampling; the
converter draws about 40 % of it (ratio 2.48 at the peak bench's phases, CI on commit 892a209),
and more where a range boundary is crossed just after the range decision (ratio about 2.3, the
estimate in signoff/pending, r20_peak). Every CDAC converts the full range, so a wrong range
choice costs input current, never the code.

Inputs swing 0 to VREF (1.2 V) per side around VREF/2; one 1.62 to 1.98 V supply on two pins
(VDDA, VDDD), -40 to 125 C; a 32 MHz clock from the system, 32 cycles a conversion; two 5-bit
words trim the gains of CDAC1 and CDAC3 against CDAC2; the outputs are the code, READY and the
range flags SL1/SL2. The datasheet (docs/datasheet.md) has every row with its margin and run, the
pins, the timing, the model and the trim.

State: every block is a transistor circuit of the kit, and the whole converter runs in ngspice with
its synthesised controller. One block is drawn, the CDAC array (DRC and LVS clean), and every
converter row simulates its extraction in all six places; the other blocks are schematics with
estimated wire loads, not drawn. A real-number model of the whole converter runs the same
controller RTL and gives the DNL and SNDR rows. Every row of the specification is judged by
`signoff run` in CI; what is not met or not built yet is in signoff/pending, which CI prints.

## Block diagram

```
 VINP ─1k(driver)─┬──────────────┬───────────────┬─────────── rngcmp x2 ◄── ladder: R1 = VREF/3,
 VINN ─1k(driver)─┤              │               │               │          R2 = 2VREF/3, VCM tap
                  │ bootstrap x2 │ bootstrap x2  │ bootstrap x2  │          (res_high_po, MIM)
                  ▼              ▼               ▼               ▼              │ vcmbuf
            cdac_array x2   cdac_array x2   cdac_array x2    gelrange_ctrl      ▼ VCM = VREF/2
            CDAC1 (+VREF/3) CDAC2 (VCM)     CDAC3 (-VREF/3)   (SystemVerilog, sky130_fd_sc_hd
                  │ topsw        │ topsw         │ topsw       gates; in ngspice through d_cosim,
                  └──────────────┴───────┬───────┘             one ctldrv stage a control line)
                            CMPP/CMPN (precharged to VCM)       ▲ CLK RST_N RPS_EN SEL1 SEL2
                                         ▼                      │ TRIM1[4:0] TRIM3[4:0]
                                   sarcmp (StrongARM) ──────────┴──► CODE[9:0] READY SL1 SL2
```

Blocks, one SPICE subcircuit a file in cells/: `cdac_array` (one side of a split-capacitor CDAC:
1024 + 31 trim units of cap_mim_m3_1 1.5 x 1.5 um and their bottom-plate drivers; typed out by
cells/cdac_array.py), `bootstrap` (bootstrapped sampling switch, all thick oxide), `topsw` (top
plate to comparator and preset switches), `sarcmp` (StrongARM), `rngcmp` (two-pair StrongARM),
`ladder`, `vcmbuf` (the VCM buffer for the presets and the comparator's precharge), `ctldrv` (the
controller's output stage). The top level netlist/gelrange.sp is typed out by netlist/gelrange.py.
Pins, polarities and the cycle-by-cycle timing: docs/interface.md ("Gelrange: block interfaces
and controller timing").

## Views

| view | path | state |
|---|---|---|
| leaf cells, schematic | cells/*.sp (cdac_array.sp typed out by cells/cdac_array.py) | every block; the converter simulates these, except the array (extracted) |
| top level | netlist/gelrange.sp (typed out by netlist/gelrange.py) | schematic with estimated wire loads between blocks; not drawn |
| layout | layout/cdac_array.py (`make layout` writes build/layout/cdac_array.gds) | the CDAC array only: DRC (KLayout's kit deck, Magic) and netgen LVS clean in its own sign-off (signoff/cdac_array.toml); the other blocks and the top level are not drawn |
| extracted netlist | build/layout/cdac_array.spice (`make layout`: Magic's extraction, C only, reduced by layout/cdac_array_units.py: parallel MIM units merged, couplings under 1 fF away from TOP taken to ground, every coupling onto TOP as extracted) | simulated by every converter bench in all six places; equal to Magic's netlist in bench cdac's weights within 0.02 % |
| controller RTL | rtl/gelrange_ctrl.sv | `make -C rtl test`: testbench on RTL and gate level, one register a range-comparator output |
| controller gate level | build/rtl/gelrange_ctrl.gl.v (Yosys, sky130_fd_sc_hd) | simulated in every converter bench through d_cosim; through the stock flow (flow/, ORFS) to a routed block, not handed over as a macro |
| real-number model | model/gelrange_model.sv (the analog blocks as charge equations, the controller's RTL inside), tester/model.py (its bench) | rows dnl, sndr, model_agreement; the controller's self-checking bench runs around it |

## Key parameters

Tested ranges and results, tt / ss_cold / ff_hot where a run gives three. "Extracted": the drawn
array's extraction in the converter, the other blocks schematic; "model": the real-number model;
"schematic": a block's own bench. Runs: the datasheet names each.

| parameter | min | typ | max | unit | from |
|---|---|---|---|---|---|
| supply VDDA = VDDD | 1.62 | 1.8 | 1.98 | V | corners of the specification |
| temperature | -40 | 27 | 125 | C | corners |
| reference VREF | | 1.2 | | V | |
| input, each side | 0 | VREF/2 | VREF | V | differential range +/-VREF |
| conversion rate (CLK / 32) | | 1 | | MS/s | |
| resolution | | 10 | | bit | |
| peak input current, RPS, full-scale sine near Nyquist, 1 kOhm a side | 153.7 | 159.2 | 159.2 | uA | peak, extracted |
| the same, conventional sampling | 385 | 395 | 395 | uA | peak, extracted |
| peak ratio, conventional / RPS | 2.475 | 2.484 | 2.506 | | peak, extracted (limit >= 2.0) |
| analog power (VDDA and VREF), 1.8 V, 27 C | | 37.9 | | uW | power, extracted (limit 50) |
| controller power, 32 MHz | | 497 | | uW | the flow's power report, default activity |
| DNL, largest after trim, 5 mismatch samples a corner | 0.210 | 0.217 | 0.224 | LSB | model (limit 0.9); the model takes each DAC step as settled (signoff/pending, model_dac_settling), so at ss_cold, where bit 4 has not settled at the next decision, the converter's DNL is higher than this figure |
| SNDR, 467 kHz, -0.5 dBFS, the lowest of 5 samples a corner | 58.63 | 59.88 | 60.28 | dB | model (limit 54, stretch 57) |
| INL, 32 DC levels after trim, endpoint line | 0.871 | 0.871 | 1.516 | LSB | staircase, extracted (limit 2) |
| gain mismatch between CDACs after trim, ss_cold, 3 samples | | 0.041 | | LSB | trim, extracted (limit 0.5) |
| wake-up, supply ramp to right codes, flags and presets | 14.2 | 15.2 | 18.2 | us | wakeup, extracted, commits cd27a76 / 8dd50d3 (ff_hot / tt / ss_cold; 18.2 at x_ff_hot_rc_high) |
| CDAC array area (one of six) | | 31,381 | | um2 | layout |

## Results

The specification's rows as CI judges them (`signoff run signoff/gelrange.toml`, and the array's
own configuration). The figures are from the runs the datasheet names for each row; "a / b / c" is
tt / ss_cold / ff_hot; "CI on commit X" is `.ci/run` on a clean clone of X (this machine, empty
HOME). Commit 892a209 holds design review R20 and R21's changes (one register a range-comparator
output, the couplings onto TOP kept in the reduction, bit 6's weight binary in the drawing) and
the bench clock whose edges reach the logic at most 20 ps after their crossings (notes, design
failures, "CI over its 7,200 s again"); the model's rows and the controller's do not simulate that
clock.

| row | limit | figure | source |
|---|---|---|---|
| function_tt, function: largest code error, DC levels from power-up | <= 3 LSB | 0.974 / 0.781 / 1.632 LSB | convert, extracted, CI on commit 892a209 |
| peak_ratio (stretch peak_ratio_stretch) | >= 2.0 (2.4) | 2.484 / 2.475 / 2.506, stretch met at the bench's phases, failing (about 2.3) where a range boundary is crossed just after the range decision (signoff/pending, r20_peak) | peak, extracted, CI on commit 892a209 |
| analog_power, 1.8 V, 27 C | <= 50 uW | 37.95 uW | power, extracted, CI on commit 892a209 |
| staircase_inl, 32 levels after trim | <= 2 LSB | 0.871 / 0.903 / 1.516 LSB (quantisation 0.645 / 0.613 / 0.935 of it: tester.staircase_floor on that run's codes) | staircase, extracted, CI on commit 892a209 |
| gain_mismatch, ss_cold, 3 samples | <= 0.5 LSB | 0.041 / 0.041 / 0.041 LSB | trim, extracted, CI on commit 892a209 |
| weight_dnl (signoff/cdac_array.toml), the array alone, 5 samples a corner | <= 0.9 LSB | 0.083 to 0.198 LSB | cdac, Magic's extraction, CI on commit 892a209 |
| dnl, 5 samples a corner | <= 0.9 LSB | 0.217 / 0.224 / 0.210 LSB | model, CI on commit 892a209 |
| sndr (stretch sndr_stretch), 5 samples a corner | >= 54 dB (57) | 59.88 / 60.28 / 58.63 dB, stretch met | model, CI on commit 892a209 |
| model_agreement, tt | <= 1 LSB | 1 LSB | staircase, extracted and model, CI on commit 892a209 |
| ctrl_bench | 0 failures | 0 in 827 checks | model and the controller's RTL |
| ctrl_reset | 0 unknowns | 0 | gate level, Icarus |
| ctrl_route / ctrl_setup / ctrl_hold | 0 / >= 0 / >= 0 ns | 0 / +0.37 / +0.16 ns | the stock flow, slow and fast, 5 % derate, CI on commit 892a209 |
| ctrl_power (no limit) | - | 497 uW (535 with a VCD's activity on the controller before R20) | the flow, CI on commit 892a209 |

Planted faults (docs/review.md, "Planted faults"): a topsw gate wired to the wrong phase (caught
by function_tt), the array's PMOS drivers sized with the NMOS's factor (dnl), the code not reset
(ctrl_reset), a via on the wrong track in the array's drawing (LVS).

![transfer and DNL](docs/plot_transfer.png)

## Testbenches

Each is a bench of signoff/gelrange.toml (`signoff sim signoff/gelrange.toml BENCH --corner C`);
CPU is ngspice's and Icarus's, measured with /usr/bin/time where a figure is given.

| bench | what it does | rows | CPU a corner (measured on) |
|---|---|---|---|
| convert | DC levels through the whole converter, three parts side by side (from power-up, RPS, conventional) | function_tt, function | 1,851 CPU-s at tt (commit e78ce40, 6 to 18 ngspice sharing the eight cores) |
| peak | the input current of a continuous near-Nyquist sine, the boundary choices and conventional sampling, three parts | peak_ratio | 3,532 CPU-s at tt (commit e78ce40, the same) |
| power | ten RPS conversions at 1.8 V, 27 C | analog_power | ~15 CPU-min on the schematic array (loaded machine) |
| trim | the production trim on transistors, one process a CDAC | gain_mismatch | 2,758 CPU-s a mismatch sample at ss_cold (commit e78ce40, two samples side by side) |
| staircase | the trim, then 32 levels in four processes, then the model on the same levels | staircase_inl, model_agreement | 5,899 CPU-s at tt (commit e78ce40) |
| model | five block benches (model_cdac, model_sarcmp, sarcmp_noise, model_rngcmp, bootstrap), the trim on the model, a 10,240-conversion ramp and a 4,096-conversion sine in Icarus | dnl, sndr | ~167 CPU-s a sample, two samples side by side (commit 96404ea, tt), so ~14 CPU-min a corner's five |
| ctrl_bench, ctrl_reset | the controller in Icarus: around the model (58 frames), and at gate level through reset | ctrl_bench, ctrl_reset | ~1 CPU-s each |
| ctrl_flow | the stock flow on the controller (ORFS, sky130hd) | ctrl_route, ctrl_setup, ctrl_hold, ctrl_power | ~4 CPU-min |
| cdac (signoff/cdac_array.toml) | the array alone: node, bit and trim-unit weights, DNL from them, MSB settling | weight_dnl | ~39 CPU-s a run on Magic's netlist, 94 s wall for its 15 runs in CI (commit c2e49d2; 200 CPU-s a run before it) |
| cdac_sample, cdac_ctldrv | the array with its sampling and top-plate switches: node, unit on the array, predicted code gain and margin at trim words 0, 16 and 31; the MSB halves' settling with ctldrv driving two arrays | no row (cdac_sample in `make blocks`; cdac_ctldrv by `signoff sim signoff/gelrange.toml cdac_ctldrv --corner C`; design review R22 and the review's smaller items) | cdac_sample 208 CPU-s at tt (code gain 0.9961 / 0.9800 / 0.9650 at words 0 / 16 / 31); cdac_ctldrv 37 CPU-s at ss_cold (MSB settling 19.93 ns); /usr/bin/time, commit 2a4c396's circuits, nothing else running |
| iwave, wakeup, refresh_lo/mid/hi, model_budget, model_old_mim, the blocks' benches | plots, wake-up, input current after a flush, the SNDR budget, the older MIM figure, each block alone | no row (`make plots`, `make wakeup`, `make refresh`, `make model-budget`, `make model-old-mim`, `make blocks`) | iwave 705 CPU-s; wakeup ~37 CPU-min a corner on the extracted array (24 frames; ss_cold, ff_hot and the crossing side by side, commit 8dd50d3) |

The CPU figures above were measured on the earlier sessions' machines. A whole-converter
conversion cost 60 to 80 CPU-s there (~32 on commit 4540cf8's) and costs ~22 to 28 on this
session's (a 2.4 us deck at tt, pulse clock; 12 % less with the clock of commit 892a209), against
design review R17's aim of 20 (signoff/pending, sim_cost). On this machine, with the clock of
commit 892a209 and other runs beside them (`signoff sim signoff/gelrange.toml convert` and
`staircase --corner ff_hot` under /usr/bin/time): convert 874 CPU-s, staircase 2,777 CPU-s. The history of these costs is in notes/history.md.

## Layout

![layout of the CDAC array](docs/cdac_array_layout.png)

The CDAC array, one of six: 1,223 MIM units of 1.5 x 1.5 um in a common-centroid field with their
bottom-plate drivers, 31,381 um2 (layout/cdac_array.py).

## Set-up

Needs `signoff`, the project's sign-off tool, on the PATH (with ngspice 45, Icarus, Yosys,
OpenROAD with ORFS in $FLOW_HOME, Magic, netgen, KLayout and SKY130 in $PDK_ROOT), and pytest,
gdstk, numpy and matplotlib from PyPI (`.ci/run` installs them). Only a last line of `SIGNOFF
PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

    make          # the controller, then one typical conversion run (bench convert at tt)
    make test     # what CI runs: pytest, the controller's tests, the array's layout, `signoff run`
                  # on each configuration in signoff/, then signoff/pending

One row's bench alone: `make trim`, `make staircase CORNER=C`, `make model CORNER=C`. Other
targets: `make blocks CORNER=C` (every leaf cell's bench), `make crossings` (the blocks at six
crossings of process, supply, temperature and passives), `make wakeup`, `make refresh`, `make
model-budget`, `make model-old-mim`, `make plots`, `make ctrl-power-vcd`, `make layout`, `make
netlists`. The Makefile's head says what each does.

## CI

`.ci/run` installs what it uses, builds from source and runs `make test` (empty HOME, 8 cores);
`make test` runs the converter's configuration with `-j 7`, so that its three planted faults get
two cores each and the power bench starts while other benches run. The last clean-clone run, of
commit 892a209 on this session's machine (`-j 7`, empty HOME), took 3,784 s, rc 0: pytest 115
passed; the array's configuration SIGNOFF PASS (spec 36 s); the converter's SIGNOFF PASS, spec 14
of 14 rows in 3,348 s, faults 3 of 3 caught in 383 s. Four short probe decks of one ngspice each
(notes, design failures, R24) ran beside it. This machine is faster than the earlier sessions':
`.ci/run` of commit 1f49364 took 6,952 s on one of them (spec 5,942 s), and CI's own run of commit
9216275 passed in 6,781 s, while its run of commit 6030561 stopped at 7,200 s during the faults.
The bench clock of commit 892a209 (no pulse source's breakpoints) takes 12 % of a converter
deck's CPU away: a 2.4 us copy of the power deck at tt took 75.4 CPU-s and 11,966 Newton
iterations against 85.7 and 13,596 with the pulse clock, side by side under CI's load here; the
same deck took 58.5 to 72.6 CPU-s alone on the pulse clock, ~22 to 28 CPU-s a conversion on this
machine (section Testbenches). `.ci/run` of commit 126e36b (comments and docs since) passed again in
3,826 s with every figure the same. Earlier runs: notes/history.md.

## Open

signoff/pending lists each open item with its best figure; the main ones: the range threshold
moves with the input's common mode (R19), the step between CDACs at a range boundary (R24, R25),
the staircase's aim of 1.4 LSB at ff_hot (R21: 1.516), the over-range margin for every trim word
(R22), the peak ratio's fall from 2.8 to 2.5 with one register a range-comparator output (R20),
the simulation cost (R17).

## Repository

cells/ leaf SPICE; netlist/ top level; layout/ the array's layout and reduction scripts; rtl/
controller and synthesis; model/ the real-number model, its harness and the controller's
self-checking bench; benches/ decks; tester/ the production trim, the measurements and the command
benches, with tests; flow/ the controller through ORFS; signoff/ the sign-off configurations, the
locked limits and the pending list; records/ the crossings' configuration (not in CI); tests/ the
controller's testbenches, the netlist check and the planted faults; docs/ interface, datasheet,
review table, the second design review, plots and their script; notes/ design failures
(failures.md) and the history of runs and costs (history.md).
