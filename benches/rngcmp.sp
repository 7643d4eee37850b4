rngcmp bench: sign over the input range, decision time, threshold, kickback current, energy
* INP and INN come from ideal sources through 1 kohm each (the specification's source
* resistance), with 0.3 pF on each input node for the rest of the input's load; REFP = R2 and
* REFN = R1 from the ladder cell on VREF (1.2 V through 10 ohm). CLK comes through a kit buffer,
* high for one 31.25 ns cycle; each output drives one sky130_fd_sc_hd__buf_2. One firing a run.
* Cases (INP, INN): +/-20 mV about the threshold at 0.6 V common mode, both extremes of the
* differential, Vd = 0, the corners (1.2, 1.2) and (0, 0), and exactly (R2, R1) values 0.8/0.4.
* ipk_ua: largest current in either 1 kohm over firing and reset. thr_err_mv: threshold in
* INP - INN (bisection, 10 runs of +/-30 mV) less VREF/3, ladder included. thr_cm_lo_mv,
* thr_cm_mid_mv, thr_cm_hi_mv: the same at input common modes VREF/2 - 50 mV, VREF/2 and
* VREF/2 + 50 mV; thr_cm_shift_mv: the larger move of the outer two from the middle one.
.param vp=0.81 vn=0.39
.csparam vddc={vdd}
.csparam vrefc={vref}
VDD vdd0 0 {vdd}
RDD vdd0 VDDA 1
VMC VDDA VDDC 0
VGND VSS 0 0
VREF vr0 0 {vref}
RREF vr0 VREF 10
XLAD VREF R1 VCM R2 VSS ladder
VSP sp 0 {vp}
VSN sn 0 {vn}
RSP sp ip 1k
RSN sn in 1k
VIP ip INP 0
VIN in INN 0
CIP INP 0 0.3p
CIN INN 0 0.3p
VCLK clki 0 pwl(0 0 20n 0 20.2n {vdd} 51.25n {vdd} 51.45n 0)
XBC clki VSS VSS VDDA VDDA CLK sky130_fd_sc_hd__buf_2
XDUT INP INN R2 R1 CLK OUTP OUTN VDDC VSS rngcmp
XLP OUTP VSS VSS VDDA VDDA lp sky130_fd_sc_hd__buf_2
XLN OUTN VSS VSS VDDA VDDA ln sky130_fd_sc_hd__buf_2
.control
set num_threads=1
option noinit
save v(INP) v(INN) v(CLK) v(OUTP) v(OUTN) i(VMC) i(VIP) i(VIN) v(R1) v(R2)
let vh = vddc/2
set vdds = "$&vddc"
set vhs = "$&vh"
set vrefs = "$&vrefc"
set names = ( p20 n20 p1200 n1200 zero hihi lolo exact )
set vps = ( 0.81 0.79 1.2 0 0.6 1.2 0 0.8 )
set vns = ( 0.39 0.41 0 1.2 0.6 1.2 0 0.4 )
set idx = 1
let ipkall = 0
set ipkalls = 0
foreach nm p20 n20 p1200 n1200 zero hihi lolo exact
  set vpv = $vps[$idx]
  set vnv = $vns[$idx]
  let nxt = $idx + 1
  set idx = "$&nxt"
  alterparam vp = $vpv
  alterparam vn = $vnv
  reset
  tran 10p 90n
  meas tran tclk when v(clk)=$vhs rise=1
  let tdl = tclk + 15.6n
  meas tran opdl find v(outp) at=$&tdl
  meas tran ondl find v(outn) at=$&tdl
  let vomax = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
  let tfirst = 1
  meas tran tfirst when vomax=$vhs rise=1
  let tdec_ns = (tfirst - tclk)*1e9
  let ia = abs(i(vip))
  let ib = abs(i(vin))
  meas tran ipa max ia from=15n to=90n
  meas tran ipb max ib from=15n to=90n
  let ipk_ua = 1e6*(ipa + ipb + abs(ipa - ipb))/2
  meas tran qdec integ i(vmc) from=15n to=90n
  let edec_pj = qdec*$vdds*1e12
  * sign: 1 when the right output is high and the other low at the deadline (CLK + 15.6 ns)
  let vdc = $vpv - $vnv
  let want = vdc gt 0.4
  let okp = (opdl gt $vhs) and (ondl lt $vhs)
  let okn = (ondl gt $vhs) and (opdl lt $vhs)
  let ok = want*okp + (1 - want)*okn
  echo "outp_dl_$nm = $&opdl"
  echo "outn_dl_$nm = $&ondl"
  echo "sign_ok_$nm = $&ok"
  echo "tdec_ns_$nm = $&tdec_ns"
  echo "ipk_ua_$nm = $&ipk_ua"
  echo "edec_pj_$nm = $&edec_pj"
end
* threshold by bisection at 0.6 V common mode
set lo = 0.37
set hi = 0.43
foreach it 1 2 3 4 5 6 7 8 9 10
  let mid = ($lo + $hi)/2
  set mids = "$&mid"
  let vpm = 0.6 + mid/2
  let vnm = 0.6 - mid/2
  alterparam vp = $&vpm
  alterparam vn = $&vnm
  reset
  tran 20p 40n
  meas tran tclk when v(clk)=$vhs rise=1
  let tdl = tclk + 15.6n
  meas tran opdl find v(outp) at=$&tdl
  if opdl > $vhs
    set hi = $mids
  else
    set lo = $mids
  end
end
let thr_err_mv = (($lo + $hi)/2 - 0.4)*1e3
echo "thr_err_mv = $&thr_err_mv"
* threshold against the input's common mode: VREF/2 - 50 mV, VREF/2, VREF/2 + 50 mV (the
* datasheet's range). Bisection in INP - INN over 0.25..0.55 V (where a threshold set by the
* higher-gated devices alone would move by twice the common mode), 12 runs (0.07 mV).
* (every value kept across runs is a variable: vectors go with the plot of their run)
set k = 1
foreach cmn lo mid hi
  let cmv = $vrefs/2 + ($k - 2)*0.05
  set cms = "$&cmv"
  set lo = 0.25
  set hi = 0.55
  foreach it 1 2 3 4 5 6 7 8 9 10 11 12
    let mid = ($lo + $hi)/2
    set mids = "$&mid"
    let vpm = $cms + mid/2
    let vnm = $cms - mid/2
    alterparam vp = $&vpm
    alterparam vn = $&vnm
    reset
    tran 20p 40n
    meas tran tclk when v(clk)=$vhs rise=1
    let tdl = tclk + 15.6n
    meas tran opdl find v(outp) at=$&tdl
    if opdl > $vhs
      set hi = $mids
    else
      set lo = $mids
    end
  end
  let thr = ($lo + $hi)/2
  set thr_$cmn = "$&thr"
  let knx = $k + 1
  set k = "$&knx"
end
let thr_cm_lo_mv = ($thr_lo - $vrefs/3)*1e3
let thr_cm_mid_mv = ($thr_mid - $vrefs/3)*1e3
let thr_cm_hi_mv = ($thr_hi - $vrefs/3)*1e3
let shlo = abs($thr_lo - $thr_mid)*1e3
let shhi = abs($thr_hi - $thr_mid)*1e3
let thr_cm_shift_mv = (shlo + shhi + abs(shlo - shhi))/2
echo "thr_cm_lo_mv = $&thr_cm_lo_mv"
echo "thr_cm_mid_mv = $&thr_cm_mid_mv"
echo "thr_cm_hi_mv = $&thr_cm_hi_mv"
echo "thr_cm_shift_mv = $&thr_cm_shift_mv"
.endc
.end
