import pathlib
import re
import subprocess

import pytest

from tester import peak as P
from tester import spice as S

ROOT = pathlib.Path(__file__).resolve().parents[2]


def test_figures_are_read_and_errors_fail():
    log = "junk\ncs_peak_ua = 412.5\nq1p = 3\n"
    assert P.figures(log, ["cs_peak_ua"]) == {"cs_peak_ua": 412.5}
    with pytest.raises(P.PeakError):
        P.figures("cs_peak = 1\n", ["cs_peak_ua"])           # missing
    with pytest.raises(P.PeakError):
        P.figures("Error: no such vector v(x)\ncs_peak_ua = 1\n", ["cs_peak_ua"])
    with pytest.raises(P.PeakError):
        P.figures("cs_peak_ua = oops\n", ["cs_peak_ua"])


def test_deck_gets_models_cells_and_paths():
    d = S.plain_deck("title\n.include benches/fixture.sp\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n",
               "/proj", "/h.spice", "/c.spice")
    lines = d.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /c.spice"]
    assert ".include /proj/benches/fixture.sp" in lines and '"/proj/x.vvp"' in d


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert P.main() == 1
    assert "tester.peak" in capsys.readouterr().err


def test_ratio_takes_the_larger_rps_part_in_either_order():
    assert P.ratio({"cs_peak_ua": 400.0, "rps_peak_ua": 160.0, "boundary_ua": 100.0}) == 2.5
    assert P.ratio({"cs_peak_ua": 400.0, "rps_peak_ua": 100.0, "boundary_ua": 160.0}) == 2.5
    with pytest.raises(P.PeakError):
        P.ratio({"cs_peak_ua": 400.0, "rps_peak_ua": 0.0, "boundary_ua": 0.0})
    with pytest.raises(KeyError):
        P.ratio({"cs_peak_ua": 400.0, "rps_peak_ua": 160.0})


def test_frame_figures_are_named_by_part():
    got = P.figures("frame_ua_3 = 12.5\nrps_peak_ua = 12.5\n", ["rps_peak_ua"], "rps")
    assert got == {"rps_peak_ua": 12.5, "rps_frame_ua_3": 12.5}


# The window measurement of the RPS parts (benches/peak_window.sp) on a made-up circuit: the drop
# across each 1 kohm and the six top plates are sources with known values.
TF0 = 12 * 31.25e-9
VREF = 1.2


def _pulse(name, node, frame, volts):
    """A 100 ns pulse of `volts` half-way through `frame`."""
    t = TF0 + frame * 1e-6 + 0.5e-6
    return (f"{name} {node} 0 pwl(0 0 {t:.9g} 0 {t + 10e-9:.9g} {volts} "
            f"{t + 100e-9:.9g} {volts} {t + 110e-9:.9g} 0)")


def _plate(node, level, frame=None, err=0.0):
    """A top plate at `level`, `err` off it for 20 ns about the check before `frame`'s choice."""
    if frame is None:
        return f"v{node} {node} 0 {level}"
    t = TF0 + frame * 1e-6 - 1e-9
    return (f"v{node} {node} 0 pwl(0 {level} {t - 10e-9:.9g} {level} {t - 9e-9:.9g} {level + err} "
            f"{t + 9e-9:.9g} {level + err} {t + 10e-9:.9g} {level})")


def _window(tmp_path, first, second, e4, e5):
    vcm, d3 = VREF / 2, VREF / 3
    lines = ["made-up circuit for the peak window",
             "vsp vinp_src 0 0.6", "vsn vinn_src 0 0.6",
             # P side: `first` (volts across 1 kohm) in frame 3; N side: `second` in frame 4
             # (a negative drop); larger pulses in frames 2 and 6, outside the window
             _pulse("vdp", "dp", 3, first), _pulse("vdn", "dn", 4, -second),
             _pulse("vop", "op", 2, 0.5), _pulse("von", "on", 6, 0.6),
             "bvinp VINP 0 v = v(vinp_src) - v(dp) - v(op)",
             "bvinn VINN 0 v = v(vinn_src) - v(dn) - v(on)",
             ".subckt plates",
             _plate("top1p", vcm + d3), _plate("top1n", vcm - d3),
             _plate("top2p", vcm, 5, e5), _plate("top2n", vcm),
             _plate("top3p", vcm - d3), _plate("top3n", vcm + d3, 4, e4),
             ".ends", "xadc plates",
             f".csparam vref_c={VREF}",
             ".control", "tran 1n 7.5u", "set frames = ( 3 4 5 )", ".endc",
             f".include {ROOT}/benches/peak_window.sp",
             ".control", 'echo "peak = $&peak_ua first = $&first_ua perr = $&perr_mv"', ".endc",
             ".end"]
    deck = tmp_path / "window.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120).stdout
    m = re.search(r"peak = (\S+) first = (\S+) perr = (\S+)", out)
    assert m, out[-2000:]
    frames = {int(n): float(v) for n, v in re.findall(r"frame_ua_(\d+) = (\S+)", out)}
    return float(m[1]), float(m[2]), float(m[3]), frames


@pytest.mark.parametrize("swap", [False, True])
def test_window_known_answer_in_both_orders(tmp_path, swap):
    first, second = (0.35, 0.2) if swap else (0.2, 0.35)
    e4, e5 = (-0.004, 0.007) if swap else (0.007, -0.004)
    peak, first_ua, perr, frames = _window(tmp_path, first, second, e4, e5)
    assert peak == pytest.approx(350, abs=0.5)             # not the 500 and 600 outside it
    assert first_ua == pytest.approx(first * 1e3, abs=0.5)
    assert perr == pytest.approx(7.0, abs=0.05)            # a preset sign swapped reads 800
    assert frames[3] == pytest.approx(first * 1e3, abs=0.5)
    assert frames[4] == pytest.approx(second * 1e3, abs=0.5)
    assert frames[5] == pytest.approx(0, abs=0.5)
