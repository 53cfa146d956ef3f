#!/usr/bin/env python3
"""Bias block and boosted switch, drawn with integrator 1's rows: bench_cells.py OUT_FOLDER"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import integrator1 as drawn  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"


def bias(row):
    row.mos("nmos", "10u", "2u", 2, "ng", "ng", "vss")
    row.mos("nmos", "40u", "2u", 8, "pg", "ng", "nr")
    row.mos("pmos", "20u", "2u", 4, "ng", "pg", "vdd", body="vdd")
    row.mos("pmos", "20u", "2u", 4, "pg", "pg", "vdd", body="vdd")
    row.resistor("1u", "34u", "nr", "vss")
    row.mos("pmos", "0.15u", "20u", 1, "st", "vss", "vdd", body="vdd")
    row.mos("nmos", "4u", "0.5u", 1, "st", "ng", "vss")
    row.mos("nmos", "1u", "0.5u", 1, "pg", "st", "vss")
    row.mos("nmos", "10u", "2u", 2, "ibias1", "ng", "vss")
    row.mos("nmos", "10u", "2u", 2, "ibias2", "ng", "vss")


def bootswitch(row):
    row.mos("nmos", "2u", "0.13u", 1, "a", "gate", "b")
    row.cap("7.3u", "top", "bottom")
    row.cap("5.5u", "bottom", "vss")
    row.cap("1.2u", "hold", "phi_b")
    row.mos("pmos", "0.5u", "0.13u", 1, "top", "gate", "vdd", body="top")
    row.mos("pmos", "1u", "0.13u", 1, "top", "hold", "gate", body="top")
    row.mos("pmos", "0.15u", "0.13u", 1, "top", "gate", "hold", body="top")
    row.mos("nmos", "0.5u", "0.13u", 1, "bottom", "phi_b", "vss")
    row.mos("nmos", "0.5u", "0.13u", 1, "gate", "vdd", "mid")
    row.mos("nmos", "0.5u", "0.13u", 1, "mid", "phi_b", "vss")
    row.mos("nmos", "0.5u", "0.13u", 1, "hold", "gate", "bottom")
    row.mos("nmos", "0.5u", "0.13u", 1, "hold", "phi", "bottom")
    row.mos("nmos", "0.3u", "1u", 1, "a", "gate", "bottom")


# one row, its ports on M4 spines at the left with their labels
def draw(name, fill, ports):
    cell = drawn.layout.create_cell(name)
    row = drawn.Row(f"{name}_row")
    fill(row)
    spines = {net: -3.0 - index * drawn.SPINE_PITCH for index, net in enumerate(ports)}
    row.finish(spines)
    cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, row.depth + 1.0)))
    for net, x in spines.items():
        y = row.tracks[net] + row.depth + 1.0
        drawn.via(cell, 3, x, y)
        drawn.box(cell, "m4", x - 0.15, y - 0.145, x + 0.15, y + 2.0)
        drawn.box(cell, "m4pin", x - 0.15, y - 0.145, x + 0.15, y + 1.0)
        cell.shapes(drawn.LAYER["m4label"]).insert(db.DText(net, db.DTrans(x, y + 0.5)))
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    os.makedirs(OUT, exist_ok=True)
    drawn.layout.write(os.path.join(OUT, f"{name}.gds"), options)


draw("bias", bias, ["ibias1", "ibias2", "vdd", "vss"])
draw("bootswitch", bootswitch, ["a", "b", "phi", "phi_b", "vdd", "vss"])
