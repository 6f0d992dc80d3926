# ----------------------------------------------------------------------------
# test_layout.py  transistor drawing of the cancellation path layout
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import cancel  # noqa: E402


def drawn(w, l, fingers, gate="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = cancel.Cell(layout, "probe")
    device = cancel.mosfet(cell, 1.0, 2.0, w, l, fingers=fingers, gate=gate)
    region = {name: db.Region(cell.cell.shapes(layout.layer(*cancel.LAYERS[name]))) for name in ("diff", "poly")}
    return device, region


@pytest.mark.parametrize("w, l, fingers", [(6, 0.15, 2), (20, 0.5, 4), (0.42, 2.02, 1)])
def test_gate_area_is_w_times_l(w, l, fingers):
    _, region = drawn(w, l, fingers)
    gate = (region["diff"] & region["poly"]).area() * 1e-6
    assert gate == pytest.approx(w * l, rel=1e-6)


def test_strips_alternate_source_and_drain():
    device, region = drawn(10, 0.15, 4)
    assert len(device.strips["s"]) == 3 and len(device.strips["d"]) == 2
    assert device.strips["s"][0] < device.strips["d"][0] < device.strips["s"][1]
    assert region["diff"].bbox().height() * 0.001 == pytest.approx(2.5)


def test_gate_side_sets_the_pad():
    top, _ = drawn(1, 0.15, 1, gate="top")
    bottom, _ = drawn(1, 0.15, 1, gate="bottom")
    assert top.gate[1] > 3.0 > 2.0 > bottom.gate[1]
    assert top.drain[1] > 3.0 and bottom.drain[3] < 2.0


@pytest.mark.parametrize("w, fingers", [(1.664, 1), (5, 3)])
def test_width_off_the_grid_fails(w, fingers):
    with pytest.raises(ValueError):
        drawn(w, 0.15, fingers)


@pytest.mark.parametrize("mirror_x, mirror_y, corner", [(False, False, (11.0, 22.0)), (True, False, (9.0, 22.0)),
                                                        (False, True, (11.0, 18.0))])
def test_placed_points_follow_the_instance(mirror_x, mirror_y, corner):
    layout = db.Layout()
    layout.dbu = 0.001
    child = cancel.Cell(layout, "child")
    child.box("met1", 1.0, 2.0, 1.5, 2.5)
    top = cancel.Cell(layout, "top")
    placed = cancel.Placed(top, child, 10.0, 20.0, mirror_x=mirror_x, mirror_y=mirror_y)
    assert placed.at(1.0, 2.0) == pytest.approx(corner)
    (x1, y1), (x2, y2) = placed.at(1.0, 2.0), placed.at(1.5, 2.5)
    drawn = top.cell.dbbox()
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == pytest.approx((min(x1, x2), min(y1, y2),
                                                                               max(x1, x2), max(y1, y2)))
