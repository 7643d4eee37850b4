# Gelrange datasheet (first cut, schematic)

10-bit, 1 MS/s fully differential SAR ADC with Range Pre-selection Sampling, SKY130 hard macro.
Every figure below comes from a schematic run (transistors of the kit, estimated wire loads) and
names its bench; nothing is drawn or extracted yet, and no figure comes from a model. The README's
results table names the runs and commits.

## Pins

| pin | dir | function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to VREF each, common mode VREF/2 |
| VREF | in | 1.2 V reference (the bench feeds it through 10 ohm); 36 pF MIM decoupling inside |
| VDDA | supply | analog, 1.62 to 1.98 V |
| VDDD | supply | controller and interface buffers, same range as VDDA |
| VSS | supply | ground |
| CLK | in | 32 MHz, 32 cycles a conversion (1 MS/s) |
| RST_N | in | active low; released synchronously; the first frame after release is a flush. In reset every CDAC's top plates and the comparator inputs are held at VCM |
| RPS_EN | in | 1: Range Pre-selection Sampling; 0: conventional sampling on the CDAC that SEL chooses |
| SEL1, SEL2 | in | conventional mode: {SEL2, SEL1} = 01 CDAC1, 00 or 11 CDAC2, 10 CDAC3 |
| TRIM1[4:0], TRIM3[4:0] | in | gain trim of CDAC1 and CDAC3, 0.5 LSB at full scale a step, 16 nominal (CDAC2 fixed at 16) |
| CODE[9:0] | out | code, 512 at Vd = 0 for unit gain; valid from READY until the next READY |
| READY | out | high for one CLK cycle (cycle 25 of the frame) when a new code is out |
| SL1, SL2 | out | the CDAC that converted: SL1 CDAC1 (range 1, Vd > VREF/3), SL2 CDAC3 (range 3), neither CDAC2 |

Timing, cycle by cycle: "Gelrange: block interfaces and controller timing", section "A conversion
frame". Any change of RPS_EN, SEL1 or SEL2 costs one frame (a flush, READY low) in which all three
CDACs are preset again. The trim words start no flush: change them in conventional mode or across
a reset, never in RPS mode, where an idle CDAC would keep a preset up to ~17 mV off until its next
preset (interface document, "trim").

## Characteristics (schematic; tt / ss_cold / ff_hot)

| figure | value | bench |
|---|---|---|
| largest code error from the endpoint line, DC levels in both modes | 0.71 / 0.50 / 1.78 LSB | convert |
| code margin at Vd = +/-VREF (codes left before 0 or 1023) | 17 / 18 / 15 | convert |
| code gain (sampled over switched capacitance) at trim 16 | about 0.96 | cdac |
| peak input current from the 1 kohm driver, conventional and RPS, full-scale sine at 15/32 fs, and their ratio | 389 / 379 / 379 uA and 136 / 128 / 143 uA: ratio 2.86 / 2.97 / 2.65 (specification >= 2.0, stretch 2.4) | peak, commit 11c5f49 |
| analog power (VDDA + VREF), RPS, near-Nyquist sine, tt | 15.2 uW | power, commit 11c5f49 |
| controller power from the flow (default activity, the larger of slow and fast) | 531 uW | ctrl_flow, commit 11c5f49 |
| gain trim step | -0.54 / -0.53 / -0.54 LSB at full scale | cdac |
| sampling switch on-resistance, worst over 0..1.2 V | 339 / 425 / 349 ohm | bootstrap |
| comparator input noise, estimate from .noise | 0.35 / 0.25 / 0.50 mV rms | sarcmp_noise |
| comparator offset sigma, 10 mismatch samples at tt | 1.0 mV | sarcmp |
| range threshold error, nominal | 1.0 / 0.3 / 1.4 mV | rngcmp |

Linearity and trim, outside CI (records/long.toml, commit 11c5f49): 32 DC levels after trim stay
within 0.71 / 0.87 LSB of the endpoint line at tt / ss_cold with nominal devices (staircase); the
gain mismatch after trim at ss_cold with mismatch is 0.049 and 0.041 LSB in two of the three
fixed-seed samples (trim; the third run was killed for memory). Not characterised yet: the
staircase at ff_hot since the reset change, DNL and SNDR (the model), the crossing corners, the
wake-up time, layout. signoff/pending lists each.
