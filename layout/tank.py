# Draws the tank cell as GDS, and its picture for doc/plots/tank_layout.png.
# klayout -b -r layout/tank.py -rd out=build/layout/tank.gds [-rd png=doc/plots/tank_layout.png]
import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

OUT = globals().get("out", "build/layout/tank.gds")
PNG = globals().get("png", "")

# Floorplan (um). The p half is drawn at negative x as the mirror image of the n half.
ROWS = 15                  # bank units, one a row
ROW = 8.0                  # row pitch
Y_BANK = 21.0              # bottom of row 0
Y_TOP = Y_BANK + ROWS * ROW
Y_CC = Y_TOP + 2.6         # bottom of the Cc plates
Y_CE = Y_CC + 29.8         # bottom of the Ce plates
VARACTOR_ROWS = 24         # two columns a side
VARACTOR_PITCH = 5.0

# centre buses on Metal3, from the p side to the n side
BUS = {"VSS": -3.3, "b0": -2.2, "b1": -1.1, "VDD": 0.0, "b2": 1.1, "b3": 2.2, "vm": 3.3}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Substrate": (40, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "prBoundary": (189, 0),
}
PIN_LAYERS = {"Metal2": 10, "Metal3": 30, "TopMetal1": 126, "TopMetal2": 134}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tank")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(shape)


def half(side, layer, u1, y1, u2, y2):
    box(layer, side * u1, y1, side * u2, y2)


def via(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, lowest, highest, pad=0.25):
    # vias from metal `lowest` up to metal `highest` (1 to 5), with pads on the metals between
    for level in range(lowest, highest):
        via(f"Via{level}", x, y)
        if level > lowest:
            box(f"Metal{level}", x - pad, y - pad, x + pad, y + pad)


def contacts(x1, y1, x2, y2):
    # a row or array of contacts at 0.36 um pitch, centred in the box
    columns = max(1, int((x2 - x1 - 0.16) / 0.36 + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 0.16) / 0.36 + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.18
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.18
    for i in range(columns):
        for j in range(rows):
            via("Cont", x0 + 0.36 * i, y0 + 0.36 * j, 0.16)


def ptap(x1, y1, x2, y2):
    # substrate tie as the kit's ptap1 draws it, Substrate marker included for Magic
    box("Activ", x1, y1, x2, y2)
    box("Substrate", x1, y1, x2, y2)
    box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    box("Metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def label(layer, name, x1, y1, x2, y2):
    number = PIN_LAYERS[layer]
    pin = layout.layer(number, 2)
    text = layout.layer(number, 25)
    shape = pya.DBox(x1, y1, x2, y2)
    top.shapes(pin).insert(shape)
    top.shapes(pin).insert(pya.DText(name, shape.center().x, shape.center().y))
    top.shapes(text).insert(pya.DText(name, shape.center().x, shape.center().y))


cells = {}


def device(name, x, y, side=1, rotation=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", dict(params))
    # the p side gets the mirror image: x -> -x
    if side < 0:
        trans = pya.DCplxTrans(1, 180 + rotation, True, -x, y)
    else:
        trans = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cells[key].cell_index(), trans))


# Bank rows. Bits are interleaved so that each bit's units spread over the height:
# row r belongs to bit 3 - (trailing zeros of r + 1), giving 8, 4, 2 and 1 rows.
def bit_of_row(row):
    number = row + 1
    zeros = 0
    while number % 2 == 0:
        number //= 2
        zeros += 1
    return 3 - zeros


def draw_row(row):
    ys = Y_BANK + row * ROW + 3.0      # bottom of the switch's active
    bit = bit_of_row(row)

    # switch, 24 fingers of 2 um across the centre line
    device("nmos", -6.27, ys, w="48u", l="0.13u", ng="24")
    for i in range(25):
        x = -6.12 + 0.51 * i
        yv = ys + 1.5 if i % 2 == 0 else ys + 0.5
        box("Metal1", x - 0.105, yv - 0.145, x + 0.105, yv + 0.145)
        via("Via1", x, yv)
    box("Metal2", -7.7, ys + 1.15, 6.25, ys + 1.85)     # x side fingers
    box("Metal2", -6.25, ys + 0.15, 7.7, ys + 0.85)     # y side fingers

    # gate bars join the switch, pull-up and pull-down gates
    box("GatPoly", -5.93, ys + 2.18, 5.93, ys + 2.48)
    box("GatPoly", -5.93, ys - 0.45, 5.93, ys - 0.18)
    xb = BUS[f"b{bit}"]
    via("Cont", xb, ys + 2.33, 0.16)
    box("Metal1", xb - 0.18, ys + 2.2, xb + 0.18, ys + 2.46)
    via("Via1", xb, ys + 2.33)
    box("Metal2", xb - 0.25, ys + 2.08, xb + 0.25, ys + 2.58)
    via("Via2", xb, ys + 2.33)

    # pull-up well with its tie to VDD
    box("NWell", -6.58, ys + 2.31, 6.58, ys + 3.23)
    box("Activ", -0.4, ys + 2.62, 0.4, ys + 2.98)
    contacts(-0.33, ys + 2.69, 0.33, ys + 2.91)
    box("Metal1", -0.35, ys + 2.67, 0.35, ys + 2.93)
    via("Via1", 0, ys + 2.8)
    box("Metal2", -0.25, ys + 2.55, 0.25, ys + 3.05)
    via("Via2", 0, ys + 2.8)

    # vm line for the pull-up sources
    box("Metal2", -3.89, ys + 3.45, 3.89, ys + 3.75)
    via("Via2", BUS["vm"], ys + 3.6)

    # row tie to VSS, also the pull-down sources
    ptap(-4.6, ys - 1.0, 4.6, ys - 0.6)
    via("Via1", BUS["VSS"], ys - 0.8)
    box("Metal2", BUS["VSS"] - 0.25, ys - 1.05, BUS["VSS"] + 0.25, ys - 0.55)
    via("Via2", BUS["VSS"], ys - 0.8)

    for side in (-1, 1):
        # pull-up (drain out, source in) and pull-down
        device("pmos", 3.59, ys + 2.62, side, w="0.3u", l="2u", ng="1")
        device("nmos", 5.09, ys - 0.85, side, w="0.3u", l="0.5u", ng="1")
        half(side, "Metal1", 3.635, ys + 2.62, 3.845, ys + 3.8)
        via("Via1", side * 3.74, ys + 3.6)
        half(side, "Metal1", 4.5, ys - 0.85, 5.32, ys - 0.55)

        # x or y node: drains to a Metal2 spine, then up to Metal5 through 8 vias a level,
        # which keep the stack's resistance well below the switch's 14 ohm
        half(side, "Metal1", 6.04, ys + 2.62, 7.7, ys + 2.92)
        half(side, "Metal1", 6.04, ys - 0.85, 7.7, ys - 0.55)
        for u in (7.0, 7.41):
            via("Via1", side * u, ys + 2.77)
            via("Via1", side * u, ys - 0.7)
        half(side, "Metal2", 6.7, ys - 0.9, 7.7, ys + 2.97)
        for level in (3, 4):
            half(side, f"Metal{level}", 6.7, ys + 0.1, 7.7, ys + 1.83)
        for u in (6.95, 7.45):
            for dy in (0.35, 0.76, 1.17, 1.58):
                for level in (2, 3, 4):
                    via(f"Via{level}", side * u, ys + dy)

        # unit capacitor
        device("cmim", 9.0, ys - 1.8, side, w="5.6u", l="5.6u")

    # top plates on the tank nodes, the plates below on x and y
    for side in (-1, 1):
        half(side, "Metal5", 6.6, ys + 0.1, 8.45, ys + 1.83)
        half(side, "TopMetal1", 13.9, ys - 1.52, 16.6, ys + 3.52)


def draw_varactors(side):
    # 48 single-finger devices a side under the tank bus, gates stacked up to the Metal5 sheet
    for a in (17.37, 20.37):
        for k in range(VARACTOR_ROWS):
            y = Y_BANK + 1.5 + VARACTOR_PITCH * k
            device("nmos", a, y, side, w="2u", l="0.15u", ng="1")
            half(side, "GatPoly", a + 0.265, y + 2.18, a + 0.565, y + 2.48)
            via("Cont", side * (a + 0.415), y + 2.33, 0.16)
            half(side, "Metal1", a + 0.22, y + 2.2, a + 0.61, y + 2.46)
            via("Via1", side * (a + 0.415), y + 2.33)
            half(side, "Metal2", a + 0.175, y + 2.09, a + 0.655, y + 2.57)
            stack(side * (a + 0.415), y + 2.33, 2, 5, pad=0.24)
            # source and drain both to vctrl
            half(side, "Metal1", a + 0.07, y - 0.5, a + 0.23, y)
            half(side, "Metal1", a + 0.6, y - 0.5, a + 0.76, y)
            half(side, "Metal1", a + 0.07, y - 0.5, a + 1.73, y - 0.2)
            via("Via1", side * (a + 1.48), y - 0.35)
        half(side, "Metal2", a + 1.23, 17.6, a + 1.73, Y_BANK + 1.5 + VARACTOR_PITCH * (VARACTOR_ROWS - 1))


def draw_tank_bus(side):
    # Metal5 sheet
    half(side, "Metal5", 15.8, Y_BANK - 0.6, 23.3, Y_TOP)
    half(side, "TopMetal1", 16.5, Y_BANK - 0.6, 23.3, Y_CC + 1.0)
    half(side, "TopMetal2", 16.5, Y_BANK - 0.6, 23.3, Y_TOP)
    y = Y_BANK + 0.3
    while y < Y_TOP - 0.5:
        for u in (17.2, 18.5, 19.8, 21.1, 22.4):
            via("TopVia1", side * u, y, 0.42)
        y += 1.3
    y = Y_BANK + 0.4
    while y < Y_TOP - 1.0:
        for u in (17.9, 19.9, 21.9):
            via("TopVia2", side * u, y, 0.9)
        y += 2.5


def draw_ring():
    # substrate ties around the bank and beside the varactor columns
    ptap(-23.6, Y_BANK - 1.2, 23.6, Y_BANK - 0.4)
    ptap(-23.6, Y_TOP + 0.4, 23.6, Y_TOP + 1.2)
    for side in (-1, 1):
        for u1, u2 in ((22.8, 23.6), (19.6, 20.0), (16.5, 16.9)):
            x1, x2 = sorted((side * u1, side * u2))
            ptap(x1, Y_BANK - 0.4, x2, Y_TOP + 0.4)
            box("Metal1", x1 + 0.05, Y_BANK - 1.15, x2 - 0.05, Y_TOP + 1.15)
    for y in (Y_BANK - 0.8, Y_TOP + 0.8):
        via("Via1", BUS["VSS"], y)
        box("Metal2", BUS["VSS"] - 0.25, y - 0.25, BUS["VSS"] + 0.25, y + 0.25)
        via("Via2", BUS["VSS"], y)


def draw_bias():
    # vm divider, two rppd bars across the cell, and its MIM cap
    for y, left in ((13.9, "VDD"), (15.9, "VSS")):
        device("rppd", -19.2, y, rotation=270, w="0.5u", l="38.4u", b="0", ps="0.18u")
        via("Via1", -19.48, y - 0.25)
        via("Via1", 19.48, y - 0.25)
        box("Metal2", -19.73, y - 0.5, BUS[left] + 0.25, y)
        via("Via2", BUS[left], y - 0.25)
    box("Metal2", 19.23, 13.4, 19.73, 15.9)
    via("Via2", 19.48, 14.65)
    box("Metal3", BUS["vm"] - 0.25, 14.4, 19.73, 14.9)

    device("cmim", -5.0, 1.6, w="10u", l="10u")
    for y in (6.2, 7.0):
        stack(BUS["VSS"], y, 3, 5)
    box("TopMetal1", 4.0, 5.8, 7.6, 7.45)
    box("Metal5", 6.2, 6.0, 7.2, 7.2)
    via("TopVia1", 6.7, 6.6, 0.42)
    stack(6.7, 6.6, 3, 5)
    box("Metal3", BUS["vm"] - 0.25, 6.35, 6.95, 6.85)

    # part of the filter's C3 at the varactors: the plate below joins the vm cap's (VSS),
    # the top plate rises to the vctrl line
    device("cmim", 9.5, 1.6, w="10u", l="10u")
    box("Metal5", 5.0, 1.0, 9.5, 3.0)
    box("TopMetal1", 12.0, 11.0, 14.0, 18.6)
    box("Metal5", 12.4, 17.3, 13.6, 18.5)
    via("TopVia1", 13.0, 17.9, 0.42)
    stack(13.0, 17.9, 2, 5)


def draw_divider(side):
    # Cc from the tank node to s, Ce from s to VSS; the bus's TopMetal1 runs into Cc's top plate
    device("cmim", 1.4, Y_CC, side, w="25.2u", l="25.2u")
    half(side, "Metal5", 2.0, Y_CC + 25.8, 17.6, Y_CC + 28.4)
    u = 2.6
    while u < 17.0:
        via("TopVia1", side * u, Y_CC + 27.61, 0.42)
        u += 1.0
    half(side, "TopMetal1", 1.4, Y_CC + 26.98, 17.6, Y_CE + 1.0)
    device("cmim", 1.4, Y_CE, side, w="15u", l="15u")
    for u in (1.6, 2.4, 3.2):
        via("Via4", side * u, Y_CE - 0.3)
    name = "sp" if side < 0 else "sn"
    x1, x2 = sorted((side * 15.0, side * 17.4))
    label("TopMetal1", name, x1, Y_CC + 27.1, x2, Y_CC + 28.2)


UNITS = list(range(ROWS))
for row in UNITS:
    draw_row(row)

# Units of one bit share their x and y nodes, as the schematic's m does: Metal3 lines
# beside the centre buses, x lines over the p side of the switches and y lines over the n side.
for bit in range(4):
    rows = [row for row in UNITS if bit_of_row(row) == bit]
    u = 4.1 + 0.7 * bit
    for side, dy in ((-1, 1.5), (1, 0.5)):
        ends = [Y_BANK + row * ROW + 3.0 + dy for row in rows]
        half(side, "Metal3", u - 0.1, min(ends) - 0.4, u + 0.1, max(ends) + 0.4)
        for y in ends:
            via("Via2", side * u, y)
for side in (-1, 1):
    draw_varactors(side)
    draw_tank_bus(side)
    draw_divider(side)
draw_ring()
draw_bias()

# centre buses, ports at the bottom edge; VSS runs on up to the Ce plates
for name, x in BUS.items():
    y1 = 6.35 if name == "vm" else 0.0
    y2 = Y_CE if name == "VSS" else Y_TOP
    box("Metal3", x - 0.25, y1, x + 0.25, y2)
    if name != "vm":
        label("Metal3", name, x - 0.25, 0.0, x + 0.25, 0.5)
via("Via3", BUS["VSS"], Y_CE - 0.3)
box("Metal4", -3.55, Y_CE - 0.55, 3.55, Y_CE - 0.05)

# vctrl joins the four varactor columns
box("Metal2", -22.1, 17.6, 22.1, 18.2)
label("Metal2", "vctrl", -22.1, 17.6, -21.1, 18.2)
for side, name in ((-1, "p"), (1, "n")):
    x1, x2 = sorted((side * 17.0, side * 22.8))
    label("TopMetal2", name, x1, Y_BANK + 58.0, x2, Y_BANK + 60.0)

bbox = top.dbbox()
box("prBoundary", bbox.left, bbox.bottom, bbox.right, bbox.top)

os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
layout.write(OUT)
print(f"tank: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2")

if PNG:
    view = pya.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 330, 1100)
