import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_blocks as mb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
K = {"ku_bp": 0.088, "k1_bp": 0.22, "k2_bp": -0.22, "ku_lp": 0.088, "k1_lp": 0.22, "k2_lp": 0.44, "k1_cal": 0.66}


def summer_figs(weights=K, offset=-2e-5, step=mb.SUMMER_STEP):
    """What the deck prints for given weights: y = k (+-step) + offset, v = 1 when y > 0."""
    sched = mb.summer_schedule()
    key = {(mode, src): k for k, mode, src in mb.WEIGHTS}
    figs = {}
    for n, (mode, src, sign) in enumerate(sched):
        if n == 0:
            continue
        y = weights[key[(mode, src)]] * sign * step + offset
        figs[f"y_{n}"], figs[f"v_{n}"] = y, float(y > 0)
    return sched, figs


class TestSummer(unittest.TestCase):
    def test_known_weights(self):
        sched, figs = summer_figs()
        got = mb.summer_weights(figs, sched)
        for k, v in K.items():
            self.assertAlmostEqual(got[k], v, delta=1e-12, msg=k)

    def test_sign_and_scale(self):
        # k2 in bandpass is negative, in lowpass twice k1 and positive; a factor of 2 shows
        w = dict(K, k2_bp=+0.22, k1_lp=0.44)
        sched, figs = summer_figs(w)
        got = mb.summer_weights(figs, sched)
        self.assertGreater(got["k2_bp"], 0)
        self.assertAlmostEqual(got["k1_lp"], 0.44, delta=1e-12)

    def test_decision_against_y_fails(self):
        sched, figs = summer_figs()
        figs["v_3"] = 1.0 - figs["v_3"]
        with self.assertRaises(mb.MeasureError):
            mb.summer_weights(figs, sched)

    def test_missing_or_small_or_garbled_fails(self):
        sched, figs = summer_figs()
        for change in ({"y_5": None}, {"y_2": 1e-3}, {"v_4": 0.5}, {"y_6": float("nan")}):
            f = dict(figs)
            for k, v in change.items():
                if v is None:
                    del f[k]
                else:
                    f[k] = v
                    if k.startswith("y"):
                        f["v" + k[1:]] = float(v > 0)
            with self.assertRaises(mb.MeasureError, msg=str(change)):
                mb.summer_weights(f, sched)

    def test_fields_drive_one_input_at_a_time(self):
        sched = mb.summer_schedule()
        fields = mb.summer_fields(sched)
        n = sched.index(("lp", "x2", -1))
        t = mb.PHI1 + n * mb.T_CLK + mb.CHANGE + 1e-9

        def level(pwl):
            pts = np.array(pwl.replace("{vdd}", "1.2").split(), dtype=float).reshape(-1, 2)
            return float(np.interp(t, pts[:, 0], pts[:, 1]))
        self.assertAlmostEqual(level(fields["PWL_X2P"]), 0.5, delta=1e-9)
        self.assertAlmostEqual(level(fields["PWL_X2N"]), 0.7, delta=1e-9)
        self.assertAlmostEqual(level(fields["PWL_X1P"]), 0.6, delta=1e-9)
        self.assertEqual(level(fields["PWL_BP"]), 0.0)
        self.assertEqual(level(fields["PWL_CAL"]), 0.0)


class TestOffset(unittest.TestCase):
    def figs(self, offs, dither=0.4e-3):
        f = {}
        for i, o in enumerate(offs, 1):
            f[f"offset_{i}"], f[f"dither_{i}"] = o, dither
        return f

    def test_known_sigma(self):
        got = mb.offset_stats(self.figs([1e-3, 2e-3, 3e-3, 4e-3]), 4)
        self.assertAlmostEqual(got["mean_v"], 2.5e-3, delta=1e-12)
        self.assertAlmostEqual(got["sigma_v"], math.sqrt(5 / 3) * 1e-3, delta=1e-12)
        self.assertAlmostEqual(got["three_sigma_v"], 3 * math.sqrt(5 / 3) * 1e-3, delta=1e-12)
        self.assertEqual(got["draws"], 4)

    def test_order_does_not_matter(self):
        a = mb.offset_stats(self.figs([-2e-3, 0.5e-3, 1e-3]), 3)
        b = mb.offset_stats(self.figs([1e-3, 0.5e-3, -2e-3]), 3)
        self.assertAlmostEqual(a["sigma_v"], b["sigma_v"], delta=1e-15)
        self.assertAlmostEqual(a["mean_v"], b["mean_v"], delta=1e-15)
        self.assertLess(a["mean_v"], 0)

    def test_dead_or_missing_servo_fails(self):
        for f in (self.figs([1e-3, 2e-3], dither=0.0), self.figs([1e-3, 2e-3], dither=3e-3),
                  self.figs([1e-3, float("nan")]), self.figs([1e-3])):
            with self.assertRaises(mb.MeasureError):
                mb.offset_stats(f, 2)

    def test_headers(self):
        plain = mb._text(os.path.join(CASES, "header_plain.spice"))
        drawn = mb._text(os.path.join(CASES, "header_mismatch.spice"))
        self.assertFalse(mb.mismatch_in(plain))
        self.assertTrue(mb.mismatch_in(drawn))
        # resistor mismatch alone does not draw the comparator's
        self.assertFalse(mb.mismatch_in(plain.replace("res_typ", "res_typ_mismatch")))

    def test_plain_run_refuses_before_simulating(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(mb.MeasureError):
                mb.comparator_offset(d, os.path.join(CASES, "header_plain.spice"), os.path.join(d, "none.spice"))
            self.assertEqual(os.listdir(d), [])


class TestNoise(unittest.TestCase):
    FIGS = {"rms_in_ph1": 2.5e-4, "rms_g_ph1": 1.9e-4, "rms_int2_ph1": 2.4e-4, "rms_int1_ph2": 3.8e-4,
            "rms_cc_ph2": 1.2e-4}

    def test_per_clock(self):
        got = mb.per_clock(self.FIGS)
        self.assertAlmostEqual(got["n_in_fs_est"], 5.0e-4, delta=1e-12)
        self.assertAlmostEqual(got["n_x1_fs_est"], math.sqrt(3.8e-4 ** 2 + (2 * 1.9e-4) ** 2) / 0.5, delta=1e-12)
        self.assertAlmostEqual(got["n_x2_fs_est"], math.sqrt(2.4e-4 ** 2 + 1.2e-4 ** 2) / 0.5, delta=1e-12)
        # g enters squared: twice g is not twice the noise
        self.assertNotAlmostEqual(mb.per_clock(self.FIGS, g=4.0)["n_x1_fs_est"], 2 * got["n_x1_fs_est"], delta=1e-6)

    def test_garbled_fails(self):
        for k, v in (("rms_in_ph1", None), ("rms_g_ph1", -1e-4), ("rms_cc_ph2", float("nan")), ("rms_int1_ph2", 0.0)):
            f = dict(self.FIGS)
            if v is None:
                del f[k]
            else:
                f[k] = v
            with self.assertRaises(mb.MeasureError, msg=k):
                mb.per_clock(f)

    def test_referral_at_quarter_clock(self):
        # x2's noise reaches int1 as g / (1 + j) at fs/4: (g / a)^2 / 2 = 12.5 for g = 2, a = 0.4
        r = mb.referral(a=0.4, g=2.0)
        self.assertAlmostEqual(r["x2"] ** 2, 12.5, delta=1e-9)
        self.assertAlmostEqual(r["x1"], 2.5, delta=1e-12)
        self.assertEqual(r["in"], 1.0)
        # near DC the integrator's gain is large
        self.assertGreater(mb.referral(f=10e3)["x2"], 100)
        for bad in ({"a": 0}, {"g": -2}, {"f": 30e6}):
            with self.assertRaises(ValueError):
                mb.referral(**bad)

    def test_inband(self):
        # 1e-3 FS per clock at the input: (0.5 mV)^2 x 100 kHz / 20 MHz = 1.25e-9 V^2
        pc = {"n_in_fs_est": 1e-3, "n_x1_fs_est": 0.0, "n_x2_fs_est": 0.0}
        got = mb.inband_input_referred(pc)
        self.assertAlmostEqual(got["inband_in_v2_est"], 1.25e-9, delta=1e-15)
        pc = {"n_in_fs_est": 0.0, "n_x1_fs_est": 1e-3, "n_x2_fs_est": 1e-3}
        got = mb.inband_input_referred(pc)
        self.assertAlmostEqual(got["inband_x1_v2_est"], 1.25e-9 * 6.25, delta=1e-15)
        self.assertAlmostEqual(got["inband_x2_v2_est"], 1.25e-9 * 12.5, delta=1e-15)
        self.assertAlmostEqual(got["inband_total_v2_est"], 1.25e-9 * 18.75, delta=1e-15)

    def test_checks(self):
        ok = {"idd_ph1": 3.7e-3, "cm1_ph1": 0.61, "cm2_ph1": 0.6, "idd_ph2": 3.7e-3, "cm1_ph2": 0.62, "cm2_ph2": 0.6}
        mb.noise_checks(ok)
        for k, v in (("idd_ph2", 1e-5), ("cm1_ph2", 1.137), ("cm2_ph1", None)):
            f = dict(ok)
            if v is None:
                del f[k]
            else:
                f[k] = v
            with self.assertRaises(mb.MeasureError, msg=k):
                mb.noise_checks(f)

    def test_prefix(self):
        extracted = ".subckt int1 a b\nXM1 xota_vctl p1b xota_vctl vss sg13_lv_nmos\n.ends int1\n"
        schematic = ".subckt int1 a b\nXOTA sn sp x1p x1n ota1\n.ends int1\n.subckt ota1 a\nXS vctl p1 ry\n.ends\n"
        self.assertEqual(mb.ota1_prefix(extracted), "xi1.xota_")
        self.assertEqual(mb.ota1_prefix(schematic), "xi1.xota.")


class TestCubic(unittest.TestCase):
    def record(self, h3, n=mb.BRANCH_N, k=mb.BRANCH_K, amp=0.5, a=0.4, phase=0.7, quad=0.0):
        j = np.arange(n)
        th = 2 * np.pi * k * j / n + phase
        u = amp * np.cos(th)
        d = a * (u + h3 * u ** 3)
        if quad:   # a third harmonic in quadrature: the sign is not measurable
            d = a * (u + quad * amp ** 3 / 4 * np.sin(3 * th))
        return d

    @staticmethod
    def ratio(h3, amp=0.5):
        """HD3 of u + h3 u^3, signed: the fundamental carries 3 h3 A^2 / 4 of itself too."""
        s = h3 * amp ** 2 / 4
        return s / (1 + 3 * s)

    def test_known_cubic_both_signs(self):
        for h3 in (-0.02, +0.02, -0.004):
            got = mb.cubic(self.record(h3), mb.BRANCH_K, 0.5)
            r = self.ratio(h3)
            self.assertAlmostEqual(got["h3"], 4 * r / 0.25, delta=1e-9 * abs(h3), msg=h3)
            self.assertAlmostEqual(got["h3"], h3, delta=0.005 * abs(h3), msg=h3)
            self.assertAlmostEqual(got["hd3_dbc"], 20 * math.log10(abs(r)), delta=1e-6)
            self.assertEqual(got["h3_sign_measured"], 1.0)
            # the fundamental carries 3 h3 A^2 / 4 of itself as well
            self.assertAlmostEqual(got["branch_a"], 0.4 * (1 + 3 * h3 * 0.25 / 4), delta=1e-9)

    def test_folded_and_unfolded_harmonic(self):
        for n, k in ((64, 17), (15, 2), (32, 9)):
            got = mb.cubic(self.record(-0.01, n=n, k=k), k, 0.5)
            self.assertAlmostEqual(got["h3"], 16 * self.ratio(-0.01), delta=1e-12, msg=(n, k))

    def test_quadrature_takes_compressive(self):
        got = mb.cubic(self.record(0.0, quad=0.02), mb.BRANCH_K, 0.5)
        self.assertEqual(got["h3_sign_measured"], 0.0)
        self.assertAlmostEqual(got["h3"], -0.02, delta=1e-12)
        self.assertAlmostEqual(abs(got["hd3_phase_deg"]), 90, delta=1e-6)

    def test_amplitude_scales_h3(self):
        # the same record read as twice the amplitude gives a quarter of h3
        d = self.record(-0.02)
        h_half, h_full = mb.cubic(d, mb.BRANCH_K, 0.5)["h3"], mb.cubic(d, mb.BRANCH_K, 1.0)["h3"]
        self.assertAlmostEqual(h_full, h_half / 4, delta=1e-12)

    def test_garbled_fails(self):
        d = self.record(-0.02)
        for args in ((d[:5], 2, 0.5), (np.where(np.arange(len(d)) == 3, np.nan, d), mb.BRANCH_K, 0.5),
                     (self.record(-0.02, n=16, k=4), 4, 0.5), (d, mb.BRANCH_K, 0.0),
                     (np.zeros(15), mb.BRANCH_K, 0.5)):
            with self.assertRaises(mb.MeasureError):
                mb.cubic(*args)

    def test_fields(self):
        f = mb.branch_fields("xi1.xota_")
        self.assertAlmostEqual(float(f["TONE_HZ"]), 4 / 15 * 40e6, delta=1e-6)
        self.assertAlmostEqual(float(f["TSTOP"].rstrip("n")), 0.55 + 19 * 25 + 11 + 1, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
