"""Known-answer tests of the channel measurements (benches/measure.py)."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402

VDD = 1.8
DT = 0.01  # ns


def square(t, edges, start=0.0):
    """0/VDD waveform toggling at the given times (ns), starting at `start` level."""
    x = np.full_like(t, start)
    lvl = start
    for e in edges:
        lvl = VDD - lvl
        x[t >= e] = lvl
    return x


def ideal_channel(onsets, pd_edges=(5.0,), evt_delay=0.4, evt_width=1.3, bit_delay=0.5,
                  t_end=None, skip_bit=None, double_bit=None, extra_evt=None):
    """A channel run as the design should behave: PD high from 0, EVT high in PD,
    the arming EVT fall 3 ns after each release, one EVT pulse and one ring
    flip-flop change per avalanche."""
    t_end = t_end or (max(onsets) + 20.0 if onsets else 50.0)
    t = np.arange(0.0, t_end, DT)
    pd = square(t, pd_edges, start=VDD)
    lat = np.zeros_like(t)
    anode = np.zeros_like(t)
    for o in onsets:
        lat[(t >= o) & (t < o + 0.9)] = 1.0
        anode[(t >= o) & (t < o + 2.0)] = 2.9
    evt_edges = [pd_edges[0] + 3.0]
    rises = [o + evt_delay for o in onsets] + ([extra_evt] if extra_evt else [])
    for r in sorted(rises):
        evt_edges += [r, r + evt_width]
    evt = square(t, evt_edges, start=VDD)
    state = [0, 0, 0]
    bit_edges = [[], [], []]
    seq = [0, 1, 2, 0, 1, 2]
    for k, r in enumerate(sorted(rises)):
        b = seq[k % 6]
        if k == skip_bit:
            continue
        bit_edges[b].append(r + bit_delay)
        state[b] ^= 1
        if k == double_bit:
            nb = (b + 1) % 3
            bit_edges[nb].append(r + bit_delay + 0.1)
    q = [square(t, e) for e in bit_edges]
    return {"t": t * 1e-9, "lat": lat, "evt": evt, "q1": q[0], "q2": q[1], "q3": q[2],
            "pd": pd, "sense": np.where(anode > 0, 1.7, 0.0), "anode": anode}


def test_crossings_interpolates_and_orders():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 2.0, 2.0, 0.0])
    r, f = m.crossings(t, x, 1.0)
    assert r == pytest.approx([0.5])
    assert f == pytest.approx([2.5])


def test_count_rebuilt_worked_values():
    # architecture: 200 events give E = 66, r = 2; 7 give E = 2, r = 1
    # state after 200 events: 200 mod 6 = 2 -> Q1 Q2 Q3 = 1 1 0
    assert m.count_rebuilt(66, 1, 1, 0) == 200
    # 7 events: 7 mod 6 = 1 -> 1 0 0
    assert m.count_rebuilt(2, 1, 0, 0) == 7
    # a factor of 2 in E would not pass
    assert m.count_rebuilt(33, 1, 1, 0) != 200


def test_clean_run_has_no_error():
    c = m.channel_errors(ideal_channel([20.0 + 5 * k for k in range(7)]), VDD)
    assert c["avalanches"] == 7
    assert c["errors"] == 0


def test_missed_divider_edge_and_count():
    c = m.channel_errors(ideal_channel([20.0 + 5 * k for k in range(7)], skip_bit=3), VDD)
    assert c["edge"] == 1
    assert c["count"] == 1


def test_double_divider_edge():
    c = m.channel_errors(ideal_channel([20.0 + 5 * k for k in range(4)], double_bit=1), VDD)
    assert c["edge"] >= 1


def test_extra_evt_without_avalanche():
    c = m.channel_errors(ideal_channel([20.0, 30.0], extra_evt=40.0), VDD)
    assert c["extra"] == 1
    assert c["errors"] >= 1


def test_short_evt_low_pulse():
    # two avalanches whose EVT pulses leave 0.3 ns low between them
    d = ideal_channel([20.0, 21.6], evt_width=1.3)
    c = m.channel_errors(d, VDD)
    assert c["evt_short"] == 1


def test_sense_overstress_counts():
    d = ideal_channel([20.0])
    d["sense"] = d["sense"].copy()
    d["sense"][(d["t"] > 21e-9) & (d["t"] < 22e-9)] = VDD + 0.2
    assert m.channel_errors(d, VDD)["overstress"] == 1


def test_lockup_latch_held():
    d = ideal_channel([20.0])
    d["lat"] = d["lat"].copy()
    d["lat"][d["t"] > 20e-9] = 1.0
    assert m.channel_errors(d, VDD)["lockup"] >= 1


def test_count_is_read_before_pd_rises():
    # 3 events, then PD rises: the ring's reset must not turn N = 3 into 6
    d = ideal_channel([20.0, 25.0, 30.0], pd_edges=(5.0, 40.0), t_end=60.0)
    t = d["t"] * 1e9
    for k in ("q1", "q2", "q3"):
        d[k] = np.where(t > 40.3, 0.0, d[k])   # PD resets the divider
    d["evt"] = np.where(t > 40.0, VDD, d["evt"])
    assert m.channel_errors(d, VDD)["count"] == 0


def test_run_must_start_in_power_down():
    d = ideal_channel([20.0])
    d["pd"] = np.zeros_like(d["pd"])
    with pytest.raises(m.MeasureError):
        m.channel_errors(d, VDD)


def test_match_events_orders():
    assert m.match_events([1.0, 5.0], [1.4, 5.4]) == (0, 0)
    assert m.match_events([1.0, 5.0], [1.4]) == (1, 0)
    assert m.match_events([1.0], [1.4, 5.4]) == (0, 1)
    # an EVT rise before its avalanche is extra, not matched
    assert m.match_events([5.0], [4.0]) == (1, 1)
    # a late rise still belongs to its avalanche; two in one interval are one extra
    assert m.match_events([1.0, 30.0], [12.0, 31.0]) == (0, 0)
    assert m.match_events([1.0, 30.0], [1.4, 2.9, 31.0]) == (0, 1)


def test_wakeup_time_known_answer():
    dts = [(30.0, 30.0), (60.0, 25.0), (90.0, 21.5), (120.0, 20.2), (150.0, 20.0), (180.0, 20.1), (210.0, 19.9)]
    tw, settled = m.wakeup_time(dts, release_ns=20.0)
    assert settled == pytest.approx(20.0)
    assert tw == pytest.approx(90.0 - 20.0)   # 21.5 is within 10 %, 25 is not
    # the same values in reversed order never settle: that must fail, not pass
    with pytest.raises(m.MeasureError):
        m.wakeup_time(list(zip([d[0] for d in dts], [d[1] for d in reversed(dts)])), 20.0)


def test_wakeup_needs_settling():
    with pytest.raises(m.MeasureError):
        m.wakeup_time([(10.0, 30.0), (20.0, 28.0), (30.0, 26.0), (40.0, 24.0), (50.0, 22.0), (60.0, 20.0)], 0.0)


def test_load_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        m.load(str(tmp_path / "none.txt"), {"lat": "v(lat)"})
    p = tmp_path / "w.txt"
    p.write_text(" time v(lat)\n 0 0\n 1e-9 1\n 2e-9 x\n")
    with pytest.raises(m.MeasureError):
        m.load(str(p), {"lat": "v(lat)"})
    p.write_text(" time v(lat)\n 0 0\n 1e-9 1\n 2e-9 0\n")
    with pytest.raises(m.MeasureError):
        m.load(str(p), {"evt": "v(xdut.evt)"})
    assert m.load(str(p), {"lat": "v(lat)"})["lat"][1] == 1.0


def test_main_fails_without_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["measure.py", "function"]) == 1
    assert "errors =" not in capsys.readouterr().out


def test_dead_times_ends_at_next_onset_or_requenched_fall():
    t = np.arange(0.0, 100.0, 0.01)
    lat = np.zeros_like(t)
    anode = np.zeros_like(t)
    # event 1 at 10 ns: quenched to 2.9 V, reset at 30 ns
    lat[(t >= 10) & (t < 11)] = 1
    anode[(t >= 10.2) & (t < 30)] = 2.9
    # event 2 at 40 ns, reset at 60 ns, but event 3 starts at 60 ns before
    # the waveform shows the anode under 0.3 V (it stops at 0.35 V)
    lat[(t >= 40) & (t < 41)] = 1
    anode[(t >= 40.2) & (t < 60)] = 2.9
    anode[(t >= 60) & (t < 60.15)] = 0.35
    lat[(t >= 60.05) & (t < 61)] = 1
    anode[(t >= 60.15) & (t < 80)] = 2.9
    d = {"t": t * 1e-9, "lat": lat, "anode": anode}
    dts = m.dead_times(d)
    assert [o for o, _ in dts] == pytest.approx([10.0, 40.0, 60.05], abs=0.02)
    assert dts[0][1] == pytest.approx(20.0, abs=0.02)
    assert dts[1][1] == pytest.approx(20.05, abs=0.02)   # ended by the next onset
    assert dts[2][1] == pytest.approx(19.95, abs=0.03)


# ---- photon census of the burst bench (missed_photons) ----------------------

BURST = [20.0 + 5 * k for k in range(7)]
SET_NS = 0.03   # the bench SPAD's latch crosses 0.5 this long after its photon


def test_photon_census_all_present():
    d = ideal_channel([p + SET_NS for p in BURST])
    c = m.channel_errors(d, VDD, BURST)
    assert c["photons"] == 7 and c["avalanches"] == 7
    assert c["missed_photons"] == 0
    assert c["errors"] == 0


def test_photon_census_one_listed_photon_without_onset():
    # the channel behaves for the avalanches it sees, but the fourth listed
    # photon starts none: exactly one error, and only from the census
    seen = [p + SET_NS for k, p in enumerate(BURST) if k != 3]
    c = m.channel_errors(ideal_channel(seen), VDD, BURST)
    assert c["avalanches"] == 6
    assert c["missed_photons"] == 1
    assert c["errors"] == 1
    # without the list (the function bench) the same run shows no error
    c = m.channel_errors(ideal_channel(seen), VDD)
    assert "missed_photons" not in c
    assert c["errors"] == 0


def test_photon_census_late_onset_is_missed():
    assert m.missed_photons([10.0 + SET_NS, 20.0 + m.PHOTON_WINDOW_NS + 0.05], [10.0, 20.0]) == 1
    assert m.missed_photons([10.0 - m.PHOTON_LEAD_NS / 2, 20.1], [10.0, 20.0]) == 0
    # one onset cannot stand for two photons far apart, nor a photon past the run
    assert m.missed_photons([10.03], [10.0, 15.0, 99.0]) == 2


def test_photon_list_garbled_or_missing_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_photons(tmp_path / "missing.txt")
    p = tmp_path / "l.txt"
    for text in ("# list\n250.0\nabc\n", "260.0\n250.0\n", "# only a comment\n"):
        p.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_photons(p)
    p.write_text("# list\n250.0\n255.0\n")
    assert list(m.read_photons(p)) == [250.0, 255.0]


def _write_wrdata(path, d):
    names = ["time"] + list(m.CHANNEL_COLUMNS.values())
    cols = [d["t"]] + [d[k] for k in m.CHANNEL_COLUMNS]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{v:.6e}" for v in row) + "\n")


def test_main_burst_counts_photons_and_fails_on_bad_list(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    wave = tmp_path / "burst.txt"
    seen = [p + SET_NS for k, p in enumerate(BURST) if k != 3]
    _write_wrdata(wave, ideal_channel(seen))
    lst = tmp_path / "burst_photons.txt"
    lst.write_text("".join(f"{p:.3f}\n" for p in BURST))
    monkeypatch.setattr(m, "BURST_PHOTONS", lst)
    assert m.main(["measure.py", "burst", str(wave)]) == 0
    out = capsys.readouterr().out
    assert "missed_photons 1" in out and "errors = 1" in out
    # the function measurement reads no list and counts no photon
    assert m.main(["measure.py", "function", str(wave)]) == 0
    out = capsys.readouterr().out
    assert "missed_photons" not in out and "errors = 0" in out
    # a garbled or missing list prints no figure
    lst.write_text("250.0\nnot a time\n")
    assert m.main(["measure.py", "burst", str(wave)]) == 1
    assert "errors =" not in capsys.readouterr().out
    monkeypatch.setattr(m, "BURST_PHOTONS", tmp_path / "none.txt")
    assert m.main(["measure.py", "burst", str(wave)]) == 1
    assert "errors =" not in capsys.readouterr().out


def test_burst_list_is_the_committed_one():
    listed = m.read_photons(m.BURST_PHOTONS)
    assert len(listed) == 200 and listed[0] == 250.0
