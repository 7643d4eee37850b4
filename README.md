# Gelrange

Gelrange is a 10-bit, 1 MS/s fully differential SAR ADC hard macro in SKY130 for the baseband of a
low-power radio receiver. Its headline figure is the peak current that it draws from the baseband
driver: Range Pre-selection Sampling (RPS) keeps three CDACs, each preset to one third of the input
range, and two small range comparators choose per sample the one whose preset lies nearest the
input, so the driver charges the sampling capacitor through about a sixth of the range instead of
a half. The specification asks for at least half the peak current of conventional sampling. Every
CDAC converts the full range, so a wrong range choice costs input current, never the code. Inputs
swing 0 to VREF (1.2 V) per side, the supply is 1.62 to 1.98 V, -40 to 125 C; the clock (32 MHz)
comes from the system; two 5-bit words trim the CDACs' gains; the outputs are the code, READY and
the range flags SL1/SL2.

This is the first cut: every block is a transistor circuit of the kit and the whole converter runs
in ngspice with its synthesised controller, at schematic level with estimated wire loads. Nothing
is drawn yet and the real-number model does not exist yet; signoff/pending lists everything open.

## Block diagram

```
 VINP ─1k(driver)─┬──────────────┬───────────────┬─────────── rngcmp x2 ◄── ladder: R1 = VREF/3,
 VINN ─1k(driver)─┤              │               │               │          VCM = VREF/2, R2 = 2VREF/3
                  │ bootstrap x2 │ bootstrap x2  │ bootstrap x2  │          (res_high_po, MIM taps)
                  ▼              ▼               ▼               ▼
            cdac_array x2   cdac_array x2   cdac_array x2    gelrange_ctrl (SystemVerilog,
            CDAC1 (+VREF/3) CDAC2 (VCM)     CDAC3 (-VREF/3)   sky130_fd_sc_hd gates; in ngspice
                  │ topsw        │ topsw         │ topsw       through d_cosim and kit buffers)
                  └──────────────┴───────┬───────┘              ▲ CLK RST_N RPS_EN SEL1 SEL2
                            CMPP/CMPN (precharged to VCM)       │ TRIM1[4:0] TRIM3[4:0]
                                         ▼                      │
                                   sarcmp (StrongARM) ──────────┴──► CODE[9:0] READY SL1 SL2
```

Blocks, one SPICE subcircuit a file in cells/: `cdac_array` (one side of a split-capacitor CDAC:
1024 + 31 trim units of cap_mim_m3_1 1.5 x 1.5 um and their bottom-plate drivers; typed out by
cells/cdac_array.py), `bootstrap` (bootstrapped sampling switch, all thick oxide), `topsw` (top
plate to comparator and preset switches, at each CDAC), `sarcmp` (StrongARM, nfet_01v8_lvt pair),
`rngcmp` (two-pair StrongARM), `ladder`. The top level netlist/gelrange.sp is typed out by
netlist/gelrange.py. Pins, polarities and the controller's cycle-by-cycle timing: docs/interface.md
("Gelrange: block interfaces and controller timing").

## Results

Every figure is a schematic run (transistors with estimated wire loads, kit models through
`signoff`); "model" and "extracted" figures do not exist yet. Runs are named by the command and the
commit of the design they simulated.

| row (specification) | limit | figure | run |
|---|---|---|---|
| function_tt: largest code error, DC levels from power-up, tt | <= 3 LSB | 0.71 LSB | `make test` in CI (`signoff run signoff/gelrange.toml`), commit 128dfc5 |
| function: the same at every corner | <= 3 LSB | 0.71 / 0.50 / 1.78 LSB (tt / ss_cold / ff_hot) | `make test` in CI (`signoff run signoff/gelrange.toml`), commit 128dfc5 |
| peak_ratio: peak input current, conventional / RPS | >= 2.0 (stretch 2.4) | 2.86 / 2.97 / 2.65 (tt / ss_cold / ff_hot), stretch met too: conventional 389 / 379 / 379 uA, RPS 136 / 128 / 143 uA (the larger of the RPS part, 16 conversions of a continuous sine, and the boundary part, 4 choices 5 mV before a crossing), references settled, nothing of the bench's own in the window | `signoff sim signoff/gelrange.toml peak --corner C` for each corner, commit 11c5f49 |
| analog_power: VDDA and VREF at 1.8 V, 27 C, 1 MS/s | <= 50 uW | 15.2 uW (VDDA 4.5, VREF 10.6; VDDD 1.6 apart), references settled | `signoff sim signoff/gelrange.toml power --corner tt`, commit 11c5f49 |
| gain_mismatch: after trim, ss_cold, 3 mismatch samples | <= 0.5 LSB | 0.049 / - / 0.041 LSB for samples 1 / 2 / 3 (sample 2's run was killed for memory; notes, design failures); untrimmed 0.08 / - / 0.04 LSB, so the words stay 16. The same bench on the tree just before the reset change (references settled): 0.029 to 0.049 LSB over all three samples | `signoff sim records/long.toml trim -j 1 --corner ss_cold --samples 3`, commit 11c5f49; not in CI, so pending |
| staircase_inl: 32 levels after trim | <= 2 LSB | 0.71 / 0.87 LSB at tt / ss_cold (nominal devices, references settled); ff_hot: the run was killed for memory (notes, design failures), the first cut's 1.32 LSB (cells of commit cf5f518) stands | `signoff sim records/long.toml staircase --corner C`, commit 11c5f49; not in CI, so pending |
| dnl, sndr, model_agreement (model) | 0.9 LSB, 54 dB, 1 LSB | no model yet | pending |
| ctrl_reset: unknown outputs after reset, Icarus, gate level | 0 | 0 | `signoff sim signoff/gelrange.toml ctrl_flow ctrl_reset`, the controller of commit 11c5f49 |
| ctrl_route / ctrl_setup / ctrl_hold: stock flow, slow and fast, 5 % derate | 0 / >= 0 / >= 0 ns | 0 / +0.27 / +0.09 ns | same run |
| ctrl_power (reported, no limit) | - | 531 uW (the larger corner; OpenSTA's default activity, mostly the 32 MHz clock into the flops) | same run |
| ctrl_bench (self-checking bench around the model) | 0 failures | no model yet | pending |

The benches of steady-state figures (peak, power, and the tester's trim and staircase decks) start
from settled references: the supplies and VREF are up in the initial operating point, so the
ladder's taps start at their DC values (benches/fixture.sp; design review R12). convert still
starts from a supply ramp. The controller holds every top plate at VCM in reset and through the
first flush (since commit 11c5f49), so a long reset leaves nothing floating that the flush would
pull VCM down with; at ff_hot the floating plates had cost the first frames after reset 277 uA
(notes, design failures). The function and code-margin figures below and in the table are from
commit 128dfc5, before both changes; the CI run of this change reruns them.

Code margin at Vd = +/-VREF (design review R3): 17 / 18 / 15 codes (tt / ss_cold / ff_hot), the
same CI run; every range flag of the levels 35 mV either side of both boundaries was right and the
level Vd = 0 converted to 511 / 512 / 511.

Block figures (schematic, each block's own bench, tt / ss_cold / ff_hot), from the cell headers:
bootstrap Ron <= 339 / 425 / 349 ohm, turn-on 1.25 / 1.99 / 1.03 ns; cdac_array node 1063 Cu
with its switches, MSB half settled to 0.1 % in 15.1 ns at ss_cold, one trim unit -0.54 LSB at full
scale; sarcmp decides 0.6 mV in 2.1 / 3.9 / 1.5 ns, noise estimate 0.35 / 0.25 / 0.50 mV rms (from
.noise, an estimate: ngspice has no periodic noise analysis and its transients are silent);
rngcmp decides 20 mV beyond threshold in 5.2 / 7.2 / 4.7 ns; ladder draws 1.66 uA at tt.

## Set-up

Needs `signoff`, the project's sign-off tool, on the PATH (with ngspice 45, Icarus, Yosys, OpenROAD
with ORFS in $FLOW_HOME, and SKY130 in $PDK_ROOT). Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

    make          # builds the controller, then simulates one typical conversion run (the convert
                  # bench at tt, about 30 CPU-minutes) and prints its codes
    make test     # what CI runs: pytest, the controller's testbench, `signoff run` whole on each
                  # configuration in signoff/, then signoff/pending

`make trim` and `make staircase` run the two benches that do not fit CI's budget
(records/long.toml); `make netlists` types the generated netlists out again.

## Simulation cost

Measured on commit 11c5f49 with /usr/bin/time around `signoff sim` (user CPU of ngspice and its
children, one thread a run), while 12 or 13 ngspice runs shared the eight cores: the power bench
(11.4 us simulated, 10 conversions and a flush at tt) took 684 CPU-s, about 60 CPU-s a conversion;
the peak bench 2,657 / 2,497 / 2,579 CPU-s at tt / ss_cold / ff_hot. Those two rows of the table
below are from these runs; the others are the first cut's, described next.

One conversion of the whole converter at tt costs about 80 CPU-seconds (ngspice, one thread,
KLU): a run of a flush and four conversions took 391 CPU-s and one of the flush alone 71 CPU-s
(build/cpu, plain ngspice on the committed cells at tt, measured while other runs shared the
machine). Loading the kit's models and expanding the ~1,400 transistors takes about 35 s of
each run. Per bench and corner, CPU-minutes: convert and power from that rate; peak, trim and
staircase from the wall time of each process in the first cut's runs (commit 128dfc5 and
before); wall times in brackets, with up to twelve runs sharing eight cores:

| bench | conversions + flushes | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| convert | 18 + 4 | ~31 (38 wall) | ~31 (38 wall) | ~31 (38 wall) |
| peak (three parts side by side) | 16 + 1, 17 + 2 and 4 + 1 | 44 (26 wall) | 42 (25 wall) | 43 (25 wall) |
| power | 10 + 1 | 11.4 (16 wall) | - | - |
| trim (records/long.toml) | 46 + 3 a sample, three processes | - | 170 for three samples, one at a time (85 wall) | - |
| staircase (records/long.toml) | 46 + 32 and 3 + 4, three then four processes | 125 (53 wall) | 117 (51 wall) | - (killed for memory; first cut ~105) |
| ctrl_flow | - | 4 (2.5 wall on 8 cores) | - | - |
| ctrl_reset | - | < 0.1 | - | - |

CI took 63 minutes on 8 cores: `.ci/run` on a clean clone of commit 128dfc5 with an empty HOME,
2026-12-25, with up to three other ngspice runs sharing the machine. Of that, signoff's rows took
37 minutes (convert 33 to 34 minutes wall a corner, eleven processes on eight cores) and the two
faults 24 (the circuit fault reruns convert at tt). That is over the 30 minutes the plan aims at;
the trim and staircase benches would add about 5 CPU-hours and are kept out of CI, their rows
pending.

## Repository

cells/ leaf SPICE; netlist/ top level; rtl/ controller, synthesis, reset test; benches/ decks;
tester/ the production-trim procedure, the measurements and the command benches, with tests;
flow/ the controller through ORFS; signoff/ the sign-off configuration, the locked limits and the
pending list; records/ the long benches; tests/ the controller's testbenches and the planted
faults; docs/ interface, review table, datasheet; doc/ the second design review; notes/ design
failures.
