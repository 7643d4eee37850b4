"""The staircase row's quantisation part: `python3 -m tester.staircase_floor COMMAND_LOG VREF`.

The staircase row (inl_lsb) is the largest distance of 32 integer codes from their endpoint line,
so a perfect converter already scores on it: a code is its input rounded, up to half an LSB off
any line, and the endpoint line itself runs through two rounded codes. To split a run's figure,
fit the codes by least squares (code = g x / LSB + b), round that fitted line to integers (an ideal
quantiser of the same gain g and offset b) and score it the same way:

    ideal_inl_lsb   the row's figure for the ideal quantiser: the quantisation part
    worst_step_lsb  the largest |code - ideal code|: what the converter adds to it, per level

`--sweep GAIN VREF` prints the lowest and highest ideal_inl_lsb over the offsets of an ideal
quantiser of that code gain: the floor a perfect converter brings to the row.

It reads the `code_at_<mV>mV = <code>` lines that the staircase bench prints (tester/bench.py),
and takes each level as the bench's exact level (printed to 0.1 mV) that it names.
"""
from __future__ import annotations

import math
import re
import sys
from typing import Sequence

from tester import measure as M
from tester.bench import staircase_levels

CODE_LINE = re.compile(r"^code_at_([+-]\d+(?:\.\d+)?)mV = (-?\d+)\s*$")


def least_squares(xs: Sequence[float], codes: Sequence[int]) -> tuple[float, float]:
    """Slope and intercept of codes against xs, least squares."""
    n = len(xs)
    if n < 2 or len(codes) != n:
        raise M.MeasurementError("a fit needs at least two levels with codes")
    mx, my = sum(xs) / n, sum(codes) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0.0:
        raise M.MeasurementError("the levels are all equal")
    g = sum((x - mx) * (c - my) for x, c in zip(xs, codes)) / sxx
    return g, my - g * mx


def floor_split(xs: Sequence[float], codes: Sequence[int]) -> tuple[float, float, int, float, float]:
    """(inl_lsb, ideal_inl_lsb, worst_step_lsb, gain in codes a volt, offset in codes)."""
    for x, c in zip(xs, codes):
        if c is None or c < 0:
            raise M.MeasurementError(f"no code at level {x:+.6f} V")
    g, b = least_squares(xs, codes)
    ideal = [math.floor(g * x + b + 0.5) for x in xs]
    return (M.inl_lsb(xs, codes), M.inl_lsb(xs, ideal),
            max(abs(c - i) for c, i in zip(codes, ideal)), g, b)


def read_levels(text: str) -> tuple[list[float], list[int]]:
    """The staircase bench's levels (V) and codes from its printed lines."""
    pairs = []
    for line in text.splitlines():
        if line.startswith("code_at_"):
            m = CODE_LINE.match(line)
            if not m:
                raise M.MeasurementError(f"unreadable line: {line!r}")
            pairs.append((float(m.group(1)) * 1e-3, int(m.group(2))))
    if len(pairs) < 2:
        raise M.MeasurementError(f"{len(pairs)} code_at_ lines; the staircase prints 32")
    pairs.sort()
    return [p[0] for p in pairs], [p[1] for p in pairs]


def snap(xs: Sequence[float], vref: float) -> list[float]:
    """Each printed level replaced by the staircase's exact level within 0.05 mV of it."""
    exact = staircase_levels(vref)
    out = []
    for x in xs:
        near = min(exact, key=lambda e: abs(e - x))
        if abs(near - x) > 0.05e-3:
            raise M.MeasurementError(f"level {x * 1e3:+.1f} mV is not a staircase level")
        out.append(near)
    return out


def sweep(gain: float, vref: float, steps: int = 200) -> tuple[float, float]:
    """Lowest and highest score of an ideal quantiser of this gain on the staircase's 32 levels,
    over offsets 0 to 1 LSB in steps: the row's quantisation floor."""
    xs = staircase_levels(vref)
    lsb = M.lsb_volts(vref)
    scores = [M.inl_lsb(xs, [math.floor(512 + gain * x / lsb + k / steps + 0.5) for x in xs])
              for k in range(steps)]
    return min(scores), max(scores)


def main(argv: list[str]) -> int:
    if len(argv) == 4 and argv[1] == "--sweep":
        lo, hi = sweep(float(argv[2]), float(argv[3]))
        print(f"ideal_inl_lsb_min = {lo:.3f}")
        print(f"ideal_inl_lsb_max = {hi:.3f}")
        return 0
    if len(argv) != 3:
        print("usage: python3 -m tester.staircase_floor COMMAND_LOG VREF | --sweep GAIN VREF",
              file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            xs, codes = read_levels(f.read())
        vref = float(argv[2])
        xs = snap(xs, vref)
        inl, ideal, step, g, b = floor_split(xs, codes)
    except (OSError, ValueError) as e:
        print(f"tester.staircase_floor: {e}", file=sys.stderr)
        return 1
    lsb = M.lsb_volts(vref)
    print(f"inl_lsb = {inl:.3f}")
    print(f"ideal_inl_lsb = {ideal:.3f}")
    print(f"worst_step_lsb = {step}")
    print(f"code_gain = {g * lsb:.4f}")
    print(f"offset_lsb = {b - 512:+.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
