import os
import sys
import tempfile
import unittest

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import latchup  # noqa: E402


def gds(shapes, tmp, name="t.gds"):
    """shapes: [((layer, datatype), x0, y0, x1, y1)] in one top cell"""
    cell = gdstk.Cell("top")
    for (layer, dt), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
    lib = gdstk.Library()
    lib.add(cell)
    path = os.path.join(tmp, name)
    lib.write_gds(path)
    return path


def ptap(x0, y0, x1, y1):
    return [(latchup.ACT, x0, y0, x1, y1), (latchup.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


NFET_20 = [(latchup.ACT, 0.0, 0.0, 1.18, 20.0)]    # one 20 um finger, as XGHn's


class TestLatchup(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()

    def found(self, shapes):
        return latchup.check(gds(shapes, self.tmp))[1]

    def test_strip_below_leaves_the_top_out(self):
        f = self.found(NFET_20 + ptap(-0.5, -1.45, 2.0, -1.15))
        self.assertEqual(len(f), 1)
        rule, (x0, y0, x1, y1) = f[0]
        self.assertEqual(rule, "LU.b")
        # 20 + 1.15 - 20 = 1.15 um of the finger's top
        self.assertAlmostEqual(y0, 18.85, delta=0.005)
        self.assertAlmostEqual(y1, 20.0, delta=0.005)

    def test_column_beside_reaches_all(self):
        self.assertEqual(self.found(NFET_20 + ptap(-0.5, -1.45, 2.0, -1.15) + ptap(1.63, -1.45, 1.93, 20.0)), [])

    def test_reach_is_euclidean(self):
        # corner to corner: 13.7 * sqrt 2 = 19.37 um within, 14.7 * sqrt 2 = 20.79 um out
        tie = ptap(0.0, 0.0, 0.3, 0.3)
        self.assertEqual(self.found(tie + [(latchup.ACT, 14.0, 14.0, 14.3, 14.3)]), [])
        self.assertEqual(len(self.found(tie + [(latchup.ACT, 15.0, 15.0, 15.3, 15.3)])), 1)

    def test_pfet_wants_a_well_tie(self):
        well = [(latchup.NWELL, -2.0, -3.0, 30.0, 24.0)]
        pfet = [(latchup.ACT, 0.0, 0.0, 1.18, 20.0), (latchup.PSD, -0.18, -0.18, 1.36, 20.18)]
        far_tap = [(latchup.ACT, 25.0, -1.45, 25.3, -1.15)]        # ntap 24 um across
        near_tap = [(latchup.ACT, 1.63, -1.45, 1.93, 20.0)]
        f = self.found(well + pfet + far_tap)
        self.assertEqual([r for r, _ in f], ["LU.a"])
        self.assertEqual(self.found(well + pfet + far_tap + near_tap), [])
        # a substrate tie just outside a small well serves no PFET
        small = [(latchup.NWELL, -2.0, -3.0, 5.0, 24.0)]
        self.assertEqual([r for r, _ in self.found(small + pfet + ptap(6.0, 0.0, 6.3, 20.0))], ["LU.a"])

    def test_main_exit(self):
        bad = gds(NFET_20 + ptap(-0.5, -1.45, 2.0, -1.15), self.tmp, "bad.gds")
        good = gds(NFET_20 + ptap(1.63, -1.45, 1.93, 20.0), self.tmp, "good.gds")
        self.assertEqual(latchup.main(["latchup.py", good]), 0)
        self.assertEqual(latchup.main(["latchup.py", bad]), 1)

    def test_missing_garbled_or_empty_input_fails(self):
        garbled = os.path.join(self.tmp, "garbled.gds")
        with open(garbled, "wb") as f:
            f.write(b"not a gds file\n")
        empty = gds(ptap(0.0, 0.0, 1.0, 0.3), self.tmp, "nofet.gds")
        for path in (os.path.join(self.tmp, "missing.gds"), garbled, empty):
            with self.assertRaises(SystemExit) as e:
                latchup.main(["latchup.py", path])
            self.assertNotEqual(e.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
