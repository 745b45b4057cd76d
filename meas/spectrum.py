#!/usr/bin/env python3
"""Spectrum plot of a whole-circuit bitstream (the README's and datasheet's main curve)."""
import argparse
import sys

import numpy as np

import sndr

FS = 40e6


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--out", required=True)
    ap.add_argument("--skip", type=int, default=80)
    ap.add_argument("--count", type=int, default=1024)
    ap.add_argument("--vdd", type=float, default=1.2)
    ap.add_argument("--tone", type=float, default=10.2734375e6)
    ap.add_argument("--title", default="LEYRA whole circuit, int1 extracted, tt: -6 dBFS at 10.27 MHz")
    a = ap.parse_args(argv)
    try:
        bits = sndr.sample_waveform(a.file, FS, 0.25e-9, a.vdd / 2, skip=a.skip, count=a.count)
        if len(bits) < a.count:
            raise sndr.MeasureError(f"{len(bits)} clocks, {a.count} needed")
        x = sndr.to_bipolar(bits)
        s, ftone, _ = sndr.sndr(x, FS, 10e6, 1e6, tone=a.tone)
    except sndr.MeasureError as e:
        print(f"spectrum: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    w = np.hanning(len(x))
    spec = np.abs(np.fft.rfft(x * w)) ** 2
    spec /= (np.sum(w) / 2) ** 2            # full-scale sine at 0 dBFS
    f = np.arange(len(spec)) * FS / len(x)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(f / 1e6, 10 * np.log10(spec + 1e-20), lw=0.7)
    ax.axvspan(9.5, 10.5, color="0.85", zorder=0, label="1 MHz band")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS (Hann, %d points)" % len(x))
    ax.set_ylim(-110, 5)
    ax.set_xlim(0, FS / 2e6)
    ax.set_title(f"{a.title}\nSNDR {s:.1f} dB in 1 MHz", fontsize=9)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"sndr_db = {s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
