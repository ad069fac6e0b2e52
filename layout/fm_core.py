"""Draws the fallow-mixer core from the kit's GDS layers into build/gds/fm_core.gds."""

import klayout.db as db

from devices import (Sheet, box, centred, centroid_pattern, cut_array, extent, mim, mosfet, nm, res_high_po,
                     ring, snap, stack, stretch, um, write_gds)

# LO stage sizes, um
TAIL_L, TAIL_W, TAIL_NF = 0.5, 102.48, 24
TRIM_L, TRIM_W, TRIM_NF = 0.5, 59.64, 28
PAIR_L, PAIR_W, PAIR_NF = 0.15, 120.0, 12
CASC_L, CASC_W, CASC_NF = 0.35, 120.0, 12
CLAMP_L, CLAMP_W = 0.5, 2.0
LOAD_W, LOAD_L = 5.7, 8.73
BLEED_CAP_W, BLEED_CAP_L = 30.0, 30.0

# transconductor, quad and IF load sizes, um
GM_L, GM_W, GM_NF, GM_DUMMIES = 0.25, 120.0, 50, 2
GM_CLAMP_L, GM_CLAMP_W = 0.5, 0.42
QUAD_L, QUAD_W, QUAD_NF = 0.42, 20.0, 2
IF_RES_W, IF_RES_L = 2.85, 17.86
IF_CAP_W, IF_CAP_L = 12.0, 12.0

# LO stage outline (inner edge of its substrate ring) and the core's width, um
LO_W, LO_H = 48.4, 49.7
CORE_W = 162.0

# Strip tracks of the transconductor and the quad, um. The quad's four tracks sit just above
# the transconductor's three, and each stage's cs track arrives between csp and csn.
TRACK_OFFSET, TRACK, TRACK_SPACE = 0.15, 0.34, 0.6
TRACK_PITCH = TRACK + TRACK_SPACE
QUAD_TOP = 30.5
QUAD_Y = QUAD_TOP - QUAD_W / QUAD_NF
GM_Y = QUAD_Y - 2 * (TRACK_OFFSET + TRACK) - 5 * TRACK_PITCH - TRACK_SPACE
CASC_Y = GM_Y + 1.5 * TRACK_PITCH

# Drains on cs (transconductor and cascode) are contacted only this far from the track's end, um.
# A series resistance at a current-source drain costs nothing, and the short li column couples
# far less to the strips beside it.
CS_CONTACT = 0.45


def lo_amp(layout):
    """fm_lo_amp, side A: outputs and cs leave on the right, which faces the axis."""
    sheet = Sheet(layout, "fm_lo_amp")
    edge_right, edge_bottom, edge_top = LO_W + 0.29, -0.29, LO_H + 0.29

    # devices
    fixed_tail = mosfet(layout, "fm_lo_amp_xtm", "pfet_01v8", TAIL_L, TAIL_W / TAIL_NF, "A" * TAIL_NF,
                        {"A": ("tail", "vbp_tail0", "vdd")}, order=["vdd", "tail"])
    trim_tail = mosfet(layout, "fm_lo_amp_xtt", "pfet_01v8", TRIM_L, TRIM_W / TRIM_NF, "A" * TRIM_NF,
                       {"A": ("tail", "vbp_tail", "vdd")}, order=["vdd", "tail"])
    # The pair's drains reach their tracks in li and stop 0.4 um short of the gate bars: metal 1 straps
    # beside the tail strips would add several fF to the quad gates' load.
    pair = mosfet(layout, "fm_lo_amp_xpair", "pfet_01v8", PAIR_L, PAIR_W / PAIR_NF, centroid_pattern(PAIR_NF),
                  {"A": ("outn", "inp", "tail"), "B": ("outp", "inn", "tail")}, order=["outn", "tail", "outp"],
                  track=0.32, straps={"outn": "li", "outp": "li"}, contacted={"outn": 9.6, "outp": 9.6})
    cascode = mosfet(layout, "fm_lo_amp_xcas", "pfet_01v8_lvt", CASC_L, CASC_W / CASC_NF, "A" * CASC_NF,
                     {"A": ("cs", "vbp_casc", "vbl")}, order=["cs", "vbl"], offset=TRACK_OFFSET, track=TRACK,
                     space=TRACK_SPACE, straps={"cs": "li", "vbl": "li"}, contacted={"cs": CS_CONTACT})
    clamp = mosfet(layout, "fm_lo_amp_xcl", "nfet_01v8", CLAMP_L, CLAMP_W, "A", {"A": ("vbl", "pd", "vss")},
                   order=["vss", "vbl"])
    loads = res_high_po(layout, "fm_lo_amp_xrl", LOAD_W, LOAD_L, 2)
    bleed_cap = mim(layout, "fm_lo_amp_xcb", BLEED_CAP_W, BLEED_CAP_L)

    # placement; the cascode's cs track lines up with the transconductor's cs tracks
    xcb = sheet.place(bleed_cap, 1.2, 1.2)
    xcas = sheet.place(cascode, 38.7, CASC_Y, mirror=True)
    xtm = sheet.place(fixed_tail, 2.4, 34.6)
    xtt = sheet.place(trim_tail, 2.4, 41.3)
    xpair = sheet.place(pair, 36.08, 36.1)
    xrl = sheet.place(loads, 35.6, 25.35)
    xcl = sheet.place(clamp, 34.4, 4.4, mirror=True)

    # wells and ties
    ring(sheet, "fm_lo_amp_ring", "p", 0, 0, LO_W, LO_H)
    tail_ring = ring(sheet, "fm_lo_amp_tail_ring", "n", 1.25, 32.6, 25.2, 44.3)
    pair_ring = ring(sheet, "fm_lo_amp_pair_ring", "n", 35.58, 33.1, 47.2, 48.5)
    casc_ring = ring(sheet, "fm_lo_amp_casc_ring", "n", 38.25, CASC_Y - 10.8, 47.2, CASC_Y + 2.0)
    clamp_ring = ring(sheet, "fm_lo_amp_clamp_ring", "p", 33.5, 1.3, 36.1, 6.7)

    # vdd: tail sources to their well ring, then up to the top edge
    left_side = tail_ring.terminal("body").bbox()
    for part in (xtm, xtt):
        track = part.terminal("vdd")
        stretch(sheet, "m2", track, x1=um(left_side.left))
        stack(sheet, um(left_side.left), um(track.bottom), um(left_side.left) + 0.29, um(track.top), "m1", "m2")
    stack(sheet, 11.6, 44.3, 12.4, 44.59, "m1", "m3", pad=0.1)
    sheet.rect("m3", 11.5, 44.2, 12.5, edge_top)
    sheet.label("vdd", "m3", box(11.5, LO_H, 12.5, edge_top))

    # tail: both tail drains to the pair's sources and well
    low_tail, high_tail = xtm.terminal("tail"), xtt.terminal("tail")
    pair_tail = xpair.terminal("tail")
    stretch(sheet, "m2", low_tail, x2=34.5)
    sheet.rect("m2", 34.0, um(low_tail.bottom), 34.5, um(pair_tail.top))
    stretch(sheet, "m2", pair_tail, x1=34.0)
    stack(sheet, 21.6, um(low_tail.bottom), 22.4, um(low_tail.top), "m2", "m3")
    stack(sheet, 21.6, um(high_tail.bottom), 22.4, um(high_tail.top), "m2", "m3")
    sheet.rect("m3", 21.6, um(low_tail.bottom), 22.4, um(high_tail.top))
    pair_side = pair_ring.terminal("body").bbox()
    stack(sheet, um(pair_side.left), um(pair_tail.bottom), um(pair_side.left) + 0.29, um(pair_tail.top), "m1", "m2")

    # tail gates up to the top edge
    for part, net, x in ((xtm, "vbp_tail0", 1.75), (xtt, "vbp_tail", 2.55)):
        bus = part.terminal(net)
        middle = um(bus.center().y)
        stretch(sheet, "m1", bus, x1=1.6)
        stack(sheet, x, middle - 0.2, x + 0.4, middle + 0.2, "m1", "m3")
        sheet.rect("m3", x, middle - 0.2, x + 0.4, edge_top)
        sheet.label(net, "m3", box(x, LO_H, x + 0.4, edge_top))

    # inputs up to the top edge
    for net, x in (("inp", 40.2), ("inn", 45.8)):
        track = xpair.terminal(net)
        stack(sheet, x - 0.2, um(track.bottom) - 0.05, x + 0.2, um(track.top) + 0.05, "m2", "m3")
        sheet.rect("m3", x - 0.2, um(track.bottom), x + 0.2, edge_top)
        sheet.label(net, "m3", box(x - 0.2, LO_H, x + 0.2, edge_top))

    # outputs: both tracks run from one x to the right edge, each dropping in metal 3 onto its load below the well
    outn, outp = xpair.terminal("outn"), xpair.terminal("outp")
    start = um(outn.left)
    for net, track, head, x in (("outn", outn, xrl.terminal("top0"), 40.6), ("outp", outp, xrl.terminal("top1"), 44.4)):
        stretch(sheet, "m2", track, x1=start, x2=edge_right)
        stack(sheet, x - 0.2, um(track.bottom) - 0.05, x + 0.2, um(track.top) + 0.05, "m2", "m3")
        level = um(head.top) - 0.5
        stack(sheet, x - 0.2, level - 0.4, x + 0.2, level, "m1", "m3")
        sheet.rect("m3", x - 0.2, level - 0.4, x + 0.2, um(track.top))
        sheet.label(net, "m2", box(LO_W, um(track.bottom), edge_right, um(track.top)))

    # vbl: loads, cascode sources, clamp, bleed capacitor
    vbl = xcas.terminal("vbl")
    for end in ("bottom0", "bottom1"):
        head = xrl.terminal(end)
        middle = um(head.center().x)
        stack(sheet, middle - 0.6, um(head.bottom) + 0.2, middle + 0.6, um(head.top) - 0.2, "m1", "m2")
        sheet.rect("m2", middle - 0.6, um(vbl.bottom), middle + 0.6, um(head.top) - 0.2)
    stretch(sheet, "m2", vbl, x1=32.7)
    stack(sheet, 32.8, um(vbl.bottom), 33.4, um(vbl.top), "m2", "m4", pad=0.1)
    plate = xcb.terminal("top")
    sheet.rect("m4", um(plate.right) - 0.5, um(vbl.bottom), 33.4, um(vbl.top))
    clamp_drain = xcl.terminal("vbl")
    middle = um(clamp_drain.center().x)
    sheet.rect("m2", middle - 0.25, um(clamp_drain.bottom), middle + 0.25, um(vbl.top))

    # cascode well on vbl, tied where the track meets the ring's left side
    casc_side = casc_ring.terminal("body").bbox()
    well_tie = xcas.terminal("vbl")
    stretch(sheet, "m2", well_tie, x1=um(casc_side.left))
    stack(sheet, um(casc_side.left), um(well_tie.bottom), um(casc_side.left) + 0.29, um(well_tie.top), "m1", "m2")

    # cs to the right edge
    cs = xcas.terminal("cs")
    stretch(sheet, "m2", cs, x2=edge_right)
    sheet.label("cs", "m2", box(LO_W, um(cs.bottom), edge_right, um(cs.top)))

    # cascode gate to the bottom edge
    bus = xcas.terminal("vbp_casc")
    stack(sheet, 39.2, um(bus.bottom) - 0.1, 39.6, um(bus.top), "m1", "m2")
    sheet.rect("m2", 39.2, edge_bottom, 39.6, um(bus.top))
    sheet.label("vbp_casc", "m2", box(39.2, edge_bottom, 39.6, 0.0))

    # clamp: source to its ring and on to the substrate ring, gate to the bottom edge
    source = xcl.terminal("vss")
    clamp_side = clamp_ring.terminal("body").bbox()
    stretch(sheet, "m2", source, x1=um(clamp_side.left))
    stack(sheet, um(clamp_side.left), um(source.bottom), um(clamp_side.left) + 0.29, um(source.top), "m1", "m2")
    sheet.rect("m1", um(clamp_side.left), 0.0, um(clamp_side.left) + 0.8, um(clamp_side.bottom))
    gate = xcl.terminal("pd")
    middle = um(gate.center().x)
    stack(sheet, middle - 0.2, um(gate.bottom) - 0.1, middle + 0.2, um(gate.top), "m1", "m2")
    sheet.rect("m2", middle - 0.2, edge_bottom, middle + 0.2, um(gate.top))
    sheet.label("pd", "m2", box(middle - 0.2, edge_bottom, middle + 0.2, 0.0))

    # vss: capacitor bottom plate to the substrate ring
    plate = xcb.terminal("bottom")
    stack(sheet, 3.0, edge_bottom, 29.0, 0.0, "m1", "m3", pad=0.1)
    sheet.rect("m3", um(plate.left), edge_bottom - 0.1, um(plate.right), um(plate.bottom))
    sheet.label("vss", "m1", box(10.0, edge_bottom, 20.0, 0.0))
    return sheet


def transconductor(layout):
    """fm_gm: the pair in one row, gates below and strips above, with a power-down clamp at each end.

    The diffusion's top edge is y = 0 and the row is centred on x = 0.
    """
    sheet = Sheet(layout, "fm_gm")
    tracks = {"order": ["vss", "csp", "csn"], "offset": TRACK_OFFSET, "track": TRACK, "space": TRACK_SPACE,
              "straps": dict.fromkeys(("vss", "csp", "csn"), "li"),
              "contacted": dict.fromkeys(("csp", "csn"), CS_CONTACT)}
    pair = mosfet(layout, "fm_gm_pair", "nfet_01v8", GM_L, GM_W / GM_NF, centroid_pattern(GM_NF),
                  {"A": ("csp", "gp", "vss"), "B": ("csn", "gn", "vss")}, dummies=GM_DUMMIES, **tracks)
    clamp_p = mosfet(layout, "fm_gm_xclp", "nfet_01v8", GM_CLAMP_L, GM_CLAMP_W, "A",
                     {"A": ("csp", "pd", "vss")}, **tracks)
    clamp_n = mosfet(layout, "fm_gm_xcln", "nfet_01v8", GM_CLAMP_L, GM_CLAMP_W, "A",
                     {"A": ("csn", "pd", "vss")}, **tracks)

    # each clamp's cs strip faces the row
    half = um(extent(pair, "diff").width()) / 2
    clamp_w = um(extent(clamp_p, "diff").width())
    xpair = sheet.place(pair, -half, 0, mirror=True)
    xclp = sheet.place(clamp_p, -half - 0.8 - clamp_w, 0, mirror=True)
    xcln = sheet.place(clamp_n, half + 0.8 + clamp_w, 0, rotation=180)

    # vss bus along the row, cs tracks out to the clamps
    low, high = xclp.terminal("vss"), xcln.terminal("vss")
    sheet.pin("vss", "m2", sheet.add("m2", db.Box(low.left, low.bottom, high.right, low.top)))
    csp, csn = xpair.terminal("csp"), xpair.terminal("csn")
    sheet.pin("csp", "m2", sheet.add("m2", db.Box(xclp.terminal("csp").left, csp.bottom, csp.right, csp.top)))
    sheet.pin("csn", "m2", sheet.add("m2", db.Box(csn.left, csn.bottom, xcln.terminal("csn").right, csn.top)))
    for net in ("gp", "gn"):
        sheet.pin(net, "m2", xpair.terminal(net))
    for part in (xclp, xcln):
        sheet.pin("pd", "m1", part.terminal("pd"))
    return sheet


def quad(layout):
    """fm_quad: pair A then pair B in one row (ifp on the outer devices, ifn on the inner), cs tracks nearest."""
    return mosfet(layout, "fm_quad", "nfet_01v8_lvt", QUAD_L, QUAD_W / QUAD_NF, "AABB CCDD",
                  {"A": ("ifp", "qap", "csp"), "B": ("ifn", "qan", "csp"),
                   "C": ("ifn", "qbp", "csn"), "D": ("ifp", "qbn", "csn")},
                  field_dummies=True, order=["csp", "csn", "ifp", "ifn"], offset=TRACK_OFFSET, track=TRACK,
                  space=TRACK_SPACE, straps=dict.fromkeys(("csp", "csn", "ifp", "ifn"), "li"), gap=0.57)


def if_load(layout):
    """fm_ifload: both R_IF between dummy strips, centred on x = 0, with a MIM on each side.

    The poly's lower edge is y = 0, and the capacitors sit level with the resistors' lower heads.
    """
    sheet = Sheet(layout, "fm_ifload")
    resistors = res_high_po(layout, "fm_ifload_xr", IF_RES_W, IF_RES_L, 2, dummies=True)
    capacitor = mim(layout, "fm_ifload_xc", IF_CAP_W, IF_CAP_L)
    poly = extent(resistors, "poly")
    span = um(poly.width())
    xr = sheet.place(resistors, -span / 2, um(poly.height()) / 2)
    plates = [sheet.place(capacitor, -span / 2 - 1.0 - IF_CAP_W, 0),
              sheet.place(capacitor, span / 2 + 1.0, 0)]

    # each resistor's lower head to its capacitor's top plate in metal 4
    for index, (net, plate) in enumerate(zip(("ifp", "ifn"), plates)):
        head = xr.terminal(f"bottom{index}")
        middle, level = um(snap(head.center().x)), um(snap(head.center().y))
        stack(sheet, middle - 0.3, level - 0.3, middle + 0.3, level + 0.3, "m1", "m4")
        top = plate.terminal("top")
        reach = (um(top.right) - 0.5, middle) if index == 0 else (middle, um(top.left) + 0.5)
        sheet.rect("m4", reach[0], level - 0.3, reach[1], level + 0.3)
        sheet.pin(net, "m3", box(middle - 0.3, level - 0.3, middle + 0.3, level + 0.3))
        sheet.pin("vdd", "m1", xr.terminal(f"top{index}"))
        sheet.pin("vss", "m3", plate.terminal("bottom"))
    return sheet


def draw(layout):
    """fm_core as a cell of layout, with its ports labelled."""
    stage = lo_amp(layout)
    core = Sheet(layout, "fm_core")
    axis = CORE_W / 2

    # stage B mirrors stage A about the core's axis
    stages = [core.place(stage, 0.415, 0), core.place(stage, CORE_W - 0.415, 0, mirror=True, rotation=180)]

    # centre: transconductor, quad above it, IF load on top
    xgm = core.place(transconductor(layout), axis, GM_Y)
    switches = quad(layout)
    xquad = core.place(switches, axis + centred(switches, "diff"), QUAD_Y)

    # substrate ring around the transconductor and the quad, its top clear of the LO tracks, bridged to both stage rings
    inner = xgm.bbox() + xquad.bbox()
    ring_top = um(max(part.terminal("outn").top for part in stages)) + 0.7
    centre_ring = ring(core, "fm_core_ring", "p", um(inner.left) - 0.4, um(inner.bottom) - 0.4,
                       um(inner.right) + 0.4, ring_top).terminal("body").bbox()
    xload = core.place(if_load(layout), axis, um(centre_ring.top) + 0.8)
    low = um(centre_ring.bottom) + 1.0
    core.add("m1", db.Box(stages[0].bbox().right - nm(0.29), nm(low), centre_ring.left + nm(0.29), nm(low + 1.0)))
    core.add("m1", db.Box(centre_ring.right - nm(0.29), nm(low), stages[1].bbox().left + nm(0.29), nm(low + 1.0)))
    core.label("vss", "m1", box(axis - 5.0, um(centre_ring.bottom), axis + 5.0, um(centre_ring.bottom) + 0.29))

    # transconductor's vss bus onto the ring's sides
    bus = xgm.terminal("vss")
    core.add("m2", db.Box(centre_ring.left, bus.bottom, centre_ring.right, bus.top))
    for x in (um(centre_ring.left), um(centre_ring.right) - 0.29):
        stack(core, x, um(bus.bottom), x + 0.29, um(bus.top), "m1", "m2")

    # cs: each stage's track steps onto its rail beside the stage
    for part, net in zip(stages, ("csp", "csn")):
        track, rail = part.terminal("cs"), xgm.terminal(net)
        edge = track.right if track.right < nm(axis) else track.left
        core.add("m2", db.Box(edge - nm(0.5), min(rail.bottom, track.bottom), edge + nm(0.5), max(rail.top, track.top)))
        core.add("m2", db.Box(min(edge, rail.left), rail.bottom, max(edge, rail.right), rail.top))

    # quad's cs tracks down to the transconductor's in metal 3
    for net, offset in (("csp", -3.0), ("csn", 3.0)):
        upper, lower = xquad.terminal(net), xgm.terminal(net)
        x = axis + offset
        stack(core, x - 0.25, um(upper.bottom), x + 0.25, um(upper.top), "m2", "m3")
        stack(core, x - 0.25, um(lower.bottom), x + 0.25, um(lower.top), "m2", "m3")
        core.rect("m3", x - 0.25, um(lower.bottom), x + 0.25, um(upper.top))

    # LO outputs: each stage's two tracks end at one x, each gate pad stubbed up to its own track. The lower
    # output steps 1.6 um down at the stage's edge, away from the upper one, to cut their coupling.
    for part, side in zip(stages, ("a", "b")):
        pads = {output: xquad.terminal(f"q{side}{output[-1]}") for output in ("outp", "outn")}
        ends = [pad.center().x for pad in pads.values()]
        inner_end = max(ends) + nm(0.13) if side == "a" else min(ends) - nm(0.13)
        for output, pad in pads.items():
            track = part.terminal(output)
            edge = track.right - nm(0.2) if side == "a" else track.left + nm(0.2)
            drop = nm(1.6) if output == "outp" else 0
            core.add("m2", db.Box(edge - nm(0.16), track.bottom - drop, edge + nm(0.16), track.top))
            track = track.moved(0, -drop)
            core.add("m2", db.Box(min(edge, inner_end), track.bottom, max(edge, inner_end), track.top))
            stub = core.add("m1", db.Box(pad.center().x - nm(0.13), pad.bottom, pad.center().x + nm(0.13), track.top))
            cut_array(core, "via1", db.Box(stub.left, track.bottom, stub.right, track.top), 0.15, 0.17, 0.055, 0.085)

    # IF: ifn's track as long as ifp's, then both up to the load in metal 3 through the gap between the LO tracks
    ifp, ifn = xquad.terminal("ifp"), xquad.terminal("ifn")
    core.add("m2", db.Box(ifp.left, ifn.bottom, ifp.right, ifn.top))
    for net, track, middle in (("ifp", ifp, axis - 0.45), ("ifn", ifn, axis + 0.45)):
        head = xload.terminal(net)
        stack(core, middle - 0.2, um(track.bottom), middle + 0.2, um(track.top), "m2", "m3")
        core.rect("m3", middle - 0.15, um(ifn.bottom), middle + 0.15, um(head.top))
        core.add("m3", head + box(middle - 0.15, um(head.bottom), middle + 0.15, um(head.top)))
        core.label(net, "m3", head)

    # IF capacitors' bottom plates down to the ring
    for plate in xload.terminals("vss"):
        x = um(plate.left) + 1.0
        stack(core, x, um(centre_ring.top) - 0.29, x + 2.0, um(centre_ring.top), "m1", "m3", pad=0.1)
        core.rect("m3", x - 0.1, um(centre_ring.top) - 0.39, x + 2.1, um(plate.bottom) + 0.5)

    # power-down and cascode bias on buses below the core
    pd_drops = [part.terminal("pd") for part in stages]
    for pad in xgm.terminals("pd"):
        middle = um(pad.center().x)
        stack(core, middle - 0.2, um(pad.bottom), middle + 0.2, um(pad.top) + 0.1, "m1", "m2")
        pd_drops.append(core.rect("m2", middle - 0.2, -0.29, middle + 0.2, um(pad.top) + 0.1))
    casc_drops = [part.terminal("vbp_casc") for part in stages]
    for net, drops, low in (("pd", pd_drops, -1.6), ("vbp_casc", casc_drops, -2.4)):
        for drop in drops:
            core.add("m2", db.Box(drop.left, nm(low), drop.right, drop.bottom))
            stack(core, um(drop.left), low, um(drop.right), low + 0.4, "m2", "m3")
        reach = (min(drop.left for drop in drops), max(drop.right for drop in drops))
        core.pin(net, "m3", core.add("m3", db.Box(reach[0], nm(low), reach[1], nm(low + 0.4))))
        core.label(net, "m3", box(axis - 2.0, low, axis + 2.0, low + 0.4))

    # vdd, tail biases and LO inputs on lines above the core
    level = max(LO_H, um(xload.bbox().top)) + 0.8
    for net, port, width in (("vdd", "vdd", 0.6), ("vbp_tail0", "vbp_tail0", 0.4), ("vbp_tail", "vbp_tail", 0.4),
                             ("lgp", "inp", 0.4), ("lgn", "inn", 0.4)):
        columns = [part.terminal(port) for part in stages]
        for column in columns:
            core.add("m3", db.Box(column.left, column.top, column.right, nm(level + width)))
            stack(core, um(column.left), level, um(column.right), level + width, "m2", "m3")
        if net == "vdd":
            for head in xload.terminals("vdd"):
                middle = um(head.center().x)
                core.rect("m1", middle - 0.3, um(head.top) - 0.5, middle + 0.3, level + width)
                stack(core, middle - 0.3, level, middle + 0.3, level + width, "m1", "m2")
        core.pin(net, "m2", core.add("m2", db.Box(columns[0].left, nm(level), columns[1].right, nm(level + width))))
        core.label(net, "m2", box(axis - 2.0, level, axis + 2.0, level + width))
        level += width + 0.4

    # RF gates are labelled on the transconductor's gate tracks
    for net in ("gp", "gn"):
        rail = xgm.terminal(net)
        middle = rail.center().x
        core.label(net, "m2", db.Box(middle - nm(1.0), rail.bottom, middle + nm(1.0), rail.top))
        core.pin(net, "m2", rail)
    return core


if __name__ == "__main__":
    write_gds(draw, "fm_core")
