#!/usr/bin/env python3
"""Input branch of integrator 1: its gain, third harmonic and isolation in cal, from x1 records."""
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
    """Complex DFT amplitude of d at bin k, folded."""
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
