* ctldrv: the controller's output stage into an analog control input, one inverter on VDDD.
* The controller's logic hands it the complement of the signal (its last gate inverts), so the
* analog block sees the controller's signal with the edge, drive and load of a real transistor
* stage. One stage a switching line: trk, con, prs, ns and every up/dn of each CDAC, and pre, cclk
* and rclk (69 in all). Pins and static lines (trim words, outputs to the pins) need none.
* Sizes: the output stage of the kit's sky130_fd_sc_hd__buf_1, which drove these inputs in the
* first cut, with the same devices, so edges and input loads stay as they were. The heaviest
* load, an up/dn line into both arrays of a CDAC (MSB: two 12/0.15 + 3/0.15 driver gates and a
* pre-inverter, ~40 fF with wire), still switches in well under a nanosecond.
* Junction areas: drain and source 0.29 um long, as the project's other cells.
.subckt ctldrv A Y VDD VSS
* PMOS: buf_1's output pfet_01v8_hvt 0.79/0.15 (hvt: the kit cell's leakage)
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
* NMOS: buf_1's output nfet_01v8 0.52/0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
.ends ctldrv
