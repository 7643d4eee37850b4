"""Figures of the wakeup bench from the rows its deck wrote (levels.txt in the run folder).

Rows as the convert bench's (tester/convert_post.py). The deck repeats three DC levels from
power-up; a level's settled code is its last conversion's, and the run must show it settled: the
last two conversions of every level agree within 1 LSB, or the run is too short and fails. A
conversion is right when READY came, its code lies within 1 LSB of its level's settled code and
its range flags are those of its level (judged at every level: a level within 30 mV of a
boundary, where the function rows leave flags unjudged, fails the run). Prints wakeup_us, the READY time of the first conversion from which on every conversion
is right, counted from the start of the supply ramp (t = 0), wakeup_from_reset_us from RST_N's
release, wakeup_frame, and each conversion's code. Exit status 1 on a missing or unreadable file,
a level too near a boundary to judge, an unsettled run, or a run whose last conversion is wrong.
"""
from __future__ import annotations

import sys

from tester import measure as M
from tester.convert_post import run_levels
from tester.spice import FRAME, TCLK, TF0

TRST = 8.5 * TCLK        # RST_N's release (benches/fixture.sp)
T_READY = 25.5 * TCLK    # READY's sample point within a frame, as the deck reads it
TOL_LSB = 1


def wakeup(levels: list[M.Level], vref: float) -> tuple[int, dict[float, int]]:
    """The first frame from which on every conversion is right, and each level's settled code."""
    if len(levels) < 2:
        raise M.MeasurementError("fewer than two conversions")
    by_level: dict[float, list[M.Level]] = {}
    for lv in levels:
        if not lv.rps:
            raise M.MeasurementError(f"frame {lv.frame} was not converted in RPS mode")
        if M.near_boundary(lv.vd, vref):
            raise M.MeasurementError(f"frame {lv.frame}: {lv.vd:+.3f} V lies too near a boundary")
        by_level.setdefault(round(lv.vd, 6), []).append(lv)
    settled = {}
    for vd, runs in by_level.items():
        last = [lv.code for lv in runs[-2:]]
        if len(runs) < 2 or None in last or abs(last[0] - last[1]) > TOL_LSB:
            raise M.MeasurementError(f"the level {vd:+.3f} V has not settled by the end of the run "
                                     f"(last codes {last})")
        settled[vd] = last[1]

    def right(lv: M.Level) -> bool:
        return (lv.code is not None and abs(lv.code - settled[round(lv.vd, 6)]) <= TOL_LSB
                and (lv.sl1, lv.sl2) == M.expected_flags(lv.vd, vref))

    order = sorted(levels, key=lambda lv: lv.frame)
    if not right(order[-1]):
        raise M.MeasurementError(f"the last conversion (frame {order[-1].frame}) is not right")
    first = order[-1].frame
    for lv in reversed(order):
        if not right(lv):
            break
        first = lv.frame
    return first, settled


def main() -> int:
    try:
        levels, vref = run_levels()
        frame, _ = wakeup(levels, vref)
        t = TF0 + frame * FRAME + T_READY
        print(f"wakeup_frame = {frame}")
        print(f"wakeup_us = {t * 1e6:.3f}")
        print(f"wakeup_from_reset_us = {(t - TRST) * 1e6:.3f}")
        for lv in levels:
            print(f"code_f{lv.frame} = {-1 if lv.code is None else lv.code}")
    except (M.MeasurementError, KeyError, ValueError) as e:
        print(f"wakeup_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
