"""Resistor heads of the drawn layouts carry their contacts.

signoff's DRC and LVS both passed a first cut of fm_bias whose res_high_po heads had no licon at all, so
this check stands in until they see it (signoff/pending, tool_resistor_contacts).
"""

import sys
import unittest

import klayout.db as db

from helpers import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import devices  # noqa: E402
import fm_top  # noqa: E402


def uncontacted_heads(layout, cell):
    """Centres (um) of the resistor heads under cell that no licon touches."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*devices.LAYERS[name]))).merged()

    poly, body, licon = region("poly"), region("polyres"), region("licon")
    if body.is_empty():
        raise AssertionError(f"{cell.name} has no resistor body")
    heads = (poly.interacting(body) - body).merged()
    return [(piece.bbox().center().x / 1000, piece.bbox().center().y / 1000)
            for piece in heads.each() if db.Region(piece).interacting(licon).is_empty()]


class ResistorContactTest(unittest.TestCase):
    def test_macro(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = fm_top.draw(layout)
        self.assertEqual(uncontacted_heads(layout, top.cell), [])

    def test_narrow_strip_contacted(self):
        layout = db.Layout()
        layout.dbu = 0.001
        for width in (0.35, 0.69, 2.85):
            sheet = devices.res_high_po(layout, f"r{width}", width, 10.0)
            self.assertEqual(uncontacted_heads(layout, sheet.cell), [], f"w {width}")

    def test_missing_contact_is_seen(self):
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = devices.res_high_po(layout, "r", 0.35, 10.0, count=2, dummies=True)
        # one head's cuts taken away
        licon = layout.layer(*devices.LAYERS["licon"])
        shapes = sorted(sheet.cell.shapes(licon).each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
        sheet.cell.shapes(licon).erase(shapes[0])
        self.assertEqual(len(uncontacted_heads(layout, sheet.cell)), 1)

    def test_no_resistor_fails(self):
        layout = db.Layout()
        layout.dbu = 0.001
        with self.assertRaises(AssertionError):
            uncontacted_heads(layout, layout.create_cell("empty"))


if __name__ == "__main__":
    unittest.main()
