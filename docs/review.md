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
| R12 | the references start from 0 with tau ~4 us; the peak and power windows lay in that start-up | the benches of steady-state figures start from settled references (benches/fixture.sp, settled = 1: supplies and VREF up in the initial operating point, the ladder's taps at their DC values, the top plates and comparator inputs at the VREF/2 that the reset holds); peak bench's preset errors (R1) | partly: peak, power and the tester's trim and staircase decks start settled; peak's preset errors within 11.3 mV at every corner (R1). No bench prints the wake-up time yet (signoff/pending, key wake_up) |
| R13 | the peak bench's phase steps charged the input pins (761 uA) inside the window | peak bench in three parts: a continuous sine (peak_rps.sp), phase moves of at most half a turn over 20 cycles while no CDAC tracks (peak_bnd.sp), conventional (peak_cs.sp) | closed: `ratio` 2.86 / 2.97 / 2.65 at tt / ss_cold / ff_hot (`signoff sim signoff/gelrange.toml peak --corner C` at tt, ss_cold and ff_hot on the commit that holds this row, schematic); the largest RPS current is drawn by the RPS part's frame 16 (frame 4 of the boundary part at ff_hot). Of the four choices 5 mV before a crossing, the two on rising |Vd| went to the CDAC being entered at every corner (the sine crosses the boundary about 1.5 ns after rise c0, within the range comparators' decision time); the two on falling |Vd| went to CDAC2 at tt and ss_cold and to the CDAC being left at ff_hot |
| R14 | the trim assumes 0.5 LSB a unit, the array gives 0.54 | tester tests with a stand-in step unlike 0.5 | open: not worked on yet |
| R15 | a trim change without a preset moved an idle CDAC's preset by up to ~17 mV | the interface states the words are static in RPS mode (changed in conventional mode or across a reset); the peak decks hold their words from the start; the production trim changes them in conventional mode only | closed for the benches by the interface rule ("Gelrange: block interfaces and controller timing", trim); no controller change |
| R16 | the block benches are in no configuration | `signoff sim` of each block bench | open: not worked on yet |
| R17 | ~65 CPU-s per simulated us, three quarters in the kit buffers | CPU per conversion in the README | open: not worked on yet; measured this change: the power bench's 11.4 us took 684 CPU-s at tt (60 CPU-s a us) with 12 other ngspice runs sharing the machine |
| R18 | the preset reference sags at flush and refresh and follows the input's common mode | peak frames after a refresh and a flush; common-mode cases | partly: with the top plates held at VCM in reset and the references settled, the first frame after the mode change's flush (frame 3) peaks at 57 / 51 / 61 uA and the frame after the first refresh (frame 11) at 45 / 38 / 50 uA at tt / ss_cold / ff_hot, against 136 / 128 / 140 uA, the largest of frames 3..18 (the peak bench's sine, so frames differ by the input's phase too; the review's own case, a DC input, was not run) (`signoff sim signoff/gelrange.toml peak --corner C`, schematic). The common-mode cases and a stiffer preset reference are not built (signoff/pending, key vcm_flush_recovery) |
| R19 | the range threshold moves with the input's common mode | rngcmp threshold against common mode at every corner | open: not worked on yet |
