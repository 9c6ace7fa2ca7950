"""The gm unit generator refuses parameters outside the kit's range, off the grid, not numbers,
or for another kit, and names the parameter and the limit."""

import math

import pytest

from eistapcells import tech
from eistapcells.cells.gmcell import GmCellParams

LENGTHS = ["ln_um", "lp_um", "lsn_um", "lsp_um"]
WIDTHS = ["wn_um", "wp_um", "wsn_um", "wsp_um"]


def test_defaults_are_accepted():
    p = GmCellParams()
    assert p.nser_n == 2 and len(p.devices()) == 5


@pytest.mark.parametrize("name", WIDTHS + LENGTHS)
def test_just_below_the_minimum(name):
    lo = 0.15 if name in WIDTHS else 0.13
    GmCellParams(**{name: lo})  # the limit itself is allowed
    with pytest.raises(ValueError, match=rf"{name}: .*outside the kit's range {lo}\.\."):
        GmCellParams(**{name: round(lo - tech.GRID_UM, 3)})


@pytest.mark.parametrize("name", WIDTHS + LENGTHS)
def test_just_above_the_maximum(name):
    GmCellParams(**{name: 29.0})
    with pytest.raises(ValueError, match=rf"{name}: .*\.\.29\.0 um"):
        GmCellParams(**{name: 29.005})


@pytest.mark.parametrize("name", WIDTHS + LENGTHS)
@pytest.mark.parametrize("bad", ["0.5", None, True, math.nan, math.inf])
def test_not_a_number(name, bad):
    with pytest.raises(ValueError, match=rf"{name}: .*(not a number|not a finite number)"):
        GmCellParams(**{name: bad})


@pytest.mark.parametrize("name", WIDTHS + LENGTHS)
def test_off_the_manufacturing_grid(name):
    with pytest.raises(ValueError, match=rf"{name}: .*off the 0\.005 um manufacturing grid"):
        GmCellParams(**{name: 0.3025})


@pytest.mark.parametrize("bad", [0, 5, 1.5, "2", True])
def test_series_count(bad):
    with pytest.raises(ValueError, match="nser_n: .*whole number from 1 to 4"):
        GmCellParams(nser_n=bad)


def test_unknown_kit():
    with pytest.raises(ValueError, match="kit: 'nokit' is not supported; only ihp-sg13g2 is"):
        GmCellParams(kit="nokit")


def test_series_devices_chain_from_out_to_sn():
    devs = GmCellParams(nser_n=3).devices()
    chain = [devs[f"XMN{i}"][1] for i in (1, 2, 3)]
    assert [c["d"] for c in chain] == ["out", "nm1", "nm2"]
    assert [c["s"] for c in chain] == ["nm1", "nm2", "sn"]


def test_command_line_refuses_and_names_the_parameter(tmp_path, capsys):
    from eistapcells.cells.gmcell import main
    assert main(["--out", str(tmp_path / "x.tcl"), "--ln-um", "29.005"]) == 2
    assert "ln_um: 29.005 um is outside the kit's range" in capsys.readouterr().err
    assert main(["--out", str(tmp_path / "x.tcl"), "--kit", "nokit"]) == 2
    assert "kit: 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "x.tcl").exists()


def test_short_gates_are_refused_by_the_drawing():
    # The in bridge needs the two gate strips to overlap; the refusal names both lengths.
    from eistapcells import kitgeom
    from eistapcells.cells import gmcell
    p = GmCellParams(nser_n=1, ln_um=2.0, lp_um=2.0)
    with pytest.raises(ValueError, match="ln_um 2.0 um and lp_um 2.0 um"):
        gmcell.layout_script(p, kitgeom.probe(gmcell.device_table(p)))
