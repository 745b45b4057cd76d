import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic_reset as lr  # noqa: E402


def record(n=4, bad=None):
    lines = [f"out {i} 10000 0 1 1 0 1 0 0 {i % 2}" for i in range(n)]
    for i, line in (bad or {}).items():
        lines[i] = line
    return "\n".join(lines + ["done"]) + "\n"


class TestUnknownBits(unittest.TestCase):
    def test_all_known(self):
        self.assertEqual(lr.unknown_bits(record(), clocks=4), set())

    def test_unknown_bits_named(self):
        text = record(bad={2: "out 2 1x0z0 0 1 1 0 1 0 0 x"})
        self.assertEqual(lr.unknown_bits(text, clocks=4), {"trim3", "trim1", "v_seen"})
        text = record(bad={0: "out 0 10000 x 1 1 0 1 0 0 0", 3: "out 3 10000 0 1 1 0 z 0 0 1"})
        self.assertEqual(lr.unknown_bits(text, clocks=4), {"cal_done", "mode_bp"})

    def test_garbled_or_short_output_fails(self):
        with self.assertRaises(lr.BenchError):
            lr.unknown_bits(record().replace("done\n", ""), clocks=4)       # did not finish
        with self.assertRaises(lr.BenchError):
            lr.unknown_bits(record(n=3), clocks=4)                          # a clock missing
        with self.assertRaises(lr.BenchError):
            lr.unknown_bits(record(bad={1: "out 2 10000 0 1 1 0 1 0 0 1"}), clocks=4)   # out of order
        with self.assertRaises(lr.BenchError):
            lr.unknown_bits(record(bad={1: "out 1 1000 0 1 1 0 1 0 0 1"}), clocks=4)    # four trim bits
        with self.assertRaises(lr.BenchError):
            lr.unknown_bits(record(bad={1: "out 1 10000 0 1 1 0 1 0 0 2"}), clocks=4)   # not a bit


if __name__ == "__main__":
    unittest.main()
