"""Draws fm_ifbuf, the IF output followers and their current sinks."""

import klayout.db as db

from devices import Sheet, box, mosfet, ring, stack, stretch, um, write_gds

# devices, um
FOLLOWER_L, FOLLOWER_W, FOLLOWER_NF = 0.5, 40.0, 4
SINK_L, SINK_W, SINK_NF = 0.5, 36.0, 4

# Every track is 1.5 um wide because vdd, vss and the outputs each carry 0.5 mA a side.
TRACK = 1.5

# The n side is drawn below the axis and the p side is its mirror image above it. Both rows of a
# side share one diffusion edge, so their out tracks line up.
ROW_Y = 4.515
PAD_GAP = 1.1
AXIS = ROW_Y + FOLLOWER_W / FOLLOWER_NF + 0.435 + PAD_GAP / 2
HEIGHT = 2 * AXIS
FOLLOWER_X, SINK_X = 8.1, 12.7

# metal 3 columns up from the lower edge, and the output stack, um (left, right)
VDD_X = (0.9, 2.9)
LANES = {"inn": (3.7, 4.3), "inp": (5.1, 5.7), "vbn_buf": (6.5, 7.1)}
VSS_X = (16.9, 18.9)
OUT_X = (19.6, 20.6)

# substrate ring, inner edge from the outline, um
RING_INSET = 0.415
WIDTH = 21.0 + RING_INSET


def draw(layout):
    """fm_ifbuf as a cell of layout, with its ports labelled."""
    sheet = Sheet(layout, "fm_ifbuf")
    follower = mosfet(layout, "fm_ifbuf_xf", "nfet_01v8_lvt", FOLLOWER_L, FOLLOWER_W / FOLLOWER_NF, "A" * FOLLOWER_NF,
                      {"A": ("vdd", "gate", "out")}, order=["out", "vdd"], track=TRACK)
    sink = mosfet(layout, "fm_ifbuf_xs", "nfet_01v8", SINK_L, SINK_W / SINK_NF, "A" * SINK_NF,
                  {"A": ("out", "gate", "vss")}, order=["out", "vss"], track=TRACK)

    # n side below the axis, p side mirrored above it
    sides = {
        "n": (sheet.place(follower, FOLLOWER_X, ROW_Y), sheet.place(sink, SINK_X, ROW_Y)),
        "p": (sheet.place(follower, FOLLOWER_X, HEIGHT - ROW_Y, mirror=True),
              sheet.place(sink, SINK_X, HEIGHT - ROW_Y, mirror=True)),
    }
    ring(sheet, "fm_ifbuf_ring", "p", RING_INSET, RING_INSET, WIDTH - RING_INSET, HEIGHT - RING_INSET)

    for side, (xf, xs) in sides.items():
        # vdd track out to its column, vss track out to its column
        track = xf.terminal("vdd")
        stretch(sheet, "m2", track, x1=VDD_X[0])
        stack(sheet, VDD_X[0], um(track.bottom), VDD_X[1], um(track.top), "m2", "m3")
        track = xs.terminal("vss")
        stretch(sheet, "m2", track, x2=VSS_X[1])
        stack(sheet, VSS_X[0], um(track.bottom), VSS_X[1], um(track.top), "m2", "m3")

        # follower source to sink drain and on to the right edge
        track = xf.terminal("out")
        stretch(sheet, "m2", track, x2=OUT_X[1])
        stack(sheet, OUT_X[0], um(track.bottom), OUT_X[1], um(track.top), "m2", "m3")
        sheet.rect("m3", OUT_X[0], um(track.bottom), WIDTH, um(track.top))
        sheet.label(f"out{side}", "m3", box(OUT_X[0], um(track.bottom), WIDTH, um(track.top)))

        # follower gate across to its lane
        pad = xf.terminal("gate")
        lane = LANES[f"in{side}"]
        low, high = (um(pad.top) - 0.4, um(pad.top)) if side == "n" else (um(pad.bottom), um(pad.bottom) + 0.4)
        sheet.add("m1", db.Box(pad.left, pad.bottom, pad.right, pad.top) + box(lane[0], um(pad.bottom), lane[1], um(pad.top)))
        stack(sheet, lane[0], low, lane[1], high, "m1", "m3")
        sheet.rect("m3", lane[0], 0, lane[1], high)
        sheet.label(f"in{side}", "m3", box(lane[0], 0, lane[1], 0.5))

    # sink gates joined across the axis, then across to their lane between the follower gates
    lower, upper = sides["n"][1].terminal("gate"), sides["p"][1].terminal("gate")
    middle = um(lower.center().x)
    sheet.rect("m1", middle - 0.3, um(lower.bottom), middle + 0.3, um(upper.top))
    lane = LANES["vbn_buf"]
    sheet.rect("m1", lane[0], AXIS - 0.2, middle, AXIS + 0.2)
    stack(sheet, lane[0], AXIS - 0.2, lane[1], AXIS + 0.2, "m1", "m3")
    sheet.rect("m3", lane[0], 0, lane[1], AXIS + 0.2)
    sheet.label("vbn_buf", "m3", box(lane[0], 0, lane[1], 0.5))

    # supply columns from the lower edge to the upper tracks; vss also ties the ring
    top_vdd, top_vss = sides["p"][0].terminal("vdd"), sides["p"][1].terminal("vss")
    sheet.rect("m3", VDD_X[0], 0, VDD_X[1], um(top_vdd.top))
    sheet.label("vdd", "m3", box(VDD_X[0], 0, VDD_X[1], 0.5))
    sheet.rect("m3", VSS_X[0], 0, VSS_X[1], um(top_vss.top))
    stack(sheet, VSS_X[0], RING_INSET - 0.29, VSS_X[1], RING_INSET, "m1", "m3", pad=0.1)
    sheet.label("vss", "m3", box(VSS_X[0], 0, VSS_X[1], 0.5))
    return sheet


if __name__ == "__main__":
    write_gds(draw, "fm_ifbuf")
