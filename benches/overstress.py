#!/usr/bin/env python3
"""Terminal-pair voltages of every MOS device of the YAMAQ macro over a run.

Post script of benches/overstress.sp. It reads the netlist that the run
simulated (run.sp in the run folder and the files it includes from there, in
practice cells.spice), flattens the hierarchy under every top-level instance
of the macro (subckt `yamaq`) into ngspice's node names (xdut.xfe.xq.nt), and
takes the node voltages from the run's binary raw file (overstress.raw). It
is called as

    python3 benches/overstress.py [RUNDIR]

with RUNDIR defaulting to $SIGNOFF_DIR. It prints, in volts, as
`name = number`:

    hv_vgs_v hv_vgd_v hv_vds_v   highest |Vgs|, |Vgd|, |Vds| of any MOS of the
                                 kit's 5 V class (g5v0d10v5) over the run
    lv_vgs_v lv_vgd_v lv_vds_v   the same for the 1.8 V class (01v8, 01v8_lvt,
                                 01v8_hvt, and the special_nfet_01v8 of the
                                 kit's flip-flops)
    stack_node_v                 highest voltage of a stack node with a 1.8 V
                                 device on it
    stack_node_hv_v              the same for stack nodes between two 5 V
                                 devices (only if the netlist has one)
    stack_nodes_hv               how many such nodes the netlist has (always)
    bbm_v                        break-before-make of the reset switch MR and
                                 the power-down clamp P5: the highest level,
                                 over the run, of the lesser of MR's gate drive
                                 (Vgs) and P5's (Vsg); both devices conduct at
                                 once only where it passes their thresholds

and for each of them NAME_sustained_v, the highest level that the same
quantity holds for at least 0.1 ns without a break, so that a sub-0.1 ns edge
overshoot can be told from a real level. Before the figures it prints, for
each figure, the device or node of its worst case and the time.

A stack node is a source/drain net shared by the channels of exactly two MOS
devices, with no MOS gate on it, that is no port of the macro and not ground.
Resistors and capacitors on the net are not counted either way (a wire or
parasitic capacitance does not make a node any less floating).

Scope: the figures count every MOS of the project's own cells below the
macro's instances. The kit's standard cells of the divider (sky130_fd_sc_hd__*,
simulated from their transistor netlists) are parsed and measured too, but
left out of the figures, which the script says: their worst cases are printed
as 'kit cells' lines for information (their inner nodes are the kit's design;
the flip-flops' bootstrapped nodes reach 2.2-2.4 V at 1.8-1.98 V). The bench's
own devices outside the macro (the PD buffer, the SPAD) are not counted, and
the script names them. A MOS of a kit class other than the two above, an element of
an unknown kind inside the macro, an unparsed line, a missing vector or
include, a failed or short simulation, a run that is not busy (no PD release,
power-down and second release with avalanches of the bench SPAD before and
after the power-down), or an empty device list exits non-zero and prints no
figure.

MR and P5 are found by what they connect, so that the schematic's and the
extracted netlist's names both serve: MR is every 5 V NMOS of the macro
between the bench's anode net and ground, P5 every 5 V PMOS between the anode
and the bench's VDDH net. None of either, or MR's parts on more than one gate
net, exits non-zero.

Why a raw file of every node: the deck cannot save only the devices' nets,
which come from this parse of the netlist as simulated, after the run; ngspice
writes every node (and the BSIM body nodes) of 1 us at a largest step of
0.2 ns in ~150 MB of doubles, which numpy reads at once, and which keeps every
accepted time point, so no edge is resampled away.
"""
import os
import re
import sys

import numpy as np

TOP_CELL = "yamaq"
RAW_NAME = "overstress.raw"
SUSTAIN_S = 0.1e-9

HV_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
LV_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
             "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
             "sky130_fd_pr__pfet_01v8_hvt",
             # the thin-oxide 1.8 V NMOS that the kit's flip-flops use in
             # their transmission gates: same oxide, same 1.8 V rating
             "sky130_fd_pr__special_nfet_01v8")
CLASS_OF = {m: "hv" for m in HV_MODELS}
CLASS_OF.update({m: "lv" for m in LV_MODELS})
# any other kit MOS has no limit here and stops the script
OTHER_MOS = re.compile(r"^sky130_fd_pr__(esd_|special_)?[np]fet")
# kit devices that are not MOS: their nodes are recorded, nothing else
KIT_OTHER = re.compile(r"^sky130_fd_pr__(res|cap|diode|npn|pnp|ind)_")
STD_CELL = re.compile(r"^sky130_fd_sc_")
GROUND = {"0", "gnd"}

FIGURES = [("hv", "vgs"), ("hv", "vgd"), ("hv", "vds"),
           ("lv", "vgs"), ("lv", "vgd"), ("lv", "vds")]

# dot-commands that carry no element: read past
DOT_SKIP = {".param", ".option", ".options", ".temp", ".ic", ".nodeset", ".func",
            ".model", ".save", ".meas", ".measure", ".tran", ".op", ".dc", ".ac",
            ".print", ".plot", ".title", ".csparam", ".width", ".end", ".probe"}


class OverstressError(Exception):
    pass


# ---------------------------------------------------------------- netlist ----

def _strip_comment(line):
    """Drop an ngspice end-of-line comment ($ or ; after white space)."""
    m = re.search(r"\s[$;]", line)
    return line[:m.start()] if m else line


def tokenize(line):
    """Split a card on white space, keeping {...}, (...) and quotes whole and
    joining `name = value` into one token."""
    line = re.sub(r"\s*=\s*", "=", line.strip())
    out, cur, depth, quote = [], "", 0, None
    for ch in line:
        if quote:
            cur += ch
            if ch == quote:
                quote = None
            continue
        if ch in "'\"":
            quote = ch
            cur += ch
        elif ch in "{(":
            depth += 1
            cur += ch
        elif ch in "})":
            depth -= 1
            cur += ch
        elif ch.isspace() and depth <= 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if quote or depth != 0:
        raise OverstressError(f"unbalanced brackets or quotes: {line!r}")
    if cur:
        out.append(cur)
    return out


def _skip_include(path, pdk_root):
    """Model libraries of the kit are not read: devices are known by name."""
    p = os.path.realpath(path)
    if pdk_root and p.startswith(os.path.realpath(pdk_root) + os.sep):
        return True
    return "/libs.tech/" in p


def read_cards(path, pdk_root, first_is_title=True, seen=None, skipped=None):
    """Cards of a netlist file and the files it includes, as (where, text):
    comments stripped, continuations joined, lower case, .control blocks
    kept aside as one ('control', lines) card."""
    seen = seen if seen is not None else set()
    skipped = skipped if skipped is not None else []
    rp = os.path.realpath(path)
    if rp in seen:
        raise OverstressError(f"{path}: included twice")
    seen.add(rp)
    if not os.path.isfile(path):
        raise OverstressError(f"{path}: no such netlist file")
    with open(path, errors="strict") as f:
        raw = f.read().splitlines()
    logical = []
    for n, line in enumerate(raw, 1):
        if first_is_title and n == 1:
            continue
        s = line.rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not logical:
                raise OverstressError(f"{path}:{n}: continuation with nothing before it")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + s.lstrip()[1:])
            continue
        logical.append((f"{path}:{n}", s))
    cards = []
    in_control = False
    control = []
    for where, text in logical:
        low = text.strip().lower()
        if in_control:
            if low.split()[0] == ".endc":
                cards.append((where, ("control", control)))
                in_control, control = False, []
            else:
                control.append(low)
            continue
        low = _strip_comment(" " + low).strip()
        if not low:
            continue
        head = low.split()[0]
        if head == ".control":
            in_control = True
            continue
        if head in (".include", ".inc"):
            arg = text.strip().split(None, 1)
            if len(arg) < 2:
                raise OverstressError(f"{where}: .include without a file")
            inc = arg[1].strip().strip("'\"")
            if not os.path.isabs(inc):
                inc = os.path.join(os.path.dirname(path), inc)
            if _skip_include(inc, pdk_root):
                skipped.append(inc)
                continue
            cards += read_cards(inc, pdk_root, False, seen, skipped)
            continue
        if head == ".lib":
            parts = text.strip().split()
            if len(parts) >= 3 and _skip_include(parts[1].strip("'\""), pdk_root):
                skipped.append(parts[1])
                continue
            raise OverstressError(f"{where}: .lib outside the kit's model libraries is not read: {text.strip()!r}")
        cards.append((where, low))
    if in_control:
        raise OverstressError(f"{path}: .control without .endc")
    return cards


class Netlist:
    """Subcircuit definitions and top-level cards of a simulated netlist."""

    def __init__(self):
        self.subckts = {}      # name -> (ports, [(where, tokens)])
        self.top = []          # [(where, tokens)]
        self.globals = set(GROUND)
        self.control = []      # lines of .control blocks
        self.skipped = []      # include files not read (kit models)
        self.notes = []        # what was read in a way worth saying


def parse_netlist(path, pdk_root=None):
    """Parse run.sp (and what it includes from the run folder)."""
    nl = Netlist()
    cards = read_cards(path, pdk_root, True, None, nl.skipped)
    cur, skipping = None, False
    for where, card in cards:
        if isinstance(card, tuple):
            nl.control += card[1]
            continue
        tok = tokenize(card)
        head = tok[0]
        if head == ".subckt":
            if cur is not None or skipping:
                raise OverstressError(f"{where}: nested .subckt")
            if len(tok) < 2:
                raise OverstressError(f"{where}: .subckt without a name")
            ports = []
            for t in tok[2:]:
                if t == "params:" or "=" in t:
                    break
                ports.append(t)
            cur = tok[1]
            if cur in nl.subckts:
                # ngspice takes the first definition and ignores a later one
                nl.notes.append(f"{where}: subckt {cur} defined again; the first definition is used, as ngspice does")
                cur = None
                skipping = True
                continue
            nl.subckts[cur] = (ports, [])
            continue
        if head == ".ends":
            if cur is None and not skipping:
                raise OverstressError(f"{where}: .ends outside a subckt")
            cur, skipping = None, False
            continue
        if skipping:
            continue
        if head == ".global":
            nl.globals.update(tok[1:])
            continue
        if head.startswith("."):
            if head not in DOT_SKIP:
                raise OverstressError(f"{where}: unparsed line: {card!r}")
            continue
        if not head[0].isalpha():
            raise OverstressError(f"{where}: unparsed line: {card!r}")
        (nl.top if cur is None else nl.subckts[cur][1]).append((where, tok))
    if cur is not None or skipping:
        raise OverstressError(f"{path}: a .subckt has no .ends")
    return nl


def _instance(where, tok):
    """Nodes and subckt name of an X card: the words before the first
    parameter (k=v or params:), the last of them the subckt."""
    words = tok[1:]
    for i, t in enumerate(words):
        if "=" in t or t == "params:":
            words = words[:i]
            break
    if len(words) < 2:
        raise OverstressError(f"{where}: unparsed instance: {' '.join(tok)!r}")
    return words[:-1], words[-1]


class Device:
    __slots__ = ("name", "model", "cls", "d", "g", "s", "b", "std")

    def __init__(self, name, model, cls, d, g, s, b, std):
        self.name, self.model, self.cls = name, model, cls
        self.d, self.g, self.s, self.b, self.std = d, g, s, b, std


def flatten(nl, top_cell=TOP_CELL):
    """MOS devices (hierarchical names, flat ngspice nets) under every
    top-level instance of top_cell, the other elements' nets, and the
    macro's port nets."""
    devices, others, ports = [], [], set()
    tops = []
    for where, tok in nl.top:
        if tok[0][0] == "x":
            nodes, sub = _instance(where, tok)
            if sub == top_cell:
                tops.append((tok[0], nodes, where))
    if not tops:
        raise OverstressError(f"no instance of the macro {top_cell!r} at the top level")
    if top_cell not in nl.subckts:
        raise OverstressError(f"the macro {top_cell!r} is not defined in the netlist")

    def net(local, prefix, portmap):
        if local in portmap:
            return portmap[local]
        if local in nl.globals:
            return "0" if local in GROUND else local
        return prefix + local

    def walk(sub, prefix, portmap, in_std, depth):
        if depth > 50:
            raise OverstressError(f"hierarchy deeper than 50 at {prefix}")
        for where, tok in nl.subckts[sub][1]:
            name = prefix + tok[0]
            kind = tok[0][0]
            if kind == "x":
                nodes, child = _instance(where, tok)
                flat = [net(n, prefix, portmap) for n in nodes]
                if child in nl.subckts:
                    cports = nl.subckts[child][0]
                    if len(cports) != len(flat):
                        raise OverstressError(
                            f"{where}: {len(flat)} nodes for {child}, which has {len(cports)} ports")
                    walk(child, name + ".", dict(zip(cports, flat)),
                         in_std or bool(STD_CELL.match(child)), depth + 1)
                elif child in CLASS_OF:
                    if len(flat) != 4:
                        raise OverstressError(f"{where}: MOS {child} with {len(flat)} nodes, not 4")
                    devices.append(Device(name, child, CLASS_OF[child], *flat, in_std))
                elif OTHER_MOS.match(child):
                    raise OverstressError(f"{where}: {child} is a MOS of a class with no limit here")
                elif KIT_OTHER.match(child):
                    others.append((name, flat))
                else:
                    raise OverstressError(f"{where}: {child} is neither defined nor a kit device")
            elif kind == "m":
                if len(tok) < 6:
                    raise OverstressError(f"{where}: unparsed MOS line")
                model = tok[5]
                if model not in CLASS_OF:
                    raise OverstressError(f"{where}: MOS model {model} of no known class")
                flat = [net(n, prefix, portmap) for n in tok[1:5]]
                devices.append(Device(name, model, CLASS_OF[model], *flat, in_std))
            elif kind in "rcld":
                if len(tok) < 3:
                    raise OverstressError(f"{where}: unparsed line: {' '.join(tok)!r}")
                others.append((name, [net(n, prefix, portmap) for n in tok[1:3]]))
            else:
                raise OverstressError(
                    f"{where}: element {tok[0]} of a kind not read inside the macro")

    for inst, nodes, where in tops:
        mports = nl.subckts[top_cell][0]
        if len(mports) != len(nodes):
            raise OverstressError(f"{where}: {len(nodes)} nodes for {top_cell}, which has {len(mports)} ports")
        flat = ["0" if n in GROUND else n for n in nodes]
        ports.update(flat)
        walk(top_cell, inst + ".", dict(zip(mports, flat)), False, 0)
    if not devices:
        raise OverstressError("no MOS device under the macro")
    return devices, others, ports


def stack_nodes(devices, ports):
    """{net: (device, device)} for every stack node (module docstring)."""
    chan, gates = {}, set()
    for dv in devices:
        for n in {dv.d, dv.s}:
            chan.setdefault(n, []).append(dv)
        gates.add(dv.g)
    out = {}
    for n, devs in chan.items():
        if len(devs) == 2 and n not in gates and n not in ports and n not in GROUND:
            out[n] = (devs[0], devs[1])
    return out


def bench_devices(nl, top_cell=TOP_CELL):
    """Names of top-level subckt instances other than the macro (bench parts)."""
    names = []
    for where, tok in nl.top:
        if tok[0][0] == "x":
            _, sub = _instance(where, tok)
            if sub != top_cell:
                names.append(f"{tok[0]} ({sub})")
    return names


# -------------------------------------------------------------- waveforms ----

def read_raw(path):
    """ngspice binary raw file of one real plot: (names, data[points, vars])."""
    if not os.path.isfile(path):
        raise OverstressError(f"{path}: no raw file (did the simulation run?)")
    with open(path, "rb") as f:
        blob = f.read()
    key = b"Binary:\n"
    i = blob.find(key)
    if i < 0:
        raise OverstressError(f"{path}: not a binary raw file")
    try:
        head = blob[:i].decode("ascii")
    except UnicodeDecodeError:
        raise OverstressError(f"{path}: garbled raw header") from None
    nvar = npts = None
    names, in_vars, flags = [], False, ""
    for line in head.splitlines():
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4:
                raise OverstressError(f"{path}: garbled variable line {line!r}")
            names.append(parts[2])
    if nvar is None or npts is None or len(names) != nvar:
        raise OverstressError(f"{path}: garbled raw header")
    if flags != "real":
        raise OverstressError(f"{path}: flags {flags!r}, a real transient plot expected")
    body = blob[i + len(key):]
    if len(body) != nvar * npts * 8:
        raise OverstressError(f"{path}: {len(body)} bytes of data, the header says "
                              f"{nvar} x {npts} doubles (truncated, or more than one plot)")
    data = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    if names[0] != "time":
        raise OverstressError(f"{path}: first variable {names[0]!r}, not time")
    return names, data


def tran_stop(control):
    """Stop time (s) of the single `tran` of the deck's .control block."""
    stops = []
    for line in control:
        t = line.split()
        if t and t[0] == "tran":
            if len(t) < 3:
                raise OverstressError(f"unparsed tran line {line!r}")
            stops.append(spice_number(t[2]))
    if len(stops) != 1:
        raise OverstressError(f"{len(stops)} tran commands in the deck, one expected")
    return stops[0]


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(s):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", s.lower())
    if not m:
        raise OverstressError(f"not a number: {s!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


# ------------------------------------------------------------- the maxima ----

def peak(t, x):
    """(highest value, its time) of samples x at times t."""
    k = int(np.argmax(x))
    return float(x[k]), float(t[k])


def _range_min_table(x):
    levels = [x]
    w = 1
    while 2 * w <= len(x):
        prev = levels[-1]
        levels.append(np.minimum(prev[:-w], prev[w:]))
        w *= 2
    return levels


def _range_min(levels, lo, hi):
    """min of x[lo..hi] (inclusive) for arrays lo, hi; +inf where lo > hi."""
    n = hi - lo + 1
    ok = n > 0
    n = np.where(ok, n, 1)
    lv = np.floor(np.log2(n)).astype(int)
    out = np.full(lo.shape, np.inf)
    for j in np.unique(lv[ok]):
        sel = ok & (lv == j)
        a = levels[j]
        out[sel] = np.minimum(a[lo[sel]], a[hi[sel] - (1 << j) + 1])
    return out


def sustained(t, x, tau=SUSTAIN_S):
    """(level, start time): the highest level L such that x >= L without a
    break over some interval of length tau, x linear between samples.

    That is max over t0 of min(x on [t0, t0 + tau]). Between consecutive
    candidates (the sample times and the sample times less tau) no sample
    enters or leaves the window, so the window's ends move along straight
    lines and its inner samples are fixed: the maximum lies at a candidate
    or where the two ends cross. Exact for linear interpolation."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(t) < 2 or t[-1] - t[0] < tau:
        raise OverstressError("waveform shorter than the sustain window")
    c = np.union1d(t, t - tau)
    c = c[(c >= t[0]) & (c <= t[-1] - tau)]
    levels = _range_min_table(x)
    # closed window at each candidate
    lo = np.searchsorted(t, c, side="left")
    hi = np.searchsorted(t, c + tau, side="right") - 1
    g = np.minimum(np.minimum(np.interp(c, t, x), np.interp(c + tau, t, x)),
                   _range_min(levels, lo, hi))
    best = int(np.argmax(g))
    best_v, best_t = float(g[best]), float(c[best])
    # crossings of the two ends inside each interval between candidates
    a, b = c[:-1], c[1:]
    xa1, xb1 = np.interp(a, t, x), np.interp(b, t, x)
    xa2, xb2 = np.interp(a + tau, t, x), np.interp(b + tau, t, x)
    d_a, d_b = xa1 - xa2, xb1 - xb2
    cross = (d_a * d_b < 0)
    if np.any(cross):
        a, b = a[cross], b[cross]
        xa1, xb1, d_a, d_b = xa1[cross], xb1[cross], d_a[cross], d_b[cross]
        f = d_a / (d_a - d_b)
        tc = a + f * (b - a)
        lc = xa1 + f * (xb1 - xa1)
        # inner samples of the open interval: fixed over (a, b)
        ilo = np.searchsorted(t, b, side="left")
        ihi = np.searchsorted(t, a + tau, side="right") - 1
        gc = np.minimum(lc, _range_min(levels, ilo, ihi))
        k = int(np.argmax(gc))
        if gc[k] > best_v:
            best_v, best_t = float(gc[k]), float(tc[k])
    return best_v, best_t


def pair(v, a, b):
    """|V(a) - V(b)| over the run."""
    return np.abs(v(a) - v(b))


# ------------------------------------------------------------------- main ----

def sustained_name(fig):
    """hv_vgs_v -> hv_vgs_sustained_v"""
    return fig[:-len("_v")] + "_sustained_v"


def evaluate(devices, snodes, t, v, strict=True):
    """Worst cases of one set of devices and stack nodes:
    {figure: (value, what, time_s)} for the peak and the sustained value of
    each figure, and {figure: [(value, what, time_s)]}, the five highest
    peaks. strict: a figure with no device of its class is an error."""
    res, tops = {}, {}
    terms = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}
    for cls, q in FIGURES:
        fig = f"{cls}_{q}_v"
        a_t, b_t = terms[q]
        items = [(pair(v, getattr(dv, a_t), getattr(dv, b_t)), f"{dv.name} ({dv.model})")
                 for dv in devices if dv.cls == cls]
        if not items:
            if strict:
                raise OverstressError(f"{fig}: no device of its class")
            continue
        _worst(t, fig, items, res, tops)
    for fig, want in (("stack_node_v", "lv"), ("stack_node_hv_v", "hv")):
        items = [(v(n), f"{n} (between {d1.name} and {d2.name})")
                 for n, (d1, d2) in sorted(snodes.items())
                 if ("lv" if "lv" in (d1.cls, d2.cls) else "hv") == want]
        if not items:
            if strict and want == "lv":
                raise OverstressError("no stack node with a 1.8 V device")
            continue
        _worst(t, fig, items, res, tops)
    return res, tops


def _worst(t, fig, items, res, tops):
    """Peak and sustained worst cases of waveforms [(w, what)] into res, tops."""
    peaks = sorted(((peak(t, w), what, w) for w, what in items), key=lambda p: -p[0][0])
    (pv, pt), what, _ = peaks[0]
    res[fig] = (pv, what, pt)
    tops[fig] = [(p[0][0], p[1], p[0][1]) for p in peaks[:5]]
    # a waveform whose peak is below the best sustained value so far cannot
    # beat it: the peaks are sorted, so the search stops there
    best = (-np.inf, "", 0.0)
    for (p, _), what, w in peaks:
        if p <= best[0]:
            break
        sv, st = sustained(t, w)
        if sv > best[0]:
            best = (sv, what, st)
    res[sustained_name(fig)] = best


def _crossings(t, x, level):
    """Times of rises and of falls of x through level."""
    up = np.where((x[:-1] < level) & (x[1:] >= level))[0]
    dn = np.where((x[:-1] >= level) & (x[1:] < level))[0]
    return t[up + 1], t[dn + 1]


ANODE_NET = "anode"
VDDH_NET = "vddh"


def bbm(devices, t, v):
    """Break-before-make of MR (5 V NMOS, anode to ground) and P5 (5 V
    PMOS, anode to VDDH): the highest level over the run of the lesser of
    MR's Vgs and P5's Vsg, and its time."""
    def ends(dv):
        return {dv.d, dv.s}
    mr = [dv for dv in devices if dv.cls == "hv" and "nfet" in dv.model
          and ends(dv) == {ANODE_NET, "0"}]
    p5 = [dv for dv in devices if dv.cls == "hv" and "pfet" in dv.model
          and ends(dv) == {ANODE_NET, VDDH_NET}]
    if not mr or not p5:
        raise OverstressError(f"break-before-make: {len(mr)} 5 V NMOS between {ANODE_NET} and "
                              f"ground, {len(p5)} 5 V PMOS between {ANODE_NET} and {VDDH_NET}")
    gates = {dv.g for dv in mr}
    if len(gates) != 1:
        raise OverstressError(f"break-before-make: MR's parts sit on {len(gates)} gate nets: "
                              + " ".join(sorted(gates)))
    vmr = v(mr[0].g)
    vp5 = np.max(np.vstack([v(VDDH_NET) - v(dv.g) for dv in p5]), axis=0)
    both = np.minimum(vmr, vp5)
    k = int(np.argmax(both))
    what = (f"MR ({len(mr)} part(s), gate {mr[0].g}) and P5 ({len(p5)} part(s), gate "
            + " ".join(sorted({dv.g for dv in p5})) + ")")
    return float(both[k]), what, float(t[k])


def busy_run(t, v):
    """Check that the run did what the deck means: PD released, entered and
    released again, with avalanches of the bench SPAD (its latch LAT) before
    the power-down and after it. Returns a line that says so."""
    if t[-1] <= t[0]:
        raise OverstressError("an empty run")
    try:
        pd, lat = v("pd"), v("lat")
    except KeyError as e:
        raise OverstressError(f"the bench's net {e} has no vector") from None
    pd_up, pd_dn = _crossings(t, pd, 0.5 * float(np.max(pd)))
    if len(pd_dn) < 2 or len(pd_up) < 1 or not pd_dn[0] < pd_up[0] < pd_dn[1]:
        raise OverstressError("the run has no PD release, power-down and second release")
    av, _ = _crossings(t, lat, 0.5)
    before = int(np.sum((av > pd_dn[0]) & (av < pd_up[0])))
    after = int(np.sum(av > pd_dn[1]))
    if before == 0 or after == 0:
        raise OverstressError(f"the run is not busy: {before} avalanches before the "
                              f"power-down, {after} after it")
    return (f"PD released at {pd_dn[0]*1e9:.1f} ns, entered at {pd_up[0]*1e9:.1f} ns, "
            f"released at {pd_dn[1]*1e9:.1f} ns; {before} avalanches before the "
            f"power-down, {after} after it")


def run(rundir, pdk_root=None):
    """Every check and measurement; returns the lines to print, figures last."""
    runsp = os.path.join(rundir, "run.sp")
    nl = parse_netlist(runsp, pdk_root)
    devices, others, ports = flatten(nl)
    snodes = stack_nodes(devices, ports)
    stop = tran_stop(nl.control)
    rawp = os.path.join(rundir, RAW_NAME)
    if os.path.isfile(rawp) and os.path.getmtime(rawp) < os.path.getmtime(runsp):
        raise OverstressError(f"{rawp} is older than {runsp}")
    names, data = read_raw(rawp)
    t = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise OverstressError(f"{rawp}: a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise OverstressError(f"{rawp}: time does not rise")
    if t[-1] < stop * (1 - 1e-6):
        raise OverstressError(f"{rawp}: the run ends at {t[-1]*1e9:.3f} ns of {stop*1e9:.3f} ns")
    col = {n.lower(): k for k, n in enumerate(names)}
    need = set()
    for dv in devices:
        need.update((dv.d, dv.g, dv.s))
    need.update(snodes)
    missing = sorted(n for n in need if n not in GROUND and f"v({n})" not in col)
    if missing:
        raise OverstressError(f"{len(missing)} nets have no vector in {rawp}: "
                              + " ".join(missing[:20]) + (" ..." if len(missing) > 20 else ""))
    zero = np.zeros_like(t)

    def v(n):
        return zero if n in GROUND else data[:, col[f"v({n})"]]

    activity = busy_run(t, v)
    own = [dv for dv in devices if not dv.std]
    std = [dv for dv in devices if dv.std]
    own_sn = {n: d for n, d in snodes.items() if not (d[0].std and d[1].std)}
    std_sn = {n: d for n, d in snodes.items() if d[0].std and d[1].std}
    res, tops = evaluate(own, own_sn, t, v, strict=True)
    sres, _ = evaluate(std, std_sn, t, v, strict=False)

    lines = []
    n_hv = sum(dv.cls == "hv" for dv in own)
    n_shv = sum(d1.cls == d2.cls == "hv" for d1, d2 in own_sn.values())
    lines.append(f"overstress: {len(own)} MOS in the project's own cells: {n_hv} of the 5 V class, "
                 f"{len(own) - n_hv} of the 1.8 V class; {len(own_sn)} stack nodes, {n_shv} of "
                 f"them between two 5 V devices")
    lines.append(f"overstress: the divider's kit standard cells (sky130_fd_sc_*: {len(std)} MOS, "
                 f"{len(std_sn)} stack nodes) are left out of the figures; their worst cases, "
                 f"for information, follow as 'kit cells' lines")
    bench = bench_devices(nl)
    if bench:
        lines.append("overstress: bench parts outside the macro not counted: " + ", ".join(bench))
    lines += [f"overstress: {n}" for n in nl.notes]
    lines.append(f"overstress: kit model libraries not read (devices known by name): {len(nl.skipped)} files")
    lines.append("overstress: run: " + activity)
    lines.append(f"overstress: {len(t)} time points to {t[-1]*1e9:.3f} ns; "
                 f"sustained: the highest level held for at least {SUSTAIN_S*1e9:g} ns")
    for fig in tops:
        for val, what, when in tops[fig]:
            lines.append(f"overstress: top of {fig}: {val:.4f} V at {when*1e9:.3f} ns, {what}")
    for fig, (val, what, when) in sres.items():
        kind = "window from" if fig.endswith("_sustained_v") else "at"
        lines.append(f"overstress: kit cells, not a figure: {fig} {val:.4f} V, {what}, {kind} {when*1e9:.3f} ns")
    figs = []
    for base in [f"{c}_{q}_v" for c, q in FIGURES] + ["stack_node_v", "stack_node_hv_v"]:
        for fig in (base, sustained_name(base)):
            if fig not in res:
                continue
            val, what, when = res[fig]
            kind = "window from" if fig.endswith("_sustained_v") else "at"
            lines.append(f"overstress: {fig} worst: {what}, {kind} {when*1e9:.3f} ns, {val:.4f} V")
            figs.append(f"{fig} = {val:.4f}")
    figs.append(f"stack_nodes_hv = {n_shv}")
    bv, bwhat, bwhen = bbm(own, t, v)
    lines.append(f"overstress: break-before-make: {bwhat}: the lesser of their gate drives "
                 f"peaks at {bv:.4f} V at {bwhen*1e9:.3f} ns")
    figs.append(f"bbm_v = {bv:.4f}")
    return lines + figs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rundir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not rundir:
        print("overstress: no run folder (argument or SIGNOFF_DIR)")
        return 2
    try:
        lines = run(rundir, os.environ.get("PDK_ROOT"))
    except (OverstressError, OSError, ValueError) as e:
        print(f"overstress: {e}; no figure printed")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
