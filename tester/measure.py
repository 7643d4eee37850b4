"""Measurements on converted DC levels.

Codes are 10-bit unsigned, 512 at Vd = 0 for unit gain; Vd = VINP - VINN in volts. One LSB is
2 VREF / 1024 of differential input.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Optional, Sequence

MISSING = 1024  # the error charged to a level whose conversion did not come out (no READY)


class MeasurementError(ValueError):
    """The input to a measurement is missing or cannot be read."""


def lsb_volts(vref: float) -> float:
    return 2.0 * vref / 1024.0


def expected_flags(vd: float, vref: float) -> tuple[int, int]:
    """Range flags (SL1, SL2) that RPS mode must give for a differential input vd."""
    third = vref / 3.0
    return (1 if vd > third else 0, 1 if vd < -third else 0)


def near_boundary(vd: float, vref: float, guard: float = 0.030) -> bool:
    """True within guard (30 mV, as the specification's function rows say) of a range boundary."""
    third = vref / 3.0
    return abs(vd - third) <= guard or abs(vd + third) <= guard


@dataclass
class Level:
    """One converted DC level: the input, and what came out (code None: no READY)."""
    vd: float
    code: Optional[int]
    sl1: Optional[int] = None
    sl2: Optional[int] = None
    flags: Optional[tuple[int, int]] = None  # flags expected; None: not judged


def endpoint_line(xs: Sequence[float], codes: Sequence[float]) -> tuple[float, float]:
    """Slope and intercept of the line through the lowest and highest input's codes."""
    if len(xs) != len(codes) or len(xs) < 2:
        raise MeasurementError("an endpoint line needs at least two levels with codes")
    lo = min(range(len(xs)), key=lambda i: xs[i])
    hi = max(range(len(xs)), key=lambda i: xs[i])
    if xs[hi] == xs[lo]:
        raise MeasurementError("the endpoint levels are equal")
    slope = (codes[hi] - codes[lo]) / (xs[hi] - xs[lo])
    return slope, codes[lo] - slope * xs[lo]


def inl_lsb(xs: Sequence[float], codes: Sequence[Optional[int]]) -> float:
    """Largest distance of a code from the endpoint-fit line, in LSB (codes).

    A missing code is a failure of the measurement, not a zero."""
    for x, c in zip(xs, codes):
        if c is None or not math.isfinite(float(c)):
            raise MeasurementError(f"no code at level {x:+.6f} V")
    slope, icpt = endpoint_line(xs, codes)
    return max(abs(c - (slope * x + icpt)) for x, c in zip(xs, codes))


def code_error_lsb(levels: Sequence[Level], endpoints: tuple[float, float]) -> tuple[float, list[float]]:
    """The convert bench's figure: the largest code error from the endpoint line.

    The endpoint line runs through the codes at the two inputs named in endpoints. A missing
    READY, or a judged range flag that is wrong, counts as MISSING (1024). Returns the largest
    error and the error of each level."""
    by_vd = {lv.vd: lv for lv in levels}
    for e in endpoints:
        if e not in by_vd:
            raise MeasurementError(f"endpoint level {e:+.6f} V was not converted")
    a, b = by_vd[endpoints[0]], by_vd[endpoints[1]]
    errs: list[float] = []
    if a.code is None or b.code is None:
        return float(MISSING), [float(MISSING)] * len(levels)
    slope = (b.code - a.code) / (b.vd - a.vd)
    for lv in levels:
        if lv.code is None:
            errs.append(float(MISSING))
            continue
        if lv.flags is not None and (lv.sl1, lv.sl2) != tuple(lv.flags):
            errs.append(float(MISSING))
            continue
        errs.append(abs(lv.code - (a.code + slope * (lv.vd - a.vd))))
    return max(errs), errs


def code_from_bits(volts: Sequence[float], vdd: float) -> int:
    """A code from its ten bit voltages, LSB first, read against vdd / 2.

    A bit that is neither near 0 nor near vdd (between 20 % and 80 %) is unknown: an error."""
    if len(volts) != 10:
        raise MeasurementError(f"a code needs 10 bits, got {len(volts)}")
    code = 0
    for i, v in enumerate(volts):
        if not math.isfinite(v):
            raise MeasurementError(f"bit {i} is not a number")
        if 0.2 * vdd < v < 0.8 * vdd:
            raise MeasurementError(f"bit {i} is at {v:.3f} V, neither 0 nor 1")
        code |= (1 if v > 0.5 * vdd else 0) << i
    return code


def dnl_code_density(codes: Sequence[int], bits: int = 10) -> tuple[float, list[float], int, int]:
    """Largest |DNL| from a code-density test of a ramp that runs past both ends of the codes it
    judges: a code's width is its share of the hits, against the mean of the codes judged.

    The lowest and highest codes hit are the ramp's partial ends and are not judged; every code
    between them is (a code never hit there is a missing code, DNL = -1). Returns (largest |DNL|,
    the DNL of each judged code, its first code, its last code). Needs at least 8 hits a code on
    average, so that one hit is no more than 1/8 LSB."""
    if not codes:
        raise MeasurementError("no codes")
    top = (1 << bits) - 1
    for c in codes:
        if not isinstance(c, int) or not 0 <= c <= top:
            raise MeasurementError(f"not a {bits}-bit code: {c!r}")
    lo, hi = min(codes) + 1, max(codes) - 1
    if hi - lo < 2:
        raise MeasurementError(f"the ramp spans codes {lo - 1}..{hi + 1} only")
    hits = [0] * (top + 1)
    for c in codes:
        hits[c] += 1
    judged = hits[lo:hi + 1]
    mean = sum(judged) / len(judged)
    if mean < 8:
        raise MeasurementError(f"{mean:.1f} hits a code: too few to resolve 0.1 LSB")
    dnl = [h / mean - 1.0 for h in judged]
    return max(abs(d) for d in dnl), dnl, lo, hi


def sndr_db(codes: Sequence[float], cycles: int) -> dict[str, float]:
    """SNDR, SFDR and ENOB of a coherently sampled sine: `cycles` whole periods in the record, no
    window. The signal is bin `cycles`; noise and distortion are every other bin but DC; the
    largest of them sets the SFDR."""
    import numpy as np

    x = np.asarray(codes, dtype=float)
    n = len(x)
    if n < 64 or n % 2:
        raise MeasurementError(f"a record of {n} samples")
    if not 0 < cycles < n // 2 or math.gcd(cycles, n) != 1:
        raise MeasurementError(f"{cycles} cycles in {n} samples is not coherent sampling")
    if not np.all(np.isfinite(x)):
        raise MeasurementError("a sample is not a number")
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    p[0] = 0.0
    signal = p[cycles]
    rest = p.sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("no signal, or a record without noise")
    spur = np.delete(p, [0, cycles]).max()
    sndr = 10 * math.log10(signal / rest)
    return {"sndr_db": sndr, "sfdr_db": 10 * math.log10(signal / spur),
            "enob": (sndr - 1.76) / 6.02}
