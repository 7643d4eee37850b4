* cdac_sample bench: the array with its sampling switch and top-plate switches: the node with the
* switches, the array's own unit, and the code gain and over-range margin at trim words 0, 16, 31
* (benches/cdac.sp has the array alone)
* VREF through 10 ohm, VCM through 100 ohm, supplies through 1 ohm; every control input from a
* kit buf_2 on VDDD fed by a pulse or level with 1 ns edges.
*   xc : conversion state (NS = 0, start pattern, TT = 0), TOP on an AC source: C_node
*   vsw: one bootstrap (off) and one topsw (off) on an AC source: what they add to C_node
*   xw : TOP floating (10 GOhm to VCM), NS = 0, TT = 0: R1 rises (one unit's step), then R9..R2
*        together (the rest of the B halves to VREF), then L9..L1 together (every A half to VSS).
*        The array's unit Cu is the DAC's whole swing over its 1022 units: Cu = C_swing / 1022,
*        C_swing = C_node (step_R1 + step_R9..R2 + |step_L9..L1|) / VREF. On the drawn array it
*        counts each unit's bottom-plate coupling onto TOP, as the bit weights do (bench cdac);
*        a lone kit MIM (vcu) is printed beside it.
*   xs0, xs16, xs31: as in the converter, each with its bootstrap from VIN (1 kOhm, 0.3 pF), its
*        topsw (off, as while tracking) and the converter netlist's 15 fF of top wire; trim words
*        TT = 00000, 10000, 11111. Two frames sample VIN = 0.3 V, then 0.9 V: the sampled gain
*        g = (held top, 0.9 V) - (held top, 0.3 V) / 0.6 = C_s / C_hold. Then, top held, L9..L1
*        rise together, then R9..R1: the held top moves by D = VREF C_swing / C_hold, the DAC's
*        whole swing on the same node.
* Code gain, in the form of the architecture plan (over-range, R3), the sampled capacitance over
* the capacitance that swings with the DAC:
*     code_gain = C_s / C_swing = g VREF / D          (C_hold cancels: the converter compares the
*                                                      sampled charge with the DAC's on one node)
* A converter with code gain k puts its 1023 transitions at Vd = (c - 512) 2 VREF / (1022 k),
* c = 1..1023, so Vd = +VREF reads 512 + floor(511 k) and -VREF reads floor(512 - 511 k): the
* code margin at +/-VREF, before the comparator's offset and rounding to whole codes, is
*     margin = 511.5 - 511 code_gain                 (codes at each end)
* The trim unit is what one unit takes from the sampled capacitance: (C_s(0) - C_s(31)) / 31.
* Start pattern: all L = R = 0 (half A on VREF, half B on VSS).

vdd vdd 0 {vdd}
rdd vdd vdda 1
vddd vddd 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 10
vcm vcm_s 0 {vref/2}
rcm vcm_s vcm 100
* the sampling arrays (xs*) and the floating array (xw) each have a reference of their own,
* apart from the node's (xc)
rref2 vref_s vref2 10
rcm2 vcm_s vcm2 100
rref3 vref_s vref3 10
rcm3 vcm_s vcm3 100

.subckt tbuf in out vddd
xb in 0 0 vddd vddd out sky130_fd_sc_hd__buf_2
.ends tbuf

* static levels
vhi hin 0 {vdd}
vlo lon 0 0
xbhi hin hi vddd tbuf
xblo lon lo vddd tbuf

* --- node capacitance -------------------------------------------------------------------------
vtopc topc 0 dc {vref/2} ac 1
xc topc lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vref vcm vdda 0
+ cdac_array
vsw topsw 0 dc {vref/2} ac 1
vinb inb 0 {vref/2}
xbsw inb topsw lo vdda 0 bootstrap
vcmp cmpx 0 {vref/2}
xtsw topsw cmpx cmpx cmpx lo lo vcm vdda 0 topsw
vcu cutop 0 dc {vref/2} ac 1
xcu cutop 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 mult=1

* --- the array's unit: TOP floating; R1 at 20 ns, R9..R2 at 60 ns, L9..L1 at 110 ns -----------
vwr1 pwr1 0 pwl(0 0 19.5n 0 20.5n {vdd})
vwrb pwrb 0 pwl(0 0 59.5n 0 60.5n {vdd})
vwl pwl 0 pwl(0 0 109.5n 0 110.5n {vdd})
xbwr1 pwr1 wr1 vddd tbuf
xbwrb pwrb wrb vddd tbuf
xbwl pwl wl vddd tbuf
xw topw wl wl wl wl wl wl wl wl wl wrb wrb wrb wrb wrb wrb wrb wrb wr1 lo lo lo lo lo lo
+ vref3 vcm3 vdda 0 cdac_array
rtopw topw vcm3 10G

* --- sampling: two tracks (VIN 0.3 V, then 0.9 V) on trim words 0, 16 and 31 -----------------
* per frame of 200 ns: NS and TRK rise at 10 ns, TRK falls at 104 ns (94 ns of tracking),
* NS falls at 120 ns, the held top plate is read at 190 ns; two frames, then NS and TRK stay low;
* L9..L1 rise at 400 ns, R9..R1 at 450 ns (the DAC's whole swing on the held top)
vns pns 0 pwl(0 0 9.5n 0 10.5n {vdd} 119.5n {vdd} 120.5n 0 209.5n 0 210.5n {vdd} 319.5n {vdd}
+ 320.5n 0)
vtr ptr 0 pwl(0 0 9.5n 0 10.5n {vdd} 103.5n {vdd} 104.5n 0 209.5n 0 210.5n {vdd} 303.5n {vdd}
+ 304.5n 0)
vsl psl 0 pwl(0 0 399.5n 0 400.5n {vdd})
vsr psr 0 pwl(0 0 449.5n 0 450.5n {vdd})
vin sin 0 pwl(0 0.3 150n 0.3 151n 0.9)
.subckt sampler top tt4 tt3 tt2 tt1 tt0 sin pns ptr psl psr vref vcm cmpx lo vdda vddd
xbns pns ns vddd tbuf
xbtr ptr trk vddd tbuf
xbsl psl sl vddd tbuf
xbsr psr sr vddd tbuf
rin sin in 1k
cin in 0 0.3p
xsw in top trk vdda 0 bootstrap
xts top cmpx cmpx cmpx lo lo vcm vdda 0 topsw
* the converter netlist's estimated top wire beside each array (15 fF)
cwt top 0 15f
xa top sl sl sl sl sl sl sl sl sl sr sr sr sr sr sr sr sr sr ns tt4 tt3 tt2 tt1 tt0
+ vref vcm vdda 0 cdac_array
.ends sampler
xs0 tops0 lo lo lo lo lo sin pns ptr psl psr vref2 vcm2 cmpx lo vdda vddd sampler
xs16 tops16 hi lo lo lo lo sin pns ptr psl psr vref2 vcm2 cmpx lo vdda vddd sampler
xs31 tops31 hi hi hi hi hi sin pns ptr psl psr vref2 vcm2 cmpx lo vdda vddd sampler

.control
set num_threads=1
save all
op
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cn = abs(imag(i(vtopc)))/w
let csw = abs(imag(i(vsw)))/w
let cmim = abs(imag(i(vcu)))/w
set cn_s = $&cn
set csw_s = $&csw
set cmim_s = $&cmim
delete all
save topw tops0 tops16 tops31 vref3 vref2
tran 0.05n 500n
* --- the array's unit -------------------------------------------------------------------------
meas tran vr0 find v(vref3) at=19n
meas tran w0 find v(topw) at=19.5n
meas tran w1 find v(topw) at=55n
meas tran w2 find v(topw) at=105n
meas tran w3 find v(topw) at=150n
let cn = $cn_s
let csw = $csw_s
let cmim = $cmim_s
let c_unit1 = (w1-w0)*cn/vr0
let c_swing = ((w2-w0) + (w2-w3))*cn/vr0
let cu = c_swing/1022
let cu_ff = 1e15*cu
let cu_step1_ff = 1e15*c_unit1
let cu_mim_ff = 1e15*cmim
let cnode_ff = 1e15*cn
let cnode_sw_ff = 1e15*(cn+csw)
let cnode_units = cn/cu
let cnode_sw_units = (cn+csw)/cu
let cnode_swt_units = (cn+csw+15e-15)/cu
let preset_mask = cnode_sw_units/3
let preset_mask_t = cnode_swt_units/3
echo "cu_ff = $&cu_ff"
echo "cu_step1_ff = $&cu_step1_ff"
echo "cu_mim_ff = $&cu_mim_ff"
echo "cnode_ff = $&cnode_ff"
echo "cnode_units = $&cnode_units"
echo "cnode_with_switches_ff = $&cnode_sw_ff"
echo "cnode_with_switches_units = $&cnode_sw_units"
echo "preset_mask_units = $&preset_mask"
echo "preset_mask_with_wire_units = $&preset_mask_t"
* --- sampled gain, DAC swing, code gain and margin at words 0, 16, 31 --------------------------
meas tran vr2 find v(vref2) at=390n
foreach t 0 16 31
  meas tran a find v(tops{$t}) at=190n
  meas tran b find v(tops{$t}) at=390n
  meas tran c find v(tops{$t}) at=440n
  meas tran d find v(tops{$t}) at=490n
  let g = (b-a)/0.6
  let dac = (b-c) + (d-c)
  let k = g*vr2/dac
  let m = 511.5 - 511*k
  let cs = k*1022
  echo "sample_gain_w{$t} = $&g"
  echo "code_gain_w{$t} = $&k"
  echo "margin_w{$t} = $&m"
  echo "cs_w{$t}_units = $&cs"
  let cs{$t} = cs
end
let trim_unit = (cs0 - cs31)/31
let trim_gain = trim_unit/1022
let trim_code = 511*trim_gain
echo "trim_unit_units = $&trim_unit"
echo "trim_unit_code_gain = $&trim_gain"
echo "trim_unit_codes_each_end = $&trim_code"
.endc
.end
