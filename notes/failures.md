# Design failures and their fixes

One entry a failure: what was seen, its cause, the fix. Figures are schematic runs.

## cdac_array, topsw: transmission gates open in mid-rail at ss_cold
- Seen: a regular-threshold gate (4/0.15 + 4/0.15) measured 361 kOhm at 0.9 V, ss 1.62 V -40 C
  (device characterisation deck, ss_cold); top plates and VCM lie in that band.
- Cause: at 1.62 V and -40 C the NMOS stops conducting above ~0.8 V and the PMOS below ~1.05 V.
- Fix: gates on TOP and VCM use nfet_01v8_lvt and pfet_01v8_lvt (6.4 kOhm worst for 2/4 um).
  The low-threshold PMOS leaks 0.45 uA/um at Vgs = 0, ff 125 C, so it is only used where its gate
  sits at VDDA above a source of at most VREF (Vsg <= -0.42 V).

## bootstrap: delay inverter kicked its own output to 2.7 V
- Seen: oxide_max_thin_v = 2.74 V at tt (bench bootstrap).
- Cause: a long-channel (L = 2 and 4 um) delay inverter; its large gate capacitance coupled the TRK
  edge into the weakly held output, which overshot VDDA by 0.9 V and undershot VSS by 0.85 V.
- Fix: short-channel devices driving a MOS capacitor (w = l = 3 um) on the delay node.

## bootstrap: held sample pulled towards VSS at turn-off (ff_hot, VIN 1.2 V)
- Seen: pedestal changed by 84 mV between VIN 0 and 1.2 V at ff_hot (bench bootstrap).
- Cause: with a slow gate pull-down, M2 grounded the boost capacitor's bottom plate Y while the gate
  was still high, so MY still connected VOUT to Y and so to VSS.
- Fix: trkd falls 3 to 10 ns after TRK (slow PMOS in the delay inverter), long after the gate has
  fallen; it still rises ~0.4 ns after TRK, so turn-on stays fast. Pedestal change now <= 2.4 mV.

## bootstrap: turn-on 5.0 ns at ss_cold
- Seen: turn_on_ns = 5.03 at ss_cold (limit 3).
- Cause: a 4 um thick-oxide PMOS from the boost capacitor to the gate, and a 0.46 pF boost
  capacitor that sagged 0.4 V while charging the gate.
- Fix: MG 10 um, MY 4 um, boost capacitor 0.9 pF, faster rising edge of the delay: 2.54 ns.

## cdac bench: bit 3 and bit 2 steps off by 0.4 unit
- Seen: step_b3_mv 4.99 and step_b2_mv 1.91 against 4.54 and 2.27 (bench cdac, tt).
- Cause: the sampling arrays of the same bench shared VREF through its 10 ohm; their NS edge at
  210 ns moved VREF by 3.4 mV, which recovered with the tracking time constant.
- Fix: the bench gives the sampling arrays a VREF and VCM branch of their own; steps now within
  0.02 unit.

## sarcmp: no decision at ss_cold with a PMOS input pair
A pfet_01v8 StrongARM left both outputs low 31 ns after CLK for 0.6 mV at ss, 1.62 V, -40 C.
Cause: the plain pfet_01v8 has |Vt| near 1.1 V there, so a 0.6 V common mode gives 34 nA in an
8/1.5 device; the pfet_01v8_lvt would conduct but needs ~40 um2 a device for a 2.4 mV pair sigma
(10.9 mV um), and its channel charge alone costs ~1 pJ a decision. Fix: NMOS StrongARM with a
nfet_01v8_lvt pair (4.5 uA at 0.6 V for 4/1 at ss_cold, 5.46 mV um), reset high, output inverters.

## sarcmp: noise estimate 645 uV rms at ff_hot
With an 8/2 pair the .noise estimate was 645 uV at ff_hot (limit 0.6 mV). Cause: the estimate goes
as 1/((gm/I) C_D dV); a small drain capacitance shortens the integration. Fix: 12/2 pair (more drain
capacitance, lower current density): 501 uV at ff_hot, 1.0 mV offset sigma, energy up ~30 %.

## rngcmp: threshold spread 7.3 mV sigma
Ten mismatch samples at tt gave a threshold sigma of 7.3 mV (one at +18 mV). Cause: minimum-size
latch devices (13 and 23 mV sigma) against a pre-gain of only a few near the threshold, where the
0.4 V-gated devices are nearly off. Fix: latch devices 0.84/0.5: sigma 4.0 mV.

## rngcmp: wrong sign with both inputs at 1.2 V (open)
At INP = INN = 1.2 V (Vd = 0, a 1.2 V common mode) OUTP wins at every corner. Cause: the two
1.2 V-gated devices carry the whole tail current, the source node stays near 0.3 to 0.6 V, the
reference pair is nearly off, and the channel charge that the input devices draw partly from
DP/DN when the source node falls (it lifts DP/DN 0.8 V above VDDA) decides instead of the
nA-level difference current. Correct at 0.6 V common mode over Vd = -1.2..+1.2 V and at (0, 0).
Not fixed: a stronger tail raises the kickback; larger drain nodes raise the energy. The
switched-capacitor front end tried below decided (1.2, 1.2) right, but it is not in the product.

## ctrl_flow: range-comparator inputs missed setup by 1.1 ns at the slow corner
- Seen: setup_slack_ns = -1.12 (r1p, r1n, r3p, r3n into the falling-edge choice, trk and ns
  registers), 18 endpoints, first flow run.
- Cause: the SDC gave rngcmp the plan's 10 ns: rclk out 3 ns + two kit buffers 1 ns + 10 ns =
  14 ns after rise c0, which left 0.75 ns of the half period (after the duty-cycle error) for a
  2.2 ns path from pin to register plus 0.47 ns setup at ss -40 C 1.60 V.
- Fix: the range inputs arrive 12.5 ns after rise c0: rngcmp's decision budget is 8.5 ns at
  ss_cold and 20 mV overdrive, and the controller keeps 2.25 ns (slack 0.18 ns after routing).

## ctrl_flow: outputs launched on the rising edge were not checked against the falling edge
- Seen: rclk's worst check was against the next rising edge (17 ns slack), not the falling one.
- Cause: in the SDC, `set_output_delay -min` without -add_delay replaced the `-clock_fall -max`
  line written before it.
- Fix: -add_delay on every output-delay line after the first.

## ctrl_flow: pre settled 3.05 ns after its edge, over a 3 ns output budget
- Seen: setup_slack_ns = -0.05 at the slow corner, output pre, once rise-launched outputs were
  checked against the falling edge.
- Cause: 1.03 ns of clock tree and a 1.38 ns clk-to-Q of the set flop (dfstp_1) at ss -40 C
  1.60 V, before the XOR and the pin buffer; the flow's repair keeps cell footprints.
- Fix: outputs settle within 3.5 ns of their edge (the analog side keeps 11.2 ns of each half
  period); rclk, one plain register that starts the range comparators, keeps 3 ns.

## bootstrap: 2.09 V across a 1.8 V gate at turn-on (ff_hot)
- Seen: oxide_max_thin_v = 2.09 V at ff_hot for ~0.2 ns (limit 1.98 V, design review R7); and the
  boost capacitor's bottom plate Y at -0.55 V at every turn-on (a forward-biased junction).
- Cause: the 1.8 V control inverters took TRK straight from the kit buffer and switched faster
  than its edge, so the Miller kick drove their outputs past the rails; the kit buf_2 itself lifts
  TRK 10 to 25 mV above VDDD at ff_hot with a light load, so no 1.8 V gate on TRK can meet 1.98 V.
  Y floated from the TRK edge on, and MG's channel and the gate drew their charge from X, which
  carried Y down with it until MY conducted.
- Fix: all control devices thick oxide; one stage (trkb) drives MG and MD; Y is held on VSS by
  M2 (8/0.5) until the gate itself, through s2 = NOR(G, u), releases it near MY's threshold; MG
  3/0.5 and MD 0.6/0.5 slow the gate edges. Largest oxide voltage 3.20 V on 5 V devices, Y >=
  -0.17 V, VIN draw at turn-on 22.5 uA at ff_hot (was 31.5), turn-on 1.99 ns at ss_cold.

## Whole converter: 200 CPU-seconds a microsecond
- Seen: the first top level with stand-in arrays took 110 CPU-s of transient for 1 us plus 80 s of
  subcircuit expansion (ngspice `rusage`, tt), with 1,950 transistors and 3,000 time points a us.
- Cause: two kit buffers (a buf_2 and an inv_2) for every bottom-plate control of every array, so
  half the transistors were interface buffers; a maximum step of 0.5 ns (0.1 ns by default with a
  0.1 ns print step); the default sparse solver.
- Fix: the array's half A driver takes its control directly (ports L/R: one buf_1 a controller
  output drives one input of each array of its CDAC), maximum step 5 ns, KLU: about 80 CPU-s a
  conversion with ~1,400 transistors.

## peak deck: ngspice did not know pi in .param
- Seen: "Expression err: 2*pi*fin*..." and a fatal error before the transient (bench peak, tt).
- Cause: numparam expressions have no constant pi.
- Fix: `.param pi_={4*atan(1)}`.

## tester: the converter's deck not found
- Seen: "no circuit loaded" from ngspice in pipe mode (tester smoke run).
- Cause: the deck's path was relative while ngspice ran in the deck's own folder.
- Fix: absolute paths, and any ngspice line with "error" or "no circuit" now fails the converter.

## peak bench, RPS part: ten times the CPU from one B source
- Seen: the RPS part of the peak bench ran over 2 CPU-hours at tt and had not finished (the
  conventional part, 18 frames: 22 CPU-minutes); stepping the deck in ngspice's pipe mode, the first
  0.5 us took 242 s against 22 s for the same deck with a plain sine (`rusage`, tt).
- Cause: the sine's phase offset for the boundary frames was read from a PWL node inside the
  sine (`sin(... + v(ph))`); ngspice's time steps and iterations grew tenfold from t = 0, before the
  offset moved at all. Why that one dependency costs so much was not found.
- Fix: the offset is a function of time inside the B source (four uramp steps of 2 ns); the sine
  matches the PWL form within 0.33 mV (a stand-alone deck of both sources). While writing it a
  brace expression after a minus sign (`time-{tc10+18u}`) read as `time-tc10+18u`; every brace in
  the B source now stands in parentheses.

## peak bench: RPS peak above the conventional one
- Seen: RPS peak 761 / 765 / 759 uA against the conventional 500 / 456 / 493 uA at tt / ss_cold /
  ff_hot, ratio 0.60 to 0.66 against the specification's 2.0 (`signoff sim signoff/gelrange.toml
  peak --corner tt,ss_cold,ff_hot`, commit 128dfc5; the same in CI's `signoff run`);
  preset_err_mv 167 to 170 mV.
- Cause (1), the bench's own current: the 761 uA was drawn at cycle 10.00 of frame 18, where the
  RPS deck stepped the sine's phase in 2 ns for the boundary frames (VINP's source from 0.88 to
  0.12 V), charging the pin's own capacitance through 1 kohm while no CDAC sampled (design review
  R13). The deck also changed the trim words at that frame (R15).
- Cause (2), the references' start-up, not a sag at the flush as first written here: every
  whole-converter bench started from a 50 ns supply ramp, and the ladder's taps (22 pF on
  ~183 kohm, tau ~4 us) were still rising through the peak window (design review R12). The 169 mV
  "after the flush" was VCM on its way up from 0.
- Fix: the peak bench has three parts side by side (tester/peak.py): conventional (peak_cs.sp),
  RPS with a continuous sine and trim words 31/0 held from the start (peak_rps.sp), and the four
  boundary crossings with words 0/31 held from the start, the sine's phase moved between
  conversions over 20 cycles while no CDAC tracks (peak_bnd.sp); the ratio takes the larger RPS
  peak of the two. The benches of steady-state figures (peak, power, the tester's decks) start from
  settled references (benches/fixture.sp, settled = 1): the supplies and VREF are at their levels in
  the initial operating point, so the ladder's taps start at their DC values. Power-up stays in
  convert.
- Attempt 1 (bench fixed, references settled; plain `signoff sim ... peak` at each corner on the
  working tree of this change): ratio 2.44 / 2.22 / 1.89 at tt / ss_cold / ff_hot (conventional
  394 / 406 / 525 uA; RPS 162 / 183 / 277 uA, all in the boundary part's first frames).
  preset_err 28 / 40 / 178 mV in the RPS part and 42 / 61 / 276 mV in the boundary part: the
  next entry. ff_hot missed.
- Attempt 2 (top plates held at VCM in reset, next entry): ratio 2.86 / 2.97 / 2.65 at tt /
  ss_cold / ff_hot, conventional 389 / 379 / 379 uA, RPS 136 / 128 / 143 uA (the RPS part's frame
  16 at tt and ss_cold, the boundary part's frame 4 at ff_hot), preset errors within 4.5 / 3.1 /
  11.3 mV (`signoff sim signoff/gelrange.toml peak --corner C`, schematic). Met at every corner.

## peak bench: first RPS frames after reset at ff_hot
- Seen (attempt 1 above): at ff_hot the boundary part's first frame after reset peaked at 277 uA
  and the conventional part at 525 uA; a copy of the boundary deck with the top plates and VCM
  written out (plain ngspice, ff_hot, not committed) showed all six top plates at 0.11 V in the
  initial operating point and VCM pulled from 0.58 to 0.33 V when the reset's flush shorted them to
  VCM (R1 and R2 fell with it, 0.40 to 0.25 V); VCM then recovered with the ladder's tau of ~4 us.
- Cause: in reset every top plate floated (prs = 0), so after a long reset it sat at its leakage
  level, 0.11 V at 125 C; the flush then took ~35 pF of that charge into VCM's 22 pF.
- Fix: the controller holds prs = 1 in reset and through the flush until its rise c29, so the top
  plates sit on VCM in reset and the flush takes no net charge (rtl/gelrange_ctrl.sv; the
  controller's testbench checks prs = 1 in reset and in frame 0). In the benches that start with
  settled references, the initial operating point cannot see the controller's reset (its outputs
  are not driven there), so benches/fixture.sp sets the top plates and comparator inputs to VREF/2
  in it by `.ic`, the level the reset holds. The same copy of the boundary deck then kept VCM at
  0.598 to 0.600 V and the presets within 2.6 mV, and its first frame peaked at 107 uA.

## make trim: refused by signoff
- Seen: "SIGNOFF ERROR: --at takes NAME=VALUES, and --samples 0, or 2 or more" from the target's
  `signoff sim records/long.toml trim --corner tt --samples 1`.
- Cause: signoff draws either no mismatch or at least two samples; the target asked for one.
- Fix: the target runs the gain_mismatch row's own condition, `--corner ss_cold --samples 3`.

## staircase at ff_hot: an ngspice process killed for memory
- Seen: `signoff sim records/long.toml staircase --corner ff_hot` (commit 11c5f49) ended with
  "ngspice ended before answering 'resume'" in the trim's CDAC3 process during its 16th conversion; the
  kernel's log shows it killed for memory with 2.4 GB resident, while 14 other ngspice runs
  (the trim bench's three samples one at a time, the staircase at tt and ss_cold) shared the
  machine's 23 GB.
- Cause: a tester process (ngspice in pipe mode) keeps the whole transient in memory and grows
  with each conversion (1.1 GB seen in mid-run, 2.4 GB when killed in its 16th conversion;
  /usr/bin/time gave 2.7 GB peak for the staircase runs that finished); fifteen at once did not fit.
  The same memory shortage killed the trim bench's sample 2 (`signoff sim records/long.toml trim
  -j 1 --corner ss_cold --samples 3`, its CDAC1 process); the kernel's log holds three kills.
- Fix: not a design fault. Run at most about eight tester processes at once on this machine
  (`make trim` and `make staircase` run one configuration each); neither the ff_hot staircase nor
  trim sample 2 was rerun in this change (README, results).
- Later: the growth was the tester's own (below, "tester: every node kept in memory"), mended
  there; trim and staircase then moved into the sign-off configuration.

## Whole converter: three quarters of the CPU in the controller's kit buffers
- Seen: design review R17 measured ~65 CPU-s a simulated us at tt, three quarters of it in the 131
  sky130_fd_sc_hd__buf_1 between the controller's bridges and the cells, at the pins and on the
  bench's output loads.
- Cause: a two-stage kit cell (four transistors) on every controller line, static ones (the trim
  words) and pins too; their count, not their bare junctions, was the cost.
- Fix: one inverter stage of the project's own (cells/ctldrv.sp, buf_1's output devices with
  junction areas) on each of the 69 switching lines, fed the complement by a d_inverter in the
  controller's digital model; the trim words, the pins and the comparator outputs (with a 2.1 fF
  gate load) need no stage. A 5.4 us copy of the convert deck (flush and four conversions, tt)
  took 582 CPU-s before and 245 after, run side by side with six other ngspice runs, with the
  same four codes but one (Vd = 0: 512 before, 511 after). `.option bypass=1` saved a further 10 %
  on the same deck and was not taken. One conversion still costs ~39 CPU-s of transient under
  that load (README, simulation cost): over the 20 CPU-s aimed at.

## tester: a transition in the bracket's last cell read as outside it
- Seen: with a stand-in converter whose trim step is 0.54 LSB, the verification of CDAC1 at word
  28 failed: "transition above code 49 not within 1.0 LSB of the predicted -1.11633 V", with the
  transition 0.45 LSB below the prediction, inside the bracket.
- Cause: the bisection leaves its lower end on the bracket's edge when the transition lies in the
  last of its 16 cells; the procedure took that for "outside the bracket". The prediction used the
  nominal 0.5 LSB step, so with 12 units it missed by 0.45 LSB (design review R14).
- Fix: one decision at the edge itself tells the two apart; a bracket that does miss moves one
  width that way (at most twice), and the words are solved again with the step measured over the
  word change (tester/trim.py; tests with a 0.54 LSB stand-in step).

## VCM: the preset reference sagged at a flush and followed the input's common mode
- Seen: design review R18: a flush pulled VCM from 0.579 to 0.524 V, a refresh to 0.499 V, and VCM
  followed the input's common mode (0.561 / 0.592 / 0.624 V for 0.55 / 0.60 / 0.65 V).
- Cause: every preset shorts top plates carrying the input's common mode onto the ladder's tap, a
  ~183 kOhm source behind 22 pF.
- Fix: a buffer (cells/vcmbuf.sp, 13.6 uW at tt) drives VCM from the tap with 60 pF on its output;
  the tap keeps 3.6 pF, which also shortens the references' start-up from ~30 to 10..15 us (R12).
  On the way: an integrating loop paid each kick back as an overshoot (5..10 mV before the next
  preset), so the loop is proportional with a replica setting its rest point; a 1 kH loop break
  was no break at 1 Hz (1 GH now); the output stage's 3 uA at ss_cold could not source a flush's
  average 2.15 uA with margin until its mirrors went to L = 2 um; 58.6 degrees at ff_hot until RZ
  fell from 350 to 270 kOhm (bench vcmbuf).

## rngcmp: threshold moves by twice the input's common mode (open)
- Seen: design review R19; bench rngcmp's threshold at input common modes VREF/2 -/+ 50 mV errs
  by +102.8 / -100.7 mV at tt (+101.3 / -101.5 at ss_cold, +104.0 / -97.3 at ff_hot).
- Cause: near the threshold the REFN- and INN-gated devices sit at 0.35..0.45 V, below the
  nfet_01v8's threshold voltage, so the comparator weighs INP against REFP alone.
- Tried: lvt devices on INP/REFP and native ones on INN/REFN (2..13 mV of shift, but the wrong
  sign at (0, 0), 12..20 uA of kickback and ~17 mV of sigma from the native's matching); then a
  switched-capacitor front end: a capacitor a side on the latch's gates, reset to REFP with the
  bottom plates on INN and REFN, moved to INP and REFP before a delayed latch fires, so the gates
  see k((INP - INN) - (REFP - REFN)). In its bench: shift 0.15 / 5.4 / 0.07 mV, mean -1.1 and
  sigma 3.8 mV at tt, (1.2, 1.2) right, but 0.31 / 0.24 / 0.44 pJ, 18..31 uA of input current and
  7.8 / 9.3 / 8.0 ns. In the whole converter it gave function 0.705 LSB at tt and 1.46 at ff_hot,
  but at ss_cold the level Vd = +1.14 V (frame 2, the first after power-up's Vd = 0) went to
  CDAC2, a wrong range flag (code_error_lsb 1024; signoff sim signoff/gelrange.toml convert,
  the commit that holds this comparator); with it the peak ratio was 2.59 at ss_cold (the
  boundary part 147 uA) and 2.71 at ff_hot. On the way: gates that followed the input's common
  mode (the REFP switch barely conducted at ss_cold, 7.8 mV), 0.42 um evaluation switches (52 mV
  at ss_cold: the latch fired before the bottom plates settled), a short tail (26 mV at ss_cold
  from the firing kick).
- Not fixed: the front end is kept in the project's history (its commit and the one that takes
  it out) and the first cut's comparator is back.
- The frame-2 miss at ss_cold, diagnosed later: the front end's starved delay stage (A4 > A5,
  an lvt 0.42/2 whose gate sits on REFP) sets when the latch fires, and REFP is the ladder's R2
  tap, which is still rising after power-up. A plain-ngspice copy of convert part 1 (power-up) at
  ss_cold with that cell, 2.75 us, node voltages written out: at frame 1's range choice R2 =
  0.485 V and R1 = 0.124 V, and A5 never fell, so neither comparator decided; at frame 2's R2 =
  0.606 V, R1 = 0.214 V, A5 fell 12.4 ns after the clock's rise (1 to 1.5 ns with REFP at
  0.8 V), EN rose at 14.1 ns and the decisions came at 18.5 and 22.0 ns, after the controller
  reads them at 15.6 ns: both undecided, so CDAC2. The delay must not hang on a reference that
  starts from 0 (a stage biased from VDDA, or a fixed RC), and the first conversions after
  power-up must decide within the deadline at ss_cold.

## refresh bench: a second transient in one ngspice
- Seen: the first form of the refresh bench ran its three common modes one after another in one
  deck (alterparam, reset, tran); the first gave figures, the next two "This VVP simulation has
  already run and can not be reused" and currents of 4e-6 uA.
- Cause: the d_cosim controller (Icarus) runs once a process.
- Fix: one deck a common mode (benches/refresh_lo.sp, _mid, _hi around refresh_body.sp).

## cdac_array layout: couplings onto TOP found by extraction
- Seen (first extractions of layout/cdac_array.py): TOP's channel track beside L1's (13.5 fF, a
  2.5 Cu kick when L1 moves); bit 1's halves in the top and bottom rows (0.63 / 0.28 fF to TOP);
  every device stub crossing TOP's track (~29 fF on TOP); first DRC: a met1 spacing and a via2
  enclosure error.
- Fix: VSS's track beside TOP's (0.25 fF), bit 1 in the middle rows (0.49 / 0.48 fF), the gates
  onto TOP at the row's left end (TOP's total 523 to 494 fF, every L/R line under 0.1 fF to
  TOP), both DRC errors mended. Left: each half of bit 6 has 1.3 fF (0.24 Cu) more to TOP inside
  its gates onto TOP, most of the array's DNL.
- The array's own sign-off first failed on its bench, which also held a bootstrap and a topsw
  (not drawn): the bench is now the array alone (benches/cdac.sp), and the sampling part moved
  to benches/cdac_sample.sp.

## tester: every node kept in memory, ~1 GB more a trim
- Seen: a tester process (tester/spice.py, ngspice in pipe mode) grew ~60 MB a conversion after
  ~0.9 GB at the start (the staircase's processes reached 2.4 to 2.7 GB, "staircase at ff_hot"
  above); `display` in the process listed every node and branch of the converter, 2,028 time
  points a simulated us, though the process sends `save` with the thirteen outputs it reads.
- Cause: ngspice keeps saves, stops and traces in one list, and the tester's `delete all` before
  each `stop when` cleared its save as well; an interactive `save` also matches node names in lower
  case only, so moving it after `delete all` as it was written ended in "no data saved".
- Fix: the save, in lower case, is sent again after each `delete all`. A process now stays at
  0.94 GB at tt through its conversions (0.71 GB at ss_cold), all of it the circuit and the kit's
  model cards (208,690 lines of deck, 5,770 equations); the codes and the CPU a conversion
  (~41 s at tt on a lightly loaded machine) are unchanged.

## cdac_array: each half given the mismatch of one unit
- Seen: the kit's MIM model (sky130_fd_pr__cap_mim_m3_1) draws its mismatch as 2.8 % x C /
  sqrt(w l mf), with mf its own unit count; the generator wrote `m=N mult=N`, and the model has no
  `mult`. Six runs of ngspice with the tt_mm models on one 256-unit instance: `m=256 mult=256`
  moved the capacitance per unit by up to 3 % between runs (as one unit alone did), `m=256
  mf=256` by 0.3 % (a plain ngspice deck, this change).
- Cause: `m` multiplies the instance's elements, and its one draw with them; the sum of 256
  independent units varies as 1/sqrt(256) of one.
- Fix: cells/cdac_array.py writes `m=N mf=N`; the converter's netlist of the drawn array merges
  its parallel units the same way (layout/cdac_array_units.py). No row's figure came from the
  schematic array under mismatch except gain_mismatch (ss_cold, three samples; 0.053 LSB at
  most, with the overstated draws); that row now runs on the extracted array, whose units draw
  their own mismatch as the kit means.

## The converter on the extracted array: two and a half times the schematic's CPU
- Seen: the convert bench at tt took 1,745 CPU-s on Magic's extraction of the drawn array and
  653 on the schematic array (`signoff sim ... convert --corner tt`, the runs side by side with a
  third, this change).
- Cause: two things. Magic writes every unit as its own kit MIM instance (a capacitor and two
  series resistors: 1,223 an array, six arrays); and it couples nearly every pair of the array's
  77 nets, 2,584 wiring capacitances an array, 15,500 in the converter, each loaded at every
  Newton iteration: the iterations and time points stayed within 3 % of the schematic's, the
  CPU an iteration rose 1.8x (plain ngspice on the bench's RPS part, 7.3 us).
- Fix: layout/cdac_array_units.py merges the units between the same two nets into one instance
  (m = mf = units; 25 instances an array: 1,656 CPU-s for the whole bench, the same codes) and
  takes each coupling under 1 fF to VSS at both ends, so that each net keeps its total (2,235 of
  them, 261 of 3,210 fF). On the RPS part: 309 CPU-s with the units merged, 232 with the
  couplings reduced too, 167 schematic, the six codes the same merged and reduced; taking every
  coupling to ground (218 CPU-s) moved codes by up to 13 LSB, and keeping only the 28 couplings
  onto TOP (202 CPU-s) moved two by 1 LSB, so the couplings
  of 1 fF and more, the control lines' among them, stay. signoff matches the reduced netlist to
  the schematic and to Magic's wiring before it simulates it.

## RPS presets 5 mV short on the extracted array (open)
- Seen: on the drawn array in all six places, the peak bench's preset errors rose from 1.9 / 1.2 /
  8.1 mV (schematic) to 7.5 / 4.9 / 14.1 mV at tt / ss_cold / ff_hot (CI on commit 4540cf8).
- Cause: PRESET_MASK (355) was a third of the schematic array's node in MIM units; on the drawn
  array each unit's bottom-plate wiring adds 0.378 fF onto TOP, so a unit of the bit weights is
  5.823 fF and the node (6282 fF with its switches, bench cdac_sample, plus 15 fF of top wire) is
  1081.4 of them: a third is 360.5.
- Tried: PRESET_MASK = 360 (commit 55bfdf5). Preset errors 1.7 / 1.9 / 8.3 mV and peak ratio
  2.96 / 3.02 / 2.87 against 2.88 / 2.93 / 2.79, the convert bench's codes unchanged at all three
  corners (`signoff sim signoff/gelrange.toml peak` and `convert --corner tt,ss_cold,ff_hot -j 3`
  on that tree); but in CI on that commit the staircase at ff_hot gave 2.419 LSB against the
  limit of 2 (1.806 with 355; tt and ss_cold 1.258 and 1.032 both times). The preset is the top
  plates' start before tracking, so that it moves codes by up to 0.6 LSB at ff_hot says that
  something of the start survives the track there (incomplete settling, or charge injection
  that depends on it); not diagnosed yet.
- Now: PRESET_MASK back at 355 (the codes' figures of CI on commit 4540cf8 stand); the presets'
  error on the extracted array is in signoff/pending (preset_mask).

## cdac_array: the merged halves drew one unit's mismatch after all (the `mf` fix was wrong)
- Seen: the real-number model bench at tt (five mismatch samples, on the model_cdac bench's
  figures of the six extracted arrays) read the halves A and B of one bit up to 0.4 % apart
  (bit 8: 272.0 and 273.1 units of the LSB's unit), and its DNL reached 0.80 LSB at code 512 and
  1.25 LSB near the upper range boundary; without mismatch the same bench reads the halves within
  0.02 %. A plain ngspice deck with the header that signoff writes for a tt mismatch sample, six
  seeds: a 256-unit instance written `m=256 mult=256` moves its capacitance per unit by about
  0.02 % from seed to seed, `m=256 mf=256` by about 0.3 %, as one unit alone does.
- Cause: the kit's model that signoff simulates (libs.tech/combined, models_capacitors.spice)
  scales its mismatch as sw_mm_cmim / sqrt(wc lc mult) and reads no `mf`; the earlier entry
  ("each half given the mismatch of one unit") measured the kit's other model files, which read
  `mf`, and moved the generator from `mult` to `mf`. So from commit 4540cf8 every merged unit
  group of the converter's drawn-array netlist (and the schematic's halves) drew the mismatch of
  a single unit: sqrt(N) too much. The rows under mismatch then (gain_mismatch, three samples at
  ss_cold) ran with the overstated draws.
- Fix: cells/cdac_array.py and layout/cdac_array_units.py write `m=N mult=N`; the array's LVS
  (KLayout and Magic DRC, netgen) is still clean (`signoff run signoff/cdac_array.toml --only
  lvs,drc`). The model bench at tt then gave DNL 0.468 LSB and SNDR 57.9 to 58.0 dB over its
  five samples (`signoff sim signoff/gelrange.toml model --corner tt`, this change).

## model_cdac: a bit's two halves read 0.7 mV apart
- Seen: the first version of the model's CDAC bench stepped every R (half B up) and then every L
  (half A down): at tt it read bit 9's halves 283.4 and 284.1 mV, bit 8's 142.6 and 141.9, where
  the array bench (cdac) reads them within 0.06 mV.
- Cause: the top plate then rose from ~0.9 to ~1.45 V and fell back; the node's junctions (the
  bootstrap's switch, the topsw) make its capacitance depend on the top voltage, so each half
  was read at other voltages than its partner, and at voltages a conversion never reaches.
- Fix: the bench steps each bit's halves in turn over the same voltages from ~VCM (bit 9's half
  A first takes the top from the held ~0.88 V to ~VCM; then half B and half A of each lower bit
  in turn; bit 9's half B last): 284.106 and 284.054 mV in the first such version.

## model_cdac at ss_cold: bit 4's steps read short and scattered
- Seen: at ss_cold the model bench's five mismatch samples read bit 4's halves from 0.95 to 1.05
  of their expected weight, array by array, and the model's DNL reached 1.04 LSB (`signoff sim
  signoff/gelrange.toml model --corner ss_cold`, steps read 28.5 ns after each edge).
- Cause: the drawn array's bit-4 half B (a 0.42 um driver, the kit's floor, its 54 fF of MIM and
  ~75 fF of extracted wiring) reaches only 95.1 % of VREF 28.5 ns after R4 at ss_cold (bits 3 and
  5: 99.0 and 99.4 %), so the steps were read before they settled, by an amount that each
  sample's devices set. Newton's tolerance was ruled out: reltol 1e-4 read bit 4's halves 8.70 and
  8.77 mV at that spacing, against 8.66 and 8.77 at the default and 8.923 and 8.926 settled.
- Fix: the bench reads each step 58.5 ns after its edge (the static weights); the model leaves
  out that the converter's next decision, one clock cycle (31.25 ns) after a move, sees bit 4's
  step still short at ss_cold. Read at 28.5 ns the model gave DNL 0.65 to 1.13 LSB over four
  samples at ss_cold and stopped its trim on the fifth (a code wider than the bracket):
  signoff/pending, model_dac_settling and cdac_bit4_settling.


## Model DNL read through the model's noise
- Seen: the same model (tt, mismatch sample 2 of `signoff sim signoff/gelrange.toml model
  --corner tt`, both trim words 16) read by the same 10-hits-a-code ramp over -VREF..+VREF gives
  DNL 0.664 LSB with its noise on (seed 7) and 0.468 LSB with it off.
- Cause: a code's count is its width only for a noiseless ramp; the comparator's noise (0.35 mV
  rms at tt, ~0.15 LSB) moves hits across each transition, and the largest of ~1000 such
  scattered counts is what the test reports.
- Fix: the ramp runs with the model's noise off (DNL is static: the transitions are the 50 %
  points, which noise does not move); the sine keeps the noise, so the SNDR includes it.

## The model counts a switch's incomplete tracking twice (open)
- Seen: a tried planted fault, the sampling switch's main device typed w=1.6 for w=16 (about ten
  times its on-resistance), made the model bench's trim stop at tt ("CDAC2: no transition above
  code 943 within 1.25 LSB of +1.104 V"; `signoff sim ... model --corner tt --samples 2` on a
  patched copy), so the dnl and sndr rows gave no value rather than a failing one: no catch.
- Cause: the model takes the switch's charge injection from the sampled gain and pedestal that
  bench model_cdac holds after its 94 ns of tracking, against what equation (1) predicts; that
  difference also holds whatever tracking error the bench's switch leaves, and the model then
  tracks through its own RC (tau from the bootstrap bench's on-resistance) as well. With the
  product's switch the bench's tracking error is ~e^-11 of a step and neither term matters.
- Now: the planted circuit fault for the model rows is the array's driver sizing instead
  (tests/faults/cdac_driver_width.patch); the model bench would need the bench's own tracking
  error taken out of the injection before it can judge a slow switch.

## tester: the trim stopped on the model at ss_cold and ff_hot, sample 2
- Seen: in `.ci/run` on a clean clone of commit 96404ea the model bench's production trim stopped
  at ss_cold and ff_hot sample 2 with "CDAC3: no transition above code 55 (47) within 1.25 LSB of
  -1.10400 V", so the rows dnl and sndr got no value from those two runs (an error, not a miss).
  Since that commit each model run takes its noise seed from its name, so both corners' sample 2
  drew the same comparator noise for the same trim conversions.
- Cause: with the model's comparator noise on, the majority of three conversions at the start
  level read one code high where that level lies near a transition; the transition above that
  code then lies 1 to 2 LSB up, beyond the procedure's fixed 1.25 LSB bracket, and
  tester/trim.py's find_transition stopped.
- Fix: when no decision comes out above the code, one decision at the bracket's top tells a
  transition in the last cell from one beyond it, and the bracket moves up one width, at most
  twice (as refine_transition already did); a code wider than 3.75 LSB still stops it. On the
  transistors (no noise) nothing changes unless the bracket held no transition, which stopped
  the procedure before. The model bench at every corner and sample
  (`signoff sim signoff/gelrange.toml model --corner tt,ss_cold,ff_hot -j 3`): both samples now
  trim (105 and 93 conversions, words 16 and 16), and every other sample gives the figures of
  that CI run. The tester's test of a noisy comparator no longer finds single conversions
  stopping at the architecture's noise budget (0.25 LSB rms); it shows their cost at twice it.

## CI over its 7,200 s: the faults' cores and the array's bench
- Seen: the project's CI of commit e78ce40 (main's code of commit 948e8b6) stopped at 7,200 s
  while its three planted faults ran: the converter's spec check had reported. On this machine
  `.ci/run` of commit 948e8b6 took 7,012 s for that spec check alone.
- Measured (CPU-s from /usr/bin/time around `signoff sim signoff/gelrange.toml BENCH`, commit
  e78ce40, 6 to 18 ngspice sharing the eight cores): convert 1,851 at tt; peak 3,532 at tt;
  staircase 5,899 at tt; trim 5,517 for two samples at ss_cold; model 423 for two samples at tt.
  So the converter's spec check holds ~49,000 CPU-s (three corners of each, three trim samples,
  fifteen model runs, power), about 100 minutes of the eight cores before any fault, against a
  CI of 120 minutes. A whole-converter conversion costs 60 to 80 CPU-s here (a tester deck at
  tt: 11,034 time points and 37,198 Newton iterations for 5.2 us, 73 % of it device loading), not
  the ~32 recorded on commit 4540cf8's machine. Eight and twelve copies of one deck side by side
  each ran at one copy's CPU-s (148 and 142 against 144 CPU-s): the cores are the machine's.
- Cause, the part that was not the benches' simulated time: (1) signoff runs the three planted
  faults side by side with -j // 3 cores each; at -j 4 that is one, so the dnl row's fault ran its
  fifteen model runs one after another (25 to 29 minutes, the longest fault); (2) the array's
  sign-off (bench cdac on Magic's netlist, fifteen runs) took ~12 minutes: each run saved every
  node of the extracted netlist at steps of at most 0.05 ns (~200 CPU-s a run).
- Fix: the converter's sign-off runs at -j 6 (two cores a fault; at most ~21 converter ngspice of
  ~0.8 GB resident each in the spec check); bench cdac saves only the nodes it reads and lets
  ngspice choose its steps (at most 0.5 ns, trtol = 1): 39 against 200 CPU-s a run, every step
  and weight within 0.012 % and dnl_lsb within 0.0008 LSB over the array's fifteen runs (the
  largest, 0.466239 at ff_hot sample 3, unchanged), the MSB settling up to 2 % shorter (the same
  measure on coarser points).
- Tried and not taken: `set xtrtol=3` in every converter deck (ngspice's truncation tolerance 3
  in place of the 1 it forces with XSPICE devices) gave the same four codes on a 5.2 us tester deck
  at tt with 17 % fewer iterations (306 against 370 CPU-s side by side), but the convert bench at
  the three corners then moved 4 codes at tt and 11 at ff_hot by 1 or 2 LSB and read code errors
  of 2.333 and 3.224 LSB against 1.059 and 1.914 (ff_hot over the function row's 3 LSB); ss_cold's
  codes were unchanged. `.option bypass=1` saved 9 % and moved one bit of the first code. The
  power bench in four parts side by side (a flush, two conversions of warm-up and two measured
  each, the sine advanced 2 us a part) read 35.83 uW against 37.59 from the one run: its parts
  read 35.19, 35.91, 35.69 and 36.55 uW, so the power over the first ten frames still rises and
  the parts measured earlier frames than the row's; the bench stays one run.
- Run: `.ci/run` on a clean clone of commit c2e49d2 (these two changes; empty HOME, nothing
  else on the machine): rc 0 in 7,320 s (122 minutes). The array's sign-off SIGNOFF PASS, its
  spec 94 s (745 s before); the converter's SIGNOFF PASS: spec 14 of 14 rows in 6,340 s (7,012
  before), every figure as in the earlier runs, and its three planted faults caught in 853 s
  (dnl 4.879 LSB at ss_cold sample 2, five of fifteen runs over 0.9; function_tt 185.5 LSB;
  ctrl_reset 1,350 unknowns)
  (the dnl fault's fifteen model runs two at a time, 22:54 to 23:04; the topsw fault's convert
  at tt to ~23:08). Still over 7,200 s: the power bench, whose row comes after the fifteen model
  runs, started at 22:40, after every other run of the spec check, and ran ~14 minutes alone.
- Then: -j 7 (Makefile), so that the rows' runs start one bench earlier each and the model runs
  and the power bench overlap the staircases and trims; the faults keep 7 // 3 = 2 cores. At
  -j 6, 21 ngspice held ~15 GB of the 23 (`free` during that run); a seventh bench adds at most
  four. Not run through `.ci/run` here (a run takes two hours).
- Open: the converter's CI is still about two hours of this machine's eight cores
  (signoff/pending, sim_cost); the conversion's cost, not the schedule, is what exceeds the
  plan's budget (design review R11 and R17: 20 CPU-s a conversion).

## controller: the range decision registered by nine flip-flops (design review R20)
- Seen: in the synthesised controller r1p, r1n, r3p and r3n each reached nine flip-flops (choice,
  trk and ns_f, three each, all loading at fall c0 from the asynchronous inputs;
  tests/rtl/one_register.py on the gate-level netlist of the controller before this change).
  rngcmp decides in 16.2 ns at 0.02 mV of overdrive at ss_cold (design review R20), past its
  half-cycle window, so an output could move inside the flops' aperture and they could disagree:
  one CDAC tracking while another converts, or NS on an idle array.
- Cause: the choice was decoded from the raw comparator outputs and loaded into every register
  that needed it at the same edge.
- Fix: rclk now rises at fall c31 (a falling-edge flop) and each comparator output enters through
  one rising-edge flop (rng) at rise c0, which keeps the half cycle of decision time; the choice,
  trk and ns_f load from rng at fall c0, con and the presets later, SL1/SL2 at rise c25. Tracking
  still runs from fall c0 to fall c3 (94 ns). `make -C rtl test` now fails unless each of the
  four inputs reaches exactly one flip-flop of the gate-level netlist (the earlier controller: 9
  each), and the controller's testbench holds the register at all 16 values and a decision 0.1 ns
  late, checking trk, ns, con and SL through each frame.
- The main comparator's outputs reach 64 flip-flops (the ten code bits and each CDAC's up/dn
  flops; three load at each decision's edge). They do not need the same: the sarcmp bench decides
  in 2.1 / 3.9 / 1.5 ns at 0.6 mV and 3.2 / 10.1 / 2.5 ns at 0 V exactly (nominal, tt / ss_cold /
  ff_hot: `signoff sim signoff/gelrange.toml sarcmp --corner tt,ss_cold,ff_hot --samples 0`; at
  0 V only the simulator's rounding decides), and at ss_cold its regeneration takes 0.27 ns per
  factor e of input (6.10 ns at 60 nV against 4.85 ns at 6 uV, the same deck with smaller inputs).
  The decision is registered 31.25 ns after the edge that launches cclk, and the timing
  constraints give the comparator 20 ns of it: an output still moving at the register needs an
  input below ~1e-30 V at ss_cold, against 0.35 mV rms of the comparator's own noise, so the
  three flops of one decision cannot see different values in practice. The range comparator's
  window is half a cycle (8.5 ns of decision in the constraints) and it regenerates more slowly.

## Peak ratio at tt 2.48 with one register a range-comparator output (diagnosed, open)
- Seen: `signoff sim signoff/gelrange.toml convert peak --corner tt -j 2` on commit cd27a76 (R20's
  controller, R21's reduction): peak ratio 2.4827 against 2.8821 before; the RPS part's frame 9
  draws 159.5 uA against 108.5 (frames 11 and 12: 53.2 and 58.2 against 44.7 and 51.8), the
  boundary part 99.9 against 117.2 uA, the conventional peak 396.0 as before. Convert at tt:
  1.059 LSB as before, three of 18 codes moved by 1 LSB.
- Cause: the range decision is now taken a whole cycle (31.25 ns) before tracking begins, against
  half a cycle before. The peak deck's input (a 1.2 V sine at 15/32 fs, sample n at phase
  90 + 168.75 (n - 1) degrees) gives, with the boundaries at +/-VREF/3 and the presets at
  +0.8 / 0 / -0.8 V: frame 9 samples at phase 0; at fall c0 (tracking starts) Vd = -0.327 V;
  at rise c0 (the decision before R20) -0.380 V, range 2, CDAC2 (preset 0, 0.327 V away); at
  fall c31 (the decision now) -0.432 V, range 3, CDAC3 (preset -0.8 V, 0.473 V away). In the
  other 15 frames both instants give the same range. The currents follow the distance: 159.5 and
  108.5 uA are 337 and 332 uA/V of it, as frames 14 to 16 (345 to 347 uA/V). The choices were
  computed from the deck's input equation, not read from waveforms (the deck saves none).
- Why not back to half a cycle: under R20's rule (each output through one register; trk, ns, con
  that register gated by windows that change at other edges) the register loads at least half a
  cycle after the decision, and a window that opens after the register's edge opens half a cycle
  later again, so tracking starts a cycle after the decision. Opening the window before the
  register loads needs the register cleared to a state that selects no CDAC, while an undecided
  comparator must still select one (CDAC2) so that the code stays right; with the raw outputs
  both are 0000. Not built: it needs an encoding in which the two differ and decoding that only
  rises from the cleared state, and rngcmp's undecided outputs in that encoding.
- What it costs: the worst phase of a full-scale sine at 15/32 fs puts the input at tracking
  start VREF/3 + slope x delay from the chosen preset: 0.4 + 3.33 V/us x 31.25 ns = 0.504 V
  (0.452 V with half a cycle), about 172 uA at 342 uA/V, a ratio of ~2.3 against the
  conventional 396 uA (estimate from the tt run above, not simulated): within the row's 2.0,
  below the stretch 2.4. The peak bench's 16 phases reach 0.473 V of it.
- Open (signoff/pending, r20_peak); the peak at ss_cold and ff_hot comes from the next CI run.

## Staircase at ff_hot over its limit with the couplings onto TOP kept, before bit 6 was mended
- Seen: `signoff sim signoff/gelrange.toml staircase --corner ff_hot` on commit 8dd50d3's circuits
  (R20's controller, the reduction keeping every coupling onto TOP) read 2.032 LSB against the
  row's 2 (1.806 in CI on commit c2e49d2 with the couplings under 1 fF taken to ground).
- Cause: tester.staircase_floor: the code gain moved from 0.9872 to 0.9868 and with it the row's
  quantisation part from 0.000 to 0.839 LSB; the rest is codes one off an ideal quantiser, with
  bit 6's halves still 0.46 to 0.57 LSB heavy.
- Fix: bit 6's weight made binary in the drawing (commit 0263dbf, the section below): 1.613 LSB
  at ff_hot on commit 2586239 and in CI on commit 1f49364 (0.839 / 0.903 at tt / ss_cold).

## cdac_array layout: bit 6's compensation, two tries that moved the wrong coupling
- Seen (Magic's extraction of layout/cdac_array.py, before commit 0263dbf): to take ~0.69 fF a half
  off bit 6's coupling onto TOP, the met4 strap narrowed from 0.8 to 0.3 um over bit 6's tabs gave
  half A 0.49 fF more, not less (bit 9's half, so narrowed, 1.44 fF more). Trimming the tabs of the
  units of column 28 in rows 0 to 5 (and their partners in column 37) took bits 1 and 2's
  couplings onto TOP up 2 to 4 % (b2a 0.883 to 0.920 fF); bench cdac at tt read bits 1 and 2
  0.17 and 0.34 % heavier than before the change (0.08 % each with the trim kept, the node's
  share).
- Cause: the narrowed strap has more edge over the met3 tab, and Magic's fringe per um of edge
  (70.5 aF/um) outweighs the area it loses (84 aF/um2); a tab of bit 6 also shields the other nets'
  bottom-plate tracks that run beneath it to their units higher in the column from the strap.
- Fix: the strap stays whole; bit 6's tabs are trimmed only on units under which no other bit's
  track runs below the strap (rows above every other net's units of the column, or whose other
  tracks lie outside the strap); the script asserts it. Neighbours' couplings onto TOP move by
  0.02 fF at most.

## Over-range: trim word 0 clips at ff_hot; bench cdac_sample read its unit off a lone MIM (open)
- Seen: bench cdac_sample printed code gain 1.057 and a node of 1147.5 units on the drawn array,
  where the convert bench reads ~0.98 (+/-VREF to codes 11 and 1013 at tt). Mended, the bench
  (commit 01a29a5, drawn array) gives code gain 1.0044 at word 0, ff_hot (-1.8 codes of margin at
  +/-VREF) and 0.9571 at word 31, ss_cold: the 32 words and the corners span 48.3 units of
  sampled capacitance where 0.95..0.99 leaves 40.9.
- Cause: the bench divided by a lone kit MIM (5.445 fF at tt), while the drawn array's unit counts
  its bottom-plate wiring onto TOP (5.826 fF: the DAC's whole swing over 1022 units). The gain
  itself: the drawn TOP wiring to VSS samples and does not swing, so the fixed part of the sampled
  capacitance moves 16.3 units over corners and crossings with the MIM's corner, and the trim's
  31 units (0.5 code at each end a unit) do not fit beside it.
- Tried (a probe, not committed): 60 fF on TOP that holds no charge while tracking moved the code
  gain by +0.001, not the -0.01 hoped for: the converter compares sampled and DAC charge on one
  node, so capacitance that neither samples nor swings leaves the gain as it is.
- Fix proposed (review table, R22; not built): the trim's switched units halved (0.5 to 8 Cu), the
  other halves and the 2 dummies on the trim's shared node (no charge while tracking), which keeps
  the node and PRESET_MASK.

## Over-range fix (R22): the staircase at ff_hot over its limit on the new array (open)
- Seen: with the trim's switched units halved and their other halves and the dummies on tmid
  (commit c392265 on a branch apart from main; that branch was lost with its working copy, so this
  note and design review R22's row are what is left of it), `signoff sim signoff/gelrange.toml staircase --corner ff_hot` on commit
  2e5c3ff read 2.129 LSB against the row's 2 (1.613 on the array before, CI on commit 1f49364).
  tester.staircase_floor: quantisation 0.645 of it (code gain 0.9768, offset -0.48 LSB); 16 of the
  32 codes one off an ideal quantiser of the same gain and offset, CDAC1's near +VREF/3 (405 to
  700 mV) up and CDAC3's near -VREF/3 (-551 to -404 mV) down, CDAC2's range tilted between them.
  Bench convert_ends on the same commit: margins at words 0 and 31 of 12 / 14 / 8 and 19 / 22 / 16
  codes at tt / ss_cold / ff_hot, each over the 3 asked.
- Cause: not diagnosed. tmid's 17.5 units join TOP when tracking starts and move CDAC1's and
  CDAC3's top plates a few mV further from their presets (an estimate); moving the presets by
  ~5 mV took the ff_hot staircase from 1.81 to 2.42 LSB before (design review R24), whose path is
  not found yet.
- Next: R24's path first (design review R24), then this array again.

## CI over its 7,200 s again: the bench clock's breakpoints
- Seen: CI's own run of commit 6030561 stopped at 7,200 s while its planted faults ran (the
  converter's spec check had reported); its run of commit 9216275 passed in 6,781 s and `.ci/run`
  of commit 1f49364 here took 6,952 s, the same work.
- Measured (/usr/bin/time; a 2.4 us copy of the power deck at tt as signoff writes it): 4,103 time
  points, 13,596 Newton iterations, 58.5 to 72.6 CPU-s in three runs of the same deck (this
  machine's speed is not constant); side by side, 8 copies took 76 CPU-s each and 15 copies 89.
  Time points a clock cycle: 24 in the quiet cycles, 40 to 110 in the bit cycles.
- Cause: the bench's clock, a pulse source, sets four breakpoints a cycle; after each ngspice
  restarts its step at a tenth of the one before and grows it at most twofold a step, ~6 points a
  corner, about a third of a conversion's points.
- Fix: CLK from a B source with 1 ns raised-cosine edges and the same mid-level crossings, and one
  breakpoint 20 ps after each crossing (a PWL source that drives only a resistor), so that the
  logic sees every edge at most 20 ps after its crossing (benches/fixture.sp, every converter deck).
  The smooth clock without those breakpoints cut 29 % of the points and 13 % of the CPU but left
  each edge to reach the logic at the first time point after its crossing, up to 5 ns late in the
  quiet cycles.
- Runs (`signoff sim signoff/gelrange.toml BENCH --corner ...`, 3 to 12 ngspice side by side on
  this machine, CPU-s from /usr/bin/time):
  | setting | convert: CPU-s | convert: code_error_lsb tt / ss_cold / ff_hot | staircase ff_hot |
  |---|---|---|---|
  | pulse clock (commit 6030561) | 920 at tt; 1,975 for ss_cold and ff_hot | 0.816 / 0.781 / 1.972 | 1.613 (CI on commit 1f49364) |
  | smooth clock, no breakpoints | 815 at tt | 0.816 / - / 1.842 | - |
  | the same, reltol 1e-4 | 1,461 at ff_hot | - / - / 1.842, the same codes | - |
  | the same with `.option bypass=1` | 640 at tt; 1,389 for ss_cold and ff_hot | 0.816 / 0.781 / 1.842 | - |
  | pulse clock with bypass | 2,549 for the three | 0.816 / 0.781 / 2.249 | 1.968, model_diff_lsb 2 |
  | edges seen at most 20 ps after the crossing (taken) | 874 at ff_hot | - / - / 1.632 | 1.516, 2,777 CPU-s |
  | the same with bypass | 2,197 for the three | 0.816 / 0.781 / 1.842 | 2.097 (below) |
  At tt every convert code stayed; at ss_cold only Vd = 0 exactly (on a transition) moved. At
  ff_hot the figure reads 1.63 to 2.25 LSB over these settings, nine codes of twenty moving by
  1 LSB between them: there the codes near a transition are decided by where ngspice puts its
  time points, the clock's detection among them. A tenfold tighter reltol moved none.
- Tried and not taken: `.option bypass=1`. `.ci/run` of commit 296def6 (this clock with bypass,
  empty HOME) took 3,327 s (spec 2,926 s, faults 3 of 3 in 345 s) but failed staircase_inl at
  ff_hot, 2.097 LSB, where the row had been met (tt 0.968, ss_cold 0.903); with the pulse clock and
  bypass the trim read gain errors of 0.33 and 0.38 LSB on CDAC1 and CDAC3, identical nominal
  arrays that read 0 without it. Bypass keeps a device's last currents while its voltages move
  less than the tolerances, which is too coarse for transitions read to a sixteenth of an LSB.
- Found on the way (design review R24): at ff_hot the main comparator's decision at sub-mV
  residues follows its own kickback, not the residue (section "R24: the comparator's kickback").

## R24: the comparator's kickback decides sub-mV residues at ff_hot (open, narrowed)
- Probe (decks written for it, not committed): the converter at ff_hot, nominal devices, drawn
  array extracted, trim words 16, RPS, DC levels stepped at cycle 25.5 as the tester does, frames
  alternating between CDAC2 (395.4 to 396.3 mV) and CDAC1 (405.0 to 405.9 mV); CMPP, CMPN, the
  top plates and sarcmp's internal nodes written out; the comparator input read 0.5 ns before
  each cclk rise. Five runs on the bench clock of commit 892a209: the first four with bypass (the
  fixture of commit 296def6), the fifth (the same levels as the fourth) without.
- The DAC is not the path: the step of every decision matches between CDAC1 and CDAC2 frames
  within 0.05 mV (525.5, 261.8, 130.8, 65.4, 32.7, 16.4, 8.2, 4.1, 2.03 mV), and the analog value
  after ten decisions (the code plus the last residue over the LSB step) lies on one line over
  both CDACs within ~0.05 LSB (0.41 to 0.43 code a mV). Leakage is not either: at ff_hot an idle
  topsw leaks 45 / 25 pA from CMPP / CMPN and an open bootstrap 0.65 nA into a 6 pF top plate
  (DC, a probe deck), under 0.07 mV over a conversion.
- The comparator is: the last decision does not follow the residue's sign below ~0.7 mV. Without
  bypass: residues -0.72, -0.46, -0.21 mV (CDAC2) decide 1, 1, 0 and -0.56, -0.30, -0.05 mV
  (CDAC1) decide 1, 1, 0; with bypass the same levels gave other decisions (CDAC2 monotonic about
  -0.4 mV, CDAC1 1, 1, 0, 0 up to +0.13 mV). With bypass, a 5.3 pF probe capacitor on each of CMPP
  and CMPN halved the residues and still left a CDAC1 decision of 0 at +0.10 mV.
- What the internal nodes show (no bypass, 405.3 and 405.6 mV): the clock edge lifts DP and DN to
  2.39 V (VDDA 1.98) through the reset devices, the pair's turn-on pulls the inputs' common mode
  by ~28 mV, and the input difference moves by +0.24 to +0.47 mV in the first 0.4 ns, the same in
  every frame; the drains integrate only a few mV (DP - DN +1.1, +1.8, +0.3, -0.4 mV at 0.2 to
  0.8 ns) before the latch regenerates, and XP - XN changes sign once or twice before it commits
  (+0.03, +2.5, -5.2 mV at 0.8, 1.0, 1.2 ns). So near a transition the code follows the latch's
  own start, and anything that moves a time point moves the code: the function and staircase
  figures at ff_hot that moved between simulator settings (section above), and the ~1 LSB steps
  between CDACs at the boundaries (design review R24, R25).
- Where the early move comes from (a probe at ff_hot on the circuits and bench clock of commit
  892a209: CDAC2 converting 1.3, +/-200 and +/-396 mV, the top plates written out): the
  comparator's turn-on pulls both top plates down ~12 mV (its input pair's channel charge), and
  the plates' bottom drivers take that charge back through unequal paths (PMOS to VREF, NMOS to
  VSS, the VCM switch), so a common-mode kick becomes a differential one that depends on the bit
  pattern. At the tenth decision the top plates' difference moves by +0.01 / +0.39 / +0.57 mV at
  codes 512 / 596 / 678 and by the same with the opposite sign at 427 / 345, 0.3 ns after cclk
  rises, and back within ~2 ns; at the fifth decision by +1.05 mV at code 512. The comparator
  decides inside that window at ff_hot (1 to 1.5 ns), so its effective threshold follows the
  pattern and its own regeneration time (design review R24's outward codes far from mid-scale,
  where CDAC1 and CDAC3 convert). The lumped probe of sarcmp alone (ideal 6 pF plates, three
  topsw, 800 ohm or the switches) decided every residue from -1.0 to +1.0 mV by its sign.
- A lumped reproduction (a probe deck, not committed; ff_hot, sarcmp and three topsw as in the
  converter, each 6 pF plate split between a path of 50 ohm to VREF and one of 100 ohm to VSS in
  the share of code ~683, the resistances guessed, not extracted; ten decisions with the
  conversion's residues, the last swept from -1.0 to +1.0 mV): the last decision's threshold sits
  near -0.5 mV (decides 1 from -0.47 mV up); with the share of code 512, or with both paths at
  75 ohm, near 0 (between -0.09 and 0 mV); with the input pair at 6 / 0.5 um in place of 12 / 2
  (an eighth of the area, so of the kick), near 0 at both shares. Its offset (~4.5 mV sigma for
  the pair, a global offset of the codes) and noise against the plan's budget are not checked.
- Next: cut the common-mode kick at its source (a smaller channel charge in the input pair, an
  isolating preamp or a double-tail stage), or make the plates' bottom paths alike at the kick's
  time scale, or decide after the kick has settled; and a sarcmp bench case that
  steps the residue as a conversion does and checks that the last decisions follow its sign down
  to ~0.1 mV at every corner; then the staircase and the boundary step again.
