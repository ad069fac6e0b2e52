import math
import os
import tempfile
import unittest

import helpers  # noqa: F401
from tools.datasheet import TableError, ports_table

FIGURES = {"z_rf": (95.0, -432.0), "z_lo": (31.0, -483.0), "z_if": (375.0, 3.5)}


def write_logs(folder, corners, figures=FIGURES, garble=None):
    for corner in corners:
        os.makedirs(os.path.join(folder, corner))
        with open(os.path.join(folder, corner, "run.log"), "w", encoding="ascii") as stream:
            stream.write("Circuit: * ports\n")
            for key, (real, imaginary) in figures.items():
                stream.write(f"{key}_re_ohm = {real:e}\n{key}_im_ohm = {imaginary:e}\n")
            if garble:
                stream.write(garble)


class PortsTableTest(unittest.TestCase):
    def test_series_and_parallel_forms(self):
        with tempfile.TemporaryDirectory() as folder:
            write_logs(folder, ["tt", "ss"])
            lines = ports_table(folder, ["tt", "ss"])
        text = "\n".join(lines)
        self.assertIn("95.0 - j432.0", text)
        self.assertIn("375.0 + j3.5", text)
        # 95 - j432 ohm is 2059 ohm in parallel with 0.147 pF at 2.4 GHz
        y = 1 / complex(95.0, -432.0)
        self.assertIn(f"{1 / y.real:.4g} ohm with {y.imag / (2 * math.pi * 2.4e9) * 1e15:.1f} fF", text)
        self.assertEqual(text.count("     - tt"), 3)
        self.assertEqual(text.count("     - ss"), 3)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_logs(folder, ["tt"])
            with self.assertRaises(OSError):
                ports_table(folder, ["tt", "ss"])

    def test_missing_or_garbled_figure_fails(self):
        partial = {key: value for key, value in FIGURES.items() if key != "z_lo"}
        for name, kwargs in (("missing", {"figures": partial}), ("garbled", {"garble": "z_if_re_ohm = nan\n"})):
            with self.subTest(case=name), tempfile.TemporaryDirectory() as folder:
                write_logs(folder, ["tt"], **kwargs)
                with self.assertRaises(TableError):
                    ports_table(folder, ["tt"])


if __name__ == "__main__":
    unittest.main()
