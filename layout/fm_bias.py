"""Draws the bias block fm_bias from the kit's GDS layers into build/gds/fm_bias.gds."""

import klayout.db as db

from devices import Sheet, box, mim, mosfet, nm, res_high_po, ring, stack, um, write_gds

WIDTH, HEIGHT = 66.0, 44.0

# diffusion bottoms of the nfet row and the pfet row, um
ROW_N, ROW_P = 25.6, 36.0

# strip tracks under each device, 0.4 um wide at a 0.7 um pitch
TRACK = 0.4

# decoupling capacitors along the south edge, x of each capm
CAP_W = 20.0
CAPS = {"vcm_lo": 0.2, "vbp_casc": 22.9, "vbn_gm": 45.6}

# Lowest m3 that is not part of a bottom plate: the kit keeps other m3 1.2 um clear of capm grown
# by 0.14 um, so every column stops here and the plates' nets come up on m4 or m2.
M3_FLOOR = 21.75


# kind, L, finger width, pattern, (drain, gate, source), track rank of each strip net
DEVICES = {
    # pfets on vdd; the four on vbp_tail0 sit side by side
    "xinp": ("pfet_01v8", 0.15, 2, "A", ("pd_b", "pd", "vdd"), {"vdd": 0, "pd_b": 1}),
    "xcmhdr": ("pfet_01v8", 0.5, 4, "A", ("ncmtop", "pd", "vdd"), {"vdd": 0, "ncmtop": 1}),
    "xpt0off": ("pfet_01v8", 0.5, 1, "A", ("vbp_tail0", "pd_b", "vdd"), {"vdd": 0, "vbp_tail0": 1}),
    "xpt0": ("pfet_01v8", 0.5, 4.27, "A", ("nt0", "vbp_tail0", "vdd"), {"vdd": 0, "nt0": 2}),
    "xpgm": ("pfet_01v8", 0.5, 3.19, "A" * 8, ("vbn_gm", "vbp_tail0", "vdd"), {"vdd": 0, "vbn_gm": 1}),
    "xpx": ("pfet_01v8", 0.5, 1.73, "A", ("vq", "vbp_tail0", "vdd"), {"vdd": 0, "vq": 1}),
    "xpbuf": ("pfet_01v8", 0.5, 1.73, "A", ("vbn_buf", "vbp_tail0", "vdd"), {"vdd": 0, "vbn_buf": 2}),
    # pfets in wells of their own
    "xpcm": ("pfet_01v8", 0.15, 6.4, "A", ("vcm_lo", "vcm_lo", "ncm"), {"ncm": 0, "vcm_lo": 1}),
    "xpt0c": ("pfet_01v8", 0.15, 6, "A", ("vbp_tail0", "vcm_lo", "nt0"), {"vbp_tail0": 1, "nt0": 2}),
    "xpcas": ("pfet_01v8_lvt", 0.35, 0.8, "A", ("npcas", "vbp_casc", "nx"), {"nx": 0, "npcas": 1}),
    # nfets; the mirror row on vbn_cm comes first, and xgon is drawn with iref as its west strip
    "xnt0": ("nfet_01v8", 1, 4.92, "A", ("vbp_tail0", "vbn_cm", "vss"), {"vss": 0, "vbp_tail0": 1}),
    "xncm": ("nfet_01v8", 1, 2, "AA", ("vcm_lo", "vbn_cm", "vss"), {"vss": 0, "vcm_lo": 2}),
    "xncas": ("nfet_01v8", 1, 1, "A", ("vbp_casc", "vbn_cm", "vss"), {"vss": 0, "vbp_casc": 3}),
    "xref": ("nfet_01v8", 1, 4, "A", ("iref", "iref", "vss"), {"vss": 0, "iref": 1}),
    "xgon": ("nfet_01v8", 0.15, 1, "A", ("vbn_cm", "pd_b", "iref"), {"iref": 0, "vbn_cm": 1}),
    "xgoff": ("nfet_01v8", 0.5, 1, "A", ("vbn_cm", "pd", "vss"), {"vss": 0, "vbn_cm": 1}),
    "xinn": ("nfet_01v8", 0.15, 1, "A", ("pd_b", "pd", "vss"), {"vss": 0, "pd_b": 1}),
    "xcmoff": ("nfet_01v8", 0.5, 1, "A", ("vcm_lo", "pd", "vss"), {"vss": 0, "vcm_lo": 2}),
    "xcasoff": ("nfet_01v8", 0.5, 1, "A", ("vbp_casc", "pd", "vss"), {"vss": 0, "vbp_casc": 3}),
    "xbufoff": ("nfet_01v8", 0.5, 1, "A", ("vbn_buf", "pd", "vss"), {"vss": 0, "vbn_buf": 1}),
    "xnbuf": ("nfet_01v8", 0.5, 1, "A", ("vbn_buf", "vbn_buf", "vss"), {"vss": 0, "vbn_buf": 1}),
    "xgmoff": ("nfet_01v8", 0.5, 1, "A", ("vbn_gm", "pd", "vss"), {"vss": 0, "vbn_gm": 2}),
    "xngm": ("nfet_01v8", 0.25, 2.4, "A" * 8, ("ngm", "vbn_gm", "vss"), {"vss": 0, "ngm": 1}),
    "xqgm": ("nfet_01v8_lvt", 0.42, 15, "AA", ("vbn_gm", "vq", "ngm"), {"ngm": 1, "vbn_gm": 2}),
    "xnx": ("nfet_01v8_lvt", 0.42, 1, "A", ("nx", "nx", "nxs"), {"nx": 0, "nxs": 1}),
}

# lower left corner of each device's diffusion
PLACES = {
    "xpcm": (1.15, ROW_P), "xpt0c": (5.1, ROW_P),
    "xinp": (9.05, ROW_P), "xcmhdr": (10.8, ROW_P), "xpt0off": (12.9, ROW_P), "xpt0": (15.0, ROW_P),
    "xpgm": (17.2, ROW_P), "xpx": (25.0, ROW_P), "xpbuf": (27.2, ROW_P),
    "xnx": (31.5, ROW_P), "xpcas": (35.0, ROW_P),
    "xnt0": (1.0, ROW_N), "xncm": (3.5, ROW_N), "xncas": (7.4, ROW_N), "xref": (9.9, ROW_N),
    "xgon": (12.2, ROW_N), "xgoff": (14.0, ROW_N), "xinn": (16.0, ROW_N), "xcmoff": (17.8, ROW_N),
    "xcasoff": (19.9, ROW_N), "xbufoff": (22.0, ROW_N), "xnbuf": (24.0, ROW_N), "xgmoff": (26.0, ROW_N),
    "xngm": (28.0, ROW_N), "xqgm": (63.0, ROW_N),
}

# substrate rings and n-wells, inner edges (x1, y1, x2, y2)
RINGS = {
    "ring_n": ("p", 0.5, ROW_N - 3.1, 33.6, ROW_N + 6.4),
    "ring_qgm": ("p", 62.5, ROW_N - 3.1, 65.2, ROW_N + 15.835),
    "ring_nx": ("p", 31.0, ROW_P - 1.9, 33.0, ROW_P + 1.8),
    "well_cm": ("n", 0.65, ROW_P - 1.9, 2.38, ROW_P + 7.1),
    "well_t0": ("n", 4.6, ROW_P - 2.4, 6.33, ROW_P + 7.1),
    "well_vdd": ("n", 8.55, ROW_P - 2.4, 28.8, ROW_P + 6.5),
    "well_cas": ("n", 34.5, ROW_P - 1.9, 36.43, ROW_P + 1.635),
}

# Resistors lie along x under the capacitors, where only m1 and m2 reach them:
# l, net at the west head, net at the east head, y of the strips' lower edge, x of the west head.
RESISTORS = {
    "xrcm": (21.1, "ncm", "ncmtop", 17.6, 2.525),
    "xrcas": (29.1, "vbp_casc", "npcas", 14.6, 5.9),
    "xrq": (21.0, "nx", "vq", 11.6, 33.7),
    "xrx": (9.06, "vss", "nxs", 8.6, 18.94),
}

# x of the m3 columns: the north pins, then the runs between the rows
COLUMNS = {
    "vbp_tail0": 1.7, "vcm_lo": 3.3, "vbn_cm": 5.1, "pd_b": 6.5, "pd": 7.9, "vdd": 9.7, "vss": 14.1,
    "vbp_casc": 41.0, "vbn_buf": 44.0, "pd_east": 47.0,
    "ncmtop": 12.2, "vbn_gm": 24.4, "vbn_buf_drop": 25.6, "vq": 26.6, "vbn_gm_gate": 32.95,
    "vbn_gm_east": 60.8,
}


def rank(k):
    """Centre of a strip track below the diffusion."""
    return -0.6 - 0.7 * k


def devices(layout):
    made = {}
    for name, (kind, length, finger, pattern, nets, ranks) in DEVICES.items():
        order = [f"_{position}" for position in range(max(ranks.values()) + 1)]
        for net, position in ranks.items():
            order[position] = net
        made[name] = mosfet(layout, f"fm_bias_{name}", kind, length, finger, pattern, {"A": nets},
                            order=order, track=TRACK)
    return made


def rail(placed, net):
    return placed.terminal(net, "m2")


def pad(placed, net):
    return placed.terminal(net, "m1")


def middle(shape):
    return um(shape.center().x)


def sides(placed):
    """Centres (um) of the west and east sides of a placed ring."""
    outer = placed.terminal("body").bbox()
    return um(outer.left) + 0.145, um(outer.right) - 0.145


def hop(sheet, x, y, bottom, top, half=0.2):
    """A via stack centred on a point."""
    stack(sheet, x - half, y - half, x + half, y + half, bottom, top)


def column(sheet, x, y1, y2, width=0.4):
    return sheet.rect("m3", x - width / 2, y1, x + width / 2, y2)


def jog(sheet, x, y1, y2):
    """Metal 1 between two metal 2 levels, in the gap beside a device."""
    hop(sheet, x, y1, "m1", "m2")
    sheet.rect("m1", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))
    hop(sheet, x, y2, "m1", "m2")


def extend(sheet, shape, x1=None, x2=None):
    """A track lengthened in metal 2 (um)."""
    left = um(shape.left) if x1 is None else min(x1, um(shape.left))
    right = um(shape.right) if x2 is None else max(x2, um(shape.right))
    return sheet.rect("m2", left, um(shape.bottom), right, um(shape.top))


def stub(sheet, placed, net, y):
    """A gate pad carried up in metal 1 to a via onto metal 2 at y."""
    gate = pad(placed, net)
    x = middle(gate)
    sheet.rect("m1", x - 0.13, um(gate.bottom), x + 0.13, y)
    sheet.rect("m1", x - 0.2, um(gate.top), x + 0.2, y)
    hop(sheet, x, y, "m1", "m2")
    return x


def lift(sheet, placed, net, y):
    """A gate pad carried up in metal 2 to y, across the ring above it."""
    gate = pad(placed, net)
    x, low = middle(gate), um(gate.bottom)
    sheet.rect("m1", um(gate.left), low, um(gate.right), low + 0.33)
    hop(sheet, x, low + 0.165, "m1", "m2", half=0.165)
    sheet.rect("m2", x - 0.165, low, x + 0.165, y + 0.2)
    return x


def diode(sheet, placed, net, top):
    """A gate pad joined to the drain strap beside it, above the source strap."""
    gate, drain = pad(placed, net), rail(placed, net)
    sheet.rect("m1", um(gate.left), um(gate.bottom), um(drain.right), um(gate.top))
    sheet.rect("m1", um(drain.left), top - 0.4, um(drain.right), um(gate.top))


def resistors(sheet):
    """The four res_high_po; returns the centre of each head by net."""
    heads = {}
    for name, (length, west, east, low, x) in RESISTORS.items():
        centre = x + length / 2 + 1.0
        part = res_high_po(sheet.layout, f"fm_bias_{name}", 0.35, length, 1, dummies=True)
        placed = sheet.place(part, round(centre, 3), low, rotation=90)
        level = um(placed.terminal("top0").center().y)
        heads[west] = (x, level)
        heads[east] = (round(centre + length / 2 + 1.0, 3), level)
    for x, y in heads.values():
        stack(sheet, x - 0.2, y - 0.155, x + 0.2, y + 0.155, "m1", "m2")
    return heads


def draw(layout):
    """fm_bias as a cell of layout, with its ports labelled."""
    sheet = Sheet(layout, "fm_bias")
    parts = devices(layout)
    at = {name: sheet.place(parts[name], x, y) for name, (x, y) in PLACES.items()}
    rings = {name: ring(sheet, f"fm_bias_{name}", kind, *edges) for name, (kind, *edges) in RINGS.items()}
    heads = resistors(sheet)
    n, p = ROW_N, ROW_P
    floor = M3_FLOOR + 0.2

    # capacitors; bottom plates joined and taken up to the nfet ring's west side
    caps = {net: sheet.place(mim(layout, f"fm_bias_c_{net}", CAP_W, CAP_W), x, 0.2) for net, x in CAPS.items()}
    sheet.rect("m3", 20.3, 0.0, 22.8, 1.0)
    sheet.rect("m3", 43.0, 0.0, 45.5, 1.0)
    sheet.rect("m3", 0.0, 20.3, 0.7, 23.2)
    stack(sheet, 0.21, 22.6, 0.5, 23.1, "m1", "m3", pad=0.1)

    # diodes
    for name in ("xref", "xnbuf", "xpcm", "xnx"):
        diode(sheet, at[name], DEVICES[name][4][0], PLACES[name][1] + DEVICES[name][2])

    # nfet sources straight down to the ring
    for name, (x, y) in PLACES.items():
        if y == n and name != "xqgm" and "vss" in DEVICES[name][4]:
            track = rail(at[name], "vss")
            for left in sorted({um(track.left), um(track.right) - 0.26}):
                sheet.rect("m1", left, n - 3.2, left + 0.26, n - 0.7)

    # vdd: pfet sources on one track, tied to the well ring at both ends
    west, east = sides(rings["well_vdd"])
    sheet.rect("m2", west - 0.145, p + rank(0) - 0.2, east + 0.145, p + rank(0) + 0.2)
    for x in (west, east):
        hop(sheet, x, p + rank(0), "m1", "m2")

    # vbp_tail0: tail replica drain, off-switch and the gate line of the pfet mirrors
    extend(sheet, rail(at["xnt0"], "vbp_tail0"), x1=COLUMNS["vbp_tail0"] - 0.2)
    hop(sheet, COLUMNS["vbp_tail0"], n + rank(1), "m2", "m3")
    line = p + 5.2
    sheet.rect("m2", COLUMNS["vbp_tail0"] - 0.2, line - 0.2, middle(pad(at["xpbuf"], "vbp_tail0")) + 0.2, line + 0.2)
    hop(sheet, COLUMNS["vbp_tail0"], line, "m2", "m3")
    for name in ("xpt0", "xpgm", "xpx", "xpbuf"):
        stub(sheet, at[name], "vbp_tail0", line)
    drain = rail(at["xpt0c"], "vbp_tail0")
    stack(sheet, um(drain.left), line - 0.16, um(drain.right), line + 0.16, "m1", "m2")
    extend(sheet, rail(at["xpt0off"], "vbp_tail0"), x2=14.7)
    jog(sheet, 14.5, p + rank(1), line)

    # nt0 from the pair replica's well to the tail replica
    source, drain = rail(at["xpt0c"], "nt0"), rail(at["xpt0"], "nt0")
    sheet.add("m2", db.Box(source.left, source.bottom, drain.right, drain.top))
    hop(sheet, sides(rings["well_t0"])[1], p + rank(2), "m1", "m2")

    # vcm_lo: pair replica diode, the tail replica's cascode gate, mirror and off-switch
    link = p + 6.7
    left = stub(sheet, at["xpcm"], "vcm_lo", link)
    right = stub(sheet, at["xpt0c"], "vcm_lo", link)
    sheet.rect("m2", left - 0.2, link - 0.2, right + 0.2, link + 0.2)
    hop(sheet, COLUMNS["vcm_lo"], link, "m2", "m3")
    mirror, switch = rail(at["xncm"], "vcm_lo"), rail(at["xcmoff"], "vcm_lo")
    sheet.add("m2", db.Box(nm(COLUMNS["vcm_lo"] - 0.2), mirror.bottom, switch.right, mirror.top))
    hop(sheet, COLUMNS["vcm_lo"], n + rank(2), "m2", "m3")

    # ncm: the pair replica's source and well, down to its resistor
    x = sides(rings["well_cm"])[1]
    extend(sheet, rail(at["xpcm"], "ncm"), x2=x + 0.2)
    hop(sheet, x, p + rank(0), "m1", "m3")

    # vbn_cm: gate line of the nfet mirrors, on-switch and off-switch
    bar = n + 5.8
    sheet.rect("m2", 1.0, bar - 0.2, 13.65, bar + 0.2)
    for name in ("xnt0", "xncm", "xncas"):
        stub(sheet, at[name], "vbn_cm", bar)
    hop(sheet, COLUMNS["vbn_cm"], bar, "m2", "m3")
    on, off = rail(at["xgon"], "vbn_cm"), rail(at["xgoff"], "vbn_cm")
    sheet.add("m2", db.Box(on.left, on.bottom, off.right, off.top))
    jog(sheet, 13.45, n + rank(1), bar)

    # iref: diode to the on-switch, and the west pin on the diode's gate
    extend(sheet, rail(at["xref"], "iref"), x2=12.05)
    extend(sheet, rail(at["xgon"], "iref"), x1=11.65)
    jog(sheet, 11.85, n + rank(1), n + rank(0))
    level = n + 4.4
    x = middle(pad(at["xref"], "iref"))
    hop(sheet, x, level, "m1", "m2")
    sheet.rect("m2", 0.3, level - 0.2, x + 0.2, level + 0.2)
    hop(sheet, 0.5, level, "m2", "m3")
    sheet.rect("m3", 0.0, level - 0.2, 0.7, level + 0.2)
    sheet.label("iref", "m3", box(0.0, level - 0.2, 0.7, level + 0.2))

    # pd: one line through the nfet row from the west pin to the east column, and the pfets' gates
    pd_line = n + 1.9
    sheet.rect("m2", 0.3, pd_line - 0.2, COLUMNS["pd_east"] + 0.2, pd_line + 0.2)
    for name in ("xinn", "xgoff", "xcmoff", "xcasoff", "xbufoff", "xgmoff"):
        stub(sheet, at[name], "pd", pd_line)
    for x in (0.5, COLUMNS["pd"], COLUMNS["pd_east"]):
        hop(sheet, x, pd_line, "m2", "m3")
    sheet.rect("m3", 0.0, pd_line - 0.2, 0.7, pd_line + 0.2)
    sheet.label("pd", "m3", box(0.0, pd_line - 0.2, 0.7, pd_line + 0.2))
    pd_bar = p + 5.9
    sheet.rect("m2", COLUMNS["pd"] - 0.2, pd_bar - 0.2, middle(pad(at["xcmhdr"], "pd")) + 0.2, pd_bar + 0.2)
    for name in ("xinp", "xcmhdr"):
        stub(sheet, at[name], "pd", pd_bar)
    hop(sheet, COLUMNS["pd"], pd_bar, "m2", "m3")

    # pd_b: inverter output to the on-switch and to the tail replica's off-switch
    across_n, across_p = n + 3.2, p + 2.8
    extend(sheet, rail(at["xinn"], "pd_b"), x2=17.65)
    jog(sheet, 17.45, n + rank(1), across_n)
    sheet.rect("m2", COLUMNS["pd_b"] - 0.2, across_n - 0.2, 17.65, across_n + 0.2)
    stub(sheet, at["xgon"], "pd_b", across_n)
    hop(sheet, COLUMNS["pd_b"], across_n, "m2", "m3")
    extend(sheet, rail(at["xinp"], "pd_b"), x1=COLUMNS["pd_b"] - 0.2)
    hop(sheet, COLUMNS["pd_b"], p + rank(1), "m2", "m3")
    x = stub(sheet, at["xpt0off"], "pd_b", across_p)
    sheet.rect("m2", COLUMNS["pd_b"] - 0.2, across_p - 0.2, x + 0.2, across_p + 0.2)
    hop(sheet, COLUMNS["pd_b"], across_p, "m2", "m3")

    # ncmtop: header drain down to its resistor
    extend(sheet, rail(at["xcmhdr"], "ncmtop"), x2=COLUMNS["ncmtop"] + 0.2)
    hop(sheet, COLUMNS["ncmtop"], p + rank(1), "m2", "m3")

    # vbn_gm: pfet replica, off-switch, transconductor replica's gate and the quad device
    extend(sheet, rail(at["xpgm"], "vbn_gm"), x2=COLUMNS["vbn_gm"] + 0.2)
    hop(sheet, COLUMNS["vbn_gm"], p + rank(1), "m2", "m3")
    hop(sheet, COLUMNS["vbn_gm"], n + rank(2), "m2", "m3")
    quad = rail(at["xqgm"], "vbn_gm")
    sheet.add("m2", db.Box(nm(COLUMNS["vbn_gm"] - 0.2), quad.bottom, quad.right, quad.top))
    hop(sheet, COLUMNS["vbn_gm_east"], n + rank(2), "m2", "m3")
    gate = pad(at["xngm"], "vbn_gm")
    x = COLUMNS["vbn_gm_gate"]
    sheet.rect("m1", um(gate.left), um(gate.bottom), x + 0.2, um(gate.top))
    hop(sheet, x, n + 2.7, "m1", "m3")
    hop(sheet, x, n + rank(2), "m2", "m3")

    # ngm
    source, quad = rail(at["xngm"], "ngm"), rail(at["xqgm"], "ngm")
    sheet.add("m2", db.Box(source.left, source.bottom, quad.right, quad.top))

    # vq: replica drain up to a line along the north edge, down to the quad device's gate
    north = 43.4
    extend(sheet, rail(at["xpx"], "vq"), x2=COLUMNS["vq"] + 0.2)
    hop(sheet, COLUMNS["vq"], p + rank(1), "m2", "m3")
    hop(sheet, COLUMNS["vq"], north, "m2", "m3")
    x = lift(sheet, at["xqgm"], "vq", north)
    sheet.rect("m2", COLUMNS["vq"] - 0.2, north - 0.2, x + 0.165, north + 0.2)
    hop(sheet, heads["vq"][0], north, "m2", "m3")

    # vbn_buf: sink replica and its off-switch, pfet drain, east pin
    extend(sheet, rail(at["xbufoff"], "vbn_buf"), x2=COLUMNS["vbn_buf_drop"] + 0.2)
    hop(sheet, COLUMNS["vbn_buf_drop"], n + rank(1), "m2", "m3")
    extend(sheet, rail(at["xpbuf"], "vbn_buf"), x1=COLUMNS["vbn_buf_drop"] - 0.2, x2=COLUMNS["vbn_buf"] + 0.2)
    hop(sheet, COLUMNS["vbn_buf_drop"], p + rank(2), "m2", "m3")
    hop(sheet, COLUMNS["vbn_buf"], p + rank(2), "m2", "m3")

    # nx: quad replica, the cascode replica's source and well; nxs to its resistor
    source, well = rail(at["xnx"], "nx"), rail(at["xpcas"], "nx")
    sheet.add("m2", db.Box(source.left, source.bottom, well.right, well.top))
    hop(sheet, sides(rings["well_cas"])[0], p + rank(0), "m1", "m2")
    hop(sheet, heads["nx"][0], p + rank(0), "m2", "m3")
    extend(sheet, rail(at["xnx"], "nxs"), x1=heads["nxs"][0] - 0.2)
    hop(sheet, heads["nxs"][0], p + rank(1), "m2", "m3")
    sheet.rect("m1", 31.3, n + 6.5, 31.7, p - 2.0)

    # npcas, and the cascode replica's gate on a line to the east column
    extend(sheet, rail(at["xpcas"], "npcas"), x2=heads["npcas"][0] + 0.2)
    hop(sheet, heads["npcas"][0], p + rank(1), "m2", "m3")
    casc_line = p + 5.9
    x = lift(sheet, at["xpcas"], "vbp_casc", casc_line)
    sheet.rect("m2", x - 0.165, casc_line - 0.2, COLUMNS["vbp_casc"] + 0.2, casc_line + 0.2)
    hop(sheet, COLUMNS["vbp_casc"], casc_line, "m2", "m3")

    # vbp_casc: mirror and off-switch on the lowest track, from the resistor to the east column
    mirror = rail(at["xncas"], "vbp_casc")
    sheet.add("m2", db.Box(nm(heads["vbp_casc"][0] - 0.2), mirror.bottom, nm(COLUMNS["vbp_casc"] + 0.2), mirror.top))
    hop(sheet, COLUMNS["vbp_casc"], n + rank(3), "m2", "m3")

    # resistor heads up to their columns; ncmtop turns west above its resistor
    for net in ("ncm", "npcas", "nx", "vq", "nxs"):
        x, y = heads[net]
        sheet.rect("m2", x - 0.2, y, x + 0.2, floor + 0.2)
        hop(sheet, x, floor, "m2", "m3")
    x, y = heads["ncmtop"]
    turn = 19.9
    sheet.rect("m2", x - 0.2, y, x + 0.2, turn + 0.2)
    sheet.rect("m2", COLUMNS["ncmtop"] - 0.2, turn - 0.2, x + 0.2, turn + 0.2)
    sheet.rect("m2", COLUMNS["ncmtop"] - 0.2, turn - 0.2, COLUMNS["ncmtop"] + 0.2, floor + 0.2)
    hop(sheet, COLUMNS["ncmtop"], floor, "m2", "m3")
    x, y = heads["vbp_casc"]
    sheet.rect("m2", x - 0.2, y, x + 0.2, n + rank(3))
    x, y = heads["vss"]
    sheet.rect("m1", x - 0.15, y, x + 0.15, n - 3.2)

    # capacitor top plates onto their columns
    for net, x in (("vcm_lo", COLUMNS["vcm_lo"]), ("vbp_casc", COLUMNS["vbp_casc"]),
                   ("vbn_gm", COLUMNS["vbn_gm_east"])):
        plate = caps[net].terminal("top")
        hop(sheet, x, floor, "m3", "m4")
        sheet.rect("m4", x - 0.2, um(plate.top) - 0.5, x + 0.2, floor + 0.2)

    # m3 columns
    spans = {
        COLUMNS["vbp_tail0"]: (n + rank(1) - 0.2, HEIGHT), COLUMNS["vcm_lo"]: (M3_FLOOR, HEIGHT),
        COLUMNS["vbn_cm"]: (bar - 0.2, HEIGHT), COLUMNS["pd_b"]: (across_n - 0.2, HEIGHT),
        COLUMNS["pd"]: (pd_line - 0.2, HEIGHT), COLUMNS["vbp_casc"]: (M3_FLOOR, HEIGHT),
        COLUMNS["vbn_buf"]: (p + rank(2) - 0.2, HEIGHT), COLUMNS["pd_east"]: (pd_line - 0.2, HEIGHT),
        COLUMNS["ncmtop"]: (M3_FLOOR, p + rank(1) + 0.2), COLUMNS["vq"]: (p + rank(1) - 0.2, north + 0.2),
        COLUMNS["vbn_gm"]: (n + rank(2) - 0.2, p + rank(1) + 0.2),
        COLUMNS["vbn_buf_drop"]: (n + rank(1) - 0.2, p + rank(2) + 0.2),
        COLUMNS["vbn_gm_east"]: (M3_FLOOR, 39.5), COLUMNS["vbn_gm_gate"]: (n + rank(2) - 0.2, n + 2.9),
        heads["ncm"][0]: (M3_FLOOR, p + rank(0) + 0.2), heads["nxs"][0]: (M3_FLOOR, p + rank(1) + 0.2),
        heads["nx"][0]: (M3_FLOOR, p + rank(0) + 0.2), heads["npcas"][0]: (M3_FLOOR, p + rank(1) + 0.2),
        heads["vq"][0]: (M3_FLOOR, north + 0.2),
    }
    for x, (low, high) in spans.items():
        column(sheet, x, low, high)

    # supplies: vdd onto the well ring's north side, vss onto the nfet ring's north side and on to the quad ring
    column(sheet, COLUMNS["vdd"], p + 6.4, HEIGHT, width=1.2)
    stack(sheet, COLUMNS["vdd"] - 0.6, p + 6.5, COLUMNS["vdd"] + 0.6, p + 6.79, "m1", "m3", pad=0.1)
    column(sheet, COLUMNS["vss"], n + 6.3, HEIGHT, width=1.2)
    stack(sheet, COLUMNS["vss"] - 0.6, n + 6.4, COLUMNS["vss"] + 0.6, n + 6.69, "m1", "m3", pad=0.1)
    sheet.rect("m1", 33.6, n - 3.39, 62.5, n - 3.1)

    # pins on the north edge, and vbn_gm on the east edge towards the RF coupling cell
    for net, key, width in (("vbp_tail0", "vbp_tail0", 0.4), ("vcm_lo", "vcm_lo", 0.4), ("vbn_cm", "vbn_cm", 0.4),
                            ("pd_b", "pd_b", 0.4), ("pd", "pd", 0.4), ("vdd", "vdd", 1.2), ("vss", "vss", 1.2),
                            ("vbp_casc", "vbp_casc", 0.4), ("vbn_buf", "vbn_buf", 0.4), ("pd", "pd_east", 0.4)):
        x = COLUMNS[key]
        sheet.label(net, "m3", box(x - width / 2, HEIGHT - 0.5, x + width / 2, HEIGHT))
    sheet.rect("m3", COLUMNS["vbn_gm_east"] - 0.2, 39.0, WIDTH, 39.5)
    sheet.label("vbn_gm", "m3", box(WIDTH - 0.5, 39.0, WIDTH, 39.5))
    return sheet


if __name__ == "__main__":
    write_gds(draw, "fm_bias")
