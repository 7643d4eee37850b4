# gelrange_ctrl: timing constraints for the stock flow (sky130hd), slow and fast corners.
#
# Clock. CLK runs at 32 MHz (31.25 ns), one 32-cycle frame a conversion (1 MS/s). The controller
# registers on both edges: pre, cclk, con_k and ns_k are each the XOR of a rising- and a
# falling-edge flop, rclk, the range choice and tracking are falling-edge flops, the range
# comparators' outputs enter through rising-edge flops, and every rise-to-fall
# and fall-to-rise path has half a period. CLK's duty cycle is taken as 50 +/- 2.5 %: the
# half-period paths lose 0.78 ns to it, charged as uncertainty between the two edges.
#
# Port budgets. Every output comes from a register and drives one kit buffer (sky130_fd_sc_hd on
# VDDD) at an analog block; every comparator output reaches the controller through one kit
# buffer. The controller has T_OUT from either edge of CLK at its pin to a settled output pin;
# from an input pin to its register it has what the analog side leaves of the window. The analog
# side's share, duty-cycle error included, follows the architecture plan's budgets (section
# "Blocks and ports"), at ss_cold: sarcmp decides within 20 ns, rngcmp within T_RNG (below).

set clk_period 31.25
set t_half     [expr {$clk_period / 2}]
set clk_port   [get_ports clk]
create_clock -name clk -period $clk_period -waveform [list 0 $t_half] $clk_port

set t_duty   [expr {0.025 * $clk_period}]        ;# duty-cycle error, 0.78 ns
set t_jitter 0.1                                 ;# cycle-to-cycle jitter of the clock source
set_clock_uncertainty -setup $t_jitter [get_clocks clk]
set_clock_uncertainty -hold  0.05      [get_clocks clk]
# Rise-to-fall and fall-to-rise paths also lose the duty-cycle error.
set_clock_uncertainty -setup [expr {$t_jitter + $t_duty}] -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup [expr {$t_jitter + $t_duty}] -fall_from [get_clocks clk] -rise_to [get_clocks clk]

# On-chip variation: 5 % on every cell and net delay, early and late, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load. Inputs come from kit buffers; each output drives one buf_2 input (a
# comparator's, a switch driver's or the macro pin buffer's) and its wire: 12 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $clk_port
set_load 0.012 [all_outputs]

# Outputs: settled within T_OUT = 3.5 ns of the edge of CLK that launched them (clock tree,
# clk-to-Q, the XOR of a pair and the pin buffer, at the slow corner). The rest of the half
# period less the duty-cycle error, 11.2 ns, is the analog side's before the next edge: con_k
# rises at fall c4 and the comparator clock at rise c5; a bit's bottom plates move at rise
# c(6+2i) and have a full cycle to settle. rclk starts the tightest analog window (below) and
# comes straight from one register: T_OUT_RCLK = 3 ns. Each output is checked against both
# edges (-add_delay on every line after the first, or a later line drops the earlier ones);
# the output delay leaves out the duty-cycle error, which the uncertainty above already takes
# from the window.
set t_out      3.5
set t_out_rclk 3.0
foreach {ports t} [list [delete_from_list [all_outputs] [get_ports rclk]] $t_out \
                        [get_ports rclk] $t_out_rclk] {
  set d [expr {$t_half - $t_duty - $t_jitter - $t}]
  set_output_delay -clock clk -max $d $ports
  set_output_delay -clock clk -max $d -clock_fall -add_delay $ports
  # Every output comes from a register: none may change before the edge reaches the pin.
  set_output_delay -clock clk -min 0.0 -add_delay $ports
  set_output_delay -clock clk -min 0.0 -clock_fall -add_delay $ports
}

# Comparator (sarcmp) outputs: cclk rises at rise c(5+2i), the decision is registered at rise
# c(6+2i). After the rise: T_OUT 3.5 ns, buffer 0.5 ns, 20 ns decision, buffer 0.5 ns = 24.5
# ns, which leaves the controller 6.65 ns from pin to register. Their earliest change is the
# fastest comparator's reaction to cclk through both buffers: no less than 0.5 ns.
set cmp_in [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -max 24.5 $cmp_in
set_input_delay -clock clk -min 0.5  $cmp_in

# Range comparator (rngcmp) outputs: rclk rises at fall c31 (a falling-edge register), and each
# output enters through one rising-edge register at rise c0, half a period later (design review
# R20: the choice, trk, ns and con load from those four registers at later edges). After the
# fall: T_OUT_RCLK 3 ns, buffer 0.5 ns, 8.5 ns decision, buffer 0.5 ns = 12.5 ns, which leaves
# the controller 15.625 - 12.5 - 0.88 = 2.25 ns from pin to its register. The plan's 10 ns does
# not fit in the half period with the controller's own delays at ss_cold: rngcmp must decide
# within 8.5 ns at 20 mV overdrive.
set rng_in [get_ports {r1p r1n r3p r3n}]
set_input_delay -clock clk -clock_fall -max 12.5 $rng_in
set_input_delay -clock clk -clock_fall -min 0.5  $rng_in

# Asynchronous inputs: rst_n (asserted at any time, released through a two-flop synchroniser)
# and the static mode and trim pins (each through a two-flop synchroniser). They have no clock
# of their own: their wires are bounded at 10 ns to the first register, with no hold check.
set async_in [get_ports {rst_n rps_en sel1 sel2 trim1[*] trim3[*]}]
set_input_delay -clock clk -max 0.0 $async_in
set_input_delay -clock clk -min 0.0 $async_in
set_max_delay 10.0 -from $async_in
set_false_path -hold -from $async_in
