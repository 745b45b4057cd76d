#!/usr/bin/env python3
"""Input branch of integrator 1: its gain, third harmonic and isolation in cal, from x1 records.

With the DAC plates and x2 held at their common mode, integrator 1 adds a u[n] to x1 each clock,
so the difference of successive samples is the sampled input: d[n] = x1[n+1] - x1[n] = a u[n].
For a coherent tone (bin k of N clocks) the DFT of d gives

    a       = |D(k)| / (N/2) / u_amp
    hd3_dbc = 20 log10 |D(3k, aliased)| / |D(k)|
    iso_db  = 20 log10 |D_normal(k)| / |D_cal(k)|     (the same tone with the input shorted, cal = 1)

Records: wrdata files with a header line, the time, then x1 (V). Clock n's phi1 rises at
0.55 ns + n 25 ns; x1 is read 11 ns later (int1 holds in phi1). Usage:

    branch.py NORMAL.txt CAL.txt --first 4 --count 64 --bin 17 --amp 0.25

Exits non-zero, printing no figure, on a missing or garbled record, too few clocks, or a dead branch
(a below 0.05).
"""
import argparse
import sys

import numpy as np

T_CLK = 25e-9
PHI1 = 0.55e-9
READ = 11e-9


class MeasureError(ValueError):
    pass


def read(path):
    try:
        with open(path) as f:
            f.readline()
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed row ({e})") from e
    if data.size == 0 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: garbled record")
    return data[:, 0], data[:, -1]


def differences(t, x1, first, count):
    n = np.arange(first, first + count + 1)
    ts = PHI1 + n * T_CLK + READ
    if ts[-1] > t[-1] or ts[0] < t[0]:
        raise MeasureError(f"the record does not cover clocks {first} to {first + count}")
    return np.diff(np.interp(ts, t, x1))


def tone(d, k):
    """Complex DFT amplitude of d at bin k (k may exceed N/2: it is folded)."""
    n = len(d)
    k = k % n
    if k > n // 2:
        k = n - k
    return np.fft.fft(d)[k] / (n / 2)


def measure(normal, cal, first, count, k, amp):
    dn = differences(*normal, first, count)
    dc = differences(*cal, first, count)
    fn, f3 = abs(tone(dn, k)), abs(tone(dn, 3 * k))
    a = fn / amp
    if a < 0.05:
        raise MeasureError(f"dead branch: a = {a:.4f}")
    fc = abs(tone(dc, k))
    iso = 20 * np.log10(fn / fc) if fc > 0 else float("inf")
    return dict(a=a, hd3_dbc=20 * np.log10(f3 / fn) if f3 > 0 else -float("inf"), iso_db=iso)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("normal")
    ap.add_argument("cal")
    ap.add_argument("--first", type=int, default=4)
    ap.add_argument("--count", type=int, default=64)
    ap.add_argument("--bin", type=int, default=17)
    ap.add_argument("--amp", type=float, default=0.25)
    a = ap.parse_args(argv)
    try:
        r = measure(read(a.normal), read(a.cal), a.first, a.count, a.bin, a.amp)
    except MeasureError as e:
        print(f"branch: {e}", file=sys.stderr)
        return 1
    print(f"branch_a = {r['a']:.4f}")
    print(f"hd3_dbc = {r['hd3_dbc']:.1f}")
    print(f"isolation_db = {r['iso_db']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
