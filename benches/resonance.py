#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import coef as coefm  # noqa: E402
import resfit  # noqa: E402
import rings  # noqa: E402
import spicerun as sr  # noqa: E402
from model.leyra_model import F_IF, FS, Coefficients, resonance_hz, search  # noqa: E402

MIN_RING = 0.05     # FS at the last sample


def kick_clock_state(folder, codes=rings.CODES):
    """x1, x2 at the kick clocks of the coefficient rings (what the reset left), averaged."""
    _, kicks, _ = rings.ring_schedule(codes)
    rec = sr.read_table(os.path.join(folder, "ring.txt"))
    x1 = coefm.sample(rec["time"], rec["x1"], kicks)
    x2 = coefm.sample(rec["time"], rec["x2"], kicks)
    return float(np.mean(x1)), float(np.mean(x2))


def main():
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    folder = sr.env("SIGNOFF_DIR")
    co, cfigs = rings.measure_coefficients(folder, header, netlist)
    r1, r2 = kick_clock_state(folder)
    print(f"residue_x1_fs = {r1:+.5f}")
    print(f"residue_x2_fs = {r2:+.5f}")
    mean = lambda key: float(np.mean([v[key] for v in co.values()]))
    g = {k: v["g"] for k, v in co.items()}
    cf = Coefficients(a=mean("a_dac"), a_dac=mean("a_dac"), g_c0=g[0], g_bits=Coefficients.bits_from_codes(g),
                      c_bp=mean("c"), leak1=mean("leak1"), leak2=mean("leak2"))
    for key in ("a_dac", "c", "leak1", "leak2"):
        print(f"coef_{key} = {mean(key):.6f}")
    for k in rings.CODES:
        print(f"coef_g_c{k} = {g[k]:.6f}")
    print(f"model_g_c31 = {cf.g_of_code(31):.6f}")
    r = search(cf, reset_state=(r1, r2))
    if r.failed:
        raise sr.BenchError("the model's search failed on these coefficients")
    f_model = resonance_hz(cf, r.final_code)
    print(f"model_untrimmed_error_khz = {(resonance_hz(cf, 16) - F_IF) / 1e3:.2f}")
    print(f"model_code = {r.final_code}")
    print(f"model_f0_mhz = {f_model / 1e6:.6f}")
    x1, rfigs = rings.ring_at(folder, header, netlist, r.final_code)
    fit = resfit.fit(x1, FS, min_amp=MIN_RING)
    if "probe_cap" in cfigs and "probe_cap" in rfigs:
        print(f"same_seed_cap_delta_af = {abs(cfigs['probe_cap'] - rfigs['probe_cap']) * 1e18:.3f}")
    print(f"ring_last_amp_fs = {fit['amp_last']:.4f}")
    print(f"f0_mhz = {fit['f0'] / 1e6:.6f}")
    print(f"error_signed_khz = {(fit['f0'] - F_IF) / 1e3:.2f}")
    print(f"error_khz = {abs(fit['f0'] - F_IF) / 1e3:.2f}")
    print(f"agreement_khz = {abs(f_model - fit['f0']) / 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.BenchError, coefm.MeasureError, resfit.MeasureError) as e:
        print(f"resonance: {e}", file=sys.stderr)
        sys.exit(1)
