import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import coef as coefm  # noqa: E402
import reset  # noqa: E402

KICKS = [10, 16]


def record(values1, values2, n=20):
    """Stepwise records holding values[k] (volts) over clock k, read at the clocks' read points."""
    t = np.linspace(0, (n + 1) * coefm.T_CLK, 20001)
    clk = np.floor((t - coefm.PHI1_RISE) / coefm.T_CLK).astype(int).clip(0, n - 1)
    return t, np.asarray(values1)[clk], np.asarray(values2)[clk]


def states(r1a, r2a, r1b, r2b, ring=0.2):
    x1, x2 = np.zeros(20), np.zeros(20)
    x1[KICKS[0]], x2[KICKS[0]] = r1a, r2a
    x1[KICKS[0] + 1:KICKS[0] + 4] = [ring, 0.0, -ring]
    x1[KICKS[1]], x2[KICKS[1]] = r1b, r2b
    return x1, x2


class TestResidues(unittest.TestCase):
    def test_known_answer(self):
        # volts to full scale: 0.5 V differential = 1
        x1, x2 = states(0.002, -0.001, -0.006, 0.004)
        r = reset.residues(*record(x1, x2), KICKS)
        self.assertAlmostEqual(r["x1"], 0.012, places=6)
        self.assertAlmostEqual(r["x2"], 0.008, places=6)
        self.assertAlmostEqual(r["ring"], 0.4, places=6)
        self.assertAlmostEqual(r["x1_each"][0], 0.004, places=6)

    def test_worst_in_both_orders(self):
        for a, b in ((0.003, -0.009), (-0.009, 0.003)):
            x1, x2 = states(a, b, b, a)
            r = reset.residues(*record(x1, x2), KICKS)
            self.assertAlmostEqual(r["x1"], 0.018, places=6)
            self.assertAlmostEqual(r["x2"], 0.018, places=6)

    def test_reads_the_kick_clock_not_its_neighbours(self):
        x1, x2 = states(0.0, 0.0, 0.001, 0.0)
        x1[KICKS[1] - 1] = x1[KICKS[1] + 1] = 0.3
        r = reset.residues(*record(x1, x2), KICKS)
        self.assertAlmostEqual(r["x1"], 0.002, places=6)

    def test_dead_ring_gives_no_figure(self):
        x1, x2 = states(0.0, 0.0, 0.0, 0.0, ring=0.05)
        with self.assertRaises(coefm.MeasureError):
            reset.residues(*record(x1, x2), KICKS)

    def test_garbled_or_short_record(self):
        x1, x2 = states(0.0, 0.0, 0.0, 0.0)
        t, y1, y2 = record(x1, x2)
        y1[100] = np.nan
        with self.assertRaises(coefm.MeasureError):
            reset.residues(t, y1, y2, KICKS)
        t, y1, y2 = record(x1, x2)
        with self.assertRaises(coefm.MeasureError):
            reset.residues(t[:5000], y1[:5000], y2[:5000], KICKS)
        with self.assertRaises(coefm.MeasureError):
            reset.residues(t, y1, y2, KICKS[:1])


if __name__ == "__main__":
    unittest.main()
