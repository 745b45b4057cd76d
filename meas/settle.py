#!/usr/bin/env python3
"""Start-up time of the core from an ngspice wrdata record (the startup bench)."""
import argparse
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read(path):
    try:
        with open(path) as f:
            names = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed row ({e})") from e
    if data.size == 0 or data.shape[1] != len(names) or len(names) < 2:
        raise MeasureError(f"{path}: garbled record ({len(names)} names, shape {data.shape})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return names, data


def clock_means(t, y, t0, period, phase):
    """Mean of y over each whole clock period that starts at or after t0 (trapezoid rule)."""
    first = phase + np.ceil((t0 - phase) / period) * period
    edges = np.arange(first, t[-1] + 1e-15, period)
    if len(edges) < 2:
        raise MeasureError("record shorter than one clock after the start")
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        grid = np.linspace(a, b, 101)
        out.append(np.trapezoid(np.interp(grid, t, y), grid) / (b - a))
    return edges[:-1], np.array(out)


def settle_time(starts, means, band, final, relative):
    if len(means) <= final:
        raise MeasureError(f"{len(means)} clocks; more than {final} needed")
    fin = np.mean(means[-final:])
    tol = abs(fin) * band if relative else band
    out = np.abs(means - fin) > tol
    if np.any(out[-final:]):
        raise MeasureError("still outside its band in the final clocks: not settled")
    if not np.any(out):
        return starts[0], fin
    last = np.where(out)[0][-1]
    return starts[last + 1], fin


def measure(names, data, t0, period, phase=0.0, final=8, min_current=0.0, level=None, level_tol=None):
    t = data[:, 0]
    results = {}
    for i, name in enumerate(names[1:], start=1):
        starts, means = clock_means(t, data[:, i], t0, period, phase)
        if i == 1:
            ts, fin = settle_time(starts, means, 0.01, final, relative=True)
            if abs(fin) < min_current:
                raise MeasureError(f"final current {abs(fin):.3g} A below {min_current:.3g} A: dead")
        else:
            ts, fin = settle_time(starts, means, 0.010, final, relative=False)
            if level is not None and abs(fin - level) > level_tol:
                raise MeasureError(f"{name} settles at {fin:.4g}, farther than {level_tol:.3g} from {level:.3g}: dead")
        results[name] = (ts - t0, fin)
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--t0", type=float, required=True)
    ap.add_argument("--period", type=float, required=True)
    ap.add_argument("--phase", type=float, default=0.0)
    ap.add_argument("--final", type=int, default=8)
    ap.add_argument("--min-current", type=float, default=0.0)
    ap.add_argument("--level", type=float, default=None)
    ap.add_argument("--level-tol", type=float, default=None)
    ap.add_argument("--name", default="settle_ns")
    a = ap.parse_args(argv)
    try:
        if (a.level is None) != (a.level_tol is None):
            raise MeasureError("--level and --level-tol go together")
        names, data = read(a.file)
        res = measure(names, data, a.t0, a.period, a.phase, a.final, a.min_current, a.level, a.level_tol)
    except MeasureError as e:
        print(f"settle: {e}", file=sys.stderr)
        return 1
    worst = max(res, key=lambda k: res[k][0])
    for k, (ts, fin) in res.items():
        print(f"# {k}: settles {ts * 1e9:.1f} ns after the start, final {fin:.6g}")
    print(f"{a.name} = {res[worst][0] * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
