import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stab  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "stab_pex.spice")


def text(path):
    with open(path) as f:
        return f.read()


def side():
    return stab.output_side(text(os.path.join(ROOT, "cells", "int1.sp")), text(os.path.join(ROOT, "cells", "ota1.sp")))


def lines_of(netlist):
    return {ln.split()[0]: ln.split() for ln in netlist.splitlines()}


class TestOutputSide(unittest.TestCase):
    def test_the_schematic_names_seven_output_devices(self):
        names = sorted(s[0] for s in side())
        self.assertEqual(names, ["XCMa", "XCMb", "XN2a", "XN2b", "XP3a", "XP3b", "XRO"])

    def test_sense_caps_and_connect_switches_stay_on_the_network(self):
        moves = {s[0]: s[3] for s in side()}
        self.assertEqual(moves["XN2a"], {"x1p": "ap"})
        self.assertEqual(moves["XP3b"], {"x1n": "an"})
        self.assertEqual(moves["XRO"], {"x1p": "ap", "x1n": "an"})
        self.assertNotIn("XCSa", moves)
        self.assertNotIn("XSSan", moves)


class TestOpenExtracted(unittest.TestCase):
    def setUp(self):
        self.out = stab.open_extracted(text(CASE), side())
        self.dev = lines_of(self.out)

    def test_header_gains_the_probe_pins(self):
        head = self.out.splitlines()[0].split()
        self.assertEqual(head[:6], [".subckt", "int1_open", "ap", "an", "inp", "inn"])
        self.assertEqual(self.out.splitlines()[-1], ".ends int1_open")

    def test_every_finger_of_the_output_devices_moves_drain_side_either_way(self):
        self.assertEqual(self.dev["X1"][1:5], ["vss", "xota_o1a", "ap", "vss"])
        self.assertEqual(self.dev["X2"][1:5], ["ap", "xota_o1a", "vss", "vss"])
        self.assertEqual(self.dev["X3"][1:5], ["an", "xota_o1b", "vss", "vss"])
        self.assertEqual(self.dev["X4"][1:5], ["vdd", "ib", "ap", "vdd"])
        self.assertEqual(self.dev["X5"][1:5], ["an", "ib", "vdd", "vdd"])
        self.assertEqual(self.dev["X6"][1:4], ["ap", "rstx", "an"])
        self.assertEqual(self.dev["X7"][1:4], ["an", "rstx", "ap"])
        self.assertEqual(self.dev["X8"][1:3], ["xota_za", "ap"])
        self.assertEqual(self.dev["X9"][1:3], ["xota_zb", "an"])

    def test_network_side_and_wiring_stay(self):
        self.assertEqual(self.dev["X10"][1:3], ["sp", "x1p"])
        self.assertEqual(self.dev["X11"][1:3], ["xota_vctl", "x1p"])
        self.assertEqual(self.dev["X12"][1:4], ["xota_rxa", "p1", "x1p"])
        self.assertEqual(self.dev["C0"][1:3], ["x1p", "vss"])
        self.assertEqual(self.dev["C1"][1:3], ["x1p", "x1n"])
        self.assertEqual(self.dev["X13"][1:5], ["vdd", "xota_o1a", "xota_fa", "vss"])

    def test_sizes_kept(self):
        self.assertEqual(self.dev["X1"][6:], text(CASE).splitlines()[2].split()[6:])


class TestOpenExtractedFails(unittest.TestCase):
    def test_a_missing_finger(self):
        bad = "\n".join(ln for ln in text(CASE).splitlines() if not ln.startswith("X2 "))
        with self.assertRaisesRegex(stab.StabError, "XN2a"):
            stab.open_extracted(bad, side())

    def test_a_device_twice_the_size(self):
        bad = text(CASE).replace("X9 xota_zb x1n cap_cmim l=18.2u w=18.2u", "X9 xota_zb x1n cap_cmim l=18.2u w=36.4u")
        with self.assertRaisesRegex(stab.StabError, "XCMb"):
            stab.open_extracted(bad, side())

    def test_a_garbled_size(self):
        bad = text(CASE).replace("w=144u l=0.3u", "w=14x4u l=0.3u")
        with self.assertRaisesRegex(ValueError, "unreadable number"):
            stab.open_extracted(bad, side())

    def test_no_int1(self):
        with self.assertRaisesRegex(stab.StabError, "no subcircuit int1"):
            stab.open_extracted(text(CASE).replace("int1", "int9"), side())

    def test_a_continuation_line(self):
        bad = text(CASE).replace(" pre_layout=0\nX2", "\n+ pre_layout=0\nX2")
        with self.assertRaisesRegex(stab.StabError, "continuation"):
            stab.open_extracted(bad, side())


class TestInt1Open(unittest.TestCase):
    def test_schematic_view_rewrites_the_ota_line(self):
        netlist = text(os.path.join(ROOT, "cells", "int1.sp"))
        out, prefix = stab.int1_open(netlist, "/nonexistent")
        self.assertEqual(prefix, "xi1.xota.")
        ota = [ln for ln in out.splitlines() if ln.startswith("XOTA ")]
        self.assertEqual(ota[0].split()[1:7], ["sn", "sp", "ap", "an", "x1p", "x1n"])

    def test_extracted_view_needs_the_raw_netlist_that_merges_into_it(self):
        d = tempfile.mkdtemp()
        raw = os.path.join(d, "int1.spice")
        with open(raw, "w") as f:
            f.write(text(CASE))
        merged, _ = stab.pexmerge.merge(text(CASE).splitlines(keepends=True))
        out, prefix = stab.int1_open("".join(merged), raw)
        self.assertEqual(prefix, "xi1.xota_")
        self.assertIn("X1 vss xota_o1a ap vss", out)
        stale = "".join(merged).replace("w=144u", "w=150u", 1)
        with self.assertRaisesRegex(stab.StabError, "stale"):
            stab.int1_open(stale, raw)
        with self.assertRaises(OSError):
            stab.int1_open("".join(merged), os.path.join(d, "missing.spice"))


class TestInt2Open(unittest.TestCase):
    def test_ota2_outputs_on_the_probe_pins(self):
        out = stab.int2_open()
        self.assertTrue(out.startswith(".subckt int2_open ap an x1p x1n"))
        self.assertIn("XOTA tn tp ap an x2p x2n vcm", out)


if __name__ == "__main__":
    unittest.main()
