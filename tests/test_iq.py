import contextlib
import io
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest
import unittest.mock

import numpy as np

from helpers import ROOT
from test_figures import write_wrdata
from tools import iq, tones
from tools.waveform import WaveformError

TWO_PI = 2 * math.pi

# phase of Q less that of I for a perfect pair, written out here rather than taken from the tool
Q_LEAD_AT_LO = 90.0
Q_LEAD_AT_IF = -90.0


def run_bench(bench, folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        iq.BENCHES[bench](folder)
    values = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def grid(start, stop, step):
    return start + step * np.arange(round((stop - start) / step))


def closed_form_irr_db(gain, error_deg):
    theta = math.radians(error_deg)
    return 10 * math.log10((1 + 2 * gain * math.cos(theta) + gain**2) / (1 - 2 * gain * math.cos(theta) + gain**2))


def lodiv_vectors(time, amplitudes=(0.2, 0.1), lead=Q_LEAD_AT_LO + 3.0):
    return {"lo_i": amplitudes[0] * np.cos(TWO_PI * iq.F_LO * time + 0.5),
            "lo_q": amplitudes[1] * np.cos(TWO_PI * iq.F_LO * time + 0.5 + math.radians(lead))}


class TemporaryFolderTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def write(self, name, time, vectors):
        write_wrdata(self.folder / name, time, vectors)


class AngleAndRatioTest(unittest.TestCase):
    def test_wrap(self):
        for angle, expected in ((0.0, 0.0), (180.0, -180.0), (-180.0, -180.0), (190.0, -170.0),
                                (-190.0, 170.0), (360.0, 0.0), (452.0, 92.0)):
            with self.subTest(angle=angle):
                self.assertAlmostEqual(iq.wrap_degrees(angle), expected, delta=1e-12)

    def test_factor_of_two(self):
        self.assertAlmostEqual(iq.level_db(2.0, 1.0), 6.0206, delta=1e-4)
        self.assertAlmostEqual(iq.level_db(1.0, 2.0), -6.0206, delta=1e-4)

    def test_no_level(self):
        for pair in ((0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)):
            with self.subTest(pair=pair), self.assertRaisesRegex(WaveformError, r"no ratio in dB"):
                iq.level_db(*pair)


class ImageRejectionTest(unittest.TestCase):
    def test_phase_error_alone(self):
        found = iq.image_rejection_db(1.0, 2.0)
        self.assertAlmostEqual(found, closed_form_irr_db(1.0, 2.0), delta=1e-9)
        self.assertAlmostEqual(found, 35.2, delta=0.05)

    def test_gain_error_alone(self):
        gain = 10 ** (0.3 / 20)
        for ratio in (gain, 1 / gain):
            with self.subTest(ratio=ratio):
                found = iq.image_rejection_db(ratio, 0.0)
                self.assertAlmostEqual(found, closed_form_irr_db(ratio, 0.0), delta=1e-9)
                self.assertAlmostEqual(found, 35.2, delta=0.1)

    def test_both_errors(self):
        for error in (2.0, -2.0):
            with self.subTest(error=error):
                found = iq.image_rejection_db(10 ** (-0.3 / 20), error)
                self.assertAlmostEqual(found, closed_form_irr_db(10 ** (-0.3 / 20), error), delta=1e-9)

    def test_reversed_pair_is_negative(self):
        # a swap or a sign flip leaves a phase error near 180 degrees
        nominal = iq.image_rejection_db(0.97, 2.0)
        self.assertAlmostEqual(iq.image_rejection_db(0.97, -178.0), -nominal, delta=1e-9)
        self.assertAlmostEqual(iq.image_rejection_db(1 / 0.97, 178.0), -nominal, delta=1e-9)

    def test_exact_pair_is_capped(self):
        self.assertEqual(iq.image_rejection_db(1.0, 0.0), iq.IRR_CAP_DB)
        self.assertEqual(iq.image_rejection_db(1.0, -180.0), -iq.IRR_CAP_DB)
        self.assertGreater(iq.image_rejection_db(1.0, 1e-6), 100.0)

    def test_refusals(self):
        for gain, error in ((0.0, 1.0), (-1.0, 1.0), (1.0, math.nan), (math.inf, 1.0)):
            with self.subTest(gain=gain, error=error), self.assertRaises(WaveformError):
                iq.image_rejection_db(gain, error)


class TonePairTest(unittest.TestCase):
    def test_known_errors(self):
        time = grid(600e-9, 800e-9, 20e-12)
        for imbalance, error in ((0.3, 2.0), (-0.3, -2.0), (0.0, 0.0)):
            with self.subTest(imbalance=imbalance, error=error):
                in_phase = 40e-3 * np.cos(TWO_PI * iq.F_IF * time + 0.3)
                lead = math.radians(Q_LEAD_AT_IF + error)
                quadrature = 40e-3 * 10 ** (imbalance / 20) * np.cos(TWO_PI * iq.F_IF * time + 0.3 + lead)
                amplitude_i, amplitude_q, found = iq.tone_pair(time, in_phase, quadrature, iq.F_IF,
                                                               iq.CONV_START, iq.CONV_STOP)
                self.assertAlmostEqual(iq.level_db(amplitude_q, amplitude_i), imbalance, delta=1e-3)
                self.assertAlmostEqual(iq.wrap_degrees(found - Q_LEAD_AT_IF), error, delta=0.01)


class IqConvTest(TemporaryFolderTest):
    RF_AMPLITUDE = 4e-3
    IF_AMPLITUDE = 40e-3
    PHASE_ERROR = 2.0
    IMBALANCE = 0.3

    def vectors(self, time, reverse=False, polarity=1):
        """Synthetic bench. reverse exchanges which of each pair is the worse, and polarity sets the
        sign of the offsets and drifts."""
        sign = -1 if reverse else 1
        rf_on = (time >= iq.RF_ON).astype(float)
        offsets = (polarity * 4e-3, polarity * -6e-3)[::sign]
        leaks = (0.1e-3, 0.3e-3)[::sign]
        slopes = (polarity * 1e4, polarity * -2e4)[::sign]
        amplitudes = (self.IF_AMPLITUDE, self.IF_AMPLITUDE * 10 ** (-self.IMBALANCE / 20))[::sign]

        rf = (self.RF_AMPLITUDE * rf_on * np.cos(TWO_PI * iq.F_RF * time + 0.4)
              + leaks[0] * np.cos(TWO_PI * iq.F_LO * time + 0.1) + leaks[1] * np.cos(TWO_PI * iq.F_LO2 * time + 0.7))
        lead = math.radians(Q_LEAD_AT_IF + self.PHASE_ERROR)
        if_i = offsets[0] + amplitudes[0] * rf_on * np.cos(TWO_PI * iq.F_IF * time + 0.3)
        if_q = offsets[1] + amplitudes[1] * rf_on * np.cos(TWO_PI * iq.F_IF * time + 0.3 + lead)
        feedthrough = 2e-3 * np.cos(TWO_PI * iq.F_LO * time)
        gate = 3e-3 * rf_on * np.cos(TWO_PI * iq.F_RF * time + 0.2)
        lo_lead = math.radians(Q_LEAD_AT_LO + 1.5)
        return {
            "v(ifip)": 0.9 + if_i / 2 + feedthrough, "v(ifin)": 0.9 - if_i / 2 - feedthrough,
            "v(ifqp)": 0.9 + if_q / 2 - feedthrough, "v(ifqn)": 0.9 - if_q / 2 + feedthrough,
            "v(rfp)": rf / 2, "v(rfn)": -rf / 2,
            "idd": 3.5e-3 + 0.2e-3 * np.cos(TWO_PI * iq.F_LO2 * time),
            "if_cm_i": 1.3 + slopes[0] * (time - 500e-9), "if_cm_q": 1.3 + slopes[1] * (time - 500e-9),
            "v(xdut.gp)": 0.6 + gate / 2, "v(xdut.gn)": 0.6 - gate / 2,
            "lo_i": 0.30 * np.cos(TWO_PI * iq.F_LO * time + 0.8),
            "lo_q": 0.28 * np.cos(TWO_PI * iq.F_LO * time + 0.8 + lo_lead),
        }

    @staticmethod
    def time():
        # dense only where tones are read
        return np.concatenate((grid(460e-9, 565e-9, 0.5e-9), grid(565e-9, 595e-9, 2e-12),
                               grid(595e-9, 645e-9, 0.5e-9), grid(645e-9, 755e-9, 4e-12)))

    def run_vectors(self, time, vectors):
        self.write("iq_conv.txt", time, vectors)
        return run_bench("iq_conv", self.folder)

    def test_known_figures_in_both_orders(self):
        time = self.time()
        for reverse, polarity in ((False, 1), (True, 1), (False, -1)):
            with self.subTest(reverse=reverse, polarity=polarity):
                values = self.run_vectors(time, self.vectors(time, reverse, polarity))
                sign = -1 if reverse else 1
                offsets = (polarity * 4.0, polarity * -6.0)[::sign]
                self.assertAlmostEqual(values["if_offset_i_mv"], offsets[0], delta=1e-3)
                self.assertAlmostEqual(values["if_offset_q_mv"], offsets[1], delta=1e-3)
                self.assertAlmostEqual(values["if_offset_mv"], polarity * -6.0, delta=1e-3)

                # 0.1 and 0.3 mV peak across 100 ohm
                leaks = (-73.01, -63.47)[::sign]
                self.assertAlmostEqual(values["lo_leak_dbm"], leaks[0], delta=0.01)
                self.assertAlmostEqual(values["lo2_leak_dbm"], leaks[1], delta=0.01)
                self.assertAlmostEqual(values["lo_leak_worst_dbm"], -63.47, delta=0.01)
                self.assertAlmostEqual(values["idd_ma"], 3.5, delta=1e-4)

                # the common-mode ramps move 1 and -2 mV in 100 ns
                drifts = (polarity * 1.0, polarity * -2.0)[::sign]
                self.assertAlmostEqual(values["if_cm_drift_i_mv"], drifts[0], delta=1e-4)
                self.assertAlmostEqual(values["if_cm_drift_q_mv"], drifts[1], delta=1e-4)
                self.assertAlmostEqual(values["if_cm_drift_mv"], polarity * -2.0, delta=1e-4)

                gains = (20.0, 20.0 - self.IMBALANCE)[::sign]
                self.assertAlmostEqual(values["cg_i_db"], gains[0], delta=0.01)
                self.assertAlmostEqual(values["cg_q_db"], gains[1], delta=0.01)
                self.assertAlmostEqual(values["cg_min_db"], 20.0 - self.IMBALANCE, delta=0.01)
                self.assertAlmostEqual(values["gain_imbalance_db"], -sign * self.IMBALANCE, delta=1e-3)
                self.assertAlmostEqual(values["phase_error_deg"], self.PHASE_ERROR, delta=0.01)
                expected = closed_form_irr_db(10 ** (-sign * self.IMBALANCE / 20), self.PHASE_ERROR)
                self.assertAlmostEqual(values["image_rejection_db"], expected, delta=0.01)

                self.assertAlmostEqual(values["rf_gate_mv"], 3.0, delta=0.01)
                self.assertAlmostEqual(values["rf_gate_ratio"], 0.75, delta=1e-4)
                self.assertAlmostEqual(values["lo_gate_i_mv"], 300.0, delta=0.2)
                self.assertAlmostEqual(values["lo_gate_q_mv"], 280.0, delta=0.2)
                self.assertAlmostEqual(values["lo_quadrature_deg"], 1.5, delta=0.01)

    def test_swapped_and_flipped_paths(self):
        time = self.time()
        nominal = closed_form_irr_db(10 ** (-self.IMBALANCE / 20), self.PHASE_ERROR)
        vectors = self.vectors(time)
        swapped = dict(vectors)
        swapped.update({"v(ifip)": vectors["v(ifqp)"], "v(ifin)": vectors["v(ifqn)"],
                        "v(ifqp)": vectors["v(ifip)"], "v(ifqn)": vectors["v(ifin)"]})
        flipped = dict(vectors)
        flipped.update({"v(ifqp)": vectors["v(ifqn)"], "v(ifqn)": vectors["v(ifqp)"]})
        for name, case in (("swapped", swapped), ("flipped", flipped)):
            with self.subTest(case=name):
                values = self.run_vectors(time, case)
                self.assertAlmostEqual(abs(values["phase_error_deg"]), 180.0 - self.PHASE_ERROR, delta=0.01)
                self.assertLess(values["image_rejection_db"], -30.0)
                self.assertAlmostEqual(values["image_rejection_db"], -nominal, delta=0.01)

    def test_ends_before_window(self):
        time = self.time()
        keep = time < 700e-9
        self.write("iq_conv.txt", time[keep], {name: trace[keep] for name, trace in self.vectors(time).items()})
        with self.assertRaisesRegex(WaveformError, r"lies outside the waveform"):
            run_bench("iq_conv", self.folder)


class LodivTest(TemporaryFolderTest):
    def test_known_figures_in_both_orders(self):
        time = grid(0.0, iq.LODIV_STOP + 5e-9, 2e-12)
        for amplitudes, imbalance in (((0.2, 0.1), -6.0206), ((0.1, 0.2), 6.0206)):
            with self.subTest(amplitudes=amplitudes):
                self.write("lodiv.txt", time, lodiv_vectors(time, amplitudes))
                values = run_bench("lodiv", self.folder)
                # 2 ps steps lose 0.03 % of a 2.39 GHz tone's amplitude
                self.assertAlmostEqual(values["lo_gate_i_mv"], amplitudes[0] * 1e3, delta=0.1)
                self.assertAlmostEqual(values["lo_gate_q_mv"], amplitudes[1] * 1e3, delta=0.1)
                self.assertAlmostEqual(values["lo_gate_min_mv"], 100.0, delta=0.1)
                self.assertAlmostEqual(values["lo_amp_imbalance_db"], imbalance, delta=1e-3)
                self.assertAlmostEqual(values["lo_quadrature_deg"], 3.0, delta=0.01)

    def test_q_lagging(self):
        time = grid(0.0, iq.LODIV_STOP + 5e-9, 2e-12)
        self.write("lodiv.txt", time, lodiv_vectors(time, lead=-Q_LEAD_AT_LO + 3.0))
        self.assertAlmostEqual(abs(run_bench("lodiv", self.folder)["lo_quadrature_deg"]), 177.0, delta=0.01)


class WakeTest(TemporaryFolderTest):
    FREE_RUNNING = 200e6
    STEP = 1 / FREE_RUNNING / 20
    JUMP = 0.5

    def time(self, stop=iq.END):
        return self.STEP * np.arange(round(stop / self.STEP) + 1)

    def vectors(self, time, constants):
        """Every trace with ripple at the free-running frequency and twice it, those named in
        constants settling exponentially from enable."""
        vectors = {"div_out": 0.3 * np.sin(TWO_PI * self.FREE_RUNNING * time + 0.4)}
        after = np.clip(time - iq.ENABLE, 0, None)
        for index, name in enumerate(iq.WAKE_TRACES):
            ripple = (30e-3 * np.sin(TWO_PI * self.FREE_RUNNING * time + 0.2 * index)
                      + 15e-3 * np.cos(2 * TWO_PI * self.FREE_RUNNING * time))
            level = 0.5 + 0.02 * index
            if name in constants:
                level = level - self.JUMP * np.exp(-after / constants[name])
            vectors[name] = level + ripple
        return vectors

    def expected_us(self, constant):
        # the running mean over two periods scales a decaying exponential by tau / W (exp(W / tau) - 1)
        span = 2 / self.FREE_RUNNING
        scale = constant / span * math.expm1(span / constant)
        return constant * math.log(self.JUMP * scale / iq.WAKE_BAND) * 1e6

    def run_constants(self, constants, time=None):
        time = self.time() if time is None else time
        self.write("iq_wake.txt", time, self.vectors(time, constants))
        return run_bench("iq_wake", self.folder)

    def test_ripple_needs_the_mean(self):
        time = self.time()
        trace = self.vectors(time, {})[iq.WAKE_TRACES[3]]
        with self.assertRaisesRegex(WaveformError, r"outside the band"):
            tones.settle_time(time, trace, tones.dc(time, trace, iq.END - iq.FINAL_SPAN, iq.END), iq.WAKE_BAND)

    def test_settling_in_both_orders(self):
        first, last = iq.WAKE_TRACES[0], iq.WAKE_TRACES[-1]
        for constants, slowest in (({first: 100e-9, last: 60e-9}, 0),
                                   ({first: 60e-9, last: 100e-9}, len(iq.WAKE_TRACES) - 1)):
            with self.subTest(slowest=slowest):
                values = self.run_constants(constants)
                self.assertAlmostEqual(values["free_running_ghz"], 0.2, delta=1e-4)
                self.assertAlmostEqual(values["wake_us"], self.expected_us(100e-9), delta=2e-4)
                self.assertEqual(values["wake_slowest"], slowest)

    def test_later_if_path_in_both_orders(self):
        for constants in ({"if_cm_i": 80e-9, "if_cm_q": 50e-9}, {"if_cm_i": 50e-9, "if_cm_q": 80e-9}):
            with self.subTest(constants=constants):
                values = self.run_constants(dict(constants, **{"v(xdut.vbn_div)": 120e-9}))
                self.assertAlmostEqual(values["wake_if_cm_us"], self.expected_us(80e-9), delta=2e-4)
                self.assertAlmostEqual(values["wake_us"], self.expected_us(120e-9), delta=2e-4)
                self.assertEqual(values["wake_slowest"], iq.WAKE_TRACES.index("v(xdut.vbn_div)"))

    def test_no_oscillation(self):
        time = self.time()
        vectors = self.vectors(time, {})
        stopped = {
            "held": np.full_like(time, 0.4),
            "noise": 1e-3 * np.random.default_rng(7).standard_normal(len(time)),
            "too slow": 0.3 * np.sin(TWO_PI * 20e6 * time),
        }
        for name, trace in stopped.items():
            with self.subTest(case=name):
                self.write("iq_wake.txt", time, dict(vectors, div_out=trace))
                with self.assertRaisesRegex(WaveformError, r"div_out rises through zero [0-9] times"):
                    run_bench("iq_wake", self.folder)

    def test_unsettled_trace(self):
        time = self.time()
        vectors = self.vectors(time, {})
        vectors["v(xdut.vcm_clk)"] = vectors["v(xdut.vcm_clk)"] + 0.1e6 * time
        self.write("iq_wake.txt", time, vectors)
        with self.assertRaisesRegex(WaveformError, r"v\(xdut\.vcm_clk\): .*outside the band"):
            run_bench("iq_wake", self.folder)

    def test_short_run(self):
        with self.assertRaisesRegex(WaveformError, r"ends at 2\.5\d*e-06 s, before 2\.7\d*e-06 s"):
            self.run_constants({}, self.time(2.5e-6))


class LodivSenseTest(TemporaryFolderTest):
    LO2 = 4.4e9

    def write_output(self, frequency, amplitude=0.3, stop=None):
        time = grid(0.0, (stop or iq.SENSE_STOP) + 2e-9, 5e-12)
        self.write("lodiv_sense.txt", time, {"div_out": amplitude * np.sin(TWO_PI * frequency * time)})

    def test_divides(self):
        self.write_output(self.LO2 / 2)
        values = {}
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            iq.lodiv_sense(self.folder, self.LO2)
        values = dict((name, float(value)) for name, value in
                      (line.split(" = ") for line in output.getvalue().splitlines()))
        self.assertEqual(values["divides"], 1)
        self.assertAlmostEqual(values["f_out_ghz"], 2.2, delta=1e-4)
        self.assertAlmostEqual(values["div_amp_mv"], 300.0, delta=0.5)

    def test_runs_off_frequency(self):
        # free-running 1 % away, and at the input frequency itself
        for frequency in (self.LO2 / 2 * 1.01, self.LO2 / 2 * 0.99, self.LO2):
            with self.subTest(frequency=frequency):
                self.write_output(frequency)
                output = io.StringIO()
                with contextlib.redirect_stdout(output):
                    iq.lodiv_sense(self.folder, self.LO2)
                self.assertIn("divides = 0", output.getvalue())

    def test_stopped(self):
        self.write_output(self.LO2 / 2, amplitude=1e-3)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            iq.lodiv_sense(self.folder, self.LO2)
        self.assertIn("divides = 0", output.getvalue())
        self.assertIn("f_out_ghz = 0.0000", output.getvalue())

    def test_refusals(self):
        self.write_output(self.LO2 / 2)
        environment = dict(os.environ)
        environment.pop("SIGNOFF_FLO2", None)
        with unittest.mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaisesRegex(WaveformError, r"SIGNOFF_FLO2 is not set"):
                iq.lodiv_sense(self.folder)
        with unittest.mock.patch.dict(os.environ, {"SIGNOFF_FLO2": "4.4 GHz"}):
            with self.assertRaisesRegex(WaveformError, r"is not a number"):
                iq.lodiv_sense(self.folder)
        with unittest.mock.patch.dict(os.environ, {"SIGNOFF_FLO2": "4.4e9"}):
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                iq.lodiv_sense(self.folder)
            self.assertIn("divides = 1", output.getvalue())
        self.write_output(self.LO2 / 2, stop=iq.SENSE_STOP - 10e-9)
        with self.assertRaisesRegex(WaveformError, r"before"):
            iq.lodiv_sense(self.folder, self.LO2)


class RefusalTest(TemporaryFolderTest):
    def test_missing_file(self):
        for bench in iq.BENCHES:
            with self.subTest(bench=bench), self.assertRaisesRegex(WaveformError, r"no such file"), \
                    unittest.mock.patch.dict(os.environ, {"SIGNOFF_FLO2": "4.78e9"}):
                run_bench(bench, self.folder)

    def test_missing_column(self):
        time = grid(0.0, iq.LODIV_STOP + 5e-9, 5e-12)
        self.write("lodiv.txt", time, {"lo_i": np.cos(TWO_PI * iq.F_LO * time)})
        with self.assertRaisesRegex(WaveformError, r"no vector 'lo_q'"):
            run_bench("lodiv", self.folder)

    def test_missing_wake_trace(self):
        time = grid(0.0, 2.7e-6 + 1e-9, 1e-9)
        vectors = {name: np.full_like(time, 0.5) for name in ["div_out"] + iq.WAKE_TRACES}
        del vectors["v(xdut.xcmfbq.ctrl)"]
        self.write("iq_wake.txt", time, vectors)
        with self.assertRaisesRegex(WaveformError, r"no vector 'v\(xdut\.xcmfbq\.ctrl\)'"):
            run_bench("iq_wake", self.folder)

    def test_garbled_number(self):
        time = grid(0.0, iq.LODIV_STOP + 5e-9, 5e-12)
        self.write("lodiv.txt", time, lodiv_vectors(time))
        path = self.folder / "lodiv.txt"
        lines = path.read_text(encoding="ascii").splitlines()
        tokens = lines[40].split()
        tokens[1] = tokens[1].replace("e", "l")
        lines[40] = " ".join(tokens)
        path.write_text("\n".join(lines) + "\n", encoding="ascii")
        with self.assertRaisesRegex(WaveformError, r"line 41, column lo_i: '[-\d.]+l[-+]\d+' is not a number"):
            run_bench("lodiv", self.folder)

    def test_ends_before_window(self):
        time = grid(0.0, iq.LODIV_STOP - 5e-9, 5e-12)
        self.write("lodiv.txt", time, lodiv_vectors(time))
        with self.assertRaisesRegex(WaveformError, r"lies outside the waveform"):
            run_bench("lodiv", self.folder)


class CommandLineTest(TemporaryFolderTest):
    def run_tool(self, *arguments, folder=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, str(ROOT / "tools" / "iq.py"), *arguments],
                              capture_output=True, text=True, cwd=ROOT, env=environment)

    def test_figures_from_run_folder(self):
        time = grid(0.0, iq.LODIV_STOP + 5e-9, 2e-12)
        self.write("lodiv.txt", time, lodiv_vectors(time))
        done = self.run_tool("lodiv", folder=self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        values = dict(line.split(" = ") for line in done.stdout.splitlines())
        self.assertEqual(len(values), 5)
        self.assertAlmostEqual(float(values["lo_quadrature_deg"]), 3.0, delta=0.01)
        self.assertAlmostEqual(float(values["lo_amp_imbalance_db"]), -6.0206, delta=1e-3)

    def test_failure_exits_non_zero(self):
        done = self.run_tool("iq_conv", "--folder", str(self.folder))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertRegex(done.stderr, r"iq: iq_conv: .*iq_conv\.txt: no such file")

    def test_no_folder(self):
        done = self.run_tool("lodiv")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no run folder", done.stderr)


if __name__ == "__main__":
    unittest.main()
