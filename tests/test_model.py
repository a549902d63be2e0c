"""Known-answer tests of the channel model (model/yamaq_model.py) and of the
agreement bench's parsing and figures (model/agreement.py). No simulation."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import agreement  # noqa: E402
import yamaq_model as ym  # noqa: E402


# ---- closed forms ----------------------------------------------------------------

def test_detected_rate_halves_at_n_tau_one():
    # n tau = 1: m = n / 2 (a factor 2 or tau in the numerator would miss)
    assert ym.detected_rate(1e8, 10e-9) == pytest.approx(5e7, rel=1e-12)


def test_detected_rate_other_points():
    # n tau = 3: n / 4; n tau = 0.01: within 1 % of n; 1 Gcps, 1 ns: n / 2
    assert ym.detected_rate(3e8, 10e-9) == pytest.approx(7.5e7, rel=1e-12)
    assert ym.detected_rate(1e6, 10e-9) == pytest.approx(1e6 / 1.01, rel=1e-12)
    assert ym.detected_rate(1e9, 1e-9) == pytest.approx(5e8, rel=1e-12)
    m = ym.detected_rate(np.array([1e6, 1e8, 1e9]), 10e-9)
    assert m == pytest.approx([1e6 / 1.01, 1e8 / 2, 1e9 / 11], rel=1e-12)


def test_count_variance_quarter_at_lambda_tau_one():
    assert ym.count_variance(1000, 1e8, 10e-9) == pytest.approx(250.0, rel=1e-12)
    # lambda tau = 0.5: N / 2.25; lambda tau = 3: N / 16
    assert ym.count_variance(900, 5e7, 10e-9) == pytest.approx(400.0, rel=1e-12)
    assert ym.count_variance(1600, 3e8, 10e-9) == pytest.approx(100.0, rel=1e-12)


def test_power_idle_plus_energy_times_rate():
    # 34 uW idle, 1.7 pJ per event at 50 Mcps: 34 + 85 = 119 uW
    assert ym.power(34e-6, 1.7e-12, 5e7) == pytest.approx(119e-6, rel=1e-12)
    assert ym.power(34e-6, 1.7e-12, 0.0) == pytest.approx(34e-6, rel=1e-12)
    with pytest.raises(ValueError, match="e_event_j"):
        ym.power(34e-6, -1.7e-12, 5e7)


# ---- a population of channels: the dead time's spread ------------------------------

def series_mean_inverse_power(p, a, terms=10):
    """E[(1 + a z)^-p] for z standard normal, by the binomial series
    sum_k C(p+2k-1, 2k) a^2k (2k-1)!!: an independent check of the
    quadrature (valid for small a; the cut at tau > 0 is 10 sigma away)."""
    return sum(math.comb(p + 2 * k - 1, 2 * k) * a ** (2 * k) * math.prod(range(1, 2 * k, 2))
               for k in range(terms))


def test_population_with_no_spread_is_the_single_channel_exactly():
    for n in (1e6, 1e8, 1e9):
        m, sd = ym.detected_rate_population(n, 10e-9, 0.0)
        assert m == n / (1.0 + n * 10e-9) and sd == 0.0
    n, v = ym.count_variance_population(1e-6, 1e8, 10e-9, 0.0)
    assert n == pytest.approx(50.0, rel=1e-15) and v == pytest.approx(12.5, rel=1e-15)


@pytest.mark.parametrize("n,tau,s", [(1e8, 10e-9, 0.1), (3e8, 10e-9, 0.05), (1e9, 2e-9, 0.1)])
def test_population_rate_against_the_series(n, tau, s):
    # m(tau (1 + s z)) = m0 / (1 + a z), m0 = n/(1 + n tau), a = n tau s/(1 + n tau)
    m0 = n / (1 + n * tau)
    a = n * tau * s / (1 + n * tau)
    e1, e2 = series_mean_inverse_power(1, a), series_mean_inverse_power(2, a)
    m, sd = ym.detected_rate_population(n, tau, s)
    assert m == pytest.approx(m0 * e1, rel=1e-9)
    assert sd == pytest.approx(m0 * math.sqrt(e2 - e1 ** 2), rel=1e-6)
    # at n tau = 1, s = 0.1: E[m] = n/2 (1 + s^2/4 + ...), sigma about n/2 * s/2
    if n * tau == 1:
        assert m == pytest.approx(5e7 * 1.0025189886, rel=1e-9)
        assert sd == pytest.approx(5e7 * 0.0505085, rel=1e-5)


def test_population_rate_small_spread_is_the_first_order_sigma():
    # sigma_m = |dm/dtau| sigma_tau = n^2 tau s / (1 + n tau)^2 to first order in s
    n, tau, s = np.array([1e6, 1e8, 1e9]), 10e-9, 0.02
    m, sd = ym.detected_rate_population(n, tau, s)
    assert sd == pytest.approx(n ** 2 * tau * s / (1 + n * tau) ** 2, rel=2e-3)
    assert m == pytest.approx(n / (1 + n * tau), rel=5e-4)
    assert np.all(m > n / (1 + n * tau))  # m is convex in tau: the spread lifts the mean


def test_population_count_variance_law_of_total_variance():
    # T = 1 us, lambda = 100 Mcps, tau = 10 ns (lambda tau = 1), s = 0.1: a = 0.05
    # E[N] = 50 E[(1+az)^-1]; Var = 12.5 E[(1+az)^-3] + 2500 (E[(1+az)^-2] - E[(1+az)^-1]^2)
    a = 0.05
    e1, e2, e3 = (series_mean_inverse_power(p, a) for p in (1, 2, 3))
    n, v = ym.count_variance_population(1e-6, 1e8, 10e-9, 0.1)
    assert n == pytest.approx(50.0 * e1, rel=1e-9)
    assert v == pytest.approx(12.5 * e3 + 2500.0 * (e2 - e1 ** 2), rel=1e-6)
    assert v == pytest.approx(19.0689, rel=1e-4)  # more than the 12.5 of one channel


@pytest.mark.parametrize("bad", [-0.01, -1.0])
def test_negative_spread_fails(bad):
    with pytest.raises(ValueError, match=">= 0"):
        ym.detected_rate_population(1e8, 10e-9, bad)
    with pytest.raises(ValueError, match=">= 0"):
        ym.count_variance_population(1e-6, 1e8, 10e-9, bad)
    with pytest.raises(ValueError, match=">= 0"):
        ym.count_events_spread([0.0, 20.0], 10.0, bad, 1)


@pytest.mark.parametrize("tau", [-10e-9, 0.0])
def test_population_reversed_dead_time_fails(tau):
    with pytest.raises(ValueError, match="positive"):
        ym.detected_rate_population(1e8, tau, 0.02)
    with pytest.raises(ValueError, match="positive"):
        ym.count_variance_population(1e-6, 1e8, tau, 0.02)
    with pytest.raises(ValueError, match="positive"):
        ym.draw_dead_times(10, tau * 1e9, 0.02, 1)


@pytest.mark.parametrize("bad", ["2%", None, [0.01, 0.02], float("nan"), float("inf")])
def test_garbled_spread_fails(bad):
    with pytest.raises(ValueError):
        ym.detected_rate_population(1e8, 10e-9, bad)
    with pytest.raises(ValueError):
        ym.draw_dead_times(10, 10.0, bad, 1)


def test_drawn_dead_times_are_seeded_and_have_the_spread():
    a = ym.draw_dead_times(100_000, 10.0, 0.02, 7)
    assert np.array_equal(a, ym.draw_dead_times(100_000, 10.0, 0.02, 7))
    assert not np.array_equal(a, ym.draw_dead_times(100_000, 10.0, 0.02, 8))
    assert a.mean() == pytest.approx(10.0, rel=1e-3)
    assert a.std() == pytest.approx(0.2, rel=0.02)       # sigma = 2 % of 10, not 1 % or 4 %
    assert ym.draw_dead_times(3, 10.0, 0.0, 7).tolist() == [10.0, 10.0, 10.0]
    for bad in (0, -1, 2.5, True):
        with pytest.raises(ValueError, match="size"):
            ym.draw_dead_times(bad, 10.0, 0.02, 7)
    with pytest.raises(ValueError, match="seed"):
        ym.draw_dead_times(3, 10.0, 0.02, -1)


def test_counter_with_a_dead_time_per_event():
    # arrival 0 starts 12, so 11 is lost; 13 starts 5, so 17 is lost and 18.5 counted
    t = [0.0, 11.0, 13.0, 17.0, 18.5]
    got = ym.counted_arrivals(t, [12.0, 1.0, 5.0, 1.0, 1.0])
    assert got.tolist() == [True, False, True, False, True]
    # the same list with the dead times in the other order counts otherwise
    got = ym.counted_arrivals(t, [5.0, 12.0, 1.0, 1.0, 1.0])
    assert got.tolist() == [True, True, False, False, False]
    with pytest.raises(ValueError, match="one per arrival"):
        ym.counted_arrivals(t, [10.0, 10.0])
    with pytest.raises(ValueError, match="positive"):
        ym.counted_arrivals(t, [12.0, 1.0, -5.0, 1.0, 1.0])


def test_counter_with_drawn_dead_times():
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.exponential(10.0, 20_000))
    assert ym.count_events_spread(t, 10.0, 0.0, 1) == ym.count_events(t, 10.0)
    a, b = ym.count_events_spread(t, 10.0, 0.02, 1), ym.count_events_spread(t, 10.0, 0.02, 1)
    assert a == b                                          # seeded
    # a 2 % spread moves the count of a long list by well under 1 %
    assert a == pytest.approx(ym.count_events(t, 10.0), rel=0.01)


# ---- the host's count -------------------------------------------------------------

RESIDUE = {  # (Q3, Q2, Q1) -> r: the ring's six states in their order
    (0, 0, 0): 0, (0, 0, 1): 1, (0, 1, 1): 2,
    (1, 1, 1): 0, (1, 1, 0): 1, (1, 0, 0): 2,
}


@pytest.mark.parametrize("state,r", sorted(RESIDUE.items()))
def test_rebuilt_count_each_residue_state(state, r):
    q3, q2, q1 = state
    assert ym.rebuilt_count(0, q1, q2, q3) == r
    assert ym.rebuilt_count(7, q1, q2, q3) == 21 + r


def test_rebuilt_count_follows_the_ring():
    """Clock the ring of cells/yamaq_div3.spice (D1 = not Q3 and (Q1 or not
    Q2), D2 = Q1, D3 = Q2) from reset: after k events N = k."""
    q1 = q2 = q3 = 0
    e = 0
    for k in range(1, 40):
        q1, q2, q3_new = int((not q3) and (q1 or not q2)), q1, q2
        e += int(q3_new != q3)
        q3 = q3_new
        assert ym.rebuilt_count(e, q1, q2, q3) == k


@pytest.mark.parametrize("bad", [(0, 1, 0), (1, 0, 1)])
def test_rebuilt_count_rejects_states_outside_the_ring(bad):
    q3, q2, q1 = bad
    with pytest.raises(ValueError, match="not a state"):
        ym.rebuilt_count(3, q1, q2, q3)


@pytest.mark.parametrize("args", [(-1, 0, 0, 0), (1.5, 0, 0, 0), (1, 2, 0, 0), (1, 0, "1", 0)])
def test_rebuilt_count_rejects_bad_inputs(args):
    with pytest.raises(ValueError):
        ym.rebuilt_count(*args)


# ---- event by event -----------------------------------------------------------------

def test_counter_on_a_hand_made_list():
    # tau = 10: 0 counted; 5 lost (does not extend: non-paralyzable); 9.999 lost
    # (just inside); 10 counted (exactly at tau); 15 and 19.999 lost; 20 counted
    # (exactly tau after 10); 35 counted
    t = [0.0, 5.0, 9.999, 10.0, 15.0, 19.999, 20.0, 35.0]
    got = ym.counted_arrivals(t, 10.0)
    assert got.tolist() == [True, False, False, True, False, False, True, True]
    assert ym.count_events(t, 10.0) == 4
    # a paralyzable counter would have lost 10 and 20: the model is not one
    assert ym.count_events([0.0, 6.0, 10.0], 10.0) == 2


def test_counter_equal_times_and_isolated_arrivals():
    assert ym.count_events([1.0, 1.0], 10.0) == 1
    assert ym.count_events([0.0, 100.0, 200.0], 10.0) == 3
    assert ym.count_events([42.0], 10.0) == 1


def test_counter_agrees_with_the_closed_form_on_a_long_list():
    # 200 000 Poisson arrivals at n tau = 1: the counted share is 1/2 within 1 %
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.exponential(10.0, 200_000))
    share = ym.count_events(t, 10.0) / len(t)
    assert share == pytest.approx(0.5, rel=0.01)


# ---- bad inputs -----------------------------------------------------------------------

@pytest.mark.parametrize("tau", [-10.0, 0.0, -1e-9])
def test_reversed_or_zero_dead_time_fails(tau):
    with pytest.raises(ValueError, match="positive"):
        ym.count_events([0.0, 20.0], tau)
    with pytest.raises(ValueError, match="positive"):
        ym.detected_rate(1e8, tau)


def test_rate_out_of_range_fails():
    with pytest.raises(ValueError, match="range"):
        ym.detected_rate(1e5, 10e-9)
    with pytest.raises(ValueError, match="range"):
        ym.detected_rate(2e9, 10e-9)


@pytest.mark.parametrize("bad", [["1.0", "x"], [1.0, None], [[1.0, 2.0], [3.0, 4.0]], [1.0, float("nan")], "1 2 3"])
def test_garbled_arrival_list_fails(bad):
    with pytest.raises(ValueError):
        ym.count_events(bad, 10.0)


def test_empty_arrival_list_fails():
    with pytest.raises(ValueError, match="empty"):
        ym.count_events([], 10.0)


def test_arrivals_out_of_order_fail():
    with pytest.raises(ValueError, match="time order"):
        ym.count_events([0.0, 30.0, 20.0], 10.0)


def test_read_arrivals_garbled_and_empty_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# a list\n1.5\n\n20.25\n")
    assert ym.read_arrivals(good).tolist() == [1.5, 20.25]
    bad = tmp_path / "bad.txt"
    bad.write_text("# a list\n1.5\n2O.25\n")
    with pytest.raises(ValueError, match=r"bad.txt:3"):
        ym.read_arrivals(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing but a comment\n")
    with pytest.raises(ValueError, match="empty"):
        ym.read_arrivals(empty)


# ---- the agreement bench ----------------------------------------------------------------

GOOD_LOG = """Circuit: yamaq model agreement: dead time and idle power at vref10
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ton                 =  2.400117e-07
dt_ns = 10.411
idle_i_vdd = -1.87e-05
idle_i_vddh = -1.5e-07
Note: Simulation executed from .control section
"""
NAMES = ("dt_ns", "idle_i_vdd", "idle_i_vddh")


def test_parse_log_reads_a_clean_log():
    v = agreement.parse_log(GOOD_LOG, NAMES)
    assert v == {"dt_ns": 10.411, "idle_i_vdd": -1.87e-05, "idle_i_vddh": -1.5e-07}


@pytest.mark.parametrize("garble,why", [
    (("dt_ns = 10.411", "dt_ns = 1O.411"), "unparsed"),
    (("dt_ns = 10.411", "dt_ns = nan"), "finite"),
    (("dt_ns = 10.411\n", ""), "no line"),
    (("dt_ns = 10.411", "dt_ns = 10.411\ndt_ns = 10.5"), "2 times"),
    (("Note: Simulation", "Error: measure  tre  : out of interval\nNote: Simulation"), "Error"),
    (("Note: Simulation", "doAnalyses: TRAN:  Timestep too small; time = 3.2e-08\nNote: Simulation"), "Timestep"),
    (("dt_ns = 10.411", "agreement-fail: no onset at the photon"), "agreement-fail"),
])
def test_parse_log_fails_on_a_garbled_log(garble, why):
    old, new = garble
    text = GOOD_LOG.replace(old, new)
    assert text != GOOD_LOG
    with pytest.raises(agreement.AgreementError, match=why):
        agreement.parse_log(text, NAMES)


def test_parse_log_fails_on_an_empty_or_truncated_log():
    with pytest.raises(agreement.AgreementError):
        agreement.parse_log("", NAMES)
    with pytest.raises(agreement.AgreementError):
        agreement.parse_log(GOOD_LOG[: GOOD_LOG.index("idle_i_vdd")], NAMES)


def test_count_error_pct():
    assert agreement.count_error_pct(97, 100) == pytest.approx(3.0)
    assert agreement.count_error_pct(103, 100) == pytest.approx(3.0)
    with pytest.raises(agreement.AgreementError):
        agreement.count_error_pct(10, 0)


# the hand-made list of test_counter_on_a_hand_made_list: 4 counts at tau = 10
HAND_LIST = [0.0, 5.0, 9.999, 10.0, 15.0, 19.999, 20.0, 35.0]
# at tau 9.5 every arrival is counted (9.6 and 20.0 are 9.6 and 10.4 after the
# last count), at tau 10 the 9.6 is lost, at tau 10.5 the 30.4 as well
# (10.4 after 20.0): 4, 3, 2 counts
BAND_LIST = [0.0, 9.6, 20.0, 30.4]


@pytest.mark.parametrize("s", [0.0, 0.05])
def test_compared_count_is_the_one_tau_count_whatever_the_spread(s):
    c = agreement.compared_counts(HAND_LIST, 10.0, s)
    assert c.n_model == 4 == ym.count_events(HAND_LIST, 10.0)
    c = agreement.compared_counts(BAND_LIST, 10.0, s)
    assert c.n_model == 3
    # on a long list the drawn dead times move the count; the compared one stays
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.exponential(10.0, 5_000))
    c = agreement.compared_counts(t, 10.0, s)
    assert c.n_model == ym.count_events(t, 10.0)
    assert c.n_spread == ym.count_events_spread(t, 10.0, s, agreement.MODEL_SEED)
    assert (c.n_spread != c.n_model) == (s > 0)   # 2507 drawn against 2498 at 5 %


def test_compared_counts_with_no_spread_collapse_to_the_one_tau_count():
    for t in (HAND_LIST, BAND_LIST):
        c = agreement.compared_counts(t, 10.0, 0.0)
        n = ym.count_events(t, 10.0)
        assert (c.n_model, c.n_spread, c.n_band_lo, c.n_band_hi) == (n, n, n, n)


def test_compared_counts_band_brackets_the_one_tau_count():
    # sigma/mean 5 %, k = 1: tau 10.5 gives the low end, tau 9.5 the high end
    assert agreement.BAND_K == 1.0
    c = agreement.compared_counts(BAND_LIST, 10.0, 0.05)
    assert (c.n_band_lo, c.n_model, c.n_band_hi) == (2, 3, 4)
    # a longer dead time counts less: the low end is the long one
    assert ym.count_events(BAND_LIST, 10.5) == 2 and ym.count_events(BAND_LIST, 9.5) == 4
    rng = np.random.default_rng(5)
    t = np.cumsum(rng.exponential(10.0, 5_000))
    c = agreement.compared_counts(t, 10.0, 0.05)
    assert c.n_band_lo < c.n_model < c.n_band_hi
    assert c.n_band_lo == ym.count_events(t, 10.5) and c.n_band_hi == ym.count_events(t, 9.5)


@pytest.mark.parametrize("s", [-0.01, -1.0])
def test_compared_counts_negative_spread_fails(s):
    with pytest.raises(agreement.AgreementError, match=">= 0"):
        agreement.compared_counts(HAND_LIST, 10.0, s)


@pytest.mark.parametrize("args", [
    (HAND_LIST, 10.0, "2%"), (HAND_LIST, 10.0, None), (HAND_LIST, 10.0, float("nan")),
    (HAND_LIST, 10.0, [0.01, 0.02]), (HAND_LIST, float("nan"), 0.02), (HAND_LIST, "x", 0.02),
    (HAND_LIST, -10.0, 0.02), (HAND_LIST, [10.0] * 8, 0.02), (["0.0", "x"], 10.0, 0.02),
    ([0.0, float("nan")], 10.0, 0.02), ([], 10.0, 0.02), ([0.0, 30.0, 20.0], 10.0, 0.02),
])
def test_compared_counts_garbled_input_fails(args):
    with pytest.raises(agreement.AgreementError, match="model count"):
        agreement.compared_counts(*args)


def test_compared_counts_spread_too_wide_for_the_band_fails():
    # tau (1 - sigma/mean) would be no dead time
    with pytest.raises(agreement.AgreementError, match="no dead time"):
        agreement.compared_counts(HAND_LIST, 10.0, 1.0)


def test_energy_per_event_on_a_synthetic_run():
    """Idle 20 uA from VDD 1.8 V and 0.1 uA from VDDH 5 V; each event draws
    1 pC more from VDD (1.8 pJ) as a 1 ns block of 1 mA after its onset."""
    dt = 0.005
    t_ns = np.arange(0.0, 200.0, dt)
    ph = [20.0 + 15.0 * k for k in range(12)]
    lat = np.zeros_like(t_ns)
    ivdd = np.full_like(t_ns, -20e-6)
    ivddh = np.full_like(t_ns, -0.1e-6)
    for p in ph:
        on = (t_ns >= p + 0.01) & (t_ns < p + 1.01)
        lat[on] = 1.0
        ivdd[on] -= 1e-3
    p_idle = 20e-6 * 1.8 + 0.1e-6 * 5.0
    d = {"t": t_ns * 1e-9, "lat": lat, "ivdd": ivdd, "ivddh": ivddh}
    e = agreement.energy_per_event(d, ph, 1.8, 5.0, p_idle)
    assert e == pytest.approx(1.8e-12, rel=0.01)
    with pytest.raises(agreement.MissedPhotons):
        agreement.energy_per_event(d, ph + [195.0], 1.8, 5.0, p_idle)


# ---- the bench's mismatch samples -----------------------------------------------------

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /kit/continuous/models_fet.spice
.option seed=1 klu
.temp 27
"""


def test_mismatch_header_turns_the_kit_mismatch_on_with_the_seed():
    h = agreement.mismatch_header(HEADER, 4)
    assert ".param MC_MM_SWITCH=1\n" in h and "MC_MM_SWITCH=0" not in h
    assert ".option seed=4 klu\n" in h and "seed=1" not in h   # the other options kept
    # the process switch and every other line stay as they were
    assert h.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=4", "seed=1") == HEADER
    assert agreement.mismatch_header(HEADER, 5) != h


@pytest.mark.parametrize("garble,why", [
    ((".param MC_MM_SWITCH=0\n", ""), "MC_MM_SWITCH"),
    ((".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=1\n"), "MC_MM_SWITCH"),
    ((".option seed=1 klu\n", ""), "seed"),
    ((".option seed=1 klu\n", ".option seed=1\n.option seed=2\n"), "seed"),
])
def test_mismatch_header_fails_on_a_header_it_cannot_switch(garble, why):
    old, new = garble
    with pytest.raises(agreement.AgreementError, match=why):
        agreement.mismatch_header(HEADER.replace(old, new), 3)


@pytest.mark.parametrize("seed", [0, -1, 2.0, True, "3"])
def test_mismatch_header_fails_on_a_bad_seed(seed):
    with pytest.raises(agreement.AgreementError, match="seed"):
        agreement.mismatch_header(HEADER, seed)


def test_tau_spread_known_values():
    # 9, 10, 11: mean 10, sigma (n - 1) 1, sigma/mean 0.1 (with n, 0.0816)
    mean, rel = agreement.tau_spread([9.0, 10.0, 11.0])
    assert mean == pytest.approx(10.0) and rel == pytest.approx(0.1, rel=1e-12)
    mean, rel = agreement.tau_spread([11.0, 9.0, 10.0])
    assert mean == pytest.approx(10.0) and rel == pytest.approx(0.1, rel=1e-12)
    assert agreement.tau_spread([10.0, 10.0])[1] == 0.0


@pytest.mark.parametrize("bad", [[10.0], [], [10.0, -10.0], [10.0, 0.0], [10.0, float("nan")], [[10.0, 11.0]]])
def test_tau_spread_fails_on_bad_samples(bad):
    with pytest.raises(agreement.AgreementError):
        agreement.tau_spread(bad)


def test_sample_deck_ends_after_the_re_arm_and_reads_the_sample_header():
    d = agreement.sample_deck("/run/header_mm3.spice", "/run/cells.spice", 3)
    assert ".include /run/header_mm3.spice" in d
    assert f"tran 10p {agreement.SAMPLE_RUN_NS:g}n" in d
    assert agreement.PHOTON_NS + 15 <= agreement.SAMPLE_RUN_NS <= agreement.PHOTON_NS + 40


def test_read_list_checks_the_inc_against_the_txt(tmp_path, monkeypatch):
    monkeypatch.setattr(agreement, "CASES", tmp_path)
    (tmp_path / "x.txt").write_text("# x\n10.0\n25.5\n")
    (tmp_path / "x.inc").write_text(agreement.photons.render_inc("x", [10.0, 25.5]))
    assert agreement.read_list("x").tolist() == [10.0, 25.5]
    (tmp_path / "x.inc").write_text(agreement.photons.render_inc("x", [10.0, 26.5]))
    with pytest.raises(agreement.AgreementError, match="not the list"):
        agreement.read_list("x")
    (tmp_path / "x.txt").write_text("# x\n10.0\n2S.5\n")
    with pytest.raises(agreement.AgreementError, match="not a time"):
        agreement.read_list("x")
    with pytest.raises(agreement.AgreementError, match="missing"):
        agreement.read_list("nothing")


def test_committed_lists_read():
    assert len(agreement.read_list(agreement.LIST_NAME)) == 189
    assert len(agreement.read_list(agreement.RATE2_NAME)) == 193


def test_rate2_from_the_option_or_the_environment():
    assert not agreement.parse_args([], {}).rate2
    assert agreement.parse_args(["--rate2"], {}).rate2
    assert agreement.parse_args([], {agreement.RATE2_ENV: "1"}).rate2
    assert not agreement.parse_args([], {agreement.RATE2_ENV: "0"}).rate2
