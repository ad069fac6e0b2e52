"""Draws build/gds/CELL.gds into doc/CELL_layout.png in the kit's layer colours, each block framed."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 1800

# the blocks framed in each drawing, and how two instances of one block are told apart
BLOCKS = {
    "fm_core": {"fm_lo_amp": ("A", "B"), "fm_gm": None, "fm_quad": None, "fm_ifload": None},
    "fm_top": {"fm_core": None, "fm_acin": ("RF", "LO"), "fm_ifbuf": None, "fm_bias": None, "fm_cmfb": None},
}


def main(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", "4")
    index = view.load_layout(os.path.join(ROOT, "build", "gds", cell + ".gds"), True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    top = view.cellview(index).layout().top_cell()
    middle = top.dbbox().center()

    # A is the left or lower instance of a pair, RF the lower
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in BLOCKS[cell]:
            continue
        frame = instance.dbbox()
        pair = BLOCKS[cell][name]
        if pair:
            first = frame.center().x < middle.x if pair == ("A", "B") else frame.center().y < middle.y
            name += " " + pair[0 if first else 1]
        note = lay.Annotation()
        note.p1, note.p2 = frame.p1, frame.p2
        note.outline = lay.Annotation.OutlineBox
        note.style = lay.Annotation.StyleLine
        note.fmt, note.fmt_x, note.fmt_y = name, "", ""
        view.insert_annotation(note)

    # room above the frame for the names along the upper edge
    frame = top.dbbox()
    area = type(frame)(frame.left - 2, frame.bottom - 2, frame.right + 2, frame.top + 6)
    view.zoom_box(area)
    image = os.path.join(ROOT, "doc", cell + "_layout.png")
    view.save_image(image, WIDTH, round(WIDTH * area.height() / area.width()))


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
        sys.exit(f"usage: plot.py {'|'.join(BLOCKS)}")
    main(sys.argv[1])
