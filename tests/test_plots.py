import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))

import plots  # noqa: E402
import sndr  # noqa: E402

FS = 40e6
CASES = os.path.join(ROOT, "tests", "cases", "plots")
EXTRACTED = "* The cells of bench b\n* int1, extracted by the project\n* int1\n.subckt int1 inp inn vdd vss\n.ends\n"


def tone_plus_noise(n, f, amp, s, seed=1):
    rng = np.random.default_rng(seed)
    return amp * np.sin(2 * np.pi * f / FS * np.arange(n)) + s * rng.standard_normal(n)


def expected_sndr(n, amp, s, noise_bins):
    # Hann: the tone's lobe holds (amp/2)^2 N sum(w^2), each noise bin s^2 sum(w^2)
    return 10 * np.log10(n * amp ** 2 / (4 * noise_bins * s ** 2))


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def quiet(fn, *args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = fn(*args)
    return rc, out.getvalue(), err.getvalue()


def bandpass_loop(n, f, amp=0.5):
    # ideal loop of the architecture (a 0.4, c 1, g 2, k1 1/a, k2 -1/a)
    u = amp * np.sin(2 * np.pi * f / FS * np.arange(n))
    x1 = x2 = 0.0
    v = np.zeros(n)
    for i in range(n):
        x2 = x2 + x1
        v[i] = 1.0 if u[i] + x1 / 0.4 - x2 / 0.4 >= 0 else -1.0
        x1 = x1 + 0.4 * (u[i] - v[i]) - 2 * x2
    return v


def lowpass_loop(n, f, amp=0.5):
    u = amp * np.sin(2 * np.pi * f / FS * np.arange(n))
    x1 = x2 = 0.0
    v = np.zeros(n)
    for i in range(n):
        v[i] = 1.0 if x2 >= 0 else -1.0
        x1 += u[i] - v[i]
        x2 += x1 - v[i]
    return v, u


def settle_rows(tau=1e-9, step=0.7, tp2=312.55e-9, dt=10e-12):
    t = np.arange(0, 354.1e-9, dt)
    p2h = np.where((t >= tp2) & (t < tp2 + 41e-9), 0.6, -0.6)
    x1 = np.where(t < tp2, -0.2, -0.2 + step * (1 - np.exp(-np.maximum(t - tp2, 0) / tau)))
    return t, x1, p2h


def make_runs(top):
    """A run folder as a full run leaves it, with synthetic records."""
    # whole_typ: latch holding each bit over its clock
    v = bandpass_loop(1200, 10.2734375e6)
    rows = ["time x1 x2 bs"]
    for n, b in enumerate(v):
        for dt in (0.05e-9, 24.95e-9):
            rows.append(f"{n * 25e-9 + dt:.6e} 0.2 0.2 {1.2 * (b > 0):.2f}")
    write(os.path.join(top, plots.WHOLE_TYP, "bits.txt"), "\n".join(rows) + "\n")
    write(os.path.join(top, plots.WHOLE_TYP, "cells.spice"), EXTRACTED)
    # whole_lp: decision of clock n on the latch from 13 ns after phi1 to the next clock
    v, u = lowpass_loop(200, 500e3)
    rows = ["time bs cal_done u x1 x2"]
    for n in range(200):
        t0 = plots.follow.PHI1 + n * 25e-9
        for dt, b in ((1e-9, v[n - 1] if n else -1), (11.5e-9, v[n - 1] if n else -1), (13e-9, v[n]), (24.9e-9, v[n])):
            rows.append(f"{t0 + dt:.6e} {1.2 * (b > 0):.2f} {1.2 * (n >= 40):.2f} {0.25 * u[n] / 0.5:.5f} 0.2 -0.2")
    write(os.path.join(top, plots.WHOLE_LP, "lp.txt"), "\n".join(rows) + "\n")
    write(os.path.join(top, plots.WHOLE_LP, "cells.spice"), EXTRACTED)
    for name in ("model_bp_bits.txt", "model_lp_bits.txt", "model_sndr_level.txt"):
        os.makedirs(os.path.join(top, plots.MODEL), exist_ok=True)
        shutil.copy(os.path.join(CASES, name), os.path.join(top, plots.MODEL, name))
    errors = [12.5, -7.25, 3.0, -18.5, 9.75, -1.0, 22.0, -14.5, 5.5, -26.0]
    csv = ["row,where,value,unit,netlist", "resonance,tt,4.2,kHz,schematic"]
    for i, e in enumerate(errors, 1):
        csv.append(f"resonance_mismatch,tt sample {i},{abs(e)},kHz,schematic")
        folder = os.path.join(top, plots.RESONANCE, f"tt_sample_{i}")
        write(os.path.join(folder, "command.log"), f"f0_mhz = {10 + e / 1e3:.6f}\nerror_signed_khz = {e:.2f}\nerror_khz = {abs(e):.2f}\n")
        write(os.path.join(folder, "cells.spice"), EXTRACTED)
    write(os.path.join(top, plots.VALUES), "\n".join(csv) + "\n")
    t, x1, p2h = settle_rows()
    write(os.path.join(top, plots.SETTLE1, "settle1.txt"),
          "".join(f"{a:.6e} {b:.8f} {a:.6e} {c:.3f}\n" for a, b, c in zip(t, x1, p2h)))
    write(os.path.join(top, plots.SETTLE1, "run.log"), "step_v = 0.7\nt_ns = 6.900000e+00\n")
    write(os.path.join(top, plots.SETTLE1, "cells.spice"), EXTRACTED)
    return errors


class TestBandSndr(unittest.TestCase):
    def test_known_answer_bandpass(self):
        n, amp, s, f = 65536, 0.5, 0.05, 10.1e6
        x = tone_plus_noise(n, f, amp, s)
        got, k, got_n = plots.band_sndr(x, FS, 9.5e6, 10.5e6, f)
        bins = int(np.floor(10.5e6 * n / FS)) - int(np.ceil(9.5e6 * n / FS)) + 1 - (2 * plots.LOBE + 1)
        self.assertAlmostEqual(got, expected_sndr(n, amp, s, bins), delta=0.5)
        self.assertEqual(k, round(f * n / FS))
        self.assertEqual(got_n, n)
        # the same figure as the bench's measure
        self.assertAlmostEqual(got, sndr.sndr(x, FS, 10e6, 1e6, tone=f)[0], delta=0.01)

    def test_known_answer_lowpass(self):
        # band from DC: the DC bin and its lobe are not noise
        n, amp, s, f = 65536, 0.5, 0.05, 500e3
        x = tone_plus_noise(n, f, amp, s, seed=3)
        got, k, _ = plots.band_sndr(x, FS, 0, 1e6, f)
        bins = int(np.floor(1e6 * n / FS)) + 1 - (plots.LOBE + 1) - (2 * plots.LOBE + 1)
        self.assertAlmostEqual(got, expected_sndr(n, amp, s, bins), delta=0.5)
        self.assertEqual(k, round(f * n / FS))
        half = plots.band_sndr(tone_plus_noise(n, f, amp / 2, s, seed=3), FS, 0, 1e6, f)[0]
        self.assertAlmostEqual(got - half, 6.02, delta=0.5)

    def test_largest_bin_must_be_the_tone(self):
        n, k = 8192, np.arange(8192)
        for f_tone, f_spur in ((10.1e6, 9.8e6), (9.8e6, 10.1e6)):
            small = 0.5 * np.sin(2 * np.pi * f_tone / FS * k) + 0.1 * np.sin(2 * np.pi * f_spur / FS * k)
            x = small + 0.01 * np.random.default_rng(2).standard_normal(n)
            self.assertEqual(plots.band_sndr(x, FS, 9.5e6, 10.5e6, f_tone)[1], round(f_tone * n / FS))
            with self.assertRaises(plots.PlotError):
                plots.band_sndr(x, FS, 9.5e6, 10.5e6, f_spur)

    def test_bad_records_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.band_sndr(np.ones(32), FS, 9.5e6, 10.5e6, 10e6)
        with self.assertRaises(plots.PlotError):
            plots.band_sndr(np.array([1.0, np.nan] * 512), FS, 9.5e6, 10.5e6, 10e6)
        with self.assertRaises(plots.PlotError):
            plots.band_sndr(tone_plus_noise(4096, 13e6, 0.5, 0.05), FS, 9.5e6, 10.5e6, 13e6)
        with self.assertRaises(plots.PlotError):
            plots.band_sndr(tone_plus_noise(4096, 10e6, 0.5, 0.05), FS, 9.5e6, 25e6, 10e6)

    def test_model_case_file(self):
        x, fs, tone, band = plots.read_model_bits(os.path.join(CASES, "model_bp_bits.txt"))
        self.assertEqual((fs, band), (40e6, (9.95e6, 10.05e6)))
        s, k, n = plots.band_sndr(x, fs, band[0], band[1], tone)
        self.assertEqual((k, n), (round(tone * n / fs), 8192))
        self.assertAlmostEqual(s, sndr.sndr(x, fs, 10e6, 100e3, tone=tone)[0], delta=0.01)
        x, fs, tone, band = plots.read_model_bits(os.path.join(CASES, "model_lp_bits.txt"))
        self.assertEqual(band, (0.0, 1e6))
        self.assertGreater(plots.band_sndr(x, fs, band[0], band[1], tone)[0], 30)


class TestReaders(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def path(self, name, text):
        p = os.path.join(self.dir, name)
        write(p, text)
        return p

    def test_model_bits_refused(self):
        bits = "\n".join(["1", "-1"] * 600) + "\n"
        head = "# fs_hz = 40e6\n# tone_hz = 10.01e6\n# band_hz = 9.95e6 10.05e6\n"
        self.assertEqual(len(plots.read_model_bits(self.path("ok.txt", head + bits))[0]), 1200)
        centred = "# fs = 40e6\n# tone_hz = 10.01e6\n# fc_hz = 10e6\n# bw_hz = 100e3\n"
        self.assertEqual(plots.read_model_bits(self.path("fc.txt", centred + bits))[3], (9.95e6, 10.05e6))
        for name, text in (("nohead.txt", bits), ("noband.txt", head.split("# band")[0] + bits),
                           ("badfs.txt", head.replace("40e6", "forty") + bits),
                           ("half.txt", head + bits.replace("-1", "0.5", 1)),
                           ("text.txt", head + bits + "x\n"), ("two.txt", head + "-1 1\n" + bits),
                           ("short.txt", head + "1\n-1\n" * 100)):
            with self.assertRaises(plots.PlotError, msg=name):
                plots.read_model_bits(self.path(name, text))
        with self.assertRaises(plots.PlotError):
            plots.read_model_bits(os.path.join(self.dir, "absent.txt"))

    def test_level_sweep(self):
        d = plots.read_level_sweep(self.path("l.txt", "# level_dbfs sndr_db\n0 50\n-40 10\n-20 30\n"))
        self.assertEqual(list(d[:, 0]), [-40, -20, 0])
        for name, text in (("one.txt", "-6 50\n"), ("three.txt", "-6 50 1\n-12 40 1\n-18 30 1\n"),
                           ("nan.txt", "-6 nan\n-12 40\n-18 30\n"), ("twice.txt", "-6 50\n-6 40\n-18 30\n"),
                           ("text.txt", "-6 50\n-12 x\n-18 30\n")):
            with self.assertRaises(plots.PlotError, msg=name):
                plots.read_level_sweep(self.path(name, text))

    def test_settling_known_answer(self):
        # a 1 ns time constant settles to 0.1 % in ln(1000) ns
        t, x1, p2h = settle_rows(tau=1e-9)
        r = plots.settling(t, x1, p2h)
        self.assertAlmostEqual(r["t_ns"], np.log(1000), delta=0.02)
        self.assertAlmostEqual(r["tp2"], 312.55e-9, delta=0.02e-9)
        self.assertAlmostEqual(plots.settling(*settle_rows(tau=2e-9))["t_ns"], 2 * np.log(1000), delta=0.02)
        with self.assertRaises(plots.PlotError):
            plots.settling(*settle_rows(step=-0.7))
        with self.assertRaises(plots.PlotError):
            plots.settling(t, x1, np.full_like(p2h, -0.6))

    def test_wrdata_formats(self):
        t, x1, p2h = settle_rows()
        paired = self.path("p.txt", "".join(f"{a:.6e} {b:.8f} {a:.6e} {c:.3f}\n" for a, b, c in zip(t, x1, p2h)))
        single = self.path("s.txt", "time x1 v(p2h)\n" + "".join(f"{a:.6e} {b:.8f} {c:.3f}\n" for a, b, c in zip(t, x1, p2h)))
        (ta, (xa, pa)), (tb, (xb, pb)) = plots.read_wrdata(paired, 2), plots.read_wrdata(single, 2)
        self.assertTrue(np.array_equal(ta, tb) and np.array_equal(xa, xb) and np.array_equal(pa, pb))
        for name, text in (("ragged.txt", "0 1 0 1\n" * 20 + "1 2 1\n"), ("cols.txt", "0 1\n" * 20),
                           ("times.txt", "".join(f"{i} 1 {i + 1} 2\n" for i in range(20)))):
            with self.assertRaises(plots.PlotError, msg=name):
                plots.read_wrdata(self.path(name, text), 2)

    def test_worst_in_both_orders(self):
        self.assertEqual(plots.worst([3.0, -12.0]), 1)
        self.assertEqual(plots.worst([-12.0, 3.0]), 0)
        self.assertEqual(plots.worst([10.0, -11.0]), 1)
        self.assertEqual(plots.worst([-11.0, 10.0]), 0)

    def test_netlist_label(self):
        self.assertTrue(plots.netlist_label(self.path("e.spice", EXTRACTED)).startswith("int1 extracted"))
        self.assertEqual(plots.netlist_label(self.path("s.spice", ".subckt int1 a b\n.ends\n")), "schematic")
        with self.assertRaises(plots.PlotError):
            plots.netlist_label(self.path("n.spice", ".subckt ota2 a b\n.ends\n"))

    def test_resonance_samples(self):
        errors = make_runs(self.dir)
        got = plots.resonance_samples(self.dir)
        self.assertEqual([s for s, _, _ in got], list(range(1, 11)))
        self.assertEqual([e for _, e, _ in got], errors)
        self.assertEqual(os.path.basename(got[9][2]), "tt_sample_10")
        log = os.path.join(self.dir, plots.RESONANCE, "tt_sample_4", "command.log")
        write(log, "error_signed_khz = 18.60\n")
        with self.assertRaises(plots.PlotError):
            plots.resonance_samples(self.dir)
        os.remove(log)
        with self.assertRaises(plots.PlotError):
            plots.resonance_samples(self.dir)
        with self.assertRaises(plots.PlotError):
            plots.resonance_samples(self.dir, row="resonance")


class TestMain(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.runs, self.out = os.path.join(self.dir, "runs"), os.path.join(self.dir, "img")
        make_runs(self.runs)

    def tearDown(self):
        shutil.rmtree(self.dir)

    def run_main(self):
        return quiet(plots.main, ["--runs", self.runs, "--out", self.out])

    def test_every_plot(self):
        rc, out, err = self.run_main()
        self.assertEqual(rc, 0, err)
        for name in plots.PLOTS:
            size = os.path.getsize(os.path.join(self.out, f"{name}.png"))
            self.assertLess(size, 80_000, name)
        self.assertIn("t_ns = 6.90", out)
        self.assertIn("worst -26.00", out)

    def test_missing_input_fails_and_writes_nothing(self):
        os.remove(os.path.join(self.runs, plots.SETTLE1, "settle1.txt"))
        rc, _, err = self.run_main()
        self.assertEqual(rc, 1)
        self.assertIn("settle1.txt", err)
        self.assertFalse(os.path.exists(self.out))
        rc, _, err = quiet(plots.main, ["--runs", os.path.join(self.dir, "none"), "--out", self.out])
        self.assertEqual(rc, 1)
        self.assertIn("no run folder", err)

    def test_garbled_input_fails(self):
        with open(os.path.join(self.runs, plots.WHOLE_TYP, "bits.txt"), "a") as f:
            f.write("3.0e-5 x 0.2 1.2\n")
        rc, _, err = self.run_main()
        self.assertEqual(rc, 1)
        self.assertIn("whole_typ_spectrum", err)
        self.assertFalse(os.path.exists(self.out))

    def test_bench_figure_must_agree(self):
        write(os.path.join(self.runs, plots.SETTLE1, "run.log"), "t_ns = 8.0\n")
        rc, _, err = self.run_main()
        self.assertEqual(rc, 1)
        self.assertIn("the bench printed 8.000 ns", err)

    def test_unknown_plot_fails(self):
        rc, _, err = quiet(plots.main, ["--runs", self.runs, "--out", self.out, "--only", "nyquist"])
        self.assertEqual(rc, 1)
        self.assertIn("no plot nyquist", err)


if __name__ == "__main__":
    unittest.main()
