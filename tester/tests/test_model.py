"""The model bench's own code: block figures to the model's numbers, and the model's harness."""
import math
import os

import pytest

from tester import model as TM

ARR = TM.ARRAYS
VREF = 1.2


def made_figures(cu=5.5e-15, cfix=150e-15, cx=100e-15, q0=-2e-15, q1=0.5e-15):
    """The figures that model_cdac and the other block benches would print for an array of
    known capacitances (binary halves, trim units), a known injection q0 + q1 Vin."""
    fig = {"cx_ff": cx * 1e15, "ron_vin0_ohm": 250.0, "ron_vin1p2_ohm": 340.0,
           "offset_mv": -1.5, "vn_in_uv": 350.0, "thr_err_mv": 2.0}
    halves = [cu * 2 ** (j - 1) for j in range(1, 10)]
    trims = [cu * 2 ** i for i in range(5)]
    ct = cfix + cx + 2 * sum(halves) + sum(trims)
    for a in ARR:
        fig[f"ctot_{a}_ff"] = ct * 1e15
        fig[f"drift_{a}_mv"] = 0.0
        for j in range(1, 10):
            fig[f"sb_{a}_{j}_mv"] = 1e3 * halves[j - 1] * VREF / ct
            fig[f"sa_{a}_{j}_mv"] = -1e3 * halves[j - 1] * VREF / ct
        for i in range(5):
            fig[f"st_{a}_{i}_mv"] = 1e3 * trims[i] * (VREF / 2) / ct
        # sampled with bit 6 on TOP, then NS falls (half A to VREF): equation (1) plus injection
        ctrk = ct - 2 * halves[5]
        for name, vin in (("lo", 0.3), ("hi", 0.9)):
            fig[f"held_{name}_{a}_v"] = (ctrk * vin + q0 + q1 * vin + halves[5] * VREF) / ct
    return fig, halves, trims


def test_params_known_answer():
    fig, halves, trims = made_figures()
    p = TM.params_from(fig, VREF, 27.0)
    for a in range(6):
        assert p.c_a[a] == pytest.approx(halves, rel=1e-9)
        assert p.c_b[a] == pytest.approx(halves, rel=1e-9)
        assert p.c_t[a] == pytest.approx(trims, rel=1e-9)
        assert p.c_fix[a] == pytest.approx(150e-15, rel=1e-6)
        assert p.q_inj0[a] == pytest.approx(-2e-15, rel=1e-6)
        assert p.q_inj1[a] == pytest.approx(0.5e-15, rel=1e-6)
    assert p.v_os == pytest.approx(-1.5e-3)
    assert p.v_n == pytest.approx(350e-6)
    assert p.thr1 == p.thr3 == pytest.approx(2e-3)
    assert p.temp_k == pytest.approx(300.15)


def test_params_catch_a_factor_and_a_sign():
    fig, halves, _ = made_figures()
    fig["sb_2n_3_mv"] *= 2                          # one half twice as heavy
    p = TM.params_from(fig, VREF, 27.0)
    assert p.c_b[3][2] == pytest.approx(2 * halves[2], rel=1e-9)
    assert p.c_fix[3] == pytest.approx(150e-15 - halves[2], rel=1e-6)
    fig, _, _ = made_figures()
    fig["sa_1p_3_mv"] = -fig["sa_1p_3_mv"]          # a step of the wrong sign
    with pytest.raises(TM.ModelError):
        TM.params_from(fig, VREF, 27.0)


def test_params_refuse_missing_and_garbled():
    fig, _, _ = made_figures()
    del fig["held_hi_3p_v"]
    with pytest.raises(TM.ModelError):
        TM.params_from(fig, VREF, 27.0)
    fig, _, _ = made_figures()
    fig["ctot_2p_ff"] = float("nan")
    with pytest.raises(TM.ModelError):
        TM.params_from(fig, VREF, 27.0)


def test_printed_reads_figures_and_refuses_errors():
    assert TM.printed("a = 1.5\nnoise\nb_2 = -3e-3\n") == {"a": 1.5, "b_2": -3e-3}
    with pytest.raises(TM.ModelError):
        TM.printed("a = 1\nError: no such vector\n")


def test_model_converts_a_level(tmp_path):
    """The compiled model with the made-up block figures, noise off: Vd = 0.3 V converts on CDAC2
    to the code that the charge equation gives, and a level of the other sign to its mirror."""
    fig, halves, trims = made_figures(q0=0.0, q1=0.0)
    p = TM.params_from(fig, VREF, 27.0)
    p.kt_noise, p.v_n, p.v_os = 0, 0.0, 0.0
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    m = TM.Model(str(tmp_path), root, p, seed=1)
    rows = m.levels("lv", "2", [0.3, -0.3], 16, 16)
    # sampled with bit 6 and CDAC2's 16 trim units on TOP: code = 512 + Vd Cs / (2 Cu VREF)
    cu = halves[0]
    cs = 2 * sum(halves) + sum(trims) + 150e-15 - 2 * halves[5] - trims[4]
    expect = 512 + 0.3 * cs / (2 * cu * VREF)
    assert abs(rows[0][0] - expect) <= 1.0
    assert abs((1023 - rows[1][0]) - expect) <= 1.0
    assert rows[0][1:] == (0, 0)


def test_model_diff_known_answer_and_both_orders():
    from tester.bench import model_diff_lsb
    from tester import measure as M
    assert model_diff_lsb([10, 20, 30], [10, 22, 29]) == 2
    assert model_diff_lsb([10, 22, 29], [10, 20, 30]) == 2      # either side larger
    assert model_diff_lsb([10, None, 30], [10, 20, 30]) == M.MISSING
    with pytest.raises(M.MeasurementError):
        model_diff_lsb([10, 20], [10])


def test_older_mim_spreads_by_the_figures_ratio():
    """Over many seeds the further draw on a 16-unit half has the sigma of the two figures'
    difference: sqrt(2.8^2 - 0.47^2) % / sqrt(16 x 2.25), within 10 %; the MSB half's is 4x less."""
    import statistics
    fig, halves, _ = made_figures()
    rel5, rel9 = [], []
    for seed in range(400):
        p = TM.older_mim(TM.params_from(fig, VREF, 27.0), seed)
        rel5.append(p.c_a[0][4] / halves[4] - 1)
        rel9.append(p.c_b[2][8] / halves[8] - 1)
    want = math.sqrt(2.8 ** 2 - 0.47 ** 2) / 100 / math.sqrt(16 * 2.25)
    assert statistics.pstdev(rel5) == pytest.approx(want, rel=0.1)
    assert statistics.pstdev(rel9) == pytest.approx(want / 4, rel=0.1)
    # the same seed gives the same draw
    a = TM.older_mim(TM.params_from(fig, VREF, 27.0), 5).c_a[1]
    b = TM.older_mim(TM.params_from(fig, VREF, 27.0), 5).c_a[1]
    assert a == b


def test_params_take_the_drift_out_of_each_step():
    """A leakage drift of -0.03 mV over the reading time adds to every step as read: half B reads
    0.03 mV low and half A 0.03 mV high in magnitude; the capacitors come out as without it."""
    fig, halves, trims = made_figures()
    for a in ARR:
        fig[f"drift_{a}_mv"] = -0.03
        for j in range(1, 10):
            fig[f"sb_{a}_{j}_mv"] -= 0.03
            fig[f"sa_{a}_{j}_mv"] -= 0.03
        for i in range(5):
            fig[f"st_{a}_{i}_mv"] -= 0.03
    p = TM.params_from(fig, VREF, 27.0)
    assert p.c_a[0] == pytest.approx(halves, rel=1e-9)
    assert p.c_b[5] == pytest.approx(halves, rel=1e-9)
    assert p.c_t[2] == pytest.approx(trims, rel=1e-9)
    del fig["drift_2p_mv"]
    with pytest.raises(TM.ModelError):
        TM.params_from(fig, VREF, 27.0)


def test_a_record_in_parts_is_the_record_in_one(tmp_path):
    """The ramp of 40 conversions in 4 runs side by side gives the codes of one run of 40 (noise
    off: the model is then deterministic); a part that overruns the record fails."""
    fig, _, _ = made_figures(q0=0.0, q1=0.0)
    p = TM.params_from(fig, VREF, 27.0)
    p.kt_noise, p.v_n = 0, 0.0
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    m = TM.Model(str(tmp_path), root, p, seed=1)
    args = ["+mode=rps", "+trim1=16", "+trim3=16", "+vlo=-1.1", "+vhi=1.1", "+noise=0"]
    whole = m.run("whole", args + ["+ramp=40"])
    parts = m.record("ramp", args, 40, 4)
    assert [r[0] for r in parts] == [r[0] for r in whole]
    assert whole[0][0] < 100 and whole[-1][0] > 900            # it is a ramp, low to high
    with pytest.raises(TM.ModelError):
        m.run("over", args + ["+ramp=20", "+first=30", "+total=40"])


def test_a_noisy_record_repeats_and_its_seed_follows_the_sample(tmp_path):
    """With noise on, a record in parts side by side gives the same codes when run again (each
    part's seed comes from its name, not from the order in which its thread starts), and
    another sample's seed gives other codes."""
    fig, _, _ = made_figures()
    p = TM.params_from(fig, VREF, 27.0)
    p.v_n = 2e-3                                   # ~1 LSB of comparator noise: codes scatter
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    args = ["+mode=rps", "+trim1=16", "+trim3=16", "+vlo=-0.05", "+vhi=0.05"]
    m = TM.Model(str(tmp_path / "a"), root, p, seed=3)
    first = [r[0] for r in m.record("ramp", args, 48, 8)]
    again = [r[0] for r in m.record("ramp", args, 48, 8)]
    other = [r[0] for r in TM.Model(str(tmp_path / "b"), root, p, seed=4).record("ramp", args, 48, 8)]
    assert first == again
    assert first != other
