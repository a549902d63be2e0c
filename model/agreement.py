#!/usr/bin/env python3
"""Agreement bench `model`: the Python model of the channel (model/yamaq_model.py)
against the transistor channel on one Poisson arrival list.

signoff runs it as a command bench, once for each corner, from the project's
root, with SIGNOFF_DIR (its run folder), SIGNOFF_HEADER (models, corner,
temperature, .param vdd, vddh), SIGNOFF_NETLIST (the channel's blocks as the
corner's run simulates them: yamaq_fe extracted, the others schematic, and
the kit cells), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_VDDH set. It writes
plain ngspice decks into SIGNOFF_DIR and runs them, each `ngspice -b` on
one thread: the Poisson list's run (the longest) beside the others, which run
one after the other (two ngspice at a time; three with --rate2), with the benches' own drive (benches/spad.inc,
drive.inc, vref.inc) around the macro cells/yamaq.spice:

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
            over that time, per cycle. A channel that lets a photon of this
            run start no avalanche (its counting dead time outlasts the
            period) gives no energy_pj, and the bench says so and goes on:
            the count comparison does not use it.
  mm1..mm5  the dead-time run again, cut short (the photon at 240 ns, the
            run ends 30 ns later, past the re-arm), once for each of five
            fixed-seed mismatch samples (seeds 1 to 5, as signoff numbers
            its samples: the spread bench's first five at tt): the kit's
            mismatch switched on in a copy of the corner's header (see
            mismatch_header). About 6 s each at tt, 33 s in all.
  poisson   the whole channel at VREF10 on the committed 100 Mcps Poisson
            list tests/cases/poisson_100mcps.inc (benches/photons.py), PD
            released at 5 ns; the channel's count is rebuilt from OUT and
            RES as benches/measure.py does (its functions, imported).
  rate2     with --rate2 only (or YAMAQ_MODEL_RATE2=1 in the environment:
            make model-rate2, once, outside CI): the same on the 200 Mcps
            list tests/cases/poisson_200mcps.inc, where lambda tau is about
            2. Its channel run takes about 2 minutes at tt (128 s), which is why
            CI leaves it out.

The model then runs the same list (tests/cases/poisson_100mcps.txt, checked
equal to the .inc that the deck includes) event by event (compared_counts).
The channel that the deck simulates is one channel with no mismatch, so the
count it is compared with is the model's at that channel's one dead time, the
simulated tau (yamaq_model.count_events). The samples' spread sigma/mean
does not enter the comparison: it widens the band of the count over a
population of channels, the one-tau count at tau (1 + k sigma/mean) and at
tau (1 - k sigma/mean), k = BAND_K, and it sets a count with each counted
event's dead time drawn (fixed seed) from the law of tau over a population,
normal about the simulated tau (yamaq_model.count_events_spread); both are
information. The bench prints

  count_error_pct = 100 |N_model - N_channel| / N_channel, N_model the
                  count at the one simulated tau (n_model, n_model_one_tau)
  tau_sigma_pct = 100 sigma/mean of the five samples' dead times
  tau_ns, energy_pj, p_idle_mw, the channel's count, and as information
  n_model_spread (the drawn dead times), n_band_lo and n_band_hi (the
  population's band) and, on the log only, the population's detected rate
  (mean and sigma at the list's rate) and the counts they give over the
  list's span; with --rate2 also count_error_rate2_pct and its counts.

Every parameter of the model comes from these simulations. A failed run or
measure (the busy run's missed photon aside, see above), a missing file, an
ngspice error, an unparsed line or a short waveform ends the bench with exit
status 1 and no figure.
"""
import argparse
import collections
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

CASES = ROOT / "tests" / "cases"
LIST_NAME = "poisson_100mcps"
RATE2_NAME = "poisson_200mcps"   # lambda tau about 2 (--rate2)
RATE2_ENV = "YAMAQ_MODEL_RATE2"  # =1: --rate2 under signoff (make model-rate2)
MACRO = ROOT / "cells" / "yamaq.spice"
INCLUDES = [ROOT / "benches" / n for n in ("spad.inc", "drive.inc", "vref.inc")]

PHOTON_NS = 240.0          # the isolated photon of the dead-time run
IDLE_FROM_NS, IDLE_TO_NS = 140.0, 235.0
BUSY_PHOTONS = 12
BUSY_START_NS = 60.0
POISSON_TAIL_NS = 15.0     # run past the last listed photon: its EVT and divider edge
SAMPLE_SEEDS = (1, 2, 3, 4, 5)   # mismatch samples of the dead time (signoff's sample k has seed k)
SAMPLE_RUN_NS = PHOTON_NS + 30.0  # past the re-arm (tau about 10 ns, at most 15 at any corner)
MODEL_SEED = 20261224      # the model's per-event dead-time draws (information)
BAND_K = 1.0               # the population band: the one-tau count at tau (1 -+ k sigma/mean)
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


class MissedPhotons(AgreementError):
    """A photon of the busy run started no avalanche: the channel's doing."""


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
    """PD released at 5 ns, arming at VREF_MAX, VREF10 from 15 ns (as spread.sp);
    trtol 1, as every deck of the project (at ngspice's default, 7, the bench
    SPAD's latch chattered at a quench, docs/failures.md 69)."""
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


# The kit's models carry their mismatch as AGAUSS(0,1,1) terms multiplied by
# MC_MM_SWITCH (and mismatch_factor) in every device model of
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_*.spice; the kit's
# .lib section tt_mm is tt with MC_MM_SWITCH=1. signoff's header sets
# `.param MC_MM_SWITCH=0` ahead of those model includes and fixes the random
# draws with `.option seed=N`. A sample's header is the corner's header with
# MC_MM_SWITCH set to 1 and the seed set to the sample's: every device of the
# channel (the extracted front end, the blocks and the kit cells) then takes
# its own draw, repeatably.
MM_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)
# the seed line may carry the configuration's other options after it
# (`.option seed=1 klu`, from [spice] options); they are kept
SEED_OPTION = re.compile(r"^\.option\s+seed\s*=\s*\d+(?=\s|$)", re.IGNORECASE | re.MULTILINE)


def mismatch_header(text, seed):
    """The corner's header text with the kit's mismatch on and a fixed seed.
    AgreementError unless the header has one `.param MC_MM_SWITCH=0` line and
    one `.option seed=N` line (a header that turns no mismatch on would give a
    spread of zero, not an error)."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise AgreementError(f"a mismatch seed is an integer >= 1, got {seed!r}")
    for pat, what in ((MM_SWITCH, ".param MC_MM_SWITCH=0"), (SEED_OPTION, ".option seed=N")):
        k = len(pat.findall(text))
        if k != 1:
            raise AgreementError(f"the corner's header has {k} '{what}' lines, one expected")
    text = MM_SWITCH.sub(".param MC_MM_SWITCH=1", text)
    return SEED_OPTION.sub(f".option seed={seed}", text)


def sample_deck(header, netlist, seed):
    """The dead-time run of deadtime_deck for one mismatch sample, ended
    SAMPLE_RUN_NS, shortly after the re-arm; dt_ns only."""
    lines = deck_head(f"dead time at VREF10, mismatch sample with seed {seed}", header, netlist)
    lines += [pwl_source([PHOTON_NS])] + drive_lines()
    lines += [".control",
              "save v(anode) v(lat)",
              f"tran 10p {SAMPLE_RUN_NS:g}n 0 1n",
              "let ton = -1", "let tre = -1",
              "meas tran ton when v(lat)=0.5 rise=1",
              f"meas tran tre when v(anode)=0.3 fall=1 from={PHOTON_NS + 1:g}n",
              f"if ton > {PHOTON_NS - 1:g}n and ton < {PHOTON_NS + 1:g}n and tre > ton",
              "  let dt = (tre - ton)*1e9",
              "  echo \"dt_ns = $&dt\"",
              "else",
              "  echo \"agreement-fail: no onset at the photon or no re-arm (ton $&ton, tre $&tre)\"",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tau_spread(taus):
    """Mean and sigma/mean of the samples' dead times (sigma with n - 1).
    AgreementError for fewer than two samples or a dead time that is not a
    positive finite number."""
    a = np.asarray(taus, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise AgreementError(f"a spread needs at least two samples, got {taus!r}")
    if not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise AgreementError(f"a sample's dead time is not a positive number: {taus!r}")
    mean = float(a.mean())
    return mean, float(a.std(ddof=1)) / mean


def start_deck(name, text, rundir):
    """Write NAME.sp into rundir and start `ngspice -b` there on one thread;
    finish_deck waits for it."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise AgreementError("ngspice is not on PATH")
    deck = rundir / f"{name}.sp"
    log = rundir / f"{name}.log"
    deck.write_text(text)
    envn = dict(os.environ, OMP_NUM_THREADS="1")
    f = open(log, "w")
    proc = subprocess.Popen([exe, "-b", str(deck)], cwd=rundir, stdout=f, stderr=subprocess.STDOUT, env=envn)
    return {"name": name, "proc": proc, "file": f, "log": log, "t0": time.monotonic()}


def finish_deck(run):
    """Wait for a started deck; its log, or AgreementError on a non-zero exit."""
    rc = run["proc"].wait()
    run["file"].close()
    took = time.monotonic() - run["t0"]
    print(f"agreement: ngspice {run['name']} ran {took:.1f} s (exit {rc})")
    out = run["log"].read_text(errors="replace")
    if rc != 0:
        raise AgreementError(f"ngspice {run['name']} exited {rc} (see {run['log']})")
    return out


def stop_deck(run):
    """Kill a started deck that is no longer wanted (the bench failed elsewhere)."""
    if run["proc"].poll() is None:
        run["proc"].kill()
        run["proc"].wait()
    run["file"].close()


def run_deck(name, text, rundir):
    """Write NAME.sp into rundir, run `ngspice -b` there on one thread, return the log."""
    return finish_deck(start_deck(name, text, rundir))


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
    power over that time, per cycle. Every photon must start one avalanche,
    or MissedPhotons."""
    t_ns = d["t"] * 1e9
    onsets, _ = measure.crossings(t_ns, d["lat"], 0.5)
    if len(onsets) != len(photons_ns) or measure.missed_photons(onsets, photons_ns):
        raise MissedPhotons(f"busy run: {len(onsets)} avalanches for {len(photons_ns)} photons, "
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


def read_list(name):
    """The Poisson list NAME as the model reads it (tests/cases/NAME.txt), and
    the check that the NAME.inc the deck includes is the same list
    (benches/photons.py renders it)."""
    txt, inc = CASES / (name + ".txt"), CASES / (name + ".inc")
    for p in (txt, inc):
        if not p.is_file():
            raise AgreementError(f"{p}: missing")
    try:
        times = yamaq_model.read_arrivals(txt)
    except ValueError as e:
        raise AgreementError(f"photon list: {e}") from None
    if inc.read_text() != photons.render_inc(name, [float(x) for x in times]):
        raise AgreementError(f"{inc} is not the list of {txt} (benches/photons.py remakes both)")
    return times


def start_list(name, arrivals, header, netlist, rundir, deck_name):
    """Start the channel's run on the list NAME (finish_list reads it)."""
    t_end = math.ceil(float(arrivals[-1])) + POISSON_TAIL_NS
    cols = measure.CHANNEL_COLUMNS
    run = start_deck(deck_name, wave_deck(f"the channel on {name} at VREF10", header, netlist,
                                          f".include {CASES / (name + '.inc')}", t_end, 0.2,
                                          list(cols.values()), f"{deck_name}.txt"),
                     rundir)
    run.update(list_name=name, t_end=t_end)
    return run


def finish_list(run, vdd, rundir):
    """The channel's rebuilt count and census on a started list run."""
    finish_deck(run)
    name, t_end = run["list_name"], run["t_end"]
    d = load_wave(rundir / f"{run['name']}.txt", measure.CHANNEL_COLUMNS, t_end)
    n_channel, _ = channel_count(d, vdd)
    try:
        census = measure.channel_errors(d, vdd)
    except measure.MeasureError as e:
        raise AgreementError(str(e)) from None
    print(f"agreement: channel census on {name} (function-bench rules, information): "
          + ", ".join(f"{k} {x}" for k, x in census.items()))
    return n_channel, census


ModelCounts = collections.namedtuple("ModelCounts", "n_model n_spread n_band_lo n_band_hi")


def compared_counts(arrivals, tau_ns, tau_rel_sigma, seed=MODEL_SEED):
    """The model's counts on an arrival list (ns) for a channel whose
    simulated dead time is tau_ns, with the population's spread
    tau_rel_sigma (sigma/mean):

      n_model    count_events(arrivals, tau): the count compared with the
                 simulated channel, one channel with no mismatch
      n_spread   count_events_spread(arrivals, tau, sigma/mean, seed): each
                 counted event's dead time drawn from the population's law
      n_band_lo  count_events(arrivals, tau (1 + k sigma/mean))
      n_band_hi  count_events(arrivals, tau (1 - k sigma/mean)), k = BAND_K

    A longer dead time never counts more on one list, so n_band_lo <= n_model
    <= n_band_hi; with no spread all four are n_model. AgreementError on an
    arrival list, dead time or spread that the model refuses, and on a spread
    of 1/BAND_K or more (the band's short end would be no dead time)."""
    try:
        t = yamaq_model.arrivals(arrivals)
        n_model = yamaq_model.count_events(t, tau_ns)
        # checks that tau is one number and the spread one number >= 0
        n_spread = yamaq_model.count_events_spread(t, tau_ns, tau_rel_sigma, seed)
    except ValueError as e:
        raise AgreementError(f"model count: {e}") from None
    tau, s = float(np.asarray(tau_ns, dtype=float)), float(np.asarray(tau_rel_sigma, dtype=float))
    if BAND_K * s >= 1.0:
        raise AgreementError(f"model count: a spread sigma/mean of {s:g} leaves the band's short end "
                             f"tau (1 - {BAND_K:g} sigma/mean) at no dead time")
    n_lo = yamaq_model.count_events(t, tau * (1.0 + BAND_K * s))
    n_hi = yamaq_model.count_events(t, tau * (1.0 - BAND_K * s))
    return ModelCounts(n_model, n_spread, n_lo, n_hi)


def model_on_list(name, arrivals, tau_ns, tau_rel_sigma):
    """The model's counts on the list (compared_counts) and, as information,
    the population's detected rate at the list's rate and the counts it gives
    over the list's span."""
    c = compared_counts(arrivals, tau_ns, tau_rel_sigma)
    span_s = (float(arrivals[-1]) - float(arrivals[0])) * 1e-9
    n_rate = len(arrivals) / span_s
    m_mean, m_sigma = yamaq_model.detected_rate_population(n_rate, tau_ns * 1e-9, tau_rel_sigma)
    print(f"agreement: {name}: list rate {n_rate / 1e6:.1f} Mcps (lambda tau {n_rate * tau_ns * 1e-9:.2f}); "
          f"m = n/(1 + n tau) = {yamaq_model.detected_rate(n_rate, tau_ns * 1e-9) / 1e6:.2f} Mcps; "
          f"over the population {m_mean / 1e6:.2f} +- {m_sigma / 1e6:.3f} Mcps, "
          f"{m_mean * span_s:.1f} +- {m_sigma * span_s:.1f} counts over the list's {span_s * 1e9:.0f} ns")
    print(f"agreement: {name}: model count {c.n_model} at the one tau (compared), "
          f"{c.n_band_lo} to {c.n_band_hi} at tau (1 -+ {BAND_K:g} sigma/mean) (population band), "
          f"{c.n_spread} with drawn dead times (information)")
    return c


def parse_args(argv=None, environ=None):
    """The bench's options: --rate2, on also with RATE2_ENV=1 in the
    environment (signoff runs the bench's command as it stands)."""
    environ = os.environ if environ is None else environ
    ap = argparse.ArgumentParser(description="the model against the transistor channel (under signoff)")
    ap.add_argument("--rate2", action="store_true", default=environ.get(RATE2_ENV) == "1",
                    help=f"also the second list {RATE2_NAME} (lambda tau about 2); {RATE2_ENV}=1 "
                    "does the same under signoff (make model-rate2)")
    return ap.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    rundir = pathlib.Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    for p in (header, netlist, MACRO, *INCLUDES):
        if not pathlib.Path(p).is_file():
            raise AgreementError(f"{p}: missing")
    vdd, vddh = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDH"))
    corner = env("SIGNOFF_CORNER")
    arrivals = read_list(LIST_NAME)
    arrivals2 = read_list(RATE2_NAME) if args.rate2 else None
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    print(f"agreement: corner {corner}, VDD {vdd:g} V, VDDH {vddh:g} V, {len(arrivals)} photons "
          f"from tests/cases/{LIST_NAME}.txt")

    # (d, started first) the whole channel on the Poisson list(s): the longest
    # runs, which need nothing from (a) to (c); they run beside those, each
    # ngspice on one thread, and are read below
    lists = [start_list(LIST_NAME, arrivals, header, netlist, rundir, "poisson")]
    if args.rate2:
        lists.append(start_list(RATE2_NAME, arrivals2, header, netlist, rundir, "rate2"))
    try:
        return measure_all(args, rundir, header, netlist, vdd, vddh, arrivals, arrivals2, lists)
    finally:
        for run in lists:
            stop_deck(run)


def measure_all(args, rundir, header, netlist, vdd, vddh, arrivals, arrivals2, lists):
    """(a) to (c) one after the other, then the list runs of (d) and the model."""
    # (a) dead time and idle power
    v = parse_log(run_deck("deadtime", deadtime_deck(header, netlist), rundir),
                  ("dt_ns", "idle_i_vdd", "idle_i_vddh"))
    tau_ns = v["dt_ns"]
    if not tau_ns > 0:
        raise AgreementError(f"dead time {tau_ns} ns")
    p_idle_w = -(v["idle_i_vdd"] * vdd + v["idle_i_vddh"] * vddh)

    # (b) the dead time's spread over fixed-seed mismatch samples
    head_text = pathlib.Path(header).read_text()
    taus = []
    for seed in SAMPLE_SEEDS:
        h = rundir / f"header_mm{seed}.spice"
        h.write_text(mismatch_header(head_text, seed))
        taus.append(parse_log(run_deck(f"mm{seed}", sample_deck(h, netlist, seed), rundir), ("dt_ns",))["dt_ns"])
    tau_mean_ns, tau_rel_sigma = tau_spread(taus)
    print("agreement: mismatch samples' dead times (ns, seeds "
          + ", ".join(str(k) for k in SAMPLE_SEEDS) + "): " + ", ".join(f"{x:.4f}" for x in taus))

    # (c) energy per event from periodic photons
    period = math.ceil(1.5 * tau_ns) + 5.0
    busy = [BUSY_START_NS + period * k for k in range(BUSY_PHOTONS)]
    t_busy = busy[-1] + period
    run_deck("busy", wave_deck(f"energy per event, photons every {period:g} ns at VREF10", header, netlist,
                               pwl_source(busy), t_busy, 0.2, ["i(vdd)", "i(vddh)", "v(lat)"], "busy.txt"),
             rundir)
    d = load_wave(rundir / "busy.txt", {"ivdd": "i(vdd)", "ivddh": "i(vddh)", "lat": "v(lat)"}, t_busy)
    try:
        e_ev = energy_per_event(d, busy, vdd, vddh, p_idle_w)
    except MissedPhotons as e:
        # the channel, not the bench: its count is still compared below
        e_ev = None
        print(f"agreement: {e}: the channel's counting dead time outlasts the {period:g} ns period; "
              "no energy per event")
    if e_ev is not None and not e_ev > 0:
        raise AgreementError(f"energy per event {e_ev * 1e12:.4g} pJ: not positive")

    # (d) the whole channel on the Poisson list(s), and the model on the same
    n_channel, census = finish_list(lists[0], vdd, rundir)
    c = model_on_list(LIST_NAME, arrivals, tau_ns, tau_rel_sigma)
    err = count_error_pct(c.n_model, n_channel)
    if args.rate2:
        n_channel2, census2 = finish_list(lists[1], vdd, rundir)
        c2 = model_on_list(RATE2_NAME, arrivals2, tau_ns, tau_rel_sigma)
        err2 = count_error_pct(c2.n_model, n_channel2)

    m_model = yamaq_model.detected_rate(len(arrivals) / ((float(arrivals[-1]) - float(arrivals[0])) * 1e-9),
                                        tau_ns * 1e-9)
    if e_ev is not None:
        print(f"agreement: P = P_idle + E_ev m = {yamaq_model.power(p_idle_w, e_ev, m_model) * 1e3:.4f} mW "
              "at the 100 Mcps list's detected rate")
    print(f"count_error_pct = {err:.4g}")
    print(f"tau_ns = {tau_ns:.5g}")
    print(f"tau_mean_ns = {tau_mean_ns:.5g}")
    print(f"tau_sigma_pct = {100.0 * tau_rel_sigma:.4g}")
    if e_ev is not None:
        print(f"energy_pj = {e_ev * 1e12:.5g}")
    print(f"p_idle_mw = {p_idle_w * 1e3:.5g}")
    print(f"n_channel = {n_channel}")
    print(f"n_model = {c.n_model}")
    print(f"n_model_one_tau = {c.n_model}")
    print(f"n_model_spread = {c.n_spread}")
    print(f"n_band_lo = {c.n_band_lo}")
    print(f"n_band_hi = {c.n_band_hi}")
    print(f"n_avalanches = {census['avalanches']}")
    print(f"n_photons = {len(arrivals)}")
    if args.rate2:
        print(f"count_error_rate2_pct = {err2:.4g}")
        print(f"n_channel_rate2 = {n_channel2}")
        print(f"n_model_rate2 = {c2.n_model}")
        print(f"n_model_one_tau_rate2 = {c2.n_model}")
        print(f"n_model_spread_rate2 = {c2.n_spread}")
        print(f"n_band_lo_rate2 = {c2.n_band_lo}")
        print(f"n_band_hi_rate2 = {c2.n_band_hi}")
        print(f"n_avalanches_rate2 = {census2['avalanches']}")
        print(f"n_photons_rate2 = {len(arrivals2)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AgreementError as e:
        print(f"agreement: {e}; no figure printed", file=sys.stderr)
        sys.exit(1)
