import math

import pytest

from tester import measure as M


def test_inl_known_answer():
    xs = [0.0, 1.0, 2.0, 3.0]
    codes = [100, 110, 121, 130]          # line 100 + 10 x: the third is 1 code high
    assert M.inl_lsb(xs, codes) == pytest.approx(1.0)
    codes2 = [100, 110, 122, 130]         # twice that
    assert M.inl_lsb(xs, codes2) == pytest.approx(2.0)
    # a code below the line counts the same (sign)
    assert M.inl_lsb(xs, [100, 110, 119, 130]) == pytest.approx(1.0)


def test_inl_order_does_not_matter():
    xs = [3.0, 0.0, 2.0, 1.0]
    codes = [130, 100, 121, 110]
    assert M.inl_lsb(xs, codes) == pytest.approx(1.0)


def test_missing_code_fails():
    with pytest.raises(M.MeasurementError):
        M.inl_lsb([0.0, 1.0, 2.0], [100, None, 120])
    with pytest.raises(M.MeasurementError):
        M.inl_lsb([0.0], [1])


def test_code_error_counts_flags_and_missing_ready():
    L = M.Level
    lv = [L(-1.0, 100, 0, 1, (0, 1)), L(0.0, 500, 0, 0, (0, 0)), L(1.0, 900, 1, 0, (1, 0))]
    worst, errs = M.code_error_lsb(lv, (-1.0, 1.0))
    assert worst == pytest.approx(0.0) and errs[1] == pytest.approx(0.0)
    lv[1] = L(0.0, 503, 0, 0, (0, 0))
    assert M.code_error_lsb(lv, (-1.0, 1.0))[0] == pytest.approx(3.0)
    lv[1] = L(0.0, 500, 1, 0, (0, 0))     # a wrong flag
    assert M.code_error_lsb(lv, (-1.0, 1.0))[0] == M.MISSING
    lv[1] = L(0.0, 500, 1, 0, None)       # near a boundary: not judged
    assert M.code_error_lsb(lv, (-1.0, 1.0))[0] == pytest.approx(0.0)
    lv[1] = L(0.0, None)
    assert M.code_error_lsb(lv, (-1.0, 1.0))[0] == M.MISSING
    with pytest.raises(M.MeasurementError):
        M.code_error_lsb(lv, (-1.0, 0.5))


def test_flags_and_boundaries():
    assert M.expected_flags(0.5, 1.2) == (1, 0)
    assert M.expected_flags(-0.5, 1.2) == (0, 1)
    assert M.expected_flags(0.0, 1.2) == (0, 0)
    assert M.near_boundary(0.412, 1.2) and M.near_boundary(-0.388, 1.2)
    assert not M.near_boundary(0.435, 1.2) and not M.near_boundary(-0.365, 1.2)


def test_code_from_bits():
    v = [1.8 if (613 >> i) & 1 else 0.0 for i in range(10)]
    assert M.code_from_bits(v, 1.8) == 613
    # bit order: swapping LSB-first for MSB-first would give another code
    assert M.code_from_bits(list(reversed(v)), 1.8) != 613
    with pytest.raises(M.MeasurementError):
        M.code_from_bits(v[:9], 1.8)
    bad = list(v)
    bad[3] = 0.9
    with pytest.raises(M.MeasurementError):
        M.code_from_bits(bad, 1.8)
    bad[3] = math.nan
    with pytest.raises(M.MeasurementError):
        M.code_from_bits(bad, 1.8)


# --- code density DNL and SNDR (the model bench's rows) --------------------------------------

def _ramp(widths, hits=16):
    """Codes of an ideal ramp over codes whose widths (LSB) are given, `hits` a nominal code."""
    codes = []
    for c, w in enumerate(widths):
        codes += [c] * round(w * hits)
    return codes


def test_dnl_known_answer():
    widths = [1.0] * 40
    widths[10], widths[11] = 1.5, 0.5          # one transition moved by half an LSB
    dnl, each, lo, hi = M.dnl_code_density(_ramp(widths))
    assert (lo, hi) == (1, 38)                 # the partial end codes are not judged
    assert dnl == pytest.approx(0.5, abs=0.02)
    assert each[10 - lo] == pytest.approx(0.5, abs=0.02)
    assert each[11 - lo] == pytest.approx(-0.5, abs=0.02)
    widths[10], widths[11] = 2.0, 0.0          # twice that: a missing code
    assert M.dnl_code_density(_ramp(widths))[0] == pytest.approx(1.0, abs=0.03)


def test_dnl_order_of_the_record_does_not_matter():
    widths = [1.0] * 40
    widths[20], widths[21] = 0.75, 1.25
    codes = _ramp(widths)
    assert M.dnl_code_density(codes[::-1])[0] == pytest.approx(M.dnl_code_density(codes)[0])


def test_dnl_refuses_bad_records():
    with pytest.raises(M.MeasurementError):
        M.dnl_code_density([])
    with pytest.raises(M.MeasurementError):
        M.dnl_code_density(_ramp([1.0] * 40) + [1024])      # not a 10-bit code
    with pytest.raises(M.MeasurementError):
        M.dnl_code_density(_ramp([1.0] * 40, hits=4))       # too few hits to resolve 0.1 LSB
    with pytest.raises(M.MeasurementError):
        M.dnl_code_density(["3"] * 100)                     # garbled


def _quantised_sine(n, cycles, amp_codes, noise=0.0, seed=3):
    import random
    rng = random.Random(seed)
    return [math.floor(512 + amp_codes * math.sin(2 * math.pi * cycles * i / n)
                       + rng.gauss(0, noise) + 0.5) for i in range(n)]


def test_sndr_known_answer():
    # an ideal 10-bit quantiser at full scale: 6.02 N + 1.76 = 61.96 dB
    s = M.sndr_db(_quantised_sine(4096, 1913, 511.5), 1913)
    assert s["sndr_db"] == pytest.approx(61.96, abs=0.4)
    # half the amplitude: 6 dB less (a factor of 2 shows)
    assert M.sndr_db(_quantised_sine(4096, 1913, 255.75), 1913)["sndr_db"] == pytest.approx(55.9, abs=0.5)
    # noise of 1 LSB rms on top of the quantisation's 0.29: 10 log10(511.5^2/2 / (1 + 1/12))
    s = M.sndr_db(_quantised_sine(4096, 1913, 511.5, noise=1.0), 1913)
    assert s["sndr_db"] == pytest.approx(10 * math.log10(511.5 ** 2 / 2 / (1 + 1 / 12)), abs=0.3)


def test_sndr_sees_distortion():
    n, m = 4096, 1913
    x = [512 + 500 * math.sin(2 * math.pi * m * i / n) + 5 * math.sin(2 * math.pi * 3 * m * i / n)
         for i in range(n)]
    s = M.sndr_db([round(v) for v in x], m)
    assert s["sfdr_db"] == pytest.approx(40.0, abs=0.5)     # 500 / 5
    assert s["sndr_db"] < 40.1


def test_sndr_refuses_bad_records():
    good = _quantised_sine(4096, 1913, 500)
    with pytest.raises(M.MeasurementError):
        M.sndr_db(good, 1912)                  # not coherent: a common factor with 4096
    with pytest.raises(M.MeasurementError):
        M.sndr_db(good[:10], 3)                # too short
    with pytest.raises(M.MeasurementError):
        M.sndr_db(good[:-1] + [float("nan")], 1913)
    with pytest.raises(M.MeasurementError):
        M.sndr_db([512] * 4096, 1913)          # no signal
