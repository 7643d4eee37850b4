"""The production-trim procedure, as a tester runs it.

In conventional mode each CDAC converts fixed DC levels. For each CDAC the procedure finds two code
transitions near the ends of the range by bisection, and from them the CDAC's gain. Gain errors are
taken against CDAC2, whose word is fixed at 16, in LSB at full scale (codes at Vd = VREF). TRIM1
and TRIM3 are chosen together to minimise the largest pairwise difference of the three gains
(architecture plan, "Budgets", gain mismatch; design review R10). The words are written and CDAC1
and CDAC3 are measured again (verification). Each gain error is reported before and after.

Trim model: a selected trim unit leaves the sampled capacitance, so the code gain falls by about
one unit's share per word: nominally 0.5 LSB at full scale a step (the architecture plan's
figure), but the drawn array gives its own (0.54 LSB in the cdac_array bench; design review R14).
So the procedure measures the step: the verification reads each trimmed CDAC's gain at its new
word, the step is the gain change over the word change, and the words are solved again with the
measured steps; if they change, they are written and verified once more. A CDAC whose word moved
by fewer than STEP_MIN_UNITS keeps the nominal step: the gain's reading error (~0.1 LSB) would
swamp a step read over one or two units, and a step off by 10 % costs such a word under 0.1 LSB.
A measured step outside STEP_RANGE means a trim that does not work as built, and fails.

Conversion count (architecture plan, "Budgets", simulation): a transition costs one conversion
to read the code at the start level and `bisections` more (4 by default: a sixteenth of 1.25 LSB,
which reads a gain to within ~0.05 LSB at full scale against a trim step of ~0.5 LSB; with 3, the
bracket's last cell starts 0.06 LSB above a code's width, and the tester's test with a noisy
comparator ended there in a TrimError); with two transitions a CDAC and three CDACs that is
3 x 2 x 5 = 30 conversions. A CDAC whose word stays at WORD_MID keeps the gain measured there, so
only a CDAC whose word moved is verified, 2 x 4 conversions each: 30 to 46 in all; 1 more for a
verification whose transition falls in its bracket's edge cell, 4 for each bracket that has to
move, and 8 or 16 more when the measured step changes a word. A tester whose comparator makes
noise sets `repeats` (second review of the plan, case 3): each decision of the bisection is then
the majority of that many conversions.
"""
from __future__ import annotations

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from typing import Protocol

STEP_LSB = 0.5          # nominal gain change at full scale of one trim unit, LSB
STEP_RANGE = (0.3, 0.8) # a measured step outside this is a trim that does not work as built
STEP_MIN_UNITS = 3      # the step is measured only over a word change of at least this
WORD_MID = 16           # CDAC2's fixed word, and the words that the procedure starts from
WORD_MAX = 31


class TrimError(RuntimeError):
    """The procedure cannot finish: a transition not bracketed, or a word at the end of its range."""


class Converter(Protocol):
    """What the procedure needs of a converter on a tester (or in a simulator)."""

    vref: float

    def convert(self, cdac: int, vd: float) -> int:
        """Convert the DC level vd (volts, differential) in conventional mode on CDAC cdac."""

    def set_trim(self, trim1: int, trim3: int) -> None:
        """Write the two trim words."""


@dataclass
class Transition:
    code: int       # the transition from code to code + 1
    vd: float       # where it lies, volts differential
    conversions: int


def _above(conv: Converter, cdac: int, vd: float, code: int, repeats: int) -> bool:
    """Majority decision: does vd convert above code?"""
    votes = sum(1 for _ in range(repeats) if conv.convert(cdac, vd) > code)
    return 2 * votes > repeats


def _bisect(conv: Converter, cdac: int, code: int, lo: float, hi: float, bisections: int,
            repeats: int) -> tuple[float, float]:
    """Halve [lo, hi] bisections times about the transition above code."""
    for _ in range(bisections):
        mid = 0.5 * (lo + hi)
        if _above(conv, cdac, mid, code, repeats):
            hi = mid
        else:
            lo = mid
    return lo, hi


def find_transition(conv: Converter, cdac: int, v_start: float, bisections: int = 4,
                    repeats: int = 1, width_lsb: float = 1.25, moves: int = 2) -> Transition:
    """The first transition above v_start: read the code there, then bisect over width_lsb.

    When no decision comes out above the code, one decision at the bracket's top tells a
    transition in its last cell from one beyond it; beyond it, the bracket moves up one width, at
    most `moves` times. A code read one high at v_start (a noisy comparator, where v_start lies
    near a transition) puts the transition above it more than a code's width above v_start, so a
    fixed bracket would stop the procedure on a converter that works."""
    lsb = 2.0 * conv.vref / 1024.0
    codes = sorted(conv.convert(cdac, v_start) for _ in range(repeats))
    code = codes[len(codes) // 2]
    count = repeats
    bottom, top = v_start, v_start + width_lsb * lsb
    for _ in range(moves + 1):
        lo, hi = _bisect(conv, cdac, code, bottom, top, bisections, repeats)
        count += repeats * bisections
        if hi != top:
            return Transition(code, 0.5 * (lo + hi), count)
        count += repeats
        if _above(conv, cdac, top, code, repeats):
            return Transition(code, 0.5 * (lo + hi), count)
        bottom, top = top, top + width_lsb * lsb
    raise TrimError(f"CDAC{cdac}: no transition above code {code} within "
                    f"{(moves + 1) * width_lsb} LSB of {v_start:+.5f} V (a code wider than that)")


def refine_transition(conv: Converter, cdac: int, code: int, v_guess: float, bisections: int = 4,
                      repeats: int = 1, width_lsb: float = 1.0, moves: int = 2) -> Transition:
    """The transition code -> code + 1 again, bisecting a bracket centred on a prediction.

    When every decision goes the same way the transition lies outside the bracket (the prediction
    used a step unlike the array's): the bracket moves one width that way, at most `moves` times."""
    lsb = 2.0 * conv.vref / 1024.0
    bottom, top = v_guess - 0.5 * width_lsb * lsb, v_guess + 0.5 * width_lsb * lsb
    count = 0
    for _ in range(moves + 1):
        lo, hi = _bisect(conv, cdac, code, bottom, top, bisections, repeats)
        count += repeats * bisections
        # a transition in the bracket's last cell also leaves lo or hi on the edge: one decision
        # at the edge itself tells the two apart
        if hi == top:
            count += repeats
            if _above(conv, cdac, top, code, repeats):
                return Transition(code, 0.5 * (lo + hi), count)
            bottom, top = top, top + width_lsb * lsb
        elif lo == bottom:
            count += repeats
            if not _above(conv, cdac, bottom, code, repeats):
                return Transition(code, 0.5 * (lo + hi), count)
            bottom, top = bottom - width_lsb * lsb, bottom
        else:
            return Transition(code, 0.5 * (lo + hi), count)
    raise TrimError(f"CDAC{cdac}: transition above code {code} not within {(moves + 0.5) * width_lsb} "
                    f"LSB of the predicted {v_guess:+.5f} V")


@dataclass
class Gain:
    """Two transitions of one CDAC and the gain between them, codes per volt."""
    low: Transition
    high: Transition

    @property
    def codes_per_volt(self) -> float:
        return (self.high.code - self.low.code) / (self.high.vd - self.low.vd)


def error_lsb(g: float, g_ref: float, vref: float) -> float:
    """Gain error of g against g_ref, in LSB (codes) at full scale, Vd = VREF."""
    return (g - g_ref) * vref


def choose_words(e1: float, e3: float, s1: float = STEP_LSB,
                 s3: float = STEP_LSB) -> tuple[int, int, float]:
    """TRIM1 and TRIM3 that minimise the largest pairwise gain difference.

    e1, e3: gain errors of CDAC1 and CDAC3 against CDAC2 at WORD_MID, LSB at full scale; s1, s3:
    their trim steps, LSB at full scale a unit; a word w gives e - s (w - WORD_MID). Ties go to
    the words nearer the middle. A best choice at 0 or 31 is a failure (the error is beyond the
    trim range)."""
    best = None
    for w1, w3 in itertools.product(range(WORD_MAX + 1), repeat=2):
        a = e1 - s1 * (w1 - WORD_MID)
        b = e3 - s3 * (w3 - WORD_MID)
        worst = max(abs(a), abs(b), abs(a - b))
        key = (round(worst, 9), abs(w1 - WORD_MID) + abs(w3 - WORD_MID), w1, w3)
        if best is None or key < best[0]:
            best = (key, w1, w3, worst)
    _, w1, w3, worst = best
    for name, w in (("TRIM1", w1), ("TRIM3", w3)):
        if w in (0, WORD_MAX):
            raise TrimError(f"{name} = {w}: the gain error is beyond the trim range")
    return w1, w3, worst


@dataclass
class TrimResult:
    trim1: int
    trim3: int
    before: dict[int, float]          # gain error against CDAC2, LSB at full scale, per CDAC
    after: dict[int, float]
    predicted_lsb: float              # the largest pairwise difference the words should leave
    conversions: int
    gains: dict[int, Gain] = field(default_factory=dict)
    steps: dict[int, float] = field(default_factory=dict)   # trim step used, LSB a unit
    first_words: tuple[int, int] = (WORD_MID, WORD_MID)     # words chosen with the nominal step

    @property
    def mismatch_before_lsb(self) -> float:
        return max(abs(a - b) for a, b in itertools.combinations(self.before.values(), 2))

    @property
    def mismatch_lsb(self) -> float:
        return max(abs(a - b) for a, b in itertools.combinations(self.after.values(), 2))

    def report(self) -> list[str]:
        lines = []
        for k in (1, 2, 3):
            lines.append(f"gain_error_before_cdac{k}_lsb = {self.before[k]:.4f}")
        for k in (1, 2, 3):
            lines.append(f"gain_error_after_cdac{k}_lsb = {self.after[k]:.4f}")
        for k in (1, 3):
            lines.append(f"step_cdac{k}_lsb = {self.steps.get(k, STEP_LSB):.4f}")
        lines += [f"first_trim1 = {self.first_words[0]}", f"first_trim3 = {self.first_words[1]}",
                  f"trim1 = {self.trim1}", f"trim3 = {self.trim3}",
                  f"mismatch_before_lsb = {self.mismatch_before_lsb:.4f}",
                  f"predicted_lsb = {self.predicted_lsb:.4f}",
                  f"mismatch_lsb = {self.mismatch_lsb:.4f}",
                  f"conversions = {self.conversions}"]
        return lines


def measure_gain(conv: Converter, cdac: int, v_low: float, v_high: float, bisections: int = 4,
                 repeats: int = 1) -> Gain:
    low = find_transition(conv, cdac, v_low, bisections, repeats)
    high = find_transition(conv, cdac, v_high, bisections, repeats)
    if high.code <= low.code:
        raise TrimError(f"CDAC{cdac}: codes do not rise with the input ({low.code}, {high.code})")
    return Gain(low, high)


def _each(parallel: bool, fn, items):
    """fn over items, side by side in threads when the converter has a process per CDAC."""
    if not parallel:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(len(items)) as pool:
        return list(pool.map(fn, items))


def trim(conv: Converter, v_end: float | None = None, bisections: int = 4,
         repeats: int = 1, parallel: bool = False) -> TrimResult:
    """The whole procedure. v_end: the levels near the ends of the range (default 0.92 VREF).

    parallel: measure the CDACs side by side (a converter with one process per CDAC)."""
    vref = conv.vref
    v_end = 0.92 * vref if v_end is None else v_end
    conv.set_trim(WORD_MID, WORD_MID)
    gains = dict(zip((1, 2, 3), _each(parallel, lambda k: measure_gain(
        conv, k, -v_end, v_end, bisections, repeats), (1, 2, 3))))
    g2 = gains[2].codes_per_volt
    before = {k: error_lsb(gains[k].codes_per_volt, g2, vref) for k in (1, 2, 3)}
    w1, w3, predicted = choose_words(before[1], before[3])
    first = (w1, w3)
    count = sum(g.low.conversions + g.high.conversions for g in gains.values())
    steps = {1: STEP_LSB, 3: STEP_LSB}
    read_at = {1: WORD_MID, 3: WORD_MID}    # the word each CDAC's gain in `gains` was read at

    def verify(kw):
        k, w = kw
        old = gains[k]
        g_new = g2 + (before[k] - steps[k] * (w - WORD_MID)) / vref
        # the same transitions again, predicted about the point where the code is mid-way
        mid_v = old.low.vd - (old.low.code - (old.low.code + old.high.code) / 2) / old.codes_per_volt
        t = [refine_transition(conv, k, tr.code, mid_v + (tr.vd - mid_v) * old.codes_per_volt / g_new,
                               bisections, repeats) for tr in (old.low, old.high)]
        return k, Gain(t[0], t[1])

    def write_and_verify(words):
        """Write the words; measure again each CDAC whose word is not the one its gain was read
        at (a CDAC still at WORD_MID keeps the gain measured there, conversions and all)."""
        nonlocal count
        conv.set_trim(*words)
        after = {2: 0.0}
        moved = [(k, w) for k, w in ((1, words[0]), (3, words[1])) if w != read_at[k]]
        for k, w in ((1, words[0]), (3, words[1])):
            if w == read_at[k]:
                after[k] = error_lsb(gains[k].codes_per_volt, g2, vref)
        for k, new in (_each(parallel, verify, moved) if moved else []):
            count += new.low.conversions + new.high.conversions
            after[k] = error_lsb(new.codes_per_volt, g2, vref)
            gains[k] = new
            read_at[k] = dict(moved)[k]
        return after

    after = write_and_verify((w1, w3))
    # the step as built, from the gain at the new word; then the words again with it
    for k, w in ((1, w1), (3, w3)):
        if abs(w - WORD_MID) >= STEP_MIN_UNITS:
            steps[k] = (before[k] - after[k]) / (w - WORD_MID)
            if not STEP_RANGE[0] <= steps[k] <= STEP_RANGE[1]:
                raise TrimError(f"CDAC{k}: trim step measured {steps[k]:.3f} LSB a unit, outside "
                                f"{STEP_RANGE[0]}..{STEP_RANGE[1]}")
    w1b, w3b, predicted = choose_words(before[1], before[3], steps[1], steps[3])
    if (w1b, w3b) != (w1, w3):
        w1, w3 = w1b, w3b
        after = write_and_verify((w1, w3))
    return TrimResult(w1, w3, before, after, predicted, count, gains, dict(steps), first)
