import sys

import gdstk

ACT, PSD, NSDB, NWELL, PWB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
LU = 20.0       # LU.a, LU.b
WHAT = {"LU.b": ("N+Activ outside NWell", "a substrate tie"), "LU.a": ("P+Activ in NWell", "an NWell tie")}
TOL = 0.001     # round joins drawn inside the true circle, so a part just within reach may show


def polys(cell, spec):
    return cell.get_polygons(layer=spec[0], datatype=spec[1])


def regions(path):
    """FET Activ and ties by the kit's derivation: n = Activ without pSD or nSD:block, in PWell or NWell"""
    lib = gdstk.read_gds(path)
    tops = lib.top_level()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells, want 1")
    top = tops[0]
    act, psd, nsdb = polys(top, ACT), polys(top, PSD), polys(top, NSDB)
    nwell, pwb = polys(top, NWELL), polys(top, PWB)
    nact = gdstk.boolean(act, psd + nsdb, "not")
    pact = gdstk.boolean(act, psd, "and")
    out_nw = nwell + pwb
    return {
        "nfet": gdstk.boolean(nact, out_nw, "not"),
        "ptap": gdstk.boolean(pact, out_nw, "not"),
        "pfet": gdstk.boolean(pact, nwell, "and"),
        "ntap": gdstk.boolean(nact, nwell, "and"),
    }


def far(fets, ties, reach=LU):
    """Parts of fets farther than reach from every tie"""
    if not ties:
        return [p for p in fets]
    zone = gdstk.offset(ties, reach, join="round", tolerance=TOL)
    return [p for p in gdstk.boolean(fets, zone, "not") if p.area() > 1e-6]


def check(path):
    r = regions(path)
    if not r["nfet"] and not r["pfet"]:
        raise ValueError(f"no FET Activ on layer {ACT[0]}/{ACT[1]}")
    found = []
    for rule, fets, ties in (("LU.b", "nfet", "ptap"), ("LU.a", "pfet", "ntap")):
        for p in far(r[fets], r[ties]):
            (x0, y0), (x1, y1) = p.bounding_box()
            found.append((rule, (x0, y0, x1, y1)))
    return r, found


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: latchup.py LAYOUT.gds")
    try:
        r, found = check(argv[1])
    except (OSError, RuntimeError, ValueError) as e:
        sys.exit(f"latchup: {argv[1]}: {e}")
    for rule, (x0, y0, x1, y1) in found:
        fet, tie = WHAT[rule]
        print(f"latchup: {rule}: {fet} at {x0:.3f},{y0:.3f} to {x1:.3f},{y1:.3f} is more than {LU:g} um from {tie}")
    print(f"latchup: {len(r['nfet'])} N+ and {len(r['pfet'])} P+ FET Activ, {len(r['ptap'])} substrate and "
          f"{len(r['ntap'])} NWell ties; parts out of reach: {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
