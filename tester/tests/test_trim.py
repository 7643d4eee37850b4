import pytest

from tester import trim as T
from tester.tests.stand_in import StandIn


def test_known_gains_are_measured_and_trimmed():
    # CDAC1 3.1 LSB high, CDAC3 2.2 LSB low at full scale
    conv = StandIn((0.97 + 3.1 / 512, 0.97, 0.97 - 2.2 / 512), offsets=(0.3, 0.1, -0.2))
    r = T.trim(conv)
    assert r.before[1] == pytest.approx(3.1, abs=0.1)
    assert r.before[3] == pytest.approx(-2.2, abs=0.1)
    # 3.1 / 0.5 = 6.2 -> word 22; -2.2 / 0.5 = -4.4 -> word 12
    assert (r.trim1, r.trim3) == (22, 12)
    assert r.mismatch_lsb <= 0.34
    assert conv.count == r.conversions == 46
    for k in (1, 3):
        assert r.after[k] == pytest.approx(conv.true_error_lsb(k), abs=0.1)


def test_swapped_order_gives_swapped_words():
    a = T.trim(StandIn((0.97 + 3.1 / 512, 0.97, 0.97 - 2.2 / 512)))
    b = T.trim(StandIn((0.97 - 2.2 / 512, 0.97, 0.97 + 3.1 / 512)))
    assert (a.trim1, a.trim3) == (b.trim3, b.trim1)


def test_a_factor_of_two_in_the_error_is_seen():
    one = T.trim(StandIn((0.97 + 2.0 / 512, 0.97, 0.97)))
    two = T.trim(StandIn((0.97 + 4.0 / 512, 0.97, 0.97)))
    assert one.before[1] == pytest.approx(2.0, abs=0.1)
    assert two.before[1] == pytest.approx(4.0, abs=0.1)
    # with the stand-in's 0.54 LSB step: 2.0 / 0.54 = 3.7 and 4.0 / 0.54 = 7.4 units
    assert (one.trim1 - 16, two.trim1 - 16) == (4, 7)


def test_words_are_chosen_together():
    # rounded apart, +0.24 and -0.24 against CDAC2 would each stay, leaving 0.48 between CDAC1
    # and CDAC3; chosen together no pair is left more than a third of an LSB apart
    w1, w3, worst = T.choose_words(0.24, -0.24)
    assert worst <= 1 / 3 + 1e-9
    a, b = 0.24 - 0.5 * (w1 - 16), -0.24 - 0.5 * (w3 - 16)
    assert max(abs(a), abs(b), abs(a - b)) == pytest.approx(worst)
    w1b, w3b, worstb = T.choose_words(-0.24, 0.24)
    assert (w1b, w3b) == (w3, w1) and worstb == pytest.approx(worst)
    grid = [i * 0.05 for i in range(-16, 17)]
    assert max(T.choose_words(x, y)[2] for x in grid for y in grid) <= 1 / 3 + 1e-9


def test_word_at_end_of_range_is_a_failure():
    with pytest.raises(T.TrimError):
        T.choose_words(8.2, 0.0)
    with pytest.raises(T.TrimError):
        T.choose_words(0.0, -8.2)


def _true_worst(c):
    e1, e3 = c.true_error_lsb(1), c.true_error_lsb(3)
    return max(abs(e1), abs(e3), abs(e1 - e3))


def test_noisy_comparator_needs_repeats():
    # 0.25 LSB rms of comparator noise, the architecture's budget, and twice it; the true
    # mismatch is judged. At the budget single conversions used to stop the procedure on a start
    # code read one high (a TrimError in some of these seeds); since the first bracket moves up
    # when it holds no transition, they no longer do, and the cost of single conversions shows
    # at twice the budget as trims that leave more than 0.5 LSB
    gains = (0.97 + 1.3 / 512, 0.97, 0.97 - 2.9 / 512)
    for noise, want_bad_single in ((0.25, False), (0.5, True)):
        bad_single = bad_rep = 0
        for seed in range(20):
            c = StandIn(gains, noise_lsb=noise, seed=seed)
            try:
                T.trim(c, repeats=1)
                bad_single += _true_worst(c) > 0.5
            except T.TrimError:
                bad_single += 1
            c = StandIn(gains, noise_lsb=noise, seed=seed)
            T.trim(c, repeats=25)
            bad_rep += _true_worst(c) > 0.5
        assert bad_rep == 0
        assert (bad_single > 0) == want_bad_single


def test_start_code_read_high_moves_the_bracket():
    """The code at the start level read one high: the transition above it lies 1 to 2 LSB up,
    beyond the first bracket; the bracket moves and finds it where it is."""
    class ReadHighOnce(StandIn):
        first = True

        def convert(self, cdac, vd):
            code = super().convert(cdac, vd)
            if self.first:
                self.first = False
                return code + 1
            return code

    lsb = 2 * 1.2 / 1024
    v0 = 0.3 + 0.1 * lsb                 # just above the transition 639 -> 640 (gain 1, offset 0)
    conv = ReadHighOnce((1.0, 1.0, 1.0))
    t = T.find_transition(conv, 1, v0)
    assert t.conversions == conv.count
    assert t.code == 641                     # the code read, one above the true 640
    assert t.vd == pytest.approx(0.3 + 2 * lsb, abs=0.1 * lsb)   # 641 -> 642: two LSB above 0.3 V
    with pytest.raises(T.TrimError):           # a code wider than three brackets still fails
        T.find_transition(ReadHighOnce((1.0, 1.0, 1.0)), 1, v0, moves=0)


def test_transition_outside_bracket_fails():
    class Stuck(StandIn):
        def convert(self, cdac, vd):
            self.count += 1
            return 700  # a converter whose code never moves
    with pytest.raises(T.TrimError):
        T.find_transition(Stuck((1, 1, 1)), 1, 0.5)


def test_codes_that_fall_with_input_fail():
    conv = StandIn((-0.97, -0.97, -0.97))
    with pytest.raises(T.TrimError):
        T.trim(conv)


def _worst_after(r):
    return max(abs(r.after[1]), abs(r.after[3]), abs(r.after[1] - r.after[3]))


def test_step_unlike_the_nominal_is_measured_and_used():
    # +/-6 LSB untrimmed with the array's 0.54 LSB step: the nominal 0.5 would choose 28 and 4
    # and leave +/-0.48, 0.96 LSB between CDAC1 and CDAC3 (design review R14)
    conv = StandIn((0.97 + 6.0 / 512, 0.97, 0.97 - 6.0 / 512))
    r = T.trim(conv)
    assert r.first_words == (28, 4)
    assert r.steps[1] == pytest.approx(0.54, abs=0.03)
    assert r.steps[3] == pytest.approx(0.54, abs=0.03)
    assert (r.trim1, r.trim3) == (27, 5)
    assert _true_worst(conv) <= 0.2
    assert _worst_after(r) == pytest.approx(_true_worst(conv), abs=0.1)
    # 46, the edge and move decisions of the first verification, then 8 + more for the second
    # (both words move, so both CDACs are verified each time)
    assert conv.count == r.conversions
    assert 54 <= r.conversions <= 70


def test_unequal_steps_in_both_orders():
    # CDAC1's unit 0.62 LSB, CDAC3's 0.46 LSB, then swapped: each step is read on its own CDAC
    g = (0.97 + 5.0 / 512, 0.97, 0.97 - 5.0 / 512)
    a = StandIn(g, units=(1.24 / 1024, 1.08 / 1024, 0.92 / 1024))
    b = StandIn(g, units=(0.92 / 1024, 1.08 / 1024, 1.24 / 1024))
    ra, rb = T.trim(a), T.trim(b)
    assert ra.steps[1] == pytest.approx(0.62, abs=0.04) and ra.steps[3] == pytest.approx(0.46, abs=0.04)
    assert rb.steps[1] == pytest.approx(0.46, abs=0.04) and rb.steps[3] == pytest.approx(0.62, abs=0.04)
    assert _true_worst(a) <= 0.34 and _true_worst(b) <= 0.34


def test_small_word_change_keeps_the_nominal_step():
    conv = StandIn((0.97 + 0.9 / 512, 0.97, 0.97))
    r = T.trim(conv)
    assert abs(r.trim1 - 16) < T.STEP_MIN_UNITS
    assert r.steps[1] == T.STEP_LSB
    # 30 to read the three gains, 8 to verify CDAC1; CDAC3 stays at 16 and keeps its reading
    assert conv.count == r.conversions == 38
    assert r.after[3] == r.before[3]


def test_equal_gains_cost_thirty_conversions():
    # nominal devices: no word moves, nothing is verified again
    conv = StandIn((0.97, 0.97, 0.97), offsets=(0.3, -0.1, 0.2))
    r = T.trim(conv)
    assert (r.trim1, r.trim3) == (16, 16)
    assert conv.count == r.conversions == 30
    assert r.after == {1: r.before[1], 2: 0.0, 3: r.before[3]}
    assert r.mismatch_lsb <= 0.1


def test_a_trim_that_does_not_move_the_gain_fails():
    # a broken trim: the word changes nothing, so the measured step is 0
    with pytest.raises(T.TrimError):
        T.trim(StandIn((0.97 + 4.0 / 512, 0.97, 0.97), units=(0.0, 1.08 / 1024, 1.08 / 1024)))
