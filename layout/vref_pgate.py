# Power gate layout

import pya

SOURCE = "flow/schematics/vref_pgate.txt"

# Logic groups from left to right, each as its NMOS row and its PMOS row. Every device is one
# PCell on its own diffusion with its gate contacted on the channel side and its drain on the left,
# or on the right where its name ends in "~". In the NMOS row, "tie:VSS" joins the rail to a VSS
# track, and MK1 stands in an n-well island of its own. In the PMOS row, "tie:VDD" joins the rail
# to a VDD track, and "up:NET" and "down:NET" leave a gap in which a Metal3 line of NET leaves the
# channel, up to the headers, the resistor, a capacitor or the top edge, or down to the bottom edge.
# "with:NAME" moves on to the place of NAME in the NMOS row, and "at:X" to x = X.
GROUPS = [
    ("MH3 MH4 MD2 MD4", "up:hdr_g MD1 MD3 up:VDDD at:20 up:VDDA"),
    ("ME9 ME10 ME14 ME15 ME16 ME20 ME21 ME22 ME25 ME26 ME29 ME30 ME34 ME35 ME36",
     "ME7 ME8 ME11 ME12 ME13 ME17 ME18 ME19 ME23 ME24 ME27 ME28 ME31 ME32 ME33"),
    ("ME3 ME4 ME6", "ME1 ME2 ME5 down:EN"),
    ("MC3 MC4 MC6", "MC1 down:CLK MC2 MC5 up:clk_g"),
    ("MS3 MS4 MS6 MS73 MS74", "MS1 MS2 MS5 MS71 MS72"),
    ("MS9 MS10 MS14 MS15 MS16 MS20 MS21 MS22 MS25 MS26 MS29 MS30 MS34 MS35 MS36",
     "MS7 MS8 MS11 MS12 MS13 MS17 MS18 MS19 MS23 MS24 MS27 MS28 MS31 MS32 MS33"),
    ("MS39 MS40 MS44 MS45 MS46 MS50 MS51 MS52 MS56 MS57 MS58 MS61 MS62 MS66 MS67 MS68 MS70",
     "MS37 MS38 MS41 MS42 MS43 MS47 MS48 MS49 MS53 MS54 MS55 MS59 MS60 MS63 MS64 MS65 MS69 up:rst_n"),
    ("MY3 MY4 MY6", "MY1 up:ready_raw MY2 MY5 down:READY"),
    ("MR5 MR6 MR7 MR9 MR10 tie:VSS MK2 MK1 MR9B MB7 MB3 MB6 MK3 MB2",
     "MR2 MR3 MR4 MR8 tie:VDD with:MR9B MR8B MB5 MB4~ up:vdd_ok MB1 at:203 up:por_c"),
]

# Pitches and clearances in um
GAP = 0.5
GROUP_GAP = 1.2
ESCAPE = 2.0
TIE = 1.0
ISLAND = 1.5
PITCH = 0.55
TRACK = 0.3
LEFT = 6.0

# Rows: VSS rail at the bottom edge, NMOS diffusions from Y_N, PMOS diffusions down from y_p
RAIL = 1.6
Y_N = 2.4

# Headers and their rails
HEADERS = [("MH2", "VDDD"), ("MH1", "VDDA")]

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("vref_pgate")
LAYERS = {name: ly.layer(*number) for name, number in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0)}.items()}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
cells = {}


def box(layer, x0, y0, x1, y1, frame=None):
    shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(LAYERS[layer]).insert(frame * shape if frame else shape)


def pcell(name, x, y, frame=None, rotation=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = ly.create_cell(name, "SG13_dev", {k: (f"{v:.4g}u" if k in ("w", "l") else str(v)) for k, v in params.items()})
    place = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cells[key].cell_index(), frame * place if frame else place))


def via(layer, x, y, frame=None, across=False):
    """A Via1 to Via4 cut of the kit's size with the metals round it, endcaps along y (or x)."""
    number = int(layer[-1])
    metals = ["m1", "m2", "m3", "m4", "m5"][number - 1:number + 1]
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095, frame)
    for metal in metals:
        half_x, half_y = (0.145, 0.105) if across else (0.105, 0.145)
        box(metal, x - half_x, y - half_y, x + half_x, y + half_y, frame)


def stack(x, y, low, high, size=0.4):
    """Vias from metal low to metal high at (x, y), with square pads of the given size."""
    half = size / 2
    for number in range(low, high):
        box(f"via{number}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(f"m{number}", x - half, y - half, x + half, y + half)
        box(f"m{number + 1}", x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


# Read the devices from the block's text
DEVICES = {}
for line in open(SOURCE):
    fields = line.split(";")[0].split()
    if not fields or fields[0][0] not in "MRC":
        continue
    values = {key: float(value.rstrip("u")) for key, value in (field.split("=") for field in fields if "=" in field)}
    DEVICES[fields[0]] = {"nets": [field for field in fields[1:] if "=" not in field], **values}


class Mos:
    """One MOSFET on its row: strip and gate places, and where its nets leave for the channel."""

    def __init__(self, name, x):
        device = DEVICES[name.rstrip("~")]
        self.name, self.x = name, x
        self.drain, self.gate, self.source, self.body, model = device["nets"]
        if name.endswith("~"):
            self.drain, self.source = self.source, self.drain
        self.kind = "p" if "pmos" in model else "n"
        self.w, self.l = device["w"], device["l"]
        self.strips = [(self.drain, x + 0.15), (self.source, x + self.l + 0.53)]
        self.gate_x = x + 0.34 + self.l / 2
        self.end = x + self.l + 0.68


class Row:
    """Devices of one kind, drawn in a frame whose +y points into the channel."""

    def __init__(self, kind, frame, rail):
        self.kind, self.frame, self.rail = kind, frame, rail
        self.devices, self.escapes, self.ties, self.islands = [], [], [], []
        self.x = LEFT

    def add(self, token):
        if token.startswith(("up:", "down:")):
            direction, net = token.split(":")
            self.escapes.append((net, self.x + ESCAPE / 2, direction))
            self.x += ESCAPE
        elif token.startswith("with:"):
            self.x = max(self.x, next(device.x for device in ROWS["n"].devices if device.name == token[5:]))
        elif token.startswith("at:"):
            assert self.x <= float(token[3:]), f"the row is past {token}"
            self.x = float(token[3:])
        elif token.startswith("tie:"):
            self.ties.append((token[4:], self.x + TIE / 2))
            self.x += TIE
        else:
            island = DEVICES[token.rstrip("~")]["nets"][3] != self.rail
            if island:
                self.x += ISLAND
            device = Mos(token, self.x)
            self.devices.append(device)
            self.x = device.end + GAP
            if island:
                self.islands.append(device)
                self.x = device.end + 0.32 + 1.0 + ISLAND

    def points(self):
        """(net, x) of every via this row puts on a channel track."""
        found = [(net, x) for net, x, _ in self.escapes] + list(self.ties)
        for device in self.devices:
            found += [(net, x) for net, x in device.strips if net != self.rail]
            found.append((device.gate, device.gate_x))
        return found


# Place the groups
ROWS = {"n": Row("n", None, "VSS"), "p": Row("p", None, "VDD")}
for nmos, pmos in GROUPS:
    start = max(ROWS["n"].x, ROWS["p"].x)
    for kind, tokens in (("n", nmos), ("p", pmos)):
        ROWS[kind].x = start
        for token in tokens.split():
            ROWS[kind].add(token)
    for row in ROWS.values():
        row.x += GROUP_GAP - GAP
logic_end = max(row.x for row in ROWS.values())

# Give each net a track, sharing tracks where their spans do not meet
spans = {}
for row in ROWS.values():
    for net, x in row.points():
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
# The brown-out detector and the timer are nodes of a few femtofarads that move with leakage while
# VDD ramps, so no two of them share a track edge, and vdd_ok keeps off the VDD track.
QUIET = {"vdd_ok", "bod", "bod_k", "bod_s", "por_c"}
APART = {("vdd_ok", "VDD"), ("VDD", "vdd_ok")}


def clash(net, low, high, slot):
    if any(low < other_high + 0.4 and other_low < high + 0.4 for other_low, other_high, _ in ends[slot]):
        return True
    return any(low < other_high and other_low < high and ({net, other} <= QUIET or (net, other) in APART)
               for k in (slot - 1, slot + 1) if 0 <= k < len(ends) for other_low, other_high, other in ends[k])


slots, ends = {}, []
for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
    low, high = low - 0.2, max(high + 0.2, low + 0.8)
    slot = next((k for k in range(len(ends)) if not clash(net, low, high, k)), len(ends))
    if slot == len(ends):
        ends.append([])
    ends[slot].append((low, high, net))
    slots[net] = (slot, low, high)

# Heights of the channel and the PMOS row
widest = {kind: max(device.w for device in row.devices) for kind, row in ROWS.items()}
channel_low = Y_N + widest["n"] + 1.0
track_y = {net: channel_low + slot * PITCH for net, (slot, _, _) in slots.items()}
channel_high = channel_low + (len(ends) - 1) * PITCH
y_p = channel_high + 0.6 + 1.21 + widest["p"]
ROWS["n"].frame = pya.DCplxTrans(1, 0, False, 0, Y_N)
ROWS["p"].frame = pya.DCplxTrans(1, 0, True, 0, y_p)
print(f"logic {logic_end:.1f} um long, {len(ends)} tracks, PMOS diffusions up to {y_p:.2f} um")


# Draw the rows
def draw_device(row, device):
    frame, w, l = row.frame, device.w, device.l
    local = (lambda y: y - Y_N) if row.kind == "n" else (lambda y: y_p - y)
    pcell("nmosHV" if device.kind == "n" else "pmosHV", device.x, 0, frame, w=w, l=l, ng=1)

    # Strips to the rail or up to their tracks
    for net, x in device.strips:
        if net == row.rail:
            box("m1", x - 0.08, 0, x + 0.08, -(Y_N - RAIL) if row.kind == "n" else -0.8, frame)
        elif row.kind == "n":
            ty = local(track_y[net])
            box("m1", x - 0.08, w - 0.05, x + 0.08, ty + 0.145, frame)
            via("via1", x, ty, frame)
        else:
            sy, ty = w + 0.25, local(track_y[net])
            box("m1", x - 0.08, w - 0.05, x + 0.08, sy + 0.145, frame)
            via("via1", x, sy, frame)
            box("m2", x - 0.1, sy - 0.36, x + 0.1, sy + 0.36, frame)
            via("via2", x, sy, frame)
            box("m3", x - 0.1, sy - 0.36, x + 0.1, max(ty + 0.145, sy + 0.36), frame)
            via("via2", x, ty, frame)

    # Gate contact on the channel side and its riser
    gx, half = device.gate_x, min(l, 0.45) / 2
    box("poly", gx - half, w, gx + half, w + 0.53, frame)
    box("cont", gx - 0.08, w + 0.3, gx + 0.08, w + 0.46, frame)
    ty = local(track_y[device.gate])
    if row.kind == "n":
        box("m1", gx - 0.08, w + 0.25, gx + 0.08, ty + 0.145, frame)
        via("via1", gx, ty, frame)
    else:
        gy = w + 0.85
        box("m1", gx - 0.08, w + 0.25, gx + 0.08, gy + 0.145, frame)
        via("via1", gx, gy, frame)
        box("m2", gx - 0.1, gy - 0.36, gx + 0.1, gy + 0.36, frame)
        via("via2", gx, gy, frame)
        box("m3", gx - 0.1, gy - 0.36, gx + 0.1, max(ty + 0.145, gy + 0.36), frame)
        via("via2", gx, ty, frame)


for row in ROWS.values():
    for device in row.devices:
        draw_device(row, device)

# Tracks
for net, (slot, low, high) in slots.items():
    box("m2", low, track_y[net] - TRACK / 2, high, track_y[net] + TRACK / 2)

# VSS rail with its substrate taps, and the VSS ties up to their tracks
vss_top = RAIL
box("m1", 0, 0, logic_end, vss_top)
box("m2", 0, 0, logic_end, vss_top)
for k in range(int((logic_end - 2.0) // 3.0)):
    x = 1.0 + 3.0 * k
    pcell("ptap1", x, 0.35, w=1, l=1)
    via("via1", x + 0.5, 0.8)
for net, x in ROWS["n"].ties:
    box("m1", x - 0.15, vss_top - 0.1, x + 0.15, track_y[net] + 0.145)
    via("via1", x, track_y[net])

# The n-well island of MK1 with its own tap on its source
for device in ROWS["n"].islands:
    x_tap = device.end + 0.32
    pcell("ntap1", x_tap, Y_N, w=1, l=1)
    box("nwell", device.x - 0.62, Y_N - 0.62, x_tap + 1.62, Y_N + 1.62)
    box("m1", device.strips[1][1] - 0.08, Y_N, x_tap + 0.5, Y_N + device.w)

# VDD rail with its well taps, the n-well and the VDD ties down to their tracks
vdd_low, vdd_high = y_p + 0.75, y_p + 2.25
box("m1", 0, vdd_low, logic_end, vdd_high)
box("m2", 0, vdd_low, logic_end, vdd_high)

# The well tap is drawn as a strip, because the kit's ntap1 brings an nBuLay square that comes
# too near the nBuLay that the deck derives from a wide n-well (NBL.b).
tap_low, tap_high = LEFT - 0.5, logic_end - 0.5
box("activ", tap_low, y_p + 1.0, tap_high, y_p + 1.6)
for k in range(int((tap_high - tap_low - 0.3) // 0.5)):
    x = tap_low + 0.25 + 0.5 * k
    box("cont", x - 0.08, y_p + 1.22, x + 0.08, y_p + 1.38)
    if k % 4 == 0:
        via("via1", x, y_p + 1.9)
well_top = y_p + 2.62
box("nwell", LEFT - 0.8, y_p - widest["p"] - 0.62, logic_end, well_top)
for net, x in ROWS["p"].ties:
    stack(x, vdd_low + 0.3, 2, 3)
    box("m3", x - 0.15, vdd_low + 0.3, x + 0.15, track_y[net] - 0.145)
    via("via2", x, track_y[net])

# Thick oxide and pSD over the rows
box("tgo", LEFT - 0.8, Y_N - 0.6, logic_end, Y_N + widest["n"] + 0.9)
box("tgo", LEFT - 0.8, y_p - widest["p"] - 1.0, logic_end, y_p + 0.7)
box("psd", LEFT - 0.6, y_p - widest["p"] - 0.6, logic_end - 0.2, y_p + 0.4)

# Metal3 lines out of the channel
escapes = {net: (x, direction) for net, x, direction in ROWS["p"].escapes}
for net, (x, direction) in escapes.items():
    via("via2", x, track_y[net])
    if direction == "down":
        box("m3", x - 0.25, 0, x + 0.25, track_y[net] + 0.145)


# Headers above the VDD rail, drains up to their buses, gates on one poly bar
y_h = y_p + 2.9
x = escapes["hdr_g"][0] + 1.0
gates, buses = [], {}
for name, net in HEADERS:
    device = DEVICES[name]
    fingers, pitch = int(device["ng"]), device["l"] + 0.38
    finger = device["w"] / fingers
    bar_low, bus_low = y_h + finger + 0.25, y_h + finger + 1.0
    pcell("pmosHV", x, y_h, w=device["w"], l=device["l"], ng=fingers)
    drains = []
    for i in range(fingers + 1):
        sx = x + 0.15 + i * pitch
        if i % 2 == 0:
            box("m1", sx - 0.08, vdd_high - 0.1, sx + 0.08, y_h + 0.1)
        else:
            box("m1", sx - 0.08, y_h + finger - 0.1, sx + 0.08, bus_low + 0.6)
            via("via1", sx, bus_low + 0.4)
            drains.append(sx)
    for k in range(fingers):
        gates.append(x + 0.34 + device["l"] / 2 + k * pitch)
        box("poly", gates[-1] - device["l"] / 2, y_h + finger, gates[-1] + device["l"] / 2, bar_low)
    buses[net] = [drains[0] - 0.3, drains[-1] + 0.3]
    x += fingers * pitch + 0.3 + 1.0
header_end = x - 1.0
bus_high = bus_low + 1.4
gate_x = escapes["hdr_g"][0]
box("poly", gate_x - 0.25, bar_low, gates[-1] + 0.25, bar_low + 0.5)
box("cont", gate_x - 0.08, bar_low + 0.17, gate_x + 0.08, bar_low + 0.33)
box("m1", gate_x - 0.13, bar_low + 0.05, gate_x + 0.13, bar_low + 0.45)
stack(gate_x, bar_low + 0.25, 1, 3)
box("nwell", LEFT - 0.8, y_p, header_end + 0.62, y_h + finger + 0.62)
box("tgo", LEFT - 0.8, y_h - 0.62, header_end + 0.62, y_h + finger + 0.62)

# Supply straps: VDD down to the bottom edge, VDDD and VDDA up to the top edge
STRAP = 4.0
VDDA_STRAP = 70.0
VSS_STRAP = 7.5
for layer in ("m3", "m4"):
    box(layer, 0.5, 0, 0.5 + STRAP, vdd_high)
    box(layer, VSS_STRAP, 0, VSS_STRAP + STRAP, RAIL)
for k in range(7):
    stack(1.0 + 0.5 * k, (vdd_low + vdd_high) / 2, 2, 4)
    stack(VSS_STRAP + 0.5 + 0.5 * k, RAIL / 2, 2, 4)
buses["VDDA"][1] = VDDA_STRAP + STRAP / 2
straps = {"VDDD": escapes["VDDD"][0], "VDDA": VDDA_STRAP}
for net, (low, high) in buses.items():
    box("m2", low, bus_low, high, bus_high)
    middle = straps[net]
    for k in range(7):
        stack(middle - 1.5 + 0.5 * k, bus_low + 0.4, 2, 4)
        stack(middle - 1.5 + 0.5 * k, bus_low + 1.0, 2, 4)

# Reset timer resistor on its side over the substrate, VDD at its lower end, por_c at its upper end
y_r = well_top + 0.8
x_r = escapes["por_c"][0] - 0.48
resistor = DEVICES["RR1"]
pcell("rppd", x_r, y_r, rotation=90, w=resistor["w"], l=resistor["l"], b=int(resistor["b"]))
box("m1", x_r + 0.13, vdd_high - 0.1, x_r + 0.43, y_r + 0.4)
stack(x_r + 0.48, y_r + 26.77, 1, 3)


# Capacitors over the block, bottom plates on the VSS rail
# A top plate leaves on a TopMetal1 tab past the Metal5 of its bottom plate, where TopVia1 and Via4
# take it down to its net.
MIM_LOW = 0.6
CAPS = [("CH3", 1.0, MIM_LOW), ("CH1", 61.0, MIM_LOW), ("CH2", 121.0, MIM_LOW),
        ("CR1", escapes["vdd_ok"][0] + 3.0, MIM_LOW), ("CR2", escapes["vdd_ok"][0] + 3.0, MIM_LOW + 30.6)]
outline = {}
for name, x0, y0 in CAPS:
    device = DEVICES[name]
    pcell("cmim", x0, y0, w=device["w"], l=device["l"])
    outline[name] = (x0, y0, x0 + device["w"], y0 + device["l"])
box("topmetal1", outline["CH1"][2] - 1.5, 25.0, outline["CH2"][0] + 1.5, 30.0)
box("topmetal1", outline["CR1"][0] + 0.51, outline["CR1"][3] - 1.5, outline["CR1"][2] - 0.51, outline["CR2"][1] + 1.5)
y_top = outline["CR2"][3] + 2.8


def tab(x, edge, low=None):
    box("topmetal1", x - 0.9, edge - 1.0 if low is None else low, x + 0.9, edge + 2.8)
    y = edge + 1.9
    box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("m5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    stack(x, y, 3, 5, 0.4)
    return y


tab(straps["VDDD"], outline["CH3"][3])
tab(straps["VDDA"], outline["CH1"][3])
por_top = tab(escapes["por_c"][0], outline["CR2"][3])

# Vdd_ok holding capacitor between the decoupling and the timer capacitors, its plate joined on Metal5
x_cb = escapes["vdd_ok"][0]
assert outline["CH2"][2] + 3.0 <= x_cb and outline["CR1"][0] <= escapes["por_c"][0] - 1.0 <= outline["CR1"][2] - 2.0
cb = DEVICES["CB1"]
pcell("cmim", x_cb - cb["w"] / 2, 30.0, w=cb["w"], l=cb["l"])
box("m5", outline["CH2"][2], 30.2, outline["CR1"][0], 31.8)
cb_top = tab(x_cb, 30.0 + cb["l"], 30.3)

# Bottom plates down to the rail, clear of the Metal3 lines that cross it
crossing = [x for net, (x, direction) in escapes.items() if direction == "down"]
for name, x0, y0 in CAPS:
    if y0 != MIM_LOW:
        continue
    for k in range(int((outline[name][2] - x0) // 4.0) + 1):
        x = x0 + 0.5 + 4.0 * k
        if all(abs(x - other) > 1.2 for other in crossing) and 0.5 + STRAP + 1.0 < x < outline[name][2]:
            stack(x, 0.3, 2, 5)

# Metal3 lines up from the channel
ends = {"hdr_g": bar_low + 0.25, "VDDD": bus_low + 1.0, "VDDA": bus_low + 0.7, "por_c": por_top, "vdd_ok": cb_top}
PORT_WIDTH = 0.5
for net, (x, direction) in escapes.items():
    if direction == "up":
        half = 0.15 if net in ends else PORT_WIDTH / 2
        box("m3", x - half, track_y[net] - 0.145, x + half, ends.get(net, y_top))
stack(escapes["VDDA"][0], bus_low + 0.7, 2, 3)
for net, middle in straps.items():
    for layer in ("m3", "m4"):
        box(layer, middle - STRAP / 2, bus_low, middle + STRAP / 2, y_top)

# Port labels, with pin shapes under them
def port(layer, net, x, y):
    label(layer, net, x, y)
    number = TEXT[layer][0]
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


port("m4", "VDD", 0.5 + STRAP / 2, 0.3)
port("m4", "VSS", VSS_STRAP + STRAP / 2, 0.3)
for net, (x, direction) in escapes.items():
    if net in ("EN", "CLK", "READY"):
        port("m3", net, x, 0.3)
    elif net in ("clk_g", "rst_n", "ready_raw"):
        port("m3", net, x, y_top - 0.3)
for net, middle in straps.items():
    port("m4", net, middle, y_top - 0.5)
port("m2", "pon", slots["pon"][1] + 0.3, track_y["pon"])

ly.write(globals().get("out", "build/gds/vref_pgate.gds"))
print(f"vref_pgate: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
