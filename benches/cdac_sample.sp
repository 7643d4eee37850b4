* cdac_sample bench: the array with its sampling switch and top-plate switches: the node with the
* switches, the sampled gain and the step of one trim unit (benches/cdac.sp has the array alone)
* VREF through 10 ohm, VCM through 100 ohm, supplies through 1 ohm; every control input from a
* kit buf_2 on VDDD fed by a pulse or level with 1 ns edges.
*   xc : conversion state (NS = 0, start pattern, TT = 0), TOP on an AC source: C_node
*   vsw: one bootstrap (off) and one topsw (off) on an AC source: what they add to C_node
* Start pattern: all L = R = 0 (half A on VREF, half B on VSS).
*   xs0, xs1: sampled through a bootstrap from VIN (1 kOhm, 0.3 pF) at 0.3 V then 0.9 V,
*        TT = 00000 and 00001: the gain change of one trim unit

vdd vdd 0 {vdd}
rdd vdd vdda 1
vddd vddd 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 10
vcm vcm_s 0 {vref/2}
rcm vcm_s vcm 100
* the sampling arrays (xs0, xs1) have a reference of their own, apart from the node's (xc)
rref2 vref_s vref2 10
rcm2 vcm_s vcm2 100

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

* --- trim step: two tracks (VIN 0.3 V, then 0.9 V), TT0 = 0 on xs0 and 1 on xs1 --------------
* per frame of 200 ns: NS and TRK rise at 10 ns, TRK falls at 104 ns (94 ns of tracking),
* NS falls at 120 ns, the held top plate is read at 190 ns; two frames, then NS and TRK stay low
vns pns 0 pwl(0 0 9.5n 0 10.5n {vdd} 119.5n {vdd} 120.5n 0 209.5n 0 210.5n {vdd} 319.5n {vdd}
+ 320.5n 0)
vtr ptr 0 pwl(0 0 9.5n 0 10.5n {vdd} 103.5n {vdd} 104.5n 0 209.5n 0 210.5n {vdd} 303.5n {vdd}
+ 304.5n 0)
xbns0 pns ns0 vddd tbuf
xbns1 pns ns1 vddd tbuf
xbtr0 ptr trk0 vddd tbuf
xbtr1 ptr trk1 vddd tbuf
vin0 sin0 0 pwl(0 0.3 150n 0.3 151n 0.9)
rin0 sin0 in0 1k
cin0 in0 0 0.3p
vin1 sin1 0 pwl(0 0.3 150n 0.3 151n 0.9)
rin1 sin1 in1 1k
cin1 in1 0 0.3p
xsw0 in0 tops0 trk0 vdda 0 bootstrap
xsw1 in1 tops1 trk1 vdda 0 bootstrap
xs0 tops0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo ns0 lo lo lo lo lo
+ vref2 vcm2 vdda 0 cdac_array
xs1 tops1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo ns1 lo lo lo lo hi
+ vref2 vcm2 vdda 0 cdac_array

.control
set num_threads=1
save all
op
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cn = abs(imag(i(vtopc)))/w
let csw = abs(imag(i(vsw)))/w
let cu = abs(imag(i(vcu)))/w
let cnode_ff = 1e15*cn
let cnode_sw_ff = 1e15*(cn+csw)
let cu_ff = 1e15*cu
let cnode_units = cn/cu
let cnode_sw_units = (cn+csw)/cu
let preset_mask = cnode_sw_units/3
set cn_s = $&cn
set cu_s = $&cu
echo "cu_ff = $&cu_ff"
echo "cnode_ff = $&cnode_ff"
echo "cnode_units = $&cnode_units"
echo "cnode_with_switches_ff = $&cnode_sw_ff"
echo "cnode_with_switches_units = $&cnode_sw_units"
echo "preset_mask_units = $&preset_mask"
tran 0.05n 400n
* --- sampled gain and the step of one trim unit ----------------------------------------------
meas tran a0 find v(tops0) at=190n
meas tran b0 find v(tops0) at=390n
meas tran a1 find v(tops1) at=190n
meas tran b1 find v(tops1) at=390n
let g0 = (b0-a0)/0.6
let g1 = (b1-a1)/0.6
let trim_pct = 100*(g1-g0)/g0
let trim_lsb = trim_pct/100*512
let code_gain = g0*$cn_s/(1022*$cu_s)
echo "sample_gain_tt0 = $&g0"
echo "code_gain_tt0 = $&code_gain"
echo "trim_step_pct = $&trim_pct"
echo "trim_step_lsb_fs = $&trim_lsb"
.endc
.end
