#!/usr/bin/env python3
"""Integrator 1 layout: rows of devices over their own net tracks, the DAC array and Cint1."""
import math
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator1.gds"
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator1")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0),
          "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
          "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "m4pin": (50, 2), "m4label": (50, 25)}
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

PORTS = ("vinp vinn x1p x1n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 phi1 phi1_b phi1d phi1d_b "
         "phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias vdd vss").split()

TRACK_PITCH = 0.8
SPINE_PITCH = 1.2
CAP_UNIT = "9.08u"

# summing nodes, top plates, outputs and the first stage, kept a free lane or spine away from other nets
QUIET = {"sump", "sumn", "topp", "topn", "x1p", "x1n", "gatep", "gaten", "firstp", "firstn", "zerop", "zeron", "tail"}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    cell.shapes(LAYER[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, half):
    x, y = snap(x), snap(y)
    box(cell, name, x - half, y - half, x + half, y + half)


def via(cell, level, x, y, pads=True):
    """Via between metal `level` and the one above, with square pads on both."""
    cut = {1: "v1", 2: "v2", 3: "v3", 4: "v4"}[level]
    x, y = snap(x), snap(y)
    square(cell, cut, x, y, 0.095)
    if pads:
        # a lone first-metal pad needs the taller shape for its minimum area
        box(cell, f"m{level}", x - 0.145, y - (0.175 if level == 1 else 0.145), x + 0.145, y + (0.175 if level == 1 else 0.145))
        square(cell, f"m{level + 1}", x, y, 0.145)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"no PCell {name} {params}")
    return cell


def shapes_of(cell, name):
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(LAYER[name]).each()),
                  key=lambda b: (b.left, b.bottom))


class Row:
    """Devices side by side at y = 0, each terminal on an M2 (or M4) drop to its net's M3 track below."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.x = 0.0
        self.height = 0.0
        self.pins = []      # (net, x, y, metal)
        self.extra = {}     # net -> x positions reached from outside (drops, spines)
        self.tracks = {}

    def pin(self, net, x, y, metal=2):
        self.pins.append((net, x, y, metal))

    def reach(self, net, x):
        self.extra.setdefault(net, []).append(x)

    def place(self, child, x, y, rotation=0):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))

    # one MOS with its own body tie, gate contact on the left
    def mos(self, kind, w, l, ng, drain, gate, source, body=None, gap=1.0):
        device = pcell(kind, w=w, l=l, ng=str(ng))
        x = self.x
        tap_x, gate_x, origin = x, x + 1.6, x + 2.2
        if kind == "pmos":
            self.place(pcell("ntap1", w="1u", l="1u"), tap_x, 0)
        else:
            self.place(pcell("ptap1", w="1u", l="1u"), tap_x, 0)
        self.pin(body or "vss", tap_x + 0.5, 0.5)
        via(self.cell, 1, tap_x + 0.5, 0.5)
        self.place(device, origin, 0)

        columns = [b for b in shapes_of(device, "m1")]
        columns = sorted({(round(b.left, 3), round(b.right, 3), round(b.top, 3)) for b in columns})
        fingers = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(device, "poly")})
        height = max(top_y for _, _, top_y in columns)
        for index, (left, right, _) in enumerate(columns):
            centre = origin + (left + right) / 2
            net = source if index % 2 == 0 else drain
            via(self.cell, 1, centre, height / 2)
            self.pin(net, centre, height / 2)

        # gate strap under the active area, contact left of it
        right_finger = origin + fingers[-1][1]
        box(self.cell, "poly", gate_x - 0.15, -0.46, right_finger, -0.14)
        for left, right in fingers:
            box(self.cell, "poly", origin + left, -0.46, origin + right, 0.0)
        square(self.cell, "cont", gate_x, -0.31, 0.08)
        box(self.cell, "m1", gate_x - 0.145, -0.485, gate_x + 0.145, -0.135)
        via(self.cell, 1, gate_x, -0.31)
        self.pin(gate, gate_x, -0.31)

        right = origin + device.dbbox().right
        # a second tie at the far end of a wide device, for the latch-up rules
        if right - tap_x > 12.0:
            self.place(pcell("ntap1" if kind == "pmos" else "ptap1", w="1u", l="1u"), right + 0.5, 0)
            via(self.cell, 1, right + 1.0, 0.5)
            self.pin(body or "vss", right + 1.0, 0.5)
            right += 2.1
        if kind == "pmos":
            box(self.cell, "nwell", tap_x - 0.4, -0.7, right + 0.1, max(height, 1.0) + 0.4)
            right += 0.1
        self.height = max(self.height, height + 0.4)
        self.x = right + gap + 0.4

    # MIM with its bottom plate on an M5 tab at the left and its top plate on an island below
    def cap(self, w, top_net, bottom_net, gap=1.0):
        device = pcell("cmim", w=w, l=w)
        size = device.dbbox().width() - 1.2
        x = self.x
        origin = x + 2.0
        self.place(device, origin, 0)
        box(self.cell, "m5", x + 0.4, -0.6, origin - 0.55, 0.6)
        via(self.cell, 4, x + 0.8, 0.0)
        self.pin(bottom_net, x + 0.8, 0.0, metal=4)
        centre = origin + size / 2
        box(self.cell, "tm1", centre - 0.9, -3.4, centre + 0.9, 0.5 if size > 3 else size + 0.1)
        box(self.cell, "m5", centre - 0.7, -3.2, centre + 0.7, -1.8)
        square(self.cell, "tv1", centre, -2.5, 0.21)
        via(self.cell, 4, centre, -2.5)
        self.pin(top_net, centre, -2.5, metal=4)
        self.height = max(self.height, size + 0.6)
        self.x = origin + size + 0.6 + gap

    # rppd turned on its side, so that both heads reach down
    def resistor(self, w, l, a, b, gap=1.0):
        device = pcell("rppd", w=w, l=l)
        length = float(l.rstrip("u"))
        width = float(w.rstrip("u"))
        x = self.x + 1.0
        self.place(device, x + length + 0.43, 0.3, rotation=90)
        # after the turn the heads lie at x .. x+0.3 and x+length+0.56 .. x+length+0.86
        for net, centre in ((a, x + 0.15), (b, x + length + 0.71)):
            via(self.cell, 1, centre, 0.3 + width / 2, pads=False)
            box(self.cell, "m2", centre - 0.1, 0.3 + width / 2 - 0.145, centre + 0.1, 0.3 + width / 2 + 0.145)
            self.pin(net, centre, 0.3 + width / 2)
        self.height = max(self.height, width + 0.8)
        self.x = x + length + 1.2 + gap

    # kit standard cell with a tap column on its left
    def stdcell(self, cell, nets, gap=0.3):
        x = self.x
        self.place(pcell("ntap1", w="1u", l="1u"), x, 2.7)
        self.place(pcell("ptap1", w="1u", l="1u"), x, -0.5)
        box(self.cell, "nwell", x - 0.4, 1.75, x + 1.9, 4.17)
        box(self.cell, "m1", x + 0.08, 3.56, x + 1.9, 4.0)
        box(self.cell, "m1", x + 0.08, -0.22, x + 1.9, 0.22)
        via(self.cell, 1, x + 0.3, 3.2)
        self.pin("vdd", x + 0.3, 3.2)
        via(self.cell, 1, x + 0.8, 0.0)
        self.pin("vss", x + 0.8, 0.0)
        origin = x + 1.8
        self.place(STD[cell], origin, 0)
        for net, (via_x, via_y, wire_x) in zip(nets, STD_PINS[cell]):
            via(self.cell, 1, origin + via_x, via_y, pads=False)
            square(self.cell, "m2", origin + via_x, via_y, 0.145)
            if wire_x != via_x:
                box(self.cell, "m2", origin + wire_x - 0.1, via_y - 0.145, origin + via_x, via_y + 0.145)
            self.pin(net, origin + wire_x, via_y)
        self.height = max(self.height, 4.2)
        self.x = origin + STD[cell].dbbox().right + gap

    def skip(self, width):
        self.x += width

    # net tracks below the devices, packed into lanes by their extent
    # Nets in `deepest` take the lanes farthest from the devices, below every other track, so that no drop
    # to another net's track crosses them; risers from the array below reach them without crossing either.
    def finish(self, spines, deepest=()):
        spans = {}
        for net, x, _, _ in self.pins:
            spans.setdefault(net, []).append(x)
        for net, xs in self.extra.items():
            spans.setdefault(net, []).extend(xs)
        for net in spans:
            if net in spines:
                spans[net].append(spines[net])
        # A quiet net keeps the lanes on either side free along its length.
        lanes = []

        def clash(lane, low, high, quiet):
            return any(start < high + 0.6 and end > low - 0.6 and (quiet or other_quiet) for start, end, other_quiet in lane)

        order = sorted(spans, key=lambda n: (n in deepest, min(spans[n])))
        for net in order:
            low, high = min(spans[net]) - 0.4, max(spans[net]) + 0.4
            quiet = net in QUIET
            index = 0
            if net in deepest:
                index = max([number for number, lane in enumerate(lanes) if lane] + [-1]) + 2
            while True:
                if index + 1 >= len(lanes):
                    lanes += [[], []]
                if not clash(lanes[index], low, high, True) and not any(
                        clash(lanes[side], low, high, quiet) for side in (index - 1, index + 1) if side >= 0):
                    break
                index += 1
            lanes[index].append((low, high, quiet))
            y = -1.5 - index * TRACK_PITCH
            self.tracks[net] = y
            box(self.cell, "m3", low, y - 0.145, high, y + 0.145)
        for net, x, y, metal in self.pins:
            track = self.tracks[net]
            if metal == 2:
                box(self.cell, "m2", x - 0.1, track - 0.145, x + 0.1, y)
                via(self.cell, 2, x, track)
            else:
                box(self.cell, "m4", x - 0.15, min(track, y) - 0.145, x + 0.15, max(track, y) + 0.145)
                via(self.cell, 3, x, track)
        self.depth = 1.5 + (max(index for index, lane in enumerate(lanes) if lane) + 1) * TRACK_PITCH


# standard cells: via x, via y and wire x of each pin in the order Y A B
source = db.Layout()
source.read(STDCELLS)
STD = {}
for name in ("sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_inv_1"):
    STD[name] = layout.create_cell(name)
    STD[name].copy_tree(source.cell(name))
STD_PINS = {"sg13g2_nand2_1": [(0.96, 2.6, 0.96), (1.435, 1.685, 1.435), (0.475, 1.685, 0.475)],
            "sg13g2_nor2_1": [(1.41, 2.7, 0.96), (0.46, 1.685, 0.46), (1.45, 1.685, 1.45)],
            "sg13g2_inv_1": [(0.97, 2.6, 0.97), (0.47, 1.685, 0.47)]}


def bootgate(row, switches, name, a, gate, phi, phi_b):
    """Boost generator for `switches` input switches; every size scales with the count."""
    root = math.sqrt(switches)
    top, bottom, mid, hold = (f"{name}.{net}" for net in ("top", "bottom", "mid", "hold"))
    row.cap(f"{round(7.3 * root / 0.005) * 0.005:.3f}u", top, bottom)
    row.cap(f"{round(5.5 * root / 0.005) * 0.005:.3f}u", bottom, "vss")
    row.cap(f"{round(1.2 * root / 0.005) * 0.005:.3f}u", hold, phi_b)

    # Fingers of up to 4 um, not one a switch: the extraction gives each finger its own transistor,
    # and every one of them costs device evaluations in the whole-circuit runs.
    def mos(kind, per, length, drain, gate_net, source, body=None):
        total = per * switches
        row.mos(kind, f"{total:.2f}u", length, math.ceil(total / 4 - 1e-9), drain, gate_net, source, body=body)

    mos("pmos", 0.5, "0.13u", top, gate, "vdd", body=top)
    mos("pmos", 1.0, "0.13u", top, hold, gate, body=top)
    mos("pmos", 0.15, "0.13u", top, gate, hold, body=top)
    mos("nmos", 0.5, "0.13u", bottom, phi_b, "vss")
    mos("nmos", 0.5, "0.13u", gate, "vdd", mid)
    mos("nmos", 0.5, "0.13u", mid, phi_b, "vss")
    mos("nmos", 0.5, "0.13u", hold, gate, bottom)
    mos("nmos", 0.5, "0.13u", hold, phi, bottom)
    mos("nmos", 0.3, "1u", a, gate, bottom)


def unit(row, index):
    """Unit `index` of both sides: input switch, reference switches and their gate drivers."""
    sel = f"sel{index}"
    gupp, gdnp, gupn, gdnn = (f"{net}{index}" for net in ("gupp", "gdnp", "gupn", "gdnn"))
    for side, vin, gate, up, down in (("p", "vinp", "gatep", gupp, gdnp), ("n", "vinn", "gaten", gupn, gdnn)):
        plate = f"plate{side}{index}"
        row.mos("nmos", "2u", "0.13u", 1, vin, gate, plate)
        row.mos("pmos", "1.5u", "0.13u", 1, plate, up, "vrefp", body="vdd")
        row.mos("nmos", "0.8u", "0.13u", 1, plate, down, "vrefn")
        if side == "p":
            row.stdcell("sg13g2_nand2_1", [gupp, sel, "phi2d"])
            row.stdcell("sg13g2_inv_1", [gdnn, gupp])
        else:
            row.stdcell("sg13g2_nor2_1", [gdnp, sel, "phi2d_b"])
            row.stdcell("sg13g2_inv_1", [gupn, gdnp])
    row.skip(1.0)


def ota_half(row, side, mirrored):
    """One side of OTA1's signal path, in order from its Miller capacitor to the input device."""
    first, zero, out, cascode, load, vin = (f"first{side}", f"zero{side}", f"x1{side}", f"cas{side}", f"load{side}",
                                            "sumn" if side == "p" else "sump")
    steps = [lambda: row.cap("15.5u", zero, out),
             lambda: row.resistor("1u", "16u", first, zero),
             lambda: row.mos("pmos", "80u", "2u", 10, out, "ibias", "vdd", body="vdd"),
             lambda: row.mos("nmos", "12u", "0.5u", 2, out, "vcasn", cascode),
             lambda: row.mos("nmos", "12u", "0.5u", 2, cascode, first, "vss"),
             lambda: row.mos("nmos", "4u", "0.5u", 1, first, "vcasl", load),
             lambda: row.mos("nmos", "2.5u", "1u", 1, load, "mirrortop", "vss"),
             lambda: row.mos("pmos", "28u", "1u", 4, first, vin, "tail", body="tail")]
    for step in reversed(steps) if mirrored else steps:
        step()


def ota_core(row):
    ota_half(row, "p", False)
    row.mos("pmos", "40u", "2u", 5, "tail", "ibias", "vdd", body="vdd")
    ota_half(row, "n", True)


def ota_bias(row):
    row.mos("pmos", "8u", "2u", 1, "ibias", "ibias", "vdd", body="vdd")
    row.mos("pmos", "4u", "2u", 1, "vcasn", "ibias", "vdd", body="vdd")
    row.mos("nmos", "0.2u", "2u", 1, "vcasn", "vcasn", "vss")
    row.mos("pmos", "4u", "2u", 1, "vcasl", "ibias", "vdd", body="vdd")
    row.mos("nmos", "0.5u", "2u", 1, "vcasl", "vcasl", "vss")
    row.mos("pmos", "16u", "2u", 2, "cmtail", "ibias", "vdd", body="vdd")
    row.mos("pmos", "4u", "1u", 1, "mirrortop", "cmfbgate", "cmtail", body="cmtail")
    row.mos("pmos", "4u", "1u", 1, "vss", "vrefn", "cmtail", body="cmtail")
    row.mos("nmos", "2u", "0.5u", 1, "mirrortop", "vcasl", "mirrorbottom")
    row.mos("nmos", "1u", "1u", 1, "mirrorbottom", "mirrortop", "vss")
    row.resistor("0.5u", "4u", "cmfb", "cmfbgate")


def ota_cmfb(row):
    for side in "pn":
        row.cap("8.1u", f"x1{side}", "cmfb")
        row.cap("4u", f"hi{side}", "common")
        row.cap("4u", f"lo{side}", "common")
        row.mos("pmos", "0.5u", "0.13u", 1, f"hi{side}", "phi2_b", "vrefp", body="vdd")
        row.mos("nmos", "0.5u", "0.13u", 1, f"lo{side}", "phi2", "vrefn")
        row.mos("nmos", "2u", "0.13u", 1, f"x1{side}", f"ota.gate{side}", f"hi{side}")
        row.mos("nmos", "2u", "0.13u", 1, f"x1{side}", f"ota.gate{side}", f"lo{side}")
        bootgate(row, 2, f"ota.boot{side}", f"x1{side}", f"ota.gate{side}", "phi1", "phi1_b")
        if side == "p":
            row.mos("nmos", "0.5u", "0.13u", 1, "common", "phi2", "vrefn")
            row.mos("nmos", "0.5u", "0.13u", 1, "common", "phi1", "cmfb")


def switches(row):
    row.mos("nmos", "4u", "0.13u", 2, "topp", "phi1", "vrefn")
    row.mos("nmos", "6u", "0.13u", 2, "topp", "phi2", "sump")
    row.mos("nmos", "4u", "0.13u", 2, "topn", "phi1", "vrefn")
    row.mos("nmos", "6u", "0.13u", 2, "topn", "phi2", "sumn")
    row.skip(4.0)
    bootgate(row, 8, "bootp", "vinp", "gatep", "phi1d", "phi1d_b")
    bootgate(row, 8, "bootn", "vinn", "gaten", "phi1d", "phi1d_b")


# DAC array: 6 x 6 positions, the outer ring dummies, inner columns P N N P
ARRAY_X, ARRAY_PITCH_X, ARRAY_PITCH_Y = 40.0, 13.0, 13.5
INNER = {1: ("p", [0, 2, 4, 6]), 2: ("n", [1, 3, 5, 7]), 3: ("n", [6, 4, 2, 0]), 4: ("p", [7, 5, 3, 1])}


def array_nets(row, column):
    if column in INNER and 1 <= row <= 4:
        side, units = INNER[column]
        return f"top{side}", f"plate{side}{units[row - 1]}"
    return "vss", "vss"


def drop_x(row, column):
    return ARRAY_X + column * ARRAY_PITCH_X + 0.9 + row * 0.9


def draw_array(y0, row_a):
    unit_cap = pcell("cmim", w=CAP_UNIT, l=CAP_UNIT)
    for row in range(6):
        for column in range(6):
            x, y = ARRAY_X + column * ARRAY_PITCH_X, y0 + row * ARRAY_PITCH_Y
            top.insert(db.DCellInstArray(unit_cap.cell_index(), db.DTrans(x, y)))
            top_net, plate = array_nets(row, column)
            dx = drop_x(row, column)
            # M5 tab with the drop; dummies tie their top plate to it
            if row == 5:
                box(top, "m5", dx - 0.8, y + 9.6, dx + 0.8, y + 11.08)
                via(top, 4, dx, y + 10.78)
                tab_via, tab_end, drop_top = y + 10.1, y + 10.73, y + 10.78
            else:
                box(top, "m5", dx - 0.8, y - 2.0, dx + 0.8, y - 0.5)
                via(top, 4, dx, y - 1.7)
                tab_via, tab_end, drop_top = y - 1.05, y - 1.68, y - 1.7
            if top_net == "vss":
                square(top, "tv1", dx, tab_via, 0.21)
                box(top, "tm1", dx - 0.82, min(tab_end, y + 0.5), dx + 0.82, max(tab_end, y + 8.6))
            track = row_a.tracks[plate] + row_a.y
            box(top, "m4", dx - 0.15, track - 0.145, dx + 0.15, drop_top)
            via(top, 3, dx, track)
    # top plates of the inner columns, each brought out above row 4 on an island
    risers = {}
    for column, (side, _) in INNER.items():
        x = ARRAY_X + column * ARRAY_PITCH_X
        y4 = y0 + 4 * ARRAY_PITCH_Y
        # Narrow bridges clear of the plate tabs, and a matching stub under row 1, so that every unit
        # sees about the same top-plate wiring over its bottom plate.
        for row in range(1, 4):
            box(top, "tm1", x + 6.1, y0 + row * ARRAY_PITCH_Y + 8.9, x + 7.9, y0 + (row + 1) * ARRAY_PITCH_Y + 0.2)
        box(top, "tm1", x + 6.1, y0 + ARRAY_PITCH_Y - 0.9, x + 7.9, y0 + ARRAY_PITCH_Y + 0.2)
        box(top, "tm1", x + 6.1, y4 + 8.9, x + 7.9, y4 + 11.2)
        box(top, "m5", x + 6.3, y4 + 9.98, x + 7.7, y4 + 11.38)
        square(top, "tv1", x + 7.0, y4 + 10.5, 0.21)
        via(top, 4, x + 7.0, y4 + 10.5)
        risers[column] = (f"top{side}", x + 7.0, y4 + 10.5)
    return risers


def riser_points():
    return [(f"top{INNER[c][0]}", ARRAY_X + c * ARRAY_PITCH_X + 7.0) for c in INNER]


# Cint1: 4 x 8 units a side, plates joined on M5 below and TopMetal1 above
CINT_PITCH = 11.5


def draw_cint(x0, y0, side, offset, spines):
    unit_cap = pcell("cmim", w=CAP_UNIT, l=CAP_UNIT)
    summing, output = f"sum{side}", f"x1{side}"
    y_top = y0 + 7 * CINT_PITCH + 9.08
    bar_m5 = (y0 - 3.1 - offset, y0 - 2.1 - offset)
    bar_tm1 = (y_top + 1 + offset, y_top + 3 + offset)
    for column in range(4):
        x = x0 + column * CINT_PITCH
        for row in range(8):
            y = y0 + row * CINT_PITCH
            top.insert(db.DCellInstArray(unit_cap.cell_index(), db.DTrans(x, y)))
            if row < 7:
                box(top, "m5", x + 2.0, y + 9.6, x + 7.0, y + CINT_PITCH - 0.5)
        box(top, "m5", x + 2.0, bar_m5[0], x + 7.0, y0 - 0.5)
        box(top, "tm1", x + 0.13, y0 + 0.13, x + 8.95, bar_tm1[1])
    right = x0 + 3 * CINT_PITCH + 9.08
    box(top, "m5", spines[output] - 0.7, bar_m5[0], right - 2.0, bar_m5[1])
    box(top, "tm1", spines[summing] - 0.9, bar_tm1[0], right - 0.13, bar_tm1[1])
    via(top, 4, spines[output], sum(bar_m5) / 2)
    centre = sum(bar_tm1) / 2
    box(top, "m5", spines[summing] - 0.7, centre - 0.7, spines[summing] + 0.7, centre + 0.7)
    square(top, "tv1", spines[summing], centre, 0.21)
    via(top, 4, spines[summing], centre)
    return {output: sum(bar_m5) / 2, summing: centre}


def main():
    row_a, row_b, row_c1, row_c2, row_c3 = (Row(f"integrator1_row_{name}") for name in ("units", "switches", "ota_core", "ota_bias", "ota_cmfb"))
    for index in range(8):
        unit(row_a, index)
    switches(row_b)
    ota_core(row_c1)
    ota_bias(row_c2)
    ota_cmfb(row_c3)
    rows = [row_a, row_b, row_c1, row_c2, row_c3]

    # M4 spines on the left carry every port and every net of more than one row
    used = {}
    for index, row in enumerate(rows):
        for net, *_ in row.pins:
            used.setdefault(net, set()).add(index)
    spined = [net for net in PORTS] + sorted(n for n, r in used.items() if len(r) > 1 and n not in PORTS)
    spined += [net for net in ("sump", "sumn") if net not in spined]
    slots = []
    for net in spined:
        if net in QUIET and slots and slots[-1] is not None:
            slots.append(None)
        slots.append(net)
        if net in QUIET:
            slots.append(None)
    spines = {net: -3.0 - index * SPINE_PITCH for index, net in enumerate(slots) if net}

    for row_index, column in ((r, c) for r in range(6) for c in range(6)):
        row_a.reach(array_nets(row_index, column)[1], drop_x(row_index, column))
    for net, x in riser_points():
        row_b.reach(net, x)
    for row in rows:
        row.finish({net: x for net, x in spines.items() if net in {p[0] for p in row.pins} or net in row.extra},
                   deepest=("topp", "topn") if row is row_b else ())

    # rows stacked upwards, the array between the units and the switches
    row_a.y = row_a.depth + 1.0
    array_y = row_a.y + row_a.height + 4.0
    array_top = array_y + 5 * ARRAY_PITCH_Y + 11.1
    row_b.y = array_top + 2.0 + row_b.depth
    y = row_b.y + row_b.height
    for row in rows[2:]:
        row.y = y + 4.0 + row.depth
        y = row.y + row.height
    for row in rows:
        top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, row.y)))

    risers = draw_array(array_y, row_a)
    for net, x, y_island in risers.values():
        track = row_b.tracks[net] + row_b.y
        box(top, "m4", x - 0.15, y_island, x + 0.15, track + 0.145)
        via(top, 3, x, track)

    ends = draw_cint(0.0, y + 8.0, "p", 0.0, spines)
    ends.update(draw_cint(4 * CINT_PITCH + 10.0, y + 8.0, "n", 4.0, spines))

    for net, x in spines.items():
        points = [row.tracks[net] + row.y for row in rows if net in row.tracks]
        for row in rows:
            if net in row.tracks:
                via(top, 3, x, row.tracks[net] + row.y)
        if net in ends:
            points.append(ends[net])
        if not points:
            points = [0.0, 4.0]
        low, high = min(points), max(points)
        high = max(high, low + 2.0)
        box(top, "m4", x - 0.15, low - 0.145, x + 0.15, high + 0.145)
        if net in PORTS:
            box(top, "m4pin", x - 0.15, low - 0.145, x + 0.15, low + 1.0)
            top.shapes(LAYER["m4label"]).insert(db.DText(net, db.DTrans(x, low + 0.5)))

    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    layout.write(OUT)
    box_um = top.dbbox()
    print(f"integrator1: {box_um.width():.1f} x {box_um.height():.1f} um, {len(spines)} spines, "
          + ", ".join(f"{row.cell.name[16:]} {len(row.tracks)} tracks" for row in rows))


if __name__ == "__main__":
    main()
