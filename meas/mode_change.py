#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import follow
from follow import MeasureError  # noqa: F401

T_CLK = 25e-9
PHI1 = 0.55e-9
COLUMNS = ["time", "bs", "cal_done", "x1", "x2"]


def read(path):
    return follow.read(path, COLUMNS)


def measure(rec, vdd, change, margin=4, min_peak=0.1):
    # cal_done 20 ns after each edge
    t = rec["time"]
    n_all = np.arange(int((t[-1] - PHI1 - 20e-9) // T_CLK) + 1)
    done = np.interp(PHI1 + n_all * T_CLK + 20e-9, t, rec["cal_done"]) > vdd / 2
    n_change = int(np.ceil((change - PHI1) / T_CLK))
    before = np.where(done & (n_all < n_change))[0]
    if len(before) == 0:
        raise MeasureError("cal_done never rose before the mode change")
    low = np.where(~done & (n_all >= n_change))[0]
    if len(low) == 0:
        raise MeasureError("cal_done did not drop after the mode change")
    drop = int(n_all[low[0]])
    again = np.where(done & (n_all > drop))[0]
    if len(again) == 0:
        raise MeasureError("cal_done did not rise again after the mode change")
    rise = int(n_all[again[0]])
    start = rise + margin
    n = np.arange(start, int((t[-1] - PHI1 + 0.3e-9) // T_CLK) - 1)
    if len(n) < 16:
        raise MeasureError("too few converting clocks after the mode change")
    b = np.interp(PHI1 + (n + 1) * T_CLK - 0.3e-9, t, rec["bs"]) > vdd / 2
    if np.sum(b[1:] != b[:-1]) < 4:
        raise MeasureError("the bitstream does not toggle after the mode change")
    sel = t >= PHI1 + start * T_CLK
    p1, p2 = float(np.max(np.abs(rec["x1"][sel]))), float(np.max(np.abs(rec["x2"][sel])))
    dead = [nm for nm, p in (("x1", p1), ("x2", p2)) if p < min_peak]
    if dead:
        raise MeasureError(f"{' and '.join(dead)} peak below {min_peak} V after the change: an integrator is dead")
    return dict(first_rise=int(n_all[before[0]]), change=n_change, drop=drop, rise=rise,
                peak_x1=p1, peak_x2=p2, peak=max(p1, p2))


def main(argv=None):
    ap = argparse.ArgumentParser(description="cal_done and the integrators' swing around a mode change")
    ap.add_argument("file")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--change", type=float, required=True)
    ap.add_argument("--margin", type=int, default=4)
    ap.add_argument("--min-peak", type=float, default=0.1)
    a = ap.parse_args(argv)
    try:
        r = measure(read(a.file), a.vdd, a.change, a.margin, a.min_peak)
    except MeasureError as e:
        print(f"mode_change: {e}", file=sys.stderr)
        return 1
    print(f"cal_done_first_clock = {r['first_rise']}")
    print(f"change_clock = {r['change']}")
    print(f"drop_clocks = {r['drop'] - r['change']}")
    print(f"recal_clocks = {r['rise'] - r['change']}")
    print(f"peak_x1_v = {r['peak_x1']:.4f}")
    print(f"peak_x2_v = {r['peak_x2']:.4f}")
    print(f"peak_after_v = {r['peak']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
