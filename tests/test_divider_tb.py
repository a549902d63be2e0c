"""tb/run.sh, the divider bench's wrapper: a bench that does not compile or
does not finish gives a non-zero exit and no figure (signoff itself runs the
bench only on the intact RTL and on the planted fault, which both finish).
Each test runs on a copy of rtl/ and tb/ in tmp_path; about one second."""
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^failures = \d+$", re.M)


@pytest.fixture
def copy(tmp_path):
    """A project-like copy with rtl/yamaq_div3.sv and tb/; Icarus must be
    there, or the test fails (a missing tool is no pass)."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "yamaq_div3.sv", tmp_path / "rtl")
    shutil.copytree(ROOT / "tb", tmp_path / "tb")
    return tmp_path


def run(copy):
    out = copy / "out"
    p = subprocess.run(["bash", str(copy / "tb" / "run.sh")], capture_output=True, text=True,
                       env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(out)},
                       cwd=copy, timeout=120)
    return p.returncode, p.stdout + p.stderr, out


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_compile_error_gives_no_figure(copy):
    edit(copy / "rtl" / "yamaq_div3.sv", "assign OUT  = q3;", "assign OUT  = q3")
    rc, text, _ = run(copy)
    assert rc != 0
    assert "compile failed" in text
    assert not FIGURE.search(text)


def test_run_that_stops_before_its_figure_fails(copy):
    tb = copy / "tb" / "tb_yamaq_div3.sv"
    edit(tb, '$display("failures = %0d", failures);', "$finish;")
    rc, text, out = run(copy)
    assert rc != 0
    assert "no figure" in text
    assert not FIGURE.search(text)
    # the build products went to SIGNOFF_DIR
    assert (out / "tb_yamaq_div3.vvp").is_file()
    assert (out / "tb_yamaq_div3.log").is_file()
