import contextlib
import io
import math
import pathlib
import tempfile
import unittest

import numpy as np

from helpers import CASES
from tools import figures
from tools.waveform import WaveformError


def write_wrdata(path, time, vectors):
    names = ["time"] + list(vectors)
    columns = [time] + [vectors[name] for name in vectors]
    with open(path, "w", encoding="ascii") as stream:
        stream.write(" ".join(f"{name:<20}" for name in names) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value: .12e}" for value in row) + "\n")


def run_bench(bench, folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        figures.BENCHES[bench](folder)
    values = {}
    for line in output.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return values


class DriftTest(unittest.TestCase):
    def test_ramp(self):
        time = np.linspace(500e-9, 700e-9, 4001)
        common = 1.3 + 2e4 * time
        drift = figures.cm_drift(time, common, 690e-9)
        self.assertAlmostEqual(drift, 2e4 * 100e-9, delta=1e-6)

    def test_settled(self):
        time = np.linspace(500e-9, 700e-9, 4001)
        self.assertAlmostEqual(figures.cm_drift(time, np.full_like(time, 1.3), 690e-9), 0.0, delta=1e-12)

    def test_sign(self):
        time = np.linspace(500e-9, 700e-9, 4001)
        self.assertLess(figures.cm_drift(time, 1.3 - 2e4 * time, 690e-9), 0)


class ReadFiguresTest(unittest.TestCase):
    NAMES = ["s_out_balanced", "s_in_cs"]

    def test_good(self):
        found = figures.read_figures(CASES / "run_log_good.log", self.NAMES)
        self.assertEqual(found, {"s_out_balanced": 9.067e-16, "s_in_cs": 1.2359e-17})

    def test_refusals(self):
        for case in ("run_log_missing.log", "run_log_garbled.log", "run_log_negative.log", "no_such_log.log"):
            with self.subTest(case=case), self.assertRaises(WaveformError):
                figures.read_figures(CASES / case, self.NAMES)


class ConvTest(unittest.TestCase):
    def test_known_gain(self):
        time = np.arange(600e-9, 750e-9, 2e-12)
        rf = 4e-3 * np.sin(2 * math.pi * figures.F_RF * time)
        lo = 0.15 * np.sin(2 * math.pi * figures.F_LO * time)
        intermediate = 20e-3 * np.cos(2 * math.pi * figures.F_IF * time + 0.3)
        vectors = {
            "v(ifp)": 0.5 + intermediate, "v(ifn)": 0.5 - intermediate,
            "v(rfp)": rf, "v(rfn)": -rf,
            "v(xdut.ifp_i)": np.full_like(time, 1.3), "v(xdut.ifn_i)": np.full_like(time, 1.3),
            "v(xdut.xcore.qap)": 1.0 + lo, "v(xdut.xcore.qan)": 1.0 - lo,
            "v(xdut.xcore.qbp)": 1.0 + 1.1 * lo, "v(xdut.xcore.qbn)": 1.0 - 1.1 * lo,
        }
        # -30 dBm, compressed
        strong = dict(vectors)
        strong["v(rfp)"], strong["v(rfn)"] = 3.15 * rf, -3.15 * rf
        strong["v(ifp)"], strong["v(ifn)"] = 0.5 + 2.5 * intermediate, 0.5 - 2.5 * intermediate
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(pathlib.Path(folder) / "conv.txt", time, vectors)
            write_wrdata(pathlib.Path(folder) / "conv30.txt", time, strong)
            values = run_bench("conv", folder)
        self.assertAlmostEqual(values["cg_db"][0], 20 * math.log10(40e-3 / 8e-3), delta=0.01)
        self.assertAlmostEqual(values["cg_30dbm_db"][0], 20 * math.log10(100e-3 / 25.2e-3), delta=0.01)
        self.assertAlmostEqual(values["lo_quad_mv"][0], 300.0, delta=1.0)
        self.assertAlmostEqual(values["if_cm_drift_mv"][0], 0.0, delta=1e-6)

    def test_missing_waveform(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(WaveformError):
            run_bench("conv", folder)


class LoOnlyTest(unittest.TestCase):
    def vectors(self, time, swap=False):
        lo = np.sin(2 * math.pi * figures.F_LO * time)
        vectors = {
            "v(ifp)": 0.55 + 6e-3 + 1e-3 * lo, "v(ifn)": np.full_like(time, 0.55),
            # 0.1 mV peak across 100 ohm differential is -73.0 dBm
            "v(rfp)": 0.05e-3 * lo, "v(rfn)": -0.05e-3 * lo,
            "idd": np.full_like(time, 3.2e-3),
            "v(xdut.ifp_i)": np.full_like(time, 1.35), "v(xdut.ifn_i)": np.full_like(time, 1.33),
            "v(xdut.xcore.csp)": np.full_like(time, 0.42), "v(xdut.xcore.csn)": np.full_like(time, 0.40),
            "tail_vsd_a": 0.40 + 0.05 * lo, "tail_vsd_b": 0.41 + 0.05 * lo,
            "v(xdut.xcore.xloa.vbl)": np.full_like(time, 0.85), "v(xdut.xcore.xlob.vbl)": np.full_like(time, 0.87),
            "cm_error": np.full_like(time, -3e-3),
            "v(xdut.xcore.qap)": 1.05 + 0.17 * lo, "v(xdut.xcore.qan)": 1.05 - 0.17 * lo,
            "v(xdut.xcore.qbp)": 1.05 + 0.18 * lo, "v(xdut.xcore.qbn)": 1.05 - 0.18 * lo,
            "v(xdut.xcmfb.ctrl)": np.full_like(time, 1.0),
        }
        if swap:
            for a, b in (("tail_vsd_a", "tail_vsd_b"), ("v(xdut.xcore.csp)", "v(xdut.xcore.csn)"),
                         ("v(xdut.xcore.xloa.vbl)", "v(xdut.xcore.xlob.vbl)")):
                vectors[a], vectors[b] = vectors[b], vectors[a]
        return vectors

    def test_known_figures_in_both_orders(self):
        time = np.arange(500e-9, 640.1e-9, 5e-12)
        for swap in (False, True):
            with self.subTest(swap=swap), tempfile.TemporaryDirectory() as folder:
                write_wrdata(pathlib.Path(folder) / "lo_only.txt", time, self.vectors(time, swap))
                values = run_bench("lo_only", folder)
                self.assertAlmostEqual(values["if_offset_mv"][0], 6.0, delta=0.01)
                self.assertAlmostEqual(values["lo_leak_dbm"][0], 10 * math.log10(1e-4**2 / 200 / 1e-3), delta=0.01)
                self.assertAlmostEqual(values["idd_ma"][0], 3.2, delta=1e-4)
                self.assertAlmostEqual(values["cm_error_mv"][0], -3.0, delta=1e-4)
                self.assertAlmostEqual(values["if_out_dc_v"][0], 0.55, delta=1e-4)
                self.assertAlmostEqual(values["tail_vsd_min_v"][0], 0.35, delta=1e-3)
                self.assertAlmostEqual(values["cs_on_v"][0], 0.40, delta=1e-4)
                self.assertAlmostEqual(values["vbl_v"][0], 0.87, delta=1e-4)
                self.assertAlmostEqual(values["quad_gate_top_v"][0], 1.23, delta=1e-3)
                self.assertAlmostEqual(values["if_cm_v"][0], 1.34, delta=1e-4)

    def test_missing_column(self):
        time = np.arange(500e-9, 640.1e-9, 5e-12)
        vectors = self.vectors(time)
        del vectors["cm_error"]
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(WaveformError):
            write_wrdata(pathlib.Path(folder) / "lo_only.txt", time, vectors)
            run_bench("lo_only", folder)


class WakeTest(unittest.TestCase):
    def trace_set(self, slow):
        time = np.concatenate((np.linspace(0, 1e-6, 101), np.linspace(1e-6, 8e-6, 70001)[1:]))
        vectors = {name: np.full_like(time, 0.7) for name in figures.WAKE_TRACES}
        after = np.clip(time - 1e-6, 0, None)
        vectors[slow] = 0.7 - 0.5 * np.exp(-after / 100e-9) * (time >= 1e-6)
        return time, vectors

    def test_settling_time(self):
        # 0.5 V decaying with 100 ns enters the 10 mV band after 100 ns ln(50)
        expected = 100e-9 * math.log(50) * 1e6
        for slow in (figures.WAKE_TRACES[1], figures.WAKE_TRACES[-1]):
            time, vectors = self.trace_set(slow)
            with self.subTest(slow=slow), tempfile.TemporaryDirectory() as folder:
                write_wrdata(pathlib.Path(folder) / "wake.txt", time, vectors)
                values = run_bench("wake", folder)
                self.assertAlmostEqual(values["wake_us"][0], expected, delta=0.002)

    def test_output_common_mode(self):
        # the IF pins' common mode is traced apart from the inner IF nodes
        expected = 100e-9 * math.log(50) * 1e6
        time, vectors = self.trace_set("if_out_cm")
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(pathlib.Path(folder) / "wake.txt", time, vectors)
            values = run_bench("wake", folder)
        self.assertAlmostEqual(values["wake_if_out_cm_us"][0], expected, delta=0.002)
        self.assertLess(values["wake_if_cm_us"][0], values["wake_if_out_cm_us"][0] - 0.3)

    def test_short_run(self):
        time, vectors = self.trace_set(figures.WAKE_TRACES[0])
        keep = time <= 6e-6
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(WaveformError):
            write_wrdata(pathlib.Path(folder) / "wake.txt", time[keep],
                         {name: values[keep] for name, values in vectors.items()})
            run_bench("wake", folder)


if __name__ == "__main__":
    unittest.main()
