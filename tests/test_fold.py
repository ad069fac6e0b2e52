import tempfile
import unittest

from helpers import CASES
from tools.fold import FoldError, fold, hierarchical_names, instances


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("Xf"):
            parameters = dict(token.split("=") for token in tokens[6:])
            found[(tokens[2], tokens[5])] = (tokens[1], tokens[3], tokens[4],
                                             {key: float(value) for key, value in parameters.items()})
    return found


class FoldTest(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "fold_fingers.spice").read_text(encoding="ascii")
        self.folded, self.counts = fold(self.text)
        self.devices = devices(self.folded)

    def test_counts(self):
        self.assertEqual(self.counts, (6, 3))

    def test_pair_takes_majority_orientation(self):
        drain, source, body, p = self.devices[("in", "sky130_fd_pr__pfet_01v8")]
        self.assertEqual((drain, source, body), ("out", "tail", "tail"))
        self.assertEqual((p["w"], p["l"], p["nf"]), (30, 0.15, 3))
        # the first finger was written the other way round, so its as belongs to out
        self.assertAlmostEqual(p["ad"], 2.9 + 1.45 + 1.45)
        self.assertAlmostEqual(p["as"], 1.45 + 1.45 + 1.45)
        self.assertAlmostEqual(p["pd"], 20.58 + 10.29 + 10.29)
        self.assertAlmostEqual(p["ps"], 10.29 * 3)

    def test_tie_in_either_order(self):
        # one finger each way: the first one's drain decides, and the areas follow it
        drain, source, _, p = self.devices[("bias", "sky130_fd_pr__nfet_01v8")]
        self.assertEqual((drain, source), ("cs", "vss"))
        self.assertAlmostEqual(p["ad"], 0.696 * 2)
        self.assertAlmostEqual(p["as"], 0.348 * 2)
        swapped = self.text.replace("X3 cs bias vss vss", "X3 vss bias cs vss").replace(
            "X4 vss bias cs vss", "X4 cs bias vss vss")
        drain, source, _, p = devices(fold(swapped)[0])[("bias", "sky130_fd_pr__nfet_01v8")]
        self.assertEqual((drain, source), ("vss", "cs"))
        self.assertAlmostEqual(p["ad"], 0.696 * 2)
        self.assertAlmostEqual(p["as"], 0.348 * 2)

    def test_other_lines_kept(self):
        for line in ("X5 out tail vss sky130_fd_pr__res_high_po_2p85 l=4", "Cw0 cs vss 1.5e-15",
                     "Cw1 out tail 2.2e-15", ".subckt cell out in tail cs bias vdd vss", ".ends cell"):
            self.assertIn(line, self.folded.splitlines())

    def test_dummy_stays_its_own_device(self):
        drain, source, body, p = self.devices[("vss", "sky130_fd_pr__nfet_01v8")]
        self.assertEqual((drain, source, body, p["nf"]), ("vss", "vss", "vss", 1))

    def test_refusals(self):
        cases = {
            "no transistor": "* nothing\nC1 a b 1f\n",
            "missing ad": "X0 a g b b sky130_fd_pr__nfet_01v8 pd=1 as=1 ps=1 w=1 l=0.15\n",
            "text in number": "X0 a g b b sky130_fd_pr__nfet_01v8 ad=1x pd=1 as=1 ps=1 w=1 l=0.15\n",
            "bare token": "X0 a g b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 junk\n",
            "already folded": "X0 a g b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15 nf=2\n",
            "lone continuation": "+ w=1\n",
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(case=name), self.assertRaises(FoldError):
                fold(text)


class HierarchyTest(unittest.TestCase):
    SCHEMATIC = (".subckt top a b vss\n"
                 "xstage a mid vss stage\n"
                 "* xcomment is no instance\n"
                 "xout mid\n+ b vss stage\n"
                 "r1 a b 1k\n"
                 ".ends top\n"
                 ".subckt other a\nxelse a leaf\n.ends other\n")

    def test_instances_of_the_named_cell_only(self):
        self.assertEqual(instances(self.SCHEMATIC, "top"), ["xstage", "xout"])
        self.assertEqual(instances(self.SCHEMATIC, "other"), ["xelse"])

    def test_no_instance_is_refused(self):
        with self.assertRaises(FoldError):
            instances(self.SCHEMATIC, "missing")

    def test_inner_nets_renamed(self):
        text = ("* xstage_tail in a comment stays\n"
                ".subckt top a b vss\n"
                "Xf0 xstage_tail a xout_vbl vss sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2\n"
                "C0 xstage_tail vss 1e-15\n"
                "C1 xstagetail xother_n 1e-15\n"
                ".ends top\n")
        lines = hierarchical_names(text, ["xstage", "xout"]).splitlines()
        self.assertEqual(lines[0], "* xstage_tail in a comment stays")
        self.assertEqual(lines[2], "Xf0 xstage.tail a xout.vbl vss sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2")
        self.assertEqual(lines[3], "C0 xstage.tail vss 1e-15")
        # no instance prefix, or a prefix without the separator, is left alone
        self.assertEqual(lines[4], "C1 xstagetail xother_n 1e-15")


if __name__ == "__main__":
    unittest.main()
