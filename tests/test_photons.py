"""Tests of the photon-list generator (benches/photons.py)."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import photons as p  # noqa: E402


def test_burst_list_known_answer():
    t = p.burst_list()
    assert len(t) == 200
    assert t[0] == 250.0 and t[1] - t[0] == 5.0 and t[-1] == 250.0 + 5.0 * 199


def test_poisson_rate_and_seed():
    a = p.poisson_list()
    b = p.poisson_list()
    assert a == b                          # fixed seed
    rate = len(a) / 2000.0 * 1e3           # Mcps over 2 us
    assert 80.0 < rate < 120.0             # 100 Mcps, not 50 or 200
    assert a != p.poisson_list(seed=1)


def test_poisson_rate2_list():
    a = p.poisson_rate2_list()
    assert a == p.poisson_rate2_list()      # fixed seed
    rate = len(a) / 1000.0 * 1e3            # Mcps over 1 us
    assert 160.0 < rate < 240.0             # 200 Mcps, not 100 or 400
    assert a[0] > 30.0 and a[-1] < 1030.0
    assert a != p.poisson_list(rate_mcps=200.0, duration_ns=1000.0)   # its own seed


def test_pwl_pulse_shape():
    pts = p.pwl_points([10.0])
    assert pts[1] == (10.0, 0.0)
    assert pts[2] == (pytest.approx(10.02), 1.0)
    assert pts[-1][1] == 0.0


def test_pwl_drops_overlapping_arrival():
    pts = p.pwl_points([10.0, 10.05, 20.0])
    starts = [t for t, v in pts[1:] if v == 0.0][::2]
    assert starts == [10.0, 20.0]


def test_pwl_rejects_empty_and_nonpositive():
    with pytest.raises(ValueError):
        p.pwl_points([])
    with pytest.raises(ValueError):
        p.pwl_points([0.0, 5.0])


def test_read_list_rejects_garbled(tmp_path):
    f = tmp_path / "l.txt"
    f.write_text("# x\n1.0\nabc\n")
    with pytest.raises(ValueError):
        p.read_list(f)
    f.write_text("2.0\n1.0\n")
    with pytest.raises(ValueError):
        p.read_list(f)
    with pytest.raises(FileNotFoundError):
        p.read_list(tmp_path / "missing.txt")


def test_committed_lists_match_generator():
    assert p.main(["--check"]) == 0
