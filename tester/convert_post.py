"""Figures of the convert bench from the rows its deck wrote (levels.txt in the run folder).

Row: frame vd rps sel1 sel2 ready sl1 sl2 b0..b9 (volts; bits LSB first). Prints
code_error_lsb (the function rows' figure: largest code error from the endpoint line through the
RPS levels nearest +/-0.95 VREF; a missing READY or a judged wrong range flag counts as 1024),
code_margin_lsb (codes left at Vd = +/-VREF: design review R3), and each level's code.
Flags are judged in RPS mode only more than 30 mV from a boundary; in conventional mode they must
name the CDAC that SEL1/SEL2 chose. Exit status 1 on a missing or unreadable file or row.
"""
from __future__ import annotations

import os
import sys

from tester import measure as M


def read_rows(path: str, width: int = 18) -> list[list[float]]:
    """The numbers of each row of a deck's table (comment lines start with #), each row `width`
    numbers; a missing, empty or garbled table fails."""
    if not os.path.exists(path):
        raise M.MeasurementError(f"{path} is missing: the deck did not run to its end")
    rows = []
    with open(path) as f:
        for line in f:
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != width:
                raise M.MeasurementError(f"unreadable row in {path}: {line.strip()!r}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise M.MeasurementError(f"unreadable row in {path}: {line.strip()!r}") from None
    if not rows:
        raise M.MeasurementError(f"{path} holds no conversion")
    return rows


def levels_from_rows(rows, vdd: float, vref: float) -> list[M.Level]:
    hi = vdd / 2
    out = []
    for r in rows:
        vd, rps, s1, s2, rdy, sl1, sl2 = r[1:8]
        code = M.code_from_bits(r[8:18], vdd) if rdy > hi else None
        if rps > hi:
            flags = None if M.near_boundary(vd, vref) else M.expected_flags(vd, vref)
        else:
            sel = (s2 > hi, s1 > hi)
            flags = {(False, True): (1, 0), (True, False): (0, 1)}.get(sel, (0, 0))
        lv = M.Level(vd, code, int(sl1 > hi), int(sl2 > hi), flags)
        lv.rps = rps > hi
        lv.frame = int(r[0])
        out.append(lv)
    return out


def figures(levels: list[M.Level], vref: float) -> list[str]:
    rps = [lv for lv in levels if lv.rps]
    if len(rps) < 2:
        raise M.MeasurementError("fewer than two RPS levels")
    lo = min(rps, key=lambda lv: abs(lv.vd + 0.95 * vref)).vd
    hi = max(rps, key=lambda lv: -abs(lv.vd - 0.95 * vref)).vd
    worst, errs = M.code_error_lsb(levels, (lo, hi))
    lines = [f"code_error_lsb = {worst:.3f}"]
    ends = [lv for lv in rps if abs(abs(lv.vd) - vref) < 1e-6]
    if len(ends) == 2 and all(lv.code is not None for lv in ends):
        top = max(ends, key=lambda lv: lv.vd).code
        bottom = min(ends, key=lambda lv: lv.vd).code
        lines.append(f"code_margin_lsb = {min(bottom, 1023 - top)}")
    for lv, e in zip(levels, errs):
        c = -1 if lv.code is None else lv.code
        lines.append(f"code_f{lv.frame} = {c}")
    return lines


def run_levels() -> tuple[list[M.Level], float]:
    """The levels that a deck wrote in signoff's run folder, at its corner; and VREF."""
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    return levels_from_rows(read_rows(os.path.join(run, "levels.txt")), vdd, vref), vref


def main() -> int:
    try:
        levels, vref = run_levels()
        print("\n".join(figures(levels, vref)))
    except (M.MeasurementError, KeyError, ValueError) as e:
        print(f"convert_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
