import math
import os
import tempfile
import unittest

import numpy as np

import helpers  # noqa: F401  (puts the project on the path)
from tools import model_bench as bench
from tools import model_fit as fit
from tools.waveform import WaveformError

# known answers near the tt figures
GM, G2, G3 = 12e-3, 0.05, -0.25
QUAD_K, QUAD_V0, QUAD_VK = 6.5e-3, 0.75, 0.038
G_O, C_CS = 0.36e-3, 0.19e-12
LO_GAIN, LO_LIMIT = 1.9, 0.5
VSW = 0.16
SHARE = 0.55


class FundamentalTest(unittest.TestCase):
    def test_line(self):
        self.assertAlmostEqual(fit.fundamental(lambda x: 3 * x, 0.2), 0.6, places=12)

    def test_hard_switch(self):
        self.assertAlmostEqual(fit.fundamental(lambda x: fit.tanh_switch(x, 1e-6), 0.3), 4 / math.pi,
                               places=4)

    def test_quad_admittance(self):
        # the derivative of the quad's current against its source, taken numerically
        source = 0.55
        step = 1e-6
        slope = (fit.quad_current(source - step, QUAD_K, QUAD_V0, QUAD_VK)
                 - fit.quad_current(source + step, QUAD_K, QUAD_V0, QUAD_VK)) / (2 * step)
        current = fit.quad_current(source, QUAD_K, QUAD_V0, QUAD_VK)
        self.assertAlmostEqual(float(fit.quad_admittance(current, QUAD_K, QUAD_VK)) / slope, 1, places=6)


class TransconductorTest(unittest.TestCase):
    def test_known_coefficients(self):
        gate = np.arange(-0.012, 0.0401, 0.002)
        drain = 1e-3 + GM * gate + G2 * gate ** 2 + G3 * gate ** 3
        gm, g2, g3 = fit.transconductor(gate, drain)
        self.assertAlmostEqual(gm / GM, 1, places=6)
        self.assertAlmostEqual(g2 / G2, 1, places=4)
        self.assertAlmostEqual(g3 / G3, 1, places=3)

    def test_refusals(self):
        with self.assertRaises(fit.FitError):
            fit.transconductor(np.arange(0.0, 0.01, 0.001), np.zeros(10))
        with self.assertRaises(fit.FitError):
            fit.transconductor([0.0, 0.1], [1.0])
        with self.assertRaises(fit.FitError):
            fit.transconductor(np.linspace(-0.01, 0.01, 9), [float("nan")] * 9)


class QuadTest(unittest.TestCase):
    def test_known_curve(self):
        source = np.linspace(0.3, 1.0, 120)
        current = fit.quad_current(source, QUAD_K, QUAD_V0, QUAD_VK)
        k, v0, vk = fit.quad_iv(source, current)
        self.assertAlmostEqual(k / QUAD_K, 1, places=3)
        self.assertAlmostEqual(v0 / QUAD_V0, 1, places=3)
        self.assertAlmostEqual(vk / QUAD_VK, 1, places=3)

    def test_columns_swapped(self):
        source = np.linspace(0.3, 1.0, 120)
        with self.assertRaises(fit.FitError):
            fit.quad_iv(source, fit.quad_current(source[::-1], QUAD_K, QUAD_V0, QUAD_VK))

    def test_drain_node(self):
        current = np.linspace(10e-6, 700e-6, 30)
        admittance = fit.quad_admittance(current, QUAD_K, QUAD_VK)
        omega = 2 * math.pi * 2.4e9
        share = admittance / np.abs(admittance + G_O + 1j * omega * C_CS)
        conductance, capacitance = fit.drain_node(current, share, QUAD_K, QUAD_VK, 2.4e9)
        self.assertAlmostEqual(conductance / G_O, 1, places=2)
        self.assertAlmostEqual(capacitance / C_CS, 1, places=2)
        with self.assertRaises(fit.FitError):
            fit.drain_node(current, share[::-1], QUAD_K, QUAD_VK, 2.4e9)

    def test_capacitance_for_share(self):
        admittance = 1.8e-3
        omega = 2 * math.pi * 2.4e9
        share = admittance / abs(admittance + G_O + 1j * omega * C_CS)
        self.assertAlmostEqual(fit.capacitance_for(share, admittance, G_O, 2.4e9) / C_CS, 1, places=9)
        with self.assertRaises(fit.FitError):
            fit.capacitance_for(0.95, admittance, G_O, 2.4e9)


class LimiterTest(unittest.TestCase):
    def test_known_stage(self):
        step = np.linspace(-0.4, 0.4, 201)
        gain, limit = fit.limiter(step, LO_LIMIT * np.tanh(LO_GAIN * step / LO_LIMIT))
        self.assertAlmostEqual(limit / LO_LIMIT, 1, places=3)
        self.assertAlmostEqual(gain / LO_GAIN, 1, places=3)

    def test_swapped_inputs(self):
        step = np.linspace(-0.4, 0.4, 201)
        with self.assertRaises(fit.FitError):
            fit.limiter(step, -LO_LIMIT * np.tanh(LO_GAIN * step / LO_LIMIT))


class SwitchingTest(unittest.TestCase):
    def test_known_voltage(self):
        vq = np.linspace(-0.45, 0.45, 101)
        difference = 2e-6 - 120e-6 * np.tanh(vq / VSW)
        fraction = fit.switched_fraction(vq, difference)
        self.assertAlmostEqual(float(fraction[-1]), 1, places=12)
        self.assertAlmostEqual(fit.switching_voltage(vq, fit.tanh_switch(vq, VSW)) / VSW, 1, places=4)

    def test_swapped_sign(self):
        vq = np.linspace(-0.45, 0.45, 101)
        with self.assertRaises(fit.FitError):
            fit.switching_voltage(vq, -fit.tanh_switch(vq, VSW))

    def test_no_steering(self):
        with self.assertRaises(fit.FitError):
            fit.switched_fraction(np.linspace(-0.1, 0.1, 5), np.ones(5))


class ShareTest(unittest.TestCase):
    def test_known_share(self):
        vq = np.linspace(-0.4, 0.4, 41)
        transfer = GM * SHARE * np.tanh(vq / VSW) * np.exp(-0.9j)
        self.assertAlmostEqual(fit.share(vq, transfer, 0.33, GM, VSW) / SHARE, 1, places=3)

    def test_half_the_current(self):
        vq = np.linspace(-0.4, 0.4, 41)
        transfer = 0.5 * GM * SHARE * np.tanh(vq / VSW)
        self.assertAlmostEqual(fit.share(vq, transfer, 0.33, GM, VSW) / SHARE, 0.5, places=3)

    def test_steps_short_of_the_lo(self):
        vq = np.linspace(-0.2, 0.2, 21)
        with self.assertRaises(fit.FitError):
            fit.share(vq, np.tanh(vq / VSW), 0.33, GM, VSW)


class PoleTest(unittest.TestCase):
    def test_known_pole(self):
        pole, frequency, amplitude = 3.5e9, 2.39e9, 0.25
        limited = fit.fundamental(lambda x: LO_LIMIT * np.tanh(LO_GAIN * x / LO_LIMIT), amplitude)
        quad = limited / math.sqrt(1 + (frequency / pole) ** 2)
        found = fit.lo_pole(amplitude, quad, LO_GAIN, LO_LIMIT, frequency)
        self.assertAlmostEqual(found / pole, 1, places=6)

    def test_no_roll_off(self):
        with self.assertRaises(fit.FitError):
            fit.lo_pole(0.25, 0.6, LO_GAIN, LO_LIMIT, 2.39e9)


class InterceptTest(unittest.TestCase):
    def test_known_intercept(self):
        # products 40 dB under the tones at -40 dBm a tone put the intercept at -20 dBm
        self.assertAlmostEqual(fit.intercept(-40, 1.0, 0.01), -20, places=9)
        with self.assertRaises(fit.FitError):
            fit.intercept(-40, 0.01, 1.0)


class BenchInputTest(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_sweep(self):
        rows = "".join(f" {0.1 * step:.3f} {-1e-3 * step:.6e}\n" for step in range(1, 21))
        columns = bench.sweep(self.write(" v-sweep i(vdd)\n" + rows), ["i(vdd)"])
        self.assertAlmostEqual(columns["i(vdd)"][2], -3e-3)
        self.assertAlmostEqual(columns["v-sweep"][2], 0.3)

    def test_garbled_sweep(self):
        rows = "".join(f" {0.1 * step:.3f} {-1e-3 * step:.6e}\n" for step in range(1, 21))
        for text in (" v-sweep i(vdd)\n" + rows.replace("-3.000000e-03", "x"),
                     " v-sweep i(vdd)\n" + rows.replace(" -3.000000e-03", ""),
                     " v-sweep i(vdd)\n" + rows.replace("-3.000000e-03", "nan"),
                     " time i(vdd)\n" + rows,
                     " v-sweep\n" + rows,
                     ""):
            with self.assertRaises(WaveformError):
                bench.sweep(self.write(text), ["i(vdd)"])
        with self.assertRaises(WaveformError):
            bench.sweep("no/such/file.txt", ["i(vdd)"])

    def test_printed_lines(self):
        log = "steer_dc -0.4\nsteer_ac 1e-3 -2e-3\nsteer_dc 0.4\nsteer_ac 1e-3 2e-3\n"
        self.assertEqual(bench.printed(log, "steer_ac", 2), [[1e-3, -2e-3], [1e-3, 2e-3]])
        with self.assertRaises(bench.BenchError):
            bench.printed(log, "steer_dc", 41)
        with self.assertRaises(bench.BenchError):
            bench.printed("steer_dc 0.1 volts\n", "steer_dc")

    def test_value(self):
        self.assertEqual(bench.value("k_rf = 9.0e-01\nk_rf = 9.1e-01\n", "k_rf"), 0.91)
        for log in ("", "k_rf = \n", "k_rf = nan\n"):
            with self.assertRaises(bench.BenchError):
                bench.value(log, "k_rf")

    def test_unfilled_deck(self):
        with self.assertRaises(bench.BenchError):
            bench.deck("fit_top.sp", {}, [])
        text = bench.deck("fit_top.sp", {"PLO": 1e-4}, ["header.spice"])
        self.assertIn(".param plo=0.0001", text)
        self.assertTrue(text.splitlines()[1].startswith(".include header.spice"))


if __name__ == "__main__":
    unittest.main()
