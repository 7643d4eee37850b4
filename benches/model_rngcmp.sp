model_rngcmp bench: the range comparator's threshold alone, for the real-number model
* The circuit and the threshold search of bench rngcmp (benches/rngcmp.sp) at the 0.6 V common
* mode, without its eight decision cases and its common-mode sweep, so that the model bench
* (tester/model.py) spends a fifth of that bench's time on the one figure it takes. A test
* (tester/tests/test_model_decks.py) holds this circuit and the threshold part equal to rngcmp's,
* so both print the same thr_err_mv at one corner and seed.
* thr_err_mv: threshold in INP - INN (bisection, 10 runs of +/-30 mV) less VREF/3, ladder included.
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
.endc
.end
