"""The Tcl writer on a tiny known cell equals a committed case (tests/cases); bad input is refused."""

import pathlib

import pytest

from eistapcells.magic import MagicScript, Rect

CASE = pathlib.Path(__file__).parent / "cases" / "tiny_cell.tcl"


def tiny_cell() -> str:
    s = MagicScript("tiny")
    s.comment("one device, one wire, one port")
    s.device("sg13_lv_nmos", "xm", 0.0, 0.0, {"w": 0.15, "l": 0.13, "nf": 1, "m": 1})
    s.expect_label("xm", "G", 0.435, 0.15)
    s.paint("metal1", Rect(0.0, 0.0, 0.5, 0.3))
    s.label("a", "metal1", Rect(0.0, 0.0, 0.5, 0.3), port=1)
    return s.finish(gds_path="tiny.gds", lef_path="tiny.lef")


def test_tiny_cell_equals_its_case():
    assert tiny_cell() == CASE.read_text()


def test_bounding_box_takes_devices_and_paint():
    s = MagicScript("t")
    s.device("sg13_lv_nmos", "xm", 1.0, 1.0, {"w": 0.15}, size=(0.87, 0.775))
    s.paint("metal2", Rect(-0.5, 0.0, 0.2, 0.3))
    assert s.bbox() == Rect(-0.5, 0.0, 1.87, 1.775)


def test_off_grid_coordinate_refused():
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        MagicScript("t").paint("metal1", Rect(0.0, 0.0, 0.5025, 0.3))


def test_unknown_layer_refused():
    with pytest.raises(ValueError, match="layer metal9 is not one"):
        MagicScript("t").paint("metal9", Rect(0.0, 0.0, 0.5, 0.3))


def test_label_off_metal_refused():
    with pytest.raises(ValueError, match="must sit on metal"):
        MagicScript("t").label("a", "poly", Rect(0.0, 0.0, 0.5, 0.3))


def test_empty_rectangle_refused():
    with pytest.raises(ValueError, match="empty rectangle"):
        Rect(0.0, 0.0, 0.0, 0.3)
