"""docs/plots.py on made-up data: an ideal 10-bit quantiser of a ramp and of a coherent sine, made
here (no data file is kept), and the iwave files in tester/iwave.py's format.

    python3 -m pytest -q docs/test_plots.py
"""
import importlib.util
import math
import pathlib
import re

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("plots", HERE / "plots.py")
P = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(P)

N = 4096
K = 2039                        # odd, so coherent and every sample a new phase: 497.8 kHz


def quantise(v):
    """An ideal 10-bit quantiser of v in LSB from the bottom of code 0: floor, clipped."""
    return np.clip(np.floor(v), 0, P.CODES - 1).astype(int)


def ideal_ramp(per_code=20, edges=None):
    """A slow ramp from below code 0 to beyond the top, `per_code` conversions an LSB. `edges`
    moves given transitions: {k: shift in LSB} for the transition into code k."""
    v = np.arange(-3 * per_code, (P.CODES + 3) * per_code) / per_code + 0.5 / per_code
    codes = quantise(v)
    for k, shift in (edges or {}).items():
        # inputs between the ideal and the moved transition into k stay in (or go to) k - 1
        lo, hi = sorted((k, k + shift))
        codes[(v >= lo) & (v < hi)] = k - 1 if shift > 0 else k
    return codes


def ideal_sine(amp=511.5, harmonic3=0.0):
    n = np.arange(N)
    ph = 2 * np.pi * K * n / N
    return quantise(512 + amp * np.sin(ph) + harmonic3 * np.sin(3 * ph))


def _write(path, codes):
    path.write_text("\n".join(str(int(c)) for c in codes) + "\n")


def test_code_density_of_an_ideal_ramp_is_flat():
    inner, dnl, inl = P.code_density(ideal_ramp())
    assert inner[0] == 1 and inner[-1] == P.CODES - 2          # the end codes left out
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9


def test_code_density_known_answer_and_sign():
    # the transition into code 501 moved up by 1 LSB: code 500 is 2 LSB wide, 501 missing
    inner, dnl, inl = P.code_density(ideal_ramp(edges={501: 1.0}))
    d = dict(zip(inner, dnl))
    i = dict(zip(inner, inl))
    assert d[500] == pytest.approx(1.0, abs=0.01) and d[501] == pytest.approx(-1.0, abs=0.01)
    assert i[500] == pytest.approx(1.0, abs=0.01)               # a late transition reads +1
    assert i[501] == pytest.approx(0.0, abs=0.01) and i[499] == pytest.approx(0.0, abs=0.01)
    # the same edge moved down half an LSB: 500 narrow, INL at its top transition negative
    inner, dnl, inl = P.code_density(ideal_ramp(edges={501: -0.5}))
    assert dict(zip(inner, dnl))[500] == pytest.approx(-0.5, abs=0.01)
    assert dict(zip(inner, inl))[500] == pytest.approx(-0.5, abs=0.01)


def test_spectrum_of_an_ideal_quantiser():
    f, dbfs, k, sndr = P.spectrum(ideal_sine())
    assert k == K and f[k] == pytest.approx(K * P.FS / N)
    assert dbfs[k] == pytest.approx(20 * math.log10(511.5 / 512), abs=0.01)
    assert sndr == pytest.approx(6.02 * 10 + 1.76, abs=0.5)      # 61.96 dB
    # half the amplitude: 6 dB less signal, the same quantisation noise
    _, dbfs2, _, sndr2 = P.spectrum(ideal_sine(amp=255.75))
    assert dbfs2[K] == pytest.approx(dbfs[k] - 6.02, abs=0.01)
    assert sndr2 == pytest.approx(sndr - 6.02, abs=0.6)
    # a third harmonic 40 dB down (its alias near 1.5 fs) sets the SNDR
    _, dbfs3, _, sndr3 = P.spectrum(ideal_sine(amp=500, harmonic3=5.0))
    assert sndr3 == pytest.approx(40.0, abs=0.3)
    alias = (3 * K) % N
    alias = min(alias, N - alias)
    assert dbfs3[alias] == pytest.approx(20 * math.log10(5 / 512), abs=0.3)


def _iwave(folder, amp_cs, amp_rps):
    from tester.iwave import WINDOW
    for part, amp in (("cs", amp_cs), ("rps", amp_rps)):
        d = folder / f"iwave_{part}"
        d.mkdir(parents=True)
        t = np.arange(0, 5401) * 1e-9
        i = amp * np.sin(2 * np.pi * t / 1e-6) * (t >= WINDOW[0])
        rows = "\n".join(f"{a:.7e} {b:.7e} {-b:.7e}" for a, b in zip(t, i))
        (d / "iwave.txt").write_text("time i_vinp i_vinn\n" + rows + "\n")


def test_main_draws_all_three_small_plots(tmp_path, capsys):
    model = tmp_path / "model"
    model.mkdir()
    _write(model / "ramp_codes.txt", ideal_ramp(per_code=8))
    _write(model / "sine_codes.txt", ideal_sine())
    _iwave(tmp_path / "iw", 400e-6, -160e-6)
    out = tmp_path / "out"
    assert P.main(["--iwave", str(tmp_path / "iw"), "--iwave-label", "made-up, extracted",
                   "--model", str(model), "--model-label", "made-up", "--out", str(out)]) == 0
    text = capsys.readouterr().out
    assert "cs_vinp_peak_ua = 400" in text and "rps_vinp_peak_ua = 160" in text
    sndr = float(re.search(r"sndr_db = (\S+),", text)[1])
    assert sndr == pytest.approx(61.96, abs=0.5)
    for name in ("plot_input_current.png", "plot_transfer.png", "plot_spectrum.png"):
        png = out / name
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < png.stat().st_size < P.MAX_BYTES


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    model = tmp_path / "model"
    model.mkdir()
    _write(model / "ramp_codes.txt", ideal_ramp(per_code=4))
    out = str(tmp_path / "out")
    run = lambda *a: P.main(list(a) + ["--out", out])                          # noqa: E731
    assert run("--model", str(model), "--model-label", "x") == 1                # no sine file
    _write(model / "sine_codes.txt", ideal_sine())
    assert run("--model", str(model)) == 1                                      # no label
    assert run("--model", str(tmp_path / "none"), "--model-label", "x") == 1    # no folder
    assert run() == 1                                                           # nothing named
    for bad in ("12\n3.5\n", "12\n1024\n", "12\n-1\n", "", "12\nabc\n"):
        (model / "sine_codes.txt").write_text(bad)
        assert run("--model", str(model), "--model-label", "x") == 1
    _iwave(tmp_path / "iw", 400e-6, -160e-6)
    assert run("--iwave", str(tmp_path / "iw"), "--iwave-label", "tt, no netlist named") == 1
    (tmp_path / "iw" / "iwave_rps" / "iwave.txt").unlink()
    assert run("--iwave", str(tmp_path / "iw"), "--iwave-label", "extracted") == 1
    assert "docs/plots.py" in capsys.readouterr().err
