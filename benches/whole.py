#!/usr/bin/env python3
import os
import resource
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import coef as coefm  # noqa: E402
import rings  # noqa: E402
import spicerun as sr  # noqa: E402
import whole_check as wc  # noqa: E402
from model.leyra_model import Coefficients, expected_decisions  # noqa: E402
from rings import CAP_PROBE, edge, pwl  # noqa: E402

CODES = (0, 8, 16)

TONE_HZ = 10.2734375e6  # bin 263 of 1024
TONE_AMP = 0.125        # V a side, -6 dBFS
MIN_PEAK = 0.1          # V, each integrator


def run_whole(folder, header, netlist, vdd, n_last=201, tp_clock=120, mode=0):
    tstop = edge(n_last) + 1e-9
    fields = {
        "PWL_EN": "0 {vdd}",
        "PWL_RSTN": pwl([(0, "vdd"), (2e-9, 0), (20e-9, "vdd")]),
        "PWL_MODE": "0 {vdd}" if mode else "0 0",
        "PWL_TP": pwl([(0, 0), (edge(tp_clock) - 10e-9, "vdd")]) if tp_clock is not None else "0 0",
    }
    body = f""".option {rings.OPTIONS}
.param tone_amp={TONE_AMP} tone_hz={TONE_HZ}
.include $ROOT/benches/pins.inc
.include $ROOT/benches/cosim.inc
ven ens 0 pwl({fields['PWL_EN']})
ren ens en 100
vrstn rstns 0 pwl({fields['PWL_RSTN']})
rrstn rstns rst_n 100
vmode modes 0 pwl({fields['PWL_MODE']})
rmode modes mode 100
vtp tps 0 pwl({fields['PWL_TP']})
rtp tps trim_preset 100
.save v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(bs) v(v_seen) v(win_end) v(win_ok) v(cal_done) v(kick) v(t4) v(t3) v(t2) v(t1) v(t0)
.tran 0.1n {tstop:.4e} 0 {rings.TMAX}
.control
set wr_singlescale
set wr_vecnames
run
let x1 = v(xcore.x1p) - v(xcore.x1n)
let x2 = v(xcore.x2p) - v(xcore.x2n)
let bs = v(bs)
let v_seen = v(v_seen)
let win_end = v(win_end)
let win_ok = v(win_ok)
let cal_done = v(cal_done)
let kick = v(kick)
let t4 = v(t4)
let t3 = v(t3)
let t2 = v(t2)
let t1 = v(t1)
let t0 = v(t0)
wrdata whole.txt x1 x2 bs v_seen win_end win_ok cal_done kick t4 t3 t2 t1 t0
let capv = {CAP_PROBE}
echo "probe_cap = $&capv"
echo "whole_done = 1"
.endc
"""
    text = sr.deck("whole circuit", header, netlist, body)
    t0 = time.time()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs = sr.run(folder, "whole", text, ["whole_done"])
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time() - t0
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    rec = sr.read_table(os.path.join(folder, "whole.txt"))
    return rec, figs, wall / n_last, cpu / n_last


def main():
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    folder, vdd = sr.env("SIGNOFF_DIR"), float(sr.env("SIGNOFF_VDD"))
    co, cfigs = rings.measure_coefficients(folder, header, netlist, codes=CODES)
    g = {k: v["g"] for k, v in co.items()}
    # bits 2..0 binary from bit 3: only codes 16, 8 and 24 are compared
    g.update({1 << b: g[0] + (g[8] - g[0]) / 2 ** (3 - b) for b in range(3)})
    mean = lambda key: float(np.mean([v[key] for v in co.values()]))
    model = expected_decisions(a=mean("a_dac"), a_dac=mean("a_dac"), g_c0=g[0], g_bits=Coefficients.bits_from_codes(g),
                               c_bp=mean("c"), leak1=mean("leak1"), leak2=mean("leak2"), offset=0.0)
    for key in ("a_dac", "c", "leak1", "leak2"):
        print(f"coef_{key} = {mean(key):.6f}")
    for k in CODES:
        print(f"coef_g_c{k} = {g[k]:.6f}")
    print(f"model_untrimmed_error_khz = {model['untrimmed_error_hz'] / 1e3:.2f}")
    mw = model["windows"]
    print(f"model_decision0 = {mw[0]['decision']}")
    print(f"model_decision1 = {mw[1]['decision']}")

    rec, wfigs, per_clock, cpu_clock = run_whole(folder, header, netlist, vdd)
    print(f"wall_s_per_clock = {per_clock:.3f}")
    print(f"cpu_s_per_clock = {cpu_clock:.3f}")
    if "probe_cap" in cfigs and "probe_cap" in wfigs:
        print(f"same_seed_cap_delta_af = {abs(cfigs['probe_cap'] - wfigs['probe_cap']) * 1e18:.3f}")
    cl = wc.clocks_of(rec, vdd, 2, 200)
    wins = wc.windows(cl)
    for i, w in enumerate(wins[:4]):
        print(f"window{i}_clock = {w['clock']}")
        print(f"window{i}_valid = {int(w['ok'])}")
        print(f"window{i}_decision = {w['decision']}")
    print(f"v_sampling_differences = {wc.v_sampling_differences(cl)}")
    print(f"decisions_matched = {wc.decisions_matched(wins, mw)}")
    done = np.where(cl["cal_done"] == 1)[0]
    if len(done) == 0:
        print("whole: cal_done never rose: the circuit did not convert; no swing figure")
        return 0
    start = cl["n"][done[0]]
    bits = cl["bs_before"][done[0] + 1:]
    if wc.toggles(bits) < 10:
        print("whole: the bitstream does not toggle while converting; no swing figure")
        return 0
    peak, which, p1, p2 = wc.peak_swing(rec, edge(start), edge(200))
    print(f"convert_from_clock = {start}")
    print(f"peak_x1_v = {p1:.4f}")
    print(f"peak_x2_v = {p2:.4f}")
    if min(p1, p2) < MIN_PEAK:
        print(f"whole: an integrator's peak is below {MIN_PEAK} V: the bitstream is not the loop's; no swing figure")
        return 0
    print(f"peak_swing_v = {peak:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.BenchError, coefm.MeasureError, wc.MeasureError) as e:
        print(f"whole: {e}", file=sys.stderr)
        sys.exit(1)
