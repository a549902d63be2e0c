"""Known-answer tests of the channel model (model/yamaq_model.py) and of the
agreement bench's parsing and figures (model/agreement.py). No simulation."""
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
    with pytest.raises(agreement.AgreementError):
        agreement.energy_per_event(d, ph + [195.0], 1.8, 5.0, p_idle)
