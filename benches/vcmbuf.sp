vcmbuf bench: loop gain, DC error, power, preset kicks, start-up, noise and supply rejection
* The ladder cell on VREF (1.2 V through 10 ohm) is the buffer's input, so every figure includes
* the ladder. VDDA through 1 ohm. OUT is the VCM net; FB is tied to OUT through LBRK (1 pH, a
* short) except in the loop-gain runs.
* Preset load: the six top plates of a flush as one 43 pF (6 x 7.2 pF, the high-capacitance
* corner, at every corner), the bench's own stand-in. Each 1 us period they join OUT through
* 300 ohm for the preset (PRS, 156 ns = 5 clocks at 32 MHz), then track VINCM through 300 ohm,
* so each preset moves Q = 43 pF x (VINCM - VCM) onto OUT: 2.15 pC at VINCM = 0.55 and 0.65 V.
* Presets at 2 us and every 1 us after; read in the eighth period (9 to 10 us):
*   kick_err_mv: OUT 10 ns before the next preset (9.99 us) against OUT at 1.99 us (settled,
*   before any kick); the larger of the two signs. preset_err_mv: the same at the end of the
*   preset (9.157 us), what the released plates keep. kick_min/max: OUT's swing in the period.
*   tap_kick: the ladder tap's largest move (the input pair's kickback). power_uw_*: VDDA power
*   averaged over 1..1.99 us (quiet); power_kick_uw_*: over the eighth period.
* DC: dc_err_mv is OUT against VREF/2 (ladder and buffer), offset_mv OUT against the tap.
* Loop gain: FB driven through CINJ (1 kF) from the AC source and held at DC through LBRK (1 GH):
* T = -v(out)/v(fb), with the plates off and with them on OUT through 300 ohm (RPON: a switch keeps
* its off state in an AC analysis); phase_margin_deg is the smaller.
* Supply rejection: OUT per volt on VDDA. Noise: .noise of OUT, 10 Hz to 10 MHz.
* Start-up: VDDA and VREF ramp from 0 in 50 ns; the time after which OUT (and the ladder's taps)
* stay within 1 mV of their values at 59.9 us.
.param vincm=0.6 pon=0 tst=0 lbrk=1e-12 cinj=1e-15 vac=0 vrac=0 vinjac=0 tk=2u tpr=156n
.csparam vddc={vdd}
.csparam vrefc={vref}
VDD vdd0 0 pwl(0 {vdd*(1-tst)} 50n {vdd}) ac {vac}
RDD vdd0 VDDA 1
VMD VDDA VDDB 0
VREF vr0 0 pwl(0 {vref*(1-tst)} 50n {vref}) ac {vrac}
RREF vr0 VREF 10
VGND VSS 0 0
XLAD VREF R1 TAP R2 VSS ladder
XDUT TAP OUT FB VDDB VSS vcmbuf
* loop break (a short except in the loop-gain runs) and injection
LBRK OUT FB {lbrk}
CINJ FB inj {cinj}
VINJ inj 0 dc 0 ac {vinjac}
* preset load: plates to OUT (PRS) or to the input's common mode (TRK)
CPL pl 0 43p
SPR pl OUT prs 0 swr
STK pl vcmi trk 0 swr
.model swr sw vt=0.5 vh=0.1 ron=300 roff=1e12
VCMI vcmi 0 {vincm}
VPRS prs 0 pulse(0 1 {tk} 1n 1n {tpr} 1u)
VTRK trk 0 pulse(0 1 {tk+200n} 1n 1n 600n 1u)
* the plates on OUT for the loop gain (a switch keeps its off state in an AC analysis)
RPON pl OUT {300 + (1-pon)*1e15}
.control
set num_threads=1
option noinit
save v(out) v(tap) v(fb) i(vmd) v(r1) v(r2)
let vr = vrefc
set vdds = "$&vddc"
* --- DC: error against VREF/2 and against the tap --------------------------------------------
op
let dcerr = (v(out) - vr/2)*1e3
let offs = (v(out) - v(tap))*1e3
let taperr = (v(tap) - vr/2)*1e3
echo "out_v = $&v(out)"
echo "dc_err_mv = $&dcerr"
echo "offset_mv = $&offs"
echo "tap_err_mv = $&taperr"
* --- loop gain, plates off and on ------------------------------------------------------------
alterparam lbrk=1e9
alterparam cinj=1e3
alterparam vinjac=1
reset
ac dec 20 0.1 1g
let lg = -v(out)/v(fb)
let lgdb = db(lg)
let lgph = cph(lg)*180/pi
meas ac ugf when lgdb=0 fall=1
meas ac phu find lgph at=ugf
meas ac a0 find lgdb at=1
let pm0 = 180 + phu
set pm0s = "$&pm0"
let ugf0 = ugf/1e6
echo "loop_gain_db = $&a0"
echo "ugf_mhz = $&ugf0"
echo "pm_plates_off_deg = $&pm0"
alterparam pon=1
reset
ac dec 20 0.1 1g
let lg = -v(out)/v(fb)
let lgdb = db(lg)
let lgph = cph(lg)*180/pi
meas ac ugf when lgdb=0 fall=1
meas ac phu find lgph at=ugf
let pm1 = 180 + phu
let ugf1 = ugf/1e6
echo "ugf_plates_on_mhz = $&ugf1"
echo "pm_plates_on_deg = $&pm1"
let pm = $pm0s
if pm1 < pm
  let pm = pm1
end
echo "phase_margin_deg = $&pm"
* --- supply rejection and output noise (loop closed, plates off) -----------------------------
alterparam pon=0
alterparam lbrk=1e-12
alterparam cinj=1e-15
alterparam vinjac=0
alterparam vac=1
reset
ac dec 20 1k 10meg
let psr = db(v(out))
meas ac psr1k find psr at=1k
meas ac psr100k find psr at=100k
meas ac psr1m find psr at=1meg
echo "psr_1khz_db = $&psr1k"
echo "psr_100khz_db = $&psr100k"
echo "psr_1mhz_db = $&psr1m"
alterparam vac=0
alterparam vrac=1
reset
noise v(out) vref dec 10 10 10meg
let ontot = onoise_total*1e6
echo "out_noise_10hz_10mhz_uv = $&ontot"
setplot previous
let on1k = onoise_spectrum[20]*1e9
echo "out_noise_1khz_nv = $&on1k"
* --- kicks: VINCM 0.55 V (OUT pulled down), then 0.65 V (pulled up) -------------------------
alterparam vrac=0
set names = ( lo hi )
set idx = 1
set kmaxs = 0
set prmaxs = 0
foreach vcase 0.55 0.65
  set nm = $names[$idx]
  let nxt = $idx + 1
  set idx = "$&nxt"
  alterparam vincm = $vcase
  reset
  tran 1n 10.2u
  meas tran vq find v(out) at=1.99u
  meas tran vend find v(out) at=9.99u
  meas tran vpr find v(out) at=9.157u
  meas tran vmin min v(out) from=9u to=9.99u
  meas tran vmax max v(out) from=9u to=9.99u
  meas tran tmin min v(tap) from=9u to=9.99u
  meas tran tmax max v(tap) from=9u to=9.99u
  meas tran tq find v(tap) at=1.99u
  meas tran iq avg i(vmd) from=1u to=1.99u
  meas tran ik avg i(vmd) from=9u to=10u
  let kerr = (vend - vq)*1e3
  let prerr = (vpr - vq)*1e3
  let dip = (vmin - vq)*1e3
  let pk = (vmax - vq)*1e3
  let tapd = (tmax - tq)*1e3
  if abs(tmin - tq) > abs(tmax - tq)
    let tapd = (tmin - tq)*1e3
  end
  let pq = iq*$vdds*1e6
  let pkick = ik*$vdds*1e6
  echo "kick_err_mv_$nm = $&kerr"
  echo "preset_err_mv_$nm = $&prerr"
  echo "kick_min_mv_$nm = $&dip"
  echo "kick_max_mv_$nm = $&pk"
  echo "tap_kick_mv_$nm = $&tapd"
  echo "power_kick_uw_$nm = $&pkick"
  let ka = abs(kerr)
  let pa = abs(prerr)
  if ka > $kmaxs
    set kmaxs = "$&ka"
  end
  if pa > $prmaxs
    set prmaxs = "$&pa"
  end
  echo "power_uw_$nm = $&pq"
end
echo "kick_err_mv = $kmaxs"
echo "preset_err_mv = $prmaxs"
* --- start-up from a 50 ns ramp of VDDA and VREF --------------------------------------------
alterparam vincm=0.6
alterparam vrac=0
alterparam tst=1
reset
tran 5n 60u
meas tran vfin find v(out) at=59.9u
meas tran tfin find v(tap) at=59.9u
let eo = abs(v(out) - vfin)
let et = abs(v(tap) - tfin)
meas tran tsu when eo=1m cross=last
meas tran ttap when et=1m cross=last
meas tran r1fin find v(r1) at=59.9u
meas tran r2fin find v(r2) at=59.9u
let e1 = abs(v(r1) - r1fin)
let e2 = abs(v(r2) - r2fin)
meas tran tr1 when e1=1m cross=last
meas tran tr2 when e2=1m cross=last
let tsu_us = tsu*1e6
let ttap_us = ttap*1e6
let tr1_us = tr1*1e6
let tr2_us = tr2*1e6
echo "startup_us = $&tsu_us"
echo "tap_startup_us = $&ttap_us"
echo "r1_startup_us = $&tr1_us"
echo "r2_startup_us = $&tr2_us"
.endc
.end
