"""Known-answer tests of the overstress post script (benches/overstress.py)."""
import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import overstress as o  # noqa: E402

NFET5 = "sky130_fd_pr__nfet_g5v0d10v5"
PFET5 = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# A small channel: the macro `yamaq` holds a leaf `yamaq_leaf` twice-deep
# (through `yamaq_mid`) and a kit standard cell. Known facts:
# - x1.xm.xa.mid sits between MA and MB (two channels, no gate): stack node;
# - x1.xm.xa.g3 has three channels on it: not a stack node;
# - x1.xm.xa.gnode is a gate: not a stack node;
# - `out` is a port of the macro: not a stack node although two channels share it;
# - x1.xm.xa.kx between the two 5 V devices M5A and M5B: a 5 V stack node;
# - MB's gate is the leaf port VB, which the level above ties to the mid-level
#   net vbias (x1.xm.vbias);
# - the macro's reset switch MR (5 V NMOS, ANODE to VSS, gate IN) and clamp P5
#   (5 V PMOS, ANODE to VDDH, gate OUT), for the break-before-make figure.
CELLS = f"""* cells of the test
.subckt yamaq_leaf IN OUT VB VDD VSS
XMA OUT IN mid VSS {NFET} w=1 l=0.15 $ top of the stack
XMB mid VB VSS VSS {NFET} w=1
+ l=0.15
XMC g3 IN VSS VSS {NFET} w=1 l=0.15
XMD g3 gnode VDD VDD {PFET} w=1 l=0.15
XME g3 IN VSS VSS {NFET} w=1 l=0.15
XMF gnode g3 VSS VSS {NFET} w=1 l=0.15
XMG gnode g3 VDD VDD {PFET} w=1 l=0.15
XM5A kx IN VSS VSS {NFET5} w=1 l=0.5
XM5B OUT gnode kx VSS {PFET5} w=1 l=0.5
CW mid VSS 1f
.ends yamaq_leaf
.subckt yamaq_mid IN OUT VDD VSS
XA IN OUT vbias VDD VSS yamaq_leaf
XBIAS vbias vbias VSS VSS {NFET} w=1 l=1
.ends yamaq_mid
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB {NFET} w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_1
.subckt yamaq IN OUT ANODE VDDH VDD VSS
XM IN OUT VDD VSS yamaq_mid
XMR ANODE IN VSS VSS {NFET5} w=4 l=0.5
XP5 ANODE OUT VDDH VDDH {PFET5} w=0.42 l=0.5
XINV OUT VSS VSS VDD VDD outb sky130_fd_sc_hd__inv_1
.ends yamaq
"""

RUN = """
* run at the corner
.include kit/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
VDD vdd 0 1.8
VDDH vddh 0 5
XDRV in 0 0 vdd vdd inb sky130_fd_sc_hd__inv_1
X1 inb out anode vddh vdd 0 yamaq
.control
save all
tran 10p 10n 0 0.2n
write overstress.raw
.endc
.end
"""


def write_run(d, cells=CELLS, run=RUN):
    (d / "cells.spice").write_text(cells)
    (d / "run.sp").write_text(run)


def parse(d):
    """The run folder's netlist, with the kit at d/kit."""
    return o.parse_netlist(str(d / "run.sp"), str(d / "kit"))


def write_raw(path, names, data):
    """An ngspice binary raw file of one real plot."""
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(np.ascontiguousarray(data, dtype="<f8").tobytes())


# ----------------------------------------------------------------- parser ----

def test_parser_flattens_classes_and_stack_nodes(tmp_path):
    write_run(tmp_path)
    nl = parse(tmp_path)
    # the kit's model library (here a path that does not exist) is not read
    assert nl.skipped == [str(tmp_path / "kit/sky130A/libs.tech/combined/continuous/models_fet.spice")]
    devices, others, ports = o.flatten(nl)
    by = {dv.name: dv for dv in devices}
    # the bench's inverter XDRV is outside the macro
    assert not any(n.startswith("xdrv") for n in by)
    assert set(by) == {"x1.xm.xa.xm" + s for s in "abcdefg"} | {
        "x1.xm.xa.xm5a", "x1.xm.xa.xm5b", "x1.xm.xbias", "x1.xinv.x0", "x1.xinv.x1",
        "x1.xmr", "x1.xp5"}
    ma, mb = by["x1.xm.xa.xma"], by["x1.xm.xa.xmb"]
    assert (ma.d, ma.g, ma.s, ma.b) == ("out", "inb", "x1.xm.xa.mid", "0")
    assert (mb.d, mb.g, mb.s) == ("x1.xm.xa.mid", "x1.xm.vbias", "0")
    assert by["x1.xm.xa.xm5b"].cls == "hv" and by["x1.xm.xa.xm5b"].model == PFET5
    assert ma.cls == "lv" and by["x1.xinv.x1"].cls == "lv"
    assert by["x1.xinv.x0"].std and not ma.std
    assert by["x1.xinv.x0"].d == "x1.outb"
    assert ports == {"inb", "out", "anode", "vddh", "vdd", "0"}
    assert ("x1.xm.xa.cw", ["x1.xm.xa.mid", "0"]) in others
    sn = o.stack_nodes(devices, ports)
    # the kit inverter's unloaded output is two channels and nothing else
    assert set(sn) == {"x1.xm.xa.mid", "x1.xm.xa.kx", "x1.outb"}
    assert {d.name for d in sn["x1.xm.xa.mid"]} == {"x1.xm.xa.xma", "x1.xm.xa.xmb"}
    assert o.tran_stop(nl.control) == pytest.approx(10e-9)
    assert o.bench_devices(nl) == ["xdrv (sky130_fd_sc_hd__inv_1)"]


def test_parser_reads_a_flat_extracted_level(tmp_path):
    # yamaq_mid as an extraction writes it: flat, the schematic's ports, inner
    # nets as xa_mid, devices renumbered, parasitic capacitors on every net
    flat = f""".subckt yamaq_mid IN OUT VDD VSS
X0 OUT IN xa_mid VSS {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 xa_mid vbias VSS VSS {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 vbias vbias VSS VSS {NFET} w=1 l=1
C0 xa_mid VSS 0.31f
C1 OUT VSS 1.2f
.ends
"""
    start = CELLS.index(".subckt yamaq_mid")
    end = CELLS.index(".ends yamaq_mid") + len(".ends yamaq_mid")
    write_run(tmp_path, cells=CELLS[:start] + flat + CELLS[end:])
    devices, _, ports = o.flatten(parse(tmp_path))
    by = {dv.name: dv for dv in devices}
    assert (by["x1.xm.x0"].d, by["x1.xm.x0"].s) == ("out", "x1.xm.xa_mid")
    assert by["x1.xm.x1"].g == "x1.xm.vbias"
    assert set(o.stack_nodes(devices, ports)) == {"x1.xm.xa_mid", "x1.outb"}


def test_parser_rejects_unparsed_line(tmp_path):
    write_run(tmp_path, cells=CELLS.replace("CW mid VSS 1f", "?? mid VSS"))
    with pytest.raises(o.OverstressError, match="unparsed"):
        parse(tmp_path)


def test_parser_rejects_unknown_element_and_mos_class(tmp_path):
    write_run(tmp_path, cells=CELLS.replace("CW mid VSS 1f", "BX mid VSS V=1"))
    with pytest.raises(o.OverstressError, match="not read inside the macro"):
        o.flatten(parse(tmp_path))
    write_run(tmp_path, cells=CELLS.replace(f"XMC g3 IN VSS VSS {NFET}",
                                            "XMC g3 IN VSS VSS sky130_fd_pr__nfet_03v3_nvt"))
    with pytest.raises(o.OverstressError, match="no limit"):
        o.flatten(parse(tmp_path))
    write_run(tmp_path, cells=CELLS.replace("yamaq_leaf\n.subckt yamaq_mid", "yamaq_leaf\n.subckt yamaq_midx"))
    with pytest.raises(o.OverstressError, match="neither defined"):
        o.flatten(parse(tmp_path))


def test_parser_rejects_missing_include_and_port_count(tmp_path):
    write_run(tmp_path, run=RUN.replace("cells.spice", "nocells.spice"))
    with pytest.raises(o.OverstressError, match="no such netlist"):
        parse(tmp_path)
    write_run(tmp_path, cells=CELLS.replace("XA IN OUT vbias VDD VSS yamaq_leaf",
                                            "XA IN OUT VDD VSS yamaq_leaf"))
    with pytest.raises(o.OverstressError, match="ports"):
        o.flatten(parse(tmp_path))


def test_empty_macro_fails(tmp_path):
    cells = ".subckt yamaq IN OUT ANODE VDDH VDD VSS\nR1 IN OUT 1k\n.ends yamaq\n" + \
        CELLS.split(".subckt yamaq IN")[0]
    write_run(tmp_path, cells=cells)
    with pytest.raises(o.OverstressError, match="no MOS"):
        o.flatten(parse(tmp_path))


# ---------------------------------------------------------- the maxima ----

def dev(name, cls, d, g, s):
    return o.Device(name, NFET5 if cls == "hv" else NFET, cls, d, g, s, "0", False)


def test_pair_maximum_terminals_and_order():
    # times in s; each pair has unequal extremes in its two orders, and each
    # pair's largest magnitude is in the order other than its name's (a
    # PMOS-like 3 ns point: gate and drain low, source high)
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    w = {"d": np.array([0.0, 5.3, 0.2, 0.1, 0.0]),
         "g": np.array([0.0, 1.2, 4.1, 0.0, 0.0]),
         "s": np.array([0.0, 0.4, 0.0, 5.2, 0.0]),
         "q": np.zeros(5)}
    devices = [dev("m1", "hv", "d", "g", "s"),
               dev("m0", "hv", "q", "q", "q"),
               dev("l1", "lv", "q", "q", "q"),
               dev("l2", "lv", "s", "q", "q")]
    res, tops = o.evaluate(devices, {}, t, lambda n: w[n], strict=False)
    # Vgs: 0.8, 4.1, -5.2 -> 5.2 at 3 ns (|Vgd| would give 4.1, |Vds| 5.1)
    assert res["hv_vgs_v"][0] == pytest.approx(5.2)
    assert res["hv_vgs_v"][1].startswith("m1 ")
    assert res["hv_vgs_v"][2] == pytest.approx(3e-9)
    # Vgd: -4.1, 3.9, -0.1 -> 4.1 at 1 ns
    assert res["hv_vgd_v"][0] == pytest.approx(4.1)
    assert res["hv_vgd_v"][2] == pytest.approx(1e-9)
    # Vds: 4.9, 0.2, -5.1 -> 5.1 at 3 ns
    assert res["hv_vds_v"][0] == pytest.approx(5.1)
    assert res["hv_vds_v"][2] == pytest.approx(3e-9)
    # the 1.8 V class sees only its own devices: l2's |Vds| is |V(s)|
    assert res["lv_vds_v"][0] == pytest.approx(5.2)
    assert res["lv_vds_v"][1].startswith("l2 ")
    assert res["lv_vgs_v"][0] == pytest.approx(0.0)
    assert [v for v, _, _ in tops["hv_vgs_v"]] == pytest.approx([5.2, 0.0])


def test_stack_node_figures_split_by_class():
    t = np.array([0.0, 1e-9, 2e-9])
    w = {"a": np.array([0.0, 2.5, 0.0]), "b": np.array([0.0, 4.0, 0.0]), "z": np.zeros(3)}
    d_hv, d_lv = dev("h", "hv", "z", "z", "z"), dev("l", "lv", "z", "z", "z")
    sn = {"a": (d_lv, d_hv), "b": (d_hv, dev("h2", "hv", "z", "z", "z"))}
    res, _ = o.evaluate([d_hv, d_lv], sn, t, lambda n: w[n], strict=True)
    assert res["stack_node_v"][0] == pytest.approx(2.5) and res["stack_node_v"][1].startswith("a ")
    assert res["stack_node_hv_v"][0] == pytest.approx(4.0)


def test_sustained_filter_on_known_pulses():
    ns = 1e-9
    # a 0.3 ns plateau at 5.2 V with a 0.05 ns spike to 6 V on top
    t = np.array([0, 1, 1.01, 1.1, 1.11, 1.16, 1.17, 1.31, 1.32, 3]) * ns
    x = np.array([0, 0, 5.2, 5.2, 6.0, 6.0, 5.2, 5.2, 0, 0])
    assert o.peak(t, x)[0] == 6.0
    v, start = o.sustained(t, x)
    assert v == pytest.approx(5.2)
    assert 1.01 * ns - 1e-15 <= start <= 1.21 * ns + 1e-15
    # a triangle 0 -> 2 V -> 0 over 1 ns each way: 0.1 ns around the top
    # stays above 2 - 2 V/ns x 0.05 ns = 1.9 V
    t = np.array([0, 1, 2, 3]) * ns
    x = np.array([0, 0, 2, 0])
    v, start = o.sustained(t, x)
    assert v == pytest.approx(1.9, abs=1e-9)
    assert start == pytest.approx(1.95 * ns)
    # a flat top of exactly 0.1 ns holds its level; one of 0.09 ns does not
    for width, want in ((0.1, 3.0), (0.09, None)):
        t = np.array([0, 1, 1.001, 1.001 + width, 1.002 + width, 3]) * ns
        x = np.array([0, 0, 3.0, 3.0, 0, 0])
        v, _ = o.sustained(t, x)
        if want:
            assert v == pytest.approx(want, abs=1e-9)
        else:
            assert v < 2.9


def test_sustained_matches_brute_force():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.005, 0.2, 400)) * 1e-9
    x = rng.normal(0, 1, 400)
    v, _ = o.sustained(t, x)
    tg = np.arange(t[0], t[-1] - 0.1e-9, 0.0005e-9)
    brute = max(np.interp(np.linspace(a, a + 0.1e-9, 201), t, x).min() for a in tg)
    assert brute - 1e-6 <= v <= brute + 0.02


# ---------------------------------------------------------------- the run ----

def good_run(d, avalanches=(2e-9, 8e-9)):
    """A run folder whose every net has a vector, with the bench's PD (released
    at 1 ns, entered at 4 ns, released at 7 ns) and LAT (a 0.5 ns avalanche at
    each of `avalanches`); returns the net order."""
    write_run(d)
    nl = parse(d)
    devices, _, ports = o.flatten(nl)
    nets = sorted({n for dv in devices for n in (dv.d, dv.g, dv.s)} - {"0"}) + ["pd", "lat"]
    t = np.linspace(0, 10e-9, 101)
    data = np.zeros((len(t), len(nets) + 1))
    data[:, 0] = t
    for k, n in enumerate(nets, 1):
        data[:, k] = 0.01 * k
    # MA's drain (the port `out`) at 2.2 V from 4 to 5 ns: lv |Vds| of MA
    data[(t >= 4e-9) & (t <= 5e-9), nets.index("out") + 1] = 2.2
    data[:, nets.index("pd") + 1] = np.where((t < 1e-9) | ((t >= 4e-9) & (t < 7e-9)), 1.8, 0.0)
    lat = np.zeros_like(t)
    for a in avalanches:
        lat[(t >= a) & (t < a + 0.5e-9)] = 1.0
    data[:, nets.index("lat") + 1] = lat
    write_raw(d / "overstress.raw", ["time"] + [f"v({n})" for n in nets], data)
    return nets


def test_run_prints_figures(tmp_path, capsys):
    good_run(tmp_path)
    assert o.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(figs) >= {"hv_vgs_v", "hv_vgd_v", "hv_vds_v", "lv_vgs_v", "lv_vgd_v",
                         "lv_vds_v", "stack_node_v", "stack_node_hv_v",
                         "lv_vds_sustained_v", "stack_node_sustained_v", "stack_nodes_hv", "bbm_v"}
    assert "left out of the figures" in out
    assert "1 avalanches before the power-down, 1 after it" in out
    assert "lv_vds_v worst: x1.xm.xa.xm" in out


def no_figure(capsys):
    out = capsys.readouterr().out
    assert "no figure printed" in out
    assert not any(" = " in line for line in out.splitlines())


def test_missing_raw_fails(tmp_path, capsys):
    good_run(tmp_path)
    os.remove(tmp_path / "overstress.raw")
    assert o.main([str(tmp_path)]) != 0
    no_figure(capsys)


def test_truncated_raw_fails(tmp_path, capsys):
    good_run(tmp_path)
    p = tmp_path / "overstress.raw"
    p.write_bytes(p.read_bytes()[:-8])
    assert o.main([str(tmp_path)]) != 0
    no_figure(capsys)


def test_garbled_raw_fails(tmp_path, capsys):
    good_run(tmp_path)
    (tmp_path / "overstress.raw").write_bytes(b"Title: x\nNo. Variables: zz\nBinary:\n" + b"\0" * 64)
    assert o.main([str(tmp_path)]) != 0
    no_figure(capsys)


def test_missing_vector_fails(tmp_path, capsys):
    nets = good_run(tmp_path)
    names, data = o.read_raw(str(tmp_path / "overstress.raw"))
    k = names.index("v(x1.xm.xa.mid)")
    write_raw(tmp_path / "overstress.raw", names[:k] + names[k + 1:], np.delete(data, k, axis=1))
    assert o.main([str(tmp_path)]) != 0
    no_figure(capsys)


def test_short_run_fails(tmp_path, capsys):
    good_run(tmp_path)
    names, data = o.read_raw(str(tmp_path / "overstress.raw"))
    write_raw(tmp_path / "overstress.raw", names, data[:50])
    assert o.main([str(tmp_path)]) != 0
    no_figure(capsys)


def test_garbled_netlist_fails(tmp_path, capsys):
    good_run(tmp_path)
    (tmp_path / "cells.spice").write_text(CELLS.replace(".ends yamaq_leaf", ""))
    assert o.main([str(tmp_path)]) != 0
    no_figure(capsys)


def test_idle_run_fails(tmp_path, capsys):
    good_run(tmp_path, avalanches=(2e-9,))
    assert o.main([str(tmp_path)]) != 0
    no_figure(capsys)


# ---- break-before-make of MR and P5 -------------------------------------------

def bbm_devices():
    return [dev("x1.xmr", "hv", "anode", "x1.g", "0"),
            dev("x1.xp5", "hv", "anode", "x1.pg", "vddh"),
            dev("x1.xmc", "hv", "anode", "vcas", "sense"),
            dev("x1.xl", "lv", "anode", "x1.g", "0")]


def bbm_wave(g, pg):
    t = np.linspace(0, 4e-9, 5)
    w = {"x1.g": np.array(g, float), "x1.pg": np.array(pg, float),
         "vddh": np.full(5, 5.0)}
    return t, (lambda n: w[n])


def test_bbm_known_overlap():
    # MR's gate 0 .. 1.8 .. 0; P5's gate 5 V (off) but 4.2 V at 2 ns (Vsg 0.8):
    # the lesser of the two drives peaks at 0.8 V at 2 ns
    t, v = bbm_wave([0, 1.8, 1.8, 0, 0], [5, 5, 4.2, 5, 5])
    devs = bbm_devices()
    devs[0].model, devs[1].model = NFET5, PFET5
    val, what, when = o.bbm(devs, t, v)
    assert val == pytest.approx(0.8) and when == pytest.approx(2e-9)
    assert "gate x1.g" in what and "x1.pg" in what


def test_bbm_takes_the_lesser_in_both_orders():
    devs = bbm_devices()
    devs[0].model, devs[1].model = NFET5, PFET5
    # MR's drive the lesser (0.3 V against Vsg 5 V) ...
    t, v = bbm_wave([0, 0.3, 0, 0, 0], [5, 0, 5, 5, 5])
    assert o.bbm(devs, t, v)[0] == pytest.approx(0.3)
    # ... and P5's the lesser (Vsg 0.3 V against 1.8 V)
    t, v = bbm_wave([0, 1.8, 0, 0, 0], [5, 4.7, 5, 5, 5])
    assert o.bbm(devs, t, v)[0] == pytest.approx(0.3)
    # apart in time: never both on, the figure stays at 0
    t, v = bbm_wave([1.8, 0, 0, 0, 0], [5, 5, 0, 5, 5])
    assert o.bbm(devs, t, v)[0] == pytest.approx(0.0)


def test_bbm_without_mr_or_p5_fails():
    devs = bbm_devices()
    devs[0].model, devs[1].model = NFET5, PFET5
    t, v = bbm_wave([0] * 5, [5] * 5)
    with pytest.raises(o.OverstressError, match="break-before-make"):
        o.bbm([d for d in devs if d.name != "x1.xmr"], t, v)
    with pytest.raises(o.OverstressError, match="break-before-make"):
        o.bbm([d for d in devs if d.name != "x1.xp5"], t, v)
    # MR's parts on two gate nets
    two = devs + [dev("x1.xmr2", "hv", "anode", "x1.other", "0")]
    two[-1].model = NFET5
    with pytest.raises(o.OverstressError, match="gate nets"):
        o.bbm(two, t, v)

