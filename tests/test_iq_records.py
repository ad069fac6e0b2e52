import pathlib
import tempfile
import unittest

import helpers  # noqa: F401  (puts the project on the path)
from tools import iq_records
from tools.waveform import WaveformError


def write_sense_run(folder, corner, frequency, watts, divides, figures=None):
    run = folder / f"{corner}_flo2_{frequency}_plo2_{watts}"
    run.mkdir()
    (run / "run.sp").write_text(f"* run at {corner}\n.param vdd=1.8\n.param flo2={frequency}\n"
                                f".param plo2={watts}\n", encoding="ascii")
    text = figures if figures is not None else f"f_out_ghz = 2.39\ndivides = {int(divides)}\n"
    (run / "post.log").write_text(text, encoding="ascii")


def write_conv_run(folder, corner, sample, **figures):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir()
    (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()),
                                  encoding="ascii")


GOOD = {"cg_min_db": 14.0, "gain_imbalance_db": 0.05, "phase_error_deg": 0.4, "image_rejection_db": 40.0,
        "if_offset_mv": -3.0, "lo_leak_worst_dbm": -90.0}


class LowestDividingTest(unittest.TestCase):
    def test_threshold(self):
        points = [(-20.0, False), (-15.0, True), (-10.0, True), (-5.0, True)]
        self.assertEqual(iq_records.lowest_dividing(points), (-15.0, []))
        self.assertEqual(iq_records.lowest_dividing(list(reversed(points))), (-15.0, []))

    def test_stray_point_below(self):
        points = [(-20.0, True), (-15.0, False), (-10.0, True), (-5.0, True)]
        self.assertEqual(iq_records.lowest_dividing(points), (-10.0, [-20.0]))

    def test_fails_at_the_top(self):
        self.assertEqual(iq_records.lowest_dividing([(-20.0, True), (-5.0, False)]), (None, [-20.0]))

    def test_empty(self):
        with self.assertRaises(WaveformError):
            iq_records.lowest_dividing([])


class FolderTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        (self.folder / "sense").mkdir()
        (self.folder / "conv").mkdir()

    def test_sections(self):
        # 1e-5 W is -20 dBm and 1e-4 W is -10 dBm
        write_sense_run(self.folder / "sense", "tt", 4.78e9, 1e-5, False)
        write_sense_run(self.folder / "sense", "tt", 4.78e9, 1e-4, True)
        write_sense_run(self.folder / "sense", "ss", 4.78e9, 1e-5, True)
        write_sense_run(self.folder / "sense", "ss", 4.78e9, 1e-4, True)
        write_conv_run(self.folder / "conv", "tt", 1, **GOOD)
        write_conv_run(self.folder / "conv", "tt", 2, **dict(GOOD, phase_error_deg=-2.5))
        write_conv_run(self.folder / "conv", "tt", 3, **dict(GOOD, phase_error_deg=1.0))
        lines, tables, failures = iq_records.sections(self.folder / "sense", self.folder / "conv", "make records")
        sense, conv = tables
        self.assertEqual(sense[1][0], ("LO2 (GHz)", "tt", "ss"))
        # ss divides at the bottom of its sweep, so its threshold may lie lower
        self.assertEqual(sense[1][1], ("4.78", "-10.0", "-20.0 or lower"))
        self.assertEqual(conv[1][1][:2], ("tt", "3"))
        # the worst phase error by magnitude is sample 2's, whichever sample comes first
        self.assertIn("-2.5 (#2)", conv[1][1])
        self.assertEqual(conv[1][1][-1], "1")
        self.assertEqual(failures, ["iq_conv at tt, sample 2: phase_error_deg = -2.5"])

    def test_least_picked_in_both_orders(self):
        write_sense_run(self.folder / "sense", "tt", 4.78e9, 1e-4, True)
        write_conv_run(self.folder / "conv", "tt", 1, **dict(GOOD, cg_min_db=12.0))
        write_conv_run(self.folder / "conv", "tt", 2, **dict(GOOD, cg_min_db=7.5))
        write_conv_run(self.folder / "conv", "tt", 3, **dict(GOOD, cg_min_db=13.0))
        _, tables, failures = iq_records.sections(self.folder / "sense", self.folder / "conv", "make records")
        self.assertIn("7.5 (#2)", tables[1][1][1])
        self.assertEqual(failures, ["iq_conv at tt, sample 2: cg_min_db = 7.5"])

    def test_missing_figure_is_a_failure(self):
        write_sense_run(self.folder / "sense", "tt", 4.78e9, 1e-4, True)
        write_conv_run(self.folder / "conv", "tt", 1, **GOOD)
        figures = dict(GOOD)
        del figures["if_offset_mv"]
        write_conv_run(self.folder / "conv", "tt", 2, **figures)
        _, _, failures = iq_records.sections(self.folder / "sense", self.folder / "conv", "make records")
        self.assertEqual(failures, ["iq_conv at tt, sample 2: no if_offset_mv"])

    def test_no_division_is_a_failure(self):
        write_sense_run(self.folder / "sense", "tt", 5.6e9, 1e-4, False)
        write_conv_run(self.folder / "conv", "tt", 1, **GOOD)
        _, tables, failures = iq_records.sections(self.folder / "sense", self.folder / "conv", "make records")
        self.assertEqual(tables[0][1][1], ("5.60", "does not divide"))
        self.assertEqual(len(failures), 1)

    def test_refusals(self):
        with self.assertRaisesRegex(WaveformError, r"no lodiv_sense runs"):
            iq_records.sensitivity(self.folder / "sense")
        with self.assertRaisesRegex(WaveformError, r"no iq_conv samples"):
            iq_records.mismatch(self.folder / "conv")
        write_sense_run(self.folder / "sense", "tt", 4.78e9, 1e-4, True, figures="divides = one\n")
        with self.assertRaisesRegex(WaveformError, r"cannot read"):
            iq_records.sensitivity(self.folder / "sense")

    def test_sense_run_without_figure(self):
        write_sense_run(self.folder / "sense", "tt", 4.78e9, 1e-4, True, figures="f_out_ghz = 2.39\n")
        with self.assertRaisesRegex(WaveformError, r"no figure divides"):
            iq_records.sensitivity(self.folder / "sense")


if __name__ == "__main__":
    unittest.main()
