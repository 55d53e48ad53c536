# PTAT bias cell layout

import pya

# Rows from the bottom up, each drawn upright in a cell of its own. A segment is
# one PCell on its own diffusion: kind (n and p, nh and ph for thick oxide),
# finger width and length in um, the nets of its source and drain strips from
# left to right, and the net of each gate. "hv" leaves the room that thick oxide
# needs beside thin-oxide devices, and "startup" sets the start-up rows apart.
DUMMY_N = ("VSS", "VSS"), ("VSS",)
DUMMY_P = ("VDDA", "VDDA"), ("VDDA",)
ROWS = [
    # Core pair as M6 M6 M6 M6 M5 M6 M6 M6 M6 between dummies
    [("n", 1, 5, *DUMMY_N),
     ("n", 1, 5, ("x6", "rs", "x6", "rs", "x6"), ("vbni",) * 4),
     ("n", 1, 5, ("vbni", "VSS"), ("vbni",)),
     ("n", 1, 5, ("x6", "rs", "x6", "rs", "x6"), ("vbni",) * 4),
     ("n", 1, 5, *DUMMY_N)],

    # Copies of M5 on one diffusion, the stack M32 to M35 and then M14
    [("n", 1, 5, *DUMMY_N),
     ("n", 1, 5, ("y31", "y32", "y33", "y34", "VSS", "x12", "VSS", "x12"), ("vbni",) * 7),
     ("n", 1, 5, *DUMMY_N)],

    # Cascode amplifiers M9 and M11, regulated cascodes M7 and M13
    [("n", 0.3, 12, ("g7", "VSS", "g12"), ("x6", "x12")),
     ("n", 1, 8, ("x6", "vbpi"), ("g7",)),
     ("n", 1, 8, ("x12", "vbp", "x12", "vbp"), ("g12",) * 3)],

    # vbn diode M17, cascode bias M18 and M19, booster M31, M40, M38 and M39
    [("n", 1, 10, ("vbn", "VSS"), ("vbn",)),
     ("n", 0.5, 10, ("VSS", "x18"), ("vbni",)),
     ("n", 0.5, 4, ("x18", "vbc"), ("g7",)),
     ("n", 1, 4, ("y31", "e"), ("g7",)),
     ("n", 0.3, 10, ("VSS", "g"), ("vbni",)),
     "hv",
     ("nh", 0.5, 1, ("g", "VSS", "vbp", "VSS", "vbp", "VSS", "vbp"), ("g",) * 6)],

    # Core mirror M3 M1 M15 between dummies, loads M8 and M10, cascodes M2, M4 and M16
    [("p", 1, 5, *DUMMY_P),
     ("p", 1, 5, ("p3", "VDDA", "p1"), ("vbpi", "vbpi")),
     ("p", 1, 5, ("VDDA", "p15"), ("vbpi",)),
     ("p", 1, 5, *DUMMY_P),
     ("p", 0.3, 6, ("g7", "VDDA", "g12"), ("vbpi", "vbpi")),
     ("p", 1, 1, ("p1", "vbpi"), ("vbc",)),
     ("p", 1, 1, ("p3", "vbni"), ("vbc",)),
     ("p", 1, 1, ("p15", "vbn"), ("vbc",))],

    # vbp diode M12 and its copy M30
    [("p", 2, 10, ("VDDA", "vbp", "VDDA", "vbp"), ("vbp",) * 3),
     ("p", 1, 21, ("VDDA", "e"), ("vbp",))],

    # vbc replica M20 and M21, booster mirror M36 beside its eight copies M37
    [("p", 0.5, 30, ("VDDA", "p20"), ("vbc",)),
     ("p", 0.5, 2, ("p20", "vbc"), ("vbc",)),
     ("p", 0.5, 2, ("e", "VDDA", "g", "VDDA", "g", "VDDA", "g", "VDDA", "g", "VDDA"), ("e",) * 9)],

    "startup",

    # Start-up detector M23, inverters M25 and M27, pulldowns M28 and M29
    [("n", 1, 5, ("stc", "VSS"), ("vbni",)),
     ("n", 0.5, 0.5, ("stb", "VSS", "st"), ("stc", "stb")),
     "hv",
     ("nh", 0.3, 10, ("vbpi", "VSS"), ("st",)),
     ("nh", 0.3, 4, ("VSS", "vbc"), ("st",))],

    # Start-up pull-up M22, inverters M24 and M26
    [("ph", 0.3, 40, ("VDDA", "stc"), ("VSS",)),
     "hv",
     ("p", 0.5, 0.5, ("stb", "VDDA", "st"), ("stc", "stb"))],
]

# R1 in series segments of the kit's rppd, a dummy at each end
R_SEGMENTS = 11
R_LENGTH = 58.91
R_WIDTH = 0.5
R_PITCH = 1.0

# Decoupling capacitors along the bottom: top plate, bottom plate, side in um
DECAPS = [("vbn", "VSS", 10), ("vbc", "VSS", 12), ("vbp", "VDDA", 10)]
STARTUP_CAP = ("stc", "VDDA", 4)

RAILS = {"n": "VSS", "p": "VDDA"}
TAP_HALF = {"n": 0.39, "p": 0.5}
SEGMENT_GAP = 0.6
HV_GAP = 1.6
STARTUP_GAP = 2.0
PITCH = 0.6
TRACK = 0.29
RAIL = 0.6
ROW_GAP = 0.5
COLUMN_PITCH = 0.6
STRAP = 0.8
STUB = 0.6

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("vref_bias")
LAYERS = {name: ly.layer(*number) for name, number in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0), "salblock": (28, 0), "extblock": (111, 0)}.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "tv1"]
PCELL_NAMES = {"n": "nmos", "p": "pmos", "nh": "nmosHV", "ph": "pmosHV"}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYERS[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.095)
    square(cell, "m1", x, y, 0.145)
    square(cell, "m2", x, y, 0.145)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.095)
    square(cell, "m2", x, y, 0.145)
    square(cell, "m3", x, y, 0.145)


def stack(x, y, low, high):
    """Vias at (x, y) in the top cell from metal low up to metal high."""
    for lower in range(METALS.index(low), METALS.index(high)):
        cut = VIAS[lower]
        size = 0.42 if cut == "tv1" else 0.19
        square(top, cut, x, y, size / 2)
        square(top, METALS[lower], x, y, 0.4 if cut == "tv1" else 0.2)
        square(top, METALS[lower + 1], x, y, 0.9 if cut == "tv1" else 0.2)


def pcell(cell, name, x, y, **params):
    device = ly.create_cell(name, "SG13_dev", {key: f"{value:.5g}u" if key in "wl" else str(value) for key, value in params.items()})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


def label(layer, text, x, y):
    number = ly.get_info(LAYERS[layer]).layer
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, x, y))
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def pitch(length):
    return length + 0.38


class Segment:
    def __init__(self, x, kind, width, length, strips, gates):
        self.x, self.kind, self.width, self.length, self.strips, self.gates = x, kind, width, length, strips, gates
        self.rail = RAILS[kind[0]]

        # Strip and gate places as the kit's MOS PCells draw them
        self.end = x + len(gates) * pitch(length) + 0.3
        self.strip_x = [x + 0.15 + i * pitch(length) for i in range(len(strips))]
        self.gate_x = [x + 0.34 + length / 2 + k * pitch(length) for k in range(len(gates))]

    def runs(self):
        """Fingers side by side with one gate net: (first, last, net, end strip of that net or None)."""
        k = 0
        while k < len(self.gates):
            last = k
            while last + 1 < len(self.gates) and self.gates[last + 1] == self.gates[k]:
                last += 1
            net = self.gates[k]
            yield k, last, net, next((i for i in (k, last + 1) if self.strips[i] == net), None)
            k = last + 1


class Row:
    """One row in its own coordinates: diffusion from y = 0 up, strip tracks and tap below, gate tracks above."""

    def __init__(self, number, items, gap):
        self.number, self.gap = number, gap
        self.segments, self.hv, x = [], [], 0.0
        for item in items:
            if item == "hv":
                x += HV_GAP - SEGMENT_GAP
                continue
            self.segments.append(Segment(x, *item))
            x = self.segments[-1].end + SEGMENT_GAP
        self.kind = self.segments[0].kind[0]
        self.x0, self.x1 = self.segments[0].x, self.segments[-1].end

        # Thick-oxide runs
        for segment in self.segments:
            if segment.kind.endswith("h"):
                if self.hv and self.hv[-1][1] + SEGMENT_GAP + 1e-6 >= segment.x:
                    self.hv[-1][1] = segment.end
                else:
                    self.hv.append([segment.x, segment.end, segment.width])
                self.hv[-1][2] = max(self.hv[-1][2], segment.width)
        self.height = max(segment.width for segment in self.segments)
        self.cell = ly.create_cell(f"vref_bias_row{number}")

    def runs(self):
        """Gate runs, joined across a segment gap where both sides have one net and one width:
        [(net, [(segment, first, last)], tie as (segment, strip) or None)]."""
        found = []
        for index, segment in enumerate(self.segments):
            for first, last, net, tie in segment.runs():
                before = self.segments[index - 1] if index else None
                joins = (found and first == 0 and found[-1][0] == net and before is not None
                         and found[-1][1][-1][0] is before and found[-1][1][-1][2] == len(before.gates) - 1
                         and before.width == segment.width and abs(segment.x - before.end - SEGMENT_GAP) < 1e-6)
                if not joins:
                    found.append((net, [], None))
                net, parts, tied = found[-1]
                found[-1] = (net, parts + [(segment, first, last)], tied or (tie is not None and (segment, tie)) or None)
        return found

    @staticmethod
    def stub(parts):
        gates = [segment.gate_x[k] for segment, first, last in parts for k in range(first, last + 1)]
        return gates[(len(gates) - 1) // 2]

    def points(self):
        """Via places of each net on either side of the row: {(side, net): [x]}."""
        found = {}
        for segment in self.segments:
            for net, sx in zip(segment.strips, segment.strip_x):
                if net != segment.rail:
                    found.setdefault(("strip", net), []).append(sx)
        for net, parts, tie in self.runs():
            if not tie:
                found.setdefault(("gate", net), []).append(self.stub(parts))
        return found

    def pack(self, columns, alone):
        """Give each net of a side a track, sharing tracks where their spans do not meet."""
        spans = []
        for (side, net), places in self.points().items():
            if net in alone:
                continue
            xs = places + ([columns[net]] if net in columns else [])
            middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.2, 0.3)
            spans.append((middle - half, middle + half, side, net))
        self.tracks, ends = {}, {}
        for x0, x1, side, net in sorted(spans):
            slot = next(n for n in range(len(ends) + 1) if ends.get((side, n), -1e9) + 0.4 < x0)
            ends[side, slot] = x1
            self.tracks[side, net] = (slot, x0, x1)
        strip_slots = 1 + max([slot for (side, _), (slot, _, _) in self.tracks.items() if side == "strip"], default=-1)
        gate_slots = 1 + max([slot for (side, _), (slot, _, _) in self.tracks.items() if side == "gate"], default=-1)

        # Heights from the diffusion
        self.half = TAP_HALF[self.kind]
        self.rail_y = -(0.85 + strip_slots * PITCH) if strip_slots else -(self.half + 0.4)
        self.low = self.rail_y - self.half - 0.3
        self.high = self.height + 0.96 + (gate_slots - 1) * PITCH + 0.14 if gate_slots else self.height + 0.51

    def track_y(self, side, net):
        slot = self.tracks[side, net][0]
        return -0.6 - slot * PITCH if side == "strip" else self.height + 0.96 + slot * PITCH

    def place(self, offset):
        self.offset = offset
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(0, offset)))


# Build the rows and find the nets that join them
row_list, gap = [], 0.0
for item in ROWS:
    if item == "startup":
        gap = STARTUP_GAP
        continue
    row_list.append(Row(len(row_list), item, gap))
    gap = 0.0
places = {}
for row in row_list:
    for (side, net), xs in row.points().items():
        places.setdefault(net, []).append((row.number, side, xs))

# Resistor left of the rows, bottom band of capacitors under them
res_right = -1.5
res_left = res_right - (R_SEGMENTS + 2) * R_PITCH + (R_PITCH - R_WIDTH)
COLUMNS = {"VSS": res_left - 1.4, "VDDA": res_left - 2.2}
y_vss, y_vdda = 0.4, 1.5
band_x, decap_at = 0.5, {}
for net, plate, side in DECAPS:
    decap_at[net] = (band_x, (y_vss if plate == "VSS" else y_vdda) + 0.3, side)
    COLUMNS[net] = band_x + side / 2
    band_x += side + 3.0
band_top = max(y + side for _, y, side in decap_at.values())
res_bottom = y_vdda + 1.6
res_x = [res_right - R_WIDTH - k * R_PITCH for k in range(R_SEGMENTS + 2)]
COLUMNS["rs"] = res_x[1] + R_WIDTH / 2

# Start-up capacitor beyond the free end of the top row
net, plate, side = STARTUP_CAP
cap_x = row_list[-1].x1 + 3.0
COLUMNS[net] = cap_x + side / 2

# Columns of the other nets near the middle of their places, kept apart
wanted = sorted((sum(x for _, _, xs in found for x in xs) / sum(len(xs) for _, _, xs in found), net)
                for net, found in places.items()
                if net not in COLUMNS and len(found) > 1)
for x, net in wanted:
    for step in range(200):
        trial = round(x / 0.05) * 0.05 + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
        if all(abs(trial - other) >= COLUMN_PITCH for other in COLUMNS.values()):
            COLUMNS[net] = trial
            break
print("columns: " + " ".join(f"{net} {x:.1f}" for net, x in sorted(COLUMNS.items(), key=lambda item: item[1])))

# Stack the rows above the band, with no track for a net of one strip
alone = {net for net, found in places.items() if len(found) == 1 and len(found[0][2]) == 1 and net not in COLUMNS}
bottom, ENDS = band_top + 1.0, {}
for row in row_list:
    row.pack(COLUMNS, alone)
    bottom += row.gap
    row.place(bottom - row.low)
    bottom = row.offset + row.high + ROW_GAP

# Draw every row
for row in row_list:
    cell = row.cell
    for segment in row.segments:
        ng, length, top_y = len(segment.gates), segment.length, segment.width
        pcell(cell, PCELL_NAMES[segment.kind], segment.x, 0, w=segment.width * ng, l=length, ng=ng)

        # Run each strip down to its track or to the rail
        for net, sx in zip(segment.strips, segment.strip_x):
            if net == segment.rail:
                box(cell, "m1", sx - 0.08, 0, sx + 0.08, row.rail_y)
            elif net not in alone:
                ty = row.track_y("strip", net)
                box(cell, "m1", sx - 0.08, 0, sx + 0.08, ty)
                via1(cell, sx, ty)

        # Contact every gate above the diffusion
        for gx in segment.gate_x:
            box(cell, "poly", gx - length / 2, top_y, gx + length / 2, top_y + 0.53)
            box(cell, "cont", gx - 0.08, top_y + 0.30, gx + 0.08, top_y + 0.46)

    # Join each gate run, and tie it to its strip or lift it to its track
    for net, parts, tie in row.runs():
        top_y = parts[0][0].width
        gates = [segment.gate_x[k] for segment, first, last in parts for k in range(first, last + 1)]
        box(cell, "m1", gates[0] - 0.13, top_y + 0.25, gates[-1] + 0.13, top_y + 0.51)
        if tie:
            segment, strip = tie
            sx = segment.strip_x[strip]
            box(cell, "m1", sx - 0.08, top_y, sx + 0.08, top_y + 0.51)
            box(cell, "m1", sx, top_y + 0.25, min(gates, key=lambda gx: abs(gx - sx)), top_y + 0.51)
        else:
            gx, ty = row.stub(parts), row.track_y("gate", net)
            box(cell, "m1", gx - 0.1, top_y + 0.38, gx + 0.1, ty)
            via1(cell, gx, ty)

    # Lay the tracks
    for (side, net), (slot, x0, x1) in row.tracks.items():
        ty = row.track_y(side, net)
        box(cell, "m2", x0, ty - TRACK / 2, x1, ty + TRACK / 2)
        ENDS.setdefault(net, []).append((row.offset + ty, x0, x1))

    # Tie the substrate or the well under each group of one kind
    tap_x0, tap_x1 = row.x0 - 0.2, row.x1 + 0.2
    if row.kind == "p":
        tallest = row.height
        pcell(cell, "ntap1", tap_x0, row.rail_y - row.half, w=tap_x1 - tap_x0, l=2 * row.half)
        box(cell, "nwell", row.x0 - 0.62, row.rail_y - row.half - 0.3, row.x1 + 0.62, tallest + 0.62)
        box(cell, "psd", row.x0 - 0.18, -0.3, row.x1 + 0.18, tallest + 0.3)
    else:
        pcell(cell, "ptap1", tap_x0, row.rail_y - row.half, w=tap_x1 - tap_x0, l=2 * row.half)
    box(cell, "m1", tap_x0 + 0.3, row.rail_y - 0.2, tap_x1 - 0.3, row.rail_y + 0.2)
    for i in range(int((tap_x1 - tap_x0 - 0.8) // 1.0) + 1):
        via1(cell, tap_x0 + 0.4 + i * 1.0, row.rail_y)

    # Thick oxide over each run of thick-oxide devices and their gate contacts
    for x0, x1, tallest in row.hv:
        box(cell, "tgo", x0 - 0.62, -0.62, x1 + 0.62, tallest + 0.62)

# Draw the resistor from the right, the dummies first and last
for k, x in enumerate(res_x):
    pcell(top, "rppd", x, res_bottom, w=R_WIDTH, l=R_LENGTH, b=0)
y_low, y_high = res_bottom - 0.28, res_bottom + R_LENGTH + 0.28
box(top, "psd", res_x[-1] - 0.18, res_bottom - 0.61, res_x[0] + R_WIDTH + 0.18, y_high + 0.33)
box(top, "salblock", res_x[-1] - 0.2, res_bottom, res_x[0] + R_WIDTH + 0.2, res_bottom + R_LENGTH)
box(top, "extblock", res_x[-1] - 0.2, res_bottom - 0.61, res_x[0] + R_WIDTH + 0.2, y_high + 0.33)

# Join the segments in series at alternate ends
for k in range(1, R_SEGMENTS):
    y = y_high if k % 2 else y_low
    box(top, "m1", res_x[k + 1] + 0.02, y - 0.15, res_x[k] + 0.48, y + 0.15)
rs_x = res_x[1] + R_WIDTH / 2
stack(rs_x, y_low, "m1", "m3")
far_y = y_low if R_SEGMENTS % 2 == 0 else y_high

# Dummies and the far end to VSS along both sides of the array
for k, side in ((0, 1), (R_SEGMENTS + 1, -1)):
    xs = res_x[k] + R_WIDTH / 2 + side * 0.85
    box(top, "m1", xs - 0.15, y_vss, xs + 0.15, y_high + 0.15)
    for y in (y_low, y_high):
        box(top, "m1", res_x[k] + 0.25, y - 0.15, xs, y + 0.15)
    via1(top, xs, y_vss)
box(top, "m1", res_x[R_SEGMENTS] + 0.25, far_y - 0.15, res_x[R_SEGMENTS + 1] + 0.25, far_y + 0.15)

# Draw the decoupling capacitors, each top plate lifted to its column
EXTRA = {"rs": [y_low]}


def decap(net, x0, y0, side):
    """MIM with its lower left corner at (x0, y0), its bottom plate dropped to the Metal2 at y0 - 0.3."""
    pcell(top, "cmim", x0, y0, w=side, l=side)
    xs = COLUMNS[net]
    y_top = y0 + side
    box(top, "tm1", xs - 1.0, y_top - 1.0, xs + 1.0, y_top + 3.0)
    stack(xs, y_top + 2.0, "m3", "tm1")
    EXTRA.setdefault(net, []).append(y_top + 2.0)
    for bx in bottom_vias(x0, side):
        stack(bx, y0 - 0.3, "m2", "m5")


def bottom_vias(x0, side):
    """Places along the bottom margin of a plate that keep clear of every column."""
    found = []
    for k in range(int(side * 5)):
        x = x0 + 0.5 + k * 0.2
        if x > x0 + side - 0.5:
            break
        if all(abs(x - other) >= 0.6 for other in COLUMNS.values()) and all(abs(x - taken) >= 1.0 for taken in found):
            found.append(x)
    return found[:4]


for net, plate, side in DECAPS:
    x0, y0, _ = decap_at[net]
    decap(net, x0, y0, side)

# Start-up capacitor on the VDDA rail of the top row
net, plate, side = STARTUP_CAP
cap_y = row_list[-1].offset + row_list[-1].rail_y + 0.3
decap(net, cap_x, cap_y, side)

# Port stubs of the signal outputs at the right edge, reached on Metal4 under the capacitors
STUBS = {"vbn": 4.0, "vbc": 7.5, "vbp": 11.0}
for net, y in STUBS.items():
    EXTRA[net].append(y)

# Join the rows on Metal3
rails = {"VSS": [y_vss], "VDDA": [y_vdda]}
for row in row_list:
    rails[RAILS[row.kind]].append(row.offset + row.rail_y)
for net, x in COLUMNS.items():
    found = sorted({ty for ty, x0, x1 in ENDS.get(net, []) if x0 - 1e-6 <= x <= x1 + 1e-6} | set(rails.get(net, [])))
    ys = sorted(found + EXTRA.get(net, []))
    if len(ys) > 1:
        width = 0.4 if net in rails else 0.28
        box(top, "m3", x - width / 2, ys[0] - 0.2, x + width / 2, ys[-1] + 0.2)
        for ty in found:
            via2(top, x, ty)

# Rails and stubs out to the outline
outline = top.dbbox()
x_min, x_max = COLUMNS["VDDA"] - 0.5, outline.right
for net, ys in rails.items():
    for y in ys:
        box(top, "m2", x_min, y - (STRAP if y in (y_vss, y_vdda) else RAIL) / 2, x_max, y + (STRAP if y in (y_vss, y_vdda) else RAIL) / 2)
for net, y in STUBS.items():
    stack(COLUMNS[net], y, "m3", "m4")
    box(top, "m4", COLUMNS[net] - 0.2, y - 0.2, x_max - 1.0, y + 0.2)
    stack(x_max - 1.0, y, "m3", "m4")
    box(top, "m3", x_max - 2.0, y - STUB / 2, x_max, y + STUB / 2)

# Label the ports
for net, y in STUBS.items():
    label("m3", net, x_max - 0.5, y)
label("m2", "VSS", x_min + 0.5, y_vss)
label("m2", "VDDA", x_min + 0.5, y_vdda)

# Move the lower left corner to the origin
outline = top.dbbox()
top.transform(pya.DTrans(-outline.left, -outline.bottom))
print(f"block {outline.width():.2f} um by {outline.height():.2f} um, moved by ({-outline.left:.2f}, {-outline.bottom:.2f})")
ly.write(globals().get("out", "build/gds/vref_bias.gds"))
