import contextlib
import io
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
        got, ftone, _ = sndr.sndr(x, FS, 10e6, 1e6, tone=10.1e6)
        want = 10 * np.log10((amp ** 2 / 2) / (s ** 2 / 20))
        self.assertAlmostEqual(got, want, delta=1.0)
        self.assertAlmostEqual(ftone, 10.1e6, delta=FS / n)

    def test_factor_of_two_in_amplitude_is_six_db(self):
        n = 8192
        a1 = sndr.sndr(self.tone_plus_noise(n, 10.1e6, 0.5, 0.05), FS, 10e6, 1e6, tone=10.1e6)[0]
        a2 = sndr.sndr(self.tone_plus_noise(n, 10.1e6, 0.25, 0.05), FS, 10e6, 1e6, tone=10.1e6)[0]
        self.assertAlmostEqual(a1 - a2, 6.02, delta=0.8)

    def test_band_width_counts(self):
        # twice the band: twice the noise, 3 dB less
        x = self.tone_plus_noise(8192, 10.1e6, 0.5, 0.05)
        self.assertAlmostEqual(sndr.sndr(x, FS, 10e6, 1e6, tone=10.1e6)[0]
                               - sndr.sndr(x, FS, 10e6, 2e6, tone=10.1e6)[0], 3.0, delta=0.8)

    def test_tone_outside_band_fails(self):
        # a tone 3 MHz away is not in a 1 MHz band about 10 MHz: the band's largest bin is noise,
        # not the applied tone, and an applied tone outside the band is refused too
        x = self.tone_plus_noise(8192, 13e6, 0.5, 0.05)
        with self.assertRaises(sndr.MeasureError):
            sndr.sndr(x, FS, 10e6, 1e6, tone=10.1e6)
        with self.assertRaises(sndr.MeasureError):
            sndr.sndr(x, FS, 10e6, 1e6, tone=13e6)

    def test_largest_bin_must_be_the_applied_tone(self):
        # tone at 10.1 MHz with a spur at 9.8 MHz: the right tone passes while the spur is smaller;
        # a spur larger than the tone fails, in both orders of the two frequencies
        n, k = 8192, np.arange(8192)
        rng = np.random.default_rng(5)
        noise = 0.01 * rng.standard_normal(n)
        for f_tone, f_spur in ((10.1e6, 9.8e6), (9.8e6, 10.1e6)):
            small = 0.5 * np.sin(2 * np.pi * f_tone / FS * k) + 0.1 * np.sin(2 * np.pi * f_spur / FS * k) + noise
            got, ftone, _ = sndr.sndr(small, FS, 10e6, 1e6, tone=f_tone)
            self.assertAlmostEqual(ftone, f_tone, delta=FS / n)
            self.assertLess(got, 20)  # the spur (-14 dBc) counts as distortion
            large = 0.1 * np.sin(2 * np.pi * f_tone / FS * k) + 0.5 * np.sin(2 * np.pi * f_spur / FS * k) + noise
            with self.assertRaises(sndr.MeasureError):
                sndr.sndr(large, FS, 10e6, 1e6, tone=f_tone)
        # through main: exit 1 and no figure
        bits = np.sign(0.1 * np.sin(2 * np.pi * 10.1e6 / FS * k[:2048])
                       + 0.5 * np.sin(2 * np.pi * 9.8e6 / FS * k[:2048]) + 0.05 * rng.standard_normal(2048))
        path = write([str(int(b > 0)) for b in bits])
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            rc = sndr.main([path, "--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "10.1e6"])
        self.assertEqual(rc, 1)
        self.assertNotIn("sndr_db", out.getvalue())
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(sndr.main([path, "--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "9.8e6"]), 0)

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
        f = 10e6 + 7 * FS / 1024
        self.assertAlmostEqual(sndr.sndr(v, FS, 10e6, 1e6, tone=f)[0], 38.7, delta=1.5)
        # about 6 MHz no tone lies: the band's largest bin is not the applied tone
        with self.assertRaises(sndr.MeasureError):
            sndr.sndr(v, FS, 6e6, 1e6, tone=6e6)

    def test_garbled_inputs_fail(self):
        self.assertEqual(sndr.main([write(["1", "0", "x1"]), "--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "10.1e6"]), 1)
        self.assertEqual(sndr.main(["/nonexistent/bits.txt", "--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "10.1e6"]), 1)
        self.assertEqual(sndr.main([write(["1"] * 2000), "--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "10.1e6"]), 1)
        self.assertEqual(sndr.main([write(["1", "0"] * 20), "--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "10.1e6"]), 1)
        self.assertEqual(sndr.main([write(["1", "0"] * 600), "--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "10.1e6",
                                    "--count", "2000"]), 1)
        with self.assertRaises(sndr.MeasureError):
            sndr.sndr(np.array([1.0, np.nan] * 100), FS, 10e6, 1e6, tone=10.1e6)

    def test_waveform_read_once_a_clock(self):
        # a latch output that holds bit n from 1 ns after edge n to the next edge: read just before
        # each edge it gives the bits in order; read half a clock later it still does, read on an
        # edge it is refused
        bits = [1, 0, 0, 1, 1, 1, 0, 1]
        rows = ["time bs", "0 0"]
        for n, b in enumerate(bits):
            prev = bits[n - 1] if n else 0
            rows += [f"{n * 25e-9 + 0.9e-9:.4e} {1.2 * prev:.3f}", f"{n * 25e-9 + 1.0e-9:.4e} {1.2 * b:.3f}",
                     f"{n * 25e-9 + 24.9e-9:.4e} {1.2 * b:.3f}"]
        path = write(rows)
        got = sndr.sample_waveform(path, 40e6, 24.7e-9, 0.6)
        self.assertEqual(list(got[:len(bits) - 1]), bits[:-1])
        got = sndr.sample_waveform(path, 40e6, 12.5e-9, 0.6)
        self.assertEqual(list(got[:len(bits) - 1]), bits[:-1])
        with self.assertRaises(sndr.MeasureError):
            sndr.sample_waveform(path, 40e6, 25.95e-9, 0.6)
        # a start-up level on the first read point: refused when read, not when skipped
        rows2 = ["time bs", "0 0.6", "0.5e-9 0.6"] + rows[2:]
        path2 = write(rows2)
        with self.assertRaises(sndr.MeasureError):
            sndr.sample_waveform(path2, 40e6, 0.25e-9, 0.6)
        got = sndr.sample_waveform(path2, 40e6, 0.25e-9, 0.6, skip=1, count=5)
        self.assertEqual(list(got), bits[:5])
        with self.assertRaises(sndr.MeasureError):
            sndr.sample_waveform(write(["time bs", "0 x"]), 40e6, 0, 0.6)

    def test_main_prints_figure(self):
        rng = np.random.default_rng(3)
        x = np.sign(np.sin(2 * np.pi * 10.1e6 / FS * np.arange(2048)) + 0.3 * rng.standard_normal(2048))
        path = write([str(int(b > 0)) for b in x])
        self.assertEqual(sndr.main([path, "--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "10.1e6"]), 0)


    def waveform_with_states(self, x1_amp, x2_amp, n=1200):
        # latch read 0.25 ns + n 25 ns: each bit held from 1 ns after an edge; x1, x2 sinusoids
        rng = np.random.default_rng(4)
        b = (np.sin(2 * np.pi * 10.1e6 / FS * np.arange(n)) + 0.3 * rng.standard_normal(n)) > 0
        rows = ["time x1 x2 bs"]
        for i in range(n):
            for dt in (0.5e-9, 12.5e-9):
                t = i * 25e-9 + dt
                rows.append(f"{t:.6e} {x1_amp * np.sin(2 * np.pi * 10.1e6 * t):.5f} "
                            f"{x2_amp * np.cos(2 * np.pi * 10.1e6 * t):.5f} {1.2 * b[i]:.2f}")
        return write(rows)

    def test_dead_integrator_gives_no_figure(self):
        args = ["--fs", "40e6", "--fc", "10e6", "--bw", "1e6", "--tone", "10.1e6", "--clock-phase", "0.25e-9",
                "--vdd", "1.2", "--skip", "80", "--count", "1024", "--min-peak", "0.1"]
        quiet = lambda: (contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()))
        for x1a, x2a, want in ((0.3, 0.2, 0), (0.3, 0.05, 1), (0.05, 0.3, 1), (0.0, 0.0, 1)):
            out = io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
                rc = sndr.main([self.waveform_with_states(x1a, x2a)] + args)
            self.assertEqual(rc, want, (x1a, x2a))
            self.assertEqual("sndr_db" in out.getvalue(), want == 0)
        self.assertAlmostEqual(sndr.peaks(self.waveform_with_states(0.3, 0.2), 0, 1e-5)["x1"], 0.3, delta=0.01)
        # no state columns: refused, not passed
        path = write(["time bs"] + [f"{i * 25e-9 + 0.5e-9:.6e} {1.2 * (i % 3 == 0):.2f}" for i in range(1200)])
        a, b = quiet()
        with a, b:
            self.assertEqual(sndr.main([path] + args), 1)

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


import settle  # noqa: E402


class TestSettle(unittest.TestCase):
    P = 25e-9

    def record(self, cols, t_end=1.5e-6, t0=100e-9):
        t = np.arange(0, t_end, 0.1e-9)
        rows = [t] + [f(np.maximum(t - t0, 0)) * (t >= t0) + g * (t < t0) for f, g in cols]
        return np.column_stack(rows)

    def test_known_answer_current_and_cm(self):
        # current 1 mA rising with tau 40 ns: within 1% after 4.6 tau = 184 ns;
        # common mode 0.6 V + 0.1 V e^(-t/tau2), tau2 = 60 ns: within 10 mV after 2.3 tau2 = 138 ns
        cur = (lambda s: -1e-3 * (1 - np.exp(-s / 40e-9)), 0.0)
        cm = (lambda s: 0.6 + 0.1 * np.exp(-s / 60e-9), 0.7)
        res = settle.measure(["time", "i", "cm"], self.record([cur, cm]), 100e-9, self.P)
        self.assertAlmostEqual(res["i"][0], 184e-9, delta=26e-9)
        self.assertAlmostEqual(res["cm"][0], 138e-9, delta=26e-9)

    def test_worst_in_both_orders(self):
        slow = (lambda s: 0.6 + 0.1 * np.exp(-s / 100e-9), 0.7)   # 230 ns to 10 mV
        fast = (lambda s: 0.6 + 0.1 * np.exp(-s / 20e-9), 0.7)    # 46 ns
        cur = (lambda s: -1e-3 + 0 * s, 0.0)
        for order in ((slow, fast), (fast, slow)):
            path = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False).name
            data = self.record([cur, *order])
            np.savetxt(path, data, header="time i cma cmb", comments="")
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                self.assertEqual(settle.main([path, "--t0", "100e-9", "--period", "25e-9"]), 0)
            fig = float(out.getvalue().strip().splitlines()[-1].split("=")[1])
            self.assertAlmostEqual(fig, 230, delta=26)

    def test_dead_current_fails(self):
        dead = (lambda s: 1e-9 + 0 * s, 0.0)
        cm = (lambda s: 0.6 + 0 * s, 0.6)
        with self.assertRaises(settle.MeasureError):
            settle.measure(["time", "i", "cm"], self.record([dead, cm]), 100e-9, self.P, min_current=1e-4)

    def test_cm_far_from_level_fails(self):
        # one OTA off: its output common mode settles, but at 1.1 V, not near 0.6 V; either column
        cur = (lambda s: -1e-3 + 0 * s, 0.0)
        good = (lambda s: 0.6 + 0.1 * np.exp(-s / 20e-9), 0.7)
        off = (lambda s: 1.1 + 0 * s, 1.1)
        for cols in ((good, off), (off, good)):
            with self.assertRaises(settle.MeasureError):
                settle.measure(["time", "i", "cma", "cmb"], self.record([cur, *cols]), 100e-9, self.P,
                               level=0.6, level_tol=0.1)
        res = settle.measure(["time", "i", "cma", "cmb"], self.record([cur, good, good]), 100e-9, self.P,
                             level=0.6, level_tol=0.1)
        self.assertAlmostEqual(res["cma"][1], 0.6, delta=0.001)

    def test_not_settled_fails(self):
        ramp = (lambda s: 0.6 + 0.2 * s / 1e-6, 0.6)      # still moving at the end
        with self.assertRaises(settle.MeasureError):
            settle.measure(["time", "i", "cm"], self.record([(lambda s: -1e-3 + 0 * s, 0.0), ramp]), 100e-9, self.P)

    def test_garbled_fails(self):
        self.assertEqual(settle.main([write(["time i", "0 1", "1e-9 zz"]), "--t0", "0", "--period", "25e-9"]), 1)
        self.assertEqual(settle.main(["/nonexistent/s.txt", "--t0", "0", "--period", "25e-9"]), 1)
        self.assertEqual(settle.main([write(["time i", "0 1", "1e-9 1"]), "--t0", "0", "--period", "25e-9"]), 1)


import coef  # noqa: E402


class TestCoef(unittest.TestCase):
    @staticmethod
    def ring(a_dac=0.4, c=1.0, g=2.0, e1=1e-3, e2=2e-3, n=8, x1_0=0.0, x2_0=0.0, o1=0.0, o2=0.0):
        x1, x2 = [x1_0], [x2_0]
        x1n = (1 - e1) * x1_0 - g * x2_0 + a_dac + o1
        for _ in range(n):
            x1.append(x1n)
            x2.append((1 - e2) * x2[-1] + c * x1n + o2)
            x1n = (1 - e1) * x1n - g * x2[-1] + o1
        return np.array(x1), np.array(x2)

    def test_offsets(self):
        # OTA offsets add a constant step a clock to each integrator (mismatch runs); signs both ways
        for o1, o2 in ((0.02, -0.01), (-0.01, 0.02)):
            out = coef.fit_ring(*self.ring(g=2.1, c=0.99, a_dac=0.38, o1=o1, o2=o2, x1_0=0.03, x2_0=-0.05))
            self.assertAlmostEqual(out["g"], 2.1, places=9)
            self.assertAlmostEqual(out["c"], 0.99, places=9)
            self.assertAlmostEqual(out["a_dac"], 0.38, places=9)
            self.assertAlmostEqual(out["o1"], o1, places=9)
            self.assertAlmostEqual(out["o2"], o2, places=9)

    def test_known_answer(self):
        for g in (1.84, 2.0048, 2.16):
            out = coef.fit_ring(*self.ring(g=g, c=0.98, a_dac=0.39, e1=1.5e-3, e2=0.7e-3))
            self.assertAlmostEqual(out["g"], g, places=9)
            self.assertAlmostEqual(out["c"], 0.98, places=9)
            self.assertAlmostEqual(out["a_dac"], 0.39, places=9)
            self.assertAlmostEqual(out["leak1"], 1.5e-3, places=9)
            self.assertAlmostEqual(out["leak2"], 0.7e-3, places=9)

    def test_unequal_leaks_both_orders(self):
        a = coef.fit_ring(*self.ring(e1=3e-3, e2=1e-3))
        b = coef.fit_ring(*self.ring(e1=1e-3, e2=3e-3))
        self.assertAlmostEqual(a["leak1"], 3e-3, places=9)
        self.assertAlmostEqual(a["leak2"], 1e-3, places=9)
        self.assertAlmostEqual(b["leak1"], 1e-3, places=9)
        self.assertAlmostEqual(b["leak2"], 3e-3, places=9)

    def test_swapped_x2_wires_give_negative_g_and_c(self):
        x1, x2 = self.ring()
        out = coef.fit_ring(x1, -x2)
        self.assertAlmostEqual(out["g"], -2.0, places=9)
        self.assertAlmostEqual(out["c"], -1.0, places=9)

    def test_dead_or_garbled_fails(self):
        x1, x2 = self.ring(a_dac=0.001)
        with self.assertRaises(coef.MeasureError):
            coef.fit_ring(x1, x2)
        x1, x2 = self.ring()
        x1[3] = np.nan
        with self.assertRaises(coef.MeasureError):
            coef.fit_ring(x1, x2)
        with self.assertRaises(coef.MeasureError):
            coef.fit_ring(x1[:3], x2[:3])
        rng = np.random.default_rng(4)
        with self.assertRaises(coef.MeasureError):
            coef.fit_ring(0.4 * rng.standard_normal(8) + 0.3, 0.4 * rng.standard_normal(8))

    def test_sample_times(self):
        # a ramp record read at clock 3 (phi1 rises at 0.55 ns + 75 ns, read 11 ns later)
        t = np.linspace(0, 200e-9, 2001)
        v = coef.sample(t, t * 1e6, [3])     # 1 V a microsecond, in full-scale units of 0.5 V
        self.assertAlmostEqual(v[0], (0.55e-9 + 75e-9 + 11e-9) * 1e6 / 0.5, places=6)
        with self.assertRaises(coef.MeasureError):
            coef.sample(t, t, [10])


import whole_check as wc  # noqa: E402


class TestWholeCheck(unittest.TestCase):
    VDD = 1.2

    def record(self, n_clk, per_clock, x1=None, x2=None):
        """per_clock: dict name -> list of 0/1 per clock (outputs after edge n; bs as held before edge n+1)."""
        t = np.arange(0, (n_clk + 1) * wc.T_CLK, 0.1e-9)
        rec = {"time": t, "x1": x1(t) if x1 else 0 * t, "x2": x2(t) if x2 else 0 * t}
        clk = np.floor((t - wc.PHI1_RISE - 0.3e-9) / wc.T_CLK).astype(int)   # outputs change 0.3 ns after the edge
        clk_bs = np.floor((t - wc.PHI1_RISE - 1.5e-9) / wc.T_CLK).astype(int)  # bs set 1 ns into the clock
        for name in wc.DIGITAL:
            vals = np.array(per_clock.get(name, [0] * n_clk))
            idx = clk_bs if name == "bs" else clk
            rec[name] = self.VDD * vals[np.clip(idx, 0, n_clk - 1)]
        return rec

    def code_bits(self, codes):
        return {f"t{b}": [(c >> b) & 1 for c in codes] for b in range(5)}

    def test_windows_and_decisions(self):
        n = 12
        codes = [16] * 4 + [8] * 4 + [12] * 4          # step 0 down 8 at clock 4, step 1 up 4 at clock 8
        pc = self.code_bits(codes)
        pc["win_end"] = [0, 0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0]
        pc["win_ok"] = [0, 0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0]
        cl = wc.clocks_of(self.record(n, pc), self.VDD, 1, n - 1)
        w = wc.windows(cl)
        self.assertEqual([(x["clock"], x["decision"], x["step"]) for x in w], [(4, -1, 0), (8, +1, 1)])
        model = [dict(k=0, valid=True, decision=-1), dict(k=1, valid=True, decision=+1)]
        self.assertEqual(wc.decisions_matched(w, model), 2)
        # the model's decisions swapped in sign: no match; one swapped: one
        self.assertEqual(wc.decisions_matched(w, [dict(k=0, valid=True, decision=+1), dict(k=1, valid=True, decision=-1)]), 0)
        self.assertEqual(wc.decisions_matched(w, [dict(k=0, valid=True, decision=-1), dict(k=1, valid=True, decision=0)]), 1)

    def test_invalid_hold_does_not_count(self):
        n = 12
        pc = self.code_bits([16] * n)
        pc["win_end"] = [0, 0, 0, 1, 0, 0, 1, 0, 0, 1, 0, 0]
        pc["win_ok"] = [0, 0, 0, 0, 0, 0, 1, 0, 0, 1, 0, 0]    # step 0 retried, then holds
        cl = wc.clocks_of(self.record(n, pc), self.VDD, 1, n - 1)
        w = wc.windows(cl)
        self.assertEqual([x["step"] for x in w], [0, 0, 1])
        hold = [dict(k=0, valid=True, decision=0), dict(k=1, valid=True, decision=0)]
        self.assertEqual(wc.decisions_matched(w, hold), 2)
        pc["win_ok"] = [0] * n                                     # dead: both windows invalid
        w = wc.windows(wc.clocks_of(self.record(n, pc), self.VDD, 1, n - 1))
        self.assertEqual(wc.decisions_matched(w, hold), 0)

    def test_v_sampling(self):
        n = 10
        bs = [1, 0, 0, 1, 1, 0, 0, 1, 1, 0]
        seen_ok = [0] + bs[:-1]          # registered at edge n: bs held during clock n-1
        cl = wc.clocks_of(self.record(n, {"bs": bs, "v_seen": seen_ok}), self.VDD, 1, n - 1)
        self.assertEqual(wc.v_sampling_differences(cl, 1), 0)
        stale = [0, 0] + bs[:-2]         # one clock stale (the fault of the design review's R1)
        cl = wc.clocks_of(self.record(n, {"bs": bs, "v_seen": stale}), self.VDD, 1, n - 1)
        self.assertGreater(wc.v_sampling_differences(cl, 1), 3)

    def test_peak_swing_both_orders(self):
        t = np.linspace(0, 1e-6, 10001)
        rec = {"time": t, "x1": 0.4 * np.sin(2 * np.pi * 1e7 * t), "x2": -0.25 * np.cos(2 * np.pi * 1e7 * t)}
        p, which, p1, p2 = wc.peak_swing(rec, 0, 1e-6)
        self.assertAlmostEqual(p, 0.4, delta=1e-3)
        self.assertEqual(which, "x1")
        rec["x1"], rec["x2"] = rec["x2"], rec["x1"]
        p, which, p1, p2 = wc.peak_swing(rec, 0, 1e-6)
        self.assertAlmostEqual(p, 0.4, delta=1e-3)
        self.assertEqual(which, "x2")
        with self.assertRaises(wc.MeasureError):
            wc.peak_swing(rec, 2e-6, 3e-6)

    def test_garbled_fails(self):
        rec = self.record(6, {})
        del rec["win_ok"]
        with self.assertRaises(wc.MeasureError):
            wc.clocks_of(rec, self.VDD, 1, 5)
        rec = self.record(6, {})
        rec["cal_done"] = 0 * rec["cal_done"] + 0.6          # a bridge output between the rails
        with self.assertRaises(wc.MeasureError):
            wc.clocks_of(rec, self.VDD, 1, 5)
        with self.assertRaises(wc.MeasureError):
            wc.clocks_of(self.record(6, {}), self.VDD, 1, 40)


import follow  # noqa: E402


class TestFollow(unittest.TestCase):
    VDD = 1.2

    def record(self, sign=1.0, bits_mode="sd", done_clock=40, n_clk=200, x1amp=0.3, x2amp=0.2):
        """A first-order sigma-delta of a 500 kHz, 0.25 V tone as the latch output, on the bench's clock."""
        t = np.arange(0, n_clk * 25e-9, 0.1e-9)
        u = 0.25 * np.sin(2 * np.pi * 500e3 * t)
        n = np.arange(n_clk)
        un = 0.25 * np.sin(2 * np.pi * 500e3 * (follow.PHI1 + n * 25e-9 + 11.5e-9)) / 0.5
        acc, bits = 0.0, []
        rng = np.random.default_rng(7)
        for k in range(n_clk):
            if bits_mode == "sd":
                v = 1.0 if acc + un[k] >= 0 else -1.0
                acc += un[k] - v
            elif bits_mode == "random":
                v = 1.0 if rng.random() > 0.5 else -1.0
            else:
                v = 1.0
            bits.append(sign * v)
        # bit k is decided at the end of phi1 of clock k and held until the end of phi1 of clock k+1
        k_of_t = np.floor((t - follow.PHI1 - 12.5e-9) / 25e-9).astype(int)
        bs = np.where(k_of_t >= 0, (np.array(bits)[np.clip(k_of_t, 0, n_clk - 1)] > 0) * self.VDD, 0.0)
        cd = np.where(t > follow.PHI1 + done_clock * 25e-9 + 1e-9, self.VDD, 0.0)
        x1 = x1amp * np.sin(2 * np.pi * 3e6 * t)
        x2 = -x2amp * np.cos(2 * np.pi * 3e6 * t)
        return {"time": t, "bs": bs, "cal_done": cd, "u": u, "x1": x1, "x2": x2}

    def test_follows_with_right_sign(self):
        r = follow.measure(self.record(), self.VDD)
        self.assertGreater(r["follow"], 0.85)
        self.assertEqual(r["start"], 40 + 8)    # cal_done rises 1 ns after edge 40

    def test_wrong_sign_and_no_signal(self):
        self.assertLess(follow.measure(self.record(sign=-1.0), self.VDD)["follow"], -0.85)
        self.assertLess(abs(follow.measure(self.record(bits_mode="random"), self.VDD)["follow"]), 0.4)

    def test_peaks_both_orders(self):
        r = follow.measure(self.record(x1amp=0.3, x2amp=0.2), self.VDD)
        self.assertAlmostEqual(r["peak"], 0.3, delta=2e-3)
        self.assertAlmostEqual(r["peak_x2"], 0.2, delta=2e-3)
        r = follow.measure(self.record(x1amp=0.2, x2amp=0.35), self.VDD)
        self.assertAlmostEqual(r["peak"], 0.35, delta=2e-3)
        self.assertAlmostEqual(r["peak_x1"], 0.2, delta=2e-3)

    def test_dead_or_garbled_fails(self):
        with self.assertRaises(follow.MeasureError):
            follow.measure(self.record(bits_mode="stuck"), self.VDD)
        with self.assertRaises(follow.MeasureError):
            follow.measure(self.record(done_clock=10_000), self.VDD)
        self.assertEqual(follow.main([write(["time bs cal_done u x1", "0 0 0 0 0"]), "--vdd", "1.2"]), 1)
        self.assertEqual(follow.main(["/nonexistent/lp.txt", "--vdd", "1.2"]), 1)

    def test_dead_integrator_fails(self):
        # a bitstream that follows, with either integrator's peak under 0.1 V: no figure
        for a1, a2 in ((0.3, 0.05), (0.05, 0.3), (0.0, 0.0)):
            with self.assertRaises(follow.MeasureError):
                follow.measure(self.record(x1amp=a1, x2amp=a2), self.VDD)
        self.assertGreater(follow.measure(self.record(x1amp=0.12, x2amp=0.11), self.VDD)["follow"], 0.85)


import branch  # noqa: E402


class TestBranch(unittest.TestCase):
    @staticmethod
    def record(a=0.4, h3=0.0, n=80, k=17, amp=0.25, leak=0.0):
        """x1 of an ideal integrator fed a u[n] with a third harmonic, as a stepped waveform."""
        nn = np.arange(n)
        u = amp * np.cos(2 * np.pi * k / 64 * nn) + h3 * amp * np.cos(3 * 2 * np.pi * k / 64 * nn + 0.3)
        x = np.concatenate([[0.0], np.cumsum(a * u + leak)])
        t = np.arange(0, (n + 1) * 25e-9, 0.5e-9)
        idx = np.clip(np.floor((t - branch.PHI1 - 12.5e-9) / 25e-9).astype(int) + 1, 0, n)
        return t, x[idx]

    def test_known_answers(self):
        r = branch.measure(self.record(h3=10 ** (-70 / 20)), self.record(a=0.4e-3), 4, 64, 17, 0.25)
        self.assertAlmostEqual(r["a"], 0.4, delta=1e-3)
        self.assertAlmostEqual(r["hd3_dbc"], -70.0, delta=0.5)
        self.assertAlmostEqual(r["iso_db"], 60.0, delta=0.5)

    def test_factor_two_and_order(self):
        r = branch.measure(self.record(a=0.2), self.record(a=0.02), 4, 64, 17, 0.25)
        self.assertAlmostEqual(r["a"], 0.2, delta=1e-3)
        self.assertAlmostEqual(r["iso_db"], 20.0, delta=0.3)
        r = branch.measure(self.record(a=0.4), self.record(a=0.2), 4, 64, 17, 0.25)
        self.assertAlmostEqual(r["iso_db"], 6.02, delta=0.1)

    def test_dead_or_garbled_fails(self):
        with self.assertRaises(branch.MeasureError):
            branch.measure(self.record(a=0.001), self.record(a=0.0), 4, 64, 17, 0.25)
        with self.assertRaises(branch.MeasureError):
            branch.measure(self.record(n=30), self.record(n=30), 4, 64, 17, 0.25)
        self.assertEqual(branch.main([write(["time x1", "0 zz"]), write(["time x1", "0 0"])]), 1)
        self.assertEqual(branch.main(["/nonexistent/a.txt", "/nonexistent/b.txt"]), 1)


import mode_change  # noqa: E402


class TestModeChange(unittest.TestCase):
    VDD = 1.2

    def record(self, first=37, drop=62, rise=65, n_clk=100, x1amp=0.3, x2amp=0.2, toggle=True):
        t = np.arange(0, n_clk * 25e-9, 0.5e-9)
        k = np.floor((t - mode_change.PHI1) / 25e-9)
        done = ((k >= first) & ((k < drop) | (k >= rise))) * self.VDD
        bs = ((k % 3 == 0) if toggle else (k > -10)) * self.VDD
        x1 = x1amp * np.sin(2 * np.pi * 9.9e6 * t)
        x2 = x2amp * np.cos(2 * np.pi * 9.9e6 * t)
        return {"time": t, "bs": bs.astype(float), "cal_done": done, "x1": x1, "x2": x2}

    def test_known_answer(self):
        change = mode_change.PHI1 + 60 * 25e-9 + 5e-9
        r = mode_change.measure(self.record(), self.VDD, change)
        self.assertEqual((r["first_rise"], r["change"], r["drop"], r["rise"]), (37, 61, 62, 65))
        self.assertAlmostEqual(r["peak"], 0.3, delta=3e-3)
        r = mode_change.measure(self.record(x1amp=0.2, x2amp=0.35), self.VDD, change)
        self.assertAlmostEqual(r["peak"], 0.35, delta=3e-3)
        self.assertAlmostEqual(r["peak_x1"], 0.2, delta=3e-3)

    def test_no_drop_or_no_rise_fails(self):
        change = mode_change.PHI1 + 60 * 25e-9 + 5e-9
        for rec in (self.record(drop=200), self.record(rise=200), self.record(first=70),
                    self.record(toggle=False), self.record(x1amp=0.05), self.record(x2amp=0.05)):
            with self.assertRaises(mode_change.MeasureError):
                mode_change.measure(rec, self.VDD, change)

    def test_garbled_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(mode_change.main([write(["time bs cal_done x1", "0 0 0 0"]), "--vdd", "1.2",
                                               "--change", "1e-6"]), 1)
            self.assertEqual(mode_change.main(["/nonexistent/m.txt", "--vdd", "1.2", "--change", "1e-6"]), 1)
