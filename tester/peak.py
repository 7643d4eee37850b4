"""The peak bench: `python3 -m tester.peak`, the ratio of peak input currents, conventional / RPS.

Runs its three plain decks side by side, each from reset in a folder of its own under
$SIGNOFF_DIR: benches/peak_cs.sp (16 conventional conversions on CDAC2), benches/peak_rps.sp (the
mode change, then 16 RPS conversions of a continuous sine) and benches/peak_bnd.sp (4 RPS
conversions whose range choice falls 5 mV before each boundary crossing). Each deck gets
signoff's models and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) at its top, the project's path for
$ROOT and for its relative includes. Prints every figure of the decks, each frame's peak, and
ratio = cs_peak_ua / max(rps_peak_ua, boundary_ua): the RPS peak is the larger of its two parts.
Exit status 1 when a deck fails, prints an error, or leaves out one of its figures.
"""
from __future__ import annotations

import os
import re
import sys

from tester.spice import ERROR, SimulationError, run_decks

PARTS = {"cs": ["cs_peak_ua"],
         "rps": ["rps_peak_ua", "first_rps_ua", "preset_err_mv"],
         "bnd": ["boundary_ua", "boundary_preset_err_mv"]}
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")
FRAME = re.compile(r"^frame_ua_(\d+)$")


class PeakError(RuntimeError):
    pass


def figures(log: str, names: list[str], part: str = "") -> dict[str, float]:
    """The named figures of one deck's log, and each frame's peak as PART_frame_ua_N."""
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise PeakError(f"ngspice: {bad[0].strip()}")
    found, frames = {}, {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m and m[1] in names:
            found[m[1]] = float(m[2])
        elif m and part and FRAME.match(m[1]):
            frames[f"{part}_{m[1]}"] = float(m[2])
    missing = [n for n in names if n not in found]
    if missing:
        raise PeakError(f"no {', '.join(missing)} in the log")
    return found | frames


def ratio(out: dict[str, float]) -> float:
    """cs_peak_ua over the larger RPS peak of the two RPS parts."""
    rps = max(out["rps_peak_ua"], out["boundary_ua"])
    if rps <= 0 or out["cs_peak_ua"] <= 0:
        raise PeakError("a peak current is not positive")
    return out["cs_peak_ua"] / rps


def main() -> int:
    try:
        root = os.getcwd()
        run = os.environ.get("SIGNOFF_DIR") or root
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        out: dict[str, float] = {}
        done = run_decks([f"peak_{part}" for part in PARTS], run, root, header, netlist)
        for part in PARTS:
            out.update(figures(done[f"peak_{part}"][1], PARTS[part], part))
        value = ratio(out)
        for name, v in out.items():
            print(f"{name} = {v:.6g}")
        print(f"ratio = {value:.4f}")
        return 0
    except (PeakError, SimulationError, KeyError, OSError, ValueError) as e:
        print(f"tester.peak: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
