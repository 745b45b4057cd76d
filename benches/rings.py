import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import coef as coefm  # noqa: E402
import spicerun as sr  # noqa: E402

T_CLK = 25e-9
PHI1 = 0.55e-9
CTRL = 0.2e-9           # logic outputs after phi1
RESET_FIRST = 10        # CMFB settling
RESET_NEXT = 3
RING = 8                # samples after each kick
# whole-core settings
OPTIONS = "method=trap reltol=1e-3 trtol=20 xtrtol=20 klu"
TMAX = "1n"   # else capped at the print step
CAP_PROBE = "@c.xcore.xint2.xcip.c1[capacitance]"  # in int2: extraction renames int1's devices


def edge(n):
    return PHI1 + n * T_CLK


def pwl(points):
    """PWL text from (time, level) steps with 100 ps edges; level is a number or 'vdd'."""
    out, last = [], None
    for t, lv in points:
        val = "{vdd}" if lv == "vdd" else str(lv)
        if last is not None and val != last:
            out.append(f"{t:.7e} {last}")
            out.append(f"{t + 100e-12:.7e} {val}")
        elif last is None:
            out.append(f"0 {val}")
        last = val
    return " ".join(out)


def ring_schedule(codes, reset_first=RESET_FIRST, reset_next=RESET_NEXT, ring=RING):
    """Reset, kick and trim waveforms for successive rings; returns (fields, kick clocks, last clock)."""
    rst, kick, bits = [], [], {b: [] for b in range(5)}
    n, kicks = 0, []
    for i, code in enumerate(codes):
        r = reset_first if i == 0 else reset_next
        rst += [(edge(n) + CTRL, "vdd")]
        for b in range(5):
            bits[b].append((edge(n) + CTRL, "vdd" if (code >> b) & 1 else 0))
        kick += [(edge(n) + CTRL, 0)]
        n += r
        rst += [(edge(n) + CTRL, 0)]
        kick += [(edge(n) + CTRL, "vdd"), (edge(n + 1) + CTRL, 0)]
        kicks.append(n)
        n += ring + 1
    fields = {"PWL_RST": pwl(rst), "PWL_KICK": pwl(kick)}
    for b in range(5):
        fields[f"PWL_T{b}"] = pwl(bits[b])
    return fields, kicks, n


CODES = (0, 1, 2, 4, 8, 16)   # code 0, each bit alone


def measure_coefficients(folder, header, netlist, codes=CODES, options=OPTIONS, tmax=TMAX):
    fields, kicks, last = ring_schedule(codes)
    fields["OPTIONS"] = options
    fields["TMAX"] = tmax
    fields["TSTOP"] = f"{edge(last) + 1e-9:.4e}"
    fields["PRINT_DEVICE"] = f"let capv = {CAP_PROBE}\necho \"probe_cap = $&capv\""
    text = sr.deck("coefficient rings", header, netlist, sr.body("ring.sp", fields))
    figs = sr.run(folder, "coef", text, ["ring_done"])
    rec = sr.read_table(os.path.join(folder, "ring.txt"))
    t = rec["time"]
    out = {}
    for code, k in zip(codes, kicks):
        clocks = np.arange(k, k + RING + 1)
        x1 = coefm.sample(t, rec["x1"], clocks)
        x2 = coefm.sample(t, rec["x2"], clocks)
        out[code] = coefm.fit_ring(x1, x2)
    return out, figs


def ring_at(folder, header, netlist, code, samples=140, reset=RESET_FIRST, options=OPTIONS, tmax=TMAX):
    """x1 (FS) of one long ring at a code, once a clock from the first sample after the kick."""
    fields, kicks, last = ring_schedule([code], reset_first=reset, ring=samples)
    fields["OPTIONS"] = options
    fields["TMAX"] = tmax
    fields["TSTOP"] = f"{edge(last) + 1e-9:.4e}"
    fields["PRINT_DEVICE"] = f"let capv = {CAP_PROBE}\necho \"probe_cap = $&capv\""
    text = sr.deck("ring at the searched code", header, netlist, sr.body("ring.sp", fields))
    figs = sr.run(folder, "ring", text, ["ring_done"])
    rec = sr.read_table(os.path.join(folder, "ring.txt"))
    clocks = np.arange(kicks[0] + 1, kicks[0] + 1 + samples)
    return coefm.sample(rec["time"], rec["x1"], clocks), figs
