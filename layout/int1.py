import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
CELLS = [ROOT / "cells" / n for n in ("int1.sp", "ota1.sp", "trim.sp")]

ACT, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
SAL, EXTB, PRES = (28, 0), (111, 0), (128, 0)
MET = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM, VMIM, TV1, TM1 = (36, 0), (129, 0), (125, 0), (126, 0)
LABEL = 25

PITCH = 0.6      # stubs within a slot
TP = 0.8         # tracks and trunks: 0.5 um apart, a third of the coupling at minimum space
GRID = 0.005
LU = 20.0        # LU.a, LU.b: every part of a FET's Activ within 20 um of a tie

top = gdstk.Cell("int1")


def g(v):
    return round(v / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def sq(layer, x, y, size):
    x, y = g(x), g(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, lo, hi):
    """Via stack from metal lo to metal hi, landing pads 0.3 x 0.5 on the metals between"""
    for k in range(lo, hi):
        sq(VIA[k], x, y, 0.19)
        if k > lo:
            box(MET[k], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


# NETLIST

def parse(path):
    subs, cur = {}, None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt":
            cur = subs.setdefault(tok[1], {"ports": tok[2:], "devs": []})
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0] in "Xx":
            nodes = [t for t in tok[1:] if "=" not in t]
            par = dict(t.split("=") for t in tok[1:] if "=" in t)
            cur["devs"].append((tok[0], nodes[:-1], nodes[-1], par))
    return subs


def um(v):
    v = v.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}.get(v[-1], None)
    return float(v[:-1]) * scale if scale else float(v) * 1e6


SUBS = {}
for p in CELLS:
    SUBS.update(parse(p))


def flatten(name, prefix, netmap):
    sub = SUBS[name]
    out = []
    for dname, nodes, model, par in sub["devs"]:
        mapped = [netmap.get(n, prefix + n) for n in nodes]
        if model in SUBS:
            out += flatten(model, prefix + dname + ".", dict(zip(SUBS[model]["ports"], mapped)))
        elif model != "cparasitic":
            out.append((prefix + dname, mapped, model, par))
    return out


PORTS = SUBS["int1"]["ports"]
DEVS = {d[0]: d for d in flatten("int1", "", {p: p for p in PORTS})}

# ROUTING BOOK: stubs per row channel, then tracks and trunks

rows = []          # each: {"name", "stubs": [(x, y_from, net, layer)], "top": y}


def new_row(name):
    rows.append({"name": name, "stubs": []})
    return rows[-1]


def stub(row, x, y, net, layer):
    row["stubs"].append((g(x), g(y), net, layer))


# MOS

def mos(row, X, y0, name, part=None):
    """One device, or part of its fingers (LVS merges the parts again)"""
    _, (d, gn, s, b), model, par = DEVS[name]
    pmos = "pmos" in model
    w, l, ng = um(par["w"]), um(par["l"]), int(par.get("ng", 1))
    wf = g(w / ng)
    ng = part or ng
    step = g(0.38 + l)
    ax = X + 0.45
    aw = ng * step + 0.3
    box(ACT, ax, y0, ax + aw, y0 + wf)
    if pmos:
        box(PSD, ax - 0.18, y0 - 0.3, ax + aw + 0.18, y0 + wf + 0.3)
    n = max(1, int((wf - 0.3) / 0.36) + 1)
    c0 = y0 + wf / 2 - (n - 1) * 0.36 / 2
    ym = g(y0 + wf / 2)
    # stubs 0.9 um apart, the gate's outermost (at 0.6 um, 14 fF from cm to ta and tb)
    gx, sx = X + 0.3, X + 1.2
    dlo, dhi = 1e9, -1e9
    gates = []
    for i in range(ng + 1):
        xi = ax + i * step
        for k in range(n):
            sq(CONT, xi + 0.15, c0 + k * 0.36, 0.16)
        if i % 2 == 0:
            box(MET[1], xi + 0.07, y0 - 0.77, xi + 0.23, y0 + wf)
            slast = xi + 0.23
        else:
            box(MET[1], xi + 0.07, y0 - (0.2 if wf < 0.8 else 0.0), xi + 0.23, y0 + wf)  # M1.d: 0.09 um2
            box(MET[1], xi + 0.045, ym - 0.145, xi + 0.255, ym + 0.145)
            sq(VIA[1], xi + 0.15, ym, 0.19)
            dlo, dhi = min(dlo, xi + 0.15), max(dhi, xi + 0.15)
        if i < ng:
            gxi = xi + 0.34
            box(POLY, gxi, y0 - 0.18, gxi + l, y0 + wf + 0.18)
            gates.append(gxi + l / 2)
    dx = g(dhi) if dhi > X + 2.4 else X + 2.1
    box(MET[1], min(sx - 0.15, ax + 0.07), y0 - 0.77, max(sx + 0.15, slast), y0 - 0.55)
    box(MET[2], min(dlo - 0.15, dx - 0.5), ym - 0.12, max(dhi, dx) + 0.15, ym + 0.12)
    box(POLY, gates[0] - max(l / 2 + 0.085, 0.15), y0 + wf + 0.18, gates[-1] + max(l / 2 + 0.085, 0.15), y0 + wf + 0.54)
    for gc in gates:
        sq(CONT, gc, y0 + wf + 0.36, 0.16)
    box(MET[1], min(gates[0] - 0.13, gx - 0.15), y0 + wf + 0.25, max(gates[-1] + 0.13, gx + 0.3), y0 + wf + 0.47)
    via(sx, y0 - 0.66, 1, 3)
    via(gx, y0 + wf + 0.36, 1, 3)
    via(dx, ym, 2, 3)
    stub(row, sx, y0 - 0.66, s, 3)
    stub(row, gx, y0 + wf + 0.36, gn, 3)
    stub(row, dx, ym, d, 3)
    width = max(aw + 0.45, 2.25) + 0.55
    return width, wf + 0.61, (ax, ax + aw, wf)


def taps(row, x0, x1, y0, net, ntype):
    """Tie strip under a row: ptap (vss) or ntap (well), contacts every 0.5 um"""
    box(ACT, x0, y0 - 1.45, x1, y0 - 1.15)
    box(MET[1], x0, y0 - 1.45, x1, y0 - 1.15)
    if not ntype:
        box(PSD, x0 - 0.03, y0 - 1.48, x1 + 0.03, y0 - 1.12)
    x = x0 + 0.15
    while x + 0.15 <= x1 - 0.07 + 1e-9:
        sq(CONT, x, y0 - 1.3, 0.16)
        x += 0.5
    via(x0 + 0.3, y0 - 1.3, 1, 3)
    stub(row, x0 + 0.3, y0 - 1.3, net, 3)


def tie_column(x0, y0, y1, ntype):
    """Tie column from the row strip up beside a device that the strip alone leaves out of LU reach"""
    box(ACT, x0, y0 - 1.45, x0 + 0.3, y1)
    box(MET[1], x0, y0 - 1.45, x0 + 0.3, y1)
    if not ntype:
        box(PSD, x0 - 0.03, y0 - 1.48, x0 + 0.33, y1 + 0.03)
    y = y0 - 0.8
    while y + 0.15 <= y1 - 0.07 + 1e-9:
        sq(CONT, x0 + 0.15, y, 0.16)
        y += 0.5
    return x0 + 0.3


def mos_row(name, y0, groups):
    """groups: [(well net or None, [device names])]; returns the row's top"""
    row = new_row(name)
    X, height = 0.0, 0.0
    for well, names in groups:
        gx0 = X
        X += 1.0
        for nm in names:
            model = "column" if isinstance(nm, tuple) and len(nm) == 5 else DEVS[base(nm)][2]
            if model == "column":
                w, h = cap_col(row, X, y0, nm)
            elif model == "rppd":
                w, h = res_slot(row, X, y0, nm)
            elif model == "cap_cmim":
                w, h = cap_col(row, X, y0, cap(nm))
            else:
                w, h, (_, a1, wf) = mos(row, X, y0, *(nm if isinstance(nm, tuple) else (nm,)))
                if wf + 1.15 > LU:  # the strip's edge 1.15 um below
                    w = max(w, tie_column(a1 + 0.45, y0, y0 + wf, well is not None) + 0.25 - X)
            X += w
            height = max(height, h)
        if well is None:
            taps(row, gx0 + 0.15, X - 0.3, y0, "vss", False)
        else:
            taps(row, gx0 + 0.15, X - 0.3, y0, well, True)
            maxwf = max(um(DEVS[n][3]["w"]) / int(DEVS[n][3].get("ng", 1)) for n in map(base, names))
            box(NWELL, gx0 - 0.2, y0 - 1.75, X - 0.05, y0 + maxwf + 0.5)
        X += 2.6 if well else 0.6
    row["x1"] = X
    row["top"] = y0 + height
    return row


# RESISTORS

def res_row(name, y0, names):
    row = new_row(name)
    X, height = 0.0, 0.0
    for nm in names:
        w, h = res_slot(row, X, y0, nm)
        X += w
        height = max(height, h)
    row["x1"] = X
    row["top"] = y0 + height
    return row


def res_slot(row, X, y0, nm):
    _, (a, b, _bulk), _, par = DEVS[nm]
    w, l = um(par["w"]), um(par["l"])
    x0 = X + 0.75
    box(POLY, x0, y0 - 0.43, x0 + w, y0 + l + 0.43)
    box(PRES, x0, y0, x0 + w, y0 + l)
    box(SAL, x0 - 0.2, y0, x0 + w + 0.2, y0 + l)
    box(PSD, x0 - 0.18, y0 - 0.61, x0 + w + 0.18, y0 + l + 0.61)
    box(PSD, x0 - 0.2, y0, x0 + w + 0.2, y0 + l)
    box(EXTB, x0 - 0.18, y0 - 0.61, x0 + w + 0.18, y0 + l + 0.61)
    box(EXTB, x0 - 0.2, y0, x0 + w + 0.2, y0 + l)
    nc = max(1, int((w - 0.14 - 0.16) / 0.36) + 1)
    cx0 = x0 + w / 2 - (nc - 1) * 0.18
    for k in range(nc):
        sq(CONT, cx0 + k * 0.36, y0 - 0.28, 0.16)
        sq(CONT, cx0 + k * 0.36, y0 + l + 0.28, 0.16)
    sxa, sxb = X + 0.3, x0 + w + 0.45
    box(MET[1], sxa - 0.15, y0 - 0.43, x0 + w - 0.02, y0 - 0.13)
    box(MET[1], x0 + 0.02, y0 + l + 0.13, sxb + 0.15, y0 + l + 0.43)
    via(sxa, y0 - 0.28, 1, 3)
    via(sxb, y0 + l + 0.28, 1, 3)
    stub(row, sxa, y0 - 0.28, a, 3)
    stub(row, sxb, y0 + l + 0.28, b, 3)
    return sxb + 1.2 - X, l + 0.7


# MIM COLUMNS

def cap_row(name, y0, columns):
    """columns: [(top net, bottom net, w, l, units)]; units stacked upward, shared plates a column"""
    row = new_row(name)
    X, height = 0.0, 0.0
    for col in columns:
        w, h = cap_col(row, X, y0, col)
        X += w
        height = max(height, h)
    row["x1"] = X
    row["top"] = y0 + height
    return row


def cap_col(row, X, y0, col):
    tnet, bnet, w, l, nu = col
    x0 = X + 1.0
    yt = y0 + nu * l + (nu - 1) * 0.6
    for k in range(nu):
        yb = y0 + k * (l + 0.6)
        box(MIM, x0, yb, x0 + w, yb + l)
        nv = 1
        nh = max(1, int((l - 1.38 - 0.42) / 1.26) + 1)
        for i in range(nv):
            for j in range(nh):
                sq(VMIM, x0 + w / 2 + (i - (nv - 1) / 2) * 1.26, yb + l / 2 + (j - (nh - 1) / 2) * 1.26, 0.42)
    box(MET[5], x0 - 0.6, y0 - 0.6, x0 + w + 0.6, yt + 0.6)
    inset = (w - 1.64) / 2  # narrowest top plate strip: less fringe to the bottom plate and the next column
    box(TM1, x0 + inset, y0 + 0.1, x0 + w - inset, yt + 2.0)
    cx = x0 + w / 2
    box(MET[5], cx - 0.4, yt + 0.9, cx + 0.4, yt + 1.7)
    sq(TV1, cx, yt + 1.3, 0.42)
    stub(row, cx, yt + 1.3, tnet, 5)
    box(MET[5], x0 - 0.6, yt + 0.6, x0 - 0.2, yt + 1.0)
    stub(row, x0 - 0.4, yt + 0.8, bnet, 5)
    row.setdefault("block", []).append((x0 - 0.6, x0 + w + 0.6))
    return w + 2.0, yt - y0 + 2.0


# PLACEMENT PLAN

def by(cond):
    return [n for n, d in DEVS.items() if cond(n, d)]


def base(n):
    return n[0] if isinstance(n, tuple) else n


def cc(a, b):
    """Matched pair as A B B A, each half of its fingers"""
    half = int(DEVS[a][3]["ng"]) // 2
    return [(a, half), (b, half), (b, half), (a, half)]


def is_mos(kind):
    return lambda n, d: kind in d[2]


pmos_all = by(is_mos("pmos"))
nmos_all = by(is_mos("nmos"))

pair = cc("XOTA.XP1a", "XOTA.XP1b")
p_cc = (cc("XOTA.XPFa", "XOTA.XPFb") + cc("XOTA.XPKa", "XOTA.XPKb") + cc("XOTA.XPCa", "XOTA.XPCb")
        + cc("XOTA.XP3a", "XOTA.XP3b"))
n_cc = cc("XOTA.XNSa", "XOTA.XNSb") + cc("XOTA.XNCa", "XOTA.XNCb") + cc("XOTA.XN2a", "XOTA.XN2b")
in_cc = {base(n) for n in pair + p_cc + n_cc}
p_vdd = [n for n in pmos_all if n not in in_cc and n != "XOTA.XPT" and not n.startswith("XTR")]
# the OTA's Miller caps and zero resistors, and its CMFB caps, beside the devices they serve
ota_rc = ["XOTA.XRZa", "XOTA.XCMa", "XOTA.XCMb", "XOTA.XRZb"]
cmfb = ["XOTA." + n for n in ("XNCM", "XSC", "XSCd", "XSY", "XCRa", "XCRb", "XSXa", "XSXb", "XSSan", "XSSbn",
                              "XCSa", "XCSb")]
n_ota = [n for n in nmos_all if n.startswith("XOTA.") and n not in in_cc and n not in cmfb]
n_int = [n for n in nmos_all if not n.startswith("XOTA.")]
res_all = by(lambda n, d: d[2] == "rppd" and n not in ("XOTA.XRZa", "XOTA.XRZb"))


def cap(name):
    _, (t, b), _, par = DEVS[name]
    return t, b, um(par["w"]), um(par["l"]), int(par.get("m", 1))


def split(name, parts):
    t, b, w, l, m = cap(name)
    assert sum(parts) == m, (name, m, parts)
    return [(t, b, w, l, k) for k in parts]


# main array: 1-D common centroid, p and n interleaved, mirrored about the centre, dummy columns at both edges
_, _, UW, UL, _ = cap("XCIp")
CIp, CIn = split("XCIp", [8, 7]), split("XCIn", [8, 7])
CGp, CGn = split("XCGp", [8, 8, 8, 8]), split("XCGn", [8, 8, 8, 8])
CSp, CSn = split("XCSp", [3, 3]), split("XCSn", [3, 3])
CDp, CDn = split("XCDp", [3, 3]), split("XCDn", [3, 3])
left = [CGp[0], CGn[0], CGn[1], CGp[1], CIp[0], CIn[0], CSp[0], CSn[0], CDp[0], CDn[0]]
right = [CDn[1], CDp[1], CSn[1], CSp[1], CIn[1], CIp[1], CGp[2], CGn[2], CGn[3], CGp[3]]
dummy = ("vss", "vss", UW, UL, 8)
main_caps = [dummy] + left + right + [dummy]


def trim_cols(inst):
    cols = []
    for bit, parts in ((0, [1]), (1, [2]), (2, [4]), (3, [8]), (4, [8, 8])):
        t, b, w, l, _ = cap(f"{inst}.XC{bit}_0")
        for k in parts:
            cols.append((t, b, w, l, k))
    return cols


def trim_plan(inst):
    """Each bit: its NMOS switch, its column, its PMOS in a well of its own, so that the bottom-plate node stays short"""
    c = trim_cols(inst)
    cols = [[c[0]], [c[1]], [c[2]], [c[3]], [c[4], c[5]]]
    groups = []
    for k in range(5):
        groups += [(None, [f"{inst}.XS{k}"] + cols[k]), ("vdd", [f"{inst}.XU{k}"])]
    return groups


misc_caps = [cap("XOTA.XCDB")]


# TRACK ORDER: each sensitive net between two static ones while they last, then the rest by name

CRIT = ["sp", "sn", "jp", "jn", "xb", "kp", "kn", "x1p", "x1n", "XOTA.o1a", "XOTA.o1b", "XOTA.fa", "XOTA.fb",
        "XOTA.tail", "XOTA.za", "XOTA.zb", "osp", "osn", "ogp", "ogn", "XOTA.vctl", "XOTA.cm", "XOTA.ta",
        "XOTA.tb", "XOTA.ry", "XOTA.rxa", "XOTA.rxb", "XOTA.dm", "dacp", "dacn", "inp", "inn", "x2p", "x2n"]
STATIC = ["vss", "vdd", "vcm", "vcmi", "ib", "XOTA.nb", "XOTA.nc", "XOTA.pc", "XOTA.xr", "XOTA.yr",
          "t0", "t1", "t2", "t3", "t4", "tb0", "tb1", "tb2", "tb3", "tb4", "mode_bp", "bp", "bpb", "cal"]


def interleave(nets):
    crit = [n for n in CRIT if n in nets]
    static = [n for n in STATIC if n in nets]
    rest = sorted(n for n in nets if n not in CRIT and n not in STATIC)
    order = []
    for c in crit:
        order.append(static.pop(0) if static else rest.pop(0) if rest else None)
        order.append(c)
    order.append(static.pop(0) if static else rest.pop(0) if rest else None)
    order += static + rest
    return [n for n in order if n is not None]


def crit_first(names):
    def key(n):
        return min([CRIT.index(x) for x in DEVS[base(n)][1] if x in CRIT] or [len(CRIT)])
    return sorted(names, key=key)


# ROWS, bottom to top

def spaced(nets, x0, step):
    """Positions at the pitch step, with a free track on each side of a sensitive net"""
    pos, at, prev = {}, x0, False
    for n in nets:
        crit = n in CRIT
        at += step if (crit or prev) and pos else 0.0
        pos[n] = at
        at += step
        prev = crit
    return pos, at


# each side's nets together above the main array: p meets n only at ogp and ogn
CAP_ORDER = ["vss", "sp", "jp", "kp", "x1p", "osp", "dacp", "ogn", "ogp", "dacn", "osn", "x1n", "kn", "jn", "sn"]


def channel_top(row, base):
    nets = {s[2] for s in row["stubs"]}
    if row["name"] == "caps_main":
        order = [n for n in CAP_ORDER if n in nets] + sorted(nets - set(CAP_ORDER))
    else:
        # trim bottom plates on the lowest tracks, away from og's stubs
        trim = sorted(n for n in nets if n.startswith("XTR"))
        order = trim + interleave(nets - set(trim))
    row["tracks"], end = spaced(order, base + 1.0, TP)
    row["ylo"] = min(s[1] for s in row["stubs"]) - 2.5
    row["yhi"] = end
    return end


# Cx, its dummy and CL beside the switches on their nets
n_int_plan = []
for n in crit_first([n for n in n_int if not n.startswith("XTR")]):
    n_int_plan.append(n)
    n_int_plan += {"XSX": ["XCX", "XCXd"], "XMp": ["XCLn"], "XMn": ["XCLp"]}.get(n, [])

ROW_GAP = 2.0
y = 0.0
r = cap_row("caps_misc", y, misc_caps)


y = channel_top(r, r["top"]) + ROW_GAP
r = cap_row("caps_main", y, main_caps)
y = channel_top(r, r["top"]) + ROW_GAP
r = mos_row("nmos_int", y, [(None, n_int_plan)] + trim_plan("XTRp") + trim_plan("XTRn"))
y = channel_top(r, r["top"]) + ROW_GAP
# reset switches beside the devices on their nets
resets = {"XOTA.XRI", "XOTA.XRS", "XOTA.XRO"}
n_sink, n_casc, n_out = n_cc[:4], n_cc[4:8], n_cc[8:]
r = mos_row("nmos_ota", y, [(None, ["XOTA.XRI"]), ("XOTA.tail", pair), ("vdd", ["XOTA.XPT"]),
                            (None, n_sink + n_casc + ["XOTA.XRS"] + n_out + ["XOTA.XRO"] + ota_rc + cmfb
                             + crit_first([n for n in n_ota if n not in resets]))])
y = channel_top(r, r["top"]) + ROW_GAP
r = mos_row("pmos", y, [("vdd", p_cc + crit_first(p_vdd))])
y = channel_top(r, r["top"]) + ROW_GAP
r = res_row("res", y, res_all)
y = channel_top(r, r["top"])

# TRACKS, TRUNKS, LABELS

count = {}
for row in rows:
    for n in row["tracks"]:
        count[n] = count.get(n, 0) + 1
CAP_ROWS = ("caps_main", "caps_misc")
rows_of = {}
for row in rows:
    for n in row["tracks"]:
        rows_of.setdefault(n, []).append(row)

# Nets between transistor rows only rise on a Metal5 column near their devices (local trunk); the others,
# and every port, on a Metal3 trunk left of the rows.
local = [n for n, rs in rows_of.items() if len(rs) > 1 and n not in PORTS
         and not any(r["name"] in CAP_ROWS for r in rs)]
trunk_nets = interleave([n for n in count if (count[n] > 1 or n in PORTS) and n not in local])
trunk_x = {n: -x for n, x in spaced(trunk_nets, 2.0, TP)[0].items()}
columns = []
for net in sorted(local, key=lambda n: -len(rows_of[n])):
    rs = rows_of[net]
    ys = [r["tracks"][net] for r in rs]
    y_lo, y_hi = min(ys) - 1.0, max(ys) + 1.0
    xs = sorted(s[0] for r in rs for s in r["stubs"] if s[2] == net)
    want = xs[len(xs) // 2]
    crossed = [r for r in rows if r["ylo"] < y_hi and r["yhi"] > y_lo]
    for k in range(400):
        x = g(want + (k + 1) // 2 * TP * (1 if k % 2 else -1))
        if x < 0.5:
            continue
        if any(b0 - 1.0 < x < b1 + 1.0 for r in crossed for b0, b1 in r.get("block", [])):
            continue
        if any(abs(x - cx) < TP - 1e-6 and lo < y_hi and hi > y_lo for cx, lo, hi in columns):
            continue
        break
    else:
        sys.exit(f"no column for {net}")
    columns.append((x, y_lo, y_hi))
    trunk_x[net] = x
span = {}
for row in rows:
    for net, ty in row["tracks"].items():
        xs = [s[0] for s in row["stubs"] if s[2] == net]
        if net in trunk_x:
            xs.append(trunk_x[net])
            span.setdefault(net, []).append(ty)
        box(MET[4], min(xs) - 0.25, ty - 0.15, max(xs) + 0.25, ty + 0.15)
    for x, y0, net, layer in row["stubs"]:
        ty = row["tracks"][net]
        if layer == 3:
            box(MET[3], x - 0.15, y0 - 0.25, x + 0.15, ty + 0.25)
            sq(VIA[3], x, ty, 0.19)
        else:
            box(MET[5], x - 0.2, y0 - 0.25, x + 0.2, ty + 0.25)
            sq(VIA[4], x, ty, 0.19)
for net, ys in span.items():
    x = trunk_x[net]
    y_lo, y_hi = min(ys), max(ys)
    if net in local:
        box(MET[5], x - 0.2, y_lo - 0.25, x + 0.2, y_hi + 0.25)
        for ty in ys:
            sq(VIA[4], x, ty, 0.19)
        continue
    box(MET[3], x - 0.15, y_lo - 0.25, x + 0.15, y_hi + 0.25)
    for ty in ys:
        sq(VIA[3], x, ty, 0.19)
    if net in PORTS:
        top.add(gdstk.Label(net, (g(x), g(y_lo)), layer=MET[3][0], texttype=LABEL))

# ports that no device uses (p2b: the OTA's CMFB takes only p1b) get a labelled stub of their own
x = min(trunk_x.values()) - 2 * TP
for net in [p for p in PORTS if p not in trunk_x]:
    box(MET[3], x - 0.15, 0.0, x + 0.15, 2.0)
    top.add(gdstk.Label(net, (g(x), 1.0), layer=MET[3][0], texttype=LABEL))
    x -= TP

out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/int1.gds")
out.parent.mkdir(parents=True, exist_ok=True)
lib = gdstk.Library("int1", unit=1e-6, precision=1e-9)
lib.add(top)
lib.write_gds(out)
bb = top.bounding_box()
print(f"int1: {bb[1][0] - bb[0][0]:.1f} x {bb[1][1] - bb[0][1]:.1f} um, {len(DEVS)} devices -> {out}")
