"""The iwave bench: `python3 -m tester.iwave`, the input current against time in both modes.

Runs its two plain decks side by side, each from reset in a folder of its own under $SIGNOFF_DIR:
benches/iwave_cs.sp (4 conventional conversions on CDAC2) and benches/iwave_rps.sp (4 RPS
conversions), the peak bench's stimulus cut to frames 0..4. Each deck writes iwave.txt in its
folder (ngspice's wrdata, one time column: time in s, then i_vinp and i_vinn in A, the current in
each side's 1 kohm source resistance). docs/plots.py draws the datasheet's plot from those files.

Prints, over frames 1..4 (frame 0 is the flush after reset):
  cs_peak_ua, rps_peak_ua   the largest |current| in either side's resistance, uA
  peak_ratio_4_frames       their ratio (four frames only: the peak bench's ratio, over 16
                            conversions and a boundary part, is the row's figure, not this one)
Exit status 1 when a deck fails or prints an error, or a file is missing, garbled or short.
"""
from __future__ import annotations

import math
import os
import sys

from tester.spice import FRAME, TF0, SimulationError, run_decks

PARTS = ("cs", "rps")
FILE = "iwave.txt"
SIDES = ("i_vinp", "i_vinn")
# frames 1..4: the conversions after the flush; the transient ends at TF0 + 5 us
WINDOW = (TF0 + 1 * FRAME, TF0 + 5 * FRAME)


class WaveError(RuntimeError):
    pass


def read_wrdata(path: str) -> dict[str, list[float]]:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: {name: column}.

    The first column must be time, rising; every row as wide as the header; every value finite."""
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise WaveError(f"{path}: {e.strerror or e}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    names = lines[0]
    if names[0] != "time" or len(names) < 2 or len(set(names)) != len(names):
        raise WaveError(f"{path}: header {' '.join(names)!r} is not time and named vectors")
    cols: list[list[float]] = [[] for _ in names]
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{path}, line {n}: {len(row)} values, {len(names)} names")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise WaveError(f"{path}, line {n}: not a number: {' '.join(row)!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise WaveError(f"{path}, line {n}: not finite: {' '.join(row)!r}")
        for c, v in zip(cols, vals):
            c.append(v)
    t = cols[0]
    if any(b < a for a, b in zip(t, t[1:])):
        raise WaveError(f"{path}: time goes backwards")
    return dict(zip(names, cols))


def peak_ua(wave: dict[str, list[float]], t0: float, t1: float,
            names: tuple[str, ...] = SIDES) -> float:
    """The largest |value| of the named currents (A) over t0 <= time < t1, in uA. The file must
    reach t1 (less 1 ns) and hold points inside the window."""
    t = wave["time"]
    if not t or t[0] > t0 or t[-1] < t1 - 1e-9:
        raise WaveError(f"the file covers {t[0]:.4g}..{t[-1]:.4g} s, not the window "
                        f"{t0:.4g}..{t1:.4g} s")
    missing = [n for n in names if n not in wave]
    if missing:
        raise WaveError(f"no {', '.join(missing)} in the file")
    inside = [i for i, x in enumerate(t) if t0 <= x < t1]
    if not inside:
        raise WaveError(f"no time point in {t0:.4g}..{t1:.4g} s")
    return max(abs(wave[n][i]) for n in names for i in inside) * 1e6


def figures(folders: dict[str, str]) -> dict[str, float]:
    """cs_peak_ua, rps_peak_ua and peak_ratio_4_frames from each part's iwave.txt."""
    out = {}
    for part in PARTS:
        wave = read_wrdata(os.path.join(folders[part], FILE))
        out[f"{part}_peak_ua"] = peak_ua(wave, *WINDOW)
    if out["rps_peak_ua"] <= 0 or out["cs_peak_ua"] <= 0:
        raise WaveError("a peak current is not positive")
    out["peak_ratio_4_frames"] = out["cs_peak_ua"] / out["rps_peak_ua"]
    return out


def main() -> int:
    try:
        root = os.getcwd()
        run = os.environ.get("SIGNOFF_DIR") or root
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        done = run_decks([f"iwave_{part}" for part in PARTS], run, root, header, netlist)
        out = figures({part: done[f"iwave_{part}"][0] for part in PARTS})
        for name, v in out.items():
            print(f"{name} = {v:.6g}")
        return 0
    except (WaveError, SimulationError, KeyError, OSError) as e:
        print(f"tester.iwave: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
