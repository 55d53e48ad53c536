# Macro layout

import os

import pya

out = globals().get("out")
seq = globals().get("seq")
if not out or not seq:
    raise RuntimeError("usage: klayout -zz -r layout/vref.py -rd out=build/gds/vref.gds -rd seq=ROUTED.gds")
BLOCK_GDS = os.path.join(os.path.dirname(out), "{}.gds")
SEQUENCER = (106.0, -109.0)

# Placement in the core's own coordinates, which the macro is shifted from at the end.
# The OTA is mirrored so that its inputs and output stand under the core's taps of N, VBE1 and
# out, the bias cell so that its outputs face the OTA, and the hold stage so that its input and
# ph3 face the channel beside the OTA and VREF faces the bias cell, beside which it runs down to
# the channel above the power gating and out at the left edge.
BLOCKS = {
    "vref_core": pya.DCplxTrans(1, 0, False, 0, 0),
    "vref_ota": pya.DCplxTrans(1, 180, True, 87.9, -47.82),
    "vref_sh": pya.DCplxTrans(1, 180, True, 95.0, -93.0),
    "vref_seq": pya.DCplxTrans(1, 0, False, *SEQUENCER),
    "vref_bias": pya.DCplxTrans(1, 0, True, -40.0, -55.0),
    "vref_pgate": pya.DCplxTrans(1, 180, True, 199.4, -210.0),
}

LAYERS = {
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["v1", "v2", "v3", "v4", "tv1", "tv2"]
LABEL_METAL = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "tm1", 134: "tm2"}

# Via sizes and the half widths of the pads below and above
CUT = {"v1": 0.19, "v2": 0.19, "v3": 0.19, "v4": 0.19, "tv1": 0.42, "tv2": 0.9}
PAD = {"v1": (0.2, 0.2), "v2": (0.2, 0.2), "v3": (0.2, 0.2), "v4": (0.2, 0.4), "tv1": (0.4, 0.9), "tv2": (1.0, 1.0)}
WIRE = 0.4

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vref")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, low, high, on_track=False):
    """Stack vias at (x, y) from metal low up to metal high, with no pad on a track of metal low."""
    for lower in range(METALS.index(low), METALS.index(high)):
        cut = VIAS[lower]
        half = CUT[cut] / 2
        below, above = PAD[cut]
        rect(cut, x - half, y - half, x + half, y + half)
        if not (on_track and METALS[lower] == low):
            rect(METALS[lower], x - below, y - below, x + below, y + below)
        rect(METALS[lower + 1], x - above, y - above, x + above, y + above)


def wire(name, points, width=WIRE):
    """Draw a Manhattan wire through the points, squared off at its ends and corners."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, f"wire on {name} bends between {(x1, y1)} and {(x2, y2)}"
        rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# Read the blocks and the routed sequencer, each into a cell of its own
ports = {}
for name, trans in BLOCKS.items():
    source = pya.Layout()
    source.read(seq if name == "vref_seq" else BLOCK_GDS.format(name))
    block = source.cell(name)
    if block is None:
        raise RuntimeError(f"no cell {name} in its layout")
    copy = layout.create_cell(name)
    copy.copy_tree(block)
    top.insert(pya.DCellInstArray(copy.cell_index(), trans))

    # Keep each port label with its metal, in the macro's coordinates
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 25 or info.layer not in LABEL_METAL:
            continue
        for shape in block.shapes(index).each():
            if shape.is_text():
                point = trans * pya.DPoint(shape.text.x * source.dbu, shape.text.y * source.dbu)
                ports[(name, shape.text.string)] = (LABEL_METAL[info.layer], round(point.x, 3), round(point.y, 3))
print(f"vref: {len(ports)} ports in {len(BLOCKS)} blocks")


def port(block, name):
    return ports[(block, name)]


def label(name, text, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))


def at(block, name, layer=None):
    """Return the (x, y) of a port, checking its metal where one is expected."""
    metal, x, y = port(block, name)
    if layer and metal != layer:
        raise RuntimeError(f"{block} has {name} on {metal}, not on {layer}")
    return x, y


def run(points, low="m4", high="m5"):
    """Draw a route of vertical low-metal and horizontal high-metal segments, with vias at each bend."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(low if x1 == x2 else high, [(x1, y1), (x2, y2)])
    for x, y in points[1:-1]:
        via(x, y, low, high)


# Channels between the blocks, as y of the horizontal tracks and x of the vertical ones
GAP_TOP = {"boost": -4.0, "ph2": -6.5, "inn": -8.0, "ph1": -9.0}
GAP_OTA = {"vbp": -48.5, "vbc": -49.7, "vbn": -50.9, "VDDA": -52.1, "VSS": -53.3}
SIDE = {"out": 97.0, "boost": 99.0, "vbp": 101.0, "VSS": 102.5, "VDDA": 103.5}
BOTTOM = {"VREF": -133.0, "vbp": -112.0, "ready_raw": -134.5, "rst_n": -136.0, "clk_g": -138.0, "VDDD": -139.5,
          "VDDA": -141.0, "VSS": -142.5}
LEFT = {"VSS": -46.0, "VDDA": -43.0}
SEQ_X, SEQ_Y = SEQUENCER
EDGE = -216.0
OTA_BOOST_Y = -45.0
BIAS_OUT_X = {"vbn": 41.0, "vbc": 42.0, "vbp": 43.0}
VREF_X = 44.0
VBP_X = 160.0

# Taps on the core's Metal2 channel tracks, where Metal3 and Metal4 are free down to its edge.
# N is labelled on its TopMetal1 strap and taken at the foot of that strap's via stack, the one
# place where its short track is reached from below.
CORE_TAP = {"inn": 1.85, "out": 61.66, "inp": 84.68, "ph1": 98.0, "ph2": 123.5, "boost": 130.3, "vbp": VBP_X}
INN_TRACK = 4.38


def core_tap(name):
    x, y = CORE_TAP[name], INN_TRACK if name == "inn" else at("vref_core", name, "m2")[1]
    via(x, y, "m2", "m4", on_track=True)
    return x, y


# Ports that the block already lifts to Metal3 at their labels
ON_METAL3 = {("vref_ota", "vbp"), ("vref_ota", "VSS")}


def down_to_m4(block, name):
    metal, x, y = port(block, name)
    via(x, y, "m3" if (block, name) in ON_METAL3 else metal, "m4")
    return x, y


# N, VBE1 and out between the core and the OTA, N alone on its own Metal5 jog
inn = down_to_m4("vref_ota", "inn")
run([core_tap("inn"), (CORE_TAP["inn"], GAP_TOP["inn"]), (inn[0], GAP_TOP["inn"]), inn])
wire("m4", [core_tap("inp"), down_to_m4("vref_ota", "inp")])
ota_out = down_to_m4("vref_ota", "out")
wire("m4", [core_tap("out"), ota_out])

# out to the hold stage over the OTA and down the side channel
hold_in = at("vref_sh", "in", "m3")
via(SIDE["out"], hold_in[1], "m3", "m4")
run([ota_out, (SIDE["out"], ota_out[1]), (SIDE["out"], hold_in[1])])
wire("m3", [(SIDE["out"], hold_in[1]), (hold_in[0] - 0.3, hold_in[1])])
via(*ota_out, "m4", "m5")

# Phases from the sequencer to the core, stepped so that they never cross
for name in ("ph1", "ph2"):
    pin = down_to_m4("vref_seq", name)
    tap = core_tap(name)
    run([tap, (tap[0], GAP_TOP[name]), (pin[0], GAP_TOP[name]), pin])

# boost to the core and, down the side channel, to the OTA
pin = down_to_m4("vref_seq", "boost")
tap = core_tap("boost")
ota_boost = down_to_m4("vref_ota", "boost")
wire("m4", [tap, (tap[0], GAP_TOP["boost"])])
wire("m5", [(SIDE["boost"], GAP_TOP["boost"]), (pin[0], GAP_TOP["boost"])])
wire("m4", [(pin[0], GAP_TOP["boost"]), pin])
for x in (tap[0], pin[0]):
    via(x, GAP_TOP["boost"], "m4", "m5")
run([(SIDE["boost"], GAP_TOP["boost"]), (SIDE["boost"], OTA_BOOST_Y), (ota_boost[0], OTA_BOOST_Y), ota_boost])
via(SIDE["boost"], GAP_TOP["boost"], "m4", "m5")

# ph3 straight across the side channel to the hold stage
x, y = at("vref_seq", "ph3", "m3")
hold_ph3 = at("vref_sh", "ph3", "m2")
wire("m3", [(SEQ_X, (y + hold_ph3[1]) / 2), (hold_ph3[0] - 0.3, (y + hold_ph3[1]) / 2)], 0.7)
via(hold_ph3[0] - 0.3, hold_ph3[1], "m2", "m3")

# Bias lines from the bias cell's right edge up into the OTA, and vbp on to the core
for name in ("vbn", "vbc", "vbp"):
    x, y = at("vref_bias", name, "m3")
    wire("m3", [(x, y), (BIAS_OUT_X[name], y)], 0.6)
    via(BIAS_OUT_X[name], y, "m3", "m4")
    target = down_to_m4("vref_ota", name)
    run([(BIAS_OUT_X[name], y), (BIAS_OUT_X[name], GAP_OTA[name]), (target[0], GAP_OTA[name]), target])
vbp_bend = (SIDE["vbp"], GAP_OTA["vbp"])
wire("m5", [(down_to_m4("vref_ota", "vbp")[0], GAP_OTA["vbp"]), vbp_bend])
run([vbp_bend, (SIDE["vbp"], BOTTOM["vbp"]), (VBP_X, BOTTOM["vbp"]), core_tap("vbp")])
via(*vbp_bend, "m4", "m5")

# VREF down beside the bias cell and out at the left edge
x, y = at("vref_sh", "VREF", "m3")
wire("m3", [(x, y), (VREF_X, y)], 0.6)
via(VREF_X, y, "m3", "m4")
run([(VREF_X, y), (VREF_X, BOTTOM["VREF"]), (LEFT["VSS"] - 0.8, BOTTOM["VREF"])])
label("m5", "VREF", LEFT["VSS"] - 0.7, BOTTOM["VREF"])

# Clock, reset and ready between the power gating and the sequencer
for name in ("clk_g", "rst_n", "ready_raw"):
    start = down_to_m4("vref_pgate", name)
    pin = down_to_m4("vref_seq", name)
    run([start, (start[0], BOTTOM[name]), (pin[0], BOTTOM[name]), pin])

# Supplies: VSS and VDDA trunks up the left edge, VSS along the bottom edge, and taps into each block
LEFT_WIDTH = 2.0
for name in ("VSS", "VDDA"):
    x = LEFT[name]
    low = EDGE if name == "VSS" else BOTTOM["VDDA"] - 0.4
    wire("m4", [(x, low + LEFT_WIDTH / 2), (x, 34.0)], LEFT_WIDTH)


# Core rails at their left ends
x, y = at("vref_core", "VSS", "m1")
wire("m5", [(LEFT["VSS"], y), (x + 0.3, y)], 0.8)
via(LEFT["VSS"], y, "m4", "m5")
via(x + 0.3, y, "m1", "m5")
x, y = at("vref_core", "VDDA", "m1")
wire("m4", [(LEFT["VDDA"], y), (x + 0.3, y)], 0.8)
via(x + 0.3, y, "m1", "m4")

# Bias rails at their left ends, the OTA's rails, both along the channel under the OTA
bias_vss = at("vref_bias", "VSS", "m2")
bias_vdda = at("vref_bias", "VDDA", "m2")
ota_vss = port("vref_ota", "VSS")
ota_vdda = down_to_m4("vref_ota", "VDDA")
wire("m5", [(LEFT["VSS"], GAP_OTA["VSS"]), (ota_vss[1], GAP_OTA["VSS"])], 0.8)
wire("m5", [(LEFT["VDDA"], GAP_OTA["VDDA"]), (ota_vdda[0], GAP_OTA["VDDA"])], 0.8)
via(LEFT["VSS"], GAP_OTA["VSS"], "m4", "m5")
via(LEFT["VDDA"], GAP_OTA["VDDA"], "m4", "m5")
for (x, y), name, offset in ((bias_vss, "VSS", 1.5), (bias_vdda, "VDDA", 3.5)):
    wire("m4", [(x + offset, GAP_OTA[name]), (x + offset, y)])
    via(x + offset, GAP_OTA[name], "m4", "m5")
    via(x + offset, y, "m2", "m4")
wire("m4", [(ota_vss[1], GAP_OTA["VSS"]), down_to_m4("vref_ota", "VSS")])
via(ota_vss[1], GAP_OTA["VSS"], "m4", "m5")
wire("m4", [ota_vdda, (ota_vdda[0], GAP_OTA["VDDA"])])
via(ota_vdda[0], GAP_OTA["VDDA"], "m4", "m5")

# Hold stage rails at their right ends, from the side channel
for name, row in (("VSS", 0.6), ("VDDA", 13.4)):
    end = BLOCKS["vref_sh"] * pya.DPoint(0, row)
    x, y = round(end.x, 3), round(end.y, 3)
    wire("m2", [(x - 0.3, y), (SIDE[name], y)], 0.6)
    via(SIDE[name], y, "m2", "m4")
    wire("m4", [(SIDE[name], y), (SIDE[name], BOTTOM[name])])
    via(SIDE[name], BOTTOM[name], "m4", "m5")

# Channel above the power gating: VSS and VDDA from the left trunks, VDDD to the sequencer
wire("m5", [(LEFT["VSS"], BOTTOM["VSS"]), (119.0, BOTTOM["VSS"])], 0.8)
via(LEFT["VSS"], BOTTOM["VSS"], "m4", "m5")
vdda = at("vref_pgate", "VDDA", "m4")
wire("m5", [(LEFT["VDDA"], BOTTOM["VDDA"]), (vdda[0], BOTTOM["VDDA"])], 0.8)
via(LEFT["VDDA"], BOTTOM["VDDA"], "m4", "m5")
wire("m4", [vdda, (vdda[0], BOTTOM["VDDA"])], 2.0)
via(vdda[0], BOTTOM["VDDA"], "m4", "m5")
vddd = at("vref_pgate", "VDDD", "m4")
wire("m4", [vddd, (vddd[0], BOTTOM["VDDD"])], 2.0)
via(vddd[0], BOTTOM["VDDD"], "m4", "m5")

# Sequencer rings: their TopMetal1 sides on the left carried down into the channel
for name, (left, right, bottom) in {"VDDD": (1.26, 6.26, 2.4), "VSS": (8.26, 13.26, 9.4)}.items():
    middle = SEQ_X + (left + right) / 2
    rect("tm1", SEQ_X + left, BOTTOM[name] - 0.9, SEQ_X + right, SEQ_Y + bottom + 1.0)
    via(middle, BOTTOM[name], "m5", "tm1")
wire("m5", [(vddd[0], BOTTOM["VDDD"]), (SEQ_X + 3.76, BOTTOM["VDDD"])], 0.8)

# Power gating's VSS down to a bus along the bottom edge, which the left trunk joins
x, y = at("vref_pgate", "VSS", "m4")
wire("m4", [(x, y), (x, EDGE + 2.0)], 4.0)
wire("m5", [(LEFT["VSS"], EDGE + 1.0), (x + 1.0, EDGE + 1.0)], 2.0)
for dx in (-1.2, 0.0, 1.2):
    via(x + dx, EDGE + 1.0, "m4", "m5")
via(LEFT["VSS"], EDGE + 1.0, "m4", "m5")
label("m5", "VSS", x, EDGE + 0.5)

# Pins of the power gating carried down to the bottom edge
for name, metal, width in (("VDD", "m4", 4.0), ("EN", "m3", 0.5), ("CLK", "m3", 0.5), ("READY", "m3", 0.5)):
    x, y = at("vref_pgate", name, metal)
    wire(metal, [(x, y), (x, EDGE + width / 2)], width)
    label(metal, name, x, EDGE + 0.3)

# Move the macro's corner to the origin
box = top.dbbox()
top.transform(pya.DTrans(-box.left, -box.bottom))
print(f"vref: {box.width():.2f} x {box.height():.2f} um")
layout.write(out)
