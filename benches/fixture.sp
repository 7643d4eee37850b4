* Gelrange bench fixture: what every whole-converter bench puts around the macro.
* Included by the decks (and by the tester's decks); the deck itself drives the inputs
* (vinp_src, vinn_src), the mode pins (RPS_EN, SEL1, SEL2) and the trim pins (TRIM1_*, TRIM3_*),
* and defines the d_cosim model gelrange_ctrl_cosim (its path needs the project root).
*
* Architecture plan, "Blocks and ports", bench: VREF 1.2 V through 10 ohm; supplies through 1 ohm;
* CLK with 1 ns edges through 50 ohm; inputs through the specified 1 kohm; outputs loaded by 5 fF.
* RST_N is released half-way between clock edges at 8.5 cycles, so frame 0 (the flush)
* starts at the 4th rising edge after it (12 cycles) and conversion n at tf0 + n us.
*
* The deck sets the parameter settled before it includes this file (a deck without it fails):
*   settled = 0  power-up: VDDA, VDDD and VREF ramp from 0 in 50 ns, and the ladder's taps start
*                from 0 with them (tau ~4 us; within 1 mV only after ~30 us at tt). For the
*                function bench, whose first conversion counts.
*   settled = 1  settled references: every supply and VREF is at its level from the transient's
*                initial operating point, so the ladder's taps start at their DC values, as after
*                a long wait in reset. For the benches of steady-state figures (peak, power, the
*                tester's trim and staircase): design review R12 found the first cut's peak and
*                power windows inside the taps' start-up.
.param tclk=31.25n tframe=1u trst={8.5*tclk} tf0={12*tclk}
* KLU: a fifth less CPU than the default solver on this circuit (2 us at tt, 94 against 115 s).
* No device bypass (.option bypass=1): it saved a fifth of the convert bench's CPU at tt, but with
* it the staircase at ff_hot read 2.097 LSB (this clock; `.ci/run` of commit 296def6) and 1.968
* (the pulse clock), with gain errors of 0.33 and 0.38 LSB read on identical nominal CDACs, against
* 1.516 and none without it (notes, design failures, "CI over its 7,200 s again")
.option klu

vdda_s vdda_s 0 pwl(0 {settled*vdd} 50n {vdd})
rdda vdda_s VDDA 1
vddd_s vddd_s 0 pwl(0 {settled*vdd} 50n {vdd})
rddd vddd_s VDDD 1
vref_s vref_s 0 pwl(0 {settled*vref} 50n {vref})
rref vref_s VREF 10

* The controller holds every top plate at VCM in reset (prs = 1) and the comparator inputs too
* (pre = 1), but its outputs are not yet driven in the initial operating point, where those nodes
* would float to their leakage level (0.11 V at ff_hot). These lines give them the level that the
* reset holds, VCM's DC value VREF/2 (0 with settled = 0, when every supply starts at 0 anyway);
* the transient then releases them to the reset's switches.
.ic v(xadc.top1p)={settled*vref/2} v(xadc.top1n)={settled*vref/2}
.ic v(xadc.top2p)={settled*vref/2} v(xadc.top2n)={settled*vref/2}
.ic v(xadc.top3p)={settled*vref/2} v(xadc.top3n)={settled*vref/2}
.ic v(xadc.cmpp)={settled*vref/2} v(xadc.cmpn)={settled*vref/2}

* CLK: 1 ns raised-cosine edges (0 to 100 %), rising at 0 and falling at 15.625 ns of each 31.25 ns
* period, so its mid-level crossings fall where a 1 ns linear ramp puts them. A B source sets no
* breakpoints: a pulse source's four corners a cycle each restarted ngspice's step from a tenth of
* the last one, and were about a third of a conversion's time points.
.func clkph(t) {t - tclk*floor(t/tclk)}
bclk_s clk_s 0 v = {vdd}*(clkph(time) < 1n ? 0.5-0.5*cos(pi*clkph(time)/1n) :
+ clkph(time) < 15.625n ? 1 : clkph(time) < 16.625n ? 0.5+0.5*cos(pi*(clkph(time)-15.625n)/1n) : 0)
* The controller's bridge reads CLK at ngspice's time points, so without a time point near each
* crossing an edge would reach the logic up to a step (as much as 5 ns) late. This source's only
* use is its corners: one breakpoint 20 ps after each mid-level crossing (CLK then at 53 % of VDD
* rising, 47 % falling), so the logic sees each edge at most 20 ps after its crossing.
vclkbp clkbp 0 pwl(0 0 {0.5n+20p} 0 {16.125n+20p} 1 {tclk+0.5n+20p} 0) r={0.5n+20p}
rclkbp clkbp 0 1k
rclk clk_s CLK 50
vrst_s rst_s 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst_s RST_N 50

* the driver's 1 kohm source resistance, one a side: the current in these is the peak figure
rinp vinp_src VINP 1k
rinn vinn_src VINN 1k

xadc VINP VINN VREF VDDA VDDD 0 CLK RST_N RPS_EN SEL1 SEL2
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY SL1 SL2 gelrange

* output loads: on each output pin a digital input's 2.1 fF (sky130_fd_sc_hd__buf_1's A in the kit's
* typical Liberty) and ~3 fF of wire. The controller drives the pins from its bridge (pins need no
* switching stage of their own: design review R17).
cld0 CODE0 0 5f
cld1 CODE1 0 5f
cld2 CODE2 0 5f
cld3 CODE3 0 5f
cld4 CODE4 0 5f
cld5 CODE5 0 5f
cld6 CODE6 0 5f
cld7 CODE7 0 5f
cld8 CODE8 0 5f
cld9 CODE9 0 5f
cldr READY 0 5f
clds1 SL1 0 5f
clds2 SL2 0 5f
