* Gelrange refresh: RPS input current in the frames after a flush and a refresh, DC input, three common modes (the body; see below)
* The body of benches/refresh_lo.sp, refresh_mid.sp and refresh_hi.sp, which set .param dcm (the
* input common mode's offset from VREF/2) and include this file; one common mode a deck, since a
* d_cosim controller cannot run a second transient in one ngspice.
* Design review R18: the first RPS frame after a flush and the frame after a refresh (every eighth
* frame the idle CDACs are preset too) must not draw more than 10 % over a steady frame, at the
* input common modes VREF/2 - 50 mV, VREF/2 and VREF/2 + 50 mV. A DC input Vd = +0.6 V (range 1,
* 200 mV from a boundary), so every steady frame is alike and a frame's excess is the preset's.
* Frames: 0 flush after reset (conventional, CDAC2); 1 conventional; RPS from c10 of frame 1;
* 2 flush; 3..14 RPS, with the refresh's presets at the end of frame 10. Frame 3 follows the flush,
* frame 11 the refresh; steady_ua is the mean peak of frames 4..10 and 12..14 (their least and
* largest are printed too). Prints the frames' peaks, steady_ua, after_flush_ua, after_refresh_ua,
* excess_pct = 100 (max(after_flush, after_refresh) / steady - 1), and vcm_min_mv, the lowest VCM
* over frames 3..14 less VREF/2. References settled.
.param settled=1
.include benches/fixture.sp
.include netlist/gelrange.sp
* (each deck defines the d_cosim model gelrange_ctrl_cosim: its path needs the project root)

.param vicm={vref/2+dcm} vdc=0.6
.param tc10={tf0+10*tclk}
bvinp vinp_src 0 v = {vicm} + {vdc}/2
bvinn vinn_src 0 v = {vicm} - {vdc}/2

vrps RPS_EN 0 pwl(0 0 {tc10+1u} 0 {tc10+1u+1n} {vdd})
vsel1 SEL1 0 0
vsel2 SEL2 0 0
vt14 TRIM1_4 0 {vdd}
vt13 TRIM1_3 0 0
vt12 TRIM1_2 0 0
vt11 TRIM1_1 0 0
vt10 TRIM1_0 0 0
vt34 TRIM3_4 0 {vdd}
vt33 TRIM3_3 0 0
vt32 TRIM3_2 0 0
vt31 TRIM3_1 0 0
vt30 TRIM3_0 0 0

.csparam vref_c={vref}
.control
set num_threads=1
save v(vinp_src) v(VINP) v(vinn_src) v(VINN) v(xadc.vcm)
tran 1n 15.4u 0 5n
let tf0 = 12*31.25n
let ip = abs(v(vinp_src)-v(VINP))/1k
let in = abs(v(vinn_src)-v(VINN))/1k
let ii = ip*(ip ge in) + in*(in gt ip)
let pk = vector(15)
foreach n 3 4 5 6 7 8 9 10 11 12 13 14
  let t1 = tf0 + $n*1u
  let w = (time ge t1)*(time lt t1+1u)
  let fpk = vecmax(ii*w)*1e6
  let pk[$n] = fpk
  echo "frame_ua_$n = $&fpk"
end
let st = vector(10)
let st[0] = pk[4]
let st[1] = pk[5]
let st[2] = pk[6]
let st[3] = pk[7]
let st[4] = pk[8]
let st[5] = pk[9]
let st[6] = pk[10]
let st[7] = pk[12]
let st[8] = pk[13]
let st[9] = pk[14]
let steady = mean(st)
let stmin = vecmin(st)
let stmax = vecmax(st)
let af = pk[3]
let ar = pk[11]
let worst = af*(af ge ar) + ar*(ar gt af)
let exc = 100*(worst/steady - 1)
let ta = tf0 + 3u
let tb = tf0 + 15u
meas tran vmin min v(xadc.vcm) from=$&ta to=$&tb
let vmin_mv = (vmin - vref_c/2)*1e3
echo "steady_ua = $&steady"
echo "steady_min_ua = $&stmin"
echo "steady_max_ua = $&stmax"
echo "after_flush_ua = $&af"
echo "after_refresh_ua = $&ar"
echo "excess_pct = $&exc"
echo "vcm_min_mv = $&vmin_mv"
.endc
