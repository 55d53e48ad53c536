# Switched-capacitor core layout

import pya

# Capacitor array
COUNTS = {"F": 16, "A": 6, "B": 48}
HALF_UNIT = "A"
PLATES = {"F": "bf", "A": "ba", "B": "bb"}
CAP_COLUMNS = 11
CAP_ROWS = 7
CAP_UNIT = "5u"
CAP_PITCH = 7.0

# Diode array, Q1's units as (column, row)
Q_COLUMNS = 9
Q_ROWS = 8
Q1_UNITS = [(1, 1), (7, 6), (7, 1), (1, 6), (3, 3), (5, 4), (5, 3), (3, 4)]
Q_PITCH = (6.7, 7.11)

# Decoupling capacitors: name, top plate, side
DECAPS = [("CD1", "d1", "36u"), ("CD8", "d8", "12u"), ("CDR", "inp", "18u")]

# Row devices, left to right: name, type, drain, gate, source, w, l
# The far diffusion (source) of MR2N and MR2P is N, so that its riser keeps away
# from the gate risers of r and rb. A shield line is a VSS riser across the channel.
# One stands wherever a riser of out or tr would otherwise run beside a gate riser
# of r or rb, because any difference between their couplings puts a charge in
# proportion to VDDA on the sampled node each time the reset switch opens.
DEVICES = """
shield
MR2N n tr r inn 0.3 0.13
MR2P p tr rb inn 0.6 0.13
shield
MR1N n out r tr 0.3 0.13
MR1P p out rb tr 0.6 0.13
shield
MRSN n tr rb inp 0.3 0.13
MRSP p tr r inp 0.6 0.13
MA1N n ba s1 VSS 1 0.13
MA2N n ba s2 d1 1 0.13
MA2P p ba s2b d1 2 0.13
MB1N n bb s1 d1 3 0.13
MB1P p bb s1b d1 6 0.13
MB2N n bb s2 d8 3 0.13
MB2P p bb s2b d8 6 0.13
MF1N n bf s1 d1 1 0.13
MF1P p bf s1b d1 2 0.13
MF2N n bf s2 out 1 0.13
MF2P p bf s2b out 2 0.13
shield
MIRN n r rb VSS 0.3 0.13
MIRP p r rb VDDA 0.6 0.13
MGRNB n grx s1 VSS 0.6 0.13
MGRNA n rb ph1 grx 0.6 0.13
MGRPA p rb ph1 VDDA 0.6 0.13
MGRPB p rb s1 VDDA 0.6 0.13
MI13N n s1 s1b VSS 1 0.13
MI13P p s1 s1b VDDA 2 0.13
MI12N n s1b g1d VSS 0.5 0.13
MI12P p s1b g1d VDDA 1 0.13
MI11N n g1d g1 VSS 0.3 1
MI11P p g1d g1 VDDA 0.3 1
MG1NB n g1x s2b VSS 0.6 0.13
MG1NA n g1 ph1 g1x 0.6 0.13
MG1PA p g1 ph1 VDDA 0.6 0.13
MG1PB p g1 s2b VDDA 0.6 0.13
MI23N n s2 s2b VSS 1 0.13
MI23P p s2 s2b VDDA 2 0.13
MI22N n s2b g2d VSS 0.5 0.13
MI22P p s2b g2d VDDA 1 0.13
MI21N n g2d g2 VSS 0.3 1
MI21P p g2d g2 VDDA 0.3 1
MG2NB n g2x s1b VSS 0.6 0.13
MG2NA n g2 ph2 g2x 0.6 0.13
MG2PA p g2 ph2 VDDA 0.6 0.13
MG2PB p g2 s1b VDDA 0.6 0.13
MIBN n boost_b boost VSS 0.3 0.13
MIBP p boost_b boost VDDA 0.6 0.13
MPRS p inp boost_b rb1 1 0.13
MPR2 p rb1 vbp VDDA 2 10
MP11 p d1 vbp VDDA 2 10
MP12 p d1 vbp VDDA 2 10
MP81 p d8 vbp VDDA 2 10
MP13 p d1 vbp VDDA 2 10
MPR1 p inp vbp VDDA 2 10
MPR3 p rb1 vbp VDDA 2 10
MP14 p d1 vbp VDDA 2 10
MP82 p d8 vbp VDDA 2 10
MP15 p d1 vbp VDDA 2 10
MP16 p d1 vbp VDDA 2 10
MPR4 p rb1 vbp VDDA 2 10
"""

# Reset switches, each with a VSS guard between its gate riser and its near diffusion
# The gate contact moves out by GUARD to make room for the guard riser.
GUARDED = {"MR2N", "MR2P", "MR1N", "MR1P", "MRSN", "MRSP"}
GUARD = 0.5

# Channel tracks, from the NMOS row up, one a net
TRACKS = """
inn VSS tr out inp bf ba bb d1 d8 rb1 vbp boost boost_b
ph1 ph2 g1 g1x g1d g2 g2x g2d grx s1 s1b s2 s2b r rb
"""

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]
LABEL_LAYERS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vref_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def place(cell, x, y, angle=0, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, mirror, x, y)))


def via(x, y, low, high, pad=0.2):
    """Stack vias at (x, y) from metal low up to metal high."""
    for lower in range(METALS.index(low), METALS.index(high)):
        cut, upper = VIAS[lower], METALS[lower + 1]
        size = 0.42 if cut == "tv1" else 0.19
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        below = 0.4 if cut == "tv1" else pad
        above = 0.9 if cut == "tv1" else pad
        rect(METALS[lower], x - below, y - below, x + below, y + below)
        rect(upper, x - above, y - above, x + above, y + above)


def hwire(name, x1, x2, y, width):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def label(name, text, x, y):
    number = LABEL_LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# Assign the capacitor units
def assign_units():
    """Return {(u, v): group} over the inner grid, centred on (0, 0), groups F A B, D and the half unit in lower case."""
    half_x, half_y = (CAP_COLUMNS - 1) // 2, (CAP_ROWS - 1) // 2
    cells = [(u, v) for u in range(-half_x, half_x + 1) for v in range(-half_y, half_y + 1)]
    units = {(0, 0): HALF_UNIT.lower()} if HALF_UNIT else {}
    counts = dict(COUNTS, D=len(cells) - len(units) - sum(COUNTS.values()))
    assert counts["D"] >= 0, "the capacitor grid is too small"

    # Odd groups take the centre, unless the half unit has it, and two triples whose sums are zero
    triple = [(half_x, 1), (-half_x, half_y - 1), (0, -half_y)]
    odd = [group for group in counts if counts[group] % 2]
    singles = [] if units else [[(0, 0)]]
    if len(odd) - len(singles) == 2:
        singles += [triple, [(-u, -v) for u, v in triple]]
    assert len(odd) == len(singles) and odd[:1] != ["D"], f"no common centroid for odd groups {odd}"
    left = dict(counts)
    for group, places in zip(odd, singles):
        for spot in places:
            units[spot] = group
        left[group] -= len(places)

    # Pairs about the centre, dummies outermost, the rest interleaved by share
    pairs = sorted({max((u, v), (-u, -v)) for u, v in cells if (u, v) not in units},
                   key=lambda p: (p[0] ** 2 + p[1] ** 2, p))
    for _ in range(left["D"] // 2):
        u, v = pairs.pop()
        units[(u, v)] = units[(-u, -v)] = "D"
    total = {group: left[group] // 2 for group in COUNTS}
    remaining = dict(total)
    for u, v in pairs:
        group = max(COUNTS, key=lambda g: (remaining[g] / total[g] if total[g] else -1))
        remaining[group] -= 1
        units[(u, v)] = units[(-u, -v)] = group
    assert not any(remaining.values())

    # Inner dummies must touch the ring
    for (u, v), group in units.items():
        assert group != "D" or abs(u) == half_x or abs(v) == half_y, f"inner dummy at {(u, v)}"
    return units


def centroid_report(units):
    for group in COUNTS:
        places = [(cell, 1.0 if g.isupper() else 0.5) for cell, g in units.items() if g.upper() == group]
        size = sum(weight for cell, weight in places)
        cu = sum(u * weight for (u, v), weight in places) / size
        cv = sum(v * weight for (u, v), weight in places) / size
        print(f"C_{group}: {size:g} units, centroid ({cu:+.3f}, {cv:+.3f}) pitches")
    print(f"dummies: {sum(1 for g in units.values() if g == 'D')} inside, ring of {2 * (CAP_COLUMNS + CAP_ROWS) + 4}")
    half_x, half_y = (CAP_COLUMNS - 1) // 2, (CAP_ROWS - 1) // 2
    for v in range(half_y, -half_y - 1, -1):
        print("  " + " ".join(units[(u, v)] for u in range(-half_x, half_x + 1)))


# Draw the capacitor array
def draw_capacitors(x0, y0, exit_column):
    """Array with its lower left MIM corner at (x0, y0); the ring's gap for N is below exit_column."""
    units = assign_units()
    centroid_report(units)
    half_x, half_y = (CAP_COLUMNS - 1) // 2, (CAP_ROWS - 1) // 2
    side = float(CAP_UNIT[:-1])
    grid = {}
    for i in range(-1, CAP_COLUMNS + 1):
        for j in range(-1, CAP_ROWS + 1):
            cell = (i - half_x, j - half_y)
            group = units.get(cell, "D")
            if j == -1 and i == exit_column:
                continue
            grid[(i, j)] = group
            if group.islower():
                place(pcell("cmim", w=CAP_UNIT, l=f"{side / 2}u"), x0 + i * CAP_PITCH, y0 + j * CAP_PITCH + side / 4)
            else:
                place(pcell("cmim", w=CAP_UNIT, l=CAP_UNIT), x0 + i * CAP_PITCH, y0 + j * CAP_PITCH)

    def corner(i, j):
        return x0 + i * CAP_PITCH, y0 + j * CAP_PITCH

    # Dummies strapped together on TopMetal1 and Metal5
    for (i, j), group in grid.items():
        x, y = corner(i, j)
        for di, dj in ((1, 0), (0, 1)):
            if group != "D" or grid.get((i + di, j + dj)) != "D":
                continue
            if di:
                rect("tm1", x + side, y + 1.5, x + CAP_PITCH, y + side - 1.5)
                rect("m5", x + side, y + 0.5, x + CAP_PITCH, y + side - 0.5)
            else:
                rect("tm1", x + 1.5, y + side, x + side - 1.5, y + CAP_PITCH)
                rect("m5", x + 0.5, y + side, x + side - 0.5, y + CAP_PITCH)

    # N on TopMetal2, one via in the middle of every active unit and a line over each row
    # Straps between the top plates would add bottom-plate capacitance at every strap end,
    # which differs between inner and outer units and so between the groups.
    spine = corner(-1, 0)[0] + side / 2
    for j in range(CAP_ROWS):
        columns = [i for i in range(CAP_COLUMNS) if grid[(i, j)] != "D"]
        y = corner(0, j)[1] + side / 2
        hwire("tm2", spine - 1.0, corner(max(columns), j)[0] + side / 2 + 1.0, y, 2.0)
        for i in columns:
            rect("tv2", corner(i, j)[0] + side / 2 - 0.45, y - 0.45, corner(i, j)[0] + side / 2 + 0.45, y + 0.45)
    vwire("tm2", spine, corner(0, 0)[1] + side / 2 - 1.0, corner(0, CAP_ROWS - 1)[1] + side / 2 + 1.0, 2.0)

    # VSS strips of Metal5 in every gap, so that each bottom plate sits in a grounded frame
    middle = side + (CAP_PITCH - side) / 2
    for i in range(-1, CAP_COLUMNS + 1):
        vwire("m5", corner(i, 0)[0] + middle, corner(0, -1)[1] - 0.6, corner(0, CAP_ROWS)[1] + side + 0.6, 0.3)
    for j in range(-1, CAP_ROWS + 1):
        hwire("m5", corner(-1, 0)[0] - 0.6, corner(CAP_COLUMNS, 0)[0] + side + 0.6, corner(0, j)[1] + middle, 0.3)

    # Bottom-plate lanes on Metal4 under each row, out to buses on the left
    # The lanes keep below the horizontal straps of N, so that no lane runs under one.
    lane_y = {"F": 0.5, "A": 1.2, "B": 1.9}
    bus_x = {group: x0 - CAP_PITCH - 1.6 - 1.2 * k for k, group in enumerate(("B", "A", "F"))}
    for j in range(CAP_ROWS):
        for group, offset in lane_y.items():
            columns = [i for i in range(CAP_COLUMNS) if grid[(i, j)].upper() == group]
            if not columns:
                continue
            y = y0 + j * CAP_PITCH + offset
            hwire("m4", bus_x[group] - 0.3, corner(max(columns), j)[0] + side / 2 + 0.4, y, 0.4)
            via(bus_x[group], y, "m3", "m4")
            for i in columns:
                via(corner(i, j)[0] + side / 2, y, "m4", "m5")
    top_lane = y0 + (CAP_ROWS - 1) * CAP_PITCH + 4.5
    return bus_x, top_lane, corner(exit_column, -1)[0] + side / 2


# Draw the transistor row and its channel
RAIL = 1.2
PITCH = 0.55
tracks = {}
spans = {}
rail_edge = {}


def reach(net, x):
    span = spans.setdefault(net, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def on_track(net, x, low="m1", high="m2"):
    via(x, tracks[net], low, high, 0.15)
    reach(net, x)


def drop(net, x, y_from):
    """Metal3 from y_from down to the track of net."""
    vwire("m3", x, tracks[net], y_from, 0.3)
    on_track(net, x, "m2", "m3")


def draw_device(kind, drain, gate, source, w, l, x, frame, guard=False):
    """One MOSFET turned so that its gate runs along x, terminals risen to the channel."""
    rail = "VSS" if kind == "n" else "VDDA"
    if drain == rail:
        drain, source = source, drain
    model = "nmos" if kind == "n" else "pmos"
    cell = pcell(model, w=f"{w}u", l=f"{l}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), frame * pya.DCplxTrans(1, 90, False, w, 0)))

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(frame * pya.DBox(x1, y1, x2, y2))

    def rise(net, xc, y_start):
        y_track = (frame.inverted() * pya.DPoint(0, tracks[net])).y
        box("m1", xc - 0.13, y_track - 0.15, xc + 0.13, y_start)
        on_track(net, (frame * pya.DPoint(xc, 0)).x)

    # Gate contact on the left, further out when guarded
    middle = 0.34 + l / 2
    shift = GUARD if guard else 0.0
    box("poly", -0.62 - shift, 0.34, -0.18, 0.34 + l)
    box("poly", -0.62 - shift, middle - 0.15, -0.32 - shift, middle + 0.15)
    box("cont", -0.55 - shift, middle - 0.08, -0.39 - shift, middle + 0.08)
    box("m1", -0.6 - shift, middle - 0.13, -0.34 - shift, middle + 0.13)
    rise(gate, -0.47 - shift, middle)

    # Guard the near diffusion from the gate riser, from the VSS rail to past the gate
    if guard:
        xg = (frame * pya.DPoint(-0.42, 0)).x
        top_end = tracks[TRACKS.split()[-1]] + 0.3 if kind == "n" else (frame * pya.DPoint(0, 0.34 + l + 0.1)).y
        vwire("m1", xg, rail_edge["n"] - RAIL + 0.5, top_end, 0.26)
        on_track("VSS", xg)

    # Near diffusion straight to the channel
    rise(drain, w / 2, 0.2)

    # Far diffusion to the rail or round the right side
    far = l + 0.45
    if source == rail:
        y_rail = (frame.inverted() * pya.DPoint(0, rail_edge[kind])).y
        box("m1", 0, far, w, y_rail)
    else:
        box("m1", w - 0.05, far, w + 0.56, far + 0.16)
        rise(source, w + 0.43, far + 0.16)
    return x + w + 1.7


def draw_row(x_start, y0):
    """VSS rail at y0, NMOS row, channel, PMOS row, VDDA rail; returns positions by device."""
    devices = [line.split() for line in DEVICES.strip().splitlines()]
    longest = {kind: max(float(d[6]) for d in devices if d[1:2] == [kind]) + 0.68 for kind in "np"}
    n_ref = y0 + RAIL + 0.6 + longest["n"]
    for k, net in enumerate(TRACKS.split()):
        tracks[net] = n_ref + 0.9 + k * PITCH
    p_ref = max(tracks.values()) + 0.9
    vdda = p_ref + longest["p"] + 1.0
    rail_edge["n"], rail_edge["p"] = y0 + RAIL, vdda
    where = {}
    x = x_start
    for fields in devices:
        if fields == ["shield"]:
            vwire("m1", x, y0 + 0.5, tracks[TRACKS.split()[-1]] + 0.3, 0.26)
            on_track("VSS", x)
            x += 1.2
            continue
        name, kind, drain, gate, source, w, l = fields
        if name in GUARDED:
            x += GUARD
        frame = pya.DCplxTrans(1, 0, kind == "n", x, n_ref if kind == "n" else p_ref)
        where[name] = x
        x = draw_device(kind, drain, gate, source, float(w), float(l), x, frame, name in GUARDED)
    x_end = x

    # Rails, taps and the well
    rect("m1", x_start - 9, y0, x_end + 2, y0 + RAIL)
    rect("m1", x_start - 4, vdda, x_end + 2, vdda + RAIL)
    for k in range(int((x_end - x_start + 4) // 6) + 1):
        xt = x_start - 3 + 6 * k
        place(pcell("ptap1", w="1u", l="1u"), xt, y0 + 0.1)
        place(pcell("ntap1", w="1u", l="1u"), xt, vdda + 0.1)
    rect("nwell", x_start - 4.5, p_ref - 0.6, x_end + 2.5, vdda + RAIL + 0.6)
    return where, x_end, vdda + RAIL


def finish_tracks():
    for net, (x1, x2) in spans.items():
        hwire("m2", x1 - 0.15, x2 + 0.15, tracks[net], 0.3)


# Draw the diode array
def draw_diodes(x0, y0):
    """Q1 and Q8 units from (x0, y0), QR to their right; returns the bus heights and QR's line."""
    unit = pcell("npn13G2", Nx=1)
    px, py = Q_PITCH
    d1_bus, d8_bus = y0, y0 + 0.9
    first = y0 + 2.2 + 3.33
    lines = {}
    cells = [(i, j, "d1" if (i, j) in Q1_UNITS else "d8") for i in range(Q_COLUMNS) for j in range(Q_ROWS)]
    cells.append((Q_COLUMNS, Q_ROWS // 2, "inp"))
    for i, j, net in cells:
        cx, cy = x0 + 3.35 + i * px, first + j * py
        place(unit, cx, cy)

        # Collector to base, and a pad above the collector
        rect("m1", cx + 0.6, cy - 1.26, cx + 0.925, cy + 1.25)
        rect("m1", cx - 0.925, cy + 1.01, cx + 0.925, cy + 2.2)
        xline = cx + (0.5 if net == "d8" else -0.5)
        via(xline, cy + 1.9, "m1", "m3")
        lines.setdefault((xline, net), []).append(cy + 1.9)

        # Emitter row line
        hwire("m2", cx - 3.5, cx + 3.5, cy, 1.0)

    # Column lines down to the buses
    for (xline, net), ys in lines.items():
        if net != "inp":
            bottom = d1_bus if net == "d1" else d8_bus
            vwire("m3", xline, bottom, max(ys), 0.3)
            via(xline, bottom, "m2", "m3")
    x_end = x0 + Q_COLUMNS * px
    hwire("m2", x0 + 2.5, x_end - 2.5, d1_bus, 0.5)
    hwire("m2", x0 + 2.5, x_end - 2.5, d8_bus, 0.5)

    # Emitter spine on the left
    rect("m2", x0 - 1.5, y0 + 2.0, x0 + 0.0, first + (Q_ROWS - 1) * py + 0.5)
    qr_line = x0 + 3.35 + Q_COLUMNS * px - 0.5
    return d1_bus, d8_bus, qr_line, first + (Q_ROWS // 2) * py + 1.9, x0 - 0.75, x_end + px


# Draw a decoupling capacitor
def draw_decap(x0, top_edge, side):
    """MIM with its top edge at top_edge; returns the point of its top-plate stack."""
    size = float(side[:-1])
    place(pcell("cmim", w=side, l=side), x0, top_edge - size)
    middle = x0 + size / 2 + 1.5
    rect("tm1", middle - 1.0, top_edge - 1.0, middle + 1.0, top_edge + 3.0)
    via(middle, top_edge + 2.0, "m3", "tm1")
    for k in range(3):
        via(x0 + 2 + k * (size - 4) / 2, top_edge + 0.3, "m2", "m5")
    return middle, top_edge + 2.0


# Build
where, row_end, row_top = draw_row(0.0, 0.0)
vss_bus = row_top + 1.3
y_array = vss_bus + 2.4

# Capacitor array over the left of the row, N above MR2N
mr2 = where["MR2N"] + 0.15
print(f"N drops at x = {mr2:.2f} um")
x_caps = mr2 - CAP_PITCH - float(CAP_UNIT[:-1]) / 2
bus_x, top_lane, n_x = draw_capacitors(x_caps, y_array + CAP_PITCH + 0.6, 1)
for group, x in bus_x.items():
    vwire("m3", x, y_array, top_lane, 0.4)
    drop(PLATES[group], x, y_array)
hwire("m2", min(bus_x.values()) - 3.0, row_end + 2, vss_bus, 1.0)

# N from the ring's gap down to its track, shielded
ring_bottom = y_array + 0.6
rect("tm1", n_x - 1.0, tracks["inn"] - 0.9, n_x + 1.0, ring_bottom + CAP_PITCH)
rect("tm1", n_x - 6.5, tracks["inn"] + 2.0, n_x - 2.64, ring_bottom + 5.02)
rect("tm1", n_x + 2.64, tracks["inn"] + 2.0, n_x + 6.5, ring_bottom + 5.02)
rect("m5", n_x - 6.5, tracks["inn"] + 1.2, n_x + 6.5, ring_bottom + 5.6)
via(n_x, tracks["inn"], "m2", "m3", 0.15)
via(n_x, tracks["inn"], "m3", "tm1")
reach("inn", n_x)
via(n_x - 4.5, vss_bus, "m2", "m5")
via(n_x + 4.5, vss_bus, "m2", "m5")
via(n_x - 4.5, tracks["inn"] + 2.0 + 0.9, "m5", "tm1")
via(n_x + 4.5, tracks["inn"] + 2.0 + 0.9, "m5", "tm1")

# Diodes right of the capacitors, decoupling over the right of the row
x_diodes = x_caps + (CAP_COLUMNS + 1) * CAP_PITCH + 8.0
d1_bus, d8_bus, qr_line, qr_top, spine, diodes_end = draw_diodes(x_diodes, y_array)
rect("m2", spine - 0.75, vss_bus, spine + 0.75, y_array + 2.0)
vwire("m3", qr_line, tracks["inp"], qr_top, 0.3)
via(qr_line, tracks["inp"], "m2", "m3", 0.15)
reach("inp", qr_line)
x = x_diodes
for name, net, side in DECAPS:
    xs, ys = draw_decap(x, vss_bus - 0.3, side)
    if net == "inp":
        hwire("m3", xs, qr_line, ys, 0.4)
    else:
        vwire("m3", xs, ys, d1_bus if net == "d1" else d8_bus, 0.4)
        via(xs, d1_bus if net == "d1" else d8_bus, "m2", "m3")
    x += float(side[:-1]) + 2.0
for net, x, y in (("d1", -1.5, d1_bus), ("d8", -2.2, d8_bus)):
    x += x_diodes + 3.35 + 2 * Q_PITCH[0]
    drop(net, x, y)
    via(x, y, "m2", "m3")

# VSS between the rail and the bus over the row
for x in (n_x - 8.0, row_end + 1.0):
    vwire("m3", x, 0.6, vss_bus, 0.6)
    via(x, 0.6, "m1", "m3")
    via(x, vss_bus, "m2", "m3")

finish_tracks()

# Port labels
label("m1", "VSS", -2.0, 0.6)
label("m1", "VDDA", -2.0, row_top - 0.6)
label("tm1", "inn", n_x, ring_bottom + 2.0)
for net in ("vbp", "boost", "ph1", "ph2", "inp", "out"):
    label("m2", net, spans[net][0], tracks[net])

print(f"row {row_end:.1f} um long, diodes from {x_diodes:.1f} to {diodes_end:.1f} um")
layout.write(out)
print(f"wrote {out}")
