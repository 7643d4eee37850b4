import pytest

from tester import convert as C
from tester import convert_post as P
from tester import measure as M


def _row(frame, vd, rps=1.8):
    # frame vd rps sel1 sel2 ready sl1 sl2 b0..b9 (code 1 + 512 = 513)
    bits = [1.8] + [0.0] * 8 + [1.8]
    return " ".join(str(x) for x in [frame, vd, rps, 0, 0, 1.8, 0, 0] + bits)


def _write_parts(tmp_path, drop=None):
    folders = {}
    for name, frames in C.PARTS.items():
        d = tmp_path / name
        d.mkdir()
        rows = [_row(f, f / 100) for f in frames if f != drop]
        (d / "levels.txt").write_text("# header\n" + "\n".join(rows) + "\n")
        folders[name] = str(d)
    return folders


def test_parts_are_merged_in_frame_order(tmp_path):
    folders = _write_parts(tmp_path)
    # reversed order of the parts: the merged rows are still in frame order
    C.merge(dict(reversed(list(folders.items()))), str(tmp_path / "levels.txt"))
    rows = P.read_rows(str(tmp_path / "levels.txt"))
    assert [int(r[0]) for r in rows] == list(range(1, 15)) + [15, 17, 19, 21]
    assert rows[4][1] == pytest.approx(0.05) and rows[-1][1] == pytest.approx(0.21)
    assert M.code_from_bits(rows[0][8:18], 1.8) == 513


def test_a_missing_frame_fails(tmp_path):
    with pytest.raises(M.MeasurementError):
        C.merge(_write_parts(tmp_path, drop=12), str(tmp_path / "levels.txt"))


def test_a_missing_or_garbled_part_fails(tmp_path):
    folders = _write_parts(tmp_path)
    (tmp_path / "convert_rps" / "levels.txt").write_text("9 0.1 garbled\n")
    with pytest.raises(M.MeasurementError):
        C.merge(folders, str(tmp_path / "levels.txt"))
    (tmp_path / "convert_rps" / "levels.txt").unlink()
    with pytest.raises(M.MeasurementError):
        C.merge(folders, str(tmp_path / "levels.txt"))


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert C.main() == 1
    assert "tester.convert" in capsys.readouterr().err
