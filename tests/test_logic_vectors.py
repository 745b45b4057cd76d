import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from model.logic_vectors import (COLUMNS, OUTS, CaseError, check, compare, load_cases, read_trace,
                                 scripted_window, simulate, window_with_changes, write_vectors)

ROOT = Path(__file__).resolve().parent.parent
STD = [[2, "rst_n", 1], [4, "en", 1]]


def ideal_case(lines=720, **kw):
    c = dict(name="t", lines=lines, events=STD, expect={},
             comparator={"kind": "windows", "windows": []})
    c.update(kw)
    return c


class TestVectors(unittest.TestCase):
    def test_known_timing_of_an_ideal_search(self):
        lines = simulate(ideal_case())["lines"]
        kicks = [n for n, ln in enumerate(lines) if ln["kick"]]
        self.assertEqual(kicks, [40, 66, 112, 198, 364])        # edge 36 of en (line 4), then W + 4 apart
        # the v driven at the line of edge m + 2 + j is sample j: + - - + ...
        self.assertEqual([lines[40 + 2 + j]["v"] for j in range(8)], [1, 0, 0, 1, 1, 0, 0, 1])
        self.assertEqual([n for n, ln in enumerate(lines) if ln["win_end"]], [64, 110, 196, 362, 688])
        self.assertEqual(next(n for n, ln in enumerate(lines) if ln["cal_done"]), 690)
        self.assertEqual(lines[500]["trim"], 16)

    def test_scripted_windows(self):
        s = scripted_window({"k": 0, "flip": [4]}, 2)
        self.assertEqual(s[:6], [1, -1, -1, 1, -1, -1])
        for W, n in ((22, 9), (22, 8), (42, 27), (322, 202), (322, 121)):
            w = window_with_changes(W, n)
            self.assertEqual(sum(1 for j in range(1, W) if w[j] != w[j - 1]), n)
            self.assertEqual(w[0], 1)

    def test_write_and_read_round_trip(self):
        lines = simulate(ideal_case(lines=60))["lines"]
        with tempfile.TemporaryDirectory() as d:
            vec = Path(d) / "a.vec"
            write_vectors(lines, vec)
            rows = vec.read_text().split("\n")
            self.assertEqual(len(rows[10].split()), len(COLUMNS))
            tr = Path(d) / "a.rtl"
            tr.write_text("".join(f"{n} " + " ".join(str(ln[k]) for k in OUTS) + "\n" for n, ln in enumerate(lines)))
            self.assertEqual(compare(lines, read_trace(tr, len(lines))), [])

    def test_compare_catches_a_shifted_trace(self):
        lines = simulate(ideal_case())["lines"]
        shifted = [dict(x) for x in lines[1:] + lines[-1:]]      # the RTL one clock early
        self.assertTrue(compare(lines, shifted))
        unknown = [dict(x) for x in lines]
        unknown[100]["cal"] = "x"
        self.assertIn("line 100", compare(lines, unknown)[0])

    def test_check_catches_wrong_answers(self):
        case = ideal_case(expect=dict(rises={"cal_done": [690]}, windows_ok=[1] * 5, codes=[16] * 5,
                                      final={"trim": 16}))
        lines = simulate(case)["lines"]
        self.assertEqual(check(case, lines), [])
        late = [dict(x) for x in lines]
        late[690]["cal_done"] = 0                                # cal_done one clock late
        self.assertTrue(check(case, late))
        moved = [dict(x) for x in lines]
        moved[-1]["trim"] = 8                                    # a wrong final code
        self.assertTrue(check(case, moved))


class TestGarbled(unittest.TestCase):
    def test_bad_cases_raise(self):
        with self.assertRaises(CaseError):
            simulate(ideal_case(events=[[2, "rst", 1]]))         # unknown pin
        with self.assertRaises(CaseError):
            simulate(ideal_case(comparator={"kind": "ring"}))     # no error_khz
        with self.assertRaises(CaseError):
            simulate(ideal_case(comparator={"kind": "windows", "windows": [{"flip": [3]}]}))  # no k
        with self.assertRaises(CaseError):
            check(ideal_case(expect={"finall": {}}), simulate(ideal_case(lines=10))["lines"])
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "c.json"
            p.write_text(json.dumps({"cases": [{"name": "a", "lines": 10, "comparator": {}}]}))
            with self.assertRaises(CaseError):
                load_cases(p)                                    # no expect
            p.write_text("{not json")
            with self.assertRaises(CaseError):
                load_cases(p)
            with self.assertRaises(CaseError):
                load_cases(Path(d) / "missing.json")

    def test_bad_traces_raise(self):
        with tempfile.TemporaryDirectory() as d:
            tr = Path(d) / "a.rtl"
            with self.assertRaises(CaseError):
                read_trace(tr, 3)                                # missing
            tr.write_text("0 16 0 1 1 0 1 0 0 0\n1 16 0 1 1 0 1 0 0 0\n")
            with self.assertRaises(CaseError):
                read_trace(tr, 3)                                # short
            tr.write_text("0 16 0 1 1 0 1 0 0 0\n2 16 0 1 1 0 1 0 0 0\n")
            with self.assertRaises(CaseError):
                read_trace(tr, 2)                                # a line missing in the middle
            tr.write_text("0 16 0 1 1 0 1 0 0\n")
            with self.assertRaises(CaseError):
                read_trace(tr, 1)                                # a field missing


class TestCommandBench(unittest.TestCase):
    def run_bench(self, *args, env=None):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *args],
                              capture_output=True, text=True, timeout=300, env=env)

    def test_one_case_runs_and_prints_failures(self):
        if shutil.which("iverilog") is None:
            self.skipTest("iverilog not installed")
        with tempfile.TemporaryDirectory() as d:
            p = self.run_bench("--only", "threshold_T2", "--build", d)
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertIn("case threshold_T2: pass", p.stdout)
        self.assertIn("failures = 0", p.stdout)

    def test_missing_case_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = self.run_bench("--cases", str(Path(d) / "none.json"), "--build", d)
        self.assertNotEqual(p.returncode, 0)
        self.assertNotIn("failures =", p.stdout)

    def test_missing_simulator_fails(self):
        env = dict(os.environ, PATH="/nonexistent")
        with tempfile.TemporaryDirectory() as d:
            p = self.run_bench("--build", d, env=env)
        self.assertNotEqual(p.returncode, 0)
        self.assertNotIn("failures =", p.stdout)


if __name__ == "__main__":
    unittest.main()
