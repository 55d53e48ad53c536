# Class-AB OTA layout

import pya

# Rows from the bottom up, each drawn upright in a cell of its own. A row is
# placed as it is, or mirrored onto the row below to share its gate track
# ("gate"), or placed on a mirrored row to share its substrate tap ("rail").
# A segment is one PCell on its own diffusion: kind, finger width and length
# in um, the nets of its source and drain strips from left to right, and the
# net of each gate. A riser joins the strip and gate tracks of one net on
# Metal3 in the gap before it.
DUMMY_N = ("VSS", "VSS"), ("VSS",)
DUMMY_P = ("VDDA", "VDDA"), ("VDDA",)
UNITS = ("VSS",) + ("vbn",) * 4 + ("VSS",)
ROWS = [
    # Tail units MT1 to MT6 and boost units MB1 to MB6, two of each in every row
    (None, [("n", 1, 10, ("VSS", "VSS", "tb", "VSS", "tail", "VSS", "VSS"), UNITS)]),
    ("gate", [("n", 1, 10, ("VSS", "VSS", "tail", "VSS", "tb", "VSS", "VSS"), UNITS)]),
    ("rail", [("n", 1, 10, ("VSS", "VSS", "tail", "VSS", "tb", "VSS", "VSS"), UNITS)]),

    # Input pair M1 M2 M2 M1, boost switch, sink mirror, cascodes and the compensation units MK1 to MK3
    (None, [
        ("n", 4, 1, *DUMMY_N),
        ("n", 4, 1, ("a", "tail", "b", "tail", "a"), ("inp", "inn", "inn", "inp")),
        ("n", 4, 1, *DUMMY_N),
        ("n", 2, 0.13, ("tail", "tb"), ("boost",)),
        ("n", 2, 2, *DUMMY_N),
        ("n", 2, 2, ("c", "VSS", "nc"), ("c", "c")),
        ("n", 2, 2, *DUMMY_N),
        ("n", 4, 1, ("nc", "out"), ("vnc",)),
        "channel",
        ("p", 3, 1, ("out", "pc"), ("vbc",)),
        ("p", 1, 1, *DUMMY_P),
        ("p", 1, 1, ("pc", "VDDA", "pc"), ("a", "a")),
        ("p", 1, 1, ("a", "VDDA", "pc"), ("a", "a")),
        ("p", 1, 1, ("c", "VDDA", "b"), ("b", "b")),
        ("p", 1, 1, ("c", "VDDA", "c"), ("b", "b")),
        ("p", 1, 1, *DUMMY_P),
        ("p", 2, 10, ("boost",) * 4, ("vbp",) * 3),
    ]),

    # Sink cascode bias, boost inverter and share switches, then the fixed shares MX1 to MX4 at the
    # ends and the middle, the boost shares MXA1, MXA2, MXB1 and MXB2 between them, MPB as the left dummy
    (None, [
        ("n", 0.5, 10, ("VSS", "vnc"), ("vnc",)),
        ("n", 0.3, 0.13, ("VSS", "boost_b"), ("boost",)),
        "well",
        ("p", 0.6, 0.13, ("boost_b", "VDDA"), ("boost",)),
        ("riser", "boost_b"),
        ("p", 1, 0.13, ("a", "xa"), ("boost_b",)),
        ("p", 1, 0.13, ("xb", "b"), ("boost_b",)),
        ("p", 2, 10, ("vnc", "VDDA"), ("vbp",)),
        ("p", 2, 10, ("a", "VDDA", "xa", "VDDA", "b"), ("vbp",) * 4),
        ("p", 2, 10, ("b", "VDDA", "xb", "VDDA", "a"), ("vbp",) * 4),
        ("p", 2, 10, *DUMMY_P),
    ]),
]

# Metal3 lines that join the rows, in the channel and along the left edge
CHANNEL = ["boost", "tail", "tb", "vnc", "a", "b", "vbn", "vbp", "VDDA"]
EDGE = ["VSS"]

# Port labels: net, row, side of the row
PORTS = [("VDDA", 4, "rail"), ("VSS", 0, "rail"), ("vbn", 0, "gate"), ("vbp", 4, "gate"), ("vbc", 3, "gate"),
         ("boost", 3, "gate"), ("inp", 3, "gate"), ("inn", 3, "gate"), ("out", 3, "strip")]

RAILS = {"n": "VSS", "p": "VDDA"}
TAP_HALF = {"n": 0.39, "p": 0.5}
SEGMENT_GAP = 0.6
WELL_GAP = 1.6
PITCH = 0.6
TRACK = 0.28
RAIL = 0.44
ROW_GAP = 0.5

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("vref_ota")
LAYERS = {name: ly.layer(*number) for name, number in {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "psd": (14, 0), "nwell": (31, 0), "m2text": (10, 25)}.items()}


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


def pcell(cell, name, x, y, **params):
    device = ly.create_cell(name, "SG13_dev", {key: f"{value:.4g}u" if key in "wl" else str(value) for key, value in params.items()})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


def pitch(length):
    return length + 0.38


class Segment:
    def __init__(self, x, kind, width, length, strips, gates):
        self.x, self.kind, self.width, self.length, self.strips, self.gates = x, kind, width, length, strips, gates

        # Strip and gate places as the kit's nmos and pmos draw them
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

    def __init__(self, number, join, items):
        self.number, self.join, self.flipped = number, join, join == "gate"
        self.segments, self.risers, x = [], {}, 0.0
        for item in items:
            if item == "channel":
                self.channel = x
                x += 0.6 + len(CHANNEL) * PITCH
            elif item == "well":
                x += WELL_GAP - SEGMENT_GAP
            elif item[0] == "riser":
                self.risers[item[1]] = (self.segments[-1].end + x) / 2
            else:
                self.segments.append(Segment(x, *item))
                x = self.segments[-1].end + SEGMENT_GAP

        # Group neighbours of one kind under one tap
        self.groups = []
        for segment in self.segments:
            if self.groups and self.groups[-1][0] == segment.kind and segment.x - self.groups[-1][2] < 1.0:
                self.groups[-1][2] = segment.end
            else:
                self.groups.append([segment.kind, segment.x, segment.end])
        self.height = max(segment.width for segment in self.segments)
        self.cell = ly.create_cell(f"vref_ota_row{number}")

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
                if net != RAILS[segment.kind]:
                    found.setdefault(("strip", net), []).append(sx)
        for net, parts, tie in self.runs():
            if not tie:
                found.setdefault(("gate", net), []).append(self.stub(parts))
        return found

    def pack(self, columns):
        """Give each net of a side a track, sharing tracks where their spans do not meet."""
        spans = []
        for (side, net), places in self.points().items():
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
        self.half = max(TAP_HALF[kind] for kind, _, _ in self.groups)
        self.rail_y = -(0.85 + strip_slots * PITCH) if strip_slots else -(self.half + 0.4)
        self.low = self.rail_y - self.half - 0.3
        self.high = self.height + 0.96 + (gate_slots - 1) * PITCH + 0.14 if gate_slots else self.height + 0.51

    def track_y(self, side, net):
        slot = self.tracks[side, net][0]
        return -0.6 - slot * PITCH if side == "strip" else self.height + 0.96 + slot * PITCH

    def place(self, offset):
        self.offset = offset
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DTrans.M0 if self.flipped else pya.DTrans.R0, 0, offset)))

    def outer(self, y):
        return self.offset - y if self.flipped else self.offset + y

    def extent(self):
        return sorted((self.outer(self.low), self.outer(self.high)))


ROW_LIST = [Row(number, join, items) for number, (join, items) in enumerate(ROWS)]
channel_start = next(row.channel for row in ROW_LIST if hasattr(row, "channel"))
COLUMNS = {net: channel_start + 0.3 + (n + 0.5) * PITCH for n, net in enumerate(CHANNEL)}
COLUMNS |= {net: -0.9 - n * PITCH for n, net in enumerate(EDGE)}
COLUMNS |= {net: x for row in ROW_LIST for net, x in row.risers.items()}

# Stack the rows
bottom, below = 0.0, None
for row in ROW_LIST:
    row.pack({net: x for net, x in COLUMNS.items() if net not in RAILS.values()})
    if row.join == "gate":
        row.place(below.outer(below.track_y("gate", "vbn")) + row.track_y("gate", "vbn"))
    elif row.join == "rail":
        row.place(below.outer(below.rail_y) - row.rail_y)
    else:
        row.place(bottom - row.low)
    bottom, below = max(bottom, row.extent()[1] + ROW_GAP), row

# Draw every row
ENDS = {}
for row in ROW_LIST:
    cell = row.cell
    for segment in row.segments:
        ng, length, top_y = len(segment.gates), segment.length, segment.width
        pcell(cell, "nmos" if segment.kind == "n" else "pmos", segment.x, 0, w=segment.width * ng, l=length, ng=ng)

        # Run each strip down to its track or to the rail
        for net, sx in zip(segment.strips, segment.strip_x):
            if net == RAILS[segment.kind]:
                box(cell, "m1", sx - 0.08, 0, sx + 0.08, row.rail_y)
            else:
                ty = row.track_y("strip", net)
                box(cell, "m1", sx - 0.08, 0, sx + 0.08, ty)
                via1(cell, sx, ty)

        # Contact every gate above the diffusion
        for gx in segment.gate_x:
            if length >= 0.3:
                box(cell, "poly", gx - length / 2, top_y, gx + length / 2, top_y + 0.53)
            else:
                box(cell, "poly", gx - length / 2, top_y, gx + length / 2, top_y + 0.25)
                box(cell, "poly", gx - 0.15, top_y + 0.18, gx + 0.15, top_y + 0.53)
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
        ENDS.setdefault(net, []).append((row.number, side, row.outer(ty), x0, x1))

    # Tie the substrate and the wells under each group, once for two rows that share a tap
    if row.join == "rail":
        continue
    for kind, x0, x1 in row.groups:
        half, net = TAP_HALF[kind], RAILS[kind]
        tap_x0, tap_x1 = x0 - 0.2, x1 + 0.2
        if kind == "p":
            tallest = max(s.width for s in row.segments if x0 <= s.x < x1)
            pcell(cell, "ntap1", tap_x0, row.rail_y - half, w=tap_x1 - tap_x0, l=2 * half)
            box(cell, "nwell", x0 - 0.5, row.rail_y - half - 0.3, x1 + 0.5, tallest + 0.45)
            box(cell, "psd", x0 - 0.18, -0.3, x1 + 0.18, tallest + 0.3)
        else:
            pcell(cell, "ptap1", tap_x0, row.rail_y - half, w=tap_x1 - tap_x0, l=2 * half)
        near = [x for name, x in COLUMNS.items() if name == net and x0 - 8 < x < x1 + 8]
        rail_x0 = min([tap_x0 + 0.1] + [x - 0.2 for x in near])
        rail_x1 = max([tap_x1 - 0.1] + [x + 0.2 for x in near])
        box(cell, "m1", tap_x0 + 0.3, row.rail_y - 0.2, tap_x1 - 0.3, row.rail_y + 0.2)
        box(cell, "m2", rail_x0, row.rail_y - RAIL / 2, rail_x1, row.rail_y + RAIL / 2)
        for i in range(int((tap_x1 - tap_x0 - 0.8) // 1.0) + 1):
            via1(cell, tap_x0 + 0.4 + i * 1.0, row.rail_y)
        ENDS.setdefault(net, []).append((row.number, "rail", row.outer(row.rail_y), rail_x0, rail_x1))

# Join the rows on Metal3
for net, x in COLUMNS.items():
    found = sorted({ty for number, side, ty, x0, x1 in ENDS.get(net, []) if x0 <= x <= x1})
    if len(found) > 1:
        box(top, "m3", x - 0.14, found[0] - 0.2, x + 0.14, found[-1] + 0.2)
        for ty in found:
            via2(top, x, ty)

# Label the ports
for net, number, side in PORTS:
    _, _, ty, x0, x1 = next(entry for entry in ENDS[net] if entry[:2] == (number, side))
    top.shapes(LAYERS["m2text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x0 + 0.3, ty))))

ly.write(globals().get("out", "build/gds/vref_ota.gds"))
print(f"vref_ota: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
