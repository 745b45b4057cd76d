"""Known-answer and garbled-input tests of the measurement scripts (meas/)."""
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))

import resfit  # noqa: E402
import sndr  # noqa: E402

FS = 40e6


def write(lines):
    f = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    f.write("\n".join(lines) + "\n")
    f.close()
    return f.name


class TestSndr(unittest.TestCase):
    def tone_plus_noise(self, n, f, amp, noise_rms, seed=1):
        rng = np.random.default_rng(seed)
        k = np.arange(n)
        return amp * np.sin(2 * np.pi * f / FS * k) + noise_rms * rng.standard_normal(n)

    def test_known_answer(self):
        # Tone of power amp^2/2 against white noise of variance s^2: the band (1 MHz of 20 MHz)
        # holds 1/20 of the noise, so SNDR = 10 log10((amp^2/2) / (s^2/20)).
        n, amp, s = 8192, 0.5, 0.05
        x = self.tone_plus_noise(n, 10.1e6, amp, s)
        got, ftone, _ = sndr.sndr(x, FS, 10e6, 1e6)
        want = 10 * np.log10((amp ** 2 / 2) / (s ** 2 / 20))
        self.assertAlmostEqual(got, want, delta=1.0)
        self.assertAlmostEqual(ftone, 10.1e6, delta=FS / n)

    def test_factor_of_two_in_amplitude_is_six_db(self):
        n = 8192
        a1 = sndr.sndr(self.tone_plus_noise(n, 10.1e6, 0.5, 0.05), FS, 10e6, 1e6)[0]
        a2 = sndr.sndr(self.tone_plus_noise(n, 10.1e6, 0.25, 0.05), FS, 10e6, 1e6)[0]
        self.assertAlmostEqual(a1 - a2, 6.02, delta=0.8)

    def test_band_width_counts(self):
        # twice the band: twice the noise, 3 dB less
        x = self.tone_plus_noise(8192, 10.1e6, 0.5, 0.05)
        self.assertAlmostEqual(sndr.sndr(x, FS, 10e6, 1e6)[0] - sndr.sndr(x, FS, 10e6, 2e6)[0], 3.0, delta=0.8)

    def test_tone_outside_band_is_noise(self):
        # a tone 3 MHz away is not in a 1 MHz band about 10 MHz: the band is noise alone and its
        # largest bin is noise, so the figure is near 0 dB, far from the in-band answer
        x = self.tone_plus_noise(8192, 13e6, 0.5, 0.05)
        self.assertLess(sndr.sndr(x, FS, 10e6, 1e6)[0], 10)

    @staticmethod
    def ideal_loop(n, f=10e6 + 7 * FS / 1024):
        # the architecture's ideal loop (a = 0.4, c = 1, g = 2, k1 = 1/a, k2 = -1/a), -6 dBFS tone
        a, c, g = 0.4, 1.0, 2.0
        k1, k2 = 1 / a, -1 / a
        u = 0.5 * np.sin(2 * np.pi * f / FS * np.arange(n + 200))
        x1 = x2 = 0.0
        v = np.zeros(n + 200)
        for i in range(n + 200):
            x2 = x2 + c * x1
            v[i] = 1.0 if u[i] + k1 * x1 + k2 * x2 >= 0 else -1.0
            x1 = x1 + a * (u[i] - v[i]) - g * x2
        return v[200:]

    def test_ideal_second_order_bandpass_loop(self):
        # noise shaped by 1 + z^-2 (first-order shaping about fs/4): 38.7 dB in 1 MHz for this
        # coherent tone over 1024 clocks (numpy run of the ideal loop); the same record measured
        # in a band about 6 MHz, where the noise is not shaped and no tone lies, scores far lower
        v = self.ideal_loop(1024)
        self.assertAlmostEqual(sndr.sndr(v, FS, 10e6, 1e6)[0], 38.7, delta=1.5)
        self.assertLess(sndr.sndr(v, FS, 6e6, 1e6)[0], 15)

    def test_garbled_inputs_fail(self):
        self.assertEqual(sndr.main([write(["1", "0", "x1"]), "--fs", "40e6", "--fc", "10e6", "--bw", "1e6"]), 1)
        self.assertEqual(sndr.main(["/nonexistent/bits.txt", "--fs", "40e6", "--fc", "10e6", "--bw", "1e6"]), 1)
        self.assertEqual(sndr.main([write(["1"] * 2000), "--fs", "40e6", "--fc", "10e6", "--bw", "1e6"]), 1)
        self.assertEqual(sndr.main([write(["1", "0"] * 20), "--fs", "40e6", "--fc", "10e6", "--bw", "1e6"]), 1)
        self.assertEqual(sndr.main([write(["1", "0"] * 600), "--fs", "40e6", "--fc", "10e6", "--bw", "1e6",
                                    "--count", "2000"]), 1)
        with self.assertRaises(sndr.MeasureError):
            sndr.sndr(np.array([1.0, np.nan] * 100), FS, 10e6, 1e6)

    def test_main_prints_figure(self):
        rng = np.random.default_rng(3)
        x = np.sign(np.sin(2 * np.pi * 10.1e6 / FS * np.arange(2048)) + 0.3 * rng.standard_normal(2048))
        path = write([str(int(b > 0)) for b in x])
        self.assertEqual(sndr.main([path, "--fs", "40e6", "--fc", "10e6", "--bw", "1e6"]), 0)


class TestResfit(unittest.TestCase):
    def ring(self, f0, n=160, r=0.999, amp=0.2, ph=0.785, d=0.01, noise=0.0, seed=2):
        k = np.arange(n)
        rng = np.random.default_rng(seed)
        return amp * r ** k * np.cos(2 * np.pi * f0 / FS * k + ph) + d + noise * rng.standard_normal(n)

    def test_known_answers_both_sides(self):
        # above and below fs/4, unequal offsets: each lands within 100 Hz
        for f0 in (10.0234e6, 9.9611e6, 10.0e6):
            out = resfit.fit(self.ring(f0), FS)
            self.assertAlmostEqual(out["f0"], f0, delta=100)

    def test_with_noise_and_decay(self):
        out = resfit.fit(self.ring(10.0123e6, r=0.995, noise=1e-4), FS)
        self.assertAlmostEqual(out["f0"], 10.0123e6, delta=500)
        self.assertAlmostEqual(out["r"], 0.995, delta=2e-4)

    def test_factor_of_two_sampling(self):
        # the same record read at half the clock gives half the frequency
        x = self.ring(10.02e6)
        self.assertAlmostEqual(resfit.fit(x, FS / 2)["f0"], 10.02e6 / 2, delta=100)

    def test_dead_ring_refused(self):
        with self.assertRaises(resfit.MeasureError):
            resfit.fit(self.ring(10.0e6, r=0.95, amp=0.2), FS, min_amp=0.01)
        with self.assertRaises(resfit.MeasureError):
            resfit.fit(np.full(200, 0.3), FS)

    def test_noise_is_not_a_ring(self):
        rng = np.random.default_rng(5)
        with self.assertRaises(resfit.MeasureError):
            resfit.fit(rng.standard_normal(200), FS)

    def test_garbled_inputs_fail(self):
        self.assertEqual(resfit.main([write(["0.1", "zz"]), "--fs", "40e6"]), 1)
        self.assertEqual(resfit.main(["/nonexistent/ring.txt", "--fs", "40e6"]), 1)
        self.assertEqual(resfit.main([write([f"{v:.6f}" for v in self.ring(10e6, n=100)]), "--fs", "40e6"]), 1)
        good = write([f"{v:.9f}" for v in self.ring(10.01e6)])
        self.assertEqual(resfit.main([good, "--fs", "40e6"]), 0)


if __name__ == "__main__":
    unittest.main()
