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

# the breakdown's dead time per corner: sample k is BASE + 0.1 k ns
DEAD_BASE = {"ss_cold": 3.0, "ss_hot": 3.4}


def make_mismatch(root, n, skip=None, corners=("ss_cold",), skip_corner=None):
    """n samples of the breakdown at each of corners and of sense at tt;
    sample skip has no log (the breakdown's at skip_corner alone, when named)."""
    root.mkdir(parents=True, exist_ok=True)
    (root / "started").write_text("2026-12-24 01:00 UTC\n")
    for c in corners:
        for k in range(1, n + 1):
            if skip == k and skip_corner in (None, c):
                continue
            d = root / "breakdown" / "spec" / "breakdown" / f"{c}_sample_{k}"
            d.mkdir(parents=True)
            (d / "run.log").write_text(
                f"dead_ns = {DEAD_BASE[c] + 0.1 * k}\noff_ns = 0.108\nrst_mr_ns = 0.13\n"
                f"margin_ns = {1.9 - 0.1 * k}\n")
    for k in range(1, n + 1):
        if skip == k and skip_corner is None:
            continue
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
    assert "--corner ss_cold --samples 3 -j 1" in text
    assert ("  ss_cold (ss, VDD 1.62 V, VDDH 4.5 V, -40 C, res high, cap high);"
            in text.splitlines())
    assert "| ss_hot |" not in text and "ss_hot (" not in text


def test_mismatch_two_breakdown_corners(tmp_path):
    run = make_mismatch(tmp_path / "run", 3, corners=("ss_cold", "ss_hot"))
    log = run / "breakdown" / "spec" / "breakdown" / "ss_hot_sample_3" / "run.log"
    log.write_text(log.read_text().replace("dead_ns = 3.7", "dead_ns = 4.2"))
    text, missing, missed = mt.build(run, 3, ["tt"], ["ss_cold", "ss_hot"], 4)
    assert missing == []
    rows = [r for r in text.splitlines() if r.startswith("| breakdown.")]
    assert [r.split(" | ")[:2] for r in rows] == [
        [f"| breakdown.{f}", c] for f in ("dead_ns", "off_ns", "rst_mr_ns", "margin_ns")
        for c in ("ss_cold", "ss_hot")]
    assert rows[0] == ("| breakdown.dead_ns | ss_cold | limit: dead time <= 4.0 ns (row "
                       "dead_time_min) | 3.3 (sample 3) | 3.2 | 0.1 | 3.5 | all 3 within |")
    assert rows[1].startswith("| breakdown.dead_ns | ss_hot | limit: dead time <= 4.0 ns")
    assert "| 4.2 (sample 3) |" in rows[1] and "**1 of 3 past it**" in rows[1]
    assert missed == ["breakdown.dead_ns at ss_hot: samples 3 (worst 4.2, sample 3)"]
    assert "breakdown --corner ss_cold,ss_hot --samples 3 -j 4`" in text
    assert ("  the kit's mismatch models and fixed seeds (sample k, seed k), at\n"
            "  ss_cold (ss, VDD 1.62 V, VDDH 4.5 V, -40 C, res high, cap high) and\n"
            "  ss_hot (ss, VDD 1.62 V, VDDH 4.5 V, 105 C, res high, cap high);\n") in text
    assert "sense --corner tt --samples 3 -j 1`" in text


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


def test_mismatch_missing_ss_hot_sample_fails(tmp_path):
    run = make_mismatch(tmp_path / "run", 3, skip=2, corners=("ss_cold", "ss_hot"),
                        skip_corner="ss_hot")
    log = run / "breakdown" / "spec" / "breakdown" / "ss_hot_sample_3" / "run.log"
    log.write_text(log.read_text().replace("margin_ns", "margin"))     # not printed
    doc = tmp_path / "mismatch.md"
    args = [str(run), str(doc), "--samples", "3", "--sense-corners", "tt"]
    assert mt.main(args + ["--breakdown-corners", "ss_cold,ss_hot"]) == 1
    rows = {tuple(r.split(" | ")[:2]): r for r in doc.read_text().splitlines()
            if r.startswith("| breakdown.")}
    for f in ("dead_ns", "off_ns", "rst_mr_ns", "margin_ns"):
        gone = "2" if f == "margin_ns" else "1"
        assert f"**{gone} of 3 samples missing**" in rows[(f"| breakdown.{f}", "ss_hot")]
        assert "missing" not in rows[(f"| breakdown.{f}", "ss_cold")]
    text = doc.read_text()
    assert "breakdown.dead_ns at ss_hot sample 2:" in text
    assert "breakdown.margin_ns at ss_hot sample 3:" in text
    assert "at ss_cold sample" not in text
    # the old call (no --breakdown-corners) reads ss_cold alone, which is whole
    assert mt.main(args) == 0


def test_mismatch_unknown_breakdown_corner_fails(tmp_path):
    run = make_mismatch(tmp_path / "run", 3)
    doc = tmp_path / "mismatch.md"
    assert mt.main([str(run), str(doc), "--samples", "3", "--sense-corners", "tt",
                    "--breakdown-corners", "ss_cold,no_such_corner"]) == 1
    assert not doc.exists()
