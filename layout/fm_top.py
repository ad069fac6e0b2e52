"""Draws the fallow-mixer macro into build/gds/fm_top.gds: the core with its leaves, pins and straps."""

import fm_acin
import fm_bias
import fm_cmfb
import fm_core
import fm_ifbuf
from devices import Sheet, box, stack, um, write_gds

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

# the core's vss: the outer sides of the LO stages' substrate rings, where they cross the vss strap (core x);
# the inner sides are crossed there by the LO outputs on metal 2
CORE_VSS_SIDES = (0.12, 161.59)
RING_SIDE = 0.29

# channel above the core: IF lines on metal 2
IFP_TRACK = (CORE_Y + 64.81, CORE_Y + 65.21)
IFN_TRACK = (CORE_Y + 65.61, CORE_Y + 66.01)

# West column between fm_bias and fm_cmfb: one metal 3 track a net (left edge x, width), reached on
# metal 2 jogs just above fm_bias and just below fm_cmfb
WEST_TRACKS = {"vss": (16.0, 1.0), "vdd": (18.0, 1.0), "vbn_cm": (20.0, 0.4), "pd_b": (21.2, 0.4),
               "pd": (22.4, 0.4), "vcm_lo": (23.6, 0.4), "vbp_tail0": (24.8, 0.4)}
LOW_JOGS = 44.6
HIGH_JOGS = 112.6
JOG, JOG_PITCH = 0.4, 0.8
VCM_LO_JOG = 117.0

# lines from fm_bias's east group to the core's lower buses and on east to the followers
CASC_JOG = CORE_Y - 2.4
VBN_BUF_JOG = CORE_Y - 3.8
EAST_TRACKS = {"vbn_buf": (192.4, 0.4), "vdd": (193.6, 1.0)}
BUFFER_JOGS = {"vdd": 119.6, "vbn_buf": 121.0}

# vss of the couplings: metal 1 down or up to the LO stage A's substrate ring (x, core y of the ring side)
ACIN_VSS_X = 72.0
RING_BOTTOM, RING_TOP = -0.29, 49.99


def longest(placed, net, layer):
    """The widest shape of a placed sheet's net on a layer."""
    shapes = [shape.transformed(placed.trans) for shape_layer, shape in placed.sheet.pins[net] if shape_layer == layer]
    if not shapes:
        raise KeyError(f"{placed.sheet.cell.name} has no {layer} shape on {net}")
    return max(shapes, key=lambda shape: shape.width())


def column(top, pin, y):
    """Metal 3 from a pin's lower or upper end to y, as wide as the pin."""
    low, high = sorted((y, um(pin.top) if y > um(pin.top) else um(pin.bottom)))
    return top.rect("m3", um(pin.left), low, um(pin.right), high)


def jog(top, spans, y, height=JOG):
    """Metal 2 at y between metal 3 columns (x1, x2), with vias onto each."""
    left, right = min(span[0] for span in spans), max(span[1] for span in spans)
    top.rect("m2", left, y, right, y + height)
    for x1, x2 in spans:
        stack(top, x1, y, x2, y + height, "m2", "m3")


def span(shape):
    return um(shape.left), um(shape.right)


def draw(layout):
    top = Sheet(layout, "fm_top")
    xcore = top.place(fm_core.draw(layout), CORE_X, CORE_Y)
    acin = fm_acin.draw(layout)
    xrf = top.place(acin, ACIN_X, 0)
    xlo = top.place(acin, ACIN_X, HEIGHT, mirror=True)
    buffer = fm_ifbuf.draw(layout)
    xbuf = top.place(buffer, WIDTH - um(buffer.cell.bbox().width()), IFBUF_Y)
    xcmfb = top.place(fm_cmfb.draw(layout), 0, CMFB_Y)
    xbias = top.place(fm_bias.draw(layout), 0, 0)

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

    # West column: each net rises from fm_bias, jogs onto its track, and jogs again below fm_cmfb
    bias_pins = {net: [shape for shape in xbias.terminals(net) if shape.top == xbias.bbox().top]
                 for net in WEST_TRACKS}
    for rank, (net, (x, width)) in enumerate(WEST_TRACKS.items()):
        track = (x, x + width)
        low = LOW_JOGS + rank * JOG_PITCH
        start = min(bias_pins[net], key=lambda shape: shape.left)
        column(top, start, low + JOG)
        jog(top, [span(start), track], low)
        if net in ("vbp_tail0", "vcm_lo"):
            continue
        high = HIGH_JOGS + rank * JOG_PITCH
        top.rect("m3", x, low, x + width, high + JOG)
        end = xcmfb.terminal(net)
        jog(top, [track, span(end)], high)
        column(top, end, high)

    # supply tracks onto the straps
    for net, strap in (("vss", VSS_STRAP), ("vdd", VDD_STRAP)):
        x, width = WEST_TRACKS[net]
        stack(top, x, strap[0] + 0.5, x + width, strap[1] - 0.5, "m3", "m4")

    # vbp_tail0 onto the core's line at its west end
    x, width = WEST_TRACKS["vbp_tail0"]
    line = longest(xcore, "vbp_tail0", "m2")
    top.rect("m3", x, LOW_JOGS, x + width, um(line.top))
    stack(top, x, um(line.bottom), x + width, um(line.top), "m2", "m3")
    top.rect("m2", x, um(line.bottom), um(line.left) + 1.0, um(line.top))

    # vcm_lo up the column, east below fm_cmfb and up to the LO coupling's bias pin
    x, width = WEST_TRACKS["vcm_lo"]
    pin = xlo.terminal("vbias")
    top.rect("m3", x, LOW_JOGS, x + width, VCM_LO_JOG + JOG)
    turn = (um(xcmfb.bbox().right) + 1.2, um(xcmfb.bbox().right) + 1.6)
    jog(top, [(x, x + width), turn], VCM_LO_JOG)
    top.rect("m3", turn[0], VCM_LO_JOG, turn[1], um(pin.top))
    top.rect("m3", turn[0], um(pin.bottom), um(pin.right), um(pin.top))

    # fm_bias's east group: the cascode bias and pd onto the core's lower buses, vbn_buf east below the core
    pins = {net: max((shape for shape in xbias.terminals(net) if shape.top == xbias.bbox().top),
                     key=lambda shape: shape.left) for net in ("vbp_casc", "pd", "vbn_buf")}
    bus = longest(xcore, "vbp_casc", "m3")
    column(top, pins["vbp_casc"], CASC_JOG + JOG)
    jog(top, [span(pins["vbp_casc"]), (um(bus.left), um(bus.left) + 0.4)], CASC_JOG)
    bus = longest(xcore, "pd", "m3")
    column(top, pins["pd"], um(bus.top))
    top.rect("m3", um(pins["pd"].left), um(bus.bottom), um(bus.left) + 0.4, um(bus.top))
    x, width = EAST_TRACKS["vbn_buf"]
    column(top, pins["vbn_buf"], VBN_BUF_JOG + JOG)
    jog(top, [span(pins["vbn_buf"]), (x, x + width)], VBN_BUF_JOG)
    end = xbuf.terminal("vbn_buf")
    top.rect("m3", x, VBN_BUF_JOG, x + width, BUFFER_JOGS["vbn_buf"] + JOG)
    jog(top, [span(end), (x, x + width)], BUFFER_JOGS["vbn_buf"])
    column(top, end, BUFFER_JOGS["vbn_buf"])

    # followers' supplies: vdd east and down its track to the strap, vss straight down to its strap
    x, width = EAST_TRACKS["vdd"]
    end = xbuf.terminal("vdd")
    column(top, end, BUFFER_JOGS["vdd"])
    jog(top, [span(end), (x, x + width)], BUFFER_JOGS["vdd"])
    top.rect("m3", x, VDD_STRAP[0], x + width, BUFFER_JOGS["vdd"] + JOG)
    stack(top, x, VDD_STRAP[0] + 0.5, x + width, VDD_STRAP[1] - 0.5, "m3", "m4")
    end = xbuf.terminal("vss")
    column(top, end, VSS_STRAP[0])
    stack(top, um(end.left), VSS_STRAP[0] + 0.5, um(end.right), VSS_STRAP[1] - 0.5, "m3", "m4")

    # RF gate bias from fm_bias's east pin across to the coupling's bias pin
    start, end = xbias.terminal("vbn_gm"), xrf.terminal("vbias")
    turn = um(start.right) + 0.6
    top.rect("m3", um(start.left), um(start.bottom), turn + 0.4, um(start.top))
    top.rect("m3", turn, um(start.bottom), turn + 0.4, um(end.top))
    top.rect("m3", turn, um(end.bottom), um(end.right), um(end.top))

    # both couplings' vss lines to LO stage A's substrate ring, below and above the core
    for placed, side in ((xrf, RING_BOTTOM), (xlo, RING_TOP)):
        line = placed.terminal("vss")
        ring_y = CORE_Y + side
        low, high = sorted((um(line.center().y), ring_y + (0.29 if side == RING_BOTTOM else 0)))
        top.rect("m1", um(line.left), um(line.bottom), ACIN_VSS_X + 1.0, um(line.top))
        top.rect("m1", ACIN_VSS_X, low, ACIN_VSS_X + 1.0, high)

    # pins of the macro
    for net, inner in (("rfp", "inp"), ("rfn", "inn")):
        top.label(net, "m3", xrf.terminal(inner))
    for net, inner in (("lop", "inp"), ("lon", "inn")):
        top.label(net, "m3", xlo.terminal(inner))
    for net, inner in (("ifp", "outp"), ("ifn", "outn")):
        top.label(net, "m3", xbuf.terminal(inner))
    for net in ("pd", "iref"):
        top.label(net, "m3", min(xbias.terminals(net), key=lambda shape: shape.left))
    return top


if __name__ == "__main__":
    write_gds(draw, "fm_top")
