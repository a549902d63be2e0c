#!/usr/bin/env python3
"""Waveform measurements of the YAMAQ channel benches.

The decks write their waveforms with ngspice's `wrdata` (one time column,
`set wr_singlescale` and `set wr_vecnames`) into their run folder; this
module reads them and prints the figures as `name = number`. It is called as

    python3 benches/measure.py function|burst|wakeup  [FILE]

where FILE defaults to $SIGNOFF_DIR/NAME.txt. Any missing column, unparsed
line or failed measurement exits non-zero and prints no figure. The burst
measurement also reads its photon list, tests/cases/burst_photons.txt (from
benches/photons.py), and counts every listed photon that starts no avalanche;
a missing or garbled list fails it the same way.

Definitions (architecture, "Macro pins" and "Operation"):
- an avalanche is a rise of the bench SPAD's latch LAT through 0.5 V;
- logic levels are read at VDD/2;
- an active window runs from a PD release (fall of PD) to the next PD rise
  or the end of the run;
- the host's count of a window is N = 3 E + r, E the OUT transitions in the
  window, r = (Q1 xor Q3) + (Q2 xor Q3) read just before the window ends
  (OUT = Q3, RES1 = Q2, RES0 = Q1);
- dead time is from an avalanche's onset to the anode's next fall through
  0.3 V (10 % of the 3 V excess bias);
- a listed photon starts an avalanche if an onset follows it within
  PHOTON_WINDOW_NS (the bench SPAD sets in a few ps once the photon pulse
  is up).
"""
import os
import pathlib
import sys

import numpy as np

import photons

EDGE_NS = 1.5        # a divider flip-flop must change within this of its EVT rise
LOCK_NS = 5.0        # an avalanche latch on for longer than this is a lock-up
EVT_LOW_MIN_NS = 0.6
EVT_HIGH_MIN_NS = 0.4
READ_GUARD_NS = 0.05  # the count is read this long before PD rises
PHOTON_WINDOW_NS = 0.3   # a listed photon's avalanche must start within this after it
PHOTON_LEAD_NS = 0.02    # an onset this much before its photon still counts: the
                         # waveform is saved at up to 0.2 ns steps and read linearly
ROOT = pathlib.Path(__file__).resolve().parent.parent
BURST_PHOTONS = ROOT / "tests" / "cases" / "burst_photons.txt"


class MeasureError(Exception):
    pass


def load(path, need):
    """Read a wrdata file with a header of names; return {name: array}.

    `need` maps the names this module uses to the header's vector names
    (e.g. {"evt": "v(xdut.evt)"}). Raises MeasureError on a missing file,
    a missing column, a garbled line or too few points."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for n, line in enumerate(f, 2):
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                raise MeasureError(f"{path}:{n}: unparsed line") from None
            if len(vals) != len(header):
                raise MeasureError(f"{path}:{n}: {len(vals)} columns, header has {len(header)}")
            rows.append(vals)
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few points")
    a = np.array(rows)
    low = [h.lower() for h in header]
    out = {"t": a[:, 0]}
    for key, name in need.items():
        if name.lower() not in low:
            raise MeasureError(f"{path}: no column {name}")
        out[key] = a[:, low.index(name.lower())]
    if np.any(np.diff(out["t"]) < 0):
        raise MeasureError(f"{path}: time does not rise")
    return out


def crossings(t, x, level):
    """Times (linearly interpolated) at which x crosses level upward and downward."""
    above = x > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for i in idx:
        x0, x1 = x[i], x[i + 1]
        tc = t[i] + (level - x0) * (t[i + 1] - t[i]) / (x1 - x0) if x1 != x0 else t[i + 1]
        (rises if above[i + 1] else falls).append(tc)
    return np.array(rises), np.array(falls)


def level_at(t, x, when, threshold):
    """Logic level (0/1) of x at time `when`."""
    return int(np.interp(when, t, x) > threshold)


def windows(t, pd, threshold):
    """Active windows [(release, end)] from PD's falls to its next rise or the run's end."""
    rises, falls = crossings(t, pd, threshold)
    out = []
    if pd[0] <= threshold:
        raise MeasureError("the run must start in power-down (PD = 1) so that its latches start defined")
    for f in falls:
        nxt = rises[rises > f]
        out.append((f, nxt[0] if len(nxt) else t[-1]))
    if not out:
        raise MeasureError("PD is never released")
    return out


def match_events(onsets, evt_rises):
    """Pair avalanches with EVT rises by order; return (missed, extra).

    Each avalanche owns the interval from its onset to the next onset: it must
    see exactly one EVT rise there (an avalanche during reset gets its rise
    only after the interlock re-arms, still before the next onset). An
    interval with none is a missed edge; each rise beyond the first, and each
    rise before the first onset, is extra."""
    onsets = np.asarray(onsets, float)
    evt_rises = np.asarray(evt_rises, float)
    missed = extra = 0
    if len(onsets) == 0:
        return 0, len(evt_rises)
    extra += int(np.sum(evt_rises < onsets[0]))
    for k, o in enumerate(onsets):
        nxt = onsets[k + 1] if k + 1 < len(onsets) else np.inf
        n = int(np.sum((evt_rises >= o) & (evt_rises < nxt)))
        if n == 0:
            missed += 1
        else:
            extra += n - 1
    return missed, extra


def count_rebuilt(out_transitions, q1, q2, q3):
    """N = 3 E + r with r = (Q1 xor Q3) + (Q2 xor Q3)."""
    return 3 * out_transitions + (q1 ^ q3) + (q2 ^ q3)


def pulse_widths(rises, falls, start, end):
    """Low widths (fall to next rise) and high widths (rise to next fall) inside (start, end)."""
    lows, highs = [], []
    for f in falls[(falls > start) & (falls < end)]:
        r = rises[rises > f]
        if len(r) and r[0] < end:
            lows.append(r[0] - f)
    for r in rises[(rises > start) & (rises < end)]:
        f = falls[falls > r]
        if len(f) and f[0] < end:
            highs.append(f[0] - r)
    return np.array(lows), np.array(highs)


def read_photons(path):
    """Arrival times (ns) of a photon list NAME.txt; MeasureError if it is
    missing, garbled, empty or not rising."""
    try:
        return np.array(photons.read_list(path), float)
    except (OSError, ValueError) as e:
        raise MeasureError(f"photon list: {e}") from None


def missed_photons(onsets_ns, photons_ns, window_ns=PHOTON_WINDOW_NS, lead_ns=PHOTON_LEAD_NS):
    """Listed photons that start no avalanche: no onset from lead_ns before
    the photon to window_ns after it."""
    onsets = np.sort(np.asarray(onsets_ns, float))
    n = 0
    for p in np.asarray(photons_ns, float):
        lo = np.searchsorted(onsets, p - lead_ns, side="left")
        hi = np.searchsorted(onsets, p + window_ns, side="right")
        if hi <= lo:
            n += 1
    return n


INFO_KEYS = ("photons", "avalanches")   # census entries that are not errors


def channel_errors(d, vdd, photons_ns=None):
    """Error census of a channel run. `d` holds t (s) and lat, evt, q1, q2,
    q3, pd, sense, anode; returns a dict of counts (errors = their sum).
    With photons_ns (the listed arrivals, ns) every listed photon that starts
    no avalanche is an error too (missed_photons); without it, as in the
    function bench, where photons in dead time are part of the test, none is
    counted."""
    t = d["t"] * 1e9
    th = vdd / 2
    wins = windows(t, d["pd"], th)
    onsets, lat_falls = crossings(t, d["lat"], 0.5)
    evt_r, evt_f = crossings(t, d["evt"], th)
    bits = [crossings(t, d[q], th) for q in ("q1", "q2", "q3")]
    bit_edges = [np.sort(np.concatenate(b)) for b in bits]
    c = dict(avalanches=0, missed=0, extra=0, edge=0, count=0, lockup=0,
             overstress=0, evt_short=0)
    for a, b in wins:
        av = onsets[(onsets > a) & (onsets < b)]
        er = evt_r[(evt_r > a) & (evt_r < b)]
        c["avalanches"] += len(av)
        m, x = match_events(av, er)
        c["missed"] += m
        c["extra"] += x
        # the divider leaves reset at the first EVT fall after release
        fa = evt_f[evt_f > a]
        t_en = fa[0] if len(fa) else b
        if len(er) and er[0] < t_en:
            c["extra"] += int(np.sum(er < t_en))
        used = [np.zeros(len(e), bool) for e in bit_edges]
        for k, r in enumerate(er):
            if r < t_en:
                continue
            stop = min(r + EDGE_NS, er[k + 1] if k + 1 < len(er) else b)
            n = 0
            for e, u in zip(bit_edges, used):
                sel = (e > r) & (e <= stop)
                n += int(np.sum(sel))
                u |= sel
            if n != 1:
                c["edge"] += 1       # missed (0) or double (2+) divider edge
        for e, u in zip(bit_edges, used):
            c["edge"] += int(np.sum((e > a) & (e < b) & ~u))   # edge with no EVT rise
        # count rebuilt by the host just before the window ends
        tr = b - READ_GUARD_NS
        q = [level_at(t, d[k], tr, th) for k in ("q1", "q2", "q3")]
        e_out = int(np.sum((bit_edges[2] > a) & (bit_edges[2] < tr)))
        if count_rebuilt(e_out, *q) != len(av):
            c["count"] += 1
        lows, highs = pulse_widths(evt_r, evt_f, t_en, b)
        c["evt_short"] += int(np.sum(lows < EVT_LOW_MIN_NS)) + int(np.sum(highs < EVT_HIGH_MIN_NS))
    # lock-up: a latch that stays on, or a run that ends not re-armed
    for o in onsets:
        f = lat_falls[lat_falls > o]
        end = f[0] if len(f) else t[-1]
        if end - o > LOCK_NS:
            c["lockup"] += 1
    if d["pd"][-1] < th and (d["anode"][-1] > 0.3 or d["lat"][-1] > 0.5 or d["evt"][-1] > th):
        c["lockup"] += 1
    r, _ = crossings(t, d["sense"], vdd + 0.1)
    c["overstress"] += len(r) + int(d["sense"][0] > vdd + 0.1)
    if photons_ns is not None:
        c["photons"] = len(photons_ns)
        c["missed_photons"] = missed_photons(onsets, photons_ns)
    c["errors"] = sum(v for k, v in c.items() if k not in INFO_KEYS)
    return c


def dead_times(d, start_ns=0.0, quenched_v=1.5):
    """[(onset_ns, dead_time_ns)] of every avalanche after start_ns that re-arms.

    The dead time ends at the anode's first fall through 0.3 V after it has
    been quenched (risen above quenched_v) following the onset, or at the
    next avalanche's onset if that comes first: the bench SPAD can only
    avalanche with the anode at or below 0.3 V, so an onset proves the
    re-arm even where the saved waveform does not resolve the crossing."""
    t = d["t"] * 1e9
    onsets, _ = crossings(t, d["lat"], 0.5)
    q_r, _ = crossings(t, d["anode"], quenched_v)
    _, an_f = crossings(t, d["anode"], 0.3)
    out = []
    for k, o in enumerate(onsets):
        if o <= start_ns:
            continue
        nxt = onsets[k + 1] if k + 1 < len(onsets) else np.inf
        q = q_r[q_r > o]
        f = an_f[an_f > q[0]] if len(q) else np.array([])
        end = min(f[0] if len(f) else np.inf, nxt)
        if np.isfinite(end):
            out.append((o, end - o))
    return out


def wakeup_time(dts, release_ns, tol=0.10, settled_n=3):
    """Time from PD release to the onset of the first event from which every
    dead time lies within tol of the settled value (the median of the last
    settled_n events)."""
    if len(dts) < settled_n + 2:
        raise MeasureError(f"only {len(dts)} events after release, too few to judge settling")
    vals = np.array([x for _, x in dts])
    settled = float(np.median(vals[-settled_n:]))
    ok = np.abs(vals - settled) <= tol * settled
    first = len(ok)
    for k in range(len(ok) - 1, -1, -1):
        if not ok[k]:
            break
        first = k
    if first >= len(ok) - settled_n:
        raise MeasureError("the dead time has not settled by the end of the run")
    return dts[first][0] - release_ns, settled


CHANNEL_COLUMNS = {"lat": "v(lat)", "evt": "v(xdut.evt)", "q1": "v(res0)", "q2": "v(res1)",
                   "q3": "v(out)", "pd": "v(pd)", "sense": "v(xdut.xfe.sense)", "anode": "v(anode)"}


def _vdd():
    v = os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(v)


def main(argv):
    if len(argv) < 2 or argv[1] not in ("function", "burst", "wakeup"):
        print("usage: measure.py function|burst|wakeup [FILE]", file=sys.stderr)
        return 2
    what = argv[1]
    path = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), what + ".txt")
    try:
        vdd = _vdd()
        if what in ("function", "burst"):
            listed = read_photons(BURST_PHOTONS) if what == "burst" else None
            c = channel_errors(load(path, CHANNEL_COLUMNS), vdd, listed)
            print(f"{what}: " + ", ".join(f"{k} {v}" for k, v in c.items()))
            print(f"errors = {c['errors']}")
        else:
            d = load(path, {"lat": "v(lat)", "anode": "v(anode)", "pd": "v(pd)"})
            t = d["t"] * 1e9
            wins = windows(t, d["pd"], vdd / 2)
            release = wins[0][0]
            dts = dead_times(d, release)
            tw, settled = wakeup_time(dts, release)
            print("wakeup: dead times " + " ".join(f"{x:.2f}" for _, x in dts))
            print(f"wakeup: settled dead time {settled:.3f} ns")
            print(f"t_ns = {tw:.3f}")
    except MeasureError as e:
        print(f"measure {what}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
