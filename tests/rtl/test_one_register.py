"""Known-answer tests of tests/rtl/one_register.py on small netlists of kit cells."""
import os
import pathlib
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE / "one_register.py"
LIB = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")

# a reaches one flop straight; b reaches two through an inverter and a NAND (with a); c reaches
# one flop, whose output feeds a second flop (not counted: the walk stops at the first)
NETLIST = """
module top(clk, a, b, c, qa, qb1, qb2, qc);
  input clk, a, b, c;
  output qa, qb1, qb2, qc;
  wire nb, x, qc0;
  sky130_fd_sc_hd__dfxtp_1 fa (.CLK(clk), .D(a), .Q(qa));
  sky130_fd_sc_hd__inv_1 ib (.A(b), .Y(nb));
  sky130_fd_sc_hd__nand2_1 nx (.A(nb), .B(a), .Y(x));
  sky130_fd_sc_hd__dfxtp_1 fb1 (.CLK(clk), .D(nb), .Q(qb1));
  sky130_fd_sc_hd__dfrtp_1 fb2 (.CLK(clk), .D(x), .RESET_B(c), .Q(qb2));
  sky130_fd_sc_hd__dfxtp_1 fc (.CLK(clk), .D(c), .Q(qc0));
  sky130_fd_sc_hd__dfxtp_1 fc2 (.CLK(clk), .D(qc0), .Q(qc));
endmodule
"""


def run(tmp_path, text, *names):
    net = tmp_path / "n.v"
    net.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(net), str(LIB), "top", "--one", *names],
                          capture_output=True, text=True)


def test_a_second_path_is_counted(tmp_path):
    done = run(tmp_path, NETLIST, "a")
    assert done.returncode == 1                  # a also reaches fb2 through the NAND
    assert "a: 2 flip-flops (FAIL): fa, fb2" in done.stdout


def test_counts_through_logic_and_stops_at_a_flop(tmp_path):
    done = run(tmp_path, NETLIST, "b", "c")
    # b: fb1 (through ib) and fb2 (ib, nx); c: fc and fb2's reset, not fc2 behind fc
    assert "b: 2 flip-flops (FAIL): fb1, fb2" in done.stdout
    assert "c: 2 flip-flops (FAIL): fb2, fc" in done.stdout
    assert done.returncode == 1


def test_exactly_one_is_a_pass(tmp_path):
    text = NETLIST.replace(".RESET_B(c)", ".RESET_B(clk)").replace(".B(a)", ".B(clk)")
    done = run(tmp_path, text, "a", "c")
    assert "a: 1 flip-flops (ok): fa" in done.stdout
    assert "c: 1 flip-flops (ok): fc" in done.stdout
    assert done.returncode == 0


def test_missing_input_and_garbled_netlist_fail(tmp_path):
    assert run(tmp_path, NETLIST, "nosuch").returncode == 2
    assert run(tmp_path, NETLIST.replace("endmodule", ""), "a").returncode == 2
    assert run(tmp_path, NETLIST.replace("inv_1", "inv_nosuch"), "a").returncode == 2
