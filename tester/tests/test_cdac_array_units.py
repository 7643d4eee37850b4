"""layout/cdac_array_units.py: parallel MIM units become one instance each, small couplings away from TOP go to
ground, every coupling onto TOP and the rest is kept."""
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "cdac_array_units.py"
_spec = importlib.util.spec_from_file_location("cdac_array_units", SCRIPT)
units = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(units)

MIM = "sky130_fd_pr__cap_mim_m3_1"
# three units of b2a, one of b1a, one 2 x 2 um unit on b2a (another size: kept apart), two dummies;
# one coupling of 1.3 fF (kept), two under 1 fF (to VSS at both ends), one small one to VSS (kept);
# two small couplings onto TOP, one with TOP first and one with TOP second (kept as extracted)
MAGIC = f"""* cdac_array, extracted by Magic
.subckt cdac_array TOP b1a b2a VSS
X0 TOP b2a {MIM} l=1.5 w=1.5
X1 b2a x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.75 l=0.15
X2 TOP b1a {MIM} l=1.5 w=1.5
X3 TOP b2a {MIM} l=1.5 w=1.5
X4 VSS VSS {MIM} l=1.5 w=1.5
X5 TOP b2a {MIM} l=1.5 w=1.5
X6 TOP b2a {MIM} l=2 w=2
X7 VSS VSS {MIM} l=1.5 w=1.5
Cw0 TOP VSS 8.8e-14
Cw1 b1a b2a 1.3e-15
Cw2 b1a x 4e-16
Cw3 b2a x 2.5e-16
Cw4 b2a VSS 2e-16
Cw5 TOP b1a 4.4e-16
Cw6 x TOP 9.6e-16
.ends cdac_array
"""


def _mims(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == MIM:
            values = dict(word.split("=") for word in words[4:])
            found[words[1], words[2], values["w"], values["l"]] = (int(values["m"]), int(values["mult"]))
    return found


def test_known_netlist_merges_by_nets_and_size():
    text, count, instances = units.merge(MAGIC)
    assert (count, instances) == (7, 4)
    assert _mims(text) == {("TOP", "b2a", "1.5", "1.5"): (3, 3), ("TOP", "b1a", "1.5", "1.5"): (1, 1),
                           ("TOP", "b2a", "2", "2"): (1, 1), ("VSS", "VSS", "1.5", "1.5"): (2, 2)}


def test_other_lines_kept_as_extracted():
    text = units.merge(MAGIC)[0]
    for line in ("Cw0 TOP VSS 8.8e-14", "Cw1 b1a b2a 1.3e-15", "Cw4 b2a VSS 2e-16", ".subckt cdac_array TOP b1a b2a VSS",
                 "X1 b2a x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.75 l=0.15"):
        assert line in text.splitlines()
    assert text.rstrip().endswith(".ends cdac_array")


def test_small_couplings_to_ground_keep_each_nets_total():
    text = units.merge(MAGIC)[0]
    to_ground = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cg"):
            assert words[2] == "VSS"
            to_ground[words[1]] = float(words[3])
    assert to_ground == pytest.approx({"b1a": 4e-16, "x": 6.5e-16, "b2a": 2.5e-16}, rel=1e-6)
    assert not any(line.split()[0] in ("Cw2", "Cw3") for line in text.splitlines() if line.split())


def _net_totals(text):
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "C":
            for net in words[1:3]:
                totals[net] = totals.get(net, 0) + float(words[3])
    return totals


def test_every_nets_wiring_total_kept():
    got, was = _net_totals(units.merge(MAGIC)[0]), _net_totals(MAGIC)
    assert got.keys() - {"VSS"} == was.keys() - {"VSS"}
    for net in was.keys() - {"VSS"}:
        assert got[net] == pytest.approx(was[net], rel=1e-6), net


def test_order_of_units_does_not_matter():
    lines = MAGIC.splitlines()
    shuffled = "\n".join(lines[:2] + lines[2:-1][::-1] + lines[-1:])
    assert _mims(units.merge(shuffled)[0]) == _mims(units.merge(MAGIC)[0])


@pytest.mark.parametrize("garbled", [
    MAGIC.replace("X3 TOP b2a " + MIM + " l=1.5 w=1.5", "X3 TOP b2a " + MIM + " l=1.5"),
    MAGIC.replace("X5 TOP b2a " + MIM + " l=1.5 w=1.5", "X5 TOP b2a " + MIM + " l=1.5 w=1.5 m=2"),
    MAGIC.replace(".ends cdac_array", ""),
    MAGIC.replace("Cw1 b1a b2a 1.3e-15", "Cw1 b1a b2a 1.3e-15\n+ junk"),
    MAGIC.replace("Cw1", "Lw1"),
    MAGIC.replace("Cw2 b1a x 4e-16", "Cw2 b1a x four"),
    MAGIC.replace("Cw2 b1a x 4e-16", "Cw2 b1a x"),
    "\n".join(line for line in MAGIC.splitlines() if MIM not in line),
    "",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(ValueError):
        units.merge(garbled)


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "cdac_array_units" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_small_couplings_onto_top_kept_in_both_orders():
    text = units.merge(MAGIC)[0]
    assert "Cw5 TOP b1a 4.4e-16" in text.splitlines()
    assert "Cw6 x TOP 9.6e-16" in text.splitlines()
    units.check_kept(MAGIC, text)                # passes on the script's own output
    assert units.couplings_onto(text, "TOP") == {("VSS", 8.8e-14): 1, ("b1a", 4.4e-16): 1, ("x", 9.6e-16): 1}


@pytest.mark.parametrize("edit", [
    ("Cw5 TOP b1a 4.4e-16\n", ""),                               # a coupling onto TOP missing
    ("Cw6 x TOP 9.6e-16", "Cw6 x TOP 9.7e-16"),                   # changed (TOP second)
    ("Cw5 TOP b1a 4.4e-16", "Cw5 TOP b2a 4.4e-16"),               # moved to another net
    ("Cw6 x TOP 9.6e-16", "Cw6 x VSS 9.6e-16\nCg9 TOP VSS 9.6e-16"),  # taken to ground
])
def test_a_missing_or_changed_coupling_onto_top_fails(edit):
    reduced = units.merge(MAGIC)[0].replace(*edit)
    assert reduced != units.merge(MAGIC)[0]
    with pytest.raises(ValueError, match="onto TOP"):
        units.check_kept(MAGIC, reduced)


def test_an_unreadable_coupling_onto_top_fails():
    with pytest.raises(ValueError):
        units.check_kept(MAGIC, units.merge(MAGIC)[0].replace("Cw5 TOP b1a 4.4e-16", "Cw5 TOP b1a"))
    with pytest.raises(ValueError):
        units.check_kept(MAGIC.replace("Cw6 x TOP 9.6e-16", "Cw6 x TOP nine"), units.merge(MAGIC)[0])
