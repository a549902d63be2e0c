#!/usr/bin/env python3
"""The crossings table (make crossings): the figures of the function, deadtime
and avalanche benches at each crossing corner, each against its row of the
specification.

    python3 benches/crossings_table.py RUNDIR DOC --corners C1 C2 ...

RUNDIR is what `make crossings` leaves: `started` (the run's date), and for
each corner C and bench B the sim's folder C.B (`signoff sim
benches/crossings.toml B --corner C --out RUNDIR/C.B`), its output C.B.log
and its exit status C.B.rc. Each figure is read from the bench's own log,
C.B/spec/B/C/run.log (and post.log beside it, from a bench's post script),
printed there as `name = number`. signoff also runs, at each corner, the
project's rows that raise VDDH to 5.5 V (function_cross_ls,
dead_time_cross_ls); where their folders C_vddh_5.5 are there, the page
shows those figures too.

The page DOC is always written. A figure that is missing (no folder, no log,
not printed, printed twice with different values, or a sim that exited
non-zero without it) is marked so in its cell, and the script then exits 1;
a figure that misses its limit is a result, marked MISSED, and exits 0.
Nothing but the standard library is used.
"""
import argparse
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ("function", "deadtime", "avalanche")

# (column, bench, figure, min, max, the specification's row)
COLUMNS = [
    ("function errors", "function", "errors", 0, 0, "function: 0"),
    ("dead time min_ns", "deadtime", "min_ns", None, 4.0, "dead_time_min: <= 4.0 ns"),
    ("longest max_ns", "deadtime", "max_ns", 20.0, None, "longest_setting: >= 20 ns"),
    ("nonmonotonic", "deadtime", "nonmonotonic", 0, 0, "monotonic: 0"),
    ("quench_margin_ns", "deadtime", "quench_margin_ns", 0.2, None, "quench_margin: >= 0.2 ns"),
    ("charge_pc", "avalanche", "charge_pc", None, 1.125, "charge: <= 1.125 pC"),
    ("charge_isolated_pc", "avalanche", "charge_isolated_pc", None, 1.125,
     "charge: <= 1.125 pC (the isolated avalanche alone)"),
]

FIGURE_LINE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice's meas prints 7 digits and the decks' echo 6: one figure printed
# by both must agree to this relative difference
AGREE = 1e-5


class TableError(Exception):
    pass


def read_figures(log):
    """Every `name = number` line of a log: {name: [values in order]}. A
    bench with a post script prints its figures in post.log beside run.log,
    which is read too when it is there."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise TableError(f"{path}: no such log")
    found = {}
    logs = [path] + ([path.parent / "post.log"] if (path.parent / "post.log").is_file() else [])
    for one in logs:
        for line in one.read_text(errors="replace").splitlines():
            m = FIGURE_LINE.match(line)
            if m:
                found.setdefault(m.group(1), []).append(float(m.group(2)))
    return found


def figure(found, name, where=""):
    """The one value of a figure. Missing, not finite, or printed twice with
    different values (beyond meas against echo rounding): TableError."""
    values = found.get(name)
    if not values:
        raise TableError(f"{where}{name} not printed")
    first = values[0]
    for v in values:
        if not math.isfinite(v):
            raise TableError(f"{where}{name} = {v} is not a number")
        if not math.isclose(first, v, rel_tol=AGREE, abs_tol=1e-12):
            raise TableError(f"{where}{name} printed as {first} and as {v}")
    return values[-1]


def verdict(value, lo, hi):
    """'met' or 'MISSED' against an inclusive [lo, hi] (None: no bound)."""
    if lo is not None and value < lo:
        return "MISSED"
    if hi is not None and value > hi:
        return "MISSED"
    return "met"


def fmt(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def run_status(rundir, corner, bench, sub=None):
    """(exit status or None, figures or None, why missing); sub names a
    sub-run folder other than the corner's own."""
    rc_file = rundir / f"{corner}.{bench}.rc"
    rc = None
    if rc_file.is_file():
        text = rc_file.read_text().strip()
        rc = int(text) if re.fullmatch(r"-?\d+", text) else None
    log = rundir / f"{corner}.{bench}" / "spec" / bench / (sub or corner) / "run.log"
    try:
        figures = read_figures(log)
    except TableError as e:
        return rc, None, str(e)
    return rc, figures, ""


def corner_words(corners):
    """One line per corner from the configuration: process, supplies,
    temperature, res and cap."""
    conf = tomllib.loads((ROOT / CONFIG).read_text())
    known = {c["name"]: c for c in conf.get("corner", [])}
    words = {}
    for name in corners:
        c = known.get(name)
        if c is None:
            raise TableError(f"{CONFIG} has no corner {name}")
        vddh = c.get("params", {}).get("vddh")
        words[name] = (f"{c['process']}, VDD {c['vdd']} V, VDDH {vddh} V, "
                       f"{c['temp']} C, res {c.get('res', '-')}, cap {c.get('cap', '-')}")
    return words


def judge(runs_entry, fig, lo, hi, label, missing, missed):
    """The table cell of one figure: its value and verdict, or **missing**;
    appends to missing or missed what the verdict section lists."""
    rc, figures, why = runs_entry
    try:
        if figures is None:
            raise TableError(why)
        value = figure(figures, fig)
    except TableError as e:
        missing.append(f"{label}: {e} (exit status {rc})")
        return "**missing**"
    if verdict(value, lo, hi) == "MISSED":
        missed.append(f"{label} = {fmt(value)}")
        return f"**{fmt(value)} MISSED**"
    return f"{fmt(value)} met"


def verdict_lines(missing, missed, what, past, all_met, none_past):
    """The closing 'Verdict' section shared by the once-run tables."""
    lines = ["", "## Verdict", ""]
    if missing:
        lines.append(f"Missing figures ({what} that failed):")
        lines += [f"- {m}" for m in missing]
        lines.append("")
    if missed:
        lines.append(past)
        lines += [f"- {m}" for m in missed]
    elif not missing:
        lines.append(all_met)
    else:
        lines.append(none_past)
    return lines


def build(rundir, corners):
    """The page's text and the lists of missing and missed cells."""
    rundir = pathlib.Path(rundir)
    started = rundir / "started"
    date = started.read_text().strip() if started.is_file() else "unknown (no started file)"
    words = corner_words(corners)
    runs = {(c, b): run_status(rundir, c, b) for c in corners for b in BENCHES}
    missing, missed = [], []

    lines = [
        "# Crossings, run once (front end, hold-off and bias extracted)",
        "",
        f"Run `make crossings` of {date}: `signoff sim {CONFIG} BENCH --corner NAME -j 1`",
        "for the benches function, deadtime and avalanche at each crossing corner, one sim",
        "at a time, outside CI; this page was written by `benches/crossings_table.py` from",
        "the benches' own logs. The front end, the hold-off and the bias are simulated",
        "**extracted** from their layouts (C only, as signoff/yamaq.toml lists them), the",
        "divider as its routed netlist.",
        "Each cell is the figure and its verdict against the",
        "specification's row named in its column; MISSED is a crossing that fails its row,",
        "and a missing figure is a run that failed.",
        "",
        "| corner | " + " | ".join(col[0] for col in COLUMNS) + " |",
        "|---|" + "---|" * len(COLUMNS),
        "| limit | " + " | ".join(col[5] for col in COLUMNS) + " |",
    ]
    for c in corners:
        cells = []
        for col, bench, fig, lo, hi, _ in COLUMNS:
            cells.append(judge(runs[(c, bench)], fig, lo, hi, f"{c} {bench}.{fig}", missing, missed))
        lines.append(f"| {c} | " + " | ".join(cells) + " |")

    extra = []
    for c in corners:
        cells = []
        for bench, fig, hi in (("function", "errors", 0), ("deadtime", "min_ns", 4.0)):
            sub = f"{c}_vddh_5.5"
            if not (rundir / f"{c}.{bench}" / "spec" / bench / sub).is_dir():
                cells.append("not run")
                continue
            cells.append(judge(run_status(rundir, c, bench, sub), fig, 0 if fig == "errors" else None, hi,
                               f"{c} VDDH 5.5 V {bench}.{fig}", missing, missed))
        extra.append(f"| {c} | " + " | ".join(cells) + " |")
    lines += ["", "## The same corners with VDDH 5.5 V", "",
              "signoff runs the project's rows function_cross_ls and dead_time_cross_ls",
              "(VDDH raised to 5.5 V) at whatever corner `--corner` names, so the same sims",
              "also give these figures.", "",
              "| corner | function errors | dead time min_ns |", "|---|---|---|",
              "| limit | function: 0 | dead_time_min: <= 4.0 ns |"] + extra
    lines += ["", "## Corners", "", "| corner | process, supplies, temperature, res and cap |",
              "|---|---|"]
    lines += [f"| {c} | {words[c]} |" for c in corners]
    lines += ["", "## Runs", "",
              "Each sim's exit status, as `make crossings` recorded it: signoff sim exits",
              "1 when a row that it judges at that corner is missed (the stretch row",
              "excepted) or a run fails.", "",
              "| corner | bench | exit status |", "|---|---|---|"]
    for c in corners:
        for b in BENCHES:
            rc = runs[(c, b)][0]
            lines.append(f"| {c} | {b} | {'not recorded' if rc is None else rc} |")
    lines += verdict_lines(missing, missed, "runs", "Crossings that miss their row:",
                           "Every figure meets its row at every crossing.",
                           "No figure that was measured misses its row.")
    return "\n".join(lines) + "\n", missing, missed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rundir")
    ap.add_argument("doc")
    ap.add_argument("--corners", nargs="+", required=True)
    a = ap.parse_args(argv)
    try:
        text, missing, missed = build(a.rundir, a.corners)
    except TableError as e:
        print(f"crossings_table: {e}", file=sys.stderr)
        return 1
    pathlib.Path(a.doc).write_text(text)
    print(f"crossings_table: wrote {a.doc}: {len(missed)} missed, {len(missing)} missing")
    for m in missing:
        print(f"missing: {m}")
    for m in missed:
        print(f"missed: {m}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
