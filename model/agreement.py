#!/usr/bin/env python3
"""Agreement bench `model`: the Python model of the channel (model/yamaq_model.py)
against the transistor channel on one Poisson arrival list.

signoff runs it as a command bench, once for each corner, from the project's
root, with SIGNOFF_DIR (its run folder), SIGNOFF_HEADER (models, corner,
temperature, .param vdd, vddh), SIGNOFF_NETLIST (the channel's blocks as the
corner's run simulates them: yamaq_fe extracted, the others schematic, and
the kit cells), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_VDDH set. It writes
three plain ngspice decks into SIGNOFF_DIR and runs them one after the other,
each `ngspice -b` on one thread, with the benches' own drive
(benches/spad.inc, drive.inc, vref.inc) around the macro cells/yamaq.spice:

  deadtime  PD released at 5 ns, VREF10 from 15 ns (benches/vref.inc, the
            10 ns setting at tt), one isolated photon at 240 ns, after the
            bias has settled: tau = the latch's onset to the anode's return
            below 0.3 V, as benches/spread.sp measures it; the idle supply
            power from VDD and VDDH is averaged over 140-235 ns of the same
            run, before the photon.
  busy      the same drive with BUSY_PHOTONS periodic photons, BUSY_START_NS
            on, spaced 1.5 tau + 5 ns (rounded up to the ns) so that each
            one is counted and none lands at a re-arm: the energy per event
            is the supply energy from VDD and VDDH over whole cycles, onset
            of the second event to onset of the last, less the idle power
            over that time, per cycle.
  poisson   the whole channel at VREF10 on the committed 100 Mcps Poisson
            list tests/cases/poisson_100mcps.inc (benches/photons.py), PD
            released at 5 ns; the channel's count is rebuilt from OUT and
            RES as benches/measure.py does (its functions, imported).

The model then runs the same list (tests/cases/poisson_100mcps.txt, checked
equal to the .inc that the deck includes) event by event through the
simulated tau, and the bench prints

  count_error_pct = 100 |N_model - N_channel| / N_channel
  tau_ns, energy_pj, p_idle_mw, and the counts as information.

Every parameter of the model comes from these simulations. A failed run or
measure, a missing file, an ngspice error, an unparsed line or a short
waveform ends the bench with exit status 1 and no figure.
"""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402  benches/measure.py
import photons  # noqa: E402  benches/photons.py
import yamaq_model  # noqa: E402

LIST_NAME = "poisson_100mcps"
LIST_TXT = ROOT / "tests" / "cases" / (LIST_NAME + ".txt")
LIST_INC = ROOT / "tests" / "cases" / (LIST_NAME + ".inc")
MACRO = ROOT / "cells" / "yamaq.spice"
INCLUDES = [ROOT / "benches" / n for n in ("spad.inc", "drive.inc", "vref.inc")]

PHOTON_NS = 240.0          # the isolated photon of the dead-time run
IDLE_FROM_NS, IDLE_TO_NS = 140.0, 235.0
BUSY_PHOTONS = 12
BUSY_START_NS = 60.0
POISSON_TAIL_NS = 15.0     # run past the last listed photon: its EVT and divider edge
END_SLACK_NS = 0.01        # a waveform must reach the run's end within this

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice's own words for a run that went wrong, and the decks' own failure line
LOG_ERRORS = re.compile(r"^\s*(error\b.*|fatal\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*"
                        r"|.*doanalyses:.*|agreement-fail:.*)$", re.IGNORECASE | re.MULTILINE)
FIGURE_LINE = r"^\s*{name}\s*=\s*(\S+)\s*$"


class AgreementError(Exception):
    pass


# ---- ngspice logs -------------------------------------------------------------

def parse_log(text, names):
    """The values that a deck echoed as `name = number`, one line each.

    AgreementError on an ngspice error or a deck's `agreement-fail:` line, on
    a missing name, on a name printed twice, and on a value that is not a
    finite number."""
    bad = LOG_ERRORS.search(text)
    if bad:
        raise AgreementError(f"ngspice log: {bad.group(0).strip()}")
    out = {}
    for name in names:
        hits = re.findall(FIGURE_LINE.format(name=re.escape(name)), text, re.MULTILINE)
        if not hits:
            raise AgreementError(f"ngspice log: no line '{name} = ...'")
        if len(hits) > 1:
            raise AgreementError(f"ngspice log: '{name}' printed {len(hits)} times")
        try:
            v = float(hits[0])
        except ValueError:
            raise AgreementError(f"ngspice log: unparsed value of {name}: {hits[0]!r}") from None
        if not math.isfinite(v):
            raise AgreementError(f"ngspice log: {name} = {hits[0]} is not a finite number")
        out[name] = v
    return out


# ---- decks --------------------------------------------------------------------

def env(name):
    v = os.environ.get(name)
    if not v:
        raise AgreementError(f"{name} is not set (the bench runs under signoff)")
    return v


def deck_head(title, header, netlist):
    lines = [f"YAMAQ model agreement: {title}",
             f".include {header}", f".include {netlist}", f".include {MACRO}"]
    lines += [f".include {p}" for p in INCLUDES]
    return lines


def drive_lines():
    """PD released at 5 ns, arming at VREF_MAX, VREF10 from 15 ns (as spread.sp)."""
    return ["VREFS vrefs 0 pwl(0 {vref_max} 15n {vref_max} 15.1n {vref10})",
            "VPHR phr 0 0",
            "VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)",
            ".option trtol=1"]


def pwl_source(times_ns):
    pts = photons.pwl_points(times_ns)
    return "VPHL phl 0 pwl(" + " ".join(f"{t:.3f}n {v:g}" for t, v in pts) + ")"


def deadtime_deck(header, netlist):
    lines = deck_head("dead time and idle power at VREF10", header, netlist)
    lines += [pwl_source([PHOTON_NS])] + drive_lines()
    lines += [".control",
              "save v(anode) v(lat) i(vdd) i(vddh)",
              "tran 10p 740n 0 1n",
              "* a failed meas keeps the value its vector had: each starts impossible",
              "let ton = -1", "let tre = -1", "let ia = 1e30", "let ib = 1e30",
              "meas tran ton when v(lat)=0.5 rise=1",
              f"meas tran tre when v(anode)=0.3 fall=1 from={PHOTON_NS + 1:g}n",
              f"meas tran ia avg i(vdd) from={IDLE_FROM_NS:g}n to={IDLE_TO_NS:g}n",
              f"meas tran ib avg i(vddh) from={IDLE_FROM_NS:g}n to={IDLE_TO_NS:g}n",
              f"if ton > {PHOTON_NS - 1:g}n and ton < {PHOTON_NS + 1:g}n and tre > ton and ia < 1e29 and ib < 1e29",
              "  let dt = (tre - ton)*1e9",
              "  echo \"dt_ns = $&dt\"",
              "  echo \"idle_i_vdd = $&ia\"",
              "  echo \"idle_i_vddh = $&ib\"",
              "else",
              "  echo \"agreement-fail: no onset at the photon, no re-arm or no idle current (ton $&ton, tre $&tre)\"",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave_deck(title, header, netlist, photon_line, t_end_ns, max_step_ns, vectors, outfile):
    lines = deck_head(title, header, netlist)
    lines += [photon_line] + drive_lines()
    lines += [".control",
              "save " + " ".join(vectors),
              f"tran 10p {t_end_ns:g}n 0 {max_step_ns:g}n",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {outfile} " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(name, text, rundir):
    """Write NAME.sp into rundir, run `ngspice -b` there on one thread, return the log."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise AgreementError("ngspice is not on PATH")
    deck = rundir / f"{name}.sp"
    log = rundir / f"{name}.log"
    deck.write_text(text)
    envn = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    with open(log, "w") as f:
        rc = subprocess.run([exe, "-b", str(deck)], cwd=rundir, stdout=f, stderr=subprocess.STDOUT,
                            env=envn).returncode
    took = time.monotonic() - t0
    print(f"agreement: ngspice {name} ran {took:.1f} s (exit {rc})")
    out = log.read_text(errors="replace")
    if rc != 0:
        raise AgreementError(f"ngspice {name} exited {rc} (see {log})")
    return out


def load_wave(path, need, t_end_ns):
    """measure.load, and the waveform must reach the run's end."""
    try:
        d = measure.load(str(path), need)
    except measure.MeasureError as e:
        raise AgreementError(str(e)) from None
    if d["t"][-1] * 1e9 < t_end_ns - END_SLACK_NS:
        raise AgreementError(f"{path}: the waveform stops at {d['t'][-1] * 1e9:.3f} ns, before {t_end_ns:g} ns")
    return d


# ---- the figures ----------------------------------------------------------------

def energy_per_event(d, photons_ns, vdd, vddh, p_idle_w):
    """Energy per event (J) from a periodic run: supply energy over whole
    cycles (onset of the second event to onset of the last) less the idle
    power over that time, per cycle. Every photon must start one avalanche."""
    t_ns = d["t"] * 1e9
    onsets, _ = measure.crossings(t_ns, d["lat"], 0.5)
    if len(onsets) != len(photons_ns) or measure.missed_photons(onsets, photons_ns):
        raise AgreementError(f"busy run: {len(onsets)} avalanches for {len(photons_ns)} photons, "
                             "or a photon started none")
    p = -(d["ivdd"] * vdd + d["ivddh"] * vddh)
    a, b = onsets[1], onsets[-1]
    cycles = len(onsets) - 2
    inside = (t_ns > a) & (t_ns < b)
    tt = np.concatenate(([a], t_ns[inside], [b]))
    pp = np.concatenate(([np.interp(a, t_ns, p)], p[inside], [np.interp(b, t_ns, p)]))
    e_total = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt))) * 1e-9
    return (e_total - p_idle_w * (b - a) * 1e-9) / cycles


def channel_count(d, vdd):
    """The host's count of the Poisson run: N = 3 E + r over the one active
    window (PD release to the run's end), read READ_GUARD_NS before its end,
    with benches/measure.py's functions."""
    t = d["t"] * 1e9
    th = vdd / 2
    try:
        wins = measure.windows(t, d["pd"], th)
    except measure.MeasureError as e:
        raise AgreementError(str(e)) from None
    if len(wins) != 1:
        raise AgreementError(f"poisson run: {len(wins)} active windows, one expected")
    a, b = wins[0]
    tr = b - measure.READ_GUARD_NS
    q = [measure.level_at(t, d[k], tr, th) for k in ("q1", "q2", "q3")]
    r3, f3 = measure.crossings(t, d["q3"], th)
    edges = np.concatenate((r3, f3))
    e_out = int(np.sum((edges > a) & (edges < tr)))
    return measure.count_rebuilt(e_out, *q), (a, b)


def count_error_pct(n_model, n_channel):
    if n_channel <= 0:
        raise AgreementError(f"the channel counted {n_channel}: nothing to compare")
    return 100.0 * abs(n_model - n_channel) / n_channel


def read_list():
    """The Poisson list as the model reads it, and the check that the .inc the
    deck includes is the same list (benches/photons.py renders it)."""
    for p in (LIST_TXT, LIST_INC):
        if not p.is_file():
            raise AgreementError(f"{p}: missing")
    try:
        times = yamaq_model.read_arrivals(LIST_TXT)
    except ValueError as e:
        raise AgreementError(f"photon list: {e}") from None
    if LIST_INC.read_text() != photons.render_inc(LIST_NAME, [float(x) for x in times]):
        raise AgreementError(f"{LIST_INC} is not the list of {LIST_TXT} (benches/photons.py remakes both)")
    return times


def main():
    rundir = pathlib.Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    for p in (header, netlist, MACRO, *INCLUDES):
        if not pathlib.Path(p).is_file():
            raise AgreementError(f"{p}: missing")
    vdd, vddh = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDH"))
    corner = env("SIGNOFF_CORNER")
    arrivals = read_list()
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    print(f"agreement: corner {corner}, VDD {vdd:g} V, VDDH {vddh:g} V, {len(arrivals)} photons "
          f"from {LIST_TXT.relative_to(ROOT)}")

    # (a) dead time and idle power
    v = parse_log(run_deck("deadtime", deadtime_deck(header, netlist), rundir),
                  ("dt_ns", "idle_i_vdd", "idle_i_vddh"))
    tau_ns = v["dt_ns"]
    if not tau_ns > 0:
        raise AgreementError(f"dead time {tau_ns} ns")
    p_idle_w = -(v["idle_i_vdd"] * vdd + v["idle_i_vddh"] * vddh)

    # (b) energy per event from periodic photons
    period = math.ceil(1.5 * tau_ns) + 5.0
    busy = [BUSY_START_NS + period * k for k in range(BUSY_PHOTONS)]
    t_busy = busy[-1] + period
    run_deck("busy", wave_deck(f"energy per event, photons every {period:g} ns at VREF10", header, netlist,
                               pwl_source(busy), t_busy, 0.2, ["i(vdd)", "i(vddh)", "v(lat)"], "busy.txt"),
             rundir)
    d = load_wave(rundir / "busy.txt", {"ivdd": "i(vdd)", "ivddh": "i(vddh)", "lat": "v(lat)"}, t_busy)
    e_ev = energy_per_event(d, busy, vdd, vddh, p_idle_w)
    if not e_ev > 0:
        raise AgreementError(f"energy per event {e_ev * 1e12:.4g} pJ: not positive")

    # (c) the whole channel on the Poisson list
    t_end = math.ceil(float(arrivals[-1])) + POISSON_TAIL_NS
    cols = measure.CHANNEL_COLUMNS
    run_deck("poisson", wave_deck(f"the channel on {LIST_NAME} at VREF10", header, netlist,
                                  f".include {LIST_INC}", t_end, 0.2, list(cols.values()), "poisson.txt"),
             rundir)
    d = load_wave(rundir / "poisson.txt", cols, t_end)
    n_channel, (a, b) = channel_count(d, vdd)
    try:
        census = measure.channel_errors(d, vdd)
    except measure.MeasureError as e:
        raise AgreementError(str(e)) from None
    print("agreement: channel census (function-bench rules, information): "
          + ", ".join(f"{k} {x}" for k, x in census.items()))

    # the model on the same list, with the simulated tau
    n_model = yamaq_model.count_events(arrivals, tau_ns)
    err = count_error_pct(n_model, n_channel)
    span_s = (float(arrivals[-1]) - float(arrivals[0])) * 1e-9
    n_rate = len(arrivals) / span_s
    m_model = yamaq_model.detected_rate(n_rate, tau_ns * 1e-9)
    p_model = yamaq_model.power(p_idle_w, e_ev, m_model)
    print(f"agreement: list rate {n_rate / 1e6:.1f} Mcps; closed form m = n/(1 + n tau) = "
          f"{m_model / 1e6:.2f} Mcps, {m_model * span_s:.1f} counts over the list; "
          f"P = P_idle + E_ev m = {p_model * 1e3:.4f} mW")
    print(f"count_error_pct = {err:.4g}")
    print(f"tau_ns = {tau_ns:.5g}")
    print(f"energy_pj = {e_ev * 1e12:.5g}")
    print(f"p_idle_mw = {p_idle_w * 1e3:.5g}")
    print(f"n_channel = {n_channel}")
    print(f"n_model = {n_model}")
    print(f"n_avalanches = {census['avalanches']}")
    print(f"n_photons = {len(arrivals)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AgreementError as e:
        print(f"agreement: {e}; no figure printed", file=sys.stderr)
        sys.exit(1)
