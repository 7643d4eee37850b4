#!/bin/sh
# ctrl_bench: the controller's self-checking bench around the real-number model (Icarus).
# Builds model/tb_ctrl_bench.sv with rtl/gelrange_ctrl.sv and model/gelrange_model.sv (nominal
# defaults: no MODEL_PARAMS) into build/model/, runs it and prints "failures = N" alone on stdout,
# everything else on stderr. Exits non-zero, printing no figure, when the build or the simulation
# fails or the run prints no figure.
set -eu
cd "$(dirname "$0")/.."
B=build/model
mkdir -p "$B"
vvp_file=$B/tb_ctrl_bench.vvp
log=$B/tb_ctrl_bench.log
rm -f "$vvp_file" "$log"
iverilog -g2012 -Wall -Wno-timescale -I model -s tb_ctrl_bench -o "$vvp_file" \
    model/tb_ctrl_bench.sv rtl/gelrange_ctrl.sv model/gelrange_model.sv >&2 ||
    { echo "ctrl_bench: the build failed" >&2; exit 1; }
vvp -n "$vvp_file" > "$log" 2>&1 || { cat "$log" >&2; echo "ctrl_bench: vvp failed" >&2; exit 1; }
grep -v '^failures = ' "$log" >&2 || true
line=$(grep -E '^failures = [0-9]+$' "$log" | tail -n 1) || true
[ -n "$line" ] || { echo "ctrl_bench: no figure in $log" >&2; exit 1; }
echo "$line"
