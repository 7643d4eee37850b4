#!/bin/sh
# The controller's power from the activity of a conversion run, on the stock flow's routed result
# (build/flow, written by flow/run.sh, which must have run first):
#   1. Icarus simulates the flow's final netlist (6_final.v) on the kit's functional models inside
#      the real-number model, 20 conversions in RPS mode of a 1 V sine (flow/tb_power_vcd.sv),
#      and writes a VCD of the netlist's nets and pins over exactly those 20 frames (20 us);
#   2. OpenROAD loads the final result as the flow's final report does (6_final.odb and .sdc,
#      6_final.spef, the flow's two corners, libraries and derate; flow/power_vcd.tcl through
#      the flow's `make run`), reports the power with OpenSTA's default activity, reads the VCD
#      and reports it again.
# Prints, like the flow, the larger of the two corners' totals (slow: ss, -40 C, 1.60 V; fast:
# ff, 100 C, 1.95 V):
#   ctrl_power_default_uw  OpenSTA's default activity (the flow's ctrl_power, recomputed here)
#   ctrl_power_vcd_uw      the activity of the VCD
# Exits non-zero, printing no figure, when a step fails, a result is missing, or the VCD leaves
# a pin of the netlist unannotated.
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"
export TMPDIR=/tmp
flow=$root/build/flow
res=$flow/results/sky130hd/gelrange_ctrl/base
work=$flow/power_vcd
scl=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

for f in 6_final.v 6_final.odb 6_final.sdc 6_final.spef; do
    [ -f "$res/$f" ] || { echo "power_vcd: no $res/$f: run sh flow/run.sh first" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"

# 1. the conversion run on the final netlist, held under the RTL's name by tb_power_vcd.sv
sed 's/^module gelrange_ctrl *(/module gelrange_ctrl_gl (/' "$res/6_final.v" > "$work/gelrange_ctrl_gl.v"
grep -q '^module gelrange_ctrl_gl (' "$work/gelrange_ctrl_gl.v" ||
    { echo "power_vcd: no module gelrange_ctrl in $res/6_final.v" >&2; exit 1; }
printf '`timescale 1ns/1ps\n' > "$work/timescale.v"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -Wno-timescale -I "$root/model" -s tb_power_vcd -o "$work/tb_power_vcd.vvp" \
    "$work/timescale.v" "$scl/primitives.v" "$scl/sky130_fd_sc_hd.v" "$work/timescale.v" \
    "$work/gelrange_ctrl_gl.v" model/gelrange_model.sv flow/tb_power_vcd.sv >&2 ||
    { echo "power_vcd: the build failed" >&2; exit 1; }
vvp -n "$work/tb_power_vcd.vvp" +vcd="$work/ctrl.vcd" > "$work/sim.log" 2>&1 ||
    { cat "$work/sim.log" >&2; echo "power_vcd: the simulation failed" >&2; exit 1; }
grep -E '^(window|conversions) = ' "$work/sim.log" >&2
grep -q '^conversions = 20 ' "$work/sim.log" ||
    { cat "$work/sim.log" >&2; echo "power_vcd: not 20 conversions" >&2; exit 1; }

# 2. the power, default activity and the VCD's. The flow's `make run` pipes OpenROAD through tee,
# so its exit status does not show OpenROAD's: the log must hold every report below, and no error.
echo "power_vcd: OpenROAD, log $work/openroad.log" >&2
if ! VCD_FILE="$work/ctrl.vcd" VCD_SCOPE=tb_power_vcd/dut/ctrl/gl \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$flow" \
        RUN_SCRIPT="$root/flow/power_vcd.tcl" RUN_LOG_NAME_STEM=power_vcd run \
        > "$work/openroad.log" 2>&1; then
    tail -n 30 "$work/openroad.log" >&2
    echo "power_vcd: OpenROAD failed" >&2
    exit 1
fi

exec python3 - "$work/openroad.log" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
if re.search(r"^(\[ERROR|Error)", text, re.M):
    sys.exit("power_vcd: OpenROAD reported an error (see the log)")

# "power_vcd: WHAT, corner C" then report_power's "Total  internal  switching  leakage  total  %"
power = {}
for what, corner, body in re.findall(
        r"^power_vcd: (default activity|VCD activity), corner (\w+)\n(.*?)(?=^power_vcd: |\Z)",
        text, re.M | re.S):
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M)
    if total:
        power[(what, corner)] = float(total.group(1)) * 1e6
corners = sorted({c for _, c in power})
if len(power) != 4 or corners != ["fast", "slow"]:
    sys.exit(f"power_vcd: report_power at slow and fast not found ({sorted(power)})")

annotated = re.search(r"^Annotated (\d+) pin activities", text, re.M)
unannotated = re.search(r"^unannotated\s+(\d+)$", text, re.M)
if not annotated:
    sys.exit("power_vcd: read_vcd annotated nothing")
print(f"power_vcd: the VCD annotated {annotated.group(1)} pins", file=sys.stderr)
if unannotated is None:
    sys.exit("power_vcd: no activity annotation report")
if int(unannotated.group(1)) != 0:
    sys.exit(f"power_vcd: {unannotated.group(1)} pins without activity from the VCD (see the log)")
for (what, corner), uw in sorted(power.items()):
    print(f"power_vcd: {what} at {corner}: {uw:.1f} uW", file=sys.stderr)

print(f"ctrl_power_default_uw = {max(power[('default activity', c)] for c in corners):.1f}")
print(f"ctrl_power_vcd_uw = {max(power[('VCD activity', c)] for c in corners):.1f}")
PY
