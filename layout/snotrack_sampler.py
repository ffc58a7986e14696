# snotrack sampler core layout

import os

import pya

# Device sizes, by schematic name
BOOTSTRAP = {
    "xs1": ("nmos", {"w": "10u", "l": "0.13u", "ng": "4"}),
    "xcb": ("cmim", {"w": "24u", "l": "24u"}),
    "xcharge": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "xbottom": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "xcascode": ("nmos", {"w": "4u", "l": "0.13u", "ng": "1"}),
    "xpulldown": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "xtop": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "xinput": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "xrelease": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "xstart": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "xweak": ("rhigh", {"w": "0.5u", "l": "150u", "NumberOfSegments": "3", "SegmentConnection": "Serial"}),
    "xfollow": ("nmos", {"w": "0.3u", "l": "2u", "ng": "1"}),
}
SAMPLER = {
    "xcsp": ("cmim", {"w": "20u", "l": "20u"}),
    "xcsn": ("cmim", {"w": "20u", "l": "20u"}),
    "xdummyp": ("nmos", {"w": "10u", "l": "0.13u", "ng": "4"}),
    "xdummyn": ("nmos", {"w": "10u", "l": "0.13u", "ng": "4"}),
}

# Transistor row, from the centre line outwards: name, source, drain, gate, well
ROW = [
    ("xdummy", "a", "in_other", "vss", None),
    ("xs1", "a", "in", "gate", None),
    ("xinput", "bottom", "in", "gate", None),
    ("xbottom", "vss", "bottom", "phi1b", None),
    ("xfollow", "bottom", "pgate", "gate", None),
    ("xstart", "weak", "pgate", "phi1", None),
    ("xcascode", "cascode", "gate", "vdd", None),
    ("xpulldown", "vss", "cascode", "phi1b", None),
    ("xcharge", "top", "vdd", "gate", "top"),
    ("xtop", "gate", "top", "pgate", "top"),
    ("xrelease", "pgate", "vdd", "phi1", "vdd"),
]

# Track levels above the row (drains and sources) and below it (gates)
# pgate takes the last track below the row, beside weak alone. Beside the gate track, the
# rising gate pushed pgate up through 3.7 fF and held S1 off for 15 ns of track at slow_cold.
# Beside phi1b, the falling phi1b pulled pgate down at track start and put 1.40 V on the top
# PMOS at fast.
UPPER = ["a", "vss", "in_n", "in_p", "gate", "top", "bottom", "cascode", "pgate", "weak", "vdd"]
LOWER = ["gate", "vdd", "phi1", "phi1b", "vss", "weak", "pgate"]
SHARED = {"vdd", "vss", "phi1", "phi1b"}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}

TRACK_WIDTH = 0.5
TRACK_PITCH = 0.95
STUB = 0.2
PAD = 0.29
CUT = 0.19
ROW_GAP = 1.2
WELL_MARGIN = 1.0
RING = 0.5
RING_MARGIN = 1.0
CS_GAP = 2.0

OUTPUT = "build/layout/snotrack_sampler.gds"


def um(text):
    return float(text.rstrip("u"))


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("snotrack_sampler")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.wires = []
        self.variants = {}

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {kind}")
            self.variants[key] = cell
        return self.variants[key]

    def shapes_of(self, cell, layer):
        found = set()
        iterator = cell.begin_shapes_rec(self.layers[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.dbbox().transformed(iterator.dtrans())
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            iterator.next()
        return sorted(found)

    def box(self, layer, left, bottom, right, top, net=None):
        box = pya.DBox(left, bottom, right, top)
        self.top.shapes(self.layers[layer]).insert(box)
        if layer in SPACING:
            self.wires.append((layer, box, net))

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, x, y))

    def check(self):
        # Compare drawn wires of different nets pairwise to find shorts and spacing errors early
        problems = 0
        for index, (layer, box, net) in enumerate(self.wires):
            if net is None:
                continue
            space = SPACING[layer]
            grown = box.enlarged(space - 0.001, space - 0.001)
            for other_layer, other, other_net in self.wires[index + 1:]:
                if other_layer == layer and other_net not in (None, net) and grown.overlaps(other):
                    print(f"conflict on {layer}: {net} {box} against {other_net} {other}")
                    problems += 1
        return problems


class Half:
    """One side of the core, drawn in the frame of the right half and mirrored for the left."""

    def __init__(self, drawing, side):
        self.drawing = drawing
        self.side = side
        self.suffix = "n" if side > 0 else "p"
        self.other = "p" if side > 0 else "n"

    def net(self, generic):
        if generic in SHARED:
            return generic
        if generic == "in":
            return "in" + self.suffix
        if generic == "in_other":
            return "in" + self.other
        if generic == "a":
            return "a" + self.suffix
        if generic == "x":
            return "x" + self.suffix
        return f"{generic}_{self.suffix}"

    def upper_level(self, generic):
        if generic == "in":
            return UPPER.index("in_" + self.suffix)
        if generic == "in_other":
            return UPPER.index("in_" + self.other)
        return UPPER.index(generic)

    def box(self, layer, left, bottom, right, top, generic=None):
        if self.side < 0:
            left, right = -right, -left
        net = None if generic is None else self.net(generic)
        self.drawing.box(layer, left, bottom, right, top, net)

    def place(self, cell, x, y, rotation=0):
        trans = pya.DTrans(rotation, False, pya.DVector(x, y))
        if self.side < 0:
            trans = pya.DTrans(pya.DTrans.M90) * trans
        self.drawing.place(cell, trans)

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, x * self.side, y)

    def via(self, lower, cut, upper, x, y, generic, lower_pad=PAD, upper_pad=PAD):
        half = CUT / 2
        self.box(cut, x - half, y - half, x + half, y + half)
        self.box(lower, x - lower_pad / 2, y - lower_pad / 2, x + lower_pad / 2, y + lower_pad / 2, generic)
        self.box(upper, x - upper_pad / 2, y - upper_pad / 2, x + upper_pad / 2, y + upper_pad / 2, generic)


def mos_terminals(drawing, cell):
    stripes = sorted({(box[0], box[2]) for box in drawing.shapes_of(cell, "Metal1")})
    fingers = sorted({(box[0], box[2]) for box in drawing.shapes_of(cell, "GatPoly")})
    active = drawing.shapes_of(cell, "Activ")
    height = max(box[3] for box in active) - min(box[1] for box in active)
    width = max(box[2] for box in active) - min(box[0] for box in active)
    return stripes, fingers, width, height


def draw_half(drawing, side, geometry):
    half = Half(drawing, side)
    row_top = geometry["row_top"]
    upper_y = geometry["upper_y"]
    lower_y = geometry["lower_y"]

    def upper(generic):
        return upper_y + half.upper_level(generic) * TRACK_PITCH

    def lower(generic):
        return lower_y - LOWER.index(generic) * TRACK_PITCH

    spans_upper, spans_lower = {}, {}

    def reach(spans, generic, x):
        low, high = spans.get(generic, (x, x))
        spans[generic] = (min(low, x), max(high, x))

    # Place the transistor row
    cursor = geometry["row_start"]
    wells = {}
    previous_well = None
    for name, source, drain, gate, well in ROW:
        sizes = SAMPLER["xdummy" + half.suffix] if name == "xdummy" else BOOTSTRAP[name]
        cell = drawing.pcell(*sizes)
        stripes, fingers, width, height = mos_terminals(drawing, cell)
        if well != previous_well:
            cursor += WELL_MARGIN * (2.0 if previous_well and well else 1.5)
        x0 = cursor
        half.place(cell, x0, 0)
        if well:
            low, high = wells.get(well, (x0, x0 + width))
            wells[well] = (min(low, x0), max(high, x0 + width))

        # Tie the source and drain stripes to their tracks
        for index, (left, right) in enumerate(stripes):
            centre = x0 + (left + right) / 2
            generic = source if index % 2 == 0 else drain
            half.box("Metal1", centre - 0.155, height - 0.3, centre + 0.155, height, generic)
            half.via("Metal1", "Via1", "Metal2", centre, height - PAD / 2, generic)
            half.box("Metal2", centre - STUB / 2, height - PAD, centre + STUB / 2, upper(generic) + PAD / 2, generic)
            half.via("Metal2", "Via2", "Metal3", centre, upper(generic), generic)
            reach(spans_upper, generic, centre)

        # Join the gate fingers below the active area and take them to their track
        left = x0 + fingers[0][0] - 0.085
        right = x0 + fingers[-1][1] + 0.085
        half.box("GatPoly", left, -0.48, right, -0.18)
        for finger_left, finger_right in fingers:
            centre = x0 + (finger_left + finger_right) / 2
            span = finger_right - finger_left
            count = max(1, int((span - 0.14) // 0.34))
            for step in range(count):
                cx = centre - (count - 1) * 0.17 + step * 0.34
                half.box("Cont", cx - 0.08, -0.41, cx + 0.08, -0.25)
        half.box("Metal1", left, -0.46, right, -0.20, gate)
        middle = (left + right) / 2
        half.via("Metal1", "Via1", "Metal2", middle, -0.58, gate)
        half.box("Metal2", middle - STUB / 2, lower(gate) - PAD / 2, middle + STUB / 2, -0.58 + PAD / 2, gate)
        half.via("Metal2", "Via2", "Metal3", middle, lower(gate), gate)
        reach(spans_lower, gate, middle)

        cursor = x0 + width + ROW_GAP
        previous_well = well

        # Tie each well after its last device
        following = [entry[4] for entry in ROW[ROW.index((name, source, drain, gate, well)) + 1:]]
        if well and (not following or following[0] != well):
            tap = drawing.pcell("ntap1", {"w": "1u", "l": "1u"})
            x_tap = cursor
            half.place(tap, x_tap, 0)
            wells[well] = (wells[well][0], x_tap + 1.0)
            half.via("Metal1", "Via1", "Metal2", x_tap + 0.5, 0.5, well)
            half.box("Metal2", x_tap + 0.5 - STUB / 2, 0.5 - PAD / 2, x_tap + 0.5 + STUB / 2, upper(well) + PAD / 2, well)
            half.via("Metal2", "Via2", "Metal3", x_tap + 0.5, upper(well), well)
            reach(spans_upper, well, x_tap + 0.5)
            cursor = x_tap + 1.0 + ROW_GAP

    # Draw the n-wells around the PMOS devices and their taps
    for well, (low, high) in wells.items():
        half.box("NWell", low - 0.5, -0.6, high + 0.5, row_top + 0.4)
    row_end = cursor - ROW_GAP + WELL_MARGIN

    # Draw the substrate ring around the row
    ring_left = geometry["row_start"] - RING_MARGIN - RING
    ring_right = row_end + RING_MARGIN
    ring_bottom = -0.6 - RING_MARGIN - RING
    ring_top = row_top + 0.4 + RING_MARGIN
    across = drawing.pcell("ptap1", {"w": f"{ring_right + RING - ring_left:.3f}u", "l": f"{RING}u"})
    half.place(across, ring_left, ring_bottom)
    half.place(across, ring_left, ring_top)
    height = ring_top - ring_bottom - RING - 0.8
    up = drawing.pcell("ptap1", {"w": f"{RING}u", "l": f"{height:.3f}u"})
    half.place(up, ring_left, ring_bottom + RING + 0.4)
    half.place(up, ring_right, ring_bottom + RING + 0.4)
    inset = (RING - 0.3) / 2
    half.box("Metal1", ring_left + inset, ring_bottom + inset, ring_right + RING - inset, ring_bottom + RING - inset, "vss")
    half.box("Metal1", ring_left + inset, ring_top + inset, ring_right + RING - inset, ring_top + RING - inset, "vss")
    half.box("Metal1", ring_left + inset, ring_bottom + inset, ring_left + RING - inset, ring_top + RING - inset, "vss")
    half.box("Metal1", ring_right + inset, ring_bottom + inset, ring_right + RING - inset, ring_top + RING - inset, "vss")

    # Tie the ring to both vss tracks at its outer corners
    x_tie = ring_right + RING / 2
    half.via("Metal1", "Via1", "Metal2", x_tie, ring_top + RING / 2, "vss")
    half.box("Metal2", x_tie - STUB / 2, ring_top + RING / 2, x_tie + STUB / 2, upper("vss") + PAD / 2, "vss")
    half.via("Metal2", "Via2", "Metal3", x_tie, upper("vss"), "vss")
    half.via("Metal1", "Via1", "Metal2", x_tie, ring_bottom + RING / 2, "vss")
    half.box("Metal2", x_tie - STUB / 2, lower("vss") - PAD / 2, x_tie + STUB / 2, ring_bottom + RING / 2, "vss")
    half.via("Metal2", "Via2", "Metal3", x_tie, lower("vss"), "vss")
    reach(spans_upper, "vss", x_tie)
    reach(spans_lower, "vss", x_tie)

    # Place the weak start resistor along the bottom, its segments in series below one another
    name, params = BOOTSTRAP["xweak"]
    segments = int(params.get("NumberOfSegments", 1))
    segment_params = dict(params, l=f"{um(params['l']) / segments:g}u")
    resistor = drawing.pcell(name, segment_params)
    metal = drawing.shapes_of(resistor, "Metal1")
    bridges = [box for box in metal if box[2] - box[0] > 1.0]
    pads = [box for box in metal if box not in bridges
            and not any(b[0] <= box[0] and box[2] <= b[2] and b[1] <= box[1] and box[3] <= b[3] for b in bridges)]
    y_resistor = lower(LOWER[-1]) - 1.5
    x_resistor = geometry["row_start"] + 0.5
    # R270 turns the segments along x and stacks them downwards: a pad at (x, y) lands at x0 + y, y0 - x
    half.place(resistor, x_resistor, y_resistor + 0.25, 3)
    ends = sorted((x_resistor + (pad[1] + pad[3]) / 2, y_resistor + 0.25 - (pad[0] + pad[2]) / 2) for pad in pads)
    for (x_pad, y_pad), generic in zip(ends, ["weak", "vss"]):
        half.via("Metal1", "Via1", "Metal2", x_pad, y_pad, generic)
        half.box("Metal2", x_pad - STUB / 2, y_pad, x_pad + STUB / 2, lower(generic) + PAD / 2, generic)
        half.via("Metal2", "Via2", "Metal3", x_pad, lower(generic), generic)
        reach(spans_lower, generic, x_pad)

    # Place the sampling capacitor left of the bootstrap capacitor, top plate towards the centre
    cap_y = upper(UPPER[-1]) + 2.0
    cs_cell = drawing.pcell(*SAMPLER["xcs" + half.suffix])
    cs_size = um(SAMPLER["xcs" + half.suffix][1]["w"]), um(SAMPLER["xcs" + half.suffix][1]["l"])
    cs_x = CS_GAP + 0.6
    half.place(cs_cell, cs_x, cap_y + 0.6)
    plate = drawing.shapes_of(cs_cell, "TopMetal1")[0]
    half.box("TopMetal1", 0.85, cap_y + 0.6 + plate[1], cs_x + plate[0] + 2.0, cap_y + 0.6 + plate[1] + 4.0, "x")
    half.label("TopMetal1", half.net("x"), 1.7, cap_y + 0.6 + plate[1] + 2.0)

    # Take the bottom plate of Cs down to the a track
    x_a = cs_x + cs_size[0] / 2
    bottom_tab = cap_y - 1.0
    half.box("Metal5", x_a - 1.0, bottom_tab, x_a + 1.0, cap_y + 0.1, "a")
    half.via("Metal4", "Via4", "Metal5", x_a, bottom_tab + 0.4, "a")
    half.box("Metal4", x_a - STUB / 2, upper("a") - PAD / 2, x_a + STUB / 2, bottom_tab + 0.4 + PAD / 2, "a")
    half.via("Metal3", "Via3", "Metal4", x_a, upper("a"), "a")
    reach(spans_upper, "a", x_a)

    # Place the bootstrap capacitor outside Cs
    cb_cell = drawing.pcell(*BOOTSTRAP["xcb"])
    cb_size = um(BOOTSTRAP["xcb"][1]["w"])
    cb_x = cs_x + cs_size[0] + 0.6 + CS_GAP + 0.6
    half.place(cb_cell, cb_x, cap_y + 0.6)
    x_bottom = cb_x + 2.0
    half.box("Metal5", x_bottom - 1.0, bottom_tab, x_bottom + 1.0, cap_y + 0.1, "bottom")
    half.via("Metal4", "Via4", "Metal5", x_bottom, bottom_tab + 0.4, "bottom")
    half.box("Metal4", x_bottom - STUB / 2, upper("bottom") - PAD / 2, x_bottom + STUB / 2, bottom_tab + 0.4 + PAD / 2, "bottom")
    half.via("Metal3", "Via3", "Metal4", x_bottom, upper("bottom"), "bottom")
    reach(spans_upper, "bottom", x_bottom)

    # Bring the Cb top plate out past the bottom plate onto a Metal5 island
    cb_plate = drawing.shapes_of(cb_cell, "TopMetal1")[0]
    x_top = cb_x + cb_size + 0.6 + 1.6
    y_island = bottom_tab + 0.2
    half.box("TopMetal1", cb_x + cb_plate[2] - 3.0, y_island - 0.8, x_top + 1.0, cap_y + 0.6 + cb_plate[1] + 3.0, "top")
    half.box("TopVia1", x_top - 0.21, y_island - 0.21, x_top + 0.21, y_island + 0.21)
    half.box("Metal5", x_top - 0.6, y_island - 0.6, x_top + 0.6, y_island + 0.6, "top")
    half.via("Metal4", "Via4", "Metal5", x_top, y_island, "top", upper_pad=0.4)
    half.box("Metal4", x_top - STUB / 2, upper("top") - PAD / 2, x_top + STUB / 2, y_island, "top")
    half.via("Metal3", "Via3", "Metal4", x_top, upper("top"), "top")
    reach(spans_upper, "top", x_top)

    # Join the nets that have tracks above and below the row
    x_link = max(row_end + RING_MARGIN + RING + 1.0, x_top + 1.0)
    for generic in [net for net in LOWER if net in UPPER]:
        half.via("Metal3", "Via3", "Metal4", x_link, upper(generic), generic)
        half.via("Metal3", "Via3", "Metal4", x_link, lower(generic), generic)
        half.box("Metal4", x_link - STUB / 2, lower(generic), x_link + STUB / 2, upper(generic), generic)
        reach(spans_upper, generic, x_link)
        reach(spans_lower, generic, x_link)
        x_link += 0.9

    # Extend the input track across the centre line to the opposite replica
    dummy_cell = drawing.pcell(*SAMPLER["xdummy" + half.other])
    stripes, _, _, _ = mos_terminals(drawing, dummy_cell)
    reach(spans_upper, "in", -(geometry["row_start"] + max((left + right) / 2 for left, right in stripes[1::2])))

    # Run the tracks over their spans, shared ones across the centre line
    for spans, position in ((spans_upper, upper), (spans_lower, lower)):
        for generic, (low, high) in spans.items():
            if generic in SHARED:
                low = -1.0
            if generic in SHARED or generic == "in":
                high = max(high, x_link)
            y = position(generic)
            half.box("Metal3", low - PAD / 2, y - TRACK_WIDTH / 2, high + PAD / 2, y + TRACK_WIDTH / 2, generic)

    # Label the side's own ports
    half.label("Metal3", half.net("in"), x_link - 0.2, upper("in"))
    half.label("Metal3", half.net("a"), x_a, upper("a"))
    return {"x_link": x_link, "lower": lower, "upper": upper, "resistor_y": y_resistor}


def main():
    drawing = Drawing()
    # Size the row after its tallest transistor
    tallest = 0.0
    for name, *_ in ROW:
        sizes = SAMPLER["xdummyp"] if name == "xdummy" else BOOTSTRAP[name]
        tallest = max(tallest, mos_terminals(drawing, drawing.pcell(*sizes))[3])
    geometry = {"row_start": 2.0, "row_top": tallest}
    geometry["upper_y"] = geometry["row_top"] + 0.4 + RING_MARGIN + RING + 1.0
    geometry["lower_y"] = -0.6 - RING_MARGIN - RING - 1.0

    print("snotrack_sampler: drawing the right half (n side)")
    right = draw_half(drawing, +1, geometry)
    print("snotrack_sampler: drawing the left half (p side)")
    draw_half(drawing, -1, geometry)

    # Label the shared ports once
    for net in ["phi1", "phi1b", "vdd", "vss"]:
        drawing.label("Metal3", net, right["x_link"] - 0.2, right["lower"](net))

    print("snotrack_sampler: checking wires of different nets")
    problems = drawing.check()
    if problems:
        raise SystemExit(f"snotrack_sampler: {problems} wiring conflicts")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    box = drawing.top.dbbox()
    print(f"snotrack_sampler: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um")


main()
