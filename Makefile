# Gelrange: build and check.
#   make          build the controller, then simulate one typical conversion run (the convert
#                 bench at tt) and print its codes
#   make netlists type out the generated netlists again from their scripts
#   make test     what CI runs: the tester's and the logic's tests, then `signoff run` whole on
#                 each configuration in signoff/, then the list of what is still open
#   make trim, make staircase   one row's bench alone: trim at the row's condition (ss_cold,
#                 3 mismatch samples), staircase at CORNER (default tt)
#   make blocks CORNER=C   every leaf cell's own bench at one corner (default tt)
#   make crossings  each block's shortest bench at the six crossings of records/crossings.toml
#   make layout   draw the CDAC array and extract it (build/layout; the converter's rows
#                 simulate this netlist)
#   make wakeup   the converter's wake-up time at every corner and at the crossing
#                 x_ff_hot_rc_high, with the presets (no row; design review R12, R23)
#   make refresh  input current after a flush and a refresh at three common modes (R18), tt
#   make model    the real-number model bench at CORNER (default tt) with its five mismatch samples
#   make model-old-mim   the model bench at every corner with the kit's older MIM mismatch figure
#                 (design review R9): records DNL
#   make model-budget    what limits the model's SNDR, at every corner (nominal devices)
#   make ctrl-power-vcd  the controller's power from a VCD of a conversion run (after the flow)
#   make plots    the datasheet's plots: the iwave bench at tt, the model (model_budget, nominal
#                 devices) at tt, then docs/plots.py
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build rtl netlists sim test pytest signoff pending trim staircase blocks crossings wakeup refresh clean layout model model-old-mim model-budget ctrl-power-vcd plots
all: build sim

build: rtl

rtl:
	$(MAKE) -C rtl

# generated netlists: the script is the source, the output is committed beside it (a test
# checks that the committed text is the script's output)
netlists:
	$(PYTHON) netlist/gelrange.py > netlist/gelrange.sp
	$(PYTHON) cells/cdac_array.py > cells/cdac_array.sp

sim: build layout
	signoff sim signoff/gelrange.toml convert --corner tt

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tester tests docs
	$(MAKE) -C rtl test

# each configuration whole; only a last line of SIGNOFF PASS is signed off. The drawn array's
# configuration reads build/layout, so the layout is drawn first. signoff counts a command bench
# as one core, but the converter's benches run three or four ngspice each (0.7 to 0.94 GB
# resident apiece): gelrange runs seven benches at once. Its three planted faults, which signoff
# runs side by side after the spec check with -j // 3 cores each, then get two each (with -j 4
# they got one, and the dnl row's fault ran its fifteen model runs one at a time); and signoff,
# which starts the rows' runs in the rows' order, starts the power bench while staircases and
# trims still run (at -j 6 it started after every other run and ran ~14 minutes alone). In CI
# at -j 6, 21 ngspice held ~15 GB of the 23; a seventh bench adds at most four converter ngspice
# and, for a staircase or model run, the model's five block runs (~1.3 GB together) for about a
# minute. -j 7 has not been through .ci/run (notes, design failures, "CI over its 7,200 s")
JOBS := gelrange=7
signoff: layout
	@set -e; for c in $(CONFIGS); do n=$$(basename $$c .toml); j=""; \
	  for p in $(JOBS); do [ "$${p%%=*}" = "$$n" ] && j="-j $${p#*=}"; done; \
	  echo "== signoff run $$j $$c"; signoff run $$j $$c; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

trim: build layout
	signoff sim signoff/gelrange.toml trim -j 1 --corner ss_cold --samples 3

staircase: build layout
	signoff sim signoff/gelrange.toml staircase --corner $(CORNER)

CORNER ?= tt
BLOCKS := bootstrap cdac cdac_sample sarcmp sarcmp_noise rngcmp topsw ladder vcmbuf
blocks: layout
	signoff sim signoff/gelrange.toml $(BLOCKS) --corner $(CORNER)

CROSSINGS := x_ss_cold_rc_high,x_ff_lowv_hot,x_ss_cold_rc_low,x_ff_hot_rc_high,x_tt_rc_high,x_tt_rc_low
crossings: layout
	signoff sim records/crossings.toml bootstrap cdac sarcmp sarcmp_noise rngcmp topsw ladder vcmbuf \
	  --corner $(CROSSINGS) -j 2

wakeup: build layout
	signoff sim signoff/gelrange.toml wakeup --corner tt,ss_cold,ff_hot
	signoff sim records/crossings.toml wakeup --corner x_ff_hot_rc_high

refresh: build layout
	signoff sim signoff/gelrange.toml refresh_lo refresh_mid refresh_hi --corner tt

model: build layout
	signoff sim signoff/gelrange.toml model --corner $(CORNER)

model-old-mim: build layout
	signoff sim signoff/gelrange.toml model_old_mim --corner tt,ss_cold,ff_hot --samples 5

model-budget: build layout
	signoff sim signoff/gelrange.toml model_budget --corner tt,ss_cold,ff_hot --samples 0

ctrl-power-vcd: build
	sh flow/power_vcd.sh

plots: build layout
	signoff sim signoff/gelrange.toml iwave --corner tt
	signoff sim signoff/gelrange.toml model_budget --corner tt --samples 0
	$(PYTHON) docs/plots.py --iwave build/signoff/gelrange.sim.iwave/spec/iwave/tt \
	  --iwave-label "extracted CDAC arrays, other blocks schematic; tt; make plots (signoff sim ... iwave --corner tt)" \
	  --model build/signoff/gelrange.sim.model_budget/spec/model_budget/tt/model \
	  --model-label "tt, nominal devices; make plots (signoff sim ... model_budget --corner tt --samples 0)" --out docs

# drawn blocks: the scripts write build/layout/CELL.gds (never committed); Magic extracts the
# array (signoff extract, on the array's own configuration) and layout/cdac_array_units.py merges
# its parallel MIM units and takes couplings under 1 fF to VSS at both ends, writing
# build/layout/cdac_array.spice, the netlist that the converter's benches simulate
# (signoff/gelrange.toml names it; signoff matches it to the schematic first)
layout:
	$(PYTHON) layout/cdac_array.py
	signoff extract signoff/cdac_array.toml cdac_array
	$(PYTHON) layout/cdac_array_units.py

clean:
	rm -rf build
