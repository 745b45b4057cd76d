"""Merge the fingers of Magic's extracted int1 into one device each, as an extractor's merge does."""
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos))$")
NUM = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
UNIT = {"w": "u", "l": "u", "ps": "u", "pd": "u", "as": "p", "ad": "p"}


def value(text):
    m = NUM.match(text)
    if not m or m.group(2).lower() not in SCALE:
        raise ValueError(f"unreadable number {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def fmt(key, v):
    unit = UNIT[key]
    return f"{v / SCALE[unit]:.6g}{unit}"


def parse_params(words):
    out = OrderedDict()
    for w in words:
        if "=" not in w:
            raise ValueError(f"parameter without a value: {w!r}")
        k, v = w.split("=", 1)
        out[k.lower()] = v
    return out


def merge(lines):
    head, body, tail = [], [], []
    section = head
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            head.append(line)
            section = body
            continue
        if low.startswith(".ends"):
            section = tail
        section.append(line)
    if not any(x.strip().lower().startswith(".subckt") for x in head) or not tail:
        raise ValueError("no .subckt ... .ends in the netlist")

    mos, caps, other = OrderedDict(), OrderedDict(), []
    counts = {"mos_in": 0, "cap_in": 0, "dummy": 0}
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            if words and words[0].startswith("+"):
                raise ValueError("continuation lines are not read: " + line.strip())
            other.append(line)
            continue
        if words[0][0] in "Xx" and len(words) >= 6 and MOS.match(words[5]):
            d, g, s, b, model = words[1:6]
            p = parse_params(words[6:])
            if p.get("m", "1") != "1" or p.get("ng", "1") != "1":
                raise ValueError("an extracted finger with m or ng: " + line.strip())
            key = (g, b, model, p["l"], tuple(sorted((d, s))))
            counts["mos_in"] += 1
            dev = mos.setdefault(key, {"d": d, "s": s, "w": 0.0, "n": 0,
                                       "area": {}, "perim": {}, "pre": p.get("pre_layout")})
            dev["w"] += value(p["w"])
            dev["n"] += 1
            for node, a, pr in ((d, "ad", "pd"), (s, "as", "ps")):
                dev["area"][node] = dev["area"].get(node, 0.0) + value(p[a])
                dev["perim"][node] = dev["perim"].get(node, 0.0) + value(p[pr])
            continue
        if words[0][0] in "Xx" and len(words) >= 4 and words[3] == "cap_cmim":
            t, bt = words[1:3]
            counts["cap_in"] += 1
            if t == bt:
                counts["dummy"] += 1
                continue
            key = (t, bt, " ".join(words[4:]))
            caps[key] = caps.get(key, 0) + 1
            continue
        other.append(line)

    out = list(head)
    for i, ((g, b, model, l, _), dev) in enumerate(mos.items()):
        d, s = dev["d"], dev["s"]
        if d == s:
            ad = as_ = dev["area"][d] / 2
            pd = ps = dev["perim"][d] / 2
        else:
            ad, as_ = dev["area"][d], dev["area"][s]
            pd, ps = dev["perim"][d], dev["perim"][s]
        line = (f"XM{i} {d} {g} {s} {b} {model} w={fmt('w', dev['w'])} l={l} ng={dev['n']} "
                f"ad={fmt('ad', ad)} as={fmt('as', as_)} pd={fmt('pd', pd)} ps={fmt('ps', ps)}")
        if dev["pre"] is not None:
            line += f" pre_layout={dev['pre']}"
        out.append(line + "\n")
    for i, ((t, bt, rest), n) in enumerate(caps.items()):
        out.append(f"XC{i} {t} {bt} cap_cmim {rest} m={n}\n")
    out += other + tail
    counts.update(mos_out=len(mos), cap_out=len(caps))
    return out, counts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("src")
    ap.add_argument("dst")
    a = ap.parse_args(argv)
    with open(a.src) as f:
        lines = f.readlines()
    out, n = merge(lines)
    with open(a.dst, "w") as f:
        f.write(f"* int1, extracted by Magic, fingers merged by layout/pexmerge.py (generated)\n")
        f.writelines(x for x in out if not x.startswith("* int1, extracted by Magic"))
    print(f"pexmerge: {n['mos_in']} transistors -> {n['mos_out']}, {n['cap_in']} MIM units -> "
          f"{n['cap_out']} (dropped {n['dummy']} dummies)")


if __name__ == "__main__":
    sys.exit(main())
