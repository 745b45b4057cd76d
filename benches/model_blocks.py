import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import branch  # noqa: E402
import spicerun as sr  # noqa: E402
from rings import pwl  # noqa: E402

T_CLK = 25e-9
PHI1 = 0.55e-9          # phi1 at 50 %
CHANGE = 1.5e-9         # inputs move after phi1
VFS = 0.5
A_NOM = 0.4
G_NOM = 2.0             # code 16
C_NOM = 1.0             # bandpass


class MeasureError(ValueError):
    pass


def _text(path):
    with open(path) as f:
        return f.read()


def _run(folder, name, title, header, netlist, body, fields, expect):
    return sr.run(folder, name, sr.deck(title, header, netlist, sr.body(body, fields)), expect)


def ota1_prefix(netlist_text):
    """OTA 1's node prefix inside int1: flattened by the extraction, else a subcircuit."""
    m = re.search(r"^\s*\.subckt\s+int1\s.*?^\s*\.ends", netlist_text, re.M | re.S | re.I)
    if m and re.search(r"\bxota_vctl\b", m.group(0), re.I):
        return "xi1.xota_"
    return "xi1.xota."


# SUMMER

SUMMER_STEP = 0.2       # V differential
SUMMER_MIN_Y = 5e-3
WEIGHTS = (("ku_bp", "bp", "u"), ("k1_bp", "bp", "x1"), ("k2_bp", "bp", "x2"),
           ("ku_lp", "lp", "u"), ("k1_lp", "lp", "x1"), ("k2_lp", "lp", "x2"),
           ("k1_cal", "cal", "x1"))


def summer_schedule():
    """(mode, input, sign) a clock: clock 0 idles, then each weight at +step and -step."""
    out = [("bp", None, 0)]
    for _, mode, src in WEIGHTS:
        out += [(mode, src, +1), (mode, src, -1)]
    return out


def summer_fields(schedule, step=SUMMER_STEP):
    lv = {k: [] for k in ("UP", "UN", "X1P", "X1N", "X2P", "X2N", "CAL", "BP")}
    for n, (mode, src, sign) in enumerate(schedule):
        t = PHI1 + n * T_CLK + CHANGE if n else 0.0
        for name in ("u", "x1", "x2"):
            d = sign * step / 2 if name == src else 0.0
            lv[name.upper() + "P"].append((t, round(0.6 + d, 6)))
            lv[name.upper() + "N"].append((t, round(0.6 - d, 6)))
        lv["CAL"].append((t, "vdd" if mode == "cal" else 0))
        lv["BP"].append((t, 0 if mode == "lp" else "vdd"))
    fields = {"PWL_" + k: pwl(v) for k, v in lv.items()}
    meas = []
    for n in range(len(schedule)):
        meas += [f"meas tran ts{n} when v(clkc)=$&vh rise=1 td={(n * T_CLK + 5e-9) * 1e9:.3f}n",
                 f"let tr{n} = ts{n} - 0.1n",
                 f"let tv{n} = ts{n} + 5n",
                 f"meas tran y{n} find yd at=$&tr{n}",
                 f"meas tran d{n} find v(v) at=$&tv{n}",
                 f"let b{n} = d{n} gt vh",
                 f'echo "y_{n} = $&y{n}"',
                 f'echo "v_{n} = $&b{n}"']
    fields["MEAS"] = "\n".join(meas)
    fields["TSTOP"] = f"{(len(schedule) - 1) * T_CLK * 1e9 + 20:.1f}n"
    return fields


def summer_weights(figs, schedule, step=SUMMER_STEP, min_y=SUMMER_MIN_Y):
    """(y(+step) - y(-step)) / (2 step) for each weight; every y past min_y, with the comparator
    deciding its sign."""
    ys = {}
    for n in range(1, len(schedule)):
        try:
            y, v = float(figs[f"y_{n}"]), float(figs[f"v_{n}"])
        except KeyError as e:
            raise MeasureError(f"summer: no figure {e}") from e
        if not np.isfinite(y) or v not in (0.0, 1.0):
            raise MeasureError(f"summer: clock {n}: garbled y = {y}, v = {v}")
        if abs(y) < min_y:
            raise MeasureError(f"summer: clock {n}: |y| = {abs(y) * 1e3:.2f} mV, nothing reached the comparator")
        if (y > 0) != (v == 1.0):
            raise MeasureError(f"summer: clock {n}: the comparator decided {int(v)} on y = {y * 1e3:+.2f} mV")
        ys[n] = y
    out = {}
    for key, mode, src in WEIGHTS:
        plus = [n for n, s in enumerate(schedule) if s == (mode, src, +1)]
        minus = [n for n, s in enumerate(schedule) if s == (mode, src, -1)]
        if len(plus) != 1 or len(minus) != 1:
            raise MeasureError(f"summer: the schedule lacks {key}")
        out[key] = (ys[plus[0]] - ys[minus[0]]) / (2 * step)
    return out


def summer(folder, header, netlist):
    """Weights y / u, y / x1, y / x2 at the comparator input (V/V): bandpass, lowpass, cal."""
    sched = summer_schedule()
    expect = [f"{p}_{n}" for n in range(1, len(sched)) for p in ("y", "v")]
    figs = _run(folder, "summer", "summer weights", header, netlist, "model_summer.sp",
                summer_fields(sched), expect)
    return summer_weights(figs, sched)


# COMPARATOR OFFSET

OFFSET_FROM, OFFSET_TO = 180e-9, 300e-9     # last 12 decisions
DITHER_MIN, DITHER_MAX = 0.1e-3, 2e-3
_MISMATCH = re.compile(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+_mismatch\s*$", re.M | re.I)


def mismatch_in(header_text):
    """Whether the model lines draw MOS mismatch (the kit's _mismatch sections)."""
    return bool(_MISMATCH.search(header_text))


def offset_fields(n):
    inst, ic, save, meas = [], [], [], []
    span = f"from={OFFSET_FROM * 1e9:g}n to={OFFSET_TO * 1e9:g}n"
    for i in range(1, n + 1):
        inst += [f"cq{i} q{i} 0 1p",
                 f"rq{i} q{i} 0 1g",
                 f"bq{i} 0 q{i} i=(20e-9 + 80e-9*u(120e-9 - time))*(v(vb{i})-v(vo{i}))/v(vdd)",
                 f"ep{i} yp{i}x 0 vol='0.6+v(q{i})/2'",
                 f"en{i} yn{i}x 0 vol='0.6-v(q{i})/2'",
                 f"rp{i} yp{i}x yp{i} 1k",
                 f"rn{i} yn{i}x yn{i} 1k",
                 f"xcp{i} yp{i} 0 cparasitic c=450f",
                 f"xcn{i} yn{i} 0 cparasitic c=450f",
                 f"rc{i} cks ck{i} 50",
                 f"xo{i} yp{i} yn{i} ck{i} vo{i} vb{i} rd{i} vdd 0 comp"]
        ic += [f"v(q{i})=0 v(xo{i}.vi)=0 v(xo{i}.vbi)={{vdd}}"]
        save += [f"v(q{i})"]
        meas += [f"meas tran os{i} avg v(q{i}) {span}",
                 f"meas tran qa{i} max v(q{i}) {span}",
                 f"meas tran qb{i} min v(q{i}) {span}",
                 f"let sw{i} = qa{i} - qb{i}",
                 f'echo "offset_{i} = $&os{i}"',
                 f'echo "dither_{i} = $&sw{i}"']
    return {"INSTANCES": "\n".join(inst), "IC": " ".join(ic), "SAVE": " ".join(save), "MEAS": "\n".join(meas)}


def offset_stats(figs, n):
    """Mean, sigma (n - 1) and 3 sigma of n servo offsets (V); each servo must dither, not ramp."""
    offs = []
    for i in range(1, n + 1):
        try:
            o, sw = float(figs[f"offset_{i}"]), float(figs[f"dither_{i}"])
        except KeyError as e:
            raise MeasureError(f"offset: no figure {e}") from e
        if not (np.isfinite(o) and np.isfinite(sw)):
            raise MeasureError(f"offset: instance {i}: garbled figure")
        if not DITHER_MIN < sw < DITHER_MAX:
            raise MeasureError(f"offset: instance {i}: its servo spans {sw * 1e3:.2f} mV, not a live comparator")
        offs.append(o)
    offs = np.array(offs)
    out = {"mean_v": float(offs.mean()), "draws": float(n)}
    if n >= 2:
        s = float(offs.std(ddof=1))
        out.update(sigma_v=s, three_sigma_v=3 * s)
    for i, o in enumerate(offs, 1):
        out[f"draw_{i}_v"] = float(o)
    return out


def comparator_offset(folder, header, netlist, n=8, require_mismatch=True):
    """Input-referred offset (V at the comparator input) of n instances, each its own draw. The
    sign-off tool writes mismatch models only for a row's samples; a plain corner run raises, or
    with require_mismatch False gives one instance's systematic offset (draws 0)."""
    drawn = mismatch_in(_text(header))
    if not drawn:
        if require_mismatch:
            raise MeasureError("offset: the run's models carry no mismatch (no _mismatch section in "
                               "$SIGNOFF_HEADER); only a row's samples draw it")
        n = 1
    elif n < 2:
        raise MeasureError("offset: a sigma takes two draws or more")
    expect = [f"{p}_{i}" for i in range(1, n + 1) for p in ("offset", "dither")]
    figs = _run(folder, "offset", "comparator offset", header, netlist, "model_offset.sp",
                offset_fields(n), expect)
    out = offset_stats(figs, n)
    if not drawn:
        out["draws"] = 0.0
    return out


# NOISE

NOISE_FIGS = ("rms_in_ph1", "rms_g_ph1", "rms_int2_ph1", "rms_int1_ph2", "rms_cc_ph2")
CHECK_FIGS = ("idd_ph1", "cm1_ph1", "cm2_ph1", "idd_ph2", "cm1_ph2", "cm2_ph2")
BW = 100e3
FS_CLK = 40e6
F_IF = 10e6
IDD_MIN = 2e-3          # both OTAs
CM_TOL = 0.15


def per_clock(figs, g=G_NOM, c=C_NOM):
    """Per-clock rms (FS) from the phase outputs' rms (V differential):
    n_in = in, n_x1 = sqrt(int1^2 + (g gres)^2), n_x2 = sqrt(int2^2 + (c cc)^2), each over VFS.
    in counts Cdac's charge as Cs1's (equal caps)."""
    v = {}
    for k in NOISE_FIGS:
        if k not in figs:
            raise MeasureError(f"noise: no figure {k}")
        x = float(figs[k])
        if not np.isfinite(x) or x <= 0:
            raise MeasureError(f"noise: {k} = {x}, not a noise voltage")
        v[k] = x
    return {"n_in_fs_est": v["rms_in_ph1"] / VFS,
            "n_x1_fs_est": float(np.hypot(v["rms_int1_ph2"], g * v["rms_g_ph1"])) / VFS,
            "n_x2_fs_est": float(np.hypot(v["rms_int2_ph1"], c * v["rms_cc_ph2"])) / VFS}


def referral(a=A_NOM, g=G_NOM, e2=0.0, f=F_IF, fs=FS_CLK):
    """Factors from each source to the input at f: n_in enters beside u, n_x1 beside a u, n_x2
    reaches int1 as -g n_x2 / (1 - (1 - e2) z^-1). n_x2's path through the summer is noise-shaped
    and left out."""
    if not (a > 0 and g > 0 and 0 < f < fs / 2):
        raise ValueError("referral: a and g must be positive and f within (0, fs/2)")
    z = np.exp(2j * np.pi * f / fs)
    return {"in": 1.0, "x1": 1.0 / a, "x2": g / (a * abs(1.0 - (1.0 - e2) / z))}


def inband_input_referred(pc, a=A_NOM, g=G_NOM, bw=BW, fs=FS_CLK, f=F_IF):
    """In-band noise at the input (V^2): white per-clock noise puts bw / (fs / 2) of it in band."""
    r = referral(a, g, f=f, fs=fs)
    out = {f"inband_{k}_v2_est": (pc[f"n_{k}_fs_est"] * VFS * r[k]) ** 2 * bw / (fs / 2) for k in ("in", "x1", "x2")}
    out["inband_total_v2_est"] = sum(out.values())
    return out


def noise_checks(figs):
    for k in CHECK_FIGS:
        if k not in figs or not np.isfinite(float(figs[k])):
            raise MeasureError(f"noise: no figure {k}")
    for ph in ("ph1", "ph2"):
        if figs[f"idd_{ph}"] < IDD_MIN:
            raise MeasureError(f"noise: {figs[f'idd_{ph}'] * 1e3:.2f} mA in {ph}: the OTAs are not biased")
        for cm in ("cm1", "cm2"):
            if abs(figs[f"{cm}_{ph}"] - 0.6) > CM_TOL:
                raise MeasureError(f"noise: output common mode {figs[f'{cm}_{ph}']:.3f} V ({cm}, {ph})")


def noise(folder, header, netlist):
    """Per-clock rms of n_in, n_x1, n_x2 (FS) and their in-band input-referred V^2, estimates."""
    figs = _run(folder, "noise", "sampled noise, static phases", header, netlist, "model_noise.sp",
                {"OTA1": ota1_prefix(_text(netlist))}, CHECK_FIGS + NOISE_FIGS)
    noise_checks(figs)
    out = per_clock(figs)
    out.update(inband_input_referred(out))
    for k in NOISE_FIGS:
        out[k + "_v"] = float(figs[k])
    return out


# INPUT BRANCH

BRANCH_AMP = 0.25       # V differential, -6 dBFS
BRANCH_N, BRANCH_K = 15, 4      # 10.67 MHz; HD3 folds to bin 3
BRANCH_FIRST = 4
# hd3_dbc within 0.6 dB (tt) and 0.1 dB (ss_cold) of reltol 1e-4 with a 50 ps step
BRANCH_OPTIONS = "method=gear reltol=1e-3"
BRANCH_TMAX = "1n"
SIGN_MIN_COS = 0.5      # within 60 deg of the real axis


def cubic(d, k, amp_fs):
    """u_eff = u + h3 u^3 (FS) from d[n] = a u_eff[n] over whole periods of a tone at bin k.
    R = X3 |X1|^2 / X1^3 (X3 unfolded) is h3 A^2 / 4 for a memoryless cubic: hd3_dbc = 20 log10 |R|,
    h3 = 4 |R| sign(Re R) / A^2. Where R's phase is not within 60 degrees of the real axis the sign
    is not measured and h3 is taken compressive (negative)."""
    d = np.asarray(d, dtype=float)
    n = len(d)
    if n < 8 or not np.all(np.isfinite(d)) or not 0 < k < n / 2 or 3 * k % n in (0, k, n - k):
        raise MeasureError("branch: record too short or garbled, or the harmonic meets the tone")
    if not amp_fs > 0:
        raise MeasureError("branch: amplitude must be positive")
    x1 = branch.tone(d, k)
    x3 = branch.tone(d, 3 * k)
    if 3 * k % n > n / 2:
        x3 = np.conj(x3)    # branch.tone folds to the conjugate bin
    if abs(x1) == 0 or abs(x3) == 0:
        raise MeasureError("branch: no tone or no third harmonic")
    r = x3 * abs(x1) ** 2 / x1 ** 3
    measured = abs(r.real) / abs(r) >= SIGN_MIN_COS
    sign = np.sign(r.real) if measured else -1.0
    return {"branch_a": float(abs(x1) / amp_fs),
            "hd3_dbc": float(20 * np.log10(abs(r))),
            "h3": float(4 * abs(r) * sign / amp_fs ** 2),
            "hd3_phase_deg": float(np.degrees(np.angle(r))),
            "h3_sign_measured": float(measured)}


def branch_fields(ota1, n=BRANCH_N, k=BRANCH_K, first=BRANCH_FIRST, options=BRANCH_OPTIONS, tmax=BRANCH_TMAX):
    stop = branch.PHI1 + (first + n) * T_CLK + branch.READ + 1e-9
    return {"TONE_HZ": f"{k / n / T_CLK:.15g}", "TSTOP": f"{stop * 1e9:.3f}n", "OPTIONS": options,
            "TMAX": tmax, "OTA1": ota1}


def branch_hd3(folder, header, netlist, n=BRANCH_N, k=BRANCH_K, first=BRANCH_FIRST,
               options=BRANCH_OPTIONS, tmax=BRANCH_TMAX):
    """The input branch at -6 dBFS as the model's cubic, from integrator 1 alone."""
    fields = branch_fields(ota1_prefix(_text(netlist)), n, k, first, options, tmax)
    figs = _run(folder, "branch", "input branch cubic", header, netlist, "model_branch.sp", fields,
                ["idd_plus", "idd_minus"])
    if min(figs["idd_plus"], figs["idd_minus"]) < IDD_MIN / 2:
        raise MeasureError("branch: OTA 1 draws no current")
    try:
        plus = branch.read(os.path.join(folder, "branch_plus.txt"))
        minus = branch.read(os.path.join(folder, "branch_minus.txt"))
        d = (branch.differences(*plus, first, n) - branch.differences(*minus, first, n)) / 2 / VFS
    except branch.MeasureError as e:
        raise MeasureError(f"branch: {e}") from e
    out = cubic(d, k, BRANCH_AMP / VFS)
    if out["branch_a"] < 0.05:
        raise MeasureError(f"branch: dead branch, a = {out['branch_a']:.4f}")
    return out
