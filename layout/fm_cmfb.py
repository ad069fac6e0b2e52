"""Draws fm_cmfb, the IF common-mode loop, from the kit's GDS layers into build/gds/fm_cmfb.gds."""

import klayout.db as db

from devices import Sheet, box, mim, mosfet, res_high_po, ring, stack, stretch, um, write_gds

# device sizes, um
SENSE_W, SENSE_L = 0.35, 40.0
TRIM_RES_L = 11.5
LADDER_W, LADDER_L = 2.85, 17.86
CC_W, CC_L = 36.0, 36.0

# The capacitor fills the north-east corner. Other metal 3 must stay 1.34 um from its capm edge
# (capm.2b_a measures 1.2 um from the bottom plate grown by 0.14 um), so the vbp_tail pin ends at x = 28.4.
CC_X, CC_Y = 29.75, 7.6

# diffusion bottom of the OTA rows and of the trim rows
OTA_Y = 14.1
TRIM_Y = 5.5

# ring inner edges
OTA_LOW, OTA_HIGH = 9.7, 20.5
NMOS_LEFT, NMOS_RIGHT = 0.9, 26.0
PMOS_LEFT = 30.8
TRIM_N = (10.0, 3.5, 14.5, 8.35)
TRIM_P = (22.7, 2.7, 27.6, 8.25)

# metal 3 columns between the rows (x of their left edges)
REF_X, SENSE_X, CTRL_X, DIODE_X = 14.0, 22.0, 26.9, 8.3

# pins on the south edge (x ranges)
PIN_X = {"vss": (1.0, 2.2), "vdd": (3.5, 4.7), "vbn_cm": (5.7, 6.1), "pd": (7.1, 7.5), "pd_b": (8.5, 8.9),
         "vbp_tail": (28.0, 28.4), "ifp": (63.5, 64.0), "ifn": (64.45, 64.95)}


def lane(rank):
    """Bottom and top of an OTA row's strip track of that rank, um."""
    low = OTA_Y - 0.9 - rank * 0.8
    return low, low + 0.5


def strip_track(part, net):
    """A row's metal 2 track for a net below its diffusion."""
    return next(shape for shape in part.terminals(net) if shape.top < part.trans.disp.y)


def gate_track(part, net):
    """A row's metal 2 track for a gate net above its diffusion."""
    return next(shape for shape in part.terminals(net) if shape.bottom > part.trans.disp.y)


def draw(layout):
    """fm_cmfb as a cell of layout, with its ports labelled."""
    sheet = Sheet(layout, "fm_cmfb")

    # devices
    # Each rank below the OTA rows holds one net (ota_d1 or vss, ota_s or ota_vdd, ref or ota_d2, ctrl,
    # ota_m), so a straight metal 2 line joins a net from row to row. An order that names a net the row
    # does not have keeps that rank free for a line passing underneath.
    pair = mosfet(layout, "fm_cmfb_xin", "nfet_01v8", 1.0, 4.0, "ABBA",
                  {"A": ("ota_s", "ref", "ota_d1"), "B": ("ota_d2", "sense", "ota_s")}, dummies=1,
                  order=["ota_d1", "ota_s", "ota_d2"])
    mirrors = mosfet(layout, "fm_cmfb_xdn", "nfet_01v8", 1.0, 1.0, "A B C",
                     {"A": ("ota_s", "vbn_cm", "vss"), "B": ("ota_m", "ota_m", "vss"), "C": ("ctrl", "ota_m", "vss")},
                     field_dummies=True, gap=1.2, order=["vss", "ota_s", "ref", "ctrl", "ota_m"])
    reference_sink = mosfet(layout, "fm_cmfb_xnref", "nfet_01v8", 1.0, 2.0, "AAAA", {"A": ("ref", "vbn_cm", "vss")},
                            order=["vss", "ota_s", "ref"])
    loads = mosfet(layout, "fm_cmfb_xld", "pfet_01v8_lvt", 1.0, 4.0, "C A B D",
                   {"A": ("ota_d1", "ota_d1", "ota_vdd"), "B": ("ota_d2", "ota_d2", "ota_vdd"),
                    "C": ("ctrl", "ota_d1", "ota_vdd"), "D": ("ota_m", "ota_d2", "ota_vdd")},
                   field_dummies=True, gap=1.2, order=["ota_d1", "ota_vdd", "ota_d2", "ctrl", "ota_m"])
    header = mosfet(layout, "fm_cmfb_xhdr", "pfet_01v8", 0.5, 2.0, "A", {"A": ("ota_vdd", "pd", "vdd")},
                    order=["vdd", "ota_vdd"])
    trim_sink = mosfet(layout, "fm_cmfb_xntr", "nfet_01v8", 0.5, 2.0, "A", {"A": ("vbp_tail", "ctrl", "trs")},
                       order=["trs", "vbp_tail"])
    clamp = mosfet(layout, "fm_cmfb_xctloff", "nfet_01v8", 0.5, 1.0, "A", {"A": ("ctrl", "pd", "vss")},
                   order=["vss", "vbp_tail", "ctrl"])
    trim_diode = mosfet(layout, "fm_cmfb_xptr", "pfet_01v8", 0.5, 2.13, "A", {"A": ("vbp_tail", "vbp_tail", "vdd")},
                        order=["vdd", "vbp_tail"])
    trim_off = mosfet(layout, "fm_cmfb_xtroff", "pfet_01v8", 0.5, 1.0, "A", {"A": ("vbp_tail", "pd_b", "vdd")},
                      order=["vdd", "vbp_tail"])
    ladder = res_high_po(layout, "fm_cmfb_xr", LADDER_W, LADDER_L, 4, dummies=True)
    sense = res_high_po(layout, "fm_cmfb_xrs", SENSE_W, SENSE_L, 2, gap=0.6)
    trim_res = res_high_po(layout, "fm_cmfb_xrtr", SENSE_W, TRIM_RES_L)
    capacitor = mim(layout, "fm_cmfb_xcc", CC_W, CC_L)

    # placement
    # The ladder stands as R_IF does in the core, flipped so that vdd and ref leave at its foot. The
    # loads sit under the capacitor, whose bottom plate on vss shields them from ctrl.
    xcc = sheet.place(capacitor, CC_X, CC_Y)
    xr = sheet.place(ladder, 0.5, 32.6, mirror=True)
    xdn = sheet.place(mirrors, 2.3, OTA_Y)
    xnref = sheet.place(reference_sink, 11.25, OTA_Y)
    xin = sheet.place(pair, 17.55, OTA_Y)
    xld = sheet.place(loads, 33.5, OTA_Y)
    xhdr = sheet.place(header, um(xld.bbox().right) + 0.725, OTA_Y)
    xtroff = sheet.place(trim_off, 10.4, TRIM_Y)
    xptr = sheet.place(trim_diode, 12.6, TRIM_Y)
    xntr = sheet.place(trim_sink, 23.2, TRIM_Y)
    xctloff = sheet.place(clamp, 25.2, TRIM_Y)
    # sense and trim resistors lie along x below the rest, their top heads to the west
    xrs = sheet.place(sense, 21.3 + SENSE_L / 2 + 2.08, 0.45, rotation=90)
    xrtr = sheet.place(trim_res, 2.8 + TRIM_RES_L / 2 + 2.08, 0.55, rotation=90)

    # wells and ties
    pmos_right = um(xhdr.bbox().right) + 0.4
    nmos_ring = ring(sheet, "fm_cmfb_nmos_ring", "p", NMOS_LEFT, OTA_LOW, NMOS_RIGHT, OTA_HIGH).terminal("body").bbox()
    pmos_ring = ring(sheet, "fm_cmfb_pmos_ring", "n", PMOS_LEFT, OTA_LOW, pmos_right, OTA_HIGH).terminal("body").bbox()
    trim_n_ring = ring(sheet, "fm_cmfb_trim_n_ring", "n", *TRIM_N).terminal("body").bbox()
    trim_p_ring = ring(sheet, "fm_cmfb_trim_p_ring", "p", *TRIM_P).terminal("body").bbox()

    # ladder: the four units in series
    for first, second in (("bottom0", "bottom1"), ("bottom2", "bottom3"), ("top1", "top2")):
        start, end = xr.terminal(first), xr.terminal(second)
        sheet.add("m1", db.Box(start.left, start.bottom, end.right, start.top))

    # pins: metal 3 columns up from the south edge
    for net, top in (("vss", 9.7), ("vdd", 23.4), ("vbn_cm", 16.335), ("pd", 9.0), ("pd_b", 7.0),
                     ("vbp_tail", 4.3)):
        sheet.rect("m3", PIN_X[net][0], 0.0, PIN_X[net][1], top)

    # vdd: ladder foot, a bus along the top of the OTA to the load well, trim sources and well
    x1, x2 = PIN_X["vdd"]
    stack(sheet, x1, 21.9, x2, 23.4, "m1", "m3")
    stack(sheet, x1, 20.45, x2, 20.95, "m2", "m3")
    well_left = um(pmos_ring.left)
    sheet.rect("m2", x1, 20.45, well_left + 2.5, 20.95)
    stack(sheet, well_left + 0.5, OTA_HIGH, well_left + 2.5, um(pmos_ring.top), "m1", "m2")
    track = strip_track(xptr, "vdd")
    sheet.rect("m2", x1, um(track.bottom), um(track.right), um(track.top))
    stack(sheet, x1, um(track.bottom), x2, um(track.top), "m2", "m3")
    stack(sheet, um(trim_n_ring.left), um(track.bottom), um(trim_n_ring.left) + 0.29, um(track.top), "m1", "m2")
    track = strip_track(xhdr, "vdd")
    stretch(sheet, "m2", track, x2=um(pmos_ring.right))
    stack(sheet, um(pmos_ring.right) - 0.29, um(track.bottom), um(pmos_ring.right), um(track.top), "m1", "m2")

    # vss: OTA ring, trim resistor, trim ring, capacitor's bottom plate
    x1, x2 = PIN_X["vss"]
    stack(sheet, x1, um(nmos_ring.bottom), x2, um(nmos_ring.bottom) + 0.29, "m1", "m3", pad=0.1)
    head = xrtr.terminal("top0")
    sheet.rect("m1", x1, um(head.bottom), um(head.left) + 0.5, um(head.top))
    stack(sheet, x1, um(head.bottom) - 0.07, x2, um(head.top) + 0.07, "m1", "m3")
    track = strip_track(xdn, "vss")
    sheet.rect("m2", um(nmos_ring.left), um(track.bottom), um(strip_track(xnref, "vss").right), um(track.top))
    stack(sheet, um(nmos_ring.left), um(track.bottom), um(nmos_ring.left) + 0.29, um(track.top), "m1", "m2")
    sheet.rect("m1", 22.6, um(trim_p_ring.top) - 0.29, 23.3, um(nmos_ring.bottom) + 0.29)
    track = strip_track(xctloff, "vss")
    stretch(sheet, "m2", track, x2=um(trim_p_ring.right))
    stack(sheet, um(trim_p_ring.right) - 0.29, um(track.bottom), um(trim_p_ring.right), um(track.top), "m1", "m2")
    plate = xcc.terminal("bottom")
    sheet.rect("m3", um(plate.left), 5.0, um(plate.left) + 1.2, um(plate.bottom))
    plate = um(plate.left)
    stack(sheet, plate, 5.0, plate + 1.2, 5.8, "m1", "m3")
    sheet.rect("m1", um(trim_p_ring.right) - 0.29, 5.0, plate + 1.2, 5.8)

    # vbn_cm: tail and reference sink gates
    x1, x2 = PIN_X["vbn_cm"]
    track = gate_track(xdn, "vbn_cm")
    sheet.rect("m2", um(track.left), um(track.bottom), 12.1, um(track.top))
    stack(sheet, x1, um(track.bottom), x2, um(track.top), "m2", "m3")
    stack(sheet, 11.7, 16.28, 12.1, 16.58, "m1", "m2")

    # OTA lines, one a rank
    for net, start, end in (("ota_d1", xin, xld), ("ota_s", xdn, xin), ("ota_d2", xin, xld), ("ctrl", xdn, xld),
                            ("ota_m", xdn, xld)):
        left, right = strip_track(start, net), strip_track(end, net)
        sheet.add("m2", db.Box(left.left, left.bottom, right.right, left.top))
    stretch(sheet, "m2", strip_track(xld, "ota_vdd"), x2=um(strip_track(xhdr, "ota_vdd").right))

    # diodes: the xdn2 gate in metal 3, the load gates in metal 1 west of the loads
    low, high = lane(4)[0], um(gate_track(xdn, "ota_m").top)
    stack(sheet, DIODE_X, low, DIODE_X + 0.4, low + 0.5, "m2", "m3")
    stack(sheet, DIODE_X, high - 0.5, DIODE_X + 0.4, high, "m2", "m3")
    sheet.rect("m3", DIODE_X, low, DIODE_X + 0.4, high)
    for net, x in (("ota_d2", 31.1), ("ota_d1", 31.7)):
        gate, drain = gate_track(xld, net), strip_track(xld, net)
        stretch(sheet, "m2", gate, x1=x)
        sheet.rect("m1", x, um(drain.bottom), x + 0.3, um(gate.top))
        stack(sheet, x, um(drain.bottom), x + 0.3, um(drain.top), "m1", "m2")
        stack(sheet, x, um(gate.bottom), x + 0.3, um(gate.top), "m1", "m2")

    # ref: ladder foot, reference sink, xin1 gates
    low = lane(2)[0]
    stack(sheet, REF_X, 21.9, REF_X + 0.5, 23.4, "m1", "m3")
    stack(sheet, REF_X, low, REF_X + 0.5, low + 0.5, "m2", "m3")
    sheet.rect("m3", REF_X, low, REF_X + 0.5, 23.4)
    track = gate_track(xin, "ref")
    sheet.rect("m3", REF_X, um(track.bottom), 19.8, um(track.top))
    stack(sheet, 19.4, um(track.bottom), 19.8, um(track.top), "m2", "m3")

    # sense: both sense heads to the xin2 gates
    track = gate_track(xin, "sense")
    stack(sheet, SENSE_X, um(track.bottom), SENSE_X + 0.4, um(track.top), "m2", "m3")
    stack(sheet, SENSE_X, 0.5, SENSE_X + 0.4, 1.7, "m1", "m3")
    sheet.rect("m3", SENSE_X, 0.5, SENSE_X + 0.4, um(track.top))

    # ctrl: OTA output onto the capacitor's top plate, down to the trim sink gate and the clamp
    low, high = lane(3)
    stack(sheet, CTRL_X, low, CTRL_X + 0.5, high, "m2", "m4", pad=0.1)
    sheet.rect("m4", CTRL_X - 0.1, low - 0.1, um(xcc.terminal("top").left) + 0.5, high + 0.1)
    track = strip_track(xctloff, "ctrl")
    stretch(sheet, "m2", track, x2=CTRL_X + 0.5)
    stack(sheet, CTRL_X, um(track.bottom), CTRL_X + 0.5, um(track.top), "m2", "m3")
    sheet.rect("m3", CTRL_X, um(track.bottom), CTRL_X + 0.5, high)
    stack(sheet, 23.54, 7.67, 23.94, 8.0, "m1", "m3")
    sheet.rect("m3", 23.54, 7.67, CTRL_X + 0.5, 8.0)

    # pd: a line below the OTA to the clamp gate, then round the load well to the header gate
    x1, x2 = PIN_X["pd"]
    stack(sheet, x1, 8.6, x2, 9.0, "m2", "m3")
    sheet.rect("m2", x1, 8.6, 47.8, 9.0)
    stack(sheet, 25.55, 6.67, 25.95, 7.0, "m1", "m2")
    sheet.rect("m2", 25.55, 6.67, 25.95, 8.6)
    sheet.rect("m2", 47.4, 8.6, 47.8, 16.6)
    stack(sheet, 45.56, 16.27, 45.96, 16.6, "m1", "m2")
    sheet.rect("m2", 45.56, 16.27, 47.8, 16.6)

    # pd_b: trim switch gate
    x1, x2 = PIN_X["pd_b"]
    stack(sheet, x1, 6.67, x2, 7.0, "m2", "m3")
    stack(sheet, 10.75, 6.67, 11.15, 7.0, "m1", "m2")
    sheet.rect("m2", x1, 6.67, 11.15, 7.0)

    # vbp_tail: trim diode, switch and sink drains on one line to the pin
    x1, x2 = PIN_X["vbp_tail"]
    track = strip_track(xtroff, "vbp_tail")
    sheet.rect("m2", um(track.left), um(track.bottom), x2, um(track.top))
    stack(sheet, x1, um(track.bottom), x2, um(track.top), "m2", "m3")
    gate = xptr.terminal("vbp_tail", "m1")
    sheet.rect("m1", um(gate.left), um(gate.bottom), 14.25, um(gate.top))
    sheet.rect("m1", 13.95, um(track.bottom), 14.25, um(gate.top))
    stack(sheet, 13.95, um(track.bottom), 14.25, um(track.top), "m1", "m2")

    # trs: trim sink source down to its resistor
    track = strip_track(xntr, "trs")
    head = xrtr.terminal("bottom0")
    sheet.rect("m2", 17.4, um(track.bottom), um(track.right), um(track.top))
    stack(sheet, 17.4, um(track.bottom), 17.7, um(track.top), "m1", "m2")
    sheet.rect("m1", 17.4, um(head.bottom), 17.7, um(track.top))

    # IF: east sense heads down to their pins
    for net, end in (("ifp", "bottom1"), ("ifn", "bottom0")):
        head = xrs.terminal(end)
        x1, x2 = PIN_X[net]
        stack(sheet, x1, um(head.bottom) - 0.05, x2, um(head.top) + 0.05, "m1", "m3")
        sheet.rect("m3", x1, 0.0, x2, um(head.top) + 0.05)

    # ports
    for net, (x1, x2) in PIN_X.items():
        sheet.label(net, "m3", box(x1, 0.0, x2, 0.5))
    return sheet


if __name__ == "__main__":
    write_gds(draw, "fm_cmfb")
