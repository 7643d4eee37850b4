# Controller: synthesis to sky130_fd_sc_hd, the gate-level model that ngspice loads through
# d_cosim, and the self-checking testbench on RTL and gate level.
#   make -C rtl         netlist ../build/rtl/gelrange_ctrl.gl.v and ../build/rtl/gelrange_ctrl.vvp
#   make -C rtl test    testbench on the RTL and on the gate-level netlist; fails on any mismatch;
#                       and each range-comparator input reaches exactly one flip-flop of the
#                       gate-level netlist (design review R20; the main comparator's shown)
#   make -C rtl reset   builds the reset test on the gate-level netlist (rtl/ctrl_reset.sh runs it)

PDK_ROOT ?= /opt/pdk
SCL      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SCL_V    := $(SCL)/verilog/primitives.v $(SCL)/verilog/sky130_fd_sc_hd.v
SCL_DEF  := -DFUNCTIONAL -DUNIT_DELAY=
SCL_LIB  := $(SCL)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
B        := ../build/rtl
TB       := ../tests/rtl/tb_gelrange_ctrl.sv
TB_RST   := ../tests/rtl/tb_ctrl_reset.sv
TB_INC   := ../tests/rtl/ctrl_dut.svh
IVFLAGS  := -g2012 -I../tests/rtl -Wall -Wno-timescale -Wno-implicit-dimensions -Wno-portbind

export TMPDIR := /tmp

.PHONY: all test test-rtl test-gl test-regs reset clean
all: $(B)/gelrange_ctrl.gl.v $(B)/gelrange_ctrl.vvp

$(B)/timescale.v:
	@mkdir -p $(B)
	printf '`timescale 1ns/1ps\n' > $@

$(B)/gelrange_ctrl.gl.v: gelrange_ctrl.sv synth.tcl
	@mkdir -p $(B)
	GL_OUT=$@ GL_STAT=$(B)/gelrange_ctrl.stat yosys -q -l $(B)/synth.log -c synth.tcl
	@grep -E " cells$$|Chip area" $(B)/gelrange_ctrl.stat

# The module d_cosim runs: gate-level netlist on the kit's functional models, 1 ns / 1 ps.
$(B)/gelrange_ctrl.vvp: $(B)/timescale.v $(B)/gelrange_ctrl.gl.v
	iverilog -g2005 $(SCL_DEF) -Wno-timescale -s gelrange_ctrl -o $@ \
	  $(B)/timescale.v $(SCL_V) $(B)/timescale.v $(B)/gelrange_ctrl.gl.v

$(B)/tb_rtl.vvp: $(B)/timescale.v gelrange_ctrl.sv $(TB) $(TB_INC)
	iverilog $(IVFLAGS) -s tb_gelrange_ctrl -o $@ $(B)/timescale.v gelrange_ctrl.sv $(TB)

$(B)/tb_gl.vvp: $(B)/timescale.v $(B)/gelrange_ctrl.gl.v $(TB) $(TB_INC)
	iverilog $(IVFLAGS) $(SCL_DEF) -s tb_gelrange_ctrl -o $@ \
	  $(B)/timescale.v $(SCL_V) $(B)/timescale.v $(B)/gelrange_ctrl.gl.v $(TB)

# Reset test: gate level only, unknown inputs in reset.
$(B)/tb_reset_gl.vvp: $(B)/timescale.v $(B)/gelrange_ctrl.gl.v $(TB_RST) $(TB_INC)
	iverilog $(IVFLAGS) $(SCL_DEF) -s tb_ctrl_reset -o $@ \
	  $(B)/timescale.v $(SCL_V) $(B)/timescale.v $(B)/gelrange_ctrl.gl.v $(TB_RST)

reset: $(B)/tb_reset_gl.vvp

# A run passes only when it prints "failures = 0" and "unknowns = 0".
test: test-rtl test-gl test-regs
test-regs: $(B)/gelrange_ctrl.gl.v
	python3 ../tests/rtl/one_register.py $< $(SCL_LIB) gelrange_ctrl --one r1p r1n r3p r3n \
	  --show cmp_p cmp_n > $(B)/one_register.log; s=$$?; cat $(B)/one_register.log; exit $$s
test-rtl: $(B)/tb_rtl.vvp
	vvp -n $< | tee $(B)/tb_rtl.log
	@grep -q "^failures = 0$$" $(B)/tb_rtl.log && grep -q "^unknowns = 0$$" $(B)/tb_rtl.log
test-gl: $(B)/tb_gl.vvp
	vvp -n $< | tee $(B)/tb_gl.log
	@grep -q "^failures = 0$$" $(B)/tb_gl.log && grep -q "^unknowns = 0$$" $(B)/tb_gl.log

clean:
	rm -f $(B)/*.vvp $(B)/*.v $(B)/*.log $(B)/*.stat
