#!/usr/bin/env python3
import argparse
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
MIM, VMIM, TOPVIA2 = (36, 0), (129, 0), (133, 0)
PIN, LABEL = 2, 25

# unit capacitor side per bit, as cw of xb0 to xb5 in cells/capbank.sp
CW = [2.130, 2.095, 2.080, 2.075, 2.070, 2.070]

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
UNIT = 8.0          # unit pitch along a column: the switch's 7 um finger and its gate contact
COLUMN = 11.0       # column pitch; odd columns are mirrored, so neighbours share a tank strip
# bits by column and row (bottom up); the spare slot stays empty
COLUMNS = [[5] * 8] * 4 + [[4] * 8] * 2 + [[3] * 8] + [[0, 1, 1, 2, 2, 2, 2, None]]
ROWS = 8
HEIGHT = ROWS * UNIT
SPINE = (-1.05, -0.65)    # a side: via spine on Metal4 (column-local x)
MIM_EDGE = -4.7           # a side: outer edge of the MIM
PLATE = (-5.3, -0.6)      # a side: Metal5 bottom plate
STRIP = (-5.5, -1.87)     # a side: TopMetal1 strip, 0.7 um clear of the MIM
EDGE_GATE = {1: -6.6, 2: -5.9}   # column-local x of the gate lines that leave the small bits' column upwards
BAR_TOP = -1.5            # first routing level below the array
BAR_PITCH = 0.9
SLICE = 11.0              # periphery width per bit
SLICES = {5: 8.0, 4: 41.0, 2: 52.0, 3: 63.0, 0: 85.0, 1: 96.0}   # left edge of each bit's periphery, clear of the lines that leave the array
YB = -50.5                # bottom of the resistor bodies
D0 = YB - 9.0             # bottom of the driver rows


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
        self.rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, low, high, x, y):
        """Vias from metal low to metal high, with landing pads between."""
        for level in range(low, high):
            self.via(level, x, y)
        for level in range(low + 1, high):
            self.rect(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))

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


class Column:
    """Column-local drawing: local x < 0 is the a side (tp), mirrored on odd columns."""

    def __init__(self, sheet, index):
        self.sheet, self.x, self.sign = sheet, index * COLUMN, -1 if index % 2 else 1

    def at(self, x):
        return self.x + self.sign * x

    def rect(self, layer, x0, y0, x1, y1):
        self.sheet.rect(layer, self.at(x0), y0, self.at(x1), y1)

    def both(self, layer, x0, y0, x1, y1):
        """The a side as given and the b side as its mirror image about the column's axis."""
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, -x0, y0, -x1, y1)

    def via(self, level, x, y):
        self.sheet.via(level, self.at(x), y)


def unit(column, switch, tap, y0, cw):
    """One unit: the switch's finger on the column's axis and one Cu on each side."""
    column.sheet.place(switch, column.x - 0.405, y0 + 0.5)

    # gate contact below the finger
    column.rect(GATPOLY, -0.15, y0, 0.15, y0 + 0.35)
    column.rect(CONT, -0.08, y0 + 0.08, 0.08, y0 + 0.24)
    column.rect(METAL[1], -0.2, y0, 0.2, y0 + 0.3)
    column.via(1, 0, y0 + 0.15)

    # source and drain out to the spine, up to the plate
    column.both(METAL[1], SPINE[0], y0 + 0.5, -0.175, y0 + 7.5)
    for k in range(8):
        for level in (1, 2, 3):
            column.via(level, -0.85, y0 + 0.9 + 0.8 * k)
            column.via(level, 0.85, y0 + 0.9 + 0.8 * k)
        for level in (2, 3):
            column.both(METAL[level], SPINE[0], y0 + 0.7 + 0.8 * k, SPINE[1], y0 + 1.1 + 0.8 * k)
    bottom = y0 + 2.935
    for k in range(4):
        column.via(4, -0.85, bottom + 0.3 + 0.45 * k)
        column.via(4, 0.85, bottom + 0.3 + 0.45 * k)
    column.both(METAL[5], PLATE[0], bottom - 0.6, PLATE[1], bottom + 2.73)
    column.both(MIM, MIM_EDGE, bottom, MIM_EDGE + cw, bottom + cw)
    column.both(VMIM, -3.86, bottom + 0.855, -3.44, bottom + 1.275)

    # substrate ties under the plates, for latch-up (LU.b)
    for x in (-3.39, 2.61):
        column.sheet.place(tap, min(column.at(x), column.at(x + 0.78)), y0 + 3.6)


def array(sheet, devices):
    """The units, their spines and the lines that leave the array: {(bit, net): [x, ...]} at y = -0.75."""
    drops = {}
    for index, bits in enumerate(COLUMNS):
        column = Column(sheet, index)
        runs = []
        for row, bit in enumerate(bits):
            if bit is not None:
                unit(column, devices["sw"], devices["ptap"], row * UNIT, CW[bit])
                if runs and runs[-1][0] == bit:
                    runs[-1][2] = row
                else:
                    runs.append([bit, row, row])

        # tank strips: tp over the a side up to its bar, tn over the b side down to its bar
        column.rect(METAL[6], STRIP[0], -0.5, STRIP[1], HEIGHT + 5.5)
        column.rect(METAL[6], -STRIP[0], -6.0, -STRIP[1], HEIGHT + 0.5)

        for n, (bit, first, last) in enumerate(runs):
            y0, y1 = first * UNIT, (last + 1) * UNIT
            column.both(METAL[4], SPINE[0], y0 + 0.5, SPINE[1], y1 - 0.5)
            if n == 0:
                # the lowest run leaves straight down
                side = -0.85
                column.both(METAL[3], -1.0, -0.75, -0.7, y0 + 1.0)
                column.rect(METAL[2], -0.15, -0.8, 0.15, y1 - UNIT + 0.3)
                column.via(2, 0, -0.6)
                column.rect(METAL[3], -0.15, -0.8, 0.15, -0.4)
                gate = 0.0
            else:
                # a and b step outwards beside the runs below; the gate leaves upwards past the spare slot
                side = -1.8 - 0.8 * (n - 1)
                column.both(METAL[3], side - 0.15, y0 + 0.5, SPINE[0], y0 + 0.9)
                column.both(METAL[3], side - 0.15, -0.75, side + 0.15, y0 + 0.9)
                gate = EDGE_GATE[n]
                if n == 2:
                    column.rect(METAL[2], -0.15, y0, 0.15, HEIGHT + 0.6)
                    column.rect(METAL[2], gate - 0.2, HEIGHT + 0.2, 0.15, HEIGHT + 0.6)
                    column.via(2, gate, HEIGHT + 0.4)
                    column.rect(METAL[3], gate - 0.2, -0.75, gate + 0.2, HEIGHT + 0.6)
                else:
                    column.rect(METAL[2], -0.15, y0, 0.15, y1 - UNIT + 0.3)
                    column.via(2, 0, y0 + 0.6)
                    column.rect(METAL[3], -0.15, y0 + 0.4, 0.15, HEIGHT + 1.4)
                    column.rect(METAL[3], gate - 0.2, HEIGHT + 1.0, 0.15, HEIGHT + 1.4)
                    column.rect(METAL[3], gate - 0.2, -0.75, gate + 0.2, HEIGHT + 1.4)
            drops.setdefault((bit, "a"), []).append(column.at(side))
            drops.setdefault((bit, "b"), []).append(column.at(-side))
            drops.setdefault((bit, "g"), []).append(column.at(gate))
    return drops


def tank(sheet):
    """TopMetal2 bars for tp (above) and tn (below), joined to the TopMetal1 strips."""
    left, right = -COLUMN / 2, (len(COLUMNS) - 0.5) * COLUMN
    sheet.rect(METAL[7], left, HEIGHT + 1.5, right, HEIGHT + 5.5)
    sheet.rect(METAL[7], left, -6.0, right, -2.0)
    for index in range(len(COLUMNS)):
        column = Column(sheet, index)
        for y in (HEIGHT + 2.05, HEIGHT + 4.01):
            column.rect(TOPVIA2, -4.15, y, -3.25, y + 0.9)
        for y in (-5.45, -3.49):
            column.rect(TOPVIA2, 4.15, y, 3.25, y + 0.9)
    sheet.pin(7, "tp", left, HEIGHT + 1.5, left + 4.0, HEIGHT + 5.5)
    sheet.pin(7, "tn", left, -6.0, left + 4.0, -2.0)


def pads(cell):
    """Centres of a kit cell's Metal1 pieces, sorted by x then y."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == METAL[1]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    return sorted(found)


def periphery(sheet, devices, bit):
    """One bit's bias network and drivers below the array: {net: (x, y) where its Metal3 line ends}."""
    xl = SLICES[bit]
    bias, div = pads(devices["rbias"]), pads(devices["rdiv"])

    # RESISTORS: xra, xrt, xrd (three pieces in series), xrb, bodies up from YB
    kinds = ["rbias", "rdiv", "rdiv", "rdiv", "rdiv", "rbias"]
    places = [xl + 0.8 + 1.4 * k for k in range(6)]
    ends = []
    for kind, x in zip(kinds, places):
        sheet.place(devices[kind], x, YB)
        (bx, by), (tx, ty) = bias if kind == "rbias" else div
        ends.append(((x + bx, YB + by), (x + tx, YB + ty)))
    a_end, nb_end, d3_high, b_end = ends[0][1], ends[1][1], ends[4][1], ends[5][1]
    low = ends[0][0][1]
    sheet.rect(METAL[1], ends[0][0][0] - 0.18, low - 0.15, ends[2][0][0] + 0.18, low + 0.15)    # nbias
    sheet.rect(METAL[1], ends[3][0][0] - 0.18, low - 0.15, ends[4][0][0] + 0.18, low + 0.15)    # xrd, second to third
    sheet.rect(METAL[1], ends[2][1][0] - 0.18, ends[2][1][1] - 0.15, ends[3][1][0] + 0.18, ends[2][1][1] + 0.15)
    for x in (ends[2][0][0], ends[5][0][0]):
        sheet.via(1, x, low)
    sheet.rect(METAL[2], ends[2][0][0] - 0.15, low - 0.15, ends[5][0][0] + 0.15, low + 0.15)    # nbias to xrb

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
    # a and b at xra's and xrb's far ends
    sheet.stack(1, 3, *a_end)
    sheet.stack(1, 3, *b_end)
    return {"a": a_end, "b": b_end, "g": (inv2 + 0.66, D0 + 4.2)}


def channel(sheet, drops, ends):
    """Per bit, one level holds the a (Metal4) and b (Metal2) bars and the next the g bar (Metal4)."""
    for bit in range(6):
        for net in "abg":
            level = BAR_TOP - BAR_PITCH * (2 * bit + (net == "g"))
            metal, via = (2, 2) if net == "b" else (4, 3)
            end_x, end_y = ends[bit][net]
            xs = drops[bit, net] + [end_x]
            sheet.rect(METAL[metal], min(xs) - 0.2, level - 0.2, max(xs) + 0.2, level + 0.2)
            for x in drops[bit, net]:
                sheet.line(f"{net}{bit}", x, level - 0.2, -0.75)
                sheet.via(via if net == "b" else 3, x, level)
            sheet.line(f"{net}{bit}", end_x, end_y - 0.2, level + 0.2)
            sheet.via(via if net == "b" else 3, end_x, level)


def build():
    lib = gdstk.Library("capbank", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(str(DEVICES))
    devices = {cell.name.removeprefix("capbank_"): cell for cell in kit.cells if cell.name != "capbank_devices"}
    for cell in kit.cells:
        if cell.name != "capbank_devices":
            lib.add(cell)
    top = lib.new_cell("capbank")
    sheet = Sheet(top)

    drops = array(sheet, devices)
    tank(sheet)
    ends = {bit: periphery(sheet, devices, bit) for bit in range(6)}
    channel(sheet, drops, ends)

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
