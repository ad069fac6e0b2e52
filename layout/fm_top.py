"""Draws the fallow-mixer macro into build/gds/fm_top.gds: the core with its leaves, pins and straps."""

import os

import klayout.db as db

import fm_acin
import fm_cmfb
import fm_core
import fm_ifbuf
from devices import Sheet, box, stack, um

# macro outline and the core's place (its own origin), um
WIDTH, HEIGHT = 200.0, 162.0
CORE_X, CORE_Y = 30.0, 48.8
AXIS = CORE_X + fm_core.CORE_W / 2

# leaves: the RF input on the south edge and the LO input on the north edge, both on the axis
ACIN_X = AXIS - fm_acin.WIDTH / 2
IFBUF_Y = 122.0
CMFB_Y = 118.0

# supply straps on metal 4, over the bands of the core that hold no metal 4 (core y 32.6 to 36.6 and
# 53.6 to 57.6)
VSS_STRAP = (CORE_Y + 32.6, CORE_Y + 36.6)
VDD_STRAP = (CORE_Y + 53.6, CORE_Y + 57.6)

# the core's vss: the sides of the LO stages' substrate rings that cross the vss strap (core x)
CORE_VSS_SIDES = (0.12, 48.81, 112.89, 161.59)
RING_SIDE = 0.29

# channel above the core: IF lines on metal 2
IFP_TRACK = (CORE_Y + 64.81, CORE_Y + 65.21)
IFN_TRACK = (CORE_Y + 65.61, CORE_Y + 66.01)

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "fm_top.gds")


def longest(placed, net, layer):
    """The widest shape of a placed sheet's net on a layer."""
    shapes = [shape.transformed(placed.trans) for shape_layer, shape in placed.sheet.pins[net] if shape_layer == layer]
    if not shapes:
        raise KeyError(f"{placed.sheet.cell.name} has no {layer} shape on {net}")
    return max(shapes, key=lambda shape: shape.width())


def draw(layout):
    top = Sheet(layout, "fm_top")
    xcore = top.place(fm_core.draw(layout), CORE_X, CORE_Y)
    acin = fm_acin.draw(layout)
    xrf = top.place(acin, ACIN_X, 0)
    xlo = top.place(acin, ACIN_X, HEIGHT, mirror=True)
    buffer = fm_ifbuf.draw(layout)
    xbuf = top.place(buffer, WIDTH - um(buffer.cell.bbox().width()), IFBUF_Y)
    xcmfb = top.place(fm_cmfb.draw(layout), 0, CMFB_Y)

    # supply straps across the macro
    for net, (low, high) in (("vss", VSS_STRAP), ("vdd", VDD_STRAP)):
        top.rect("m4", 0, low, WIDTH, high)
        top.label(net, "m4", box(0, low, 2.0, high))
        top.label(net, "m4", box(WIDTH - 2.0, low, WIDTH, high))

    # core onto the straps: its LO stages' vdd columns and the sides of their substrate rings
    for x in (11.91, 149.09):
        stack(top, CORE_X + x, VDD_STRAP[0], CORE_X + x + 1.0, VDD_STRAP[1], "m3", "m4")
    for x in CORE_VSS_SIDES:
        stack(top, CORE_X + x, VSS_STRAP[0] + 0.5, CORE_X + x + RING_SIDE, VSS_STRAP[1] - 0.5, "m1", "m4", pad=0.1)

    # RF: each coupling output rises on metal 3, crosses the core's lower buses on metal 4 and drops onto
    # its gate track
    for output, gate in (("outp", "gp"), ("outn", "gn")):
        pin = xrf.terminal(output)
        rail = longest(xcore, gate, "m2")
        x1, x2 = um(pin.left), um(pin.right)
        top.rect("m3", x1, um(pin.top), x2, CORE_Y - 3.6)
        stack(top, x1, CORE_Y - 4.4, x2, CORE_Y - 3.6, "m3", "m4")
        top.rect("m4", x1, CORE_Y - 4.4, x2, um(rail.top))
        stack(top, x1, um(rail.bottom), x2, um(rail.top), "m2", "m4")

    # LO: each coupling output drops on metal 3 onto its line at the core's top edge
    for output, line in (("outp", "lgp"), ("outn", "lgn")):
        pin = xlo.terminal(output)
        rail = longest(xcore, line, "m2")
        x1, x2 = um(pin.left), um(pin.right)
        top.rect("m3", x1, um(rail.bottom), x2, um(pin.bottom))
        stack(top, x1, um(rail.bottom), x2, um(rail.top), "m2", "m3")

    # IF: from the load's heads up through the core's top lines on metal 3, then along the channel on
    # metal 2, east up into the followers and west up into the common-mode sense
    for net, track, inner in (("ifp", IFP_TRACK, "inp"), ("ifn", IFN_TRACK, "inn")):
        head = xcore.terminal(net, "m3")
        x1, x2 = um(head.left), um(head.right)
        top.rect("m3", x1, um(head.top), x2, track[1])
        stack(top, x1, track[0], x2, track[1], "m2", "m3")
        ends = [xbuf.terminal(inner), xcmfb.terminal(net)]
        top.rect("m2", um(ends[1].left), track[0], um(ends[0].right), track[1])
        for pin in ends:
            stack(top, um(pin.left), track[0], um(pin.right), track[1], "m2", "m3")
            top.rect("m3", um(pin.left), track[0], um(pin.right), um(pin.bottom))

    # loop output down onto the core's vbp_tail line, which starts east of the pin
    pin, line = xcmfb.terminal("vbp_tail"), longest(xcore, "vbp_tail", "m2")
    top.rect("m3", um(pin.left), um(line.bottom), um(pin.right), um(pin.bottom))
    stack(top, um(pin.left), um(line.bottom), um(pin.right), um(line.top), "m2", "m3")
    top.rect("m2", um(pin.left), um(line.bottom), um(line.left) + 1.0, um(line.top))

    # pins of the macro
    for net, inner in (("rfp", "inp"), ("rfn", "inn")):
        top.label(net, "m3", xrf.terminal(inner))
    for net, inner in (("lop", "inp"), ("lon", "inn")):
        top.label(net, "m3", xlo.terminal(inner))
    for net, inner in (("ifp", "outp"), ("ifn", "outn")):
        top.label(net, "m3", xbuf.terminal(inner))
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


if __name__ == "__main__":
    main()
