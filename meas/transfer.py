import math

import numpy as np

VFS = 0.5


class MeasureError(ValueError):
    pass


def crossings(t, y, level, rising=True):
    t, y = np.asarray(t, float), np.asarray(y, float)
    s = y - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return [t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]) for i in idx]


def fit_transfer(t, x, t0, t_phase, t_final, tail=(3e-2, 3e-4)):
    """One transfer's settling from a waveform: x(t) steps at t0, ends the phase at t0 + t_phase,
    and is taken as settled at t_final. Returns step and end error (FS), slew (FS/ns), tau (ns)
    from the error's log slope between the tail's fractions of the step, and t_ns, the time that
    the slew-then-exponential form needs to leave the measured end error."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if len(t) < 10 or len(t) != len(x) or not np.all(np.isfinite(x)) or np.any(np.diff(t) <= 0):
        raise MeasureError("garbled waveform")
    if not (t[0] < t0 < t0 + t_phase < t_final <= t[-1]):
        raise MeasureError("the transfer's times lie outside the record")
    xa = np.interp(t0, t, x)
    xf = np.interp(t_final, t, x)
    step = (xf - xa) / VFS
    if abs(step) < 0.05:
        raise MeasureError(f"no step: {step:.4f} FS")
    e_end = abs(np.interp(t0 + t_phase, t, x) - xf) / VFS
    w = (t >= t0) & (t <= t0 + t_phase)
    tw, xw = t[w], x[w]
    slew = np.max(np.abs(np.diff(xw) / np.diff(tw))) / VFS * 1e-9
    err = np.abs(xw - xf) / VFS / abs(step)
    hi, lo = tail
    first = np.argmax(err < hi)
    sel = (np.arange(len(err)) >= first) & (err < hi) & (err > lo)
    if err[first] >= hi or sel.sum() < 5:
        raise MeasureError("the error's tail is not resolved between "
                           f"{hi:g} and {lo:g} of the step")
    slope = np.polyfit(tw[sel] * 1e9, np.log(err[sel]), 1)[0]
    if slope >= 0:
        raise MeasureError("the error does not decay")
    tau = -1.0 / slope
    lin = slew * tau
    s = abs(step)
    e = max(e_end, 1e-12)
    if s <= lin:
        t_ns = -tau * math.log(e / s)
    else:
        t_ns = s / slew - tau - tau * math.log(min(e / lin, 1.0))
    return dict(step_fs=step, end_error_fs=e_end, slew_fs_per_ns=slew, tau_ns=tau, t_ns=t_ns)
