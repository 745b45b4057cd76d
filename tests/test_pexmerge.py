import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import pexmerge  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "pex_fingers.spice")


def merged():
    with open(CASE) as f:
        out, n = pexmerge.merge(f.readlines())
    return [x.split() for x in out], n


class TestMerge(unittest.TestCase):
    def test_fingers_in_either_order_become_one_device(self):
        lines, n = merged()
        mos = [w for w in lines if w and w[0].startswith("XM")]
        self.assertEqual((n["mos_in"], n["mos_out"]), (4, 3))
        m0 = dict(p.split("=") for p in mos[0][6:])
        self.assertEqual(mos[0][1:6], ["a", "g", "b", "vss", "sg13_lv_nmos"])
        self.assertEqual((m0["w"], m0["ng"], m0["l"]), ("4u", "2", "0.13u"))
        # junctions summed on each net: a has 0.5p (X0 drain) + 0.6p (X1 source)
        self.assertEqual((m0["ad"], m0["as"], m0["pd"], m0["ps"]), ("1.1p", "0.7p", "6.5u", "4.5u"))

    def test_other_length_stays_apart(self):
        lines, _ = merged()
        ls = sorted(dict(p.split("=") for p in w[6:])["l"] for w in lines if w and w[0].startswith("XM"))
        self.assertEqual(ls, ["0.13u", "0.13u", "0.5u"])

    def test_mim_units_counted_and_dummy_dropped(self):
        lines, n = merged()
        caps = [w for w in lines if w and w[0].startswith("XC")]
        self.assertEqual(n["dummy"], 1)
        self.assertEqual(sorted((w[1], w[2], w[-1]) for w in caps), [("a", "b", "m=2"), ("b", "a", "m=1")])

    def test_wiring_kept(self):
        lines, _ = merged()
        self.assertIn(["Cw0", "a", "b", "1.5e-15"], lines)

    def test_garbled_input_fails(self):
        with open(CASE) as f:
            text = f.readlines()
        with self.assertRaises(ValueError):
            pexmerge.merge([x for x in text if not x.startswith(".ends")])
        with self.assertRaises(ValueError):
            pexmerge.merge(text[:3] + ["+ w=1u\n"] + text[3:])
        with self.assertRaises(ValueError):
            pexmerge.merge([x.replace("w=2u", "w=2x") for x in text])
        with self.assertRaises(ValueError):
            pexmerge.merge([x.replace("ad=0.5p pd=3u", "ad=0.5p pd=3u ng=2") for x in text])


if __name__ == "__main__":
    unittest.main()
