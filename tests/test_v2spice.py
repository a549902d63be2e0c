"""flow/v2spice.py, the routed divider to SPICE: a small routed netlist of
three inverters with its layout's components and SPEF, written in tmp_path.
The intact case gives each net its wire; a net that the SPEF lacks, and two
nets that one SPICE name would short, stop it with a non-zero exit and no
output file."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "v2spice.py"

KIT = """* two cells in the kit's pin order
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

# u1: CLK -> OUT, u2: PD -> RES1, u3: RES1 -> RES0, u4: EXTRA_IN -> EXTRA_OUT
VERILOG = """module yamaq_div3 (CLK, PD, OUT, RES1, RES0);
 input CLK; input PD; output OUT; output RES1; output RES0;
 wire EXTRA_IN; wire EXTRA_OUT;
 sky130_fd_sc_hd__inv_1 u1 (.A(CLK), .Y(OUT));
 sky130_fd_sc_hd__inv_1 u2 (.A(PD), .Y(RES1));
 sky130_fd_sc_hd__inv_1 u3 (.A(RES1), .Y(RES0));
 sky130_fd_sc_hd__inv_1 u4 (.A(EXTRA_IN), .Y(EXTRA_OUT));
endmodule
"""

DEF = """VERSION 5.8 ;
COMPONENTS 5 ;
 - u1 sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
 - u2 sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
 - u3 sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
 - u4 sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
 - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
"""

NETS = {"CLK": 0.001, "PD": 0.002, "OUT": 0.003, "RES1": 0.004, "RES0": 0.005,
        "EXTRA_IN": 0.006, "EXTRA_OUT": 0.007}


def spef(nets):
    lines = ['*SPEF "IEEE 1481-1998"', "*C_UNIT 1 PF", "*NAME_MAP"]
    for i, n in enumerate(nets, 1):
        lines.append(f"*{i} {n}")
    for i, n in enumerate(nets, 1):
        lines.append(f"*D_NET *{i} {nets[n]}")
        lines.append("*END")
    return "\n".join(lines) + "\n"


def run(tmp_path, verilog=VERILOG, nets=NETS):
    files = {"r.v": verilog, "r.def": DEF, "r.spef": spef(nets), "kit.spice": KIT}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    out = tmp_path / "div.spice"
    p = subprocess.run([sys.executable, str(SCRIPT)] +
                       [str(tmp_path / n) for n in files] + [str(out)],
                       capture_output=True, text=True)
    return p, out


def test_intact_case_gives_every_net_its_wire(tmp_path):
    p, out = run(tmp_path)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert ".subckt yamaq_div3 CLK PD OUT RES1 RES0 VDD VSS" in text
    assert "Xu3 RES1 VSS VSS VDD VDD RES0 sky130_fd_sc_hd__inv_1" in text
    caps = {l.split()[1]: l.split()[3] for l in text.splitlines() if l.startswith("CW")}
    # 1 pF units in the SPEF, fF in the netlist: 0.005 pF is 5 fF, not 0.5 or 50
    assert caps == {"CLK": "1f", "EXTRA_IN": "6f", "EXTRA_OUT": "7f", "OUT": "3f",
                    "PD": "2f", "RES0": "5f", "RES1": "4f"}


def test_net_missing_from_the_spef_fails(tmp_path):
    nets = dict(NETS)
    del nets["EXTRA_OUT"]
    p, out = run(tmp_path, nets=nets)
    assert p.returncode != 0
    assert "EXTRA_OUT" in p.stderr and "D_NET" in p.stderr
    assert not out.exists()


@pytest.mark.parametrize("first, second", [("\\a.b ", "a_b"), ("a_b", "\\a.b ")])
def test_nets_that_collide_after_renaming_fail(tmp_path, first, second):
    # a.b and a_b are two routed nets; both would become the SPICE node a_b
    verilog = VERILOG.replace(".A(EXTRA_IN)", ".A(%s)" % first).replace(
        ".Y(EXTRA_OUT)", ".Y(%s)" % second)
    nets = dict(NETS)
    del nets["EXTRA_IN"], nets["EXTRA_OUT"]
    nets["a.b"] = 0.006
    nets["a_b"] = 0.007
    p, out = run(tmp_path, verilog=verilog, nets=nets)
    assert p.returncode != 0
    assert "after renaming" in p.stderr
    assert not out.exists()
