import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402

STA = "OpenROAD 26Q2\nsetup\nworst slack max 14.2304\nhold\nworst slack min 0.0961\nsta done\n"


class TestReaders(unittest.TestCase):
    def test_slacks_known_answer(self):
        self.assertEqual(flow.slacks(STA), (14.2304, 0.0961))
        self.assertEqual(flow.slacks(STA.replace("0.0961", "-0.2")), (14.2304, -0.2))

    def test_worst_in_both_orders(self):
        a = {"slow": (14.23, 0.59), "fast": (14.52, 0.10)}
        b = {"fast": (14.52, 0.10), "slow": (14.23, 0.59)}
        self.assertEqual(flow.worst(a), (14.23, "slow", 0.10, "fast"))
        self.assertEqual(flow.worst(b), (14.23, "slow", 0.10, "fast"))
        self.assertEqual(flow.worst({"slow": (-1.0, 0.3), "fast": (2.0, -0.05)}), (-1.0, "slow", -0.05, "fast"))

    def test_violations_takes_the_last_count(self):
        log = ("[INFO DRT-0199]   Number of violations = 17.\nCompleting 100% with 0 violations.\n"
               "[INFO DRT-0199]   Number of violations = 3.\n")
        self.assertEqual(flow.violations(log), 3)

    def test_garbled_reports_fail(self):
        with self.assertRaises(flow.BenchError):
            flow.slacks(STA.replace("sta done\n", ""))
        with self.assertRaises(flow.BenchError):
            flow.slacks(STA.replace("worst slack min 0.0961\n", ""))
        with self.assertRaises(flow.BenchError):
            flow.slacks(STA.replace("14.2304", "INF?"))
        with self.assertRaises(flow.BenchError):
            flow.violations("Completing 100% with 0 violations.\n")


if __name__ == "__main__":
    unittest.main()
