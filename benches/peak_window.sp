* Gelrange peak bench: the measurement of its RPS parts, included at the end of
* benches/peak_rps.sp and benches/peak_bnd.sp. Before it, the deck has run its transient (its
* .control block comes first), saved v(vinp_src) v(VINP) v(vinn_src) v(VINN) and the six top
* plates, set `frames` (the RPS frames of its window, in order) and defined .csparam vref_c.
* It computes, for the deck to print under its own names:
*   peak_ua   the largest current in either side's 1 kohm source resistance over those frames
*   first_ua  the same in the first frame of the list
*   perr_mv   the largest error of any CDAC's top plate against its preset (design review R1),
*             1 ns before each of those frames' rise c0 (the presets end at rise c29 of the
*             frame before; the chosen CDAC tracks from fall c0)
* and prints frame_ua_N, each frame's own peak, for the reader of the log.
.control
let tf0 = 12*31.25n
let ip = abs(v(vinp_src)-v(VINP))/1k
let in = abs(v(vinn_src)-v(VINN))/1k
let ii = ip*(ip ge in) + in*(in gt ip)
let vcm = vref_c/2
let d3 = vref_c/3
let peak_ua = 0
let first_ua = -1
let perr = 0
foreach n $frames
  let t1 = tf0 + $n*1u
  let w = (time ge t1)*(time lt t1+1u)
  let fpk = vecmax(ii*w)*1e6
  echo "frame_ua_$n = $&fpk"
  let peak_ua = peak_ua*(peak_ua ge fpk) + fpk*(fpk gt peak_ua)
  let first_ua = first_ua*(first_ua ge 0) + fpk*(first_ua lt 0)
  let tp = t1 - 1n
  meas tran q1p find v(xadc.top1p) at=$&tp
  meas tran q1n find v(xadc.top1n) at=$&tp
  meas tran q2p find v(xadc.top2p) at=$&tp
  meas tran q2n find v(xadc.top2n) at=$&tp
  meas tran q3p find v(xadc.top3p) at=$&tp
  meas tran q3n find v(xadc.top3n) at=$&tp
  let e1 = abs(q1p-vcm-d3)
  let e2 = abs(q1n-vcm+d3)
  let e3 = abs(q2p-vcm)
  let e4 = abs(q2n-vcm)
  let e5 = abs(q3p-vcm+d3)
  let e6 = abs(q3n-vcm-d3)
  let perr = perr*(perr ge e1) + e1*(e1 gt perr)
  let perr = perr*(perr ge e2) + e2*(e2 gt perr)
  let perr = perr*(perr ge e3) + e3*(e3 gt perr)
  let perr = perr*(perr ge e4) + e4*(e4 gt perr)
  let perr = perr*(perr ge e5) + e5*(e5 gt perr)
  let perr = perr*(perr ge e6) + e6*(e6 gt perr)
end
let perr_mv = perr*1e3
.endc
