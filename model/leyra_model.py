from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, field, fields, replace
from typing import Optional

import numpy as np
from scipy.optimize import brentq

FS = 40e6                 # clock, Hz
F_IF = FS / 4             # bandpass centre, Hz
CODE_MID = 16             # search start; nominal g 2.0048 there (+15 kHz)
CODE_MAX = 31
T_DEFAULT = 2             # decision threshold (design review R3)
WAIT_CLOCKS = 32          # bias and CMFB start-up after enable
RESET_CLOCKS = 2          # integrator reset before each kick and before converting
STEP_SIZES = (8, 4, 2, 1, 1)
EXPECTED_SIGNS = (+1, -1, -1, +1)   # slots 0..3 of the kicked ring

G_LSB_NOM = 0.0103
G_C0_NOM = 1.84


def window_length(k: int, T: int = T_DEFAULT) -> int:
    """W_k = 20 * 2^k + 2 (T - 1) samples in step k."""
    return 20 * 2 ** k + 2 * (T - 1)


def optimal_lowpass_gc(osr: float = 20.0) -> float:
    """g c placing the lowpass NTF zero at the in-band optimum Omega_B / sqrt(3)."""
    return 2.0 * (1.0 - math.cos(math.pi / osr / math.sqrt(3.0)))


LEAK_MIN = -0.01                       # least per-clock leak taken as a measurement
VFS = 0.5                              # full scale, V differential
CAP_MATCH = 0.01                       # cap_cmim: sigma(dC/C) = 1 % / sqrt(area in um^2)


@dataclass(frozen=True)
class Coefficients:
    """Loop figures; the whole-circuit and resonance benches pass measured ones."""
    a: float = 0.4                     # Cs1 / Ci1, input
    a_dac: float = 0.4                 # Cdac / Ci1, DAC and kick
    g_c0: float = G_C0_NOM             # Cg / Ci1 at code 0
    g_bits: tuple = tuple(G_LSB_NOM * 2 ** b for b in range(5))   # weight of bits 0..4
    c_bp: float = 1.0                  # Cc / Ci2, bandpass
    c_lp: float = 0.5                  # Cc / Ci2, lowpass (part of Cc off)
    g_lp: float = 0.016                # CL / Ci1 as drawn: g c 0.0080, optimum 0.0082
    leak1: float = 0.0                 # e1, int1 leak per clock (finite gain)
    leak2: float = 0.0                 # e2, int2 leak per clock
    offset: float = 0.0                # comparator offset referred to x1 in cal, FS
    offset_conv: float = 0.0           # the same referred to x1 in conversion, FS
    su: float = 0.4                    # summer u / x1 weight, Cu / C1
    s2_bp: float = -1.0                # summer x2 / x1 weight, bandpass (C2A crossed)
    s2_lp: float = 2.0                 # lowpass, (C2A + C2B) / C1

    def __post_init__(self):
        if not isinstance(self.g_bits, tuple) or len(self.g_bits) != 5:
            raise ValueError("g_bits takes the five trim bits' weights, bit 0 first")
        for f in fields(self):
            for x in (getattr(self, f.name) if f.name == "g_bits" else (getattr(self, f.name),)):
                if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
                    raise ValueError(f"coefficient {f.name} = {x!r} is not a finite number")
        for name in ("a", "a_dac", "g_c0", "c_bp", "c_lp", "g_lp", "su"):
            if getattr(self, name) <= 0:
                raise ValueError(f"coefficient {name} must be positive")
        if min(self.g_bits) <= 0:
            raise ValueError("trim array: every bit must add to g")
        # A leak from finite gain is positive; a measured one may come out slightly negative (a ring
        # that grows by up to about a per mille a clock: int2 gave -0.0013 at ss_hot), so small
        # negative leaks are taken as measured and anything past -1 % is refused as garbled.
        for name in ("leak1", "leak2"):
            if not LEAK_MIN <= getattr(self, name) < 0.5:
                raise ValueError(f"{name} must be in [{LEAK_MIN}, 0.5)")

    # -- trim array --
    def g_of_code(self, code: int) -> float:
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= CODE_MAX):
            raise ValueError(f"trim code {code!r} outside 0..31")
        return self.g_c0 + sum(w for b, w in enumerate(self.g_bits) if (code >> b) & 1)

    @staticmethod
    def bits_from_codes(g: dict) -> tuple:
        """Bit weights from g measured at code 0 and at each one-bit code (1, 2, 4, 8, 16)."""
        return tuple(g[1 << b] - g[0] for b in range(5))

    def loop(self, mode_bp: bool, code: int):
        """(g, c) in force for a mode and code."""
        return (self.g_of_code(code), self.c_bp) if mode_bp else (self.g_lp, self.c_lp)

    def s2(self, mode_bp: bool) -> float:
        return self.s2_bp if mode_bp else self.s2_lp


def scaled_coefficients(coef: Coefficients, mode_bp: bool = True, code: int = CODE_MID) -> dict:
    """Design weights for a FIR NTF: a k1 = 1, a k2 c = 1 - g c (the summer's drawn caps are
    coef.su and coef.s2_*, which the loop uses)."""
    g, c = coef.loop(mode_bp, code)
    k1 = 1.0 / coef.a
    k2 = (1.0 - g * c) / (coef.a * c)
    return dict(a=coef.a, g=g, c=c, ku=1.0, k1=k1, k2=k2, gc=g * c)


# RESONATOR AND NOTCH

def resonator_matrix(g: float, c: float, e1: float = 0.0, e2: float = 0.0) -> np.ndarray:
    """Loop-open resonator on the state (x1[n], x2[n-1]):
    x2[n] = (1-e2) x2[n-1] + c x1[n];  x1[n+1] = (1-e1) x1[n] - g x2[n]."""
    return np.array([[1.0 - e1 - g * c, -g * (1.0 - e2)],
                     [c, 1.0 - e2]])


def f0_exact(g: float, c: float, e1: float = 0.0, e2: float = 0.0, fs: float = FS) -> float:
    """Resonance from the pole angle of the loop-open resonator, Hz."""
    A = resonator_matrix(g, c, e1, e2)
    tr, det = np.trace(A), np.linalg.det(A)
    if det <= 0:
        raise ValueError("resonator without complex poles")
    cos_t = tr / (2.0 * math.sqrt(det))
    if not -1.0 < cos_t < 1.0:
        raise ValueError(f"resonator poles are real (cos = {cos_t:.4f}): no resonance")
    return math.acos(cos_t) * fs / (2.0 * math.pi)


def f0_leak_free(g: float, c: float, e: float = 0.0, fs: float = FS) -> float:
    """cos(2 pi f0 / fs) = 1 - g c / (2 (1 - e)), the plan's form (equal leaks), Hz."""
    cos_t = 1.0 - g * c / (2.0 * (1.0 - e))
    if not -1.0 < cos_t < 1.0:
        raise ValueError("no resonance for this g c")
    return math.acos(cos_t) * fs / (2.0 * math.pi)


def resonance_hz(coef: Coefficients, code: int) -> float:
    """The model's bandpass resonance at a trim code, with leaks."""
    g, c = coef.loop(True, code)
    return f0_exact(g, c, coef.leak1, coef.leak2)


def with_untrimmed_error(df_hz: float, base: Optional[Coefficients] = None) -> Coefficients:
    """Scale every g (a Ci1 error) so that code 16 resonates at fs/4 + df_hz."""
    base = base or Coefficients()
    if not math.isfinite(df_hz):
        raise ValueError("untrimmed error must be finite")

    def err(s):
        return f0_exact(base.g_of_code(CODE_MID) * s, base.c_bp, base.leak1, base.leak2) - F_IF - df_hz

    s = brentq(err, 0.5, 1.5, xtol=1e-14)
    return replace(base, g_c0=base.g_c0 * s, g_bits=tuple(w * s for w in base.g_bits))


def leak_from_gain(gain_db: float, c_sum_over_ci: float) -> float:
    """Integrator leak per clock from a finite OTA gain A: e = C/Ci / (A + 1 + C/Ci)."""
    A = 10.0 ** (gain_db / 20.0)
    return c_sum_over_ci / (A + 1.0 + c_sum_over_ci)


# NOISE TRANSFER

def ntf(coef: Coefficients, mode_bp: bool = True, code: int = CODE_MID, g: Optional[float] = None,
        s2: Optional[float] = None):
    """NTF(z) = D(z) / (D(z) + N(z)) as (num, den), descending powers of z.
    D(z) = det(zI - A), whose roots (the resonator poles) are the NTF zeros;
    N(z) = a_dac [(k1 + k2 c)(z - (1 - e2)) + k2 c (1 - e2)], k1 = 1 / a_dac, k2 = s2 k1.
    g overrides the coded g, s2 the summer's x2 weight."""
    gg, c = coef.loop(mode_bp, code)
    gg = gg if g is None else g
    w2 = coef.s2(mode_bp) if s2 is None else s2
    A = resonator_matrix(gg, c, coef.leak1, coef.leak2)
    D = np.poly(A)
    N = np.array([0.0, 1.0 + w2 * c, -(1.0 + w2 * c) * (1 - coef.leak2) + w2 * c * (1 - coef.leak2)])
    return D, D + N


def ntf_zeros(coef: Coefficients, mode_bp: bool = True, code: int = CODE_MID, g=None) -> np.ndarray:
    return np.roots(ntf(coef, mode_bp, code, g)[0])


def ntf_poles(coef: Coefficients, mode_bp: bool = True, code: int = CODE_MID, s2=None) -> np.ndarray:
    return np.roots(ntf(coef, mode_bp, code, s2=s2)[1])


# ANALOG LOOP, CLOCK BY CLOCK

@dataclass(frozen=True)
class Controls:
    """The logic's outputs in force during one clock (set at its phi1 edge)."""
    cal: int = 1
    rst: int = 1
    kick: int = 0
    mode_bp: int = 1
    trim: int = CODE_MID


class Loop:
    """The modulator's analog part, clock by clock, for the search and mode changes.
    clock(ctl, u): phi1 with the last clock's controls (int2 integrates, the comparator strobes at
    its end), then phi2 with this clock's (int1 moves, or both integrators reset). The v returned
    is the latch the logic reads at the next phi1 edge. kick_sign -1: a kick of the wrong polarity.
    reset_residue: the fraction of x1 and x2 that one reset clock leaves; reset_state: what a reset
    leaves on a mismatched die (x1, x2 at the kick clock), added to it."""

    def __init__(self, coef: Coefficients, kick_sign: int = +1, reset_residue: float = 0.0,
                 reset_state: tuple = (0.0, 0.0)):
        if kick_sign not in (+1, -1):
            raise ValueError("kick_sign must be +1 or -1")
        if not (isinstance(reset_residue, numbers.Real) and 0.0 <= reset_residue < 1.0):
            raise ValueError("reset_residue must be in [0, 1)")
        r1, r2 = reset_state
        for r in (r1, r2):
            if isinstance(r, bool) or not isinstance(r, numbers.Real) or not abs(r) < 1.0:
                raise ValueError(f"reset_state {reset_state!r}: each must be a number of magnitude below 1")
        self.coef, self.kick_sign, self.residue = coef, kick_sign, float(reset_residue)
        self.r1, self.r2 = float(r1), float(r2)
        self.x1 = self.x2 = 0.0
        self.v = -1
        self.prev = Controls()

    def clock(self, ctl: Controls, u: float = 0.0) -> int:
        cf, p = self.coef, self.prev
        # PHI1, LAST CLOCK'S CONTROLS
        _, c = cf.loop(bool(p.mode_bp), p.trim)
        if not p.rst:
            self.x2 = (1.0 - cf.leak2) * self.x2 + c * self.x1
        if p.cal:
            y = self.x1 + cf.offset
        else:
            y = cf.su * u + self.x1 + cf.s2(bool(p.mode_bp)) * self.x2 + cf.offset_conv
        self.v = +1 if y > 0 else -1
        # PHI2, THIS CLOCK'S CONTROLS
        g, _ = cf.loop(bool(ctl.mode_bp), ctl.trim)
        if ctl.rst:
            self.x1 = self.residue * self.x1 + self.r1
            self.x2 = self.residue * self.x2 + self.r2
        elif ctl.cal:
            self.x1 = (1.0 - cf.leak1) * self.x1 + (cf.a_dac * self.kick_sign if ctl.kick else 0.0) \
                - g * self.x2
        else:
            self.x1 = (1.0 - cf.leak1) * self.x1 + cf.a * u - cf.a_dac * self.v - g * self.x2
        self.prev = ctl
        return self.v


# CONVERSION WITH IMPAIRMENTS

@dataclass(frozen=True)
class Settling:
    """One transfer's end error against its step: slewing at `slew` until within slew * tau of the
    final value, then exponential with tau, for t ns. The default settles fully."""
    slew: float = math.inf             # FS/ns
    tau: float = 0.0                   # ns
    t: float = 1.0                     # ns

    def __post_init__(self):
        if not (self.slew > 0 and self.tau >= 0 and self.t > 0) or math.isnan(self.tau):
            raise ValueError(f"settling {self!r}: slew and t must be positive, tau not negative")

    def error(self, step: float) -> float:
        if self.tau == 0.0:
            return 0.0
        s = abs(step)
        lin = self.slew * self.tau
        if s <= lin:
            return step * math.exp(-self.t / self.tau)
        t_slew = s / self.slew - self.tau
        if t_slew >= self.t:
            return math.copysign(s - self.slew * self.t, step)
        return math.copysign(lin * math.exp(-(self.t - t_slew) / self.tau), step)


@dataclass(frozen=True)
class Impairments:
    """What the block benches add to the loop in conversion; noise is per clock, rms, FS."""
    settle1: Settling = Settling()
    settle2: Settling = Settling()
    n_in: float = 0.0                  # input sampling network, referred to u
    n_x1: float = 0.0                  # int1's phase-2 transfer
    n_x2: float = 0.0                  # int2's phase-1 transfer
    h3: float = 0.0                    # input branch: u + h3 u^3
    swing: float = math.inf            # integrator outputs clip here, FS
    seed: int = 1

    def __post_init__(self):
        for name in ("n_in", "n_x1", "n_x2", "h3"):
            x = getattr(self, name)
            if not (isinstance(x, numbers.Real) and math.isfinite(x)):
                raise ValueError(f"impairment {name} = {x!r} is not a finite number")
        if min(self.n_in, self.n_x1, self.n_x2) < 0:
            raise ValueError("noise must not be negative")
        if not self.swing > 0:
            raise ValueError("swing must be positive")


def modulate(u: np.ndarray, coef: Coefficients, mode_bp: bool = True, code: int = CODE_MID,
             imp: Optional[Impairments] = None):
    """Closed loop converting u (FS); returns v (+-1) and the peaks of x1, x2. Loop's conversion
    equations, with each transfer's settling error, the sampled noise and the branch's cubic."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("u must be a finite 1-D sequence")
    imp = imp or Impairments()
    g, c = coef.loop(mode_bp, code)
    a, ad, e1, e2 = coef.a, coef.a_dac, coef.leak1, coef.leak2
    su, s2, off = coef.su, coef.s2(mode_bp), coef.offset_conv
    rng = np.random.default_rng(imp.seed)
    n = len(u)
    nin = rng.normal(0.0, imp.n_in, n) if imp.n_in else np.zeros(n)
    nx1 = rng.normal(0.0, imp.n_x1, n) if imp.n_x1 else np.zeros(n)
    nx2 = rng.normal(0.0, imp.n_x2, n) if imp.n_x2 else np.zeros(n)
    ue = u + imp.h3 * u ** 3 + nin
    err1, err2 = imp.settle1.error, imp.settle2.error
    lim = imp.swing
    x1 = x2 = p1 = p2 = 0.0
    v = np.empty(n, dtype=int)
    for k in range(n):
        d2 = c * x1 - e2 * x2
        x2 = min(lim, max(-lim, x2 + d2 - err2(d2) + nx2[k]))
        vk = 1 if su * u[k] + x1 + s2 * x2 + off > 0 else -1
        d1 = a * ue[k] - ad * vk - g * x2 - e1 * x1
        x1 = min(lim, max(-lim, x1 + d1 - err1(d1) + nx1[k]))
        v[k] = vk
        p1, p2 = max(p1, abs(x1)), max(p2, abs(x2))
    return v, p1, p2


def with_mismatch(coef: Coefficients, areas: dict, rng) -> Coefficients:
    """Capacitor ratios with one draw of the kit's mismatch: each group's error per side, sigma
    CAP_MATCH / sqrt(area um^2), the differential ratio taking the mean of its two sides.
    areas: Ci1 Cs1 Cdac Cg0 CL bit0..bit4 Ci2 Cca Ccb Cu C1 C2A C2B, um^2 a side."""
    need = ("Ci1", "Cs1", "Cdac", "Cg0", "CL", "Ci2", "Cca", "Ccb", "Cu", "C1", "C2A", "C2B") \
        + tuple(f"bit{b}" for b in range(5))
    missing = [k for k in need if k not in areas]
    if missing:
        raise ValueError(f"no drawn area for {missing}")
    e = {}
    for k in need:
        A = areas[k]
        if not (isinstance(A, numbers.Real) and A > 0 and math.isfinite(A)):
            raise ValueError(f"area of {k} = {A!r}")
        e[k] = float(np.mean(rng.normal(0.0, CAP_MATCH / math.sqrt(A), 2)))
    r = lambda num, den: (1.0 + num) / (1.0 + den)
    return replace(
        coef,
        a=coef.a * r(e["Cs1"], e["Ci1"]),
        a_dac=coef.a_dac * r(e["Cdac"], e["Ci1"]),
        g_c0=coef.g_c0 * r(e["Cg0"], e["Ci1"]),
        g_bits=tuple(w * r(e[f"bit{b}"], e["Ci1"]) for b, w in enumerate(coef.g_bits)),
        g_lp=coef.g_lp * r(e["CL"], e["Ci1"]),
        c_bp=coef.c_bp * r((e["Cca"] + e["Ccb"]) / 2, e["Ci2"]),
        c_lp=coef.c_lp * r(e["Cca"], e["Ci2"]),
        su=coef.su * r(e["Cu"], e["C1"]),
        s2_bp=coef.s2_bp * r(e["C2A"], e["C1"]),
        s2_lp=coef.s2_lp * r((e["C2A"] + e["C2B"]) / 2, e["C1"]))


def tone(bin_: int, n: int, amp: float = 0.5) -> np.ndarray:
    """A coherent tone, amp of full scale (0.5: -6 dBFS), at bin_ of an n-point record."""
    return amp * np.sin(2.0 * math.pi * bin_ * np.arange(n) / n)


def sndr_db(v, bin_: int, band: tuple, lobe: int = 3) -> float:
    """SNDR of a bitstream, Hann window: the tone's bin and `lobe` each side against every other bin
    in band (first and last bin, inclusive)."""
    v = np.asarray(v, dtype=float)
    lo, hi = band
    if not (0 < lo <= bin_ - lobe and bin_ + lobe <= hi < len(v) // 2):
        raise ValueError(f"tone bin {bin_} and band {band} do not fit a {len(v)}-point record")
    P = np.abs(np.fft.rfft((v - v.mean()) * np.hanning(len(v)))) ** 2
    sig = P[bin_ - lobe:bin_ + lobe + 1].sum()
    noise = P[lo:hi + 1].sum() - sig
    if noise <= 0 or sig <= 0:
        raise ValueError("no noise or no signal in the band")
    return 10.0 * math.log10(sig / noise)


def band_bins(fc: float, bw: float, n: int, fs: float = FS) -> tuple:
    """First and last bin of fc +- bw / 2 in an n-point record (at least bin 2: Hann's DC lobe)."""
    lo = max(2, int(math.ceil((fc - bw / 2) * n / fs)))
    return lo, int(math.floor((fc + bw / 2) * n / fs))


# THE WINDOW RULE

def judge_window(signs, k: int, T: int = T_DEFAULT) -> dict:
    """One window's figures, as the logic forms them. signs: the W_k samples (+1/-1), slot 0 first.
    valid: first sample +1 and 4 |2 nch - W| <= W (nch sign changes between consecutive samples).
    decision: -1 (code down, resonance above fs/4) if m02 - m13 >= T, +1 if m13 - m02 >= T, else 0."""
    W = window_length(k, T)
    s = [int(x) for x in signs]
    if len(s) != W or any(x not in (-1, 1) for x in s):
        raise ValueError(f"window {k} needs {W} samples of +1/-1")
    m02 = sum(1 for j, x in enumerate(s) if j % 2 == 0 and x != EXPECTED_SIGNS[j % 4])
    m13 = sum(1 for j, x in enumerate(s) if j % 2 == 1 and x != EXPECTED_SIGNS[j % 4])
    nch = sum(1 for j in range(1, W) if s[j] != s[j - 1])
    valid = s[0] == 1 and 4 * abs(2 * nch - W) <= W
    decision = -1 if m02 - m13 >= T else (+1 if m13 - m02 >= T else 0)
    return dict(m02=m02, m13=m13, nch=nch, valid=valid, decision=decision if valid else 0)


def next_code(code: int, decision: int, k: int) -> int:
    return min(CODE_MAX, max(0, code + decision * STEP_SIZES[k]))


# THE LOGIC, REGISTER BY REGISTER

OFF, WAIT, S_RST, S_KICK, S_GAP, S_OBS, S_LAST, FAIL, C_RST, CONV = range(10)
STATE_NAMES = ("OFF", "WAIT", "S_RST", "S_KICK", "S_GAP", "S_OBS", "S_LAST", "FAIL", "C_RST", "CONV")
SEARCH_STATES = (S_RST, S_KICK, S_GAP, S_OBS, S_LAST)


@dataclass
class Window:
    """One observed window and what the logic made of it."""
    k: int
    edge: int               # edge at which the decision was made
    code_before: int
    signs: list
    m02: int
    m13: int
    nch: int
    valid: bool
    decision: int           # -1, 0, +1 (0 also for an invalid window)
    code_after: int


@dataclass
class CalLogic:
    """Register-transfer mirror of rtl/leyra_cal.sv (same states, same reset domains)."""
    T: int = T_DEFAULT
    # en domain (cleared by rst_n low or en low)
    en_q1: int = 0
    en_q2: int = 0
    state: int = OFF
    cnt: int = 0
    j: int = 0
    k: int = 0
    retried: int = 0
    first: int = 0
    m02: int = 0
    m13: int = 0
    nch: int = 0
    code_try: int = CODE_MID
    src_try: int = 0
    cal: int = 1
    rst: int = 1
    kick: int = 0
    win_end: int = 0
    win_ok: int = 0
    # rst_n domain
    mode_q1: int = 0
    mode_q2: int = 0
    tp_q1: int = 0
    tp_q2: int = 0
    code_done: int = CODE_MID
    bp: int = 1
    v_seen: int = 0
    # pins (levels)
    rst_n: int = 1
    en: int = 0
    mode: int = 0
    trim_preset: int = 0
    # record, not registers
    edges: int = 0
    samples: list = field(default_factory=list)
    windows: list = field(default_factory=list)

    _EN_DOMAIN = dict(en_q1=0, en_q2=0, state=OFF, cnt=0, j=0, k=0, retried=0, first=0, m02=0, m13=0,
                      nch=0, code_try=CODE_MID, src_try=0, cal=1, rst=1, kick=0, win_end=0, win_ok=0)
    _RST_DOMAIN = dict(mode_q1=0, mode_q2=0, tp_q1=0, tp_q2=0, code_done=CODE_MID, bp=1, v_seen=0)

    def set_pins(self, rst_n=None, en=None, mode=None, trim_preset=None):
        """Pin levels; the asynchronous clears act at once."""
        for name, val in (("rst_n", rst_n), ("en", en), ("mode", mode), ("trim_preset", trim_preset)):
            if val is not None:
                if val not in (0, 1):
                    raise ValueError(f"pin {name} = {val!r}")
                setattr(self, name, val)
        self._async()

    def _async(self):
        if not self.rst_n:
            for d in (self._EN_DOMAIN, self._RST_DOMAIN):
                for key, val in d.items():
                    setattr(self, key, val)
        elif not self.en:
            for key, val in self._EN_DOMAIN.items():
                setattr(self, key, val)

    def _start_search(self, n):
        n.update(state=S_RST, cnt=0, k=0, retried=0, code_try=CODE_MID, src_try=1)
        self.samples = []

    def edge(self, v: int):
        """One rising edge of phi1; v: the comparator latch (1 = +1, 0 = -1)."""
        if v not in (0, 1):
            raise ValueError(f"v = {v!r}")
        self.edges += 1
        n = {}  # next values of the registers that change
        mode_s, tp_s, en_s = self.mode_q2, self.tp_q2, self.en_q2
        n.update(en_q1=1, en_q2=self.en_q1, mode_q1=self.mode, mode_q2=self.mode_q1,
                 tp_q1=self.trim_preset, tp_q2=self.tp_q1, v_seen=v, win_end=0, win_ok=0)
        st = self.state
        W = window_length(self.k, self.T)
        if st in (OFF, WAIT):
            n["bp"] = 1 - mode_s
            if st == OFF:
                if en_s:
                    n.update(state=WAIT, cnt=0)
            elif self.cnt == WAIT_CLOCKS - 1:
                if not mode_s and not tp_s:
                    self._start_search(n)
                else:
                    n.update(state=C_RST, cnt=0, src_try=0)
            else:
                n["cnt"] = self.cnt + 1
        elif self.bp == mode_s:                      # mode change while enabled
            n["bp"] = 1 - mode_s
            if not mode_s and not tp_s:
                self._start_search(n)
            else:
                n.update(state=C_RST, cnt=0, src_try=0)
        elif tp_s and st in SEARCH_STATES:           # preset during a search: trial code
            n.update(state=C_RST, cnt=0, src_try=1)
        elif st == S_RST:
            if self.cnt == RESET_CLOCKS - 1:
                n["state"] = S_KICK
            else:
                n["cnt"] = self.cnt + 1
        elif st == S_KICK:
            n["state"] = S_GAP
        elif st == S_GAP:                            # v is sample 0
            n.update(state=S_OBS, first=v, m02=int(v != 1), m13=0, nch=0, j=1)
            self.samples = [v]
        elif st == S_OBS:                            # v is sample j
            slot = self.j % 4
            mism = v != (1 if slot in (0, 3) else 0)
            if mism and slot % 2 == 0:
                n["m02"] = self.m02 + 1
            if mism and slot % 2 == 1:
                n["m13"] = self.m13 + 1
            if v != self.v_seen:
                n["nch"] = self.nch + 1
            self.samples.append(v)
            if self.j == W - 1:
                n["state"] = S_LAST
            else:
                n["j"] = self.j + 1
        elif st == S_LAST:
            valid = bool(self.first) and 4 * abs(2 * self.nch - W) <= W
            dec = 0
            if valid:
                dec = -1 if self.m02 - self.m13 >= self.T else (+1 if self.m13 - self.m02 >= self.T else 0)
            new = next_code(self.code_try, dec, self.k)
            self.windows.append(Window(self.k, self.edges - 1, self.code_try,
                                       [1 if s else -1 for s in self.samples], self.m02, self.m13,
                                       self.nch, valid, dec, new if valid else self.code_try))
            n.update(win_end=1, win_ok=int(valid), cnt=0)
            if valid:
                n.update(code_try=new, retried=0)
                if self.k == 4:
                    n.update(code_done=new, src_try=0, state=C_RST)
                else:
                    n.update(k=self.k + 1, state=S_RST)
            elif not self.retried:
                n.update(retried=1, state=S_RST)
            else:
                n.update(src_try=0, state=FAIL)
        elif st == FAIL:
            if tp_s:
                n.update(state=C_RST, cnt=0, src_try=0)
        elif st == C_RST:
            if self.cnt == RESET_CLOCKS - 1:
                n["state"] = CONV
            else:
                n["cnt"] = self.cnt + 1
        # analog controls of the next clock
        s_n = n.get("state", st)
        n["cal"] = int(s_n not in (C_RST, CONV))
        n["rst"] = int(s_n in (OFF, WAIT, S_RST, FAIL, C_RST))
        n["kick"] = int(s_n == S_KICK)
        for key, val in n.items():
            setattr(self, key, val)
        self._async()                                 # a held clear wins over the edge

    def outputs(self) -> dict:
        trim = self.code_try if self.src_try else self.code_done
        return dict(trim=trim, cal_done=int(self.state == CONV and self.en == 1), cal=self.cal,
                    rst=self.rst, kick=self.kick, mode_bp=self.bp, win_end=self.win_end,
                    win_ok=self.win_ok, v_seen=self.v_seen)

    def controls(self) -> Controls:
        o = self.outputs()
        return Controls(cal=o["cal"], rst=o["rst"], kick=o["kick"], mode_bp=o["mode_bp"], trim=o["trim"])


# THE SEARCH

@dataclass
class SearchResult:
    windows: list            # Window records, retries included
    final_code: int
    cal_done_edge: Optional[int]   # edge (0 = first edge that samples en high) after which cal_done is 1
    failed: bool

    @property
    def cal_time_us(self) -> float:
        if self.cal_done_edge is None:
            raise ValueError("the search did not complete")
        return self.cal_done_edge / FS * 1e6


def search(coef: Coefficients, T: int = T_DEFAULT, kick_sign: int = +1, reset_residue: float = 0.0,
           max_clocks: int = 3000, reset_state: tuple = (0.0, 0.0)) -> SearchResult:
    """Cold start with en high (edge 0 samples it), bandpass, trim_preset low: logic and loop clock by
    clock until cal_done rises or the search fails. reset_state: x1, x2 that each reset leaves."""
    logic, loop = CalLogic(T=T), Loop(coef, kick_sign, reset_residue, reset_state)
    logic.set_pins(rst_n=1, en=1, mode=0, trim_preset=0)
    v = loop.v
    for n in range(max_clocks):
        logic.edge(1 if v > 0 else 0)
        if logic.outputs()["cal_done"]:
            return SearchResult(logic.windows, logic.code_done, n, False)
        if logic.state == FAIL:
            return SearchResult(logic.windows, logic.code_done, None, True)
        v = loop.clock(logic.controls())
    raise RuntimeError("search neither completed nor failed")


def expected_decisions(a, a_dac, g_c0, g_bits, c_bp, leak1, leak2, offset, T: int = T_DEFAULT) -> dict:
    """The model's decisions for measured coefficient figures, for the whole-circuit bench.
    offset: comparator offset referred to x1 in full-scale units (volts at the comparator input
    divided by the cal-mode summer gain on x1, over 0.5 V). Returns the final code, the edge after
    which cal_done rises, and per window: step, decision edge, code before and after, m02, m13,
    sign changes, validity, decision (-1 down, 0 hold, +1 up) and the sign sequence."""
    coef = Coefficients(a=a, a_dac=a_dac, g_c0=g_c0, g_bits=tuple(g_bits), c_bp=c_bp,
                        leak1=leak1, leak2=leak2, offset=offset)
    r = search(coef, T=T)
    return dict(final_code=r.final_code, cal_done_edge=r.cal_done_edge, failed=r.failed,
                resonance_hz=resonance_hz(coef, r.final_code),
                untrimmed_error_hz=resonance_hz(coef, CODE_MID) - F_IF,
                windows=[dict(k=w.k, edge=w.edge, code_before=w.code_before, code_after=w.code_after,
                              m02=w.m02, m13=w.m13, nch=w.nch, valid=w.valid, decision=w.decision,
                              signs=w.signs) for w in r.windows])


def _main():
    cf = Coefficients()
    print("LEYRA loop model, nominal coefficients")
    for label, bp in (("bandpass", True), ("lowpass", False)):
        s = scaled_coefficients(cf, bp)
        print(f"  {label:8s}: a = {s['a']:.4f}  g = {s['g']:.4f}  c = {s['c']:.4f}  g c = {s['gc']:.5f}"
              f"  ku = {s['ku']:.3f}  k1 = {s['k1']:.4f}  k2 = {s['k2']:+.4f}")
        num, den = ntf(cf, bp)
        print(f"            NTF num {np.array2string(num, precision=5)}  den {np.array2string(den, precision=5)}")
    print(f"  trim: g = {cf.g_c0:.4f} .. {cf.g_of_code(31):.4f}, resonance at code 0 / 16 / 31 ="
          f" {resonance_hz(cf, 0)/1e6:.4f} / {resonance_hz(cf, 16)/1e6:.4f} / {resonance_hz(cf, 31)/1e6:.4f} MHz")
    for df in (-300e3, 0.0, 300e3):
        c2 = with_untrimmed_error(df, replace(cf, leak1=leak_from_gain(70, 2.8), leak2=leak_from_gain(70, 1.0)))
        r = search(c2)
        print(f"  untrimmed {df/1e3:+7.1f} kHz: codes " +
              " ".join(f"{w.code_before}->{w.code_after}({w.m02}/{w.m13}{'' if w.valid else ' invalid'})" for w in r.windows) +
              f"; final {r.final_code}, residual {(resonance_hz(c2, r.final_code) - F_IF)/1e3:+.1f} kHz,"
              f" cal_done after edge {r.cal_done_edge} ({r.cal_time_us:.2f} us)")
    leaky = replace(cf, leak1=leak_from_gain(70, 2.8), leak2=leak_from_gain(70, 1.0))
    res, df, off, code = worst_residual(leaky, range(-450, 451, 5), (0.0, 0.04, -0.04))
    print(f"  worst residual, untrimmed -450..+450 kHz in 5 kHz steps, 70 dB, offset 0 / +-4% of the kick:"
          f" {res/1e3:+.2f} kHz at {df:+d} kHz, offset {off:+.2f}, code {code}")
    print("  lowpass, -6 dBFS, lowest SNDR of three tones in 1 MHz (32768 clocks, leaks from 70 dB),"
          " against the summer's weights; drawn: su 0.4, s2 2.0")
    for sndr, su, s2, p1, p2 in lowpass_study(leaky):
        print(f"    su {su:.1f}  s2 {s2:.1f}: {sndr:5.1f} dB  peaks x1 {p1:.2f} x2 {p2:.2f} FS")


def lowpass_study(coef: Coefficients, su_grid=(0.2, 0.4, 0.8), s2_grid=(1.0, 1.5, 2.0, 3.0),
                  bins=(83, 205, 271), n: int = 32768):
    """Lowest SNDR over three tones in 1 MHz, lowpass at -6 dBFS, for each pair of summer weights:
    the NTF poles move with k2 / k1 and the quantiser's gain with ku / k1. Returns rows
    (sndr_db, su, s2, peak x1, peak x2), best first."""
    band = band_bins(0.5e6, 1e6, n)
    rows = []
    for su in su_grid:
        for s2 in s2_grid:
            cf = replace(coef, su=su, s2_lp=s2)
            worst, p1, p2 = math.inf, 0.0, 0.0
            for b in bins:
                v, q1, q2 = modulate(tone(b, n), cf, False, 0)
                worst, p1, p2 = min(worst, sndr_db(v, b, band)), max(p1, q1), max(p2, q2)
            rows.append((worst, su, s2, p1, p2))
    return sorted(rows, reverse=True)


def worst_residual(base: Coefficients, errors_khz, offsets_of_kick=(0.0,), T: int = T_DEFAULT):
    """Largest |resonance - fs/4| after the search over untrimmed errors and comparator offsets:
    (residual Hz, untrimmed error kHz, offset, final code)."""
    worst = (0.0, None, None, None)
    for off in offsets_of_kick:
        for df in errors_khz:
            cf = with_untrimmed_error(df * 1e3, replace(base, offset=off * base.a_dac))
            r = search(cf, T=T)
            res = math.inf if r.failed else resonance_hz(cf, r.final_code) - F_IF
            if abs(res) > abs(worst[0]):
                worst = (res, df, off, r.final_code)
    return worst


if __name__ == "__main__":
    _main()
