"""Draws fm_acin, the coupling capacitors and gate-bias resistors of one differential input."""

from devices import Sheet, box, mim, res_high_po, ring, stack, um, write_gds

# devices, um
CAP_W = 38.6
RES_W, RES_L, RES_GAP = 0.69, 9.5, 1.0

# outline, um, mirrored about x = AXIS
WIDTH, HEIGHT = 84.0, 42.0
AXIS = WIDTH / 2

# plates' lower left corners, the resistors' poly top and the lines along the top edge, um
PLATE_X, PLATE_Y = 0.5, 0.2
POLY_TOP = 40.85
VBIAS_LOW, VBIAS_HIGH = 40.4, 41.2
VSS_LOW, VSS_HIGH = 41.4, 42.0
OUT_X = 36.0

# Other metal 3 keeps 1.2 um from a bottom plate (capm.2b) and 1.34 um from its capm (capm.11).
PLATE_CLEAR = 1.2

# The ring's implant keeps 0.38 um from the resistors' (psdm.1).
RING_MARGIN = 0.5


def flipped(x1, x2):
    """The span x1..x2 mirrored about the cell's axis."""
    return WIDTH - x2, WIDTH - x1


def draw(layout):
    """fm_acin as a cell of layout, with its ports labelled."""
    sheet = Sheet(layout, "fm_acin")
    capacitor = mim(layout, "fm_acin_xc", CAP_W, CAP_W)
    resistors = res_high_po(layout, "fm_acin_xr", RES_W, RES_L, 2, gap=RES_GAP)

    # plates on either side, resistors between them under the top lines
    plates = [sheet.place(capacitor, PLATE_X, PLATE_Y), sheet.place(capacitor, WIDTH - PLATE_X - CAP_W, PLATE_Y)]
    centre = POLY_TOP - RES_L / 2 - 2.08
    xr = sheet.place(resistors, AXIS - RES_W - RES_GAP / 2, centre)
    rpm = xr.bbox()
    body = ring(sheet, "fm_acin_ring", "p", um(rpm.left) - RING_MARGIN, um(rpm.bottom) - RING_MARGIN,
                um(rpm.right) + RING_MARGIN, um(rpm.top) + RING_MARGIN).terminal("body").bbox()

    # vss and vbias along the top edge
    sheet.rect("m1", 0, VSS_LOW, um(body.left), VSS_HIGH)
    sheet.rect("m1", um(body.right), VSS_LOW, WIDTH, VSS_HIGH)
    sheet.label("vss", "m1", box(0, VSS_LOW, 1.0, VSS_HIGH))
    sheet.rect("m2", 0, VBIAS_LOW, WIDTH, VBIAS_HIGH)
    stack(sheet, 0, VBIAS_LOW, 1.0, VBIAS_HIGH, "m2", "m3")
    sheet.label("vbias", "m3", box(0, VBIAS_LOW, 1.0, VBIAS_HIGH))

    for index, (output, source, plate) in enumerate((("outp", "inp", plates[0]), ("outn", "inn", plates[1]))):
        # resistor's upper end onto the vbias line
        head = xr.terminal(f"top{index}")
        stack(sheet, um(head.left), VBIAS_LOW, um(head.right), um(head.top), "m1", "m2")

        # lower end up to metal 4 and across to the top plate
        head = xr.terminal(f"bottom{index}")
        x1, x2, y1, y2 = um(head.left), um(head.right), um(head.bottom), um(head.top)
        stack(sheet, x1, y1 + 0.2, x2, y2 - 0.2, "m1", "m4")
        top = plate.terminal("top")
        reach = (um(top.right) - 0.5, x2) if index == 0 else (x1, um(top.left) + 0.5)
        sheet.rect("m4", reach[0], y1 + 0.2, reach[1], y2 - 0.2)
        # down onto the plate where its top edge is lower than the head
        edge = reach[0] if index == 0 else reach[1] - 1.0
        sheet.rect("m4", edge, min(y1 + 0.2, um(top.top) - 1.0), edge + 1.0, y2 - 0.2)

        # top plate out to the upper edge in metal 3
        left, right = (OUT_X, OUT_X + 1.0) if index == 0 else flipped(OUT_X, OUT_X + 1.0)
        low = um(plate.terminal("bottom").top) + PLATE_CLEAR
        sheet.rect("m4", min(left, um(top.right) - 1.0), um(top.top) - 1.0, max(right, um(top.left) + 1.0), low + 0.8)
        stack(sheet, left, low, right, low + 0.8, "m3", "m4")
        sheet.rect("m3", left, low, right, HEIGHT)
        sheet.label(output, "m3", box(left, low, right, HEIGHT))

        # bottom plate is the input pin at the lower edge
        bottom = plate.terminal("bottom")
        middle = round(um(bottom.center().x), 1)
        sheet.label(source, "m3", box(middle - 2.0, 0, middle + 2.0, 0.5))
    return sheet


if __name__ == "__main__":
    write_gds(draw, "fm_acin")
