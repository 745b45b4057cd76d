import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "meas"))
import transfer  # noqa: E402


def slewed_step(step_v, slew_v_per_ns, tau_ns, t0=10e-9, t_end=60e-9, dt=10e-12):
    """Slew then exponential: x(t) in V from 0 toward step_v, starting at t0."""
    t = np.arange(0.0, t_end, dt)
    s = abs(step_v)
    lin = slew_v_per_ns * tau_ns
    ts = max(0.0, s / slew_v_per_ns - tau_ns)
    tn = (t - t0) * 1e9
    e = np.where(tn < 0, s, np.where(tn < ts, s - slew_v_per_ns * tn, min(lin, s) * np.exp(-(tn - ts) / tau_ns)))
    return t, math.copysign(1, step_v) * (s - e)


class TestFitTransfer(unittest.TestCase):
    def test_known_slew_and_tau(self):
        # 0.7 V at 0.3 V/ns and tau 1.2 ns: slews 1.13 ns, then 12 - 1.13 ns of tau from 0.36 V
        for sign in (+1, -1):
            t, x = slewed_step(sign * 0.7, 0.3, 1.2)
            f = transfer.fit_transfer(t, x, 10e-9, 12e-9, 49.6e-9)
            self.assertAlmostEqual(f["step_fs"], sign * 1.4, places=3)
            self.assertAlmostEqual(f["slew_fs_per_ns"], 0.6, delta=0.01)
            self.assertAlmostEqual(f["tau_ns"], 1.2, delta=0.03)
            e = 0.36 / 0.5 * math.exp(-(12 - (0.7 / 0.3 - 1.2)) / 1.2)
            self.assertAlmostEqual(f["end_error_fs"] / e, 1.0, delta=0.02)
            self.assertAlmostEqual(f["t_ns"], 12.0, delta=0.3)

    def test_linear_step(self):
        t, x = slewed_step(0.1, 10.0, 0.8)
        f = transfer.fit_transfer(t, x, 10e-9, 6e-9, 49.6e-9)
        self.assertAlmostEqual(f["tau_ns"], 0.8, delta=0.02)
        self.assertAlmostEqual(f["t_ns"], 6.0, delta=0.2)

    def test_crossings(self):
        t = np.linspace(0, 10, 1001)
        y = np.sin(2 * math.pi * t / 4)
        self.assertAlmostEqual(transfer.crossings(t, y, 0.0, True)[0], 4.0, delta=1e-3)
        self.assertAlmostEqual(transfer.crossings(t, y, 0.0, False)[0], 2.0, delta=1e-3)

    def test_garbled_inputs_fail(self):
        t, x = slewed_step(0.7, 0.3, 1.2)
        with self.assertRaises(transfer.MeasureError):
            transfer.fit_transfer(t, np.zeros_like(x), 10e-9, 12e-9, 49.6e-9)       # no step
        with self.assertRaises(transfer.MeasureError):
            transfer.fit_transfer(t, x, 10e-9, 12e-9, 80e-9)                         # outside
        bad = x.copy()
        bad[100] = float("nan")
        with self.assertRaises(transfer.MeasureError):
            transfer.fit_transfer(t, bad, 10e-9, 12e-9, 49.6e-9)
        with self.assertRaises(transfer.MeasureError):
            transfer.fit_transfer(t, x, 10e-9, 0.5e-9, 49.6e-9)                      # tail unresolved


if __name__ == "__main__":
    unittest.main()
