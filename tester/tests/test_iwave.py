import pathlib
import subprocess

import pytest

from tester import iwave as W

ROOT = pathlib.Path(__file__).resolve().parents[2]
T0, T1 = W.WINDOW


def _write(path, rows, header="time i_vinp i_vinn"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.7e}" for v in r) for r in rows) + "\n")
    return str(path)


def _pulses(first, second):
    """A wrdata-like table from 0 to 5.4 us: `first` A on i_vinp in frame 1, `second` A on
    i_vinn in frame 3, and larger pulses in frame 0 (the flush) and after the window."""
    rows = []
    for k in range(0, 5401):
        t = k * 1e-9
        p = first if T0 + 0.1e-6 <= t < T0 + 0.2e-6 else 0.0
        n = second if T0 + 2.1e-6 <= t < T0 + 2.2e-6 else 0.0
        if T0 - 0.5e-6 <= t < T0 - 0.4e-6:
            p = 900e-6                                       # frame 0, outside the window
        if t >= T1:
            n = -800e-6                                      # after frame 4, outside it
        rows.append((t, p, n))
    return rows


@pytest.mark.parametrize("first, second, want", [(200e-6, -350e-6, 350.0),
                                                 (-420e-6, 100e-6, 420.0)])
def test_peak_known_answer_either_side_and_sign(tmp_path, first, second, want):
    wave = W.read_wrdata(_write(tmp_path / "iwave.txt", _pulses(first, second)))
    assert W.peak_ua(wave, T0, T1) == pytest.approx(want, abs=1e-3)
    assert W.peak_ua(wave, T0, T1, ("i_vinp",)) == pytest.approx(abs(first) * 1e6, abs=1e-3)


def test_figures_read_both_parts_and_their_ratio(tmp_path):
    for part, amp in (("cs", 400e-6), ("rps", -160e-6)):
        (tmp_path / part).mkdir()
        _write(tmp_path / part / "iwave.txt", _pulses(amp, 0.0))
    got = W.figures({p: str(tmp_path / p) for p in W.PARTS})
    assert got["cs_peak_ua"] == pytest.approx(400, abs=1e-3)
    assert got["rps_peak_ua"] == pytest.approx(160, abs=1e-3)
    assert got["peak_ratio_4_frames"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",                                                     # empty
    "time i_vinp i_vinn\n0 0 0\n",                          # one row
    "i_vinp i_vinn\n0 0\n1e-9 0\n",                         # no time column
    "time i_vinp i_vinn\n0 0 0\n1e-9 0\n",                  # short row
    "time i_vinp i_vinn\n0 0 0\n1e-9 oops 0\n",             # not a number
    "time i_vinp i_vinn\n0 0 0\n1e-9 nan 0\n",              # not finite
    "time i_vinp i_vinn\n0 0 0\n2e-9 0 0\n1e-9 0 0\n",      # time backwards
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "iwave.txt"
    path.write_text(text)
    with pytest.raises(W.WaveError):
        W.read_wrdata(str(path))


def test_missing_file_and_short_window_fail(tmp_path):
    with pytest.raises(W.WaveError):
        W.read_wrdata(str(tmp_path / "none.txt"))
    short = W.read_wrdata(_write(tmp_path / "s.txt", [r for r in _pulses(1e-4, 0) if r[0] < 4e-6]))
    with pytest.raises(W.WaveError):
        W.peak_ua(short, T0, T1)                            # ends inside frame 4
    one = W.read_wrdata(_write(tmp_path / "o.txt", _pulses(1e-4, 0), "time i_vinp x"))
    with pytest.raises(W.WaveError):
        W.peak_ua(one, T0, T1)                              # no i_vinn


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert W.main() == 1
    assert "tester.iwave" in capsys.readouterr().err


def test_body_writes_the_resistor_currents(tmp_path):
    """benches/iwave_body.sp on a made-up circuit: each side's 1 kohm into 1 kohm to ground, so
    the current is the source's voltage over 2 kohm, positive from the source into the pin. At
    the first sample (the sine's crest) VINP's source is at VREF and VINN's at 0."""
    vref = 1.2
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "made-up circuit for the iwave body",
        f".param vref={vref} vdd=1.8 tclk=31.25n tf0={{12*tclk}}",
        "rinp vinp_src VINP 1k", "rlp VINP 0 1k",
        "rinn vinn_src VINN 1k", "rln VINN 0 1k",
        f".include {ROOT}/benches/iwave_body.sp", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                   timeout=120, check=True)
    wave = W.read_wrdata(str(tmp_path / W.FILE))
    assert W.peak_ua(wave, T0, T1, ("i_vinp",)) == pytest.approx(600, abs=1)
    assert W.peak_ua(wave, T0, T1, ("i_vinn",)) == pytest.approx(600, abs=1)
    tsamp1 = T0 + 3.5 * 31.25e-9
    i = min(range(len(wave["time"])), key=lambda k: abs(wave["time"][k] - tsamp1))
    assert abs(wave["time"][i] - tsamp1) < 5e-9
    assert wave["i_vinp"][i] == pytest.approx(600e-6, abs=1e-6)
    assert wave["i_vinn"][i] == pytest.approx(0, abs=1e-6)
