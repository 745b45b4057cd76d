#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import pexmerge  # noqa: E402
import spicerun as sr  # noqa: E402

FIGURES = ["pm_int1_deg", "pm_int2_deg", "pm_cm1_deg", "pm_cm2_deg",
           "fc_int1_ph1_mhz", "fc_int1_ph2_mhz", "fc_int2_ph1_mhz", "fc_int2_ph2_mhz"]
OUTS = ("outp", "outn")
PROBES = {"outp": "ap", "outn": "an"}
TOL = 0.02  # extracted sizes against the schematic's
RAW = os.path.join(ROOT, "build", "extracted", "int1.spice")  # Magic's, a device a finger (make layout)


class StabError(ValueError):
    pass


# NETLIST TEXT

def _lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.strip() and not line.lstrip().startswith("*"):
            if line.lstrip().startswith("+"):
                raise StabError("continuation lines are not read: " + line.strip())
            out.append(line.strip())
    return out


def subckt(text, name):
    """The lines of subcircuit NAME, .subckt and .ends included."""
    lines, body = _lines(text), None
    for ln in lines:
        w = ln.split()
        if w[0].lower() == ".subckt" and w[1].lower() == name:
            if body is not None:
                raise StabError(f"subcircuit {name} twice")
            body = [ln]
        elif body is not None and body[-1].split()[0].lower() != ".ends":
            body.append(ln)
    if body is None or body[-1].split()[0].lower() != ".ends":
        raise StabError(f"no subcircuit {name}")
    return body


def device(line):
    """(name, nets, model, params) of an X line"""
    w = line.split()
    nets = [t for t in w[1:] if "=" not in t]
    par = {k.lower(): v for k, v in (t.split("=", 1) for t in w[1:] if "=" in t)}
    return w[0], [n.lower() for n in nets[:-1]], nets[-1].lower(), par


def signature(nets, model, par):
    """(what identifies a device whatever the extraction calls it, its size): fingers share the first"""
    if "mos" in model:
        d, g, s, b = nets
        return (model, g, tuple(sorted((d, s))), b, round(pexmerge.value(par["l"]) * 1e9)), pexmerge.value(par["w"])
    if model == "cap_cmim":
        return (model, tuple(nets)), pexmerge.value(par["w"]) * pexmerge.value(par["l"]) * float(par.get("m", 1))
    raise StabError(f"no signature for model {model}")


# OTA 1'S OUTPUT SIDE

def output_side(int1_text, ota1_text):
    """The schematic's devices that drive OTA 1's outputs, in int1's flat net names:
    [(name, signature, size, {int1 output net: probe pin})]"""
    ota = subckt(ota1_text, "ota1")
    ports = [p.lower() for p in ota[0].split()[2:]]
    inst = [device(ln) for ln in subckt(int1_text, "int1")[1:-1] if ln.split()[0] == "XOTA"]
    if len(inst) != 1 or inst[0][2] != "ota1" or len(inst[0][1]) != len(ports):
        raise StabError("int1 has no single XOTA instance of ota1")
    netmap = dict(zip(ports, inst[0][1]))
    outs = {netmap[p]: PROBES[p] for p in OUTS}
    side = []
    for ln in ota[1:-1]:
        name, nets, model, par = device(ln)
        if not any(n in OUTS for n in nets):
            continue
        flat = [netmap.get(n, "xota_" + n) for n in nets]
        sig, size = signature(flat, model, par)
        side.append((name, sig, size, {n: outs[n] for n in flat if n in outs}))
    if not side:
        raise StabError("ota1 has no device on outp or outn")
    return side


def open_extracted(pex_text, side):
    """Extracted int1 as int1_open: every finger of the output side's devices moved onto the probe pins ap an"""
    lines = subckt(pex_text, "int1")
    body = lines[1:-1]
    found = {}
    for i, ln in enumerate(body):
        if ln[0] not in "Xx":
            continue
        _, nets, model, par = device(ln)
        if "mos" not in model and model != "cap_cmim":
            continue
        sig, size = signature(nets, model, par)
        found.setdefault(sig, []).append((i, size))
    sigs = [s[1] for s in side]
    if len(set(sigs)) != len(sigs):
        raise StabError("two of ota1's output devices look alike in int1's nets")
    for name, sig, size, moves in side:
        parts = found.get(sig, [])
        total = sum(s for _, s in parts)
        if not parts or abs(total - size) > TOL * size:
            raise StabError(f"ota1's {name}: the extracted int1 has {total:.4g} of it in {len(parts)} devices, "
                            f"the schematic {size:.4g}")
        for i, _ in parts:
            w = body[i].split()
            body[i] = " ".join([w[0]] + [moves.get(t.lower(), t) if "=" not in t else t for t in w[1:]])
    head = lines[0].split()
    return "\n".join([" ".join([".subckt", "int1_open", "ap", "an"] + head[2:])] + body + [".ends int1_open"])


def open_schematic(text, cell, ota_line, ota_open):
    """A schematic integrator as CELL_open: its OTA's outputs on the probe pins, its CMFB sense on the outputs"""
    lines = subckt(text, cell)
    hits = [i for i, ln in enumerate(lines) if ln.startswith(ota_line)]
    if len(hits) != 1:
        raise StabError(f"{cell} has no single line starting '{ota_line.strip()}'")
    lines[hits[0]] = ota_open + lines[hits[0]][len(ota_line):]
    head = lines[0].split()
    lines[0] = " ".join([".subckt", f"{cell}_open", "ap", "an"] + head[2:])
    lines[-1] = f".ends {cell}_open"
    return "\n".join(lines)


def int1_open(netlist_text, raw_path):
    """(int1_open, OTA 1's node prefix). An extracted int1 is broken in Magic's netlist finger by finger
    (raw_path), which must merge into the int1 that the netlist holds."""
    int1 = subckt(netlist_text, "int1")
    if any(ln.split()[0] == "XOTA" for ln in int1):
        return open_schematic("\n".join(int1), "int1", "XOTA sn sp x1p x1n x1p x1n ", "XOTA sn sp ap an x1p x1n "), "xi1.xota."
    with open(raw_path) as f:
        raw = f.read()
    merged, _ = pexmerge.merge(raw.splitlines(keepends=True))
    if subckt("".join(merged), "int1") != int1:
        raise StabError(f"{raw_path} does not merge into the extracted int1 of the netlist: stale (make layout)")
    with open(os.path.join(ROOT, "cells", "int1.sp")) as f:
        schem = f.read()
    with open(os.path.join(ROOT, "cells", "ota1.sp")) as f:
        ota = f.read()
    return open_extracted(raw, output_side(schem, ota)), "xi1.xota_"


def int2_open():
    with open(os.path.join(ROOT, "cells", "int2.sp")) as f:
        return open_schematic(f.read(), "int2", "XOTA tn tp x2p x2n x2p x2n ", "XOTA tn tp ap an x2p x2n ")


def main():
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    folder = sr.env("SIGNOFF_DIR")
    with open(netlist) as f:
        cells = f.read()
    open1, prefix = int1_open(cells, RAW)
    with open(os.path.join(ROOT, "benches", "stab.sp")) as f:
        body = f.read().replace("xi1.xota.", prefix)
    view = "extracted" if prefix == "xi1.xota_" else "schematic"
    text = "\n".join([f"* stab, int1 {view}", open(header).read(), cells, open1, int2_open(),
                      sr.inline(body)])
    figs = sr.run(folder, "stab", text, FIGURES)
    print(f"stab: int1 {view}")
    for k in FIGURES:
        print(f"{k} = {figs[k]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.BenchError, ValueError, OSError) as e:
        print(f"stab: {e}", file=sys.stderr)
        sys.exit(1)
