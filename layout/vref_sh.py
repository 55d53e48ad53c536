# Sample-and-hold stage layout

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]
LABEL_LAYERS = {"m1": 8, "m2": 10, "m3": 30}

# Heights of rows and lines in um
VSS_RAIL = (0.0, 1.2)
H_LINE = 1.75
H_CONTACT = 2.25
LOW_SHIELD = 2.66
N_ROW = 3.0
CHANNEL = 6.0
P_BOTTOM = 7.0
P_TOP = 11.0
HIGH_SHIELD = 11.34
HB_CONTACT = 11.75
HB_LINE = 12.25
VDDA_RAIL = (12.8, 14.0)
PH3_PORT = 2.5

# Places of the inverters, the shield, the stacked switch and the hold capacitor
# MIHN and MIHP give hb, MIHN2 and MIHP2 give h
DRIVERS = [("hb", 0.8), ("h", 2.8)]
SHIELD_X = 4.6
SWITCH_X = 5.3
SWITCH_PITCH = 1.1
CAP_X, CAP_Y, CAP_SIDE = 10.8, 0.8, 36.0
WIDTH = 50.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vref_sh")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(x, y, low, high, pad=0.2):
    for lower in range(METALS.index(low), METALS.index(high)):
        cut, upper = VIAS[lower], METALS[lower + 1]
        size = 0.42 if cut == "tv1" else 0.19
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        below = 0.4 if cut == "tv1" else pad
        above = 0.9 if cut == "tv1" else pad
        rect(METALS[lower], x - below, y - below, x + below, y + below)
        rect(upper, x - above, y - above, x + above, y + above)


def gate_contact(x, y, via_y=None):
    """Poly pad and contact at (x, y), with Metal1 on to a Via1 at via_y."""
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    if via_y is not None:
        rect("m1", x - 0.13, min(y, via_y), x + 0.13, max(y, via_y))
        via(x, via_y, "m1", "m2", 0.15)


def label(name, text, x, y):
    number = LABEL_LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# Find the strips and the gate of a one-finger PCell at x
def strips(x):
    return x + 0.15, x + 0.66


def gate(x):
    return x + 0.405


# Lay the rails, taps and well
for low, high in (VSS_RAIL, VDDA_RAIL):
    rect("m1", 0, low, WIDTH, high)
    rect("m2", 0, low, WIDTH, high)
    for k in range(int(WIDTH // 1.0)):
        via(0.5 + k, (low + high) / 2, "m1", "m2", 0.2)
for x in (1.3, 3.6, 6.0, 8.4):
    place("ptap1", x, VSS_RAIL[0] + 0.1, w="1u", l="1u")
place("ntap1", 1.0, VDDA_RAIL[0] + 0.1, w="8u", l="1u")
rect("nwell", 0.3, P_BOTTOM - 0.4, 9.9, VDDA_RAIL[1] + 0.3)

# Draw the inverters, ph3 to hb and hb to h
# Each output leaves its strips for a Metal1 column 1.2 um right of the PCell,
# because the gate contact leaves no room for Metal1 between the strips.
outputs = {}
for net, x in DRIVERS:
    place("nmos", x, N_ROW, w="0.3u", l="0.13u")
    place("pmos", x, P_BOTTOM, w="0.6u", l="0.13u")
    source, drain = strips(x)
    vwire("m1", source, VSS_RAIL[1] - 0.1, N_ROW + 0.1, 0.16)
    vwire("m1", source, P_BOTTOM + 0.5, VDDA_RAIL[0] + 0.1, 0.16)
    vwire("poly", gate(x), N_ROW + 0.3, P_BOTTOM, 0.13)
    column = x + 1.2
    rect("m1", drain - 0.08, N_ROW + 0.2, column + 0.13, N_ROW + 0.56)
    rect("m1", drain - 0.08, P_BOTTOM - 0.26, column + 0.13, P_BOTTOM + 0.1)
    vwire("m1", column, N_ROW + 0.2, P_BOTTOM + 0.1, 0.26)
    outputs[net] = column

# Bring ph3 in from the left edge
first, second = (x for net, x in DRIVERS)
gate_contact(gate(first), 4.2, 3.9)
vwire("m2", gate(first), PH3_PORT - 0.25, 4.05, 0.3)
rect("m2", 0, PH3_PORT - 0.25, gate(first) + 0.15, PH3_PORT + 0.25)

# Feed hb to the second inverter
gate_contact(gate(second), 5.0)
rect("m1", outputs["hb"] - 0.13, 4.87, gate(second), 5.13)

# Draw the stacked switch, MH1 on the OTA side and MH2 on the hold side
mh1, mh2 = SWITCH_X, SWITCH_X + SWITCH_PITCH
place("nmos", mh1, N_ROW, w="2u", l="0.13u")
place("nmos", mh2, N_ROW, w="0.5u", l="0.13u")
place("pmos", mh1, P_TOP - 4.0, w="4u", l="0.13u")
place("pmos", mh2, P_TOP - 1.0, w="1u", l="0.13u")
in_x, mid1_x = strips(mh1)
mid2_x, vref_x = strips(mh2)
vwire("m1", in_x, N_ROW + 1.9, P_TOP - 3.9, 0.16)
vwire("m1", mid1_x, N_ROW + 1.9, P_TOP - 3.9, 0.16)
vwire("m1", mid2_x, N_ROW + 0.4, P_TOP - 0.9, 0.16)
vwire("m1", vref_x, N_ROW + 0.4, P_TOP - 0.9, 0.16)
rect("m1", mid1_x - 0.08, CHANNEL - 0.8, mid2_x + 0.08, CHANNEL + 0.8)

# Contact h under the NMOS gates and hb over the PMOS gates, each behind a VSS shield
# The shields and the riser between the inverters and the switch keep every
# phase line away from mid and VREF.
for x in (mh1, mh2):
    vwire("poly", gate(x), H_CONTACT, N_ROW, 0.13)
    gate_contact(gate(x), H_CONTACT, H_LINE)
    vwire("poly", gate(x), P_TOP, HB_CONTACT, 0.13)
    gate_contact(gate(x), HB_CONTACT, HB_LINE)
shield_end = mh2 + 1.2
hwire("m1", SHIELD_X - 0.1, shield_end, LOW_SHIELD, 0.2)
hwire("m1", SHIELD_X - 0.1, shield_end, HIGH_SHIELD, 0.2)
vwire("m1", SHIELD_X, VSS_RAIL[1] - 0.1, HIGH_SHIELD + 0.1, 0.2)

# Run h down from its column and along under the switch
via(outputs["h"], 3.9, "m1", "m2", 0.15)
vwire("m2", outputs["h"], H_LINE - 0.15, 4.05, 0.3)
hwire("m2", outputs["h"] - 0.15, gate(mh2) + 0.15, H_LINE, 0.3)

# Run hb up from its column and along over the switch
via(outputs["hb"], 6.8, "m1", "m2", 0.15)
vwire("m2", outputs["hb"], 6.65, HB_LINE + 0.15, 0.3)
hwire("m2", outputs["hb"] - 0.15, gate(mh2) + 0.15, HB_LINE, 0.3)

# Bring in from the left edge on Metal3 down into the channel
hwire("m3", 0, in_x + 0.2, CHANNEL, 0.6)
rect("m1", in_x - 0.13, CHANNEL - 0.15, in_x + 0.13, CHANNEL + 0.15)
via(in_x, CHANNEL, "m1", "m3")

# Place the hold capacitor with its bottom plate on the VSS rail
place("cmim", CAP_X, CAP_Y, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
for k in range(9):
    via(CAP_X + 2.0 + 4.0 * k, 0.6, "m2", "m5", 0.2)

# Take VREF from the switch to a TopMetal1 tab on the left of the plate
rect("m1", vref_x - 0.13, CHANNEL - 0.15, vref_x + 0.13, CHANNEL + 0.15)
via(vref_x, CHANNEL, "m1", "m2", 0.15)
left_stack = CAP_X - 1.8
hwire("m2", vref_x - 0.15, left_stack, CHANNEL, 0.3)
via(left_stack, CHANNEL, "m2", "tm1")
rect("tm1", left_stack - 0.9, CHANNEL - 0.9, CAP_X + 1.0, CHANNEL + 0.9)

# Take VREF out through a tab on the right of the plate
right_stack = CAP_X + CAP_SIDE + 1.8
via(right_stack, CHANNEL, "m3", "tm1")
rect("tm1", CAP_X + CAP_SIDE - 1.0, CHANNEL - 0.9, right_stack + 0.9, CHANNEL + 0.9)
hwire("m3", right_stack - 0.3, WIDTH, CHANNEL, 0.6)

# Label the ports
label("m1", "VSS", 0.3, 0.6)
label("m1", "VDDA", 0.3, 13.4)
label("m2", "ph3", 0.3, PH3_PORT)
label("m3", "in", 0.3, CHANNEL)
label("m3", "VREF", WIDTH - 0.3, CHANNEL)

layout.write(globals().get("out", "build/gds/vref_sh.gds"))
box = top.dbbox()
print(f"vref_sh: {box.width():.2f} x {box.height():.2f} um, from ({box.left:.2f}, {box.bottom:.2f})")
