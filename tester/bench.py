"""Command benches that run the converter like a tester: `python3 -m tester.bench trim|staircase`.

Both run in signoff's run folder ($SIGNOFF_DIR) with its corner ($SIGNOFF_VDD, $SIGNOFF_VREF) and
its models and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), print their figures as `name = value`
and exit 1 when a simulation or a measurement fails.

trim (architecture plan, "Benches", trim): the production-trim procedure (tester/trim.py) on the
transistors, one conventional-mode process per CDAC side by side (30 conversions when no word
moves, 46 when both do); prints each gain error before and after, the words, and mismatch_lsb
(the gain_mismatch row).
staircase: the same trim (its figures printed as well), then 32 DC levels in RPS mode with those
words, in four processes of eight levels each (each from reset); prints inl_lsb (largest distance
of a code from the endpoint line) and each code. Beside it, the real-number model (tester/model.py)
takes its numbers from its own block runs at the same corner and converts the same 32 levels with
the same words; its noise is off, as the transistors' transient is noiseless: model_diff_lsb is
the largest code difference between the two (the model_agreement row), and each model code is
printed as model_code_at_....
"""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from tester import measure as M
from tester import model as TM
from tester import trim as T
from tester.spice import SimulationError, SpiceConverter, TesterConverter

LEVELS = 32
PARTS = 4


def staircase_levels(vref: float) -> list[float]:
    """32 levels from -0.95 VREF to +0.95 VREF, offset by a third of an LSB from code centres."""
    lo, hi = -0.95 * vref, 0.95 * vref
    third = (2 * vref / 1024) / 3
    return [lo + i * (hi - lo) / (LEVELS - 1) + third for i in range(LEVELS)]


def run_trim(run: str, vdd: float, vref: float) -> T.TrimResult:
    conv = TesterConverter(os.path.join(run, "trim"), vdd, vref)
    try:
        conv.start((1, 2, 3))
        result = T.trim(conv, parallel=True)
    finally:
        conv.close()
    return result


def run_staircase(run: str, vdd: float, vref: float, trim1: int, trim3: int):
    levels = staircase_levels(vref)
    parts = [levels[i::PARTS] for i in range(PARTS)]

    def part(i):
        conv = SpiceConverter(os.path.join(run, "staircase"), "rps", vdd, vref,
                              trim1=trim1, trim3=trim3, name=f"part{i}")
        try:
            return [(vd, conv.convert_full(vd)[0]) for vd in parts[i]]
        finally:
            conv.close()

    with ThreadPoolExecutor(PARTS) as pool:
        done = [r for rs in pool.map(part, range(PARTS)) for r in rs]
    return sorted(done)


def model_diff_lsb(codes, model_codes) -> int:
    """The largest code difference between the transistors and the model on the same levels; a
    level whose transistor conversion gave no READY counts as 1024."""
    if len(codes) != len(model_codes) or not codes:
        raise M.MeasurementError(f"{len(codes)} codes against {len(model_codes)} of the model")
    return max(M.MISSING if c is None else abs(c - m) for c, m in zip(codes, model_codes))


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in ("trim", "staircase"):
        print("usage: python3 -m tester.bench trim|staircase", file=sys.stderr)
        return 2
    try:
        run = os.environ.get("SIGNOFF_DIR") or os.getcwd()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
        result = run_trim(run, vdd, vref)
        print("\n".join(result.report()))
        if argv[1] == "trim":
            return 0
        root, _, header, netlist, _, temp, seed = TM.environment()
        with ThreadPoolExecutor(1) as pool:
            # the model's block runs while the transistors convert
            built = pool.submit(TM.build_model, os.path.join(run, "model"), root, header, netlist,
                                vref, temp, seed, False)
            pairs = run_staircase(run, vdd, vref, result.trim1, result.trim3)
            for vd, code in pairs:
                print(f"code_at_{vd*1e3:+.1f}mV = {-1 if code is None else code}")
            print(f"inl_lsb = {M.inl_lsb([p[0] for p in pairs], [p[1] for p in pairs]):.3f}",
                  flush=True)
            model, _ = built.result()
        rows = model.levels("staircase", "rps", [p[0] for p in pairs], result.trim1, result.trim3)
        for (vd, _), row in zip(pairs, rows):
            print(f"model_code_at_{vd*1e3:+.1f}mV = {row[0]}")
        print(f"model_diff_lsb = {model_diff_lsb([p[1] for p in pairs], [r[0] for r in rows])}")
        return 0
    except (SimulationError, M.MeasurementError, T.TrimError, TM.ModelError, KeyError,
            ValueError) as e:
        print(f"tester.bench {argv[1]}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
