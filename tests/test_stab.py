import unittest

import helpers  # noqa: F401
from tools.stab_bench import BreakError, break_loop

FLAT = """* extracted
.subckt other a b
Xf0 a vbp_tail b b sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=1 as=1 pd=1 ps=1
.ends other
.subckt fm_top ifp ifn vdd vss
Xf1 tail_a vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 w=59.64 l=0.5 nf=28 ad=1 as=1 pd=1 ps=1
Xf2 tail_b vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 w=59.64 l=0.5 nf=28
+ ad=1 as=1 pd=1 ps=1
Xf3 vbp_tail vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 w=2.13 l=0.5 nf=1 ad=1 as=1 pd=1 ps=1
Xf4 vbp_tail ctrl trs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=1 as=1 pd=1 ps=1
C0 vbp_tail vss 3e-15
.ends fm_top
"""

SCHEMATIC = """.subckt fm_core ifp ifn vbp_tail vdd vss
xtt tail vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 w=59.64 l=0.5
.ends fm_core
.subckt fm_top ifp ifn vdd vss
xcore ifp ifn vbp_tail vdd vss fm_core
xcmfb vbp_tail ifp ifn vdd vss fm_cmfb
.ends fm_top
"""


def lines_of(text):
    return [line.split() for line in text.splitlines()]


class BreakLoopTest(unittest.TestCase):
    def test_flat_gates_move(self):
        text, moved = break_loop(FLAT)
        self.assertEqual(moved, 2)
        lines = lines_of(text)
        self.assertEqual(lines[0], [".subckt", "fm_top_broken", "ifp", "ifn", "vdd", "vss", "vbp_tail",
                                    "vbp_tail_core"])
        self.assertEqual(lines[1][:3], ["Xf1", "tail_a", "vbp_tail_core"])
        self.assertEqual(lines[2][:3], ["Xf2", "tail_b", "vbp_tail_core"])
        # the diode that sets the line, the sink and the wiring stay on the driver's side
        self.assertEqual(lines[3][:3], ["Xf3", "vbp_tail", "vbp_tail"])
        self.assertEqual(lines[4][:2], ["Xf4", "vbp_tail"])
        self.assertEqual(lines[5], ["C0", "vbp_tail", "vss", "3e-15"])
        self.assertEqual(lines[-1], [".ends", "fm_top_broken"])
        # only fm_top is copied, and the other subcircuit is left alone
        self.assertNotIn("other", text)

    def test_schematic_core_instance_moves(self):
        text, moved = break_loop(SCHEMATIC)
        self.assertEqual(moved, 1)
        lines = lines_of(text)
        self.assertEqual(lines[1], ["xcore", "ifp", "ifn", "vbp_tail_core", "vdd", "vss", "fm_core"])
        self.assertEqual(lines[2], ["xcmfb", "vbp_tail", "ifp", "ifn", "vdd", "vss", "fm_cmfb"])

    def test_refusals(self):
        cases = {
            "no cell": FLAT.replace("fm_top", "fm_bottom"),
            "net is a port": FLAT.replace(".subckt fm_top ifp", ".subckt fm_top vbp_tail ifp"),
            "no gate to move": FLAT.replace("tail_a vbp_tail", "tail_a other").replace("tail_b vbp_tail", "tail_b other"),
            "no driver left": SCHEMATIC.replace("xcmfb vbp_tail", "xcmfb other"),
            "no end": FLAT.replace(".ends fm_top\n", ""),
        }
        for name, text in cases.items():
            with self.subTest(case=name), self.assertRaises(BreakError):
                break_loop(text)


if __name__ == "__main__":
    unittest.main()
