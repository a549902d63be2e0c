#!/usr/bin/env python3
"""Routed yamaq_div3 as a SPICE subcircuit of the kit's cells.

    python3 flow/v2spice.py ROUTED.v ROUTED.def ROUTED.spef KIT.spice OUT.spice

Reads the flow's routed netlist (6_final.v, which the flow writes without its
physical-only cells) and writes
`.subckt yamaq_div3 CLK PD OUT RES1 RES0 VDD VSS`: one X line per cell, its
pins in the order of the cell's .subckt in the kit's sky130_fd_sc_hd SPICE,
VPWR and VPB on VDD, VGND and VNB on VSS. Each routed net gets its extracted
wire capacitance (the *D_NET total of the flow's SPEF, OpenRCX, coupling
lumped to VSS) as one capacitor to VSS. An output pin that the netlist leaves
open gets a net of its own. Every cell of the routed layout (6_final.def) that
the Verilog leaves out must be empty in the kit's SPICE (taps and fill, with
no device): one that holds a device stops it. Anything it cannot read (a construct other than
ports, wires, assigns and named-pin instances, a cell the kit's SPICE lacks,
a pin of neither, a missing port, a routed net that the SPEF does not hold,
two nets whose names become one after renaming for SPICE) stops it with a
non-zero exit.
"""
import re
import sys

PORTS = ["CLK", "PD", "OUT", "RES1", "RES0"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def fail(msg):
    sys.exit("v2spice: " + msg)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def ident(tok):
    """A Verilog identifier as written (escaped ones lose the backslash)."""
    tok = tok.strip()
    return tok[1:] if tok.startswith("\\") else tok


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_kit(path):
    """Pins of each kit cell, and the cells whose subcircuit holds no device."""
    pins = {}
    devices = {}
    cell = None
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)$", line, re.I)
            if m:
                cell = m.group(1)
                pins[cell] = m.group(2).split()
                devices[cell] = 0
            elif re.match(r"\s*\.ends", line, re.I):
                cell = None
            elif cell and re.match(r"\s*[A-Za-z]", line):
                devices[cell] += 1
    if not pins:
        fail("no .subckt in " + path)
    return pins, {c for c, n in devices.items() if n == 0}


def read_def_cells(path):
    """(instance, master) of every component of the routed layout."""
    text = open(path).read()
    m = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        fail("no COMPONENTS in " + path)
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(1), re.M)
    if not comps:
        fail("no component read in " + path)
    return [(i.replace("\\", ""), c) for i, c in comps]


def read_verilog(path):
    text = strip_comments(open(path).read())
    m = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m or m.group(1) != "yamaq_div3":
        fail("no module yamaq_div3 in " + path)
    ports = [ident(p) for p in m.group(2).split(",")]
    body = m.group(3)
    alias = {}
    cells = []
    # statements end at ';' (escaped names end at a space and hold no ';')
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        if re.match(r"(input|output|inout|wire)\b", s):
            if "[" in s:
                fail("bus declaration not handled: " + s)
            continue
        a = re.match(r"assign\s+(\S+)\s*=\s*(\S+)$", s)
        if a:
            alias[ident(a.group(1))] = ident(a.group(2))
            continue
        c = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", s)
        if not c:
            fail("unparsed statement: " + s)
        conns = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", c.group(3)):
            conns[pin] = ident(net) if net.strip() else None
        if not conns and c.group(3).strip():
            fail("unparsed connections: " + s)
        cells.append((c.group(1), ident(c.group(2)), conns))
    return ports, alias, cells


def read_spef(path):
    names = {}
    caps = {}
    with open(path) as f:
        text = f.read()
    for idx, name in re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.M):
        names["*" + idx] = name.replace("\\", "")
    for ref, cap in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[names.get(ref, ref)] = float(cap)
    if not caps:
        fail("no *D_NET in " + path)
    if not re.search(r"^\*C_UNIT\s+1\s+PF", text, re.M):
        fail("SPEF capacitance unit is not 1 PF: " + path)
    return caps


def main():
    if len(sys.argv) != 6:
        fail("usage: v2spice.py ROUTED.v ROUTED.def ROUTED.spef KIT.spice OUT.spice")
    vpath, dpath, spath, kpath, opath = sys.argv[1:]
    kit, empty = read_kit(kpath)
    ports, alias, cells = read_verilog(vpath)
    in_verilog = {inst for _, inst, _ in cells}
    dropped = {}
    for inst, master in read_def_cells(dpath):
        if inst in in_verilog:
            continue
        if master not in empty:
            fail("%s (%s) is in the layout, not in the Verilog, and holds devices"
                 % (inst, master))
        dropped[master] = dropped.get(master, 0) + 1
    if len(in_verilog) + sum(dropped.values()) != len(read_def_cells(dpath)):
        fail("a Verilog cell is not in the layout")
    if sorted(ports) != sorted(PORTS):
        fail("ports %s, expected %s" % (ports, PORTS))
    caps = read_spef(spath)

    def net(n):
        seen = set()
        while n in alias and n not in seen:
            seen.add(n)
            n = alias[n]
        return n

    lines = []
    used = set()
    # SPICE name -> the routed net it stands for: two nets whose names differ
    # only in characters that SPICE names cannot hold would be shorted
    origin = {}

    def spice_net(n):
        sn = spice_name(n)
        if origin.setdefault(sn, n) != n:
            fail("nets %s and %s are both %s after renaming" % (origin[sn], n, sn))
        return sn
    for master, inst, conns in cells:
        if master not in kit:
            fail("cell %s (%s) is not in the kit's SPICE" % (master, inst))
        nodes = []
        for pin in kit[master]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in conns and conns[pin]:
                n = spice_net(net(conns[pin]))
                nodes.append(n)
                used.add(n)
            else:
                # an open pin: an output the design does not read, or a
                # dummy load's output; an open input would float
                nodes.append(spice_name("nc_%s_%s" % (inst, pin)))
        for pin in conns:
            if pin not in kit[master]:
                fail("pin %s of %s is not in the kit's %s" % (pin, inst, master))
        name = "X" + spice_name(inst)
        lines.append("%s %s %s" % (name, " ".join(nodes), master))
    names = [l.split()[0] for l in lines]
    if len(set(names)) != len(names):
        fail("instance names collide after renaming")
    for p in PORTS:
        if p not in used:
            fail("port %s reaches no cell" % p)

    out = []
    out.append("* yamaq_div3 as routed by the flow (flow/run.sh, flow/config.mk), written")
    out.append("* by flow/v2spice.py from %s: %d kit cells. Left out, as in the routed" % (vpath.split("/")[-1], len(lines)))
    out.append("* Verilog, the layout's cells with no device:")
    out.extend("*   %d %s" % (n, m) for m, n in sorted(dropped.items()))
    out.append("* Built file, never committed. Wire capacitance of each routed net from")
    out.append("* the flow's SPEF (OpenRCX, coupling lumped to VSS).")
    out.append(".subckt yamaq_div3 CLK PD OUT RES1 RES0 VDD VSS")
    out.extend(lines)
    k = 0
    in_spef = set()
    for n in sorted(caps):
        sn = spice_name(net(n))
        if sn not in used:
            fail("SPEF net %s is on no cell pin" % n)
        in_spef.add(sn)
    # every routed net has its wire: one that the SPEF lacks would simulate
    # with no wire capacitance at all
    missing = sorted(used - in_spef)
    if missing:
        fail("net %s is in no *D_NET of the SPEF" % ", ".join(missing))
    for n in sorted(caps):
        sn = spice_name(net(n))
        if caps[n] > 0:
            k += 1
            out.append("CW%d %s VSS %.4gf" % (k, sn, caps[n] * 1e3))
    out.append(".ends yamaq_div3")
    with open(opath, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
