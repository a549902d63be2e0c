"""Known-answer tests of the once-run tables (benches/crossings_table.py,
benches/mismatch_table.py): known logs give a known table; a missing figure
or sample fails. It lives in benches/, not tests/, so that `make test` does
not collect it; `make tables-test` runs it, first of make crossings and make
mismatch."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import crossings_table as ct  # noqa: E402
import mismatch_table as mt  # noqa: E402

CORNERS = ["x_ss_cold_rlow", "x_tt_rlow"]

# the decks' own formats: meas lines (7 digits), echo lines (6 digits), and
# per-point lines that are no figure
LOGS = {
    "function": "Circuit: YAMAQ function bench\nNo. of Data Rows : 22351\n",
    "deadtime": (
        "ton                 =  2.400100e-07\n"
        "point 1 vref 0.5 dt_ns 221.3\n"
        "ton                 =  2.400200e-07\n"
        "min_ns = 3.51234\nmax_ns = 1234.5\nnonmonotonic = 0\nquench_margin_ns = 1.75\n"),
    "avalanche": (
        "qa                  =  9.132100e-13\n"
        "qa                  =  9.199800e-13\n"
        "charge_isolated_pc = 0.91009\ncharge_pc = 2.0043\n"),
}

POST = "function: avalanches 78, missed 0, extra 0, errors 0\nerrors = 0\n"


def make_run(root, logs=LOGS, corners=CORNERS, rc=0):
    root.mkdir(parents=True, exist_ok=True)
    (root / "started").write_text("2026-12-24 01:00 UTC\n")
    for c in corners:
        for b in ct.BENCHES:
            (root / f"{c}.{b}.rc").write_text(f"{rc}\n")
            if b not in logs:
                continue
            d = root / f"{c}.{b}" / "spec" / b / c
            d.mkdir(parents=True)
            (d / "run.log").write_text(logs[b])
            if b == "function":       # its post script prints the figure
                (d / "post.log").write_text(POST)
    return root


def test_known_logs_give_known_table(tmp_path):
    run = make_run(tmp_path / "run")
    text, missing, missed = ct.build(run, CORNERS)
    assert missing == []
    assert ("| x_tt_rlow | 0 met | 3.512 met | 1234 met | 0 met | 1.75 met | "
            "**2.004 MISSED** | 0.9101 met |") in text.splitlines()
    assert missed == ["x_ss_cold_rlow avalanche.charge_pc = 2.004",
                      "x_tt_rlow avalanche.charge_pc = 2.004"]
    assert "Run `make crossings` of 2026-12-24 01:00 UTC" in text
    assert "**extracted**" in text and "the hold-off and the bias" in text
    assert "| x_tt_rlow | tt, VDD 1.8 V, VDDH 5.0 V, 27 C, res low, cap low |" in text


def test_vddh_runs_are_shown(tmp_path):
    run = make_run(tmp_path / "run")
    for b, log in (("function", "extra 2\nerrors = 3\n"), ("deadtime", "min_ns = 2.81\n")):
        d = run / f"x_tt_rlow.{b}" / "spec" / b / "x_tt_rlow_vddh_5.5"
        d.mkdir(parents=True)
        (d / ("post.log" if b == "function" else "run.log")).write_text(log)
        (d / "run.log").touch()
    text, missing, missed = ct.build(run, CORNERS)
    assert missing == []
    assert "| x_tt_rlow | **3 MISSED** | 2.81 met |" in text.splitlines()
    assert "| x_ss_cold_rlow | not run | not run |" in text.splitlines()
    assert "x_tt_rlow VDDH 5.5 V function.errors = 3" in missed


def test_missing_figure_fails(tmp_path):
    logs = dict(LOGS)
    del logs["avalanche"]
    run = make_run(tmp_path / "run", logs=logs, rc=1)
    doc = tmp_path / "crossings.md"
    assert ct.main([str(run), str(doc), "--corners", *CORNERS]) == 1
    text = doc.read_text()
    assert "**missing**" in text
    assert "x_tt_rlow avalanche.charge_pc:" in text and "(exit status 1)" in text


def test_figure_printed_twice_differently_fails(tmp_path):
    logs = dict(LOGS)
    logs["function"] = "errors = 2\n"      # run.log and post.log disagree
    run = make_run(tmp_path / "run", logs=logs)
    text, missing, _ = ct.build(run, CORNERS)
    assert len(missing) == 2 and "printed as 2.0 and as 0.0" in missing[0]


def test_met_run_exits_zero_and_misses_are_listed(tmp_path):
    run = make_run(tmp_path / "run")
    doc = tmp_path / "crossings.md"
    assert ct.main([str(run), str(doc), "--corners", *CORNERS]) == 0
    assert "Crossings that miss their row:" in doc.read_text()


def test_unknown_corner_fails(tmp_path):
    run = make_run(tmp_path / "run")
    assert ct.main([str(run), str(tmp_path / "x.md"), "--corners", "no_such_corner"]) == 1


# ---- mismatch ----------------------------------------------------------------

def make_mismatch(root, n, skip=None):
    root.mkdir(parents=True, exist_ok=True)
    (root / "started").write_text("2026-12-24 01:00 UTC\n")
    dead = [3.0 + 0.1 * k for k in range(1, n + 1)]          # sample 3 is 3.3 ns
    for k in range(1, n + 1):
        if skip == k:
            continue
        d = root / "breakdown" / "spec" / "breakdown" / f"ss_cold_sample_{k}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(
            f"dead_ns = {dead[k - 1]}\noff_ns = 0.108\nrst_mr_ns = 0.13\nmargin_ns = {1.9 - 0.1 * k}\n")
        d = root / "sense" / "spec" / "sense" / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"vtp                 =  8.8{k}0000e-01\nvtp = 0.88{k}\n"
                                   f"vtm = 0.5\n")
    for b in ("breakdown", "sense"):
        (root / f"{b}.rc").write_text("0\n")
    return root


def test_mismatch_known_samples(tmp_path):
    run = make_mismatch(tmp_path / "run", 3)
    text, missing, missed = mt.build(run, 3, ["tt"])
    assert missing == [] and missed == []
    assert "| breakdown.dead_ns | ss_cold | limit: dead time <= 4.0 ns (row dead_time_min) | " \
           "3.3 (sample 3) | 3.2 | 0.1 | 3.5 | all 3 within |" in text
    assert "| breakdown.margin_ns | ss_cold |" in text and "1.6 (sample 3)" in text
    assert "0.883 (sample 3)" in text            # vtp: least room to 0.9
    assert "| breakdown.rst_mr_ns | ss_cold |" in text and "| no bound |" in text
    assert "--samples 3 -j 1" in text


def test_mismatch_past_budget_is_listed(tmp_path):
    run = make_mismatch(tmp_path / "run", 3)
    log = run / "breakdown" / "spec" / "breakdown" / "ss_cold_sample_2" / "run.log"
    log.write_text(log.read_text().replace("off_ns = 0.108", "off_ns = 0.2"))
    text, missing, missed = mt.build(run, 3, ["tt"])
    assert missing == []
    assert missed == ["breakdown.off_ns at ss_cold: samples 2 (worst 0.2, sample 2)"]
    assert "**1 of 3 past it**" in text


def test_mismatch_missing_sample_fails(tmp_path):
    run = make_mismatch(tmp_path / "run", 3, skip=2)
    doc = tmp_path / "mismatch.md"
    assert mt.main([str(run), str(doc), "--samples", "3", "--sense-corners", "tt"]) == 1
    text = doc.read_text()
    assert "**1 of 3 samples missing**" in text
    assert "breakdown.dead_ns at ss_cold sample 2:" in text
