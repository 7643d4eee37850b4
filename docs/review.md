# Gelrange review table

The project's own record of the design reviews (Gelrange design review of the plan: findings R1 to
R11 of the plan, revision 1 to 2, and R12 to R19 of the review of the first cut). Each finding names the bench case or test that shows
whether it is closed, and its result with the run that made it. "Schematic" runs simulate the
whole converter or a block as transistors with estimated wire loads; nothing here comes from an
extracted layout or from the model, neither of which exists yet. The second round of review is
in the document "Gelrange design review: second round".

| id | finding | case that shows it | result |
|---|---|---|---|
| R1 | presets without an absolute common mode drift by 25 to 60 mV a conversion | peak bench prints `preset_err_mv` (RPS part) and `boundary_preset_err_mv` (boundary part), the largest error of any CDAC's top plates against its preset 1 ns before each RPS range choice, at every corner, from settled references | closed for the peak bench's cases: 4.5 / 3.1 / 11.3 mV in the RPS part (frames 3..18, after the mode change's flush) and 3.8 / 2.9 / 7.2 mV in the boundary part (frames 1..4, after the reset's flush) at tt / ss_cold / ff_hot (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic). The first cut's 169 mV was the references' start-up (R12); a reset that left the top plates floating then cost 276 mV at ff_hot, now held at VCM in reset (notes, design failures). Open with R18 (the input's common mode off VREF/2) |
| R2 | a late range decision moved sampling mid-track | convert levels 12 mV either side of both boundaries (flags not judged, codes judged), at the rngcmp's measured threshold (nominal error 0.3 to 1.4 mV, bench rngcmp); the held-undecided and conflicting range comparator cases in the controller's testbench | closed for the bench's cases: the codes at the four levels 12 mV from a boundary lie within the row's 0.71 / 0.50 / 1.78 LSB largest code error at tt / ss_cold / ff_hot, and the flags at the four levels 35 mV from a boundary are all right (`make test` in CI, `signoff run signoff/gelrange.toml`, commit 128dfc5, schematic); the controller's testbench passes its held-undecided and conflicting cases (`make -C rtl test`, RTL and gate level, in CI) |
| R3 | code gain above 1 clipped the codes | convert levels at Vd = +/-VREF print `code_margin_lsb` at every corner | closed: `code_margin_lsb` 17 / 18 / 15 codes at tt / ss_cold / ff_hot (`make test` in CI, `signoff run signoff/gelrange.toml`, commit 128dfc5, schematic) |
| R4 | selected trim units charged through a VIN path | peak bench: the RPS part holds trim words 31/0 on CDAC1/CDAC3, the boundary part 0/31, each from the start | closed: RPS part 136 / 128 / 140 uA, boundary part 115 / 109 / 143 uA at tt / ss_cold / ff_hot, against conventional 389 / 379 / 379 uA (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic) |
| R5 | Vd = 0 exactly could leave the comparator undecided | convert level Vd = 0; sarcmp bench at 0 V exactly | closed: Vd = 0 converts to 511 / 512 / 511 with READY at every corner (`make test` in CI, `signoff run signoff/gelrange.toml`, commit 128dfc5, schematic); sarcmp at 0 V exactly regenerates to one side in 3.2 / 10.1 / 2.5 ns (bench sarcmp, schematic, figures in the cell's header) |
| R6 | first use after reset or a mode change started from an unrelated state | peak bench prints `first_rps_ua`, the first conversion after the mode change, and the boundary part's frame 1 is the first after the reset's flush; convert starts from power-up | closed: `first_rps_ua` 57 / 51 / 61 uA, the boundary part's frame 1 110 / 108 / 108 uA at tt / ss_cold / ff_hot, against the conventional peak of 389 / 379 / 379 uA (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic); convert converts from power-up (its result in R2) |
| R7 | boosted gate stressed 1.8 V oxide; bulk on VIN forward-biased | bootstrap bench prints `oxide_max_v` at every corner: every device of the cell is now thick oxide (g5v0d10v5), so no 1.8 V device is left to stress; the switch's bulk is VSS in every phase | closed: largest \|Vgs\|, \|Vgd\|, \|Vgb\| 3.07 / 2.95 / 3.20 V, all on 5 V devices, bottom plate Y no lower than -0.17 V, VIN draw at turn-on at most 22.5 uA (bench bootstrap, schematic, cells of commit 291a60b; figures in the cell's header) |
| R8 | longer wires to CDAC1/3 on the top plates gave a systematic gain offset | topsw sits at each CDAC; the estimated wire loads in the top level put the long runs (120 fF for CDAC1 and CDAC3, 60 fF for CDAC2) on CMPP/CMPN, 15 fF on each top plate | closed by construction in netlist/gelrange.py; the gain effect is measured by the trim bench (below) |
| R9 | the older reference model's capacitor mismatch fails DNL | model DNL with the older figure, by a make target | pending: the model is not built |
| R10 | trim words rounded apart leave up to 0.73 LSB | tester tests with known gains in both orders (`test_swapped_order_gives_swapped_words`, `test_words_are_chosen_together`, `test_a_factor_of_two_in_the_error_is_seen`) | pass (pytest, in CI); joint choice leaves at most 1/3 LSB between any two CDACs over a grid of errors |
| R11 | simulation budget; timing at typical capacitance | README records each bench's CPU time; timing benches of the blocks (cdac settling, bootstrap turn-on and Ron, comparator decision) run at ss_cold with cap high | CPU time per bench and corner, and of one conversion: README, "Simulation cost". At ss_cold (cap and res high): a 256-Cu half of cdac_array settles to 0.1 % in 15.1 ns (<= 20), the bootstrap turns on in 1.99 ns (<= 3), sarcmp decides 0.6 mV in 3.9 ns (block benches cdac, bootstrap, sarcmp, schematic). CI takes longer than the plan's 30 minutes (README): open |

## Review of the first cut (R12 to R19)

Findings of "Gelrange design review of the plan", section "Review of the first cut". Rows say what
has been done about each so far; those not yet worked on say so.

| id | finding | case that shows it | result |
|---|---|---|---|
| R12 | the references start from 0 with tau ~4 us; the peak and power windows lay in that start-up | the benches of steady-state figures start from settled references (benches/fixture.sp, settled = 1); the wakeup bench (benches/wakeup.sp, tester/wakeup_post.py): from a 50 ns supply ramp and the reset's release, RPS mode, four DC levels 35 mV either side of both boundaries in turn, prints the READY time of the first conversion from which on every code lies within 1 LSB of its level's last code and every flag is right | closed: the VCM tap now feeds only the VCM buffer and keeps 3.6 pF, so the references start in 10 to 15 us (bench vcmbuf: 12.0 / 14.6 / 10.0 us to within 1 mV at tt / ss_cold / ff_hot, 32 / 38 / 27 us before); wake-up 8.2 / 9.2 / 5.2 us at tt / ss_cold / ff_hot from the supply ramp (conversions 7 / 8 / 4; before them flags of the levels 35 mV from a boundary are wrong while R1 and R2 settle) (`signoff sim signoff/gelrange.toml wakeup --corner C`, schematic, this change). Power-up from a ramp stays in convert |
| R13 | the peak bench's phase steps charged the input pins (761 uA) inside the window | peak bench in three parts: a continuous sine (peak_rps.sp), phase moves of at most half a turn over 20 cycles while no CDAC tracks (peak_bnd.sp), conventional (peak_cs.sp) | closed: `ratio` 2.86 / 2.97 / 2.65 at tt / ss_cold / ff_hot (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic); the largest RPS current is drawn by the RPS part's frame 16 (frame 4 of the boundary part at ff_hot). Of the four choices 5 mV before a crossing, the two on rising |Vd| went to the CDAC being entered at every corner (the sine crosses the boundary about 1.5 ns after rise c0, within the range comparators' decision time); the two on falling |Vd| went to CDAC2 at tt and ss_cold and to the CDAC being left at ff_hot |
| R14 | the trim assumes 0.5 LSB a unit, the array gives 0.54 | tester tests with a stand-in whose unit is 1.08/1024 (0.54 LSB), errors of +/-6 LSB, unequal steps in both orders, a trim that moves nothing | closed: the procedure measures each trimmed CDAC's step from the gain at its new word (over at least 3 units), solves the words again with it and verifies again if they change; a verification bracket that misses moves (tester/trim.py). The new tests fail 5 of 12 on the previous procedure and pass on this one (`python3 -m pytest tester`, run here both ways). On transistors the trim bench at tt with nominal devices ran its 46 conversions and left 0 LSB (the three CDACs alike; run with the range comparator that was tried and taken out, which plays no part in conventional mode); not yet run at the row's condition on this change (signoff/pending, gain_mismatch) |
| R15 | a trim change without a preset moved an idle CDAC's preset by up to ~17 mV | the interface states the words are static in RPS mode (changed in conventional mode or across a reset); the peak decks hold their words from the start; the production trim changes them in conventional mode only | closed for the benches by the interface rule ("Gelrange: block interfaces and controller timing", trim); no controller change |
| R16 | the block benches are in no configuration | `signoff sim signoff/gelrange.toml BENCH --corner C` for bootstrap, cdac, cdac_sample, sarcmp, sarcmp_noise, rngcmp, topsw, ladder and vcmbuf; `make blocks CORNER=C` runs them all | closed: each is a [[bench]] of signoff/gelrange.toml (no row uses them, so `signoff run` leaves them out). Run on this change: ladder, vcmbuf and rngcmp at tt, ss_cold and ff_hot, cdac and cdac_sample at tt; bootstrap, sarcmp, sarcmp_noise and topsw, whose cells did not change, were not rerun |
| R17 | ~65 CPU-s per simulated us, three quarters in the kit buffers | a 5.4 us copy of the convert deck (flush and four conversions, tt) before and after, side by side; the convert bench's figures | partly: one ctldrv stage (an inverter with buf_1's output devices) a switching line, fed the complement by the controller's digital model; pins, trim words and comparator outputs without a stage. 582 CPU-s before, 245 after (ngspice rusage: 40,573 iterations, 9,812 accepted points, 76 % device loading, 28 s expanding subcircuits), the same codes but one (Vd = 0: 512 before, 511 after); function 0.842 / 0.502 / 1.779 LSB at tt / ss_cold / ff_hot with the new interface alone, as before it (`signoff sim signoff/gelrange.toml convert --corner C`, schematic). ~39 CPU-s of transient a conversion under that load, not the 20 aimed at (signoff/pending, key sim_cost) |
| R18 | the preset reference sags at flush and refresh and follows the input's common mode | bench vcmbuf (a 2.15 pC kick every 1 us at input common modes VREF/2 +/- 50 mV, loop gain and phase margin at every corner); peak bench's preset errors; the refresh benches (a DC input, frames after a flush and a refresh against steady ones, at VREF/2 - 50 mV, VREF/2, VREF/2 + 50 mV) | partly: VCM comes from a buffer (cells/vcmbuf.sp, 13.6 uW at tt, phase margin 69 / 76 / 64 degrees, error 10 ns before the next preset under 1.3 mV at every corner); the peak bench's preset errors fell to 1.9 / 1.2 / 8.1 mV at tt / ss_cold / ff_hot (from 4.5 / 3.1 / 11.3); the refresh benches at tt: the frame after the flush and the frame after a refresh draw at most 4.7 / -0.4 / +3.1 % over steady frames at VREF/2 - 50 mV / VREF/2 / VREF/2 + 50 mV (88.2 against 84.2 uA at the worst; `signoff sim signoff/gelrange.toml refresh_lo refresh_mid refresh_hi --corner tt`, schematic), within the 10 % asked for; VCM's lowest over those frames 12.8 / 5.6 / 0.3 mV below VREF/2; not run at ss_cold and ff_hot. At the end of a flush's preset the plates still sit 13..18 mV off at +/-50 mV of common mode (signoff/pending, key vcm_flush_recovery) |
| R19 | the range threshold moves with the input's common mode | bench rngcmp: threshold by bisection at input common modes VREF/2 - 50 mV, VREF/2, VREF/2 + 50 mV at every corner (thr_cm_shift_mv) | open: the comparator moves 101.8 / 101.8 / 102.5 mV at tt / ss_cold / ff_hot (its INN and REFN devices sit below threshold, so it compares INP with REFP alone; `signoff sim signoff/gelrange.toml rngcmp --corner C`, schematic); at a boundary that would take the peak ratio to ~1.9 by estimate (not simulated: the peak bench runs at VREF/2). A switched-capacitor front end cut the move to 0.15 / 5.4 / 0.07 mV in its bench, but in the converter at ss_cold sent Vd = +1.14 V to CDAC2 (convert, frame 2) and was taken out again (notes, design failures; signoff/pending, key rngcmp_input_common_mode) |
