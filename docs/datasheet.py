#!/usr/bin/env python3
"""The generated parts of docs/datasheet.md and its plots, from one sign-off run.

    python3 docs/datasheet.py BUILD RUN [--docs DIR]

BUILD is the build/ folder of a clone in which `make test` (CI's command) has
run; RUN names that run in the text (for instance "CI run of 2026-12-24 on
commit abc1234"). It reads:

- BUILD/signoff/yamaq/spec/values.csv and the values.csv of each drawn block
  alone, yamaq_fe, yamaq_holdoff and yamaq_bias (signoff's figures: row,
  where, value, unit, netlist);
- signoff/yamaq.limits.toml and signoff/yamaq.toml (the rows' limits and words)
  and signoff/pending (rows not met);
- the run folders of the deadtime, wakeup and model benches under
  BUILD/signoff/yamaq/spec/ (their logs and waveforms) for the plots.

It rewrites the text of docs/datasheet.md between the lines
`<!-- generated: docs/datasheet.py -->` and `<!-- end generated -->`, and
writes docs/datasheet_deadtime.png, docs/datasheet_wakeup.png and
docs/datasheet_rate.png. A missing file, row, corner or unparsed line stops it
with an error and writes nothing.
"""
import csv
import os
import re
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

LIMITS = os.path.join(ROOT, "signoff", "yamaq.limits.toml")
# the locked corners, in the order the specification lists them
with open(LIMITS, "rb") as _f:
    CORNERS = [c["name"] for c in tomllib.load(_f)["corner"]]
BEGIN = "<!-- generated: docs/datasheet.py -->"
END = "<!-- end generated -->"

# what the channel's benches simulate, in the tables and under the plots
NETLISTS = "front end, hold-off and bias extracted, divider routed"
# what each bench simulates, for the table's "from" column
SOURCE = {
    "model": f"model against the channel ({NETLISTS})",
    "divider_rtl": "RTL (Icarus)",
    "divider_flow": "routed (OpenROAD, slow and fast Liberty)",
}
CHANNEL = f"channel: {NETLISTS}"
# the drawn blocks signed off alone, each with its own rows
BLOCKS = [("yamaq_fe", "The drawn front end alone"),
          ("yamaq_holdoff", "The drawn hold-off alone"),
          ("yamaq_bias", "The drawn bias alone")]


class DatasheetError(Exception):
    pass


def read_values(path):
    """{row: [(where, value, unit)]} from a signoff values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    out = {}
    with open(path, newline="") as f:
        rd = csv.reader(f)
        head = next(rd, None)
        if head != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {head}")
        for n, rec in enumerate(rd, 2):
            if len(rec) != 5:
                raise DatasheetError(f"{path}:{n}: {len(rec)} fields")
            row, where, value, unit, _ = rec
            try:
                v = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{n}: unparsed value {value!r}") from None
            out.setdefault(row, []).append((where, v, unit))
    if not out:
        raise DatasheetError(f"{path}: no figures")
    return out


def read_pending(path):
    keys = set()
    with open(path) as f:
        for line in f:
            if line.strip():
                keys.add(line.split()[0])
    return keys


def limit_text(r):
    lo, hi = r.get("min"), r.get("max")
    u = r.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {u}".strip() if lo != hi else f"{lo:g} {u}".strip()
    if hi is not None:
        return f"<= {hi:g} {u}".strip()
    if lo is not None:
        return f">= {lo:g} {u}".strip()
    return ""


def meets(r, v):
    lo, hi = r.get("min"), r.get("max")
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def fmt(v):
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 100:
        return f"{v:.0f}"
    if a >= 10:
        return f"{v:.1f}"
    if a >= 1:
        return f"{v:.2f}"
    return f"{v:.3g}"


def corner_of(where):
    """The locked corner a 'where' names, and the rest (variant) or ''."""
    w = where.strip()
    for c in sorted(CORNERS, key=len, reverse=True):
        m = re.match(rf"^{re.escape(c)}\b[ ,]*(.*)$", w)
        if m:
            return c, m.group(1).strip()
    raise DatasheetError(f"unparsed corner {where!r}")


def table(rows, values, pending, prefix, source_of):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | from | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for r in rows:
        name = r["name"]
        key = f"{prefix}:spec:{name}"
        got = values.get(name, [])
        cells = {c: [] for c in CORNERS}
        for where, v, _ in got:
            c, rest = corner_of(where)
            mark = "" if meets(r, v) else " (missed)"
            cells[c].append(f"{fmt(v)}{mark}" + (f" ({rest})" if rest else ""))
        if not got:
            status = "pending: not measured" if key in pending else "NOT MEASURED"
        elif all(meets(r, v) for _, v, _ in got):
            status = "met" + (" (stretch)" if r.get("stretch") else "")
        else:
            status = ("pending" if key in pending else ("stretch, missed" if r.get("stretch") else "MISSED"))
        src = source_of(r)
        lines.append(f"| {name} | {limit_text(r)} | "
                     + " | ".join("; ".join(cells[c]) if cells[c] else "" for c in CORNERS)
                     + f" | {src} | {status} |")
    return lines


def vref_table(spec):
    """Markdown lines: the dead time (ns) at each of the deadtime bench's eight
    VREF points, a column per corner, and at VREF10 from the model bench's
    tau_ns (the same isolated-photon dead time at the 10 ns setting of tt)."""
    from plot_deadtime import read_points
    cols = {c: read_points(os.path.join(spec, "deadtime", c, "run.log")) for c in CORNERS}
    vrefs = [v for v, _ in cols[CORNERS[0]]]
    for c in CORNERS:
        if [v for v, _ in cols[c]] != vrefs:
            raise DatasheetError(f"the deadtime bench's VREF points differ at {c}")
    lines = ["| VREF (V) | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for k, v in enumerate(vrefs):
        lines.append(f"| {v:.3f} | " + " | ".join(fmt(cols[c][k][1]) for c in CORNERS) + " |")
    model = model_points(spec)
    lines.append("| VREF10 | " + " | ".join(fmt(model[c]["tau_ns"]) for c in CORNERS) + " |")
    return lines


def channel_source(r):
    bench = r["figure"].split(".")[0]
    return SOURCE.get(bench, CHANNEL)


# ---------------------------------------------------------------- plots ----

def plot_deadtime(spec, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from plot_deadtime import read_points
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for c in CORNERS:
        pts = read_points(os.path.join(spec, "deadtime", c, "run.log"))
        ax.semilogy([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=c)
    ax.set_xlabel("VREF (V)")
    ax.set_ylabel("dead time (ns)")
    ax.set_title("dead time against VREF, five corners", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, f"{run}\n{NETLISTS}", fontsize=6)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def wakeup_points(spec, corner):
    import measure
    d = measure.load(os.path.join(spec, "wakeup", corner, "wakeup.txt"),
                     {"lat": "v(lat)", "anode": "v(anode)", "pd": "v(pd)"})
    t = d["t"] * 1e9
    wins = measure.windows(t, d["pd"], float(np.max(d["pd"])) / 2)
    release = wins[0][0]
    dts = measure.dead_times(d, release)
    if len(dts) < 5:
        raise DatasheetError(f"wakeup {corner}: only {len(dts)} events")
    return [(o - release, dt) for o, dt in dts]


def plot_wakeup(spec, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for c in CORNERS:
        pts = wakeup_points(spec, c)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], ".-", ms=3, lw=0.8, label=c)
    ax.set_xlabel("onset after PD release (ns)")
    ax.set_ylabel("dead time (ns)")
    ax.set_title("wake-up at each corner's 20 ns setting, photons every 5 ns", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, f"{run}\n{NETLISTS}", fontsize=6)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def model_points(spec):
    """{corner: {name: value}} of the model bench's printed lines."""
    out = {}
    pat = re.compile(r"^\s*(\w+) = (\S+)\s*$")
    for c in CORNERS:
        path = os.path.join(spec, "model", c, "command.log")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file")
        vals = {}
        with open(path) as f:
            for line in f:
                m = pat.match(line)
                if m:
                    try:
                        vals[m.group(1)] = float(m.group(2))
                    except ValueError:
                        pass
        for k in ("tau_ns", "tau_sigma_pct", "count_error_pct", "n_channel", "n_photons"):
            if k not in vals:
                raise DatasheetError(f"{path}: no {k}")
        out[c] = vals
    return out


def rate_band(n, tau_ns, tau_sigma_pct):
    """The single-channel detected rate m = n/(1 + n tau) and the mean and
    sigma of the detected rate over a population of channels whose dead time
    spreads by tau_sigma_pct (the model bench's mismatch samples), in cps."""
    import yamaq_model as ym
    tau = tau_ns * 1e-9
    mean, sigma = ym.detected_rate_population(n, tau, tau_sigma_pct / 100.0)
    return ym.detected_rate(n, tau), mean, sigma


def plot_rate(spec, out, run, channel_rate):
    """Detected rate against photon rate: the model's non-paralyzable curve
    with each corner's simulated tau, the band mean +- sigma of a population
    of channels with the corner's dead-time spread, and the transistor
    channel's detected rate on the 100 Mcps Poisson list at each corner. The
    lower panel shows the band against the single-channel curve, in %."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pts = model_points(spec)
    n = np.logspace(6, 9, 61)
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(5.0, 5.2), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [2.2, 1]})
    ax.loglog(n / 1e6, n / 1e6, "k:", lw=0.8, label="no loss")
    for c in CORNERS:
        p = pts[c]
        m1, mean, sigma = rate_band(n, p["tau_ns"], p["tau_sigma_pct"])
        ln, = ax.loglog(n / 1e6, m1 / 1e6, lw=1,
                        label=f"{c}: tau {p['tau_ns']:.2f} ns, sigma {p['tau_sigma_pct']:.2f} %")
        col = ln.get_color()
        ax.fill_between(n / 1e6, (mean - sigma) / 1e6, (mean + sigma) / 1e6, color=col, alpha=0.25, lw=0)
        nr, mr = channel_rate(p)
        ax.loglog([nr / 1e6], [mr / 1e6], "o", ms=4, color=col)
        bx.fill_between(n / 1e6, 100 * ((mean - sigma) / m1 - 1), 100 * ((mean + sigma) / m1 - 1),
                        color=col, alpha=0.25, lw=0)
        bx.semilogx(n / 1e6, 100 * (mean / m1 - 1), lw=1, color=col)
    ax.set_ylabel("detected rate (Mcps)")
    ax.set_title("detected against photon rate, at the 10 ns setting (VREF10)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6)
    bx.axhline(0.0, color="k", lw=0.6)
    bx.set_xlabel("photon rate (Mcps)")
    bx.set_ylabel("population\nagainst one channel (%)", fontsize=8)
    bx.grid(True, which="both", alpha=0.3)
    fig.text(0.01, 0.01, f"{run}\nlines: model, one channel; bands: mean +- sigma over channels with the "
             "dead time's mismatch spread;\ndots: transistor channel on the 100 Mcps Poisson list",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    args = list(argv[1:])
    docs = HERE
    if "--docs" in args:
        k = args.index("--docs")
        docs = args[k + 1]
        del args[k:k + 2]
    if len(args) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    build, run = args
    spec = os.path.join(build, "signoff", "yamaq", "spec")
    try:
        vals = read_values(os.path.join(spec, "values.csv"))
        with open(LIMITS, "rb") as f:
            locked = tomllib.load(f).get("spec", [])
        with open(os.path.join(ROOT, "signoff", "yamaq.toml"), "rb") as f:
            own = tomllib.load(f).get("spec", [])
        pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
        text = [BEGIN, "",
                f"Figures from the {run}. Each cell is the worst figure that signoff printed "
                "for the row at that corner (a second figure in brackets where the row also "
                "runs a variant of the corner); \"(missed)\" marks a figure outside its limit. "
                "The column \"from\" says what was simulated.", "",
                "### The specification's rows (locked)", ""]
        text += table(locked, vals, pending, "yamaq", channel_source)
        text += ["", "### The project's own rows", ""]
        text += table(own, vals, pending, "yamaq", channel_source)
        for block, title in BLOCKS:
            b_vals = read_values(os.path.join(build, "signoff", block, "spec", "values.csv"))
            with open(os.path.join(ROOT, "signoff", block + ".toml"), "rb") as f:
                b_rows = tomllib.load(f).get("spec", [])
            text += ["", f"### {title}", ""]
            text += table(b_rows, b_vals, pending, block, lambda r, b=block: f"extracted ({b} alone)")
        text += ["", "### Dead time at each VREF setting", ""]
        text += vref_table(spec)
        text += ["", END]
        path = os.path.join(docs, "datasheet.md")
        with open(path) as f:
            old = f.read()
        if old.count(BEGIN) != 1 or old.count(END) != 1:
            raise DatasheetError(f"{path}: needs one '{BEGIN}' and one '{END}' line")
        head, rest = old.split(BEGIN)
        _, tail = rest.split(END)
        plot_deadtime(spec, os.path.join(docs, "datasheet_deadtime.png"), run)
        plot_wakeup(spec, os.path.join(docs, "datasheet_wakeup.png"), run)
        plot_rate(spec, os.path.join(docs, "datasheet_rate.png"), run, channel_rate)
    except (DatasheetError, OSError, ValueError, KeyError, SystemExit) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    with open(path, "w") as f:
        f.write(head + "\n".join(text) + tail)
    print(f"datasheet: wrote {path} and three plots from {spec}")
    return 0


def channel_rate(p):
    """(photon rate, detected rate) of the transistor channel in cps on the
    committed Poisson list: the model bench's n_photons and n_channel over the
    list's span (first to last arrival, as the bench takes it)."""
    import yamaq_model as ym
    for k in ("n_photons", "n_channel"):
        if k not in p:
            raise DatasheetError(f"the model bench printed no {k}")
    times = ym.read_arrivals(os.path.join(ROOT, "tests", "cases", "poisson_100mcps.txt"))
    if len(times) != int(p["n_photons"]):
        raise DatasheetError(f"the list has {len(times)} photons, the bench read {p['n_photons']:g}")
    span = (float(times[-1]) - float(times[0])) * 1e-9
    return p["n_photons"] / span, p["n_channel"] / span


if __name__ == "__main__":
    sys.exit(main(sys.argv))
