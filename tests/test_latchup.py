"""Latch-up distance of the drawn cells' N+ active area, part by part.

The kit's layout rules (section 7.2, Latch-up) bound the distance from any part of N+ active in the p-well to a
p-well tie at 20 um (LU.b). The kit's main KLayout deck marks an N+ active shape only when no part of it comes near
a tie, so a long device with one tie at one end passes it. This test grows the ties by 20 um, in 0.5 um octagonal
steps as that deck does, and fails on any part of N+ active left outside. P+ active in an n-well (LU.a) is left to
the kit's second deck, which the sign-off runs and which measures it part by part.
"""
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["bias", "bootswitch", "integrator1"]
LIMIT_UM = 20.0

# GDS layers of the kit
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def grown(ties, dbu):
    step = round(0.5 / dbu)
    for _ in range(round(LIMIT_UM / 0.5)):
        ties = ties.sized(step, step, 1)
    return ties


def far_parts(layout, cell):
    """Boxes, in um, of the parts of N+ active in the p-well beyond the limit from every p-well tie."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    pwell = db.Region(cell.bbox()).sized(round(2 * LIMIT_UM / layout.dbu)) - nwell
    parts = ((activ - psd) & pwell) - grown(activ & psd & pwell, layout.dbu)
    parts.merge()
    return [part.bbox().to_dtype(layout.dbu) for part in parts.each()]


def drawn(name):
    path = os.path.join(ROOT, "build", "layout", f"{name}.gds")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing: make build draws it")
    layout = db.Layout()
    layout.read(path)
    return layout


@pytest.mark.parametrize("name", CELLS)
def test_every_part_of_n_active_reaches_a_tie(name):
    layout = drawn(name)
    assert far_parts(layout, layout.top_cell()) == []


# an NMOS active strip 30 um long with one tie at its left end: the kit's deck passes it, this test must not
def test_long_device_with_one_tie_is_found():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    um = round(1 / layout.dbu)
    cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1 * um, 1 * um))
    cell.shapes(layout.layer(*PSD)).insert(db.Box(-um // 10, -um // 10, 1 * um + um // 10, 1 * um + um // 10))
    cell.shapes(layout.layer(*ACTIV)).insert(db.Box(2 * um, 0, 32 * um, 5 * um))
    found = far_parts(layout, cell)
    assert len(found) == 1
    assert found[0].right == pytest.approx(32.0)
    assert found[0].left == pytest.approx(21.0, abs=0.3)
