#!/usr/bin/env python3
"""SNDR of a modulator bitstream in a band about a centre frequency."""
import argparse
import sys

import numpy as np

LOBE = 3  # bins a side; Hann leakage beyond is under -40 dBc
TONE_BINS = 1  # a tone between two bins peaks in one of them


class MeasureError(ValueError):
    pass


def read_bits(path, skip=0, count=None):
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    try:
        vals = np.array([float(parts[-1]) for parts in lines])
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed line ({e})") from e
    vals = vals[skip:]
    if count is not None:
        if len(vals) < count:
            raise MeasureError(f"{path}: {len(vals)} samples after skipping {skip}, {count} needed")
        vals = vals[:count]
    return vals


def sample_waveform(path, fs, t0, threshold, skip=0, count=None):
    """Bits of a logic waveform read at t0 + n / fs from n = skip on; a read on an edge is refused."""
    try:
        with open(path) as f:
            f.readline()
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed row ({e})") from e
    if data.size == 0 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: garbled waveform")
    t, y = data[:, 0], data[:, -1]
    n = int(np.floor((t[-1] - t0) * fs)) + 1
    if n < 1:
        raise MeasureError(f"{path}: the waveform ends before the first read point")
    ts = (t0 + np.arange(n) / fs)[skip:]
    if count is not None:
        ts = ts[:count]
    if len(ts) == 0:
        raise MeasureError(f"{path}: no read point after skipping {skip} clocks")
    ys = np.interp(ts, t, y)
    swing = np.max(y) - np.min(y)
    if np.any(np.abs(ys - threshold) < 0.1 * swing):
        raise MeasureError("a read point falls on an edge of the waveform")
    return (ys > threshold).astype(float)


def to_bipolar(vals):
    """Map a 0/1 or a +-1 record to +-1; anything else is refused."""
    if not np.all(np.isfinite(vals)):
        raise MeasureError("record holds a non-finite value")
    u = set(np.unique(vals).tolist())
    if u <= {0.0, 1.0}:
        return 2 * vals - 1
    if u <= {-1.0, 1.0}:
        return vals.astype(float)
    return vals.astype(float)


def peaks(path, t_from, t_to, names=("x1", "x2")):
    """Largest |value| of each named column of a wrdata waveform between t_from and t_to."""
    try:
        with open(path) as f:
            head = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed row ({e})") from e
    if data.size == 0 or data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: garbled waveform")
    sel = (data[:, 0] >= t_from) & (data[:, 0] <= t_to)
    if not np.any(sel):
        raise MeasureError(f"{path}: no row between the read points")
    out = {}
    for nm in names:
        if nm not in head:
            raise MeasureError(f"{path}: no column {nm}")
        out[nm] = float(np.max(np.abs(data[sel, head.index(nm)])))
    return out


def sndr(x, fs, fc, bw, *, tone, lobe=LOBE):
    """(sndr_db, signal bin frequency, in-band noise power); the largest in-band bin must be the tone."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 64:
        raise MeasureError(f"record of {n} samples is too short")
    if not np.all(np.isfinite(x)):
        raise MeasureError("record holds a non-finite value")
    if not (0 < fc - bw / 2 and fc + bw / 2 < fs / 2):
        raise MeasureError("band lies outside (0, fs/2)")
    w = np.hanning(n)
    spec = np.abs(np.fft.rfft((x - np.mean(x)) * w)) ** 2
    f = np.arange(len(spec)) * fs / n
    band = np.where(np.abs(f - fc) <= bw / 2)[0]
    if len(band) < 2 * lobe + 3:
        raise MeasureError("band holds too few bins for this record length")
    k = band[np.argmax(spec[band])]
    k_tone = int(round(tone * n / fs))
    if k_tone not in band:
        raise MeasureError(f"the applied tone ({tone / 1e6:.4f} MHz) lies outside the band")
    if abs(k - k_tone) > TONE_BINS:
        raise MeasureError(f"the largest in-band bin ({f[k] / 1e6:.4f} MHz) is not the applied tone "
                           f"({tone / 1e6:.4f} MHz)")
    sig = np.zeros(len(spec), dtype=bool)
    sig[max(k - lobe, 0):k + lobe + 1] = True
    p_sig = spec[sig].sum()
    noise_bins = band[~sig[band]]
    p_noise = spec[noise_bins].sum()
    if p_sig <= 0:
        raise MeasureError("no signal in the band")
    if p_noise <= 0:
        raise MeasureError("no noise in the band: the record is not a modulator output")
    return 10 * np.log10(p_sig / p_noise), f[k], p_noise


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--fs", type=float, required=True)
    ap.add_argument("--fc", type=float, required=True)
    ap.add_argument("--bw", type=float, required=True)
    ap.add_argument("--tone", type=float, required=True)
    ap.add_argument("--skip", type=int, default=0)
    ap.add_argument("--count", type=int, default=None)
    ap.add_argument("--name", default="sndr_db")
    ap.add_argument("--clock-phase", type=float, default=None)
    ap.add_argument("--threshold", type=float, default=None)
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--min-peak", type=float, default=None)
    a = ap.parse_args(argv)
    try:
        if a.clock_phase is not None:
            if a.threshold is None and a.vdd is not None:
                a.threshold = a.vdd / 2
            if a.threshold is None:
                raise MeasureError("--clock-phase needs --threshold or --vdd")
            bits = sample_waveform(a.file, a.fs, a.clock_phase, a.threshold, skip=a.skip)
            if a.count is not None:
                if len(bits) < a.count:
                    raise MeasureError(f"{len(bits)} clocks after skipping {a.skip}, {a.count} needed")
                bits = bits[:a.count]
            if a.min_peak is not None:
                t_from = a.clock_phase + a.skip / a.fs
                t_to = t_from + len(bits) / a.fs
                pk = peaks(a.file, t_from, t_to)
                for nm in ("x1", "x2"):
                    print(f"peak_{nm}_v = {pk[nm]:.4f}")
                dead = [nm for nm in ("x1", "x2") if pk[nm] < a.min_peak]
                if dead:
                    raise MeasureError(f"{' and '.join(dead)} peak below {a.min_peak} V: an integrator "
                                       "is dead, and the bitstream is not the loop's")
            x = to_bipolar(bits)
        else:
            if a.min_peak is not None:
                raise MeasureError("--min-peak reads a waveform: give --clock-phase")
            x = to_bipolar(read_bits(a.file, a.skip, a.count))
        if len(np.unique(x)) < 2:
            raise MeasureError("the bitstream never toggles")
        s, ftone, _ = sndr(x, a.fs, a.fc, a.bw, tone=a.tone)
    except MeasureError as e:
        print(f"sndr: {e}", file=sys.stderr)
        return 1
    print(f"{a.name} = {s:.2f}")
    print(f"tone_mhz = {ftone / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
