"""The steered gm unit: its devices and nets, its refusals (a value just past each limit, another
kit), its drawing's generator calls and port order, its committed schematic; and the gated
unit's devices, unchanged by it."""

from pathlib import Path

import pytest

from eistapcells import tech, xschem
from eistapcells.cells import gmcell, gmcell_steer
from eistapcells.cells.gmcell import GmCellParams
from eistapcells.cells.gmcell_steer import GmSteerParams
from eistapcells.kitgeom import DeviceGeom
from eistapcells.magic import Rect

SIZES = ["wn_um", "ln_um", "wp_um", "lp_um", "wsn_um", "lsn_um"]


def test_inverter_sizes_are_the_gated_units():
    steer, gated = GmSteerParams(), GmCellParams()
    for name in SIZES[:4] + ["nser_n", "wsn_um", "lsn_um", "kit"]:
        assert getattr(steer, name) == getattr(gated, name), name
    assert not hasattr(steer, "wsp_um") and not hasattr(steer, "lsp_um")


def test_devices_and_nets():
    devs = GmSteerParams().devices()
    assert set(devs) == {"XMP", "XMN1", "XMN2", "XMSI", "XMSD"}   # no source switches
    assert devs["XMP"] == ("sg13_lv_pmos", {"d": "o", "g": "in", "s": "vddg", "b": "vddg"},
                           0.15, 6.0)
    assert devs["XMN1"] == ("sg13_lv_nmos", {"d": "o", "g": "in", "s": "nm1", "b": "vss"},
                            0.15, 29.0)
    assert devs["XMN2"] == ("sg13_lv_nmos", {"d": "nm1", "g": "in", "s": "vss", "b": "vss"},
                            0.15, 29.0)
    assert devs["XMSI"] == ("sg13_lv_nmos", {"d": "out", "g": "en", "s": "o", "b": "vss"},
                            0.15, 0.13)
    assert devs["XMSD"] == ("sg13_lv_nmos", {"d": "dump", "g": "enb", "s": "o", "b": "vss"},
                            0.15, 0.13)


def test_series_chain_runs_from_o_to_vss_and_sizes_follow():
    p = GmSteerParams(nser_n=3, wn_um=0.3, ln_um=10.0, wp_um=1.0, lp_um=8.0, wsn_um=0.5,
                      lsn_um=0.2)
    devs = p.devices()
    assert [devs[f"XMN{i}"][1]["d"] for i in (1, 2, 3)] == ["o", "nm1", "nm2"]
    assert [devs[f"XMN{i}"][1]["s"] for i in (1, 2, 3)] == ["nm1", "nm2", "vss"]
    assert devs["XMN3"][2:] == (0.3, 10.0) and devs["XMP"][2:] == (1.0, 8.0)
    assert devs["XMSI"][2:] == devs["XMSD"][2:] == (0.5, 0.2)


@pytest.mark.parametrize("name", SIZES)
def test_just_past_each_limit(name):
    lo = 0.15 if name.startswith("w") else 0.13
    device = "sg13_lv_pmos" if name in ("wp_um", "lp_um") else "sg13_lv_nmos"
    GmSteerParams(**{name: lo})
    GmSteerParams(**{name: 29.0})
    with pytest.raises(ValueError, match=rf"{name}: .*outside the kit's range {lo}\.\.29\.0 um "
                                         rf"for {device}"):
        GmSteerParams(**{name: round(lo - tech.GRID_UM, 3)})
    with pytest.raises(ValueError, match=rf"{name}: 29\.005 um is outside .*\.\.29\.0 um"):
        GmSteerParams(**{name: 29.005})
    with pytest.raises(ValueError, match=rf"{name}: .*off the 0\.005 um manufacturing grid"):
        GmSteerParams(**{name: 0.3025})


@pytest.mark.parametrize("bad", [0, 5])
def test_series_count_just_past(bad):
    with pytest.raises(ValueError, match="nser_n: .*whole number from 1 to 4"):
        GmSteerParams(nser_n=bad)


def test_unknown_kit():
    with pytest.raises(ValueError, match="kit: 'nokit' is not supported; only ihp-sg13g2 is"):
        GmSteerParams(kit="nokit")


def test_command_lines_refuse_and_name_the_parameter(tmp_path, capsys):
    tcl = tmp_path / "x.tcl"
    assert gmcell_steer.main(["--out", str(tcl), "--lsn-um", "0.125"]) == 2
    assert "gmcell_steer: lsn_um: 0.125 um is outside the kit's range" in capsys.readouterr().err
    assert gmcell_steer.main(["--out", str(tcl), "--kit", "nokit"]) == 2
    assert "kit: 'nokit' is not supported" in capsys.readouterr().err
    assert not tcl.exists()
    sch = tmp_path / "x.sch"
    assert xschem.main(["gmcell_steer", str(sch), "--wp-um", "29.005"]) == 2
    assert "wp_um: 29.005 um is outside the kit's range" in capsys.readouterr().err
    with pytest.raises(SystemExit):   # the gated unit's PMOS switch is no size of this cell
        xschem.main(["gmcell_steer", str(sch), "--wsp-um", "0.3"])
    assert not sch.exists()


def test_generator_calls():
    # One gate contact a device (no lone Metal2 island, M2.d), no vias on diffusion contacts;
    # en's switch faces down, enb's up, as their pins grow.
    table = gmcell_steer.device_table(GmSteerParams())
    assert set(table) == {"xn", "xp", "xsi", "xsd"}
    for gen, params in table.values():
        assert params["topc"] + params["botc"] == 1
        assert params["viasrc"] == params["viadrn"] == 0
    assert table["xsi"][1]["botc"] == 1 and table["xsd"][1]["topc"] == 1


# The kit generators' geometry at the default sizes, as kitgeom.probe reported it (magic 8.3,
# the kit's ihp-sg13g2-fet.tcl), so that the drawing runs here without Magic.
GEOM = {
    "xn": DeviceGeom(29.74, 0.71, {"D": (0.15, 0.255), "S": (29.59, 0.255), "G": (14.87, 0.56)},
                     Rect(0.48, 0.415, 29.26, 0.705),
                     {"D": Rect(0.02, 0.175, 0.28, 0.335), "S": Rect(29.46, 0.175, 29.72, 0.335)}),
    "xp": DeviceGeom(7.36, 0.92, {"D": (0.46, 0.46), "S": (6.9, 0.46), "G": (3.68, 0.155)},
                     Rect(0.79, 0.01, 6.57, 0.3),
                     {"D": Rect(0.33, 0.38, 0.59, 0.54), "S": Rect(6.77, 0.38, 7.03, 0.54)}),
    "xsi": DeviceGeom(0.87, 0.775, {"D": (0.15, 0.52), "S": (0.72, 0.52), "G": (0.435, 0.15)},
                      Rect(0.335, 0.005, 0.535, 0.295),
                      {"D": Rect(0.02, 0.44, 0.28, 0.6), "S": Rect(0.59, 0.44, 0.85, 0.6)}),
    "xsd": DeviceGeom(0.87, 0.775, {"D": (0.15, 0.255), "S": (0.72, 0.255), "G": (0.435, 0.625)},
                      Rect(0.335, 0.48, 0.535, 0.77),
                      {"D": Rect(0.02, 0.175, 0.28, 0.335), "S": Rect(0.59, 0.175, 0.85, 0.335)}),
}


def test_ports_in_order_on_their_metal():
    tcl = gmcell_steer.layout_script(GmSteerParams(), GEOM).splitlines()
    ports = [(tcl[i].split()[1], tcl[i].split()[3], tcl[i + 1]) for i, line in enumerate(tcl)
             if line.startswith("label ")]
    assert ports == [(name, layer, f"port make {k}") for k, (name, layer) in enumerate(
        [("in", "metal2"), ("out", "metal2"), ("dump", "metal2"), ("en", "metal2"),
         ("enb", "metal2"), ("vddg", "metal1"), ("vss", "metal1")], start=1)]
    assert gmcell_steer.PORTS == tuple(name for name, _, _ in ports)


def test_committed_schematic_is_generated():
    committed = Path(__file__).resolve().parents[1] / "xschem" / "gmcell_steer.sch"
    assert committed.read_text() == xschem.gmcell_steer_schematic(GmSteerParams()), \
        "xschem/gmcell_steer.sch is stale: run make schematics"


def test_gated_unit_is_unchanged():
    assert GmCellParams().devices() == {
        "XMPS": ("sg13_lv_pmos", {"d": "sp", "g": "enb", "s": "vddg", "b": "vddg"}, 0.15, 0.13),
        "XMP": ("sg13_lv_pmos", {"d": "out", "g": "in", "s": "sp", "b": "vddg"}, 0.15, 6.0),
        "XMN1": ("sg13_lv_nmos", {"d": "out", "g": "in", "s": "nm1", "b": "vss"}, 0.15, 29.0),
        "XMN2": ("sg13_lv_nmos", {"d": "nm1", "g": "in", "s": "sn", "b": "vss"}, 0.15, 29.0),
        "XMNS": ("sg13_lv_nmos", {"d": "sn", "g": "en", "s": "vss", "b": "vss"}, 0.15, 0.13),
    }
    assert set(gmcell.device_table(GmCellParams())) == {"xns", "xn", "xps", "xp"}
