model_sarcmp bench: the main comparator's offset alone, for the real-number model
* The circuit and the offset search of bench sarcmp (benches/sarcmp.sp), without its five
* decision cases, so that the model bench (tester/model.py) spends ~60 % of that bench's time on
* the one figure it takes. A test (tester/tests/test_model_decks.py) holds this circuit and the
* offset part equal to sarcmp's, so both print the same offset_mv at one corner and seed.
* Offset: bisection on the differential (10 runs, +/-20 mV to 0.04 mV), run by run from reset,
* so no kickback residue carries over: offset_mv is the differential at which OUTP starts to win.
.param vx=0.6m katt=1 vcmp={vref/2}
.csparam vddc={vdd}
VDD vdd0 0 {vdd}
RDD vdd0 VDDA 1
VMC VDDA VDDC 0
VGND VSS 0 0
* VCM as the ladder tap presents it: a high-impedance source with its decoupling
VCMS vcm0 0 {vref/2}
RCM vcm0 VCM 100k
CCM VCM 0 20p
* controls: ideal edges into kit buffers
VCLK clki 0 pwl(0 0 60n 0 60.2n {vdd} 107n {vdd} 107.2n 0)
XBC clki VSS VSS VDDA VDDA CLK sky130_fd_sc_hd__buf_2
VPRE prei 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
XBP prei VSS VSS VDDA VDDA PRE sky130_fd_sc_hd__buf_2
VCON con 0 pwl(0 0 35n 0 35.5n 1)
* CDAC stand-in: 5.7 pF per side, far plate stepping at 40 ns
VBP bp 0 pwl(0 {vcmp} 40n {vcmp} 41n {vcmp+vx/(2*katt)})
VBN bn 0 pwl(0 {vcmp} 40n {vcmp} 41n {vcmp-vx/(2*katt)})
CTP bp topp 5.7p
CTN bn topn 5.7p
RTP topp vcm0 1e12
RTN topn vcm0 1e12
SWP topp INP con 0 swcon
SWN topn INN con 0 swcon
.model swcon sw vt=0.5 vh=0.1 ron=1k roff=1e12
CWP INP 0 150f
CWN INN 0 150f
XDUT INP INN PRE CLK OUTP OUTN VCM VDDC VSS sarcmp
XLP OUTP VSS VSS VDDA VDDA lp sky130_fd_sc_hd__buf_2
XLN OUTN VSS VSS VDDA VDDA ln sky130_fd_sc_hd__buf_2
.control
set num_threads=1
option noinit
save v(INP) v(INN) v(CLK) v(OUTP) v(OUTN) i(VMC)
let vh = vddc/2
set vdds = "$&vddc"
set vhs = "$&vh"
* calibrate the CDAC divider: the far-plate step that gives the wanted differential at the inputs
alterparam vx=10m
alterparam katt=1
reset
tran 20p 60n
let vdif = v(inp) - v(inn)
meas tran vdcal find vdif at=59n
let kk = vdcal/10m
alterparam katt = $&kk
echo "katt = $&kk"
* offset by bisection
set lo = -20e-3
set hi = 20e-3
foreach it 1 2 3 4 5 6 7 8 9 10
  let mid = ($lo + $hi)/2
  set mids = "$&mid"
  alterparam vx = $mids
  reset
  tran 20p 95n
  let tclk = -1
  meas tran tclk when v(clk)=$vhs rise=1
  let t31 = tclk + 31n
  meas tran vop31 find v(outp) at=$&t31
  if vop31 > $vhs
    set hi = $mids
  else
    set lo = $mids
  end
end
let vos_mv = ($lo + $hi)/2*1e3
echo "offset_mv = $&vos_mv"
.endc
.end
