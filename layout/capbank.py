#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

try:
    import gdstk
except ImportError:  # KLayout's Python, which only makes the device cells and the picture
    gdstk = None

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/capbank.gds"
DEVICES = ROOT / "build/layout/capbank_devices.gds"

# kit layers (sg13g2.map)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}   # 6, 7: TopMetal1, TopMetal2
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM, VMIM, TOPVIA1, TOPVIA2 = (36, 0), (129, 0), (125, 0), (133, 0)
PIN, LABEL = 2, 25

# unit capacitor side per bit, as cw of xb0 to xb5 in cells/capbank.sp
CW = [2.130, 2.095, 2.080, 2.075, 2.070, 2.070]
# 30 um pieces of the off level's filter resistor xrf per bit, as nrf of xb0 to xb5
NRF = [3, 3, 3, 3, 2, 1]
# the filter capacitor xcf (w, l of cells/capbank.sp), over each bit's resistors
CF_W, CF_L = 8.1, 29.8

# the kit's device cells; the bias resistors are 0.5 um wide, the least that rule Rppd.a allows
DEVICE_PARAMS = {
    "sw": ("nmos", {"w": "7u", "l": "0.13u", "ng": 1}),
    "n1": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    "p1": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "n2": ("nmos", {"w": "2u", "l": "0.13u", "ng": 2}),
    "p2": ("pmos", {"w": "4u", "l": "0.13u", "ng": 2}),
    "rbias": ("rppd", {"w": "0.5u", "l": "37.5u", "b": 0}),
    "rdiv": ("rppd", {"w": "0.5u", "l": "30u", "b": 0}),
    "ptap": ("ptap1", {"w": "0.78u", "l": "0.78u"}),
}

# ---- FLOORPLAN (um) -------------------------------------------------------------------
# The tank's axis is x = 0: a nodes, their plates and tp lie left of it, b nodes, their plates
# and tn are the mirror image on the right. Each bit is one band of switches with one plate a
# side, bit 0 lowest; its bias resistors run out under the plates, drivers and dividers sit below.
UNITS = [1, 2, 4, 8, 16, 32]
MIM_COLUMNS = [1, 2, 2, 3, 3, 3]
PITCH = 1.21          # switch pitch up a band: 0.81 um of active and 0.4 um for exits and gate pads
END = 3.5             # fingers run across the axis from -END to END
STACK = 4.75          # x of the via stacks from the exits to the plates
PLATE = 4.5           # inner edge of the plates
GATE = 3.9            # x of the gate contacts and of the bit's Metal2 gate line
MIM_SPACE = 0.6       # rules MIM.b and MIM.c
BAND_GAP = 2.0
TAP_X = 6.0           # substrate ties in the gaps between bands, LU.b
TAP_UNDER = 7.2       # and under the tall plates
LEVEL_TOP, LEVEL_PITCH = -2.2, 0.9   # channel bars below the array
YB = -44.0            # bottom of the divider resistors
D0 = YB - 9.0         # bottom of the driver rows
SLICE = 11.0
SLICES = {bit: -33.0 + SLICE * bit for bit in range(6)}   # left edge of each bit's drivers


def write_devices(path):
    """Runs under KLayout's Python: the kit's PCells, one static cell each."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("capbank_devices")
    for name, (pcell, params) in DEVICE_PARAMS.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = f"capbank_{name}"
        top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))
    for cell in [cell for cell in layout.each_cell() if cell.is_proxy()]:
        layout.delete_cell(cell.cell_index())
    layout.write(str(path))


def write_picture(path):
    """Runs under KLayout's Python: the drawn bank with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 640, 780)


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """Rectangles on the kit's layers in the top cell; Metal3 lines are kept for the spacing check."""

    def __init__(self, cell):
        self.cell, self.lines = cell, []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return x0, y0, x1, y1

    def line(self, net, x, y0, y1, width=0.3):
        """A vertical Metal3 line."""
        self.lines.append((net, *self.rect(METAL[3], x - width / 2, y0, x + width / 2, y1)))

    def via(self, level, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, low, high, x, y):
        """Vias from metal low to metal high, with landing pads between."""
        for level in range(low, high):
            self.via(level, x, y)
        for level in range(low + 1, high):
            self.rect(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def place(self, device, x, y, turn=0):
        """A kit cell, turned by turn quarter turns anticlockwise."""
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=turn * math.pi / 2))

    def pin(self, metal, name, x0, y0, x1, y1):
        layer = METAL[metal][0]
        self.rect((layer, PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=LABEL))

    def check_lines(self):
        """Metal3 lines of different nets must keep 0.21 um apart."""
        for n, (net, *a) in enumerate(self.lines):
            for other, *b in self.lines[n + 1:]:
                if net != other and a[0] < b[2] + 0.21 and b[0] < a[2] + 0.21 and a[1] < b[3] + 0.21 and b[1] < a[3] + 0.21:
                    sys.exit(f"capbank.py: Metal3 lines of {net} and {other} collide near x = {a[0]:.2f}")


def bands():
    """Per bit: bottom and height of its band, and the height of its switch column."""
    found, y = [], 0.0
    for bit, units in enumerate(UNITS):
        column = (units - 1) * PITCH + 0.81 + 0.6
        rows = -(-units // MIM_COLUMNS[bit])
        plate = rows * CW[bit] + (rows - 1) * MIM_SPACE + 2 * MIM_SPACE
        height = snap(max(column, plate))
        found.append((y, height, column))
        y = snap(y + height + BAND_GAP)
    return found


def plate_edge(bit):
    """Outer edge of a bit's plates."""
    columns = MIM_COLUMNS[bit]
    return snap(PLATE + 2 * MIM_SPACE + columns * CW[bit] + (columns - 1) * MIM_SPACE)


def exit_stub(sheet, side, low, high):
    """Source or drain strips between low and high out to a via stack up to the plate (side -1: a, 1: b)."""
    middle = snap((low + high) / 2)
    sheet.rect(METAL[1], side * (END - 0.15), low, side * (END + 0.1), high)
    sheet.rect(METAL[1], side * (END + 0.1), middle - 0.08, side * (STACK - 0.18), middle + 0.08)
    sheet.rect(METAL[1], side * (STACK - 0.18), middle - 0.18, side * (STACK + 0.18), middle + 0.18)
    sheet.stack(1, 5, side * STACK, middle)


def gate_pad(sheet, low, high, contact):
    """A poly bar joining the fingers' ends between low and high, contacted at height contact."""
    contact = snap(contact)
    sheet.rect(GATPOLY, END + 0.1, low, GATE + 0.25, high)
    sheet.rect(CONT, GATE - 0.08, contact - 0.08, GATE + 0.08, contact + 0.08)
    sheet.rect(METAL[1], GATE - 0.18, contact - 0.18, GATE + 0.18, contact + 0.18)
    sheet.via(1, GATE, contact)


def switches(sheet, switch, units, y0):
    """The bit's switches up from y0, fingers across the axis: heights of the gate contacts."""
    for i in range(units):
        y = y0 + i * PITCH
        if i % 2:
            sheet.place(switch, -END, y + 0.81, -1)   # source (a) on top
        else:
            sheet.place(switch, END, y, 1)            # source (a) below

    # neighbours share their drains (b, exits right) or their sources (a, exits left, gate pad right)
    gates = []
    for i in range(units - 1):
        y = y0 + i * PITCH
        if i % 2:
            exit_stub(sheet, -1, y + 0.58, y + PITCH + 0.23)
            gate_pad(sheet, y + 0.34, y + PITCH + 0.47, y + 1.01)
            gates.append(y + 1.01)
        else:
            exit_stub(sheet, 1, y + 0.58, y + PITCH + 0.23)

    # the first finger's source below; the last finger's source or drain above
    exit_stub(sheet, -1, y0 - 0.13, y0 + 0.23)
    gate_pad(sheet, y0 - 0.3, y0 + 0.47, y0 - 0.05)
    gates.append(y0 - 0.05)
    top = y0 + (units - 1) * PITCH
    if units % 2:
        exit_stub(sheet, 1, top + 0.58, top + 0.94)
    else:
        exit_stub(sheet, -1, top + 0.58, top + 0.94)
        gate_pad(sheet, top + 0.34, top + 1.11, top + 0.86)
        gates.append(top + 0.86)

    sheet.rect(METAL[2], GATE - 0.15, min(gates) - 0.15, GATE + 0.15, max(gates) + 0.15)
    return sorted(gates)


def plates(sheet, bit, bottom, height):
    """The bit's capacitors on one Metal5 plate a side; TopMetal1 over them, as wide as the plate."""
    cw, columns = CW[bit], MIM_COLUMNS[bit]
    rows = -(-UNITS[bit] // columns)
    edge = plate_edge(bit)
    rise = (height - 2 * MIM_SPACE - cw) / (rows - 1) if rows > 1 else 0.0
    first = bottom + MIM_SPACE if rows > 1 else bottom + (height - cw) / 2
    for side in (-1, 1):
        sheet.rect(METAL[5], side * PLATE, bottom, side * edge, bottom + height)
        sheet.rect(METAL[6], side * PLATE, bottom, side * edge, bottom + height)
        for k in range(UNITS[bit]):
            x = PLATE + MIM_SPACE + (k % columns) * (cw + MIM_SPACE)
            y = snap(first + (k // columns) * rise)
            middle, centre = snap(x + cw / 2), snap(y + cw / 2)
            sheet.rect(MIM, side * x, y, side * (x + cw), y + cw)
            sheet.rect(VMIM, side * (middle - 0.21), centre - 0.21, side * (middle + 0.21), centre + 0.21)


def bias_resistors(sheet, resistor, heights):
    """xra and xrb from the bit's lowest a and b via stacks outwards under the plates: x of their far ends."""
    (across, near_end), (_, far_end) = pads(resistor)
    sheet.place(resistor, -STACK + near_end, heights[-1] - across, 1)
    sheet.place(resistor, STACK - near_end, heights[1] + across, -1)
    far = STACK + far_end - near_end
    for side in (-1, 1):
        sheet.via(1, side * far, heights[side])
    return far


def pads(cell):
    """Centres of a kit cell's Metal1 pieces, sorted by x then y."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == METAL[1]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    return sorted(found)


def array(sheet, devices):
    """Bands of switches and plates: per bit, the heights of its gate exit, of xra and xrb, and of its band."""
    layout = {}
    for bit, (bottom, height, column) in enumerate(bands()):
        y0 = snap(bottom + (height - column) / 2 + 0.3)
        gates = switches(sheet, devices["sw"], UNITS[bit], y0)
        plates(sheet, bit, bottom, height)
        heights = {-1: y0 + 0.05, 1: y0 + (0.76 if UNITS[bit] == 1 else 1.01)}
        far = bias_resistors(sheet, devices["rbias"], heights)
        layout[bit] = {"gate": gates[-1], "a": heights[-1], "b": heights[1], "far": far, "bottom": bottom, "height": height}
    return layout


def bias_device(sheet, devices: dict, x0: float) -> None:
    """An n2 device of a bit's bias network right of the well, its two gates joined below it
    and contacted on Metal1 at its left end."""
    sheet.place(devices["n2"], x0, D0 + 4.8)
    for x in (x0 + 0.34, x0 + 0.85):
        sheet.rect(GATPOLY, x, D0 + 4.05, x + 0.13, D0 + 4.7)
    sheet.rect(GATPOLY, x0 - 0.5, D0 + 4.05, x0 + 0.98, D0 + 4.35)
    sheet.rect(CONT, x0 - 0.43, D0 + 4.12, x0 - 0.27, D0 + 4.28)
    sheet.rect(METAL[1], x0 - 0.55, D0 + 4.0, x0 - 0.15, D0 + 4.4)


def periphery(sheet, devices, bit):
    """One bit's divider and drivers below the array: {net: (x, y) where its Metal3 drop starts}."""
    xl = SLICES[bit]
    div = pads(devices["rdiv"])

    # RESISTORS: xrt, then xrd in three pieces in series, then xrf in NRF pieces, bodies up from YB
    ends = []
    for k in range(4 + NRF[bit]):
        x = xl + 2.2 + 1.4 * k
        sheet.place(devices["rdiv"], x, YB)
        (bx, by), (tx, ty) = div
        ends.append(((x + bx, YB + by), (x + tx, YB + ty)))
    nb_end, d3_high = ends[0][1], ends[3][1]
    low = ends[0][0][1]
    sheet.rect(METAL[1], ends[0][0][0] - 0.18, low - 0.15, ends[1][0][0] + 0.18, low + 0.15)    # nbias
    sheet.rect(METAL[1], ends[2][0][0] - 0.18, low - 0.15, ends[3][0][0] + 0.18, low + 0.15)    # xrd, second to third
    sheet.rect(METAL[1], ends[1][1][0] - 0.18, ends[1][1][1] - 0.15, ends[2][1][0] + 0.18, ends[1][1][1] + 0.15)
    high = ends[0][1][1]
    # tap (xrt, xrd) on Metal2 to xrf's first piece; its pieces in series, up, down, up
    sheet.via(1, ends[1][0][0], low)
    sheet.via(1, ends[4][0][0], low)
    sheet.rect(METAL[2], ends[1][0][0] - 0.2, low - 0.15, ends[4][0][0] + 0.2, low + 0.15)
    for k in range(4, 3 + NRF[bit]):
        y = high if k % 2 == 0 else low
        sheet.rect(METAL[1], ends[k][0][0] - 0.18, y - 0.15, ends[k + 1][0][0] + 0.18, y + 0.15)
    last = 3 + NRF[bit]
    far_end = ends[last][1] if NRF[bit] % 2 else ends[last][0]

    # DRIVERS: bit -> nb (inv1), nb -> g (inv2); pmos row on vdd below, nmos row on vss above
    inv1, inv2 = xl + 1.8, xl + 4.0
    sheet.place(devices["p1"], inv1, D0 + 1.6)
    sheet.place(devices["n1"], inv1, D0 + 4.8)
    sheet.place(devices["p2"], inv2, D0 + 1.6)
    sheet.place(devices["n2"], inv2, D0 + 4.8)
    # well tie drawn here: the kit's ntap1 brings its own nBuLay, which meets the well's generated one in slivers
    sheet.rect(ACTIV, xl + 6.5, D0 - 0.1, xl + 7.5, D0 + 0.9)
    for k in range(3):
        sheet.rect(CONT, xl + 6.58 + 0.34 * k, D0 + 0.32, xl + 6.74 + 0.34 * k, D0 + 0.48)
    sheet.place(devices["ptap"], xl + 6.5, D0 + 6.61)
    sheet.rect(NWELL, xl + 1.2, D0 - 0.45, xl + 7.9, D0 + 3.91)
    for x in (inv1 + 0.34, inv2 + 0.34, inv2 + 0.85):
        sheet.rect(GATPOLY, x, D0 + 2.7, x + 0.13, D0 + 4.7)
    for x, right in ((inv1, inv1 + 0.47), (inv2, inv2 + 0.98)):
        sheet.rect(GATPOLY, x - 0.5, D0 + 4.05, right, D0 + 4.35)
        sheet.rect(CONT, x - 0.43, D0 + 4.12, x - 0.27, D0 + 4.28)
        sheet.rect(METAL[1], x - 0.55, D0 + 4.0, x - 0.15, D0 + 4.4)
    # sources to the rails
    for x in (inv1 + 0.07, inv2 + 0.07, inv2 + 1.09):
        sheet.rect(METAL[1], x, D0 + 0.8, x + 0.16, D0 + 1.6)
        sheet.rect(METAL[1], x, D0 + 5.2, x + 0.16, D0 + 6.6)
    # nb: inv1's drains, on to inv2's input and up to xrt
    sheet.rect(METAL[1], inv1 + 0.58, D0 + 2.6, inv1 + 0.74, D0 + 4.8)
    sheet.rect(METAL[1], inv1 + 0.5, D0 + 3.0, inv1 + 0.82, D0 + 3.4)
    sheet.rect(METAL[1], inv1 + 0.58, D0 + 4.0, inv2 - 0.15, D0 + 4.4)
    sheet.via(1, inv1 + 0.66, D0 + 3.2)
    sheet.rect(METAL[2], inv1 + 0.51, D0 + 3.05, inv1 + 0.81, D0 + 3.35)
    sheet.rect(METAL[2], min(inv1 + 0.51, nb_end[0] - 0.15), D0 + 3.05, max(inv1 + 0.81, nb_end[0] + 0.15), D0 + 3.35)
    sheet.rect(METAL[2], nb_end[0] - 0.15, D0 + 3.05, nb_end[0] + 0.15, nb_end[1] + 0.15)
    sheet.via(1, *nb_end)
    # g: inv2's drains
    sheet.rect(METAL[1], inv2 + 0.58, D0 + 3.6, inv2 + 0.74, D0 + 4.8)
    sheet.rect(METAL[1], inv2 + 0.5, D0 + 3.95, inv2 + 0.82, D0 + 4.45)
    sheet.stack(1, 3, inv2 + 0.66, D0 + 4.2)
    # bit input, down to its pin
    sheet.via(1, inv1 - 0.35, D0 + 4.2)
    sheet.rect(METAL[2], inv1 - 0.5, D0 - 2.0, inv1 - 0.2, D0 + 4.35)
    sheet.pin(2, f"b{bit}", inv1 - 0.5, D0 - 2.0, inv1 - 0.2, D0 - 1.5)
    # xrd's far end to vss
    sheet.stack(1, 3, *d3_high)
    sheet.stack(1, 3, d3_high[0], D0 + 7.0)
    sheet.line("vss", d3_high[0], D0 + 6.8, d3_high[1] + 0.2)

    # PULL-DOWN xnf: nbias to vss while g is high, right of the well; gate from g on Metal1
    xn = xl + 8.3
    bias_x = xn + 0.66
    bias_device(sheet, devices, xn)
    sheet.rect(METAL[1], inv2 + 0.82, D0 + 4.0, xn - 0.15, D0 + 4.4)
    for x in (xn + 0.07, xn + 1.09):
        sheet.rect(METAL[1], x, D0 + 5.2, x + 0.16, D0 + 6.6)
    sheet.rect(METAL[1], xn + 0.5, D0 + 5.1, xn + 0.82, D0 + 5.5)
    sheet.stack(1, 3, bias_x, D0 + 5.3)
    # FOLLOWER xsf: vdd (middle) to nbias (both sides), gate on nb, right of the pull-down; nb over on Metal2
    xf = xl + 10.1
    bias_device(sheet, devices, xf)
    sheet.via(1, xf - 0.35, D0 + 4.2)
    sheet.rect(METAL[2], xf - 0.5, D0 + 3.05, xf - 0.2, D0 + 4.35)
    sheet.rect(METAL[2], nb_end[0] - 0.15, D0 + 3.05, xf - 0.2, D0 + 3.35)
    sheet.rect(METAL[1], xf + 0.58, D0 + 0.8, xf + 0.74, D0 + 4.8)
    for x in (xf + 0.15, xf + 1.17):   # sources, nbias
        sheet.rect(METAL[1], x - 0.16, D0 + 4.85, x + 0.16, D0 + 5.25)
        sheet.via(1, x, D0 + 5.05)
    sheet.rect(METAL[2], bias_x - 0.2, D0 + 4.9, xf + 1.37, D0 + 5.2)

    # xrf's far end over to the nbias line on Metal2
    sheet.via(1, *far_end)
    sheet.rect(METAL[2], min(far_end[0], bias_x) - 0.2, far_end[1] - 0.15, max(far_end[0], bias_x) + 0.2, far_end[1] + 0.15)
    sheet.via(2, bias_x, far_end[1])

    # FILTER CAPACITOR xcf over the resistors: Metal5 plate on nbias, TopMetal1 on vss
    x0, x1 = xl + 0.85, xl + 10.15
    mim_x0 = x0 + MIM_SPACE
    mim_y0 = YB - 0.4
    plate_y0 = mim_y0 - MIM_SPACE
    sheet.rect(METAL[5], x0, plate_y0, x1, mim_y0 + CF_L + MIM_SPACE)
    sheet.rect(MIM, mim_x0, mim_y0, mim_x0 + CF_W, mim_y0 + CF_L)
    for i in range(2):
        for j in range(5):
            cx, cy = mim_x0 + CF_W * (i + 1) / 3, mim_y0 + CF_L * (j + 0.5) / 5
            sheet.rect(VMIM, cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    sheet.stack(3, 5, bias_x, plate_y0 + 0.3)
    # vss: the xrd line's foot up to a Metal5 island and TopVia1
    tv_y = plate_y0 - 0.75
    sheet.stack(3, 5, d3_high[0], tv_y)
    sheet.rect(METAL[5], d3_high[0] - 0.31, tv_y - 0.31, d3_high[0] + 0.31, tv_y + 0.31)
    sheet.rect(TOPVIA1, d3_high[0] - 0.21, tv_y - 0.21, d3_high[0] + 0.21, tv_y + 0.21)
    sheet.rect(METAL[6], x0, tv_y - 0.85, x1, mim_y0 + CF_L + MIM_SPACE)
    return {"nbias": (bias_x, D0 + 5.3), "g": (inv2 + 0.66, D0 + 4.2)}


def routes(sheet, layout, ends):
    """nbias and g from each slice up to a bar of its own below the array, out to the sides and up to the band.

    nbias reaches xra's far end up the left side and xrb's up the right; g reaches the gate exit up
    the right side. Bars run on Metal2, the lines between them on Metal3."""
    outer = max(entry["far"] for entry in layout.values()) + 1.0
    for bit, entry in layout.items():
        bias_level = LEVEL_TOP - LEVEL_PITCH * 2 * bit
        gate_level = bias_level - LEVEL_PITCH
        left, right, gate = -(outer + 0.8 * bit), outer + 1.6 * bit, outer + 0.8 + 1.6 * bit

        # nbias: bar from the left line to the right one, drop from the divider
        x, y = ends[bit]["nbias"]
        sheet.rect(METAL[2], left - 0.2, bias_level - 0.2, right + 0.2, bias_level + 0.2)
        sheet.line(f"nbias{bit}", x, y - 0.2, bias_level + 0.2)
        sheet.via(2, x, bias_level)
        for side, track, height in ((-1, left, entry["a"]), (1, right, entry["b"])):
            sheet.line(f"nbias{bit}", track, bias_level - 0.2, height + 0.2)
            sheet.via(2, track, bias_level)
            sheet.via(2, track, height)
            sheet.rect(METAL[2], side * (entry["far"] - 0.2), height - 0.2, track + side * 0.2, height + 0.2)

        # g: bar from the driver to the right, up to the band and in under the b plate to the gate line
        x, y = ends[bit]["g"]
        sheet.rect(METAL[2], x - 0.2, gate_level - 0.2, gate + 0.2, gate_level + 0.2)
        sheet.line(f"g{bit}", x, y - 0.2, gate_level + 0.2)
        sheet.via(2, x, gate_level)
        sheet.line(f"g{bit}", gate, gate_level - 0.2, entry["gate"] + 0.2)
        sheet.via(2, gate, gate_level)
        sheet.via(2, gate, entry["gate"])
        sheet.rect(METAL[2], GATE - 0.15, entry["gate"] - 0.15, gate + 0.2, entry["gate"] + 0.15)


def ties(sheet, tap, layout):
    """Substrate ties in every gap between bands and under the tall plates, for latch-up (LU.b)."""
    rows = [-1.0] + [entry["bottom"] + entry["height"] + BAND_GAP / 2 for entry in layout.values()]
    for y in rows:
        for x in (-TAP_X, TAP_X):
            sheet.place(tap, x - 0.39, y - 0.39)
    for bit, entry in layout.items():
        count = int(entry["height"] // 12.0)
        for k in range(1, count + 1):
            y = entry["bottom"] + k * entry["height"] / (count + 1)
            for x in (-TAP_UNDER, TAP_UNDER):
                sheet.place(tap, x - 0.39, y - 0.39)


def tank(sheet, layout):
    """TopMetal1 joined across the gaps between bands; tp and tn on TopMetal2 over bit 5's plates."""
    for bit in range(5):
        low, high = layout[bit], layout[bit + 1]
        edge = min(plate_edge(bit), plate_edge(bit + 1))
        for side in (-1, 1):
            sheet.rect(METAL[6], side * PLATE, low["bottom"] + low["height"], side * edge, high["bottom"])
    top = layout[5]
    x0, x1 = PLATE + 0.5, plate_edge(5) - 0.5
    y0, y1 = top["bottom"] + 0.5, top["bottom"] + top["height"] - 0.5
    for side, name in ((-1, "tp"), (1, "tn")):
        sheet.rect(METAL[7], side * x0, y0, side * x1, y1)
        middle = side * (x0 + x1) / 2
        y = y0 + 0.5
        while y + 0.9 <= y1 - 0.5:
            sheet.rect(TOPVIA2, middle - 0.45, y, middle + 0.45, y + 0.9)
            y += 2.0
        sheet.pin(7, name, side * x0, y1 - 2.0, side * x1, y1)


def build():
    lib = gdstk.Library("capbank", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(str(DEVICES))
    devices = {cell.name.removeprefix("capbank_"): cell for cell in kit.cells if cell.name != "capbank_devices"}
    for cell in kit.cells:
        if cell.name != "capbank_devices":
            lib.add(cell)
    top = lib.new_cell("capbank")
    sheet = Sheet(top)

    layout = array(sheet, devices)
    ties(sheet, devices["ptap"], layout)
    tank(sheet, layout)
    ends = {bit: periphery(sheet, devices, bit) for bit in range(6)}
    routes(sheet, layout, ends)

    # supply rails across every bit's drivers
    left, right = min(SLICES.values()), max(SLICES.values()) + SLICE
    sheet.rect(METAL[1], left, D0, right, D0 + 0.8)
    sheet.rect(METAL[1], left, D0 + 6.6, right, D0 + 7.4)
    sheet.pin(1, "vdd", left, D0, left + 1.0, D0 + 0.8)
    sheet.pin(1, "vss", left, D0 + 6.6, left + 1.0, D0 + 7.4)
    sheet.check_lines()
    return lib


def main():
    parser = argparse.ArgumentParser(description="Draws the capbank into build/layout/capbank.gds.")
    parser.add_argument("--devices", help=argparse.SUPPRESS)
    parser.add_argument("--picture", metavar="PNG", help="also draw the layout into this PNG")
    args = parser.parse_args()
    if args.devices:
        write_devices(args.devices)
        return
    GDS.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, __file__, "--devices", str(DEVICES)], check=True)
    build().write_gds(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}")
    if args.picture:
        subprocess.run([python, "-c", f"import sys; sys.argv = ['capbank.py']; sys.path.insert(0, {str(Path(__file__).parent)!r}); "
                        f"import capbank; capbank.write_picture({args.picture!r})"], check=True)
        print(f"wrote {args.picture}")


if __name__ == "__main__":
    main()
