# Gelrange review table

The project's own record of the design reviews (Gelrange design review of the plan: findings R1 to
R11 of the plan, revision 1 to 2, R12 to R19 of the review of the first cut, and R20 to R25 of the review of the corners-and-layout landing). Each finding names the bench case or test that shows
whether it is closed, and its result with the run that made it. "Schematic" runs simulate the
whole converter or a block as transistors with estimated wire loads; "extracted" figures
simulate the drawn CDAC array's extraction, alone (signoff/cdac_array.toml) or in all six places
of the converter with the other blocks at schematic level (every converter row from commit
4540cf8 on), and nothing comes from the model, which does not exist yet. A result names the
run that made it, and the figures of earlier runs stand as they were measured. The second round of review is
in the document "Gelrange design review: second round".

| id | finding | case that shows it | result |
|---|---|---|---|
| R1 | presets without an absolute common mode drift by 25 to 60 mV a conversion | peak bench prints `preset_err_mv` (RPS part) and `boundary_preset_err_mv` (boundary part), the largest error of any CDAC's top plates against its preset 1 ns before each RPS range choice, at every corner, from settled references | closed for the peak bench's cases: 4.5 / 3.1 / 11.3 mV in the RPS part (frames 3..18, after the mode change's flush) and 3.8 / 2.9 / 7.2 mV in the boundary part (frames 1..4, after the reset's flush) at tt / ss_cold / ff_hot (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic). The first cut's 169 mV was the references' start-up (R12); a reset that left the top plates floating then cost 276 mV at ff_hot, now held at VCM in reset (notes, design failures). Open with R18 (the input's common mode off VREF/2) On the extracted array (CI on commit 4540cf8): 7.5 / 4.9 / 14.1 mV in the RPS part, the mask being a third of the schematic array's node; a mask for the drawn one (360) gave 1.7 / 1.9 / 8.3 mV but moved the staircase at ff_hot over its limit and was taken back (signoff/pending, preset_mask). |
| R2 | a late range decision moved sampling mid-track | convert levels 12 mV either side of both boundaries (flags not judged, codes judged), at the rngcmp's measured threshold (nominal error 0.3 to 1.4 mV, bench rngcmp); the held-undecided and conflicting range comparator cases in the controller's testbench | closed for the bench's cases: the codes at the four levels 12 mV from a boundary lie within the row's 0.71 / 0.50 / 1.78 LSB largest code error at tt / ss_cold / ff_hot, and the flags at the four levels 35 mV from a boundary are all right (`make test` in CI, `signoff run signoff/gelrange.toml`, commit 128dfc5, schematic); the controller's testbench passes its held-undecided and conflicting cases (`make -C rtl test`, RTL and gate level, in CI) |
| R3 | code gain above 1 clipped the codes | convert levels at Vd = +/-VREF print `code_margin_lsb` at every corner | closed: `code_margin_lsb` 17 / 18 / 15 codes at tt / ss_cold / ff_hot (`make test` in CI, `signoff run signoff/gelrange.toml`, commit 128dfc5, schematic) On the extracted array (CI on commit 4540cf8): 10 / 13 / 7 codes. |
| R4 | selected trim units charged through a VIN path | peak bench: the RPS part holds trim words 31/0 on CDAC1/CDAC3, the boundary part 0/31, each from the start | closed: RPS part 136 / 128 / 140 uA, boundary part 115 / 109 / 143 uA at tt / ss_cold / ff_hot, against conventional 389 / 379 / 379 uA (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic) |
| R5 | Vd = 0 exactly could leave the comparator undecided | convert level Vd = 0; sarcmp bench at 0 V exactly | closed: Vd = 0 converts to 511 / 512 / 511 with READY at every corner (`make test` in CI, `signoff run signoff/gelrange.toml`, commit 128dfc5, schematic); sarcmp at 0 V exactly regenerates to one side in 3.2 / 10.1 / 2.5 ns (bench sarcmp, schematic, figures in the cell's header) |
| R6 | first use after reset or a mode change started from an unrelated state | peak bench prints `first_rps_ua`, the first conversion after the mode change, and the boundary part's frame 1 is the first after the reset's flush; convert starts from power-up | closed: `first_rps_ua` 57 / 51 / 61 uA, the boundary part's frame 1 110 / 108 / 108 uA at tt / ss_cold / ff_hot, against the conventional peak of 389 / 379 / 379 uA (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic); convert converts from power-up (its result in R2) |
| R7 | boosted gate stressed 1.8 V oxide; bulk on VIN forward-biased | bootstrap bench prints `oxide_max_v` at every corner: every device of the cell is now thick oxide (g5v0d10v5), so no 1.8 V device is left to stress; the switch's bulk is VSS in every phase | closed: largest \|Vgs\|, \|Vgd\|, \|Vgb\| 3.07 / 2.95 / 3.20 V, all on 5 V devices, bottom plate Y no lower than -0.17 V, VIN draw at turn-on at most 22.5 uA (bench bootstrap, schematic, cells of commit 291a60b; figures in the cell's header) |
| R8 | longer wires to CDAC1/3 on the top plates gave a systematic gain offset | topsw sits at each CDAC; the estimated wire loads in the top level put the long runs (120 fF for CDAC1 and CDAC3, 60 fF for CDAC2) on CMPP/CMPN, 15 fF on each top plate | closed by construction in netlist/gelrange.py; the gain effect is measured by the trim bench (below) |
| R9 | the older reference model's capacitor mismatch fails DNL | model DNL with the older figure, by a make target (`make model-old-mim`: bench model_old_mim, which adds to each unit group of the six arrays a seeded draw of the difference between the older figure, 2.8 %/sqrt(um2), and the 0.47 that the simulated models draw) | closed at tt: DNL 0.567 to 0.762 LSB over 5 mismatch samples (limit 0.9), SNDR 56.9 to 57.4 dB (`signoff sim signoff/gelrange.toml model_old_mim --corner tt --samples 5`, commit 53bd113, model); ss_cold and ff_hot not run (the make target runs them). With the simulated figure the same samples give 0.468 LSB. |
| R10 | trim words rounded apart leave up to 0.73 LSB | tester tests with known gains in both orders (`test_swapped_order_gives_swapped_words`, `test_words_are_chosen_together`, `test_a_factor_of_two_in_the_error_is_seen`) | pass (pytest, in CI); joint choice leaves at most 1/3 LSB between any two CDACs over a grid of errors |
| R11 | simulation budget; timing at typical capacitance | README records each bench's CPU time; timing benches of the blocks (cdac settling, bootstrap turn-on and Ron, comparator decision) run at ss_cold with cap high | CPU time per bench and corner, and of one conversion: README, "Simulation cost". At ss_cold (cap and res high): a 256-Cu half of cdac_array settles to 0.1 % in 15.1 ns (<= 20), the bootstrap turns on in 1.99 ns (<= 3), sarcmp decides 0.6 mV in 3.9 ns (block benches cdac, bootstrap, sarcmp, schematic). CI takes longer than the plan's 30 minutes (README): open |

## Review of the first cut (R12 to R19)

Findings of "Gelrange design review of the plan", section "Review of the first cut". Rows say what
has been done about each so far; those not yet worked on say so.

| id | finding | case that shows it | result |
|---|---|---|---|
| R12 | the references start from 0 with tau ~4 us; the peak and power windows lay in that start-up | the benches of steady-state figures start from settled references (benches/fixture.sp, settled = 1); the wakeup bench (benches/wakeup.sp, tester/wakeup_post.py): from a 50 ns supply ramp and the reset's release, RPS mode, four DC levels 35 mV either side of both boundaries in turn, prints the READY time of the first conversion from which on every code lies within 1 LSB of its level's last code and every flag is right | closed: the VCM tap now feeds only the VCM buffer and keeps 3.6 pF, so the references start in 10 to 15 us (bench vcmbuf: 12.0 / 14.6 / 10.0 us to within 1 mV at tt / ss_cold / ff_hot, 32 / 38 / 27 us before); wake-up 8.2 / 9.2 / 5.2 us at tt / ss_cold / ff_hot from the supply ramp (conversions 7 / 8 / 4; before them flags of the levels 35 mV from a boundary are wrong while R1 and R2 settle) (`signoff sim signoff/gelrange.toml wakeup --corner C`, schematic, this change). Power-up from a ramp stays in convert |
| R13 | the peak bench's phase steps charged the input pins (761 uA) inside the window | peak bench in three parts: a continuous sine (peak_rps.sp), phase moves of at most half a turn over 20 cycles while no CDAC tracks (peak_bnd.sp), conventional (peak_cs.sp) | closed: `ratio` 2.86 / 2.97 / 2.65 at tt / ss_cold / ff_hot (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic); the largest RPS current is drawn by the RPS part's frame 16 (frame 4 of the boundary part at ff_hot). Of the four choices 5 mV before a crossing, the two on rising |Vd| went to the CDAC being entered at every corner (the sine crosses the boundary about 1.5 ns after rise c0, within the range comparators' decision time); the two on falling |Vd| went to CDAC2 at tt and ss_cold and to the CDAC being left at ff_hot On the extracted array (CI on commit 4540cf8): 2.88 / 2.93 / 2.79. |
| R14 | the trim assumes 0.5 LSB a unit, the array gives 0.54 | tester tests with a stand-in whose unit is 1.08/1024 (0.54 LSB), errors of +/-6 LSB, unequal steps in both orders, a trim that moves nothing | closed: the procedure measures each trimmed CDAC's step from the gain at its new word (over at least 3 units), solves the words again with it and verifies again if they change; a verification bracket that misses moves (tester/trim.py). The new tests fail 5 of 12 on the previous procedure and pass on this one (`python3 -m pytest tester`, run here both ways). On transistors the trim bench at tt with nominal devices ran its 46 conversions and left 0 LSB (the three CDACs alike; run with the range comparator that was tried and taken out, which plays no part in conventional mode); at the row's condition (ss_cold, 3 mismatch samples) it leaves 0.041 / 0 / 0.053 LSB, the untrimmed gains already that close, both words at 16 (`.ci/run` on commit dea1c34, signoff run of the trim bench, schematic), so the measured step was not exercised on transistors (no word moved by 3 units or more) |
| R15 | a trim change without a preset moved an idle CDAC's preset by up to ~17 mV | the interface states the words are static in RPS mode (changed in conventional mode or across a reset); the peak decks hold their words from the start; the production trim changes them in conventional mode only | closed for the benches by the interface rule ("Gelrange: block interfaces and controller timing", trim); no controller change |
| R16 | the block benches are in no configuration | `signoff sim signoff/gelrange.toml BENCH --corner C` for bootstrap, cdac, cdac_sample, sarcmp, sarcmp_noise, rngcmp, topsw, ladder and vcmbuf; `make blocks CORNER=C` runs them all | closed: each is a [[bench]] of signoff/gelrange.toml (no row uses them, so `signoff run` leaves them out). Run on this change: ladder, vcmbuf and rngcmp at tt, ss_cold and ff_hot, cdac and cdac_sample at tt; bootstrap, sarcmp, sarcmp_noise and topsw, whose cells did not change, were not rerun. Each block's bench also ran at six crossings (section Crossings below; `make crossings`) |
| R17 | ~65 CPU-s per simulated us, three quarters in the kit buffers | a 5.4 us copy of the convert deck (flush and four conversions, tt) before and after, side by side; the convert bench's figures | partly: one ctldrv stage (an inverter with buf_1's output devices) a switching line, fed the complement by the controller's digital model; pins, trim words and comparator outputs without a stage. 582 CPU-s before, 245 after (ngspice rusage: 40,573 iterations, 9,812 accepted points, 76 % device loading, 28 s expanding subcircuits), the same codes but one (Vd = 0: 512 before, 511 after); function 0.842 / 0.502 / 1.779 LSB at tt / ss_cold / ff_hot with the new interface alone, as before it (`signoff sim signoff/gelrange.toml convert --corner C`, schematic). ~39 CPU-s of transient a conversion under that load, not the 20 aimed at (signoff/pending, key sim_cost) With the drawn array extracted in all six places: ~32 CPU-s a conversion at tt after the extraction's reduction (layout/cdac_array_units.py; README, simulation cost). |
| R18 | the preset reference sags at flush and refresh and follows the input's common mode | bench vcmbuf (a 2.15 pC kick every 1 us at input common modes VREF/2 +/- 50 mV, loop gain and phase margin at every corner); peak bench's preset errors; the refresh benches (a DC input, frames after a flush and a refresh against steady ones, at VREF/2 - 50 mV, VREF/2, VREF/2 + 50 mV) | partly: VCM comes from a buffer (cells/vcmbuf.sp, 13.6 uW at tt, phase margin 69 / 76 / 64 degrees, error 10 ns before the next preset under 1.3 mV at every corner); the peak bench's preset errors fell to 1.9 / 1.2 / 8.1 mV at tt / ss_cold / ff_hot (from 4.5 / 3.1 / 11.3); the refresh benches at tt: the frame after the flush and the frame after a refresh draw at most 4.7 / -0.4 / +3.1 % over steady frames at VREF/2 - 50 mV / VREF/2 / VREF/2 + 50 mV (88.2 against 84.2 uA at the worst; `signoff sim signoff/gelrange.toml refresh_lo refresh_mid refresh_hi --corner tt`, schematic), within the 10 % asked for; VCM's lowest over those frames 12.8 / 5.6 / 0.3 mV below VREF/2; not run at ss_cold and ff_hot. At the end of a flush's preset the plates still sit 13..18 mV off at +/-50 mV of common mode (signoff/pending, key vcm_flush_recovery) |
| R19 | the range threshold moves with the input's common mode | bench rngcmp: threshold by bisection at input common modes VREF/2 - 50 mV, VREF/2, VREF/2 + 50 mV at every corner (thr_cm_shift_mv) | open: the comparator moves 101.8 / 101.8 / 102.5 mV at tt / ss_cold / ff_hot (its INN and REFN devices sit below threshold, so it compares INP with REFP alone; `signoff sim signoff/gelrange.toml rngcmp --corner C`, schematic); at a boundary that would take the peak ratio to ~1.9 by estimate (not simulated: the peak bench runs at VREF/2). A switched-capacitor front end cut the move to 0.15 / 5.4 / 0.07 mV in its bench, but in the converter at ss_cold sent Vd = +1.14 V to CDAC2 (convert, frame 2) and was taken out again (notes, design failures; signoff/pending, key rngcmp_input_common_mode) |

## Review of the corners-and-layout landing (R20 to R25)

Findings of "Gelrange design review of the plan", section "Review of the corners-and-layout
landing", with its smaller items. R24 and R25 (the step between CDACs at a range boundary) and
R19's repair are the next piece of work: not worked on here.

| id | finding | case that shows it | result |
|---|---|---|---|
| R20 | the range decision reached nine flip-flops (choice, trk, ns_f), all loading the asynchronous comparator outputs at fall c0; a late decision could make them disagree | `make -C rtl test`: tests/rtl/one_register.py on the gate-level netlist (each of r1p, r1n, r3p, r3n must reach exactly one flip-flop; known-answer tests in tests/rtl/test_one_register.py); the controller testbench holds the register at all 16 values of the four outputs, and one decision 0.1 ns after the registering edge, and checks trk, ns, con and SL1/SL2 through each frame | closed in the logic: each input reaches 1 flip-flop (9 on the controller before the change, the same test), testbench 0 failures in 57,903 checks on RTL and gate level, ctrl_bench 0 failures in 827 checks. rclk now rises at fall c31 and the four outputs are registered once at rise c0, keeping the half cycle of decision time and the 94 ns of tracking (notes, design failures). The main comparator's outputs still reach 64 flip-flops, three at each decision's edge: its decision at 0 V exactly takes 10.1 ns at ss_cold and it regenerates 0.27 ns per factor e, so an output still moving at the register 31.25 ns after cclk's edge needs an input below ~1e-30 V (notes). The stock flow still closes: 0 routing violations, setup slack +0.37 ns and hold slack +0.16 ns over slow and fast with 5 % derate, 497 uW (`NUM_CORES=2 sh flow/run.sh`, this change; before it +0.27 / +0.09 ns, 531 uW). With this controller and R21's reduction (`signoff sim signoff/gelrange.toml convert peak --corner tt -j 2`, commit cd27a76): convert at tt 1.059 LSB as before, margin 10 codes, three of 18 codes moved by 1 LSB (846 to 845, 177 to 178, 11 to 10); peak ratio at tt 2.4827 against 2.8821, within the row (2.0) and the stretch (2.4) but a larger move than the review allows: the RPS part's frame 9 draws 159.5 uA against 108.5 (frames 11 and 12 53.2 and 58.2 against 44.7 and 51.8), the conventional peak 396.0 as before, the boundary part 99.9 against 117.2 uA. Cause (notes, design failures): the range is now chosen a whole cycle before tracking begins, against half a cycle; from the deck's input, frame 9 reads Vd = -0.432 V at the decision and -0.327 V when tracking starts, so it tracks from CDAC3's preset (0.473 V away) instead of CDAC2's (0.327 V), and its current follows that distance (337 against 332 uA/V); the other 15 frames choose alike at both instants. Under R20's rule a window that opens after the register's edge starts tracking a cycle after the decision; opening it earlier needs a cleared register state apart from an undecided comparator's, not built. CI on commit 1f49364 (this controller, the couplings kept, bit 6 binary): peak ratio 2.4815 / 2.4716 / 2.5114 at tt / ss_cold / ff_hot (2.88 / 2.93 / 2.79 before R20), convert 0.816 / 0.781 / 1.972 LSB, margins 11 / 13 / 7 codes, flow +0.37 / +0.16 ns. Open (signoff/pending, r20_peak): about 2.3 at the worst phase of the 15/32 fs sine (estimate) |
| R21 | the reduction took the couplings onto TOP under 1 fF to ground (bits 1 and 2 light by 0.15 and 0.30 LSB in every converter row); bit 6's halves carry 1.35 fF more coupling onto TOP than their units | layout/cdac_array_units.py keeps every coupling onto TOP as extracted and checks its own output against Magic's (it writes nothing if one is missing or changed); tester/tests/test_cdac_array_units.py: a known-answer netlist with couplings onto TOP in both orders, one missing, changed, moved or grounded, and an unreadable line | partly: the reduction keeps the 28 couplings onto TOP of Magic's netlist, 8 of them under 1 fF (VDDA 0.96, tgen 0.92, b2a 0.88, bt1 0.88, b2b 0.88, b1a 0.45, b1b 0.43, bt0 0.43 fF; `python3 layout/cdac_array_units.py` on the extraction of this change). Bench cdac now prints the weights of trim units 0 and 1 beside the bits' (in Cu of a lone kit MIM, 5.445 fF; tt, nominal): on Magic's netlist bits 1, 2, 6 weigh 1.07958, 2.16011, 34.4642 Cu and trim units 0, 1 1.07919, 2.16183 Cu (`signoff sim signoff/cdac_array.toml cdac --corner tt --samples 0`); on the reduced netlist the same to 0.02 % (1.07958, 2.16011, 34.4642, 1.07900, 2.16202: `signoff sim signoff/gelrange.toml cdac --corner tt`), where the earlier reduction gave 0.99925, 1.99947, 34.4642, 1.00002, 1.99985, bits 1 and 2 and trim units 0 and 1 7 to 8 % light, and the weights' DNL 0.414 LSB against 0.311 now. Bit 6's half weighs 34.464 Cu against 32 x 1.0695 = 34.22 from bits 7 to 9 (0.23 LSB heavy). Bit 6 made binary in the drawing (commit 0263dbf, layout/cdac_array.py): TOP's track runs over the gates onto TOP, on their source columns' mcons (bit 6's drain stubs ran beside TOP's for 3.3 um: 0.67 fF a half), and 17 / 16 units of halves A / B keep only 0.4 um of their met3 tab under the met4 strap (~0.042 fF less onto TOP each), so each half's coupling onto TOP, its gates counted, is 32 units' of bits 7 to 9 within 0.02 fF (Magic's netlist: 12.098 / 12.092 against 12.109 fF; 13.469 / 13.438 before). Bench cdac on Magic's netlist, nominal (`signoff sim signoff/cdac_array.toml cdac --corner C --samples 0`, extracted layout; before on commit 8dd50d3, after on 0263dbf): bit 6's error, both halves against 64 units of bits 7 to 9 (LSB = one such unit), +0.460 / +0.374 / +0.571 LSB before and -0.007 / -0.005 / -0.010 LSB after at tt / ss_cold / ff_hot (half B +1.31 / +1.30 / +1.31 fF before, -0.04 fF after); at tt bits 1, 2, 6 and trim units 0, 1 weigh 1.08041, 2.16177, 34.2167, 1.07926, 2.16215 Cu (1.07958, 2.16011, 34.4642, 1.07919, 2.16202 before), the same on the reduced netlist (`signoff sim signoff/gelrange.toml cdac --corner tt`, 0263dbf); dnl_lsb 0.085 / 0.075 / 0.086 LSB (0.311 / 0.242 / 0.370 before). The node at tt is 6241.7 fF against 6248.0 (-0.10 %: bit 6's extra and ~3 fF of TOP's wiring to VSS and to the gates' control lines are gone), so the code gain rises by about as much; the converter's rows and R22's margins were not run on it. `signoff run -j 2 signoff/cdac_array.toml` on the drawing of 0263dbf: SIGNOFF PASS, weight_dnl 0.083..0.180 / 0.094..0.180 / 0.104..0.198 LSB (5 samples; 0.306..0.397 / 0.252..0.352 / 0.382..0.466 before). The staircase row with the couplings kept (`signoff sim signoff/gelrange.toml staircase --corner C`, extracted; split by `python3 -m tester.staircase_floor`: the same 32 codes' least-squares gain and offset rounded by an ideal quantiser and scored as the row give its quantisation part, and every code lay within 1 LSB of that ideal quantiser's in every run here): before the couplings were kept, 1.258 / 1.032 / 1.806 LSB at tt / ss_cold / ff_hot, of which quantisation 0.806 / 0.742 / 0.000 (CI on commit c2e49d2); couplings kept, bit 6 still heavy: ff_hot 2.032 LSB, quantisation 0.839 (commit 8dd50d3's circuits), over the row's 2; couplings kept and bit 6 binary: tt 0.839 LSB, quantisation 0.548 (commit 808fb99), ff_hot 1.613 LSB, quantisation 0.548 (commit 2586239); CI on commit 1f49364: 0.839 / 0.903 / 1.613 LSB at tt / ss_cold / ff_hot, quantisation 0.548 / 0.613 / 0.548. An ideal quantiser scores 0 to 0.968 LSB on the row's 32 levels by its gain and offset (`python3 -m tester.staircase_floor --sweep G 1.2`, G 0.95 to 0.99: 0.48 to 0.94 at its best and worst offsets; 0 where a level's step is a whole number of codes, as at 0.9872), so the row's 2 LSB leaves about 1 LSB to the converter. Aim 1.4 LSB: met at tt and ss_cold, missed at ff_hot (1.613; 1.516 with quantisation 0.935 in CI on commit 892a209, whose bench clock reaches the logic at most 20 ps after each crossing: 0.871 / 0.903 / 1.516 LSB, quantisation 0.645 / 0.613 / 0.935; signoff/pending, reduction_weights). With these mends the model's rows read DNL 0.217 / 0.224 / 0.210 LSB (0.468 / 0.358 / 0.579 before) and SNDR at least 59.88 / 60.28 / 58.63 dB, the stretch's 57 now met at ff_hot (CI on commit 1f49364) |
| R22 | at ff_hot the over-range margin is 7 codes at trim word 16 and each unit below 16 takes ~0.54 code from each end, so words 2 and below clip | convert with both words at 0 and at 31 at every corner, printing the code margin | open; bench built, fix proposed and not applied (signoff/pending, over_range_all_words). Bench cdac_sample now takes its unit from the array (the DAC's whole swing over its 1022 units, on a floating array: 5.826 / 7.171 / 4.686 fF at tt / ss_cold / ff_hot, against a lone kit MIM's 5.445 / 6.790 / 4.304) and measures, on three samplers built as in the converter (bootstrap, topsw, 15 fF of top wire) at trim words 0, 16 and 31, the code gain k = C_s / C_swing = g VREF / D (g the sampled gain, D the DAC's whole swing on the same held node, so the hold capacitance cancels) and the code margin at +/-VREF before the comparator's offset, 511.5 - 511 k. Drawn array (Magic's extraction, reduced), other cells schematic; `signoff sim signoff/gelrange.toml cdac_sample --corner tt`, `... --corner ss_cold,ff_hot -j 2`, `signoff sim records/crossings.toml cdac_sample --corner x_ss_cold_rc_low,x_ff_hot_rc_high -j 2` and `... --corner x_tt_rc_low,x_ff_lowv_hot -j 1`, all on commit 01a29a5. k at words 0 / 16 / 31 (margin, codes): tt 0.9962 / 0.9801 / 0.9651 (2.4 / 10.7 / 18.3); ss_cold 0.9873 / 0.9717 / 0.9571 (7.0 / 14.9 / 22.4); ff_hot 1.0044 / 0.9882 / 0.9731 (-1.8 / 6.5 / 14.2); x_ss_cold_rc_low 0.9977 / 0.9821 / 0.9675; x_ff_hot_rc_high 0.9921 / 0.9760 / 0.9611; x_tt_rc_low 1.0028 / 0.9866 / 0.9715 (-0.9 / 7.3 / 15.1); x_ff_lowv_hot 0.9962 / 0.9803 / 0.9654. At word 16 the predicted margins, 10.7 / 14.9 / 6.5, stand beside the convert bench's 10 / 13 / 7 (CI on commit 4540cf8, which adds the comparator's offset and whole codes). One trim unit is 1.025 / 0.994 / 1.033 of the array's units, 0.51 / 0.50 / 0.52 code at each end. Sampled capacitance C_s runs from 978.2 units (ss_cold, word 31) to 1026.5 (ff_hot, word 0), 48.3 units, where 0.95..0.99 of 1022 leaves 40.9 (970.9 to 1011.8): the fixed part's spread over corners and crossings (978.2 to 994.5, 16.3 units) plus the trim's 31 units (30.8 to 32.0). So no shift of C_s alone fits: the trim must narrow to at most ~24.6 units (a unit of at most ~0.79 of today's). Added capacitance that neither samples nor swings does not help: it divides the sampled charge and the DAC's alike. A probe (plain ngspice on signoff's generated ff_hot deck of this bench, word 16, two samplers changed, not committed): 60 fF on TOP held on TOP while tracking and on VCM after moved k from 0.9882 to 0.9892 while the sampled gain fell 1.1 %; 60 fF to VSS (samples, does not swing) raised k to 1.0008 (+12.8 units, 60 fF over 4.686). What lowers k is capacitance taken out of the sampled one. Proposal, in the array (schematic and drawing together; not applied here, the drawing is not changed in this step): (1) the trim's switched units halved, 0.5 / 1 / 2 / 4 / 8 Cu, the other halves of today's 1..16 Cu (15.5 Cu) with their bottoms on the trim's shared node for good (on TOP while tracking, on VCM after: they hold no charge and do not swing), so that C_s(w) = C_s(31) + (31 - w) tau / 2; (2) the 2 dummy units' bottoms moved from VSS to that node (each taken as a lone kit MIM, 0.93 of the array's unit: -1.84 to -1.89 units of C_s at every word). On the measured C_s(31) and tau, k then runs from 0.9553 (ss_cold, word 31: 978.19 - 1.89 = 976.30 units) to 0.9870 (ff_hot, word 0: 994.53 + 16.00 - 1.84 = 1008.69), predicted margins 7.2 to 23.4 codes; tt 0.9633 to 0.9788; the crossings 0.9592 to 0.9853 (x_tt_rc_low, word 0: 8.0 codes). Halving the trim alone would leave ff_hot's word 0 at 0.9888, 1.2 units under the window's top. Every MIM stays on TOP and only bottoms move, so the node, and with it each preset, stays where it is: PRESET_MASK as it is (355). Had the node grown by dC instead, the mask keeping the presets is 355 (C_node + dC) / C_node, 359 for 1 %. A third of the drawn node with its switches and wire reads 358.8 / 360.3 / 362.2 units at ss_cold / tt / ff_hot (this bench; signoff/pending, preset_mask, R24). Costs: the trim's reach halves to about -4.1 / +3.8 LSB at full scale from word 16, against the plan's budget for an untrimmed spread of -8 / +7.5 LSB (section Budgets, gain mismatch; the simulated spread is 0.13 LSB); the tester's nominal step (0.5 LSB) and its accepted range (0.3..0.8) halve with it; the 0.5 Cu unit is a MIM of half the area, to be drawn. Not run: the convert bench with both words at 0 and at 31 (the case asked), which needs the changed array Built apart from main on the branch r22b (commit d7a0265: the proposal above, and bit 4's driver PMOS at 0.84 um after the array's sign-off failed weight_dnl at ss_cold sample 4 with it at 0.42): the array's sign-off passes; bench convert_ends (`signoff sim signoff/gelrange.toml convert_ends --corner tt,ss_cold,ff_hot -j 3`, extracted) gives margins of 12 / 14 / 8 codes at word 0 and 19 / 22 / 16 at word 31; the trim at ss_cold works at the halved step (0.082 LSB, 2 samples); but the staircase at ff_hot reads 2.129 LSB, over the row's 2, in R24's pattern (notes, design failures), so it waits for R24 |
| R23 | the wake-up left out the presets (the VCM buffer reaches 1 mV after 10.0 to 16.9 us) | wakeup bench printing each frame's preset error at every corner and at x_ff_hot_rc_high | closed: the bench (24 frames) prints each frame's largest preset error and judges the presets within their steady error (the largest of the last four frames, +1 mV); the wake-up is the first conversion from which codes, flags and presets are right. tt (`signoff sim signoff/gelrange.toml wakeup --corner tt`, commit cd27a76): codes and flags from conversion 7, presets from 14, 15.17 us from the supply ramp (14.91 from the reset's release); ss_cold and ff_hot (`signoff sim signoff/gelrange.toml wakeup --corner ss_cold,ff_hot -j 2`) and x_ff_hot_rc_high (`signoff sim records/crossings.toml wakeup --corner x_ff_hot_rc_high`), commit 8dd50d3's circuits: ss_cold codes from 8, presets from 17 (~420 mV in frames 1 to 8, 67 mV in 9 to 12, 23.4 in 13, 6.18 in 14 to 16 against a steady 4.78 mV), 18.17 us (17.91 from reset); ff_hot codes from 4, presets from 13 (~394 mV in 1 to 6, 31 in 7 and 8, 12.2 to 14.6 in 9 to 12, steady 12.0 mV), 14.17 us (13.91); x_ff_hot_rc_high, the VCM buffer's slowest start: codes from 8, presets from 17 (~367 mV in 1 to 8, 67 in 9 to 12, 18.4 in 13, 9.0 to 10.1 in 14 to 16, steady 7.13 mV), 18.17 us (17.91). The presets come right in steps: an idle CDAC is preset again only after its own conversion or at the refresh every eighth frame, so the figure moves by a frame at a time. At ff_hot an idle CDAC's preset drifts ~0.8 mV a frame between refreshes (frames 17 to 20: 9.5 to 12.0 mV). Before R23 the datasheet gave 8.2 / 9.2 / 5.2 us, codes and flags only, on the schematic array. No power-down mode, so no start-up boost |
| R24, R25 | at ff_hot CDAC1's and CDAC3's codes sit 1 to 2 codes off a static-weight model and the code steps backwards across the range flip at +VREF/3 | the staircase bench's boundary_step_lsb at every corner (not built) | open, narrowed by probe decks at ff_hot (not committed; notes, design failures, R24): the DAC's steps and the sampled values of CDAC1 and CDAC2 agree within 0.05 LSB, and idle-switch and bootstrap leakage is under 0.07 mV a conversion; the main comparator's last decisions do not follow residues under ~0.7 mV, because its turn-on kicks both top plates ~12 mV and the plates' unequal bottom-plate paths turn that into a pattern-dependent differential move (+0.39 / +0.57 mV at codes 596 / 678, ~0 at 512, 0.3 ns after cclk rises) inside its ~1 ns decision; sarcmp alone, on ideal plates, decides every residue from -1.0 to +1.0 mV by its sign. Fix not built (signoff/pending, boundary_step) |
| smaller | the rngcmp row of the plan had OUTP falling | the plan's revision 4 | closed: the plan's rngcmp row now has OUTP rising, as the cell, its bench and the interface document do (pending plan_rngcmp_polarity removed) |
| smaller | the VCM buffer's phase margin is judged by no row | the plan's budget (revision 4): >= 60 degrees at every corner and crossing | met: 69.2 / 75.8 / 64.4 degrees at tt / ss_cold / ff_hot (bench vcmbuf) and 67.1 to 75.8 at the six crossings (section Crossings: `signoff sim records/crossings.toml vcmbuf --corner X`, commit 1240c05; cells/vcmbuf.sp and cells/ladder.sp unchanged since) (pending vcmbuf_phase_margin removed) |
| smaller | VDDD and VDDA are two pins tied together in every bench | the datasheet's pin table and operating conditions | done: one supply on two pins (datasheet, Pins and Operating conditions) |
| smaller | the array's MSB settling was measured with kit buf_2 drivers | bench cdac_ctldrv: two drawn arrays (extracted, C only) as one CDAC's sides, each bit-9 line through one ctldrv stage into both arrays' inputs, as the converter drives them (bench cdac keeps its buf_2 drivers, since the array's own sign-off holds no other cell) | met, thinly: the MSB half settles to 0.1 % of VREF in 19.93 ns rising and 8.86 ns falling at ss_cold against the plan's 20 ns (9.48 / 5.33 at tt, 5.73 / 3.95 at ff_hot; `signoff sim signoff/gelrange.toml cdac_ctldrv --corner ss_cold,tt,ff_hot`, this change), against 19.1..19.6 ns with buf_2 drivers; wire resistance, not extracted, would add |

## Crossings

Each block's shortest bench, run once at six crossings of process, supply, temperature and
passives that the specification's ranges allow beyond its three corners, VREF 1.2 V at every one.
The configuration records/crossings.toml includes the sign-off configuration and adds the six
corners; it is no sign-off configuration, and no row is judged at them: the budgets below are those
of "Gelrange architecture" (plan, revision 3: "Blocks and ports", and the controller's rngcmp budget
in notes, design failures) and of the cell headers, compared here by reading. Every figure:
`signoff sim records/crossings.toml BENCH --corner X -j 1`, schematic, cells and block benches as in
commit 1240c05, at most two runs at once; the run column gives each bench's wall time a run (CPU
time, user and system, 0.84 to 1.09 of it, from /usr/bin/time). Crossing 1 is the specification's
ss_cold under its own name: its figures equal the cell headers' ss_cold figures in every block,
which shows the added corners reach the benches as meant. In each cell the figures follow the
order of the second column.

| block | figures, budget | 1 x_ss_cold_rc_high: ss, 1.62 V, -40 C, res and cap high (equals ss_cold) | 2 x_ff_lowv_hot: ff, 1.62 V, 125 C, res and cap typical | 3 x_ss_cold_rc_low: ss, 1.62 V, -40 C, res and cap low | 4 x_ff_hot_rc_high: ff, 1.98 V, 125 C, res and cap high | 5 x_tt_rc_high: tt, 1.8 V, 27 C, res and cap high | 6 x_tt_rc_low: tt, 1.8 V, 27 C, res and cap low | run |
|---|---|---|---|---|---|---|---|---|
| bootstrap | Ron, largest over VIN 0..1.2 V (<= 500 ohm, stated at ss_cold) / turn-on, TRK to 90 % of the gate (<= 3 ns) / feedthrough of a 1.2 V VIN step in hold (<= 0.47 mV, 0.2 LSB) / largest oxide voltage, all devices g5v0d10v5 / lowest bottom plate Y (no forward-biased junction) / own draw from VIN at turn-on (no budget) | 425 ohm / 1.99 ns / 0.000 mV / 2.95 V / -0.17 V / 12.8 uA | 497 ohm, 3 ohm inside the budget: the worst Ron of any corner or crossing / 1.46 ns / 0.037 mV / 2.87 V / -0.11 V / 16.0 uA | 449 ohm / 2.03 ns / 0.000 mV / 2.93 V / -0.17 V / 12.2 uA | 342 ohm / 1.02 ns / 0.033 mV / 3.23 V / -0.14 V / 23.0 uA (three corners: at most 22.5) | 334 ohm / 1.25 ns / 0.001 mV / 3.08 V / -0.11 V / 19.0 uA | 344 ohm / 1.26 ns / 0.001 mV / 3.06 V / -0.10 V / 18.6 uA | bench bootstrap; 7.2..14.7 s |
| cdac_array | a 256-Cu half's bottom plate to 0.1 % of VREF, rise / fall (<= 20 ns at ss_cold) / Cu; top-plate node in the conversion state (no budget) / largest bit weight's distance from binary (header: within 0.02 Cu) / DNL from the bit weights, no mismatch (row dnl, with mismatch: <= 0.9 LSB) | 15.1 / 6.1 ns / 6.79 fF; 7173 fF = 1056.3 Cu / 0.016 Cu / 0.007 LSB | 4.8 / 3.8 ns / 5.45 fF; 5753 fF = 1056.5 Cu / 0.012 Cu / 0.010 LSB | 9.7 / 3.9 ns / 4.30 fF; 4550 fF = 1057.2 Cu / 0.009 Cu / 0.011 LSB | 5.8 / 4.0 ns / 6.79 fF; 7172 fF = 1056.2 Cu / 0.016 Cu / 0.014 LSB | 8.3 / 4.4 ns / 6.79 fF; 7172 fF = 1056.3 Cu / 0.008 Cu / 0.006 LSB | 5.3 / 2.8 ns / 4.30 fF; 4550 fF = 1057.0 Cu / 0.006 Cu / 0.009 LSB | bench cdac, the array alone; 70..114 s |
| sarcmp | decision at 0.6 mV (<= 20 ns at ss_cold) / at 0 V exactly (regenerates to one side; both outputs at a rail 31 ns after CLK) / energy a decision at 0.6 mV and 1.2 V, at 0 V in brackets (<= 0.4 pJ) / offset, nominal devices (<= 5 mV with mismatch) / input noise, .noise estimate (<= 0.6 mV rms) | 3.9 ns / 10.1 ns, at the rails / 0.18, 0.28 pJ (0.19) / -0.02 mV / 254 uV | 1.5 ns / 2.5 ns, at the rails / 0.25, 0.32 pJ (0.30) / +0.02 mV / 496 uV | equal to crossing 1 to the last digit (the bench's passives are ideal and the cell has none) | 1.5 ns / 2.5 ns, at the rails / 0.34, 0.42 pJ (0.45): over the 0.4 pJ budget at 1.2 V and at 0 V / -0.02 mV / 501 uV | 2.1 ns / 3.2 ns, at the rails / 0.24, 0.33 pJ (0.27) / -0.02 mV / 349 uV | equal to crossing 5 to the last digit | benches sarcmp; sarcmp_noise (noise); 35..49 s; 4..8 s |
| rngcmp | decision at 20 mV beyond the threshold, above / below (<= 8.5 ns at ss_cold, the controller's budget; the plan's 10) / energy near the threshold (<= 0.1 pJ) / threshold error, nominal devices (<= 15 mV at 3 sigma with mismatch) / threshold's move over input common modes VREF/2 +/- 50 mV (R19, open) / sign (correct for inputs 0..VREF) / peak current in a 1 kohm source at Vd = +/-1.2 V (no budget) | 7.2 / 7.8 ns / 0.095 pJ / +0.3 mV / 101.8 mV / wrong at (1.2, 1.2) V, right in every other case / 20.6 uA | 4.5 / 4.6 ns / 0.131 pJ: over 0.1 / +2.1 mV / 103.5 mV / wrong at (1.2, 1.2) V / 21.0 uA | 7.2 / 7.8 ns / 0.095 pJ / -0.3 mV / 101.8 mV / wrong at (1.2, 1.2) V; the exact tie (0.8, 0.4) V goes to OUTP, as a threshold 0.3 mV low gives (the bench prints sign_ok_exact = 0, at the other crossings 1) / 20.6 uA | 4.7 / 4.9 ns / 0.195 pJ: over 0.1 / +2.4 mV / 102.5 mV / wrong at (1.2, 1.2) V / 23.8 uA | 5.2 / 5.5 ns / 0.129 pJ: over 0.1 / +1.3 mV / 101.9 mV / wrong at (1.2, 1.2) V / 22.8 uA | 5.2 / 5.5 ns / 0.129 pJ: over 0.1 / +0.6 mV / 101.8 mV / wrong at (1.2, 1.2) V / 22.8 uA | bench rngcmp (the ladder cell gives REFP, REFN); 42..76 s |
| topsw | preset from 0.4 V away to within 1 mV of VCM (<= 60 ns) / connect: top-to-comparator difference within 1 mV (~10 ns) / left on release, differential; common mode (charge injection equal on both sides) / connect at Vd = 0.6 V, differential against ideal switches (no budget) | 20.8 ns / 5.3 ns / 0.000; -1.1 mV / -0.7 mV | 13.6 ns / 1.2 ns / 0.000; -0.3 mV / -2.1 mV | 16.8 ns / 4.2 ns / 0.000; -1.4 mV / -1.0 mV | 10.5 ns / 0.7 ns / 0.000; -1.2 mV / -1.7 mV | 14.0 ns / 1.0 ns / 0.000; -1.5 mV / -1.2 mV | 11.5 ns / 0.8 ns / 0.000; -1.9 mV / -1.5 mV | bench topsw; 5.6..17.7 s |
| ladder | VREF current (<= 2 uA) / residual 1 us after the bench's kicks, VCM 20 fC; R1 and R2 5 fC (settled to 1 mV before the next use) / largest tap error, nominal / VCM's return to within 1 mV after 2 pC on the tap alone (no budget: the VCM buffer now carries the presets) / VCM noise at 1 kHz (the resistors make noise) | 1.55 uA / 1.36; 1.17 mV: over 1 mV / -0.010 mV / 10.9 us / 50 nV/rtHz | 1.51 uA / 1.45; 1.26 mV: over 1 mV / -0.010 mV / 10.2 us / 66 nV/rtHz | 2.07 uA: over the 2 uA budget / 1.24; 1.09 mV: over 1 mV / -0.014 mV / 6.7 us / 43 nV/rtHz | 1.33 uA / 1.46; 1.25 mV: over 1 mV / -0.009 mV / 12.7 us / 70 nV/rtHz | 1.46 uA / 1.40; 1.20 mV: over 1 mV / -0.010 mV / 11.6 us / 58 nV/rtHz | 1.95 uA / 1.30; 1.14 mV: over 1 mV / -0.013 mV / 7.1 us / 51 nV/rtHz | bench ladder; 1.4..3.2 s |
| vcmbuf | VDDA power, quiet (no block budget) / phase margin, the smaller of plates off and on (judged by no row) / error 10 ns before the next preset after a 2.15 pC kick, the larger sign, and at the end of the 156 ns preset (R18: within a few mV through a flush) / DC error against VREF/2, buffer and ladder / start-up from a 50 ns ramp to within 1 mV (no budget; it sets the wake-up) | 8.0 uW / 75.8 deg / 1.24 mV; 18.0 mV: over a few mV / +0.42 mV / 14.6 us | 11.9 uW / 71.6 deg / 0.17 mV; 17.8 mV: over a few mV / -0.67 mV / 13.0 us | 10.5 uW / 72.4 deg / 0.04 mV; 18.8 mV: over a few mV, the largest of any corner or crossing / +0.41 mV / 8.7 us | 16.4 uW / 68.2 deg / 0.22 mV; 16.2 mV: over a few mV / -0.16 mV / 16.9 us, the longest of any corner or crossing (three corners: 10.0..14.6) | 12.0 uW / 71.0 deg / 0.09 mV; 16.6 mV: over a few mV / +0.05 mV / 15.0 us | 15.7 uW / 67.1 deg / 0.06 mV; 17.5 mV: over a few mV / -0.01 mV / 9.0 us | bench vcmbuf (with the ladder cell); 5.0..11.8 s |

What the crossings add to the three corners:
- New misses: the ladder draws 2.07 uA from VREF at x_ss_cold_rc_low, over the plan's 2 uA (its
  header takes res low at 125 C as the largest current, 1.78 uA at ff_hot; the units' resistance
  is lowest at -40 C); 1.95 uA at x_tt_rc_low.
- Misses already met at the three corners, here too: rngcmp's energy, 0.13 to 0.195 pJ at four of
  the six crossings (signoff/pending, key rngcmp_energy); sarcmp's 0.42 pJ at 1.2 V and 0.45 pJ at
  0 V at x_ff_hot_rc_high (sarcmp_energy); rngcmp's wrong sign at (1.2, 1.2) V
  (rngcmp_common_mode) and its 101.8 to 103.5 mV threshold move (R19); the ladder's kick residuals
  over 1 mV in its bench; the VCM buffer's 16.2 to 18.8 mV at the end of a flush's preset
  (vcm_flush_recovery).
- Near the budget or beyond the three corners, with no miss: the bootstrap's Ron is worst fast,
  hot and at the low supply (497 ohm at x_ff_lowv_hot), not at ss_cold where the plan states its
  500 ohm; the VCM buffer's start-up takes 16.9 us at x_ff_hot_rc_high (the tap's resistance and
  capacitance both high), so the wake-up there is likely later than the three corners' 9.2 us at
  most (the wakeup bench was not run at the crossings); rngcmp's nominal threshold error rises to
  +2.1 / +2.4 mV at the two fast crossings (+1.0 at tt), on top of a mismatch spread that already
  reaches ~17 mV at mean + 3 sigma at tt against the 15 mV (rngcmp_threshold).
- Not run at the crossings: cdac_sample (sampled gain, trim step), the converter's benches (convert,
  peak, wakeup, refresh, power, trim, staircase), any mismatch sample, and the drawn array's
  extracted netlist (whose MSB settling at ss_cold is 19.1..19.6 ns against the 20 ns budget at
  the three corners: bench cdac, signoff/cdac_array.toml).

## Planted faults

Each is a slip that a designer could make, written as a patch in tests/faults/ that `signoff run`
applies to a copy of the project; it must turn a passing item into a failing one.

| fault | configuration | the slip | caught by | run |
|---|---|---|---|---|
| topsw_pmos_gate | signoff/gelrange.toml | the PMOS half of the TOPN-to-CMPN transmission gate in topsw takes CON on its gate instead of conb (a copy-and-paste slip) | function_tt (convert at tt; since this change the convert bench runs its three parts side by side, 9.3 us of simulated time the longest, where it ran 22.5 us in one deck) | `.ci/run`, each run of `signoff run signoff/gelrange.toml` |
| cdac_driver_width | signoff/gelrange.toml | cells/cdac_array.py's driver-sizing rule gives the PMOS the NMOS's factor, 3.0 um per 256 units, where its note asks for 12, so every half's pull-up to VREF is about four times weaker; the fault's build types the array out and draws it again, so its layout still matches | dnl (bench model): at ss_cold the model_cdac bench reads the halves B short even 58.5 ns after their edges: DNL 2.32 and 4.88 LSB and SNDR 42.8 and 42.7 dB for mismatch samples 1 and 2, the trim still done (words 10 to 20) | `signoff sim signoff/gelrange.toml model --corner ss_cold --samples 2` on a copy of the tree with the patch applied and its build run by hand, with the model_cdac of commit 9a249e4; tt and ff_hot not run on it; the CI run of this change plants it through `signoff run`, which judges all three corners. Tried first and dropped: the PMOS at 1.2 um per 256 units (the model's trim stopped: a transition not bracketed, so no value and no catch), at 4.0 (the same at ss_cold), at 6.0 (caught at ss_cold while model_cdac read the steps 28.5 ns after their edges; not tried with the settled reads), and the sampling switch's width typed 1.6 for 16 (the trim stopped; notes, design failures) |
| code_not_reset | signoff/gelrange.toml | the reset branch of the controller's output register loses its line for the code, leaving CODE unknown from power-up until the first conversion ends | ctrl_reset | the same |
| cdac_b5a_via_on_b6a | signoff/cdac_array.toml | in layout/cdac_array.py, the via2 under one unit of bit 5's half A (array column 30, row 7, the last before bit 6's half A) goes onto the next met2 track of the column, bit 6's half A's: the drawing stays DRC-clean and the script's unit count (of placed units, not of their wiring) still agrees, but half A of bit 5 holds 15 Cu and half A of bit 6 holds 33; the fault's build redraws the array in the copy | lvs:cdac_array: "XC6A is cap_mim_m3_1 area=72 in the schematic and area=74.25 in the layout; XC5A ... area=36 ... and area=33.75" (1 % tolerance on sizes) | `signoff run -j 3 signoff/cdac_array.toml`: SIGNOFF PASS, faults 1 of 1 caught. The same slip also fails weight_dnl: 1.217 and 1.205 LSB at tt for mismatch samples 1 and 2 against 0.328 and 0.329 for the clean array (`signoff sim signoff/cdac_array.toml cdac --corner tt --samples 2` on the extracted array of a copy with the patch applied; ss_cold and ff_hot not run on it) |

A one-unit slip of the same kind in bits 7 to 9 (64 to 256 Cu a half) changes a half's size by
1.6 % or less, and bit 9's 0.4 % is inside LVS's 1 % tolerance on sizes: there only weight_dnl
would stand, and it was not tried on such a slip.
