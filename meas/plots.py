import argparse
import contextlib
import csv
import io
import os
import re
import sys
import time

import numpy as np

import follow
import sndr
import spectrum

FS = 40e6
VDD_TT = 1.2
LOBE = sndr.LOBE
RESONANCE_LIMIT_KHZ = 30
SETTLE_LIMIT_NS = 11
SETTLE_TOL = 1e-3
SETTLE_AGREE_NS = 0.05
FIGSIZE = (6, 3.5)
DPI = 100

# inputs, relative to a run folder
WHOLE_TYP = "spec/whole_typ/tt"
WHOLE_LP = "spec/whole_lp/tt"
MODEL = "spec/model/tt"
RESONANCE = "spec/resonance"
SETTLE1 = "spec/settle1/ss_hot"
VALUES = "spec/values.csv"
INPUTS = {
    "whole_typ_spectrum": [f"{WHOLE_TYP}/bits.txt", f"{WHOLE_TYP}/cells.spice"],
    "whole_lp_spectrum": [f"{WHOLE_LP}/lp.txt", f"{WHOLE_LP}/cells.spice"],
    "model_bp_spectrum": [f"{MODEL}/model_bp_bits.txt"],
    "model_lp_spectrum": [f"{MODEL}/model_lp_bits.txt"],
    "model_sndr_level": [f"{MODEL}/model_sndr_level.txt"],
    "resonance_mismatch": [VALUES],
    "settle1_ss_hot": [f"{SETTLE1}/settle1.txt", f"{SETTLE1}/run.log", f"{SETTLE1}/cells.spice"],
}


class PlotError(ValueError):
    pass


MEASURE_ERRORS = (PlotError, sndr.MeasureError, follow.MeasureError)


def band_sndr(x, fs, f_lo, f_hi, tone, lobe=LOBE):
    """(sndr_db, peak bin, record length) in f_lo .. f_hi, as meas/sndr.py takes it; a band from DC
    leaves out the DC bin and its lobe."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 64 or not np.all(np.isfinite(x)):
        raise PlotError(f"record of {n} samples is too short or not finite")
    if not 0 <= f_lo < f_hi <= fs / 2:
        raise PlotError(f"band {f_lo:g} .. {f_hi:g} Hz lies outside 0 .. fs/2")
    w = np.hanning(n)
    spec = np.abs(np.fft.rfft((x - np.mean(x)) * w)) ** 2
    f = np.arange(len(spec)) * fs / n
    band = np.where((f >= f_lo) & (f <= f_hi) & (np.arange(len(spec)) > lobe))[0]
    if len(band) < 2 * lobe + 3:
        raise PlotError("band holds too few bins for this record length")
    k_tone = int(round(tone * n / fs))
    if k_tone not in band:
        raise PlotError(f"the tone ({tone / 1e6:.4f} MHz) lies outside the band")
    k = int(band[np.argmax(spec[band])])
    if abs(k - k_tone) > sndr.TONE_BINS:
        raise PlotError(f"the largest in-band bin ({f[k] / 1e6:.4f} MHz) is not the tone ({tone / 1e6:.4f} MHz)")
    sig = (np.arange(len(spec)) >= k - lobe) & (np.arange(len(spec)) <= k + lobe)
    p_sig, p_noise = spec[sig].sum(), spec[band[~sig[band]]].sum()
    if p_noise <= 0:
        raise PlotError("no noise in the band: the record is not a modulator output")
    return 10 * np.log10(p_sig / p_noise), k, n


def dbfs_spectrum(x, fs):
    """Hann spectrum in dBFS: a full-scale sine (amplitude 1) reads 0 dBFS."""
    x = np.asarray(x, dtype=float)
    w = np.hanning(len(x))
    p = np.abs(np.fft.rfft((x - np.mean(x)) * w)) ** 2 / (np.sum(w) / 2) ** 2
    return np.arange(len(p)) * fs / len(x), 10 * np.log10(p + 1e-20)


def read_header(path):
    """'# key = value [value]' lines of a record, keys lower case."""
    meta = {}
    try:
        with open(path) as f:
            for ln in f:
                m = re.match(r"\s*#\s*([A-Za-z_]\w*)\s*[=:]\s*(.+?)\s*$", ln)
                if m:
                    meta[m[1].lower()] = m[2].split()
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e
    return meta


def header_number(meta, path, *keys):
    for key in keys:
        if key in meta:
            try:
                return [float(v) for v in meta[key]]
            except ValueError:
                raise PlotError(f"{path}: header {key} = {' '.join(meta[key])} is not a number") from None
    return None


def read_model_bits(path):
    """+-1 bits and (fs, tone, band edges) of a model record."""
    meta = read_header(path)
    fs = header_number(meta, path, "fs_hz", "fs")
    tone = header_number(meta, path, "tone_hz", "tone")
    band = header_number(meta, path, "band_hz", "band")
    centre, width = header_number(meta, path, "fc_hz", "fc"), header_number(meta, path, "bw_hz", "bw")
    if band is None and centre and width:
        band = [centre[0] - width[0] / 2, centre[0] + width[0] / 2]
    if not (fs and len(fs) == 1 and tone and len(tone) == 1 and band and len(band) == 2):
        raise PlotError(f"{path}: the header must give '# fs_hz = F', '# tone_hz = F' and "
                        "'# band_hz = LOW HIGH' (or fc_hz and bw_hz)")
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
    if any(len(r) != 1 for r in rows):
        raise PlotError(f"{path}: one value a line expected")
    try:
        x = np.array([float(r[0]) for r in rows])
    except ValueError as e:
        raise PlotError(f"{path}: unparsed line ({e})") from e
    if len(x) < 1024:
        raise PlotError(f"{path}: {len(x)} clocks, at least 1024 needed")
    if not set(np.unique(x).tolist()) <= {-1.0, 1.0}:
        raise PlotError(f"{path}: a value other than +1 or -1")
    return x, fs[0], tone[0], tuple(band)


def read_level_sweep(path):
    """Rows (level_dbfs, sndr_db), sorted by level."""
    try:
        with open(path) as f:
            rows = [ln.split() for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
        data = np.array(rows, dtype=float)
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise PlotError(f"{path}: two numbers a line expected ({e})") from e
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 3:
        raise PlotError(f"{path}: at least three lines of level_dbfs sndr_db expected")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    data = data[np.argsort(data[:, 0])]
    if np.any(np.diff(data[:, 0]) == 0):
        raise PlotError(f"{path}: a level appears twice")
    return data


def read_wrdata(path, count):
    """time and `count` vectors of a wrdata file: one time column (wr_singlescale) or a time column
    before each vector, with or without a header line."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e
    if lines and not re.match(r"^[-+.\d]", lines[0][0]):
        lines = lines[1:]
    try:
        data = np.array(lines, dtype=float)
    except ValueError as e:
        raise PlotError(f"{path}: unparsed or ragged rows ({e})") from e
    if data.ndim != 2 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: garbled waveform")
    if data.shape[1] == count + 1:
        return data[:, 0], [data[:, i + 1] for i in range(count)]
    if data.shape[1] == 2 * count and np.all(data[:, 0::2] == data[:, [0]]):
        return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]
    raise PlotError(f"{path}: {data.shape[1]} columns, time and {count} vectors expected")


def netlist_label(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e
    if re.search(r"^\* int1, extracted", text, re.M):
        return "int1 extracted, rest schematic"
    if re.search(r"^\.subckt\s+int1\s", text, re.M | re.I):
        return "schematic"
    raise PlotError(f"{path}: no int1 in the run's netlist")


def printed(path, name):
    """The last 'name = number' line of a log."""
    try:
        with open(path) as f:
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", f.read(), re.M)
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise PlotError(f"{path}: no figure {name}") from None
    if not np.isfinite(value):
        raise PlotError(f"{path}: {name} is not finite")
    return value


def settling(t, x1, p2h, t_from=310e-9):
    """The settle1 deck's figure: from p2's rise to the last time x1 is outside +-0.1 % of the step."""
    i = np.where((t[1:] > t_from) & (p2h[:-1] < 0) & (p2h[1:] >= 0))[0]
    if len(i) == 0:
        raise PlotError("p2 never rises after the step's set-up")
    i = i[0]
    tp2 = t[i] + (t[i + 1] - t[i]) * -p2h[i] / (p2h[i + 1] - p2h[i])
    tf = tp2 + 39.6e-9
    if t[-1] < tf:
        raise PlotError("the waveform ends before the step's end")
    x1a, x1f = np.interp(tp2 - 0.2e-9, t, x1), np.interp(tf, t, x1)
    step = x1f - x1a
    if not 0.6 < step < 0.8:
        raise PlotError(f"step {step:.3f} V, 0.6 .. 0.8 V expected")
    out = (np.abs(x1 - x1f) > SETTLE_TOL * abs(step)) & (t >= tp2) & (t <= tf)
    t_last = t[out].max() if np.any(out) else tp2
    return dict(tp2=tp2, x1f=x1f, step=step, t_ns=(t_last - tp2) * 1e9)


def worst(values):
    """Index of the largest magnitude."""
    return int(np.argmax(np.abs(np.asarray(values, dtype=float))))


def resonance_samples(runs, row="resonance_mismatch"):
    """[(sample, signed error in kHz, run folder)] of a mismatch row: values.csv holds the judged
    magnitudes, each sample's command.log the signed figure."""
    path = os.path.join(runs, VALUES)
    try:
        with open(path, newline="") as f:
            rows = [r for r in csv.DictReader(f) if r.get("row") == row]
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e
    if not rows:
        raise PlotError(f"{path}: no row {row}")
    out = []
    for r in rows:
        m = re.fullmatch(r"(\S+) sample (\d+)", r.get("where") or "")
        if not m:
            raise PlotError(f"{path}: {row} at '{r.get('where')}' is not a mismatch sample")
        folder = os.path.join(runs, RESONANCE, re.sub(r"[^\w.+-]", "_", r["where"]))
        log = os.path.join(folder, "command.log")
        signed = printed(log, "error_signed_khz")
        try:
            judged = float(r["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: {row} value '{r.get('value')}' is not a number") from None
        if abs(abs(signed) - judged) > 0.006:
            raise PlotError(f"{log}: error_signed_khz {signed} does not match the row's {judged}")
        out.append((int(m[2]), signed, folder))
    return sorted(out)


def figure(source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig = plt.figure(figsize=FIGSIZE, dpi=DPI)
    stamp = time.strftime("%Y-%m-%d %H:%M", time.localtime(os.path.getmtime(source)))
    fig.text(0.99, 0.01, f"{source}, {stamp}", fontsize=6, color="0.4", ha="right", va="bottom")
    return fig


def saver(fig):
    def save(path):
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        fig.savefig(path, dpi=DPI)
    return save


def spectrum_axes(fig, x, fs, band, log_x, n_label):
    ax = fig.add_subplot()
    f, db = dbfs_spectrum(x, fs)
    if log_x:
        ax.semilogx(f[1:] / 1e6, db[1:], lw=0.6, marker="o" if len(x) < 1024 else None, ms=2)
        ax.set_xlim(f[1] / 1e6, fs / 2e6)
    else:
        ax.plot(f / 1e6, db, lw=0.5)
        ax.set_xlim(0, fs / 2e6)
    ax.axvspan(band[0] / 1e6, band[1] / 1e6, color="0.8", zorder=0, label=f"{(band[1] - band[0]) / 1e6:g} MHz band")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel(f"dBFS (Hann, {n_label})")
    ax.set_ylim(-130 if len(x) > 8192 else -110, 5)
    ax.legend(loc="lower left", fontsize=8)
    return ax


# PLOTS

def plot_whole_typ(runs):
    src = os.path.join(runs, WHOLE_TYP, "bits.txt")
    label = netlist_label(os.path.join(runs, WHOLE_TYP, "cells.spice"))
    bits = sndr.sample_waveform(src, FS, 0.25e-9, VDD_TT / 2, skip=80, count=1024)
    if len(bits) < 1024:
        raise PlotError(f"{src}: {len(bits)} clocks, 1024 needed")
    s, _, _ = sndr.sndr(sndr.to_bipolar(bits), FS, 10e6, 1e6, tone=10.2734375e6)
    title = f"LEYRA whole circuit, tt ({label}): -6 dBFS at 10.27 MHz"

    def save(path):
        with contextlib.redirect_stdout(io.StringIO()):
            rc = spectrum.main([src, "--out", path, "--title", title])
        if rc != 0:
            raise PlotError(f"meas/spectrum.py failed on {src}")
    return save, f"sndr_db = {s:.2f} (1 MHz, {label}, {src})"


def plot_whole_lp(runs):
    src = os.path.join(runs, WHOLE_LP, "lp.txt")
    label = netlist_label(os.path.join(runs, WHOLE_LP, "cells.spice"))
    rec = follow.read(src)
    r = follow.measure(rec, VDD_TT, min_peak=0.05)
    t = rec["time"]
    n = np.arange(r["start"], int((t[-1] - follow.PHI1 + 0.3e-9) // follow.T_CLK) - 1)
    b = np.where(np.interp(follow.PHI1 + (n + 1) * follow.T_CLK - 0.3e-9, t, rec["bs"]) > VDD_TT / 2, 1.0, -1.0)
    fig = figure(src)
    ax = spectrum_axes(fig, b, FS, (0, 1e6), True, f"{len(b)} clocks")
    ax.set_title(f"LEYRA whole circuit in lowpass, tt ({label})\n-6 dBFS at 500 kHz; "
                 f"clocks {n[0]} to {n[-1]}, too short for an SNDR; follow {r['follow']:.2f}", fontsize=9)
    return saver(fig), f"follow = {r['follow']:.4f}, {len(b)} clocks ({label}, {src})"


def plot_model_spectrum(runs, mode):
    src = os.path.join(runs, MODEL, f"model_{mode}_bits.txt")
    x, fs, tone, band = read_model_bits(src)
    s, k, n = band_sndr(x, fs, band[0], band[1], tone)
    fig = figure(src)
    ax = spectrum_axes(fig, x, fs, band, mode == "lp", f"{n} points")
    name = "bandpass" if mode == "bp" else "lowpass"
    bw = band[1] - band[0]
    ax.set_title(f"LEYRA model, {name}, tt: tone at {tone / 1e6:.4f} MHz\n"
                 f"SNDR {s:.1f} dB in {bw / 1e6:g} MHz", fontsize=9)
    return saver(fig), f"sndr_db = {s:.2f} in {band[0] / 1e6:g} .. {band[1] / 1e6:g} MHz, peak bin {k} of {n} ({src})"


def plot_model_level(runs):
    src = os.path.join(runs, MODEL, "model_sndr_level.txt")
    data = read_level_sweep(src)
    band = header_number(read_header(src), src, "band_hz", "band")
    i = int(np.argmax(data[:, 1]))
    fig = figure(src)
    ax = fig.add_subplot()
    ax.plot(data[:, 0], data[:, 1], "o-", ms=3, lw=1)
    ax.annotate(f"{data[i, 1]:.1f} dB at {data[i, 0]:g} dBFS", (data[i, 0], data[i, 1]),
                xytext=(-10, -25), textcoords="offset points", ha="right", fontsize=8,
                arrowprops=dict(arrowstyle="-", color="0.4"))
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR (dB)")
    ax.grid(True, lw=0.3)
    where = f" in {band[0] / 1e6:g} .. {band[1] / 1e6:g} MHz" if band and len(band) == 2 else ""
    ax.set_title(f"LEYRA model, tt: SNDR against input level{where}", fontsize=9)
    return saver(fig), f"peak sndr_db = {data[i, 1]:.2f} at {data[i, 0]:g} dBFS ({src})"


def plot_resonance(runs):
    samples = resonance_samples(runs)
    label = netlist_label(os.path.join(samples[0][2], "cells.spice"))
    seeds = [s for s, _, _ in samples]
    err = np.array([e for _, e, _ in samples])
    w = worst(err)
    fig = figure(os.path.join(runs, VALUES))
    ax = fig.add_subplot()
    ax.bar(range(len(seeds)), err, width=0.6, color=np.where(np.abs(err) <= RESONANCE_LIMIT_KHZ, "C0", "C3"))
    for lim in (-RESONANCE_LIMIT_KHZ, RESONANCE_LIMIT_KHZ):
        ax.axhline(lim, color="C3", ls="--", lw=1)
    ax.axhline(0, color="0.4", lw=0.6)
    ax.set_xticks(range(len(seeds)), [str(s) for s in seeds])
    ax.set_ylim(-1.5 * RESONANCE_LIMIT_KHZ, 1.5 * RESONANCE_LIMIT_KHZ)
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("f0 - 10 MHz (kHz)")
    ax.set_title(f"Resonance after trim, tt, {len(seeds)} mismatch samples ({label})\n"
                 f"worst {err[w]:+.1f} kHz (sample {seeds[w]}); limit +-{RESONANCE_LIMIT_KHZ} kHz", fontsize=9)
    return saver(fig), f"error_signed_khz {', '.join(f'{e:+.2f}' for e in err)}; worst {err[w]:+.2f} ({label})"


def plot_settle1(runs):
    folder = os.path.join(runs, SETTLE1)
    src = os.path.join(folder, "settle1.txt")
    label = netlist_label(os.path.join(folder, "cells.spice"))
    t, (x1, p2h) = read_wrdata(src, 2)
    r = settling(t, x1, p2h)
    bench = printed(os.path.join(folder, "run.log"), "t_ns")
    if abs(bench - r["t_ns"]) > SETTLE_AGREE_NS:
        raise PlotError(f"{src}: settling {r['t_ns']:.3f} ns from the waveform, the bench printed {bench:.3f} ns")
    sel = (t >= r["tp2"] - 2e-9) & (t <= r["tp2"] + 30e-9)
    tn = (t[sel] - r["tp2"]) * 1e9
    fig = figure(src)
    ax1 = fig.add_subplot(2, 1, 1)
    ax1.plot(tn, x1[sel], lw=0.8)
    ax1.set_ylabel("x1 (V)")
    ax1.set_title(f"Integrator 1 settling, ss_hot ({label})\n"
                  f"{r['step']:.2f} V step, {r['t_ns']:.2f} ns to 0.1 %", fontsize=9)
    ax2 = fig.add_subplot(2, 1, 2, sharex=ax1)
    rel = np.abs(x1[sel] - r["x1f"]) / abs(r["step"]) * 100
    ax2.semilogy(tn, np.maximum(rel, 1e-4), lw=0.8)
    ax2.axhline(SETTLE_TOL * 100, color="0.4", ls="--", lw=0.8)
    ax2.axvline(SETTLE_LIMIT_NS, color="C3", ls="--", lw=1, label=f"{SETTLE_LIMIT_NS} ns limit")
    ax2.axvline(r["t_ns"], color="C2", lw=1, label=f"{r['t_ns']:.2f} ns")
    ax2.set_ylim(1e-3, 200)
    ax2.set_xlim(-2, 30)
    ax2.set_xlabel("time from p2 rising (ns)")
    ax2.set_ylabel("error (% of step)")
    ax2.legend(loc="upper right", fontsize=7)
    return saver(fig), f"t_ns = {r['t_ns']:.3f} (bench {bench:.3f}, {label}, {src})"


PLOTS = {
    "whole_typ_spectrum": plot_whole_typ,
    "whole_lp_spectrum": plot_whole_lp,
    "model_bp_spectrum": lambda runs: plot_model_spectrum(runs, "bp"),
    "model_lp_spectrum": lambda runs: plot_model_spectrum(runs, "lp"),
    "model_sndr_level": plot_model_level,
    "resonance_mismatch": plot_resonance,
    "settle1_ss_hot": plot_settle1,
}


def main(argv=None):
    ap = argparse.ArgumentParser(description="The datasheet's plots from a run folder's outputs.")
    ap.add_argument("--runs", default="build/signoff/leyra")
    ap.add_argument("--out", default="doc/img")
    ap.add_argument("--only", default="", help="comma-separated: " + ", ".join(PLOTS))
    a = ap.parse_args(argv)
    names = [s for s in a.only.split(",") if s] or list(PLOTS)
    if unknown := [s for s in names if s not in PLOTS]:
        print(f"plots: no plot {', '.join(unknown)}; plots are {', '.join(PLOTS)}", file=sys.stderr)
        return 1
    if not os.path.isdir(a.runs):
        print(f"plots: no run folder {a.runs} (a full `make test` leaves build/signoff/leyra)", file=sys.stderr)
        return 1
    missing = [os.path.join(a.runs, p) for s in names for p in INPUTS[s] if not os.path.isfile(os.path.join(a.runs, p))]
    if missing:
        print("plots: missing in the run folder, nothing written:\n  " + "\n  ".join(missing), file=sys.stderr)
        return 1
    made, failed = {}, []
    for s in names:
        try:
            made[s] = PLOTS[s](a.runs)
        except MEASURE_ERRORS as e:
            failed.append(f"{s}: {e}")
    if failed:
        print("plots: nothing written:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    os.makedirs(a.out, exist_ok=True)
    for s, (save, summary) in made.items():
        path = os.path.join(a.out, f"{s}.png")
        try:
            save(path)
        except MEASURE_ERRORS as e:
            print(f"plots: {s}: {e}", file=sys.stderr)
            return 1
        print(f"{path}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
