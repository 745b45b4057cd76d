#!/usr/bin/env python3
"""Resonance frequency of a ringing resonator from its sampled output."""
import argparse
import sys

import numpy as np

MIN_SAMPLES = 128
MAX_RESIDUAL = 0.05


class MeasureError(ValueError):
    pass


def read_samples(path, skip=0, count=None):
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    try:
        vals = np.array([float(p[-1]) for p in lines])
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed line ({e})") from e
    vals = vals[skip:]
    if count is not None:
        vals = vals[:count]
    return vals


def prony2(x):
    """Two-pole linear prediction with an offset: returns (r, theta)."""
    a = np.column_stack([x[1:-1], x[:-2], np.ones(len(x) - 2)])
    (p1, p2, _), *_ = np.linalg.lstsq(a, x[2:], rcond=None)
    if p2 >= 0:
        raise MeasureError("no complex pole pair: the record does not ring")
    r = np.sqrt(-p2)
    c = p1 / (2 * r)
    if abs(c) >= 1:
        raise MeasureError("no complex pole pair: the record does not ring")
    return r, np.arccos(c)


def fit(x, fs, min_amp=0.0):
    """Return dict(f0, r, amp_first, amp_last, residual) of the sampled ring x."""
    from scipy.optimize import least_squares

    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < MIN_SAMPLES:
        raise MeasureError(f"{n} samples; at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(x)):
        raise MeasureError("record holds a non-finite value")
    r0, th0 = prony2(x)
    k = np.arange(n)
    d0 = np.mean(x)
    # amplitude and phase at the guessed r, theta
    basis = np.column_stack([r0 ** k * np.cos(th0 * k), r0 ** k * np.sin(th0 * k)])
    (ca, cb), *_ = np.linalg.lstsq(basis, x - d0, rcond=None)
    a0, ph0 = np.hypot(ca, cb), np.arctan2(-cb, ca)

    def model(p):
        amp, r, th, ph, d = p
        return amp * r ** k * np.cos(th * k + ph) + d

    res = least_squares(lambda p: model(p) - x, [a0, r0, th0, ph0, d0],
                        x_scale=[max(a0, 1e-12), 1e-3, 1e-4, 0.1, max(a0, 1e-12)], max_nfev=2000)
    amp, r, th, ph, d = res.x
    if amp < 0:
        amp, ph = -amp, ph + np.pi
    amp_last = abs(amp) * r ** (n - 1)
    rms = np.sqrt(np.mean(res.fun ** 2))
    scale = np.sqrt(np.mean((x - d) ** 2))
    if scale <= 0:
        raise MeasureError("flat record: nothing rings")
    if amp_last < min_amp:
        raise MeasureError(f"dead ring: last amplitude {amp_last:.3g} below {min_amp:.3g}")
    if rms > MAX_RESIDUAL * scale:
        raise MeasureError(f"fit residual {rms / scale:.1%} of the signal: not a clean ring")
    return dict(f0=th * fs / (2 * np.pi), r=r, amp_first=abs(amp), amp_last=amp_last,
                residual=rms / scale, offset=d)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--fs", type=float, required=True)
    ap.add_argument("--skip", type=int, default=0)
    ap.add_argument("--count", type=int, default=None)
    ap.add_argument("--min-amp", type=float, default=0.0)
    ap.add_argument("--name", default="f0_hz")
    a = ap.parse_args(argv)
    try:
        out = fit(read_samples(a.file, a.skip, a.count), a.fs, a.min_amp)
    except MeasureError as e:
        print(f"resfit: {e}", file=sys.stderr)
        return 1
    print(f"{a.name} = {out['f0']:.1f}")
    print(f"ring_r = {out['r']:.6f}")
    print(f"ring_last_amp = {out['amp_last']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
