#!/usr/bin/env python3
"""The mismatch table (make mismatch): the breakdown bench's steps and the
Schmitt's DC thresholds over fixed-seed mismatch samples, each figure's worst
sample, mean and sigma against its limit or budget.

    python3 benches/mismatch_table.py RUNDIR DOC --samples N --sense-corners C1,C2,...
        [--breakdown-corners B1,B2,...] [--breakdown-jobs J]

RUNDIR is what `make mismatch` leaves: `started` (the run's date);
breakdown/ from `signoff sim signoff/yamaq.toml breakdown --corner B1,B2,...
--samples N -j J --out RUNDIR/breakdown` (ss_cold alone and -j 1 unless
named), and sense/ from `signoff sim benches/crossings.toml sense --corner
C1,C2,... --samples N -j 1 --out RUNDIR/sense`, with their outputs (.log)
and exit statuses (.rc). Sample k of bench B at corner C is read from
B/spec/B/C_sample_k/run.log. The page describes each breakdown corner from
signoff/yamaq.limits.toml; a corner not there fails the script (exit 1)
before any page is written.

Otherwise the page DOC is always written. A sample whose figure is missing
(no log, not printed, printed twice with different values) fails the script
(exit 1) and is named on the page; a sample past its limit is a result, named as
such, and exits 0. Sigma is the samples' standard deviation (n - 1).
"""
import argparse
import pathlib
import statistics
import sys
import tomllib

from crossings_table import ROOT, TableError, figure, fmt, read_figures, verdict, verdict_lines

# (bench, figure, min, max, what the bound is)
FIGURES = [
    ("breakdown", "dead_ns", None, 4.0, "limit: dead time <= 4.0 ns (row dead_time_min)"),
    ("breakdown", "off_ns", None, 0.15,
     "budget: about 0.15 ns, anode back at 0.3 V to the reset path open "
     "(cells/yamaq_reset.spice; docs/failures.md 17)"),
    # no budget is written for this step alone (the 0.8 ns of docs/review.md,
    # second review case 1, is RST to MR on as the first cut's block bench took it)
    ("breakdown", "rst_mr_ns", None, None,
     "none: RST to MR's gate past threshold has no budget of its own; reported"),
    ("breakdown", "margin_ns", 0.2, None, "limit: >= 0.2 ns (row quench_margin, review R1)"),
    ("sense", "vtp", 0.7, 0.9, "target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice)"),
    ("sense", "vtm", 0.35, None, "target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice)"),
]
# the breakdown sim's corners when none are named (the first cut ran ss_cold alone)
BREAKDOWN_CORNERS = ["ss_cold"]
# where the locked corners (process, supplies, temperature, res and cap) are
CORNER_CONFIG = "signoff/yamaq.limits.toml"


def worst(values, lo, hi):
    """Index of the value with least room to its bound (or past it); with
    no bound, the largest."""
    if lo is None and hi is None:
        return max(range(len(values)), key=lambda i: values[i])

    def room(v):
        r = []
        if lo is not None:
            r.append(v - lo)
        if hi is not None:
            r.append(hi - v)
        return min(r)
    return min(range(len(values)), key=lambda i: room(values[i]))


def edge3(mean, sigma, lo, hi):
    """mean -/+ 3 sigma on the side of the nearer bound (the upper one with
    no bound)."""
    if hi is None and lo is not None:
        return mean - 3 * sigma
    if lo is None or hi - mean <= mean - lo:
        return mean + 3 * sigma
    return mean - 3 * sigma


def samples_of(rundir, bench, corner, n):
    """[(k, figures or None, why)] for samples 1..n."""
    out = []
    for k in range(1, n + 1):
        log = rundir / bench / "spec" / bench / f"{corner}_sample_{k}" / "run.log"
        try:
            out.append((k, read_figures(log), ""))
        except TableError as e:
            out.append((k, None, str(e)))
    return out


def corner_words(corners):
    """'name (process, supplies, temperature, res and cap)' per corner, from
    the locked corners of CORNER_CONFIG."""
    conf = tomllib.loads((ROOT / CORNER_CONFIG).read_text())
    known = {c["name"]: c for c in conf.get("corner", [])}
    words = []
    for name in corners:
        c = known.get(name)
        if c is None:
            raise TableError(f"{CORNER_CONFIG} has no corner {name}")
        vddh = c.get("params", {}).get("vddh")
        words.append(f"{name} ({c['process']}, VDD {c['vdd']} V, VDDH {vddh} V, "
                     f"{c['temp']} C, res {c.get('res', '-')}, cap {c.get('cap', '-')})")
    return words


def exit_status(rundir, bench):
    f = rundir / f"{bench}.rc"
    return f.read_text().strip() if f.is_file() else "not recorded"


def build(rundir, n, sense_corners, breakdown_corners=BREAKDOWN_CORNERS, breakdown_jobs=1):
    rundir = pathlib.Path(rundir)
    started = rundir / "started"
    date = started.read_text().strip() if started.is_file() else "unknown (no started file)"
    corners = {"breakdown": list(breakdown_corners), "sense": list(sense_corners)}
    words = corner_words(corners["breakdown"])
    runs = {(b, c): samples_of(rundir, b, c, n) for b in corners for c in corners[b]}
    missing, missed = [], []
    rows = []
    for bench, fig, lo, hi, bound in FIGURES:
        for c in corners[bench]:
            values, ks = [], []
            for k, found, why in runs[(bench, c)]:
                try:
                    if found is None:
                        raise TableError(why)
                    values.append(figure(found, fig))
                    ks.append(k)
                except TableError as e:
                    missing.append(f"{bench}.{fig} at {c} sample {k}: {e}")
            if len(values) < n:
                rows.append(f"| {bench}.{fig} | {c} | {bound} | **{n - len(values)} of {n} "
                            f"samples missing** | | | | |")
                continue
            i = worst(values, lo, hi)
            past = [ks[j] for j, v in enumerate(values) if verdict(v, lo, hi) == "MISSED"]
            if lo is None and hi is None:
                status = "no bound"
            elif past:
                missed.append(f"{bench}.{fig} at {c}: samples {', '.join(map(str, past))} "
                              f"(worst {fmt(values[i])}, sample {ks[i]})")
                status = f"**{len(past)} of {n} past it**"
            else:
                status = f"all {n} within"
            mean = statistics.fmean(values)
            sigma = statistics.stdev(values)
            rows.append(f"| {bench}.{fig} | {c} | {bound} | {fmt(values[i])} (sample {ks[i]}) | "
                        f"{mean:.4g} | {sigma:.3g} | {edge3(mean, sigma, lo, hi):.4g} | {status} |")

    lines = [
        "# Mismatch, run once (front end, hold-off and bias extracted)",
        "",
        f"Run `make mismatch` of {date}, outside CI (-j is how many ngspice, one",
        "thread each, signoff runs side by side):",
        "",
        f"- `signoff sim signoff/yamaq.toml breakdown --corner {','.join(corners['breakdown'])} "
        f"--samples {n} -j {breakdown_jobs}`:",
        "  the breakdown bench (one avalanche at VREF_MAX, the dead time's steps) with",
        "  the kit's mismatch models and fixed seeds (sample k, seed k), at",
    ] + [f"  {w}{';' if i == len(words) - 1 else ' and' if i == len(words) - 2 else ','}"
         for i, w in enumerate(words)] + [
        "  signoff takes samples at a non-typical corner when `--corner` names it;",
        f"- `signoff sim benches/crossings.toml sense --corner {','.join(sense_corners)} "
        f"--samples {n} -j 1`:",
        "  the Schmitt's DC thresholds (benches/blocks/yamaq_sense_tb.sp, a bench entry",
        "  of benches/crossings.toml so that signoff supplies the models, the corner and",
        "  the mismatch), at each of these corners.",
        "",
        "This page was written by `benches/mismatch_table.py` from each sample's own log.",
        "The breakdown bench simulates the front end, the hold-off and the bias **extracted**",
        "(C only, as signoff/yamaq.toml lists them) and the routed divider; the Schmitt's",
        "bench simulates yamaq_sense's **schematic**.",
        "Worst is the sample with the least",
        "room to its bound; sigma is the samples' standard deviation (n - 1); the",
        "3-sigma edge is the mean plus or minus three sigma toward the nearer bound.",
        "",
        "| figure | corner | limit or budget | worst (sample) | mean | sigma | 3-sigma edge | samples |",
        "|---|---|---|---|---|---|---|---|",
    ] + rows
    lines += ["", "## Runs", "", "| sim | exit status |", "|---|---|"]
    lines += [f"| {b} | {exit_status(rundir, b)} |" for b in corners]
    lines += verdict_lines(missing, missed, "samples", "Samples past their limit or budget:",
                           "Every sample of every figure is within its limit or budget.",
                           "No sample that was measured is past its limit or budget.")
    return "\n".join(lines) + "\n", missing, missed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rundir")
    ap.add_argument("doc")
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--sense-corners", required=True)
    ap.add_argument("--breakdown-corners", default=",".join(BREAKDOWN_CORNERS))
    ap.add_argument("--breakdown-jobs", type=int, default=1)
    a = ap.parse_args(argv)
    if a.samples < 2:
        print("mismatch_table: at least 2 samples are needed for a sigma", file=sys.stderr)
        return 1
    try:
        text, missing, missed = build(a.rundir, a.samples, a.sense_corners.split(","),
                                      a.breakdown_corners.split(","), a.breakdown_jobs)
    except TableError as e:
        print(f"mismatch_table: {e}", file=sys.stderr)
        return 1
    pathlib.Path(a.doc).write_text(text)
    print(f"mismatch_table: wrote {a.doc}: {len(missed)} figures with samples past their bound, "
          f"{len(missing)} missing")
    for m in missing:
        print(f"missing: {m}")
    for m in missed:
        print(f"past: {m}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
