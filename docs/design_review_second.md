# Gelrange design review: second round

Cases found by reading the plan (architecture plan, revision 2) and the specification; none was
simulated when it was raised. Each entry says whether it held for the plan, what the product does
about it now, and which bench case or test shows it. The first round (R1 to R11) is in the
project's review table (Gelrange review table).

## 1. Unused CDACs are never refreshed
Held for the plan: only the converting CDAC was preset after a conversion, so with a quiet input
in range 2 the presets of CDAC1 and CDAC3 could leak away (1 nA on 5.6 pF is 0.18 V/ms at 125 C)
and bring back the conventional peak, or twice it.

Now: every eighth frame the controller presets the two idle CDACs as well (interface document,
"Refresh"), so no preset drifts for more than 8 us, about 1.4 mV at that leakage. The
controller's testbench checks the refresh frames and their order (rtl tests, RTL and gate level).

Still open: the peak case at ff_hot after a long stay in range 2 is not built (signoff/pending,
key peak_long_stay).

## 2. A range threshold 150 mV off passes every row
Held for the plan: the convert bench judged range flags only at Vd = 0, +/-0.8 and +/-1.14 V,
and the peak bench's 16 phases never land next to a boundary, so a threshold at +/-0.55 V
would have read a ratio of 2.26 while the true one is 1.94.

Now: the convert bench adds levels 35 mV either side of both boundaries, with flags judged, and
the peak bench adds four conversions whose range choice falls 5 mV before each of the four
boundary crossings of the near-Nyquist sine; the largest current of all counts.

## 3. The trim relies on single noiseless decisions
Held for the plan: each bisection step decided from one conversion, which is exact in ngspice but
not on a tester with 0.25 LSB rms of comparator noise.

Now: the trim procedure takes a repeat count (each bisection decision is the majority of that many
conversions; 1 in ngspice). A tester test runs it on a behavioural stand-in converter with
0.25 LSB rms noise and judges the true gain mismatch: with one conversion a decision some parts
exceed 0.5 LSB or fail to bracket a transition, with 25 none does over 20 seeds.

On the real-number model, whose comparator makes its .noise estimate's noise (0.35 / 0.25 /
0.50 mV rms at tt / ss_cold / ff_hot, about 0.15 LSB at tt), the model bench runs the same trim
with three conversions a decision in every run: it bracketed every transition in the 15 runs
of the three corners and five mismatch samples, with 90 to 138 conversions, and left a gain
mismatch after trim of 0 to 0.21 LSB (0.08 to 0.21 at tt, 0.04 to 0.21 at ss_cold, 0 to 0.13 at ff_hot), every word at 16 (`signoff sim signoff/gelrange.toml model --corner C`, the
runs of the datasheet, model). Under the kit's older MIM mismatch figure (design review R9), five
samples at tt left 0.17 to 0.58 LSB: one of them over the 0.5 of the transistors' row, with the
model's noise and three conversions a decision (the row itself judges the noiseless transistors).
