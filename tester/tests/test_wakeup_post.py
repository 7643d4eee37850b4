import os
import subprocess
import sys

import pytest

from tester import measure as M
from tester import wakeup_post as W
from tester.convert_post import levels_from_rows, read_rows

CODES = {0.6: 767, 0.0: 512, -0.6: 256}
FLAGS = {0.6: (1.8, 0.0), 0.0: (0.0, 0.0), -0.6: (0.0, 1.8)}


def _row(frame, vd, code, ready=1.8, flags=None):
    sl1, sl2 = flags if flags is not None else FLAGS[vd]
    bits = [1.8 if (code >> i) & 1 else 0.0 for i in range(10)]
    return " ".join(str(x) for x in [frame, vd, 1.8, 0.0, 0.0, ready, sl1, sl2] + bits)


def _rows(n=15, codes=None, bad=None):
    """n frames of +0.6, 0, -0.6 V in turn; codes[frame] overrides a code, bad["fN"] a row."""
    bad = bad or {}
    out = []
    for f in range(1, n + 1):
        vd = (0.6, 0.0, -0.6)[(f - 1) % 3]
        out.append(bad.get(f"f{f}") or _row(f, vd, (codes or {}).get(f, CODES[vd])))
    return out


def _levels(tmp_path, rows):
    p = tmp_path / "levels.txt"
    p.write_text("# header\n" + "\n".join(rows) + "\n")
    return levels_from_rows(read_rows(str(p)), 1.8, 1.2)


def test_known_answer(tmp_path):
    # frames 1..4 wrong by 2 LSB or more, frame 5 on: right from frame 5
    codes = {1: 700, 2: 530, 3: 250, 4: 765}
    frame, settled = W.wakeup(_levels(tmp_path, _rows(codes=codes)), 1.2)
    assert frame == 5
    assert settled == {0.6: 767, 0.0: 512, -0.6: 256}
    # 1 LSB off is right; 2 is not, in either direction
    frame, _ = W.wakeup(_levels(tmp_path, _rows(codes={4: 766, 3: 258})), 1.2)
    assert frame == 4
    frame, _ = W.wakeup(_levels(tmp_path, _rows(codes={4: 766, 3: 254})), 1.2)
    assert frame == 4


def test_a_late_miss_counts_not_an_early_one(tmp_path):
    # frame 2 right, frame 7 wrong: the wake-up is after frame 7, not after frame 1
    frame, _ = W.wakeup(_levels(tmp_path, _rows(codes={1: 600, 7: 760})), 1.2)
    assert frame == 8


def test_wrong_flag_and_missing_ready(tmp_path):
    rows = _rows(bad={"f6": _row(6, -0.6, 256, flags=(0.0, 0.0))})
    assert W.wakeup(_levels(tmp_path, rows), 1.2)[0] == 7
    rows = _rows(bad={"f9": _row(9, -0.6, 256, ready=0.0)})
    assert W.wakeup(_levels(tmp_path, rows), 1.2)[0] == 10


def test_unsettled_or_wrong_end_fails(tmp_path):
    with pytest.raises(M.MeasurementError):
        W.wakeup(_levels(tmp_path, _rows(codes={12: 760})), 1.2)   # 12 and 15 differ by 7
    with pytest.raises(M.MeasurementError):
        W.wakeup(_levels(tmp_path, _rows(bad={"f15": _row(15, -0.6, 256, flags=(0.0, 0.0))})), 1.2)


def test_level_near_a_boundary_fails(tmp_path):
    rows = _rows()
    rows[0] = _row(1, 0.41, 700, flags=(1.8, 0.0))
    with pytest.raises(M.MeasurementError):
        W.wakeup(_levels(tmp_path, rows), 1.2)


def _presets(tmp_path, errs):
    p = tmp_path / "presets.txt"
    p.write_text("# frame preset_err_mv\n" + "".join(f"{f} {e}\n" for f, e in errs.items()))
    return W.read_presets(str(p))


def test_presets_known_answer(tmp_path):
    # error falling from 40 mV to a steady 7.5: right from the first frame within 8.5 mV
    errs = {1: 40.0, 2: 25.0, 3: 12.0, 4: 8.9, 5: 8.4, 6: 7.5, 7: 7.2, 8: 7.5, 9: 7.4, 10: 7.1,
            11: 7.5, 12: 7.3}
    frame, steady = W.preset_wakeup(_presets(tmp_path, errs))
    assert (frame, steady) == (5, 7.5)
    # a late excursion counts, an early low one does not
    errs.update({2: 3.0, 6: 9.0})
    assert W.preset_wakeup(_presets(tmp_path, errs))[0] == 7


def test_presets_unsettled_short_or_garbled_fail(tmp_path):
    with pytest.raises(M.MeasurementError):      # the last four spread over 2 mV: not steady
        W.preset_wakeup(_presets(tmp_path, {1: 9.0, 2: 8.0, 3: 11.0, 4: 8.0, 5: 8.5}))
    with pytest.raises(M.MeasurementError):      # too few frames
        W.preset_wakeup(_presets(tmp_path, {1: 9.0, 2: 8.0, 3: 8.0}))
    with pytest.raises(M.MeasurementError):      # a frame missing in the run
        W.preset_wakeup(_presets(tmp_path, {1: 9.0, 2: 8.0, 4: 8.0, 5: 8.0, 6: 8.0}))
    (tmp_path / "presets.txt").write_text("1 2.0 3.0\n")
    with pytest.raises(M.MeasurementError):
        W.read_presets(str(tmp_path / "presets.txt"))
    (tmp_path / "presets.txt").write_text("1 nan\n")
    with pytest.raises(M.MeasurementError):
        W.read_presets(str(tmp_path / "presets.txt"))


def test_command_prints_times_and_fails_on_missing_file(tmp_path):
    (tmp_path / "levels.txt").write_text("# h\n" + "\n".join(_rows(codes={1: 700, 2: 530})) + "\n")
    # presets right from frame 2 (steady 5 mV): the codes decide (frame 3)
    _presets(tmp_path, {f: (30.0 if f == 1 else 5.0) for f in range(1, 16)})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_VREF="1.2")
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    out = subprocess.run([sys.executable, "-m", "tester.wakeup_post"], env=env, cwd=root,
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert "wakeup_frame = 3" in out.stdout
    # frame 3's READY: 12 + 25.5 cycles of 31.25 ns, plus 3 us
    assert "wakeup_us = 4.172" in out.stdout
    assert "wakeup_from_reset_us = 3.906" in out.stdout
    assert "wakeup_codes_frame = 3" in out.stdout and "wakeup_presets_frame = 2" in out.stdout
    # presets that settle later than the codes decide: frame 6
    _presets(tmp_path, {f: (30.0 if f <= 5 else 5.0) for f in range(1, 16)})
    out = subprocess.run([sys.executable, "-m", "tester.wakeup_post"], env=env, cwd=root,
                         capture_output=True, text=True)
    assert "wakeup_frame = 6" in out.stdout and "preset_steady_mv = 5.000" in out.stdout
    os.remove(tmp_path / "presets.txt")
    out = subprocess.run([sys.executable, "-m", "tester.wakeup_post"], env=env, cwd=root,
                         capture_output=True, text=True)
    assert out.returncode == 1
    _presets(tmp_path, {f: 5.0 for f in range(1, 16)})
    os.remove(tmp_path / "levels.txt")
    out = subprocess.run([sys.executable, "-m", "tester.wakeup_post"], env=env, cwd=root,
                         capture_output=True, text=True)
    assert out.returncode == 1
    (tmp_path / "levels.txt").write_text("# h\n1 0.6 1.8 garbled\n")
    out = subprocess.run([sys.executable, "-m", "tester.wakeup_post"], env=env, cwd=root,
                         capture_output=True, text=True)
    assert out.returncode == 1
