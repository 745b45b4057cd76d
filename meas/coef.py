"""Loop coefficients from the charge transfers of a kicked, loop-open resonator."""
import numpy as np

T_CLK = 25e-9
PHI1_RISE = 0.55e-9          # phi1's 50 % rise, clock 0
SAMPLE_IN_PHI1 = 11.0e-9     # read point in phi1
VFS = 0.5                    # vrefp - vrefn


class MeasureError(ValueError):
    pass


def clock_time(n, offset=SAMPLE_IN_PHI1):
    return PHI1_RISE + np.asarray(n) * T_CLK + offset


def sample(t, y, clocks, offset=SAMPLE_IN_PHI1):
    """Values of the record y(t) at the read point of each clock, in full-scale units."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) < 2 or len(t) != len(y) or not np.all(np.isfinite(y)) or not np.all(np.diff(t) >= 0):
        raise MeasureError("garbled record")
    ts = clock_time(np.asarray(clocks), offset)
    if ts[0] < t[0] or ts[-1] > t[-1]:
        raise MeasureError("a read point lies outside the record")
    return np.interp(ts, t, y) / VFS


def fit_ring(x1, x2, min_kick=0.05):
    """dict(a_dac, c, g, leak1, leak2, o1, o2) from the samples of clocks K (the kick) to K+J."""
    x1 = np.asarray(x1, dtype=float)
    x2 = np.asarray(x2, dtype=float)
    if len(x1) != len(x2) or len(x1) < 6:
        raise MeasureError("at least six samples of each integrator are needed")
    if not (np.all(np.isfinite(x1)) and np.all(np.isfinite(x2))):
        raise MeasureError("non-finite sample")
    k1, k2 = x1[1:], x2[1:]           # X1[0..], X2[0..]
    # int2: X2[j] = alpha X2[j-1] + c X1[j] + o2
    a2 = np.column_stack([x2[:-1], k1, np.ones(len(k1))])
    (alpha, c, o2), res2, *_ = np.linalg.lstsq(a2, k2, rcond=None)
    # int1: X1[j+1] = beta X1[j] - g X2[j] + o1
    a1 = np.column_stack([k1[:-1], -k2[:-1], np.ones(len(k1) - 1)])
    (beta, g, o1), res1, *_ = np.linalg.lstsq(a1, k1[1:], rcond=None)
    # the kick: X1[0] = beta X1[-1] - g X2[-1] + a_dac + o1
    a_dac = k1[0] - beta * x1[0] + g * x2[0] - o1
    if abs(a_dac) < min_kick:
        raise MeasureError(f"dead ring: the kick moved x1 by {a_dac:.4f} of full scale")
    scale = np.max(np.abs(k1))
    for name, r, n in (("int2", res2, len(k2)), ("int1", res1, len(k1) - 1)):
        if len(r) and np.sqrt(r[0] / n) > 0.01 * scale:
            raise MeasureError(f"{name}: the samples do not follow the integrator equation")
    return dict(a_dac=float(a_dac), c=float(c), g=float(g), leak1=float(1 - beta), leak2=float(1 - alpha),
                o1=float(o1), o2=float(o2))
