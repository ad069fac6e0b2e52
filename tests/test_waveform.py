import math
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from helpers import CASES, ROOT, make_cases
from tools import waveform
from tools.waveform import WaveformError


class LoadTest(unittest.TestCase):
    def test_time_and_values(self):
        case = make_cases.RF
        time, vectors = waveform.load(CASES / case["file"], [case["name"]])

        step = 1 / case["freq"] / case["samples_per_period"]
        np.testing.assert_array_equal(time, make_cases.ngspice_grid(case["stop"], step, case["seed"]))
        expected = case["offset"] + case["amplitude"] * np.cos(2 * math.pi * case["freq"] * time + case["phase"])
        np.testing.assert_allclose(vectors[case["name"]], expected, rtol=1e-12, atol=0)

    def test_names_ignore_case(self):
        time, vectors = waveform.load(CASES / "settle.txt", ["V(XDUT.VCM)", "v(xdut.vbn)"])
        self.assertEqual(sorted(vectors), ["V(XDUT.VCM)", "v(xdut.vbn)"])
        self.assertAlmostEqual(vectors["V(XDUT.VCM)"][0], 1.2, places=12)
        self.assertAlmostEqual(vectors["v(xdut.vbn)"][0], 0.3, places=12)
        self.assertEqual(time[0], 0.0)
        self.assertEqual(time[-1], 8e-6)

    def test_single_name(self):
        _, vectors = waveform.load(CASES / "if_tones.txt", "v(xdut.ifp)")
        self.assertEqual(list(vectors), ["v(xdut.ifp)"])

    def test_exception_is_value_error(self):
        self.assertTrue(issubclass(WaveformError, ValueError))


class BrokenFileTest(unittest.TestCase):
    CASES_AND_MESSAGES = [
        ("absent.txt", r"no such file"),
        ("empty.txt", r"file is empty"),
        ("header_only.txt", r"header only, no data"),
        ("short.txt", r"only 5 points, at least 16 needed"),
        ("no_header.txt", r"line 1 is data, expected a header"),
        ("text_in_number.txt", r"line 18, column v\(a\): '5\.l6\d+e-01' is not a number"),
        ("missing_column.txt", r"line 21 has 2 columns, header has 3"),
        ("extra_column.txt", r"line 9 has 4 columns, header has 3"),
        ("not_finite.txt", r"line 13, column v\(a\): 'nan' is not finite"),
        ("time_backwards.txt", r"line 26: time 2\.1\d*e-09 does not increase on 2\.3\d*e-09"),
        ("time_repeated.txt", r"line 26: time 2\.3\d*e-09 does not increase on 2\.3\d*e-09"),
    ]

    def test_absent_is_really_absent(self):
        self.assertFalse((CASES / "absent.txt").exists())

    def test_broken_files(self):
        for name, message in self.CASES_AND_MESSAGES:
            with self.subTest(name=name):
                path = CASES / name
                result = None
                with self.assertRaisesRegex(WaveformError, re.escape(str(path)) + ": " + message):
                    result = waveform.load(path, ["v(a)"])
                self.assertIsNone(result)

    def test_missing_vector(self):
        path = CASES / "rf_tone.txt"
        with self.assertRaisesRegex(WaveformError, r"rf_tone\.txt: no vector 'v\(xdut\.rfn\)' in header "
                                                   r"\(time v\(xdut\.rfp\)\)"):
            waveform.load(path, ["v(xdut.rfp)", "v(xdut.rfn)"])


class WrittenFileTest(unittest.TestCase):
    """Faults that are easier to write on the spot than to keep as case files."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.rows = make_cases.ramp(30)

    def write(self, lines, encoding="ascii"):
        path = pathlib.Path(self.folder.name) / "wave.txt"
        path.write_bytes(("\n".join(lines) + "\n").encode(encoding))
        return path

    def test_extracted_spelling(self):
        header = " time v(xdut.xcore_xloa_vbl) v(xdut.ifp_i)"
        rows = [header] + [f" {index}e-9 {index}.5 {index}.25" for index in range(20)]
        path = self.write(rows)
        _, vectors = waveform.load(path, ["v(xdut.xcore.xloa.vbl)", "v(xdut.ifp_i)"])
        self.assertEqual(vectors["v(xdut.xcore.xloa.vbl)"][3], 3.5)
        self.assertEqual(vectors["v(xdut.ifp_i)"][3], 3.25)
        # a net of the top level with an underscore is not taken for an inner one
        with self.assertRaises(WaveformError):
            waveform.load(path, ["v(xdut.ifp.i)"])

    def test_both_spellings_are_a_duplicate(self):
        rows = [" time v(xdut.xcore.qap) v(xdut.xcore_qap)"] + [f" {index}e-9 1 2" for index in range(20)]
        path = self.write(rows)
        with self.assertRaisesRegex(WaveformError, r"appears 2 times"):
            waveform.load(path, ["v(xdut.xcore.qap)"])

    def test_flat_names(self):
        self.assertEqual(waveform.flat_names("v(xdut.xcore.xloa.vbl) v(xdut.ifp_i) v(xcore.csp)"),
                         "v(xdut.xcore_xloa_vbl) v(xdut.ifp_i) v(xcore.csp)")

    def test_duplicate_vector(self):
        path = self.write([" time v(a) V(A)"] + self.rows[1:])
        with self.assertRaisesRegex(WaveformError, r"wave\.txt: vector 'v\(a\)' appears 2 times in header"):
            waveform.load(path, ["v(a)"])

    def test_first_column_not_time(self):
        path = self.write([self.rows[0].replace("time", "frequency")] + self.rows[1:])
        with self.assertRaisesRegex(WaveformError, r"first column is 'frequency', expected 'time'"):
            waveform.load(path, ["v(a)"])

    def test_infinity(self):
        rows = list(self.rows)
        rows[7] = rows[7][:make_cases.WIDTH] + " inf " + rows[7][2 * make_cases.WIDTH:]
        with self.assertRaisesRegex(WaveformError, r"line 8, column v\(a\): 'inf' is not finite"):
            waveform.load(self.write(rows), ["v(a)"])

    def test_overflow(self):
        rows = list(self.rows)
        rows[4] = rows[4][:make_cases.WIDTH] + " 1e999 " + rows[4][2 * make_cases.WIDTH:]
        with self.assertRaisesRegex(WaveformError, r"line 5, column v\(a\): '1e999' overflows"):
            waveform.load(self.write(rows), ["v(a)"])

    def test_underscore_number(self):
        rows = list(self.rows)
        rows[4] = rows[4][:make_cases.WIDTH] + " 1_0 " + rows[4][2 * make_cases.WIDTH:]
        with self.assertRaisesRegex(WaveformError, r"line 5, column v\(a\): '1_0' is not a plain number"):
            waveform.load(self.write(rows), ["v(a)"])

    def test_not_text(self):
        rows = list(self.rows)
        rows[3] = rows[3] + " \u00b5"
        with self.assertRaisesRegex(WaveformError, r"wave\.txt: not a text file"):
            waveform.load(self.write(rows, encoding="utf-8"), ["v(a)"])

    def test_folder(self):
        with self.assertRaisesRegex(WaveformError, r"cannot be read"):
            waveform.load(self.folder.name, ["v(a)"])

    def test_blank_lines_are_skipped(self):
        rows = self.rows[:10] + ["", "   "] + self.rows[10:] + [""]
        time, vectors = waveform.load(self.write(rows), ["v(b)"])
        self.assertEqual(len(time), 30)
        self.assertAlmostEqual(vectors["v(b)"][-1], 0.5 + 29 * 2e-3, places=12)


class ImportTest(unittest.TestCase):
    def test_import_from_tools_folder(self):
        # scripts may put tools/ itself on the path rather than the repository root
        command = ("import sys; sys.path.insert(0, sys.argv[1]); import tones, waveform; "
                   "assert tones.WaveformError is waveform.WaveformError")
        done = subprocess.run([sys.executable, "-c", command, str(ROOT / "tools")],
                              capture_output=True, text=True, cwd=ROOT / "tests")
        self.assertEqual(done.returncode, 0, done.stderr)


if __name__ == "__main__":
    unittest.main()
