#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import coef as coefm  # noqa: E402
import model_blocks as mb  # noqa: E402
import rings  # noqa: E402
import spicerun as sr  # noqa: E402
import transfer  # noqa: E402
from model.leyra_model import (FS, VFS, Coefficients, Impairments, Settling, band_bins, modulate,  # noqa: E402
                               search, sndr_db, tone, with_mismatch)

N = 65536
TONES_BP = (16343, 16401, 16447)   # 9.975, 10.010 (HD3 folds in band), 10.038 MHz
TONES_LP = (163, 409, 541)         # 99.5, 249.6, 330.2 kHz
BAND_BP = band_bins(10e6, 100e3, N)
BAND_LP = band_bins(0.5e6, 1e6, N)
AMP = 0.5                          # -6 dBFS
SEEDS = (1, 2, 3)                  # capacitor mismatch and noise draws
OFFSET_SIGNS = (+1, -1, +1)
COMP_3SIGMA_V = 6.0e-3             # comp_offset, tt: the larger of 3.73 and 6.02 mV (LEYRA loop model)
LEVELS_DBFS = tuple(range(-60, 1, 6))

CAP_GROUPS = {
    "int1": {"XCIp": "Ci1", "XCSp": "Cs1", "XCDp": "Cdac", "XCGp": "Cg0", "XCLp": "CL"},
    "int2": {"XCIp": "Ci2", "XCAp": "Cca", "XCBp": "Ccb"},
    "ffsum": {"xcup": "Cu", "xc1p": "C1", "xcap": "C2A", "xcbp": "C2B"},
}
_CAP = re.compile(r"^\s*(x\S+)\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u(?:\s+m=(\d+))?", re.I)


def drawn_areas(cells_dir=os.path.join(ROOT, "cells")):
    """um^2 a side of each capacitor group, from the schematics that LVS holds the layout to."""
    areas = {}
    for cell, names in list(CAP_GROUPS.items()) + [("trim", None)]:
        with open(os.path.join(cells_dir, f"{cell}.sp")) as f:
            for ln in f:
                m = _CAP.match(ln)
                if not m:
                    continue
                inst, w, l, mult = m.group(1), float(m.group(2)), float(m.group(3)), int(m.group(4) or 1)
                if names is None:
                    b = re.match(r"XC(\d)_\d+$", inst, re.I)
                    key = f"bit{b.group(1)}" if b else None
                else:
                    key = next((v for k, v in names.items() if k.lower() == inst.lower()), None)
                if key:
                    areas[key] = areas.get(key, 0.0) + w * l * mult
    missing = [k for k in ("Ci1", "Cs1", "Cdac", "Cg0", "CL", "Ci2", "Cca", "Ccb", "Cu", "C1", "C2A", "C2B")
               + tuple(f"bit{b}" for b in range(5)) if k not in areas]
    if missing:
        raise sr.BenchError(f"no drawn capacitor for {missing}")
    return areas


# SETTLING FROM THE SETTLE BENCHES' DECKS

SETTLE = {
    "settle1": dict(wave="x1", edge="p2h", anchor="let x1 = v(x1p) - v(x1n)", td=310e-9),
    "settle2": dict(wave="x2", edge="p1h", anchor="let x2 = v(x2p) - v(x2n)", td=322e-9),
}


TMAX_SETTLE = "100p"


def settle_body(name, text=None):
    """The settle bench's deck without its title, its cells and .end, writing its waveform."""
    s = SETTLE[name]
    if text is None:
        text = open(os.path.join(ROOT, "benches", f"{name}.sp")).read()
    lines = text.splitlines()[1:]
    lines = [ln for ln in lines if not re.match(r"^\s*\.include\s+\$ROOT/cells/", ln, re.I)
             and not re.match(r"^\s*\.end\s*$", ln, re.I)]
    body = "\n".join(lines)
    if s["anchor"] not in body:
        raise sr.BenchError(f"{name}.sp no longer holds '{s['anchor']}'")
    tran = re.search(r"^\.tran\s+(\S+)\s+(\S+)\s*$", body, re.M)
    if not tran:
        raise sr.BenchError(f"{name}.sp: no plain .tran line")
    # the deck's 10 ps step caps every step; TMAX_SETTLE lets the quiet clocks go faster
    body = body.replace(tran.group(0), f".tran {tran.group(1)} {tran.group(2)} 0 {TMAX_SETTLE}")
    return body.replace(s["anchor"], s["anchor"] + "\nset wr_singlescale\nset wr_vecnames\n"
                        + f"wrdata model_{name}.txt {s['wave']} v({s['edge']})")


def settling(folder, header, netlist, name):
    s = SETTLE[name]
    # an extracted int1 is flat: OTA 1's nets are xi1.xota_*, as the sign-off tool renames them in plain decks
    body = settle_body(name).replace("xi1.xota.", mb.ota1_prefix(open(netlist).read()))
    # the deck's own t_ns comes only for its nominal step; the fit takes any step
    figs = sr.run(folder, f"model_{name}", sr.deck(name, header, netlist, body), [])
    rec = sr.read_table(os.path.join(folder, f"model_{name}.txt"))
    t, x, ph = rec["time"], rec[s["wave"]], rec[f"v({s['edge']})"]
    rises = [r for r in transfer.crossings(t, ph, 0.0, True)]
    falls = [f for f in transfer.crossings(t, ph, 0.0, False)]
    t0 = next(r for r in rises if r > s["td"])
    prev = max(r for r in rises if r < t0 - 5e-9)
    t_phase = next(f for f in falls if f > prev) - prev    # a normal clock's phase, before the held one
    fit = transfer.fit_transfer(t, x, t0, t_phase, t0 + 39.6e-9)
    fit["phase_ns"] = t_phase * 1e9
    if "t_ns" in figs:
        fit["bench_t_ns"] = figs["t_ns"]
    return fit


def lowest(runs):
    """The run of least SNDR; runs: (sndr_db, ...) tuples."""
    if not runs:
        raise sr.BenchError("no conversion run")
    return min(runs, key=lambda r: r[0])


def summary(name, d):
    for k, v in d.items():
        print(f"{name}_{k} = {v:.6g}")


def main():
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    folder = sr.env("SIGNOFF_DIR")
    areas = drawn_areas()
    sr.spiceinit(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {
            "rings": pool.submit(rings.measure_coefficients, folder, header, netlist),
            "settle1": pool.submit(settling, folder, header, netlist, "settle1"),
            "settle2": pool.submit(settling, folder, header, netlist, "settle2"),
            "summer": pool.submit(mb.summer, folder, header, netlist),
            "offset": pool.submit(mb.comparator_offset, folder, header, netlist, require_mismatch=False),
            "noise": pool.submit(mb.noise, folder, header, netlist),
            "branch": pool.submit(mb.branch_hd3, folder, header, netlist),
        }
        res = {k: j.result() for k, j in jobs.items()}

    co, _ = res["rings"]
    mean = lambda key: float(np.mean([v[key] for v in co.values()]))
    g = {k: v["g"] for k, v in co.items()}
    sm, off, nz, br = res["summer"], res["offset"], res["noise"], res["branch"]
    for name in ("settle1", "settle2", "summer", "offset", "noise", "branch"):
        summary(name, res[name])
    vos_sys = off["mean_v"]
    a_dac = mean("a_dac")
    base = Coefficients(
        a=a_dac * areas["Cs1"] / areas["Cdac"], a_dac=a_dac, g_c0=g[0],
        g_bits=Coefficients.bits_from_codes(g), c_bp=mean("c"),
        c_lp=mean("c") * areas["Cca"] / (areas["Cca"] + areas["Ccb"]),
        g_lp=areas["CL"] / areas["Ci1"], leak1=mean("leak1"), leak2=mean("leak2"),
        su=sm["ku_bp"] / sm["k1_bp"], s2_bp=sm["k2_bp"] / sm["k1_bp"], s2_lp=sm["k2_lp"] / sm["k1_lp"])
    print(f"coef_vos_sys_v = {vos_sys:.6g}")
    print(f"coef_vos_3sigma_v = {COMP_3SIGMA_V:.6g}")
    for k in ("a", "a_dac", "c_bp", "c_lp", "g_lp", "leak1", "leak2", "su", "s2_bp", "s2_lp"):
        print(f"coef_{k} = {getattr(base, k):.6f}")
    for k in rings.CODES:
        print(f"coef_g_c{k} = {g[k]:.6f}")
    s1, s2 = res["settle1"], res["settle2"]
    imp0 = Impairments(
        settle1=Settling(s1["slew_fs_per_ns"], s1["tau_ns"], s1["t_ns"]),
        settle2=Settling(s2["slew_fs_per_ns"], s2["tau_ns"], s2["t_ns"]),
        n_in=nz["n_in_fs_est"], n_x1=nz["n_x1_fs_est"], n_x2=nz["n_x2_fs_est"], h3=br["h3"],
        swing=float(sr.env("SIGNOFF_VDD")) / VFS)    # each output within the rails

    runs_bp, runs_lp = [], []
    cal_us, failed = 0.0, 0
    for seed, sign in zip(SEEDS, OFFSET_SIGNS):
        vos = vos_sys + sign * COMP_3SIGMA_V
        cf = with_mismatch(replace(base, offset=vos / (sm["k1_cal"] * VFS), offset_conv=vos / (sm["k1_bp"] * VFS)),
                           areas, np.random.default_rng(seed))
        imp = replace(imp0, seed=seed)
        r = search(cf)
        print(f"seed{seed}_code = {r.final_code}")
        if r.failed:
            # cal_done stays low; the logic converts at the completed code once trim_preset rises
            failed += 1
            print(f"model: the search failed at mismatch seed {seed}; converting at code {r.final_code}")
        else:
            t_us = (r.cal_done_edge + 1) / FS * 1e6
            cal_us = max(cal_us, t_us)
            print(f"seed{seed}_cal_time_us = {t_us:.3f}")
        for b in TONES_BP:
            v, p1, p2 = modulate(tone(b, N, AMP), cf, True, r.final_code, imp)
            d = sndr_db(v, b, BAND_BP)
            print(f"seed{seed}_bp_{b}_sndr_db = {d:.2f}")
            runs_bp.append((d, (seed, b, cf, r.final_code, imp, v)))
        for b in TONES_LP:
            v, p1, p2 = modulate(tone(b, N, AMP), cf, False, 0, imp)
            d = sndr_db(v, b, BAND_LP)
            print(f"seed{seed}_lp_{b}_sndr_db = {d:.2f}")
            runs_lp.append((d, (seed, b, cf, 0, imp, v)))
    worst_bp, worst_lp = lowest(runs_bp), lowest(runs_lp)

    for name, (d, (seed, b, cf, code, imp, v)), band in (("bp", worst_bp, BAND_BP), ("lp", worst_lp, BAND_LP)):
        with open(os.path.join(folder, f"model_{name}_bits.txt"), "w") as f:
            f.write(f"# model bitstream, {name}, seed {seed}, code {code}\n# fs_hz = {FS:.0f}\n"
                    f"# tone_hz = {b * FS / N:.3f}\n# band_hz = {band[0] * FS / N:.1f} {band[1] * FS / N:.1f}\n")
            f.write("\n".join(str(int(x)) for x in v) + "\n")
    d, (seed, b, cf, code, imp, _) = worst_bp
    with open(os.path.join(folder, "model_sndr_level.txt"), "w") as f:
        f.write(f"# model, bandpass, seed {seed}, tone bin {b} of {N}\n# level_dbfs sndr_db\n")
        for lv in LEVELS_DBFS:
            v, _, _ = modulate(tone(b, N, AMP * 10 ** ((lv + 6) / 20)), cf, True, code, imp)
            try:
                f.write(f"{lv} {sndr_db(v, b, BAND_BP):.2f}\n")
            except ValueError as e:
                print(f"model: no SNDR at {lv} dBFS for the level plot ({e})")
    print(f"sndr_bp_db = {worst_bp[0]:.2f}")
    print(f"sndr_lp_db = {worst_lp[0]:.2f}")
    print(f"searches_failed = {failed}")
    if not failed:
        print(f"cal_time_us = {cal_us:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.BenchError, coefm.MeasureError, transfer.MeasureError, mb.MeasureError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
