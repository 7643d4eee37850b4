# The routed controller's power in OpenROAD (OpenSTA), run by flow/power_vcd.sh through the stock
# flow's `make run`, so that its corners, libraries, derate and RC settings are the flow's own.
# Loads the final result as the flow's final report does (6_final.odb and .sdc, propagated
# clocks, the RCX parasitics 6_final.spef), reports the power at each corner with OpenSTA's
# default activity (the flow's ctrl_power), then reads the VCD ($VCD_FILE, scope $VCD_SCOPE) and
# reports it again with the simulated activity.

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

proc power_at_corners { what } {
  foreach corner $::env(CORNERS) {
    puts "power_vcd: $what, corner $corner"
    report_power -corner $corner
  }
}

power_at_corners "default activity"
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)
report_activity_annotation -report_unannotated
power_at_corners "VCD activity"
