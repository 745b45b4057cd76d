#!/usr/bin/env python3
"""Does a lowpass bitstream follow its input with the right sign, and how far do the integrators swing?"""
import argparse
import sys

import numpy as np

T_CLK = 25e-9
PHI1 = 0.55e-9
AVERAGE = 8
COLUMNS = ["time", "bs", "cal_done", "u", "x1", "x2"]


class MeasureError(ValueError):
    pass


def read(path, columns=COLUMNS):
    try:
        with open(path) as f:
            names = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed row ({e})") from e
    if names != columns or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: columns {names}, {columns} expected")
    return {n: data[:, i] for i, n in enumerate(names)}


def measure(rec, vdd, margin=8, min_peak=0.1):
    t = rec["time"]
    n_all = np.arange(int((t[-1] - PHI1 - 20e-9) // T_CLK) + 1)
    done = np.interp(PHI1 + n_all * T_CLK + 20e-9, t, rec["cal_done"]) > vdd / 2
    if not np.any(done):
        raise MeasureError("cal_done never rose: the circuit did not convert")
    start = int(n_all[np.argmax(done)]) + margin
    n = np.arange(start, int((t[-1] - PHI1 + 0.3e-9) // T_CLK) - 1)
    if len(n) < 4 * AVERAGE:
        raise MeasureError("too few converting clocks in the record")
    b = np.where(np.interp(PHI1 + (n + 1) * T_CLK - 0.3e-9, t, rec["bs"]) > vdd / 2, 1.0, -1.0)
    if np.sum(np.abs(np.diff(b))) < 20:
        raise MeasureError("the bitstream does not toggle")
    u = np.interp(PHI1 + n * T_CLK + 11.5e-9, t, rec["u"])
    m = np.convolve(b, np.ones(AVERAGE) / AVERAGE, mode="valid")
    uc = u[AVERAGE // 2: AVERAGE // 2 + len(m)]       # average centred on i + 3.5
    if np.std(uc) == 0 or np.std(m) == 0:
        raise MeasureError("flat input or flat average")
    follow = float(np.corrcoef(m, uc)[0, 1])
    sel = t >= PHI1 + start * T_CLK
    p1, p2 = float(np.max(np.abs(rec["x1"][sel]))), float(np.max(np.abs(rec["x2"][sel])))
    dead = [nm for nm, p in (("x1", p1), ("x2", p2)) if p < min_peak]
    if dead:
        raise MeasureError(f"{' and '.join(dead)} peak below {min_peak} V (x1 {p1:.4f}, x2 {p2:.4f}): "
                           "an integrator is dead")
    return dict(follow=follow, peak_x1=p1, peak_x2=p2, peak=max(p1, p2), start=start)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--margin", type=int, default=8)
    ap.add_argument("--prefix", default="lp_")
    ap.add_argument("--min-peak", type=float, default=0.1)
    a = ap.parse_args(argv)
    try:
        r = measure(read(a.file), a.vdd, a.margin, a.min_peak)
    except MeasureError as e:
        print(f"follow: {e}", file=sys.stderr)
        return 1
    p = a.prefix
    print(f"{p}convert_from_clock = {r['start'] - a.margin}")
    print(f"{p}follow = {r['follow']:.4f}")
    print(f"{p}peak_x1_v = {r['peak_x1']:.4f}")
    print(f"{p}peak_x2_v = {r['peak_x2']:.4f}")
    print(f"{p}peak_v = {r['peak']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
