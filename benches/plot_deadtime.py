#!/usr/bin/env python3
"""Dead time against VREF from a deadtime bench run: prints the table and
writes a small PNG.

    python3 benches/plot_deadtime.py RUN.LOG OUT.PNG "caption"

RUN.LOG is the ngspice log of benches/deadtime.sp, whose lines
'point K vref V dt_ns D' it reads; a missing or unparsed point fails."""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PAT = re.compile(r"^point (\d+) vref (\S+) dt_ns (\S+)\s*$")


def read_points(path):
    pts = {}
    with open(path) as f:
        for line in f:
            m = PAT.match(line.strip())
            if m:
                pts[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    if sorted(pts) != list(range(8)):
        raise SystemExit(f"{path}: expected points 0..7, found {sorted(pts)}")
    if any(dt <= 0 for _, dt in pts.values()):
        raise SystemExit(f"{path}: a point has no dead time")
    return [pts[k] for k in range(8)]


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    pts = read_points(argv[1])
    print("VREF (V)  dead time (ns)")
    for v, dt in pts:
        print(f"{v:8.3f}  {dt:10.3f}")
    fig, ax = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    ax.semilogy([v for v, _ in pts], [dt for _, dt in pts], "o-")
    ax.set_xlabel("VREF (V)")
    ax.set_ylabel("dead time (ns)")
    ax.set_title(argv[3], fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
