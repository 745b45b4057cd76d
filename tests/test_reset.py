import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import coef as coefm  # noqa: E402
import reset  # noqa: E402
import rings  # noqa: E402
import spicerun as sr  # noqa: E402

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

    def test_a_record_stopped_short_of_its_end(self):
        reset.whole(np.array([0.0, 2e-7, 4.1255e-7]), 4.1255e-7)
        with self.assertRaises(coefm.MeasureError):
            reset.whole(np.array([0.0, 2e-7, 3.378e-7]), 4.1255e-7)


class TestRunRing(unittest.TestCase):
    """A stand-in for ngspice: each call writes reset.log with the given text and raises if told"""

    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.header = os.path.join(self.dir, "header.spice")
        self.netlist = os.path.join(self.dir, "cells.spice")
        for path in (self.header, self.netlist):
            with open(path, "w") as f:
                f.write("* empty\n")
        self.fields = rings.ring_schedule([16, 16], reset_first=reset.RESET_FIRST,
                                          reset_next=reset.RESET_SEARCH, ring=reset.RING)[0]
        self.fields.update(TMAX="1n", TSTOP="4e-7", PRINT_DEVICE="")
        self.calls = []

    def runner(self, outcomes):
        def run(folder, name, text, expect):
            log, fails = outcomes[len(self.calls)]
            self.calls.append(text)
            with open(os.path.join(folder, "reset.log"), "w") as f:
                f.write(log)
            if fails:
                raise sr.BenchError("ngspice exited 1")
            return {"ring_done": 1.0}
        return run

    def ring(self, outcomes):
        return reset.run_ring(self.dir, self.header, self.netlist, self.fields, run=self.runner(outcomes))

    def test_trap_that_runs_is_kept(self):
        self.assertEqual(self.ring([("ok", False)]), rings.OPTIONS)
        self.assertEqual(len(self.calls), 1)
        self.assertIn(".option " + rings.OPTIONS, self.calls[0])

    def test_a_stopped_step_reruns_on_gear(self):
        stopped = "doAnalyses: TRAN:  Timestep too small; time = 3.37804e-07"
        self.assertEqual(self.ring([(stopped, True), ("ok", False)]), reset.FALLBACK)
        self.assertIn(".option " + reset.FALLBACK, self.calls[1])
        self.assertNotIn(".option " + rings.OPTIONS, self.calls[1])

    def test_gear_stopped_too_fails(self):
        stopped = "Timestep too small"
        with self.assertRaises(sr.BenchError):
            self.ring([(stopped, True), (stopped, True)])
        self.assertEqual(len(self.calls), 2)

    def test_any_other_failure_is_not_retried(self):
        with self.assertRaises(sr.BenchError):
            self.ring([("Error: unknown subckt", True), ("ok", False)])
        self.assertEqual(len(self.calls), 1)


if __name__ == "__main__":
    unittest.main()
