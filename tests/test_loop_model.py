import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "meas"))

import loop_model as lm  # noqa: E402
import spicerun as sr  # noqa: E402


class TestDrawnAreas(unittest.TestCase):
    def test_areas_of_the_cells(self):
        a = lm.drawn_areas()
        self.assertAlmostEqual(a["Ci1"], 15 * 4.66 ** 2, places=6)       # 500 fF in 15 units
        self.assertAlmostEqual(a["Cs1"], 6 * 4.66 ** 2, places=6)
        self.assertAlmostEqual(a["Cdac"], a["Cs1"], places=9)
        self.assertAlmostEqual(a["Cg0"], 32 * 4.66 ** 2, places=6)
        self.assertAlmostEqual(a["CL"], 2.26 ** 2, places=6)
        self.assertAlmostEqual(a["bit0"], 1.8 ** 2, places=6)             # one 5.1 fF unit
        self.assertAlmostEqual(a["bit4"], 16 * 1.8 ** 2, places=6)
        self.assertAlmostEqual(a["Ci2"], 25.77 ** 2, places=6)
        self.assertAlmostEqual(a["Cca"], 18.2 ** 2, places=6)
        self.assertAlmostEqual(a["Cu"], 5.11 ** 2, places=6)
        self.assertAlmostEqual(a["C1"], 8.11 ** 2, places=6)

    def test_missing_cap_fails(self):
        d = tempfile.mkdtemp()
        try:
            for c in ("int1", "int2", "ffsum", "trim"):
                shutil.copy(os.path.join(ROOT, "cells", f"{c}.sp"), d)
            with open(os.path.join(d, "ffsum.sp")) as f:
                text = f.read().replace("xcup ", "xcupx ")
            with open(os.path.join(d, "ffsum.sp"), "w") as f:
                f.write(text)
            with self.assertRaises(sr.BenchError):
                lm.drawn_areas(d)
        finally:
            shutil.rmtree(d)


class TestSettleBody(unittest.TestCase):
    def test_body_of_each_deck(self):
        for name, wave in (("settle1", "x1"), ("settle2", "x2")):
            b = lm.settle_body(name)
            self.assertNotIn(".include $ROOT/cells/", b)
            self.assertIn(f"wrdata model_{name}.txt {wave}", b)
            self.assertRegex(b, r"(?m)^\.tran \S+ \S+ 0 100p$")
            self.assertNotRegex(b, r"(?m)^\.end\s*$")

    def test_changed_deck_fails(self):
        text = open(os.path.join(ROOT, "benches", "settle1.sp")).read()
        with self.assertRaises(sr.BenchError):
            lm.settle_body("settle1", text.replace("let x1 = v(x1p) - v(x1n)", "let x1 = v(x1p)"))
        with self.assertRaises(sr.BenchError):
            lm.settle_body("settle1", text.replace(".tran ", ".tran 1p 10n 0 1p\n* .tran "))


class TestLowest(unittest.TestCase):
    def test_lowest_in_both_orders(self):
        a, b = (57.2, "seed1"), (61.0, "seed2")
        self.assertEqual(lm.lowest([a, b]), a)
        self.assertEqual(lm.lowest([b, a]), a)
        with self.assertRaises(sr.BenchError):
            lm.lowest([])

    def test_tones(self):
        # one tone within 15 kHz of 10 MHz, all inside the 100 kHz band
        f = [b * lm.FS / lm.N for b in lm.TONES_BP]
        self.assertTrue(any(abs(x - 10e6) < 15e3 for x in f))
        self.assertTrue(all(abs(x - 10e6) < 50e3 - 4 * lm.FS / lm.N for x in f))
        self.assertTrue(all(x < 1e6 for x in (b * lm.FS / lm.N for b in lm.TONES_LP)))


if __name__ == "__main__":
    unittest.main()
