import math

import pytest

from tester import measure as M
from tester import staircase_floor as F

LSB = M.lsb_volts(1.2)


def ideal_codes(xs, gain, offset):
    return [math.floor(512 + gain * x / LSB + offset + 0.5) for x in xs]


XS = [(-0.95 + 1.9 * i / 31) * 1.2 for i in range(32)]  # the staircase's spread, unshifted


def test_ideal_quantiser_adds_nothing():
    codes = ideal_codes(XS, 0.98, 0.2)
    inl, ideal, step, g, b = F.floor_split(XS, codes)
    assert step == 0
    assert ideal == pytest.approx(inl)
    assert g * LSB == pytest.approx(0.98, abs=0.002)   # a factor of 2 or a sign would show
    assert b - 512 == pytest.approx(0.2, abs=0.2)


def test_a_wrong_code_is_counted_in_both_orders():
    codes = ideal_codes(XS, 0.98, 0.0)
    up = list(codes)
    up[10] += 2
    down = list(codes)
    down[10] -= 2
    for c in (up, down):
        assert F.floor_split(XS, c)[2] == 2
        assert F.floor_split(list(reversed(XS)), list(reversed(c)))[2] == 2


def test_missing_or_garbled_input_fails():
    with pytest.raises(M.MeasurementError):
        F.floor_split(XS[:3], [100, -1, 300])
    with pytest.raises(M.MeasurementError):
        F.read_levels("code_at_+12.0mV = 517\ncode_at_+x mV = 3\n")
    with pytest.raises(M.MeasurementError):
        F.read_levels("inl_lsb = 1.2\n")


def test_reads_the_bench_lines():
    text = "code_at_+100.0mV = 600\ninl_lsb = 0.5\ncode_at_-100.0mV = 424\n"
    xs, codes = F.read_levels(text)
    assert xs == [-0.1, 0.1] and codes == [424, 600]


def test_snap_to_the_bench_levels():
    from tester.bench import staircase_levels
    exact = staircase_levels(1.2)
    printed = [round(x * 1e4) / 1e4 for x in exact]
    assert F.snap(printed, 1.2) == pytest.approx(exact, abs=1e-12)
    with pytest.raises(M.MeasurementError):
        F.snap([0.0123], 1.2)


def test_sweep_floor():
    lo, hi = F.sweep(0.98, 1.2)
    assert 0.3 < lo < hi < 1.0     # a perfect converter scores between a half and one LSB
