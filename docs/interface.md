# Gelrange: block interfaces and controller timing

This page is the contract between the leaf cells (cells/), the controller (rtl/gelrange_ctrl.sv)
and the top level (netlist/gelrange.sp). It follows the architecture plan, revision 2, sections
"A conversion" and "Blocks and ports", and fixes what the plan leaves open: signal polarities, the
exact edges, and the preset and refresh sequence.

## Supplies and levels

| net | value | what it feeds |
|---|---|---|
| VDDA | 1.62 to 1.98 V (the corner's vdd) | comparators, bootstraps, switch gates, array-local logic |
| VDDD | same as VDDA in every bench | the controller and its output stages (ctldrv) |
| VREF | 1.2 V from the bench through 10 ohm | CDAC bottom-plate drivers, the ladder |
| VCM | VREF/2: the ladder's tap through the VCM buffer (vcmbuf) | presets, comparator precharge, trim units after the sample |
| VSS | 0 V | |

Every switching control input of a leaf cell is a logic level 0 / VDDD, driven by one ctldrv
stage on VDDD (an inverter with the devices of sky130_fd_sc_hd__buf_1's output stage; the
controller's last gate hands it the complement). The trim inputs TT of the arrays are static and
come from the controller's outputs without a stage of their own, as do the output pins. Every
comparator output carries one controller input's load (2.1 fF) and is read by the controller
directly.

## Leaf cells (ports in this order)

**cdac_array** `TOP L9 L8 L7 L6 L5 L4 L3 L2 L1 R9 R8 R7 R6 R5 R4 R3 R2 R1 NS TT4 TT3 TT2 TT1 TT0 VREF VCM VDDA VSS`
- Bit k (k = 1..9) has two halves of 2^(k-1) units each. Half A starts on VREF, half B on VSS
  (the start pattern, all L = R = 0). `Lk = 1` moves half A's bottom plate to VSS (lowers TOP);
  `Rk = 1` moves half B's bottom plate to VREF (raises TOP). So half A's driver is one inverter
  from VREF with Lk at its input.
- `NS = 1`: both halves of bit 6 (64 units) have their bottom plates on TOP (drivers off), whatever
  L6/R6 say. `NS = 0`: bit 6 follows L6/R6.
- Trim units, weights 1, 2, 4, 8, 16 units for TT0..TT4. `TTi = 1`: bottom on TOP while NS = 1, on
  VCM while NS = 0. `TTi = 0`: bottom on VSS always.
- 2 dummy units, bottom on VSS. Unit: cap_mim_m3_1, 1.5 x 1.5 um.

**bootstrap** `VIN VOUT TRK VDDA VSS` — `TRK = 1`: VIN connected to VOUT (tracking).

**topsw** `TOPP TOPN CMPP CMPN CON PRS VCM VDDA VSS` — `CON = 1`: TOPP to CMPP and TOPN to CMPN.
`PRS = 1`: TOPP and TOPN shorted together and to VCM. The controller never raises both.

**sarcmp** `INP INN PRE CLK OUTP OUTN VCM VDDA VSS` — `PRE = 1`: INP and INN precharged to VCM.
`CLK = 0`: reset, OUTP = OUTN = 0. `CLK = 1`: evaluate; OUTP rises when INP > INN, else OUTN rises.

**rngcmp** `INP INN REFP REFN CLK OUTP OUTN VDDA VSS` — `CLK = 0`: reset, OUTP = OUTN = 0.
`CLK = 1`: OUTP rises when INP - INN > REFP - REFN, else OUTN rises. Both outputs stay low while
undecided. Instance 1: INP = VINP, INN = VINN, REFP = R2, REFN = R1 (range 1 when OUTP).
Instance 3: INP = VINN, INN = VINP, REFP = R2, REFN = R1 (range 3 when OUTP).

**ladder** `VREF R1 VCM R2 VSS` — R1 = VREF/3, VCM = VREF/2, R2 = 2 VREF/3. Its VCM tap feeds
only the vcmbuf.

**vcmbuf** `IN OUT FB VDDA VSS` — OUT (the VCM net, with the cell's 60 pF) follows IN (the
ladder's VCM tap); FB senses OUT at the load and is tied to it in the top level.

**ctldrv** `A Y VDD VSS` — Y = not A: the controller's output stage into a switching control
input.

## Controller ports (gelrange_ctrl)

Inputs: `clk rst_n rps_en sel1 sel2 trim1[4:0] trim3[4:0] cmp_p cmp_n r1p r1n r3p r3n`.
Outputs: `code[9:0] ready sl1 sl2 pre cclk rclk`, and for each CDAC k = 1, 2, 3:
`trk_k con_k prs_k ns_k up_k[9:1] dn_k[9:1] tt_k[4:0]`.

The top level maps up/dn to the two arrays of CDAC k through one ctldrv stage a signal, each driving
one input of each array: P array `Lk = dn[k]`, `Rk = up[k]`; N array `Lk = up[k]`, `Rk = dn[k]`.
So `dn[k] = 1` lowers the P top plate and raises the N top plate by bit k's weight; `up[k] = 1`
does the opposite. All zero is the start pattern.

## A conversion frame: 32 cycles c0..c31 of CLK (31.25 ns)

Cycle cN starts at a rising edge of CLK ("rise cN") and has its falling edge half-way ("fall cN").

| edge | action |
|---|---|
| fall c31 (of the frame before) | rclk = 1 (RPS mode only; mode and flush are this frame's from rise c31) |
| rise c0 | r1p, r1n, r3p, r3n registered, each in one flip-flop (design review R20) |
| fall c0 | rclk = 0; choice made from the registered decision (below); trk_k = 1 and ns_k = 1 for the chosen k |
| fall c3 | trk_k = 0: the sampling instant |
| rise c4 | ns_k = 0; pre = 0 |
| fall c4 | con_k = 1 |
| rise c(5+2i), i = 0..9 | cclk = 1 (decision i) |
| rise c(6+2i) | b_i = cmp_p & ~cmp_n registered (undecided reads 0); for i <= 8 the DAC bit 9-i moves: dn_k[9-i] = b_i, up_k[9-i] = ~b_i |
| fall c(6+2i) | cclk = 0 |
| rise c25 | code = {b_0 .. b_9} (b_0 the MSB); ready = 1 for this cycle; sl1 = (k == 1), sl2 = (k == 3); con_k = 0 |
| fall c25 | pre = 1 |
| rise c26 | prs_k = 1 for the converted CDAC; each refreshed idle CDAC's bottoms go to its preset pattern |
| rise c27 | the converted CDAC's bottoms go to its preset pattern; prs = 1 for each refreshed idle CDAC |
| rise c29 | all prs = 0 |
| rise c30 | all bottoms return to the start pattern (up = dn = 0) |

Choice at fall c0, from the four registers of rise c0. RPS mode: range 1 when r1p & ~r1n and not
(r3p & ~r3n); range 3 when r3p & ~r3n and not (r1p & ~r1n); otherwise CDAC2 (undecided or
conflicting). The range comparators thus have the half cycle from fall c31 to rise c0 to decide;
a decision later than rise c0 reads as undecided. Every output that depends on the choice (trk,
ns, con, sl1, sl2, the presets) loads from those four registers at a later edge, so all of them
name the same CDAC whatever the comparators do near rise c0 (a test checks on the gate-level
netlist that each of the four inputs reaches exactly one flip-flop). Conventional mode (rps_en = 0):
{sel2, sel1} = 01 CDAC1, 00 CDAC2, 10 CDAC3, 11 CDAC2.

Preset patterns. RPS mode: CDAC1 dn = PRESET_MASK (top plates to (VCM + VREF/3, VCM - VREF/3)),
CDAC2 none (VCM, VCM), CDAC3 up = PRESET_MASK. Conventional mode: none for every CDAC (mid-scale).
PRESET_MASK is C_node/3 in units, C_node being the whole top-plate node capacitance of one array
(1024 + 31 units plus parasitics).

Refresh (second review, case 1). Every eighth frame the two idle CDACs are preset too, so a CDAC
that a quiet input leaves unused never drifts more than eight frames' leakage from its preset.

Flush. Frame 0 after reset, and the frame after any change of rps_en, sel1 or sel2 (synchronised,
compared at rise c31), is a flush: no range choice, no tracking, no conversion, ready low; all three
CDACs are preset with the new mode's patterns, each in the converted CDAC's order (prs first).

trim: tt_1 = trim1, tt_2 = 16, tt_3 = trim3 (synchronised). A change of a word starts no flush, so
the words are static in RPS mode: change them in conventional mode (the converting CDAC is preset
every frame, and the flush of the change back to RPS presets all three) or across a reset. In RPS
mode a change moves the units of an idle CDAC between VCM and VSS under its floating top plates,
up to ~17 mV for all 31 units, until that CDAC's next preset (design review R15). The production
trim (tester/) changes the words in conventional mode only; the benches in RPS mode hold them from
the start.
Reset: rst_n clears asynchronously (pre = 1 and prs_1..3 = 1, everything else 0) and is released
synchronously. prs stays 1 through frame 0, the flush, until its rise c29: in reset every CDAC's top
plates are held at VCM (and the comparator inputs by pre), so a long reset leaves nothing floating
and the flush takes no net charge from VCM. Left floating, the top plates leak towards 0.11 V in a
reset at ff_hot, and the flush's short to VCM then pulled VCM from 0.58 to 0.33 V (notes, design
failures, "peak bench: first RPS frames after reset at ff_hot").
