* Gelrange iwave: the body of benches/iwave_cs.sp and benches/iwave_rps.sp (see below)
* The two decks set the references settled, include the fixture and the top level, define the
* d_cosim model and drive RPS_EN and the trim pins; then they include this file: the peak bench's
* stimulus (a full-scale sine at 15/32 of the sample rate, its sample n at the fall of c3 of frame
* n, phase 90 + 168.75 (n - 1) degrees, so that the first lands on the sine's crest; the same
* lines as benches/peak_cs.sp and benches/peak_rps.sp, which hold them in their own text) and a
* transient of frames 0..4: frame 0 the flush after reset, frames 1..4 four conversions.
* Writes iwave.txt in the run folder: time (s) and the current (A) in each side's 1 kohm source
* resistance, from the source into the pin (positive when the driver charges the sampling
* capacitor), at every time point of the transient; no figure is printed (tester/iwave.py reads
* the file).
.param pi_={4*atan(1)}
.param fin={15/32*1e6} tsamp1={tf0+1u+3.5*tclk}
bvd vd 0 v = {vref}*sin(2*pi_*{fin}*(time-{tsamp1}) + pi_/2)
bvinp vinp_src 0 v = {vref/2} + v(vd)/2
bvinn vinn_src 0 v = {vref/2} - v(vd)/2
vsel1 SEL1 0 0
vsel2 SEL2 0 0

.control
set num_threads=1
save v(vinp_src) v(VINP) v(vinn_src) v(VINN)
* frames 0..4 end at tf0 + 5 us = 5.375 us
tran 1n 5.4u 0 5n
let i_vinp = (v(vinp_src)-v(VINP))/1k
let i_vinn = (v(vinn_src)-v(VINN))/1k
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata iwave.txt i_vinp i_vinn
.endc
