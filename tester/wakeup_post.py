"""Figures of the wakeup bench from the rows its deck wrote (levels.txt in the run folder).

Rows as the convert bench's (tester/convert_post.py). The deck repeats three DC levels from
power-up; a level's settled code is its last conversion's, and the run must show it settled: the
last two conversions of every level agree within 1 LSB, or the run is too short and fails. A
conversion is right when READY came, its code lies within 1 LSB of its level's settled code and
its range flags are those of its level (judged at every level: a level within 30 mV of a
boundary, where the function rows leave flags unjudged, fails the run).

Presets (design review R23): presets.txt holds, for each frame, the largest error of the six top
plates against their presets just before the frame's range choice. Their steady error is the
largest of the last four frames'; those four must agree within 2 mV, or the run is too short and
fails. A frame's presets are right when its error is at most the steady error plus 1 mV.

Prints wakeup_us, the READY time of the first conversion from which on every conversion is right
and every frame's presets are right, counted from the start of the supply ramp (t = 0),
wakeup_from_reset_us from RST_N's release, wakeup_frame; wakeup_codes_frame, the first frame from
which codes and flags alone are right; preset_steady_mv and preset_err_mv_fN for each frame; and
each conversion's code. Exit status 1 on a missing or unreadable file, a level too near a
boundary to judge, an unsettled run, or a run whose last conversion is wrong.
"""
from __future__ import annotations

import os
import sys

from tester import measure as M
from tester.convert_post import read_rows, run_levels
from tester.spice import FRAME, TCLK, TF0

TRST = 8.5 * TCLK        # RST_N's release (benches/fixture.sp)
T_READY = 25.5 * TCLK    # READY's sample point within a frame, as the deck reads it
TOL_LSB = 1
PRESET_TOL_MV = 1.0      # a frame's presets are right within their steady error plus this
PRESET_LAST = 4          # frames that give the steady error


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


def read_presets(path: str) -> dict[int, float]:
    """{frame: preset error in mV} from the deck's presets.txt."""
    errs: dict[int, float] = {}
    for frame, err in read_rows(path, width=2):
        if frame in errs or frame != int(frame) or not err >= 0:
            raise M.MeasurementError(f"{path}: frame {frame:g} repeated or its error {err} not a size")
        errs[int(frame)] = err
    return errs


def preset_wakeup(errs: dict[int, float]) -> tuple[int, float]:
    """The first frame from which on every frame's presets are right, and their steady error."""
    frames = sorted(errs)
    if len(frames) < PRESET_LAST + 1 or frames != list(range(frames[0], frames[-1] + 1)):
        raise M.MeasurementError(f"presets of frames {frames}: too few, or not one run of frames")
    last = [errs[f] for f in frames[-PRESET_LAST:]]
    if max(last) - min(last) > 2 * PRESET_TOL_MV:
        raise M.MeasurementError(f"the presets have not settled by the end of the run "
                                 f"(last errors {', '.join(f'{e:.2f}' for e in last)} mV)")
    steady = max(last)
    first = frames[-1]
    for f in reversed(frames):
        if errs[f] > steady + PRESET_TOL_MV:
            break
        first = f
    return first, steady


def main() -> int:
    try:
        levels, vref = run_levels()
        codes_frame, _ = wakeup(levels, vref)
        errs = read_presets(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "presets.txt"))
        presets_frame, steady = preset_wakeup(errs)
        frame = max(codes_frame, presets_frame)
        t = TF0 + frame * FRAME + T_READY
        print(f"wakeup_codes_frame = {codes_frame}")
        print(f"wakeup_presets_frame = {presets_frame}")
        print(f"preset_steady_mv = {steady:.3f}")
        for f, e in sorted(errs.items()):
            print(f"preset_err_mv_f{f} = {e:.3f}")
        print(f"wakeup_frame = {frame}")
        print(f"wakeup_us = {t * 1e6:.3f}")
        print(f"wakeup_from_reset_us = {(t - TRST) * 1e6:.3f}")
        for lv in levels:
            print(f"code_f{lv.frame} = {-1 if lv.code is None else lv.code}")
    except (M.MeasurementError, KeyError, ValueError, OSError) as e:
        print(f"wakeup_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
