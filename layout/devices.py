"""Device and wiring functions on the kit's GDS layers, shared by the layout scripts."""

import os

import klayout.db as db

GDS_FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# cut size, cut space, least enclosure, enclosure on one pair of opposite sides (both metals)
CUTS = {
    "mcon": ("li", "m1", 0.17, 0.19, 0.03, 0.06),
    "via1": ("m1", "m2", 0.15, 0.17, 0.055, 0.085),
    "via2": ("m2", "m3", 0.2, 0.2, 0.065, 0.085),
    "via3": ("m3", "m4", 0.2, 0.2, 0.065, 0.09),
}
METALS = ["li", "m1", "m2", "m3", "m4"]

MOS_KINDS = {
    "nfet_01v8": ("nsdm", False),
    "nfet_01v8_lvt": ("nsdm", True),
    "pfet_01v8": ("psdm", False),
    "pfet_01v8_lvt": ("psdm", True),
}

GRID = 5


def nm(value):
    """um to database units on the 5 nm grid."""
    units = int(round(value * 1000))
    if units % GRID:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


def snap(units):
    return units // GRID * GRID


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


class Sheet:
    """A cell with shapes in um, and the metal that each net reaches."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def add(self, layer, shape):
        if isinstance(shape, db.Box) and (shape.width() <= 0 or shape.height() <= 0):
            raise ValueError(f"empty {layer} box in {self.cell.name}")
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def rect(self, layer, x1, y1, x2, y2):
        return self.add(layer, box(x1, y1, x2, y2))

    def pin(self, net, layer, shape):
        self.pins.setdefault(net, []).append((layer, shape))
        return shape

    def terminal(self, net, layer=None):
        """The first shape of a net, on a layer if given."""
        for shape_layer, shape in self.pins[net]:
            if layer is None or shape_layer == layer:
                return shape
        raise KeyError(f"{self.cell.name} has no {layer} shape on {net}")

    def place(self, sheet, x, y, mirror=False, rotation=0):
        """An instance of another sheet; its pins come back in this sheet's coordinates."""
        trans = db.Trans(rotation // 90, mirror, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(sheet.cell.cell_index(), trans))
        return Placed(sheet, trans)

    def label(self, net, layer, shape):
        """A port: pin shape and text on the metal's own purposes."""
        self.pin(net, layer, shape)
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(shape)
        center = shape.center()
        text = db.Text(net, db.Trans(db.Vector(center.x, center.y)))
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(text)
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(text)


class Placed:
    """Pins of a placed sheet."""

    def __init__(self, sheet, trans):
        self.sheet = sheet
        self.trans = trans

    def terminal(self, net, layer=None):
        return self.sheet.terminal(net, layer).transformed(self.trans)

    def terminals(self, net):
        return [shape.transformed(self.trans) for _, shape in self.sheet.pins[net]]

    def bbox(self):
        return self.sheet.cell.bbox().transformed(self.trans)


# cuts and wires

def cut_array(sheet, cut, area, size, space, margin_x, margin_y=None):
    """Cuts centred in a box (database units); returns the box that they span."""
    margin_y = margin_x if margin_y is None else margin_y
    size, space = nm(size), nm(space)
    pitch = size + space
    spans = []
    for low, high, margin in ((area.left, area.right, nm(margin_x)), (area.bottom, area.top, nm(margin_y))):
        room = high - low - 2 * margin
        count = (room + space) // pitch
        if count < 1:
            raise ValueError(f"no room for {cut} in {sheet.cell.name} at {area}")
        start = low + margin + snap((room - count * size - (count - 1) * space) // 2)
        spans.append((start, count))
    (x0, nx), (y0, ny) = spans
    layer = sheet.layer(cut)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            sheet.cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))
    return db.Box(x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size)


def um(units):
    return units / 1000.0


# devices

def mosfet(layout, name, kind, l, finger_w, pattern, devices, dummies=0, field_dummies=False,
           order=None, offset=0.4, track=0.5, space=0.3, straps=None, contacted=None, gap=0.8):
    """A row of fingers on shared diffusion.

    pattern names each finger's device (for example "AABBBBAA") and a space starts a new
    diffusion island; devices maps a name to (drain, gate, source). Every strip between two
    fingers is shared, so the drain and source areas follow the kit's nf formula. Dummy fingers
    at the ends of each island have their gate tied to the outer strip; field dummies are poly
    fingers on the field beside each island, for rows whose outer strips must not grow. Gates
    are contacted above the row, strips are strapped down to one metal 2 track a net below it
    (ranked by order). A net given "li" in straps reaches its track in local interconnect and
    meets metal 1 only at the via, which lowers its coupling to the neighbouring strips.
    contacted limits a net's contacts to that length (um) of its strips at the track's end.
    """
    implant, lvt = MOS_KINDS[kind]
    length, width_strip = nm(l), nm(0.29)
    top = nm(finger_w)
    sheet = Sheet(layout, name)

    # strip nets and gates, island by island; a dummy gate is None
    islands = []
    for word in pattern.split():
        nets = [devices[word[0]][2]]
        for key in word:
            drain, gate, source = devices[key]
            if nets[-1] == source:
                nets.append(drain)
            elif nets[-1] == drain:
                nets.append(source)
            else:
                raise ValueError(f"{name}: a finger on {drain}/{source} cannot share a strip on {nets[-1]}")
        gates = [devices[key][1] for key in word]
        nets = [nets[0]] * dummies + nets + [nets[-1]] * dummies
        gates = [None] * dummies + gates + [None] * dummies
        islands.append((nets, gates))

    # strips (net, x1, x2, contact x) and fingers (gate, x1, x2) along the row
    strips, fingers, groups, edges = [], [], [], []
    x = 0
    for index, (nets, gates) in enumerate(islands):
        if index:
            x += nm(gap)
        start = x
        first = len(fingers)
        for position, net in enumerate(nets):
            strips.append([net, x, x + width_strip])
            x += width_strip
            if position < len(gates):
                fingers.append((gates[position], x, x + length))
                x += length
        sheet.add("diff", db.Box(start, 0, x, top))
        edges.append((start, x))

        # contact columns keep 0.055 um from the gates
        strips[-len(nets)].append(fingers[first][1] - nm(0.225))
        for item in strips[-len(nets) + 1:-1]:
            item.append((item[1] + item[2]) // 2 - nm(0.085))
        strips[-1].append(fingers[-1][2] + nm(0.055))

        # gates in groups of one net; each end's dummies are one group
        for position, gate in enumerate(gates):
            finger = first + position
            if position and gate == gates[position - 1]:
                groups[-1][2] = finger
            else:
                groups.append([gate, finger, finger, len(strips) - len(nets) + (0 if position < dummies else len(nets) - 1)])
    width = x
    sheet.add(implant, db.Box(-nm(0.125), -nm(0.125), width + nm(0.125), top + nm(0.125)))
    if lvt:
        sheet.add("lvtn", db.Box(fingers[0][1] - nm(0.18), -nm(0.18), fingers[-1][2] + nm(0.18), top + nm(0.18)))

    # field dummies 0.075 um off the diffusion, one shared in each gap
    if field_dummies:
        clear = nm(0.075)
        places = [edges[0][0] - clear - length, edges[-1][1] + clear]
        places += [(right + left - length) // 2 for (_, right), (left, _) in zip(edges, edges[1:])]
        for place in places:
            sheet.add("poly", db.Box(place, -nm(0.13), place + length, top + nm(0.13)))

    # gate bars, contacts and pads; dummies are tied to their outer strip in li
    bar_low, bar_high = top + nm(0.155), top + nm(0.485)
    bars, pads = [], []
    for gate, start, stop, outer_strip in groups:
        x1, x2 = fingers[start][1], fingers[stop][2]
        if x2 - x1 < nm(0.33):
            if gate is None and strips[outer_strip][1] < x1:
                x1 = x2 - nm(0.33)
            elif gate is None:
                x2 = x1 + nm(0.33)
            else:
                middle = (x1 + x2) // 2
                x1, x2 = middle - nm(0.165), middle + nm(0.165)
        if bars and x1 - bars[-1] < nm(0.21):
            raise ValueError(f"{name}: gate bars closer than the poly space at L {l}")
        bars.append(x2)
        reach = (min(reach[0], x1), max(reach[1], x2)) if bars[1:] else (x1, x2)
        for _, fx1, fx2 in fingers[start:stop + 1]:
            sheet.add("poly", db.Box(fx1, -nm(0.13), fx2, bar_low))
        bar = sheet.add("poly", db.Box(x1, bar_low, x2, bar_high))
        contacts = cut_array(sheet, "licon", bar, 0.17, 0.17, 0.08)
        li_bar = db.Box(contacts.left - nm(0.08), contacts.bottom, contacts.right + nm(0.08), contacts.top)
        if gate is None:
            column = strips[outer_strip][3]
            li_bar += db.Box(column, li_bar.bottom, column + nm(0.17), li_bar.top)
            sheet.add("li", li_bar)
            sheet.add("li", db.Box(column, top - nm(0.2), column + nm(0.17), li_bar.top))
            continue
        sheet.add("li", li_bar)
        cuts = cut_array(sheet, "mcon", li_bar, 0.17, 0.19, 0.0)
        pads.append((gate, sheet.add("m1", db.Box(cuts.left - nm(0.06), cuts.bottom - nm(0.03),
                                                  cuts.right + nm(0.06), cuts.top + nm(0.03)))))
    sheet.add("npc", db.Box(reach[0] - nm(0.02), top + nm(0.135), reach[1] + nm(0.02), top + nm(0.505)))

    gate_nets = [net for net, _ in pads]
    if len(gate_nets) == len(set(gate_nets)):
        # one pad a gate net: the pads are the pins
        for gate, pad in pads:
            sheet.pin(gate, "m1", pad)
    else:
        # one metal 2 track a gate net above the row
        for rank, gate in enumerate(dict.fromkeys(gate_nets)):
            low = top + nm(0.735) + rank * (nm(track) + nm(0.3))
            members = [pad for net, pad in pads if net == gate]
            rail = sheet.add("m2", db.Box(members[0].left, low, members[-1].right, low + nm(track)))
            sheet.pin(gate, "m2", rail)
            for pad in members:
                middle = pad.center().x
                stub = sheet.add("m1", db.Box(middle - nm(0.13), pad.bottom, middle + nm(0.13), rail.top))
                cut_array(sheet, "via1", db.Box(stub.left, rail.bottom, stub.right, rail.top), 0.15, 0.17, 0.055, 0.085)

    # strips: contacts, then straps down to one track a net
    names = list(dict.fromkeys((order or []) + [item[0] for item in strips]))
    lows = {net: -nm(offset) - nm(track) - rank * (nm(track) + nm(space)) for rank, net in enumerate(names)}
    spans = {}
    for net, _, _, column in strips:
        contact_top = min(top, nm((contacted or {}).get(net, finger_w)))
        contacts = cut_array(sheet, "licon", db.Box(column, 0, column + nm(0.17), contact_top), 0.17, 0.17, 0.0, 0.12)
        middle = column + nm(0.085)
        low = lows[net]
        landing = db.Box(middle - nm(0.13), low, middle + nm(0.13), low + nm(track))
        if (straps or {}).get(net) == "li":
            sheet.add("li", db.Box(contacts.left, low, contacts.right, contacts.top + nm(0.08)))
            cut_array(sheet, "mcon", db.Box(contacts.left, low, contacts.right, low + nm(track)), 0.17, 0.19, 0.0)
            strap = sheet.add("m1", landing)
        else:
            li_strap = sheet.add("li", db.Box(contacts.left, contacts.bottom - nm(0.08), contacts.right, contacts.top + nm(0.08)))
            cuts = cut_array(sheet, "mcon", li_strap, 0.17, 0.19, 0.0)
            strap = sheet.add("m1", db.Box(landing.left, low, landing.right, cuts.top + nm(0.06)))
        cut_array(sheet, "via1", landing, 0.15, 0.17, 0.055, 0.085)
        spans.setdefault(net, []).append(strap)
    for net, members in spans.items():
        rail = sheet.add("m2", db.Box(members[0].left, lows[net], members[-1].right, lows[net] + nm(track)))
        sheet.pin(net, "m2", rail)
    return sheet


def tap_ring(layout, name, kind, x1, y1, x2, y2, width=0.29):
    """A tap ring whose inner edge is the box given, strapped in li and metal 1.

    kind "n" is an n-well tap with its well, "p" a substrate tap.
    """
    sheet = Sheet(layout, name)
    implant = "nsdm" if kind == "n" else "psdm"
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    region = db.Region()
    for side in sides:
        region.insert(box(*side))
    region.merge()
    sheet.add("tap", region)
    sheet.add("li", region)
    sheet.add(implant, region.sized(nm(0.125)))
    m1 = sheet.add("m1", region)
    if kind == "n":
        sheet.rect("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    for index, side in enumerate(sides):
        area = box(*side)
        if index < 2:
            cut_array(sheet, "licon", area, 0.17, 0.17, 0.12, 0.06)
            cut_array(sheet, "mcon", area, 0.17, 0.19, 0.06, 0.03)
        else:
            area = db.Box(area.left, area.bottom + nm(0.17), area.right, area.top - nm(0.17))
            cut_array(sheet, "licon", area, 0.17, 0.17, 0.06, 0.12)
            cut_array(sheet, "mcon", area, 0.17, 0.19, 0.03, 0.06)
    sheet.pin("body", "m1", m1)
    return sheet


def res_high_po(layout, name, w, l, count=1, gap=0.3, dummies=False):
    """count res_high_po side by side under shared markers; pins top0, bottom0, top1, ...

    dummies adds a strip of the same poly at each side with no resistor marker and no
    contacts, so it is a floating piece of p+ poly that etches like the resistors beside it.
    """
    sheet = Sheet(layout, name)
    head = 2.08
    half = l / 2 + head
    pitch = w + gap
    first = 1 if dummies else 0
    strips = count + 2 * first
    for index in range(count):
        x1 = (index + first) * pitch
        x2 = x1 + w
        sheet.rect("poly", x1, -half, x2, half)
        sheet.rect("polyres", x1, -l / 2, x2, l / 2)
        for sign, end in ((1, "top"), (-1, "bottom")):
            near, far = sign * l / 2, sign * (l / 2 + 2.0)
            # a strip of 0.69 um or less takes the kit's single centred slot
            slots = max(1, int((nm(w) - nm(0.53) + nm(0.52)) // nm(0.71)))
            start = x1 + um(snap((nm(w) - slots * nm(0.19) - (slots - 1) * nm(0.52)) // 2))
            for slot in range(slots):
                sx = round(start + slot * 0.71, 3)
                sheet.rect("licon", sx, near, sx + 0.19, far)
            li_pad = sheet.rect("li", x1, near - sign * 0.08, x2, sign * half)
            cut_array(sheet, "mcon", li_pad, 0.17, 0.19, 0.08)
            m1 = sheet.rect("m1", x1 + 0.02, near - sign * 0.025, x2 - 0.02, sign * (half - 0.06))
            sheet.pin(f"{end}{index}", "m1", m1)
    if dummies:
        for index in (0, strips - 1):
            sheet.rect("poly", index * pitch, -half, index * pitch + w, half)
    right = strips * w + (strips - 1) * gap
    # the marker is 1.27 um wide at least (rpm.1a), which a lone narrow strip does not reach
    margin = max(0.2, um(-(-(nm(1.27) - nm(right)) // (2 * GRID)) * GRID))
    sheet.rect("rpm", -margin, -half - 0.2, right + margin, half + 0.2)
    sheet.rect("psdm", -0.11, -half - 0.11, right + 0.11, half + 0.11)
    sheet.rect("npc", -0.095, -half - 0.095, right + 0.095, half + 0.095)
    return sheet


def mim(layout, name, w, l):
    """cap_mim_m3_1: top plate on metal 4 (pin top), bottom plate on metal 3 (pin bottom)."""
    sheet = Sheet(layout, name)
    sheet.rect("capm", 0, 0, w, l)
    bottom = sheet.rect("m3", -0.2, -0.2, w + 0.2, l + 0.2)
    top = sheet.rect("m4", 0.195, 0.195, w - 0.195, l - 0.195)
    cut_array(sheet, "via3", box(0, 0, w, l), 0.2, 0.2, 0.3)
    sheet.pin("top", "m4", top)
    sheet.pin("bottom", "m3", bottom)
    return sheet


def ring(sheet, name, kind, x1, y1, x2, y2):
    """A tap ring placed with its inner edge on a box of the sheet (um)."""
    return sheet.place(tap_ring(sheet.layout, name, kind, 0, 0, x2 - x1, y2 - y1), x1, y1)


def stretch(sheet, layer, shape, x1=None, y1=None, x2=None, y2=None):
    """A terminal's box with some edges moved (um), drawn on layer."""
    piece = db.Box(shape.left if x1 is None else nm(x1), shape.bottom if y1 is None else nm(y1),
                   shape.right if x2 is None else nm(x2), shape.top if y2 is None else nm(y2))
    return sheet.add(layer, piece)


def stack(sheet, x1, y1, x2, y2, bottom, top, pad=None):
    """Vias from bottom to top metal over a box; the upper metals may be drawn larger (pad, um)."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    inner = box(x1, y1, x2, y2)
    outer = inner if pad is None else inner.enlarged(nm(pad), nm(pad))
    for index, (lower, upper) in enumerate(zip(levels, levels[1:])):
        cut = next(name for name, spec in CUTS.items() if spec[:2] == (lower, upper))
        _, _, size, space, least, one_way = CUTS[cut]
        area = inner if index == 0 else outer
        sheet.add(lower, area)
        sheet.add(upper, outer)
        if area.width() < area.height():
            cut_array(sheet, cut, area, size, space, least, one_way)
        else:
            cut_array(sheet, cut, area, size, space, one_way, least)


def centroid_pattern(fingers):
    """Two devices of fingers each as A B B A in pairs of fingers, so every drain strip is one device's."""
    return "".join("ABBA"[unit % 4] * 2 for unit in range(fingers))


def extent(sheet, layer):
    """Bounding box of one layer of a sheet (database units)."""
    return sheet.cell.bbox_per_layer(sheet.layer(layer))


def centred(sheet, layer):
    """x (um, on the grid) that centres a sheet's layer on x = 0."""
    area = extent(sheet, layer)
    return -um(snap((area.left + area.right) // 2))


def write_gds(draw, name):
    """Draw one block into a layout of its own and write it to build/gds/NAME.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(GDS_FOLDER, exist_ok=True)
    layout.write(os.path.join(GDS_FOLDER, name + ".gds"))

