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
* KLU: a fifth less CPU than the default solver on this circuit (2 us at tt, 94 against 115 s)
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

vclk_s clk_s 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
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
