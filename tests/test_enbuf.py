"""The enable buffer: its devices and nets, its refusals (a value just past each limit, another
kit), its drawing's ports and size without Magic, its committed schematic; the bench's readers
just past each limit, the worse of two edges in both orders, garbled and missing output; and
one short ngspice run of an edge against a hand estimate."""

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from eistapcells import tech
from eistapcells.benches import enbuf_bench as eb
from eistapcells.benches.figures import FigureError, parse_figures
from eistapcells.benches.gmrail_bench import BenchError, read_wave
from eistapcells.benches.ngspice import corner_header, run
from eistapcells.cells import enbuf
from eistapcells.cells.enbuf import EnbufParams
from eistapcells.kitgeom import DeviceGeom
from eistapcells.magic import Rect

ROOT = Path(__file__).resolve().parents[1]
SIZES = ["wn_um", "ln_um", "wp_um", "lp_um", "wdp_um", "ldp_um", "wdn_um", "ldn_um", "wk_um",
         "lk_um"]


# ---- the cell --------------------------------------------------------------------------------

def test_devices_and_nets():
    devs = EnbufParams().devices()
    assert devs["XMD1"] == ("sg13_lv_pmos", {"d": "x1", "g": "x1", "s": "in", "b": "vdd"},
                            0.15, 3.0)
    assert devs["XMD2"] == ("sg13_lv_pmos", {"d": "x2", "g": "x2", "s": "x1", "b": "vdd"},
                            0.15, 3.0)
    assert devs["XMD3"] == ("sg13_lv_pmos", {"d": "x3", "g": "x3", "s": "x2", "b": "vdd"},
                            0.15, 3.0)
    assert devs["XMD4"] == ("sg13_lv_nmos", {"d": "x3", "g": "x3", "s": "vss", "b": "vss"},
                            0.15, 9.0)
    assert devs["XMK"] == ("sg13_lv_nmos", {"d": "in", "g": "enb", "s": "vss", "b": "vss"},
                           0.15, 2.0)
    # in high makes en high: inverter 1 in -> enb, inverter 2 enb -> en, 3 fingers each
    for f in (1, 2, 3):
        assert devs[f"XMN1_{f}"] == ("sg13_lv_nmos", {"d": "enb", "g": "in", "s": "vss",
                                                      "b": "vss"}, 0.4, 0.13)
        assert devs[f"XMP1_{f}"] == ("sg13_lv_pmos", {"d": "enb", "g": "in", "s": "vdd",
                                                      "b": "vdd"}, 0.8, 0.13)
        assert devs[f"XMN2_{f}"][1] == {"d": "en", "g": "enb", "s": "vss", "b": "vss"}
        assert devs[f"XMP2_{f}"][1] == {"d": "en", "g": "enb", "s": "vdd", "b": "vdd"}
    assert len(devs) == 5 + 12
    assert len(EnbufParams(nf=2).devices()) == 5 + 8


@pytest.mark.parametrize("name", SIZES)
def test_just_past_each_limit(name):
    lo = 0.15 if name.startswith("w") else 0.13
    device = "sg13_lv_pmos" if name in enbuf.PMOS_FIELDS else "sg13_lv_nmos"
    EnbufParams(**{name: lo})
    EnbufParams(**{name: 29.0})
    with pytest.raises(ValueError, match=rf"{name}: .*outside the kit's range {lo}\.\.29\.0 um "
                                         rf"for {device}"):
        EnbufParams(**{name: round(lo - tech.GRID_UM, 3)})
    with pytest.raises(ValueError, match=rf"{name}: 29\.005 um is outside .*\.\.29\.0 um"):
        EnbufParams(**{name: 29.005})
    with pytest.raises(ValueError, match=rf"{name}: .*off the 0\.005 um manufacturing grid"):
        EnbufParams(**{name: 0.3025})
    with pytest.raises(ValueError, match=rf"{name}: .*not a finite number"):
        EnbufParams(**{name: math.nan})


@pytest.mark.parametrize("bad", [0, enbuf.NF_MAX + 1, 2.0, True])
def test_finger_count_just_past(bad):
    with pytest.raises(ValueError, match=f"nf: .*whole number from 1 to {enbuf.NF_MAX}"):
        EnbufParams(nf=bad)


def test_unknown_kit():
    with pytest.raises(ValueError, match="kit: 'nokit' is not supported; only ihp-sg13g2 is"):
        EnbufParams(kit="nokit")


def test_command_line_refuses_and_names_the_parameter(tmp_path, capsys):
    tcl = tmp_path / "x.tcl"
    assert enbuf.main(["--out", str(tcl), "--ldp-um", "0.125"]) == 2
    assert "enbuf: ldp_um: 0.125 um is outside the kit's range" in capsys.readouterr().err
    assert enbuf.main(["--out", str(tcl), "--kit", "nokit"]) == 2
    assert "kit: 'nokit' is not supported" in capsys.readouterr().err
    assert not tcl.exists()


# The kit generators' geometry at the default sizes, as kitgeom.probe reported it (magic 8.3,
# the kit's ihp-sg13g2-fet.tcl), so that the drawing runs here without Magic.
GEOM = {
    "xd": DeviceGeom(4.36, 0.92, {"D": (0.46, 0.46), "S": (3.9, 0.46), "G": (2.18, 0.765)},
                     Rect(0.79, 0.62, 3.57, 0.91),
                     {"D": Rect(0.33, 0.38, 0.59, 0.54), "S": Rect(3.77, 0.38, 4.03, 0.54)}),
    "xd4": DeviceGeom(9.74, 0.71, {"D": (0.15, 0.455), "S": (9.59, 0.455), "G": (4.87, 0.15)},
                      Rect(0.48, 0.005, 9.26, 0.295),
                      {"D": Rect(0.02, 0.375, 0.28, 0.535), "S": Rect(9.46, 0.375, 9.72, 0.535)}),
    "xk": DeviceGeom(2.74, 0.71, {"D": (0.15, 0.455), "S": (2.59, 0.455), "G": (1.37, 0.15)},
                     Rect(0.48, 0.005, 2.26, 0.295),
                     {"D": Rect(0.02, 0.375, 0.28, 0.535), "S": Rect(2.46, 0.375, 2.72, 0.535)}),
    "xn": DeviceGeom(0.81, 0.95, {"D": (0.15, 0.38), "S": (0.66, 0.38), "G": (0.405, 0.8)},
                     Rect(0.305, 0.655, 0.505, 0.945),
                     {"D": Rect(0.02, 0.25, 0.28, 0.51), "S": Rect(0.53, 0.25, 0.79, 0.51)}),
    "xp": DeviceGeom(1.43, 1.48, {"D": (0.46, 0.77), "S": (0.97, 0.77), "G": (0.715, 0.15)},
                     Rect(0.615, 0.005, 0.815, 0.295),
                     {"D": Rect(0.33, 0.44, 0.59, 1.1), "S": Rect(0.84, 0.44, 1.1, 1.1)}),
}


def test_layout_contract():
    lay = enbuf._draw(EnbufParams(), GEOM, "enbuf")
    w, h = lay.size
    assert h <= enbuf.HEIGHT_MAX_UM and w <= enbuf.WIDTH_MAX_UM
    tcl = lay.s.finish().splitlines()
    assert f"property FIXED_BBOX {{0 0 {w:g} {h:g}}}" in tcl
    ports = [(tcl[i].split()[1], tcl[i].split()[3], tcl[i + 1]) for i, line in enumerate(tcl)
             if line.startswith("label ")]
    assert ports == [(name, layer, f"port make {k}") for k, (name, layer) in enumerate(
        [("in", "metal2"), ("en", "metal2"), ("enb", "metal2"), ("vdd", "metal1"),
         ("vss", "metal1")], start=1)]
    pins = lay.pins
    # rails the full width along the bottom (vss) and top (vdd) edges
    assert pins["vss"] == Rect(0, 0, w, pins["vss"].y1) and pins["vdd"].y1 == h
    assert pins["vdd"].x0 == 0 and pins["vdd"].x1 == w
    # in at the left edge, en and enb at the right, each room for a Via2 with its enclosure
    assert pins["in"].x0 < 1.0 and w - pins["en"].x1 < 1.0 and w - pins["enb"].x1 < 1.0
    for name in ("in", "en", "enb"):
        assert pins[name].width >= 0.29 and pins[name].height >= 0.29, name
    # Metal2 half of M2.b from the top and bottom edges, for a mirrored neighbour
    assert pins["enb"].y0 >= 0.105


def test_too_tall_is_refused():
    with pytest.raises(ValueError, match=r"wn_um 1.0 um and wp_um 2.0 um make the cell .* tall, "
                                         r"over its 4 um"):
        enbuf._rows(EnbufParams(wn_um=1.0, wp_um=2.0), GEOM)


def test_committed_schematic_is_generated():
    committed = ROOT / "xschem" / "enbuf.sch"
    text = enbuf.schematic_text(EnbufParams())
    assert committed.read_text() == text, "xschem/enbuf.sch is stale: run make schematics"
    first = text.splitlines()[6]
    assert first.startswith("T {generated by eistapcells.xschem (python -m eistapcells.xschem "
                            "enbuf xschem/enbuf.sch)")
    ports = [line.split("lab=")[1].rstrip("}") for line in text.splitlines()
             if line.startswith(("C {ipin.sym}", "C {opin.sym}", "C {iopin.sym}"))]
    assert ports == list(enbuf.PORTS)


def test_symbol_pins_are_the_ports():
    from eistapcells.xschem import symbol_pins
    assert list(symbol_pins(ROOT / "xschem" / "enbuf.sym")) == list(enbuf.PORTS)


# ---- the bench's readers ---------------------------------------------------------------------

def ramp(t10_90_s: float, rising: bool, vdd: float = 1.2, t0: float = 1e-9):
    """A linear edge whose 10-90 % time is t10_90_s, sampled every 1 ps."""
    t = np.arange(0, t0 + 3 * t10_90_s + 2e-9, 1e-12)
    slope = 0.8 * vdd / t10_90_s
    v = np.clip((t - t0) * slope, 0, vdd)
    return t, (v if rising else vdd - v)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_just_past_the_limit(rising):
    limit = eb.LIMITS["t_rise_ns" if rising else "t_fall_ns"] * 1e-9
    for factor, over in ((1.001, True), (0.999, False)):
        t, v = ramp(limit * factor, rising)
        e = eb.edge_s(t, v, 1.2, rising, 0.0)
        assert (e > limit) is over
        assert e == pytest.approx(limit * factor, rel=1e-4)


def test_worst_of_two_in_both_orders():
    assert eb.worst(1.0e-9, 2.1e-9) == eb.worst(2.1e-9, 1.0e-9) == 2.1e-9
    with pytest.raises(BenchError):
        eb.worst(math.nan, 1e-9)
    with pytest.raises(BenchError):
        eb.worst(-1e-9, 1e-9)


def test_edges_take_the_slower_of_en_and_enb():
    # en: rises at T_UP_S in 1.0 ns, falls at T_UP_S + T_HIGH_S in 2.1 ns; enb the other way
    vdd, dt = 1.2, 1e-12
    t = np.arange(0, 45e-9, dt)
    t_dn = eb.T_UP_S + eb.T_HIGH_S

    def wave(up_s, down_s, start_high):
        up = np.clip((t - eb.T_UP_S) * 0.8 * vdd / up_s, 0, vdd)
        down = np.clip((t - t_dn) * 0.8 * vdd / down_s, 0, vdd)
        return vdd - up + down if start_high else up - down

    en = wave(1.0e-9, 2.1e-9, False)
    enb = wave(1.9e-9, 1.2e-9, True)   # falls in 1.9 ns at T_UP_S, rises in 1.2 ns later
    got = eb.edges_ns(t, en, enb, vdd)
    assert got["t_rise_ns"] == pytest.approx(1.2, rel=1e-3)   # enb's rise, slower than en's
    assert got["t_fall_ns"] == pytest.approx(2.1, rel=1e-3)   # en's fall, slower than enb's
    # the other order: en the slower to rise, enb the slower to fall
    got = eb.edges_ns(t, wave(1.7e-9, 0.9e-9, False), wave(1.3e-9, 1.1e-9, True), vdd)
    assert got["t_rise_ns"] == pytest.approx(1.7, rel=1e-3)
    assert got["t_fall_ns"] == pytest.approx(1.3, rel=1e-3)


def test_edge_missing_fails():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(BenchError, match="never crosses"):
        eb.edge_s(t, np.full_like(t, 0.5), 1.2, True, 0.0)


def test_open_state_just_past_the_limit():
    lim = eb.LIMITS["open_err_mv"]
    assert eb.open_err_mv(0.0501, 1.2, 1.2) > lim
    assert eb.open_err_mv(0.0, 1.2 - 0.0501, 1.2) > lim
    assert eb.open_err_mv(0.0499, 1.2 - 0.0499, 1.2) < lim
    # a level a hair past its rail is an error too, not a negative one
    assert eb.open_err_mv(-1e-6, 1.2 + 2e-6, 1.2) == pytest.approx(2e-3)
    with pytest.raises(BenchError):
        eb.open_err_mv(math.nan, 1.2, 1.2)
    with pytest.raises(BenchError):
        eb.open_err_mv(0.0, 5.0, 1.2)


def test_pull_down_current_just_past_the_limit():
    lim = eb.LIMITS["ipd_na"]
    assert parse_figures(f"ipd_na = {lim * 1.001:.6e}\n", ("ipd_na",))["ipd_na"] > lim
    assert parse_figures(f"ipd_na = {lim * 0.999:.6e}\n", ("ipd_na",))["ipd_na"] < lim


@pytest.mark.parametrize("text", ["", "ipd_na = \n", "ipd_na = 3.2e-08 nA\n",
                                  "ipd_na = nan\n", "ipd_na = 1\nipd_na = 2\n"])
def test_garbled_or_missing_figure_fails(text):
    with pytest.raises(FigureError):
        parse_figures(text, ("ipd_na",))


def test_trip_point_and_release():
    vin = np.linspace(0, 1.2, 1201)
    venb = 1.2 / (1 + np.exp((vin - 0.6) / 0.02))
    assert eb.trip_v(vin, venb) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(BenchError):
        eb.trip_v(vin[::-1], venb[::-1])
    t = np.linspace(0, 1e-4, 10001)
    v = 1.2 * np.exp(-(t - eb.T_CUT_S).clip(0) / 20e-6)
    got = eb.release_us(t, v, 0.6, t_stop=1e-4)
    assert got == pytest.approx(20 * math.log(2), rel=1e-3)
    with pytest.raises(BenchError, match="stays over the trip point"):
        eb.release_us(t, np.full_like(t, 1.2), 0.6, t_stop=1e-4)
    with pytest.raises(BenchError, match="ends at"):
        eb.release_us(t, v, 0.6, t_stop=1e-3)


@pytest.mark.parametrize("body", ["", "1e-9 0.5\n2e-9\n", "1e-9 0.5\nx 0.6\n",
                                  "1e-9 nan\n2e-9 0.6\n"])
def test_garbled_or_missing_wave_fails(tmp_path, body):
    path = tmp_path / "w.txt"
    if body:
        path.write_text(body)
    with pytest.raises(BenchError):
        read_wave(path)


def test_bench_refuses_missing_inputs(tmp_path, monkeypatch, capsys):
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(var, raising=False)
    assert eb.main([]) == 1
    assert "not set: SIGNOFF_HEADER" in capsys.readouterr().err
    assert eb.main(["--schematic", "--netlist", str(tmp_path / "none.spice"),
                    "--dir", str(tmp_path / "run")]) == 1
    assert "the enbuf netlist not found" in capsys.readouterr().err
    assert eb.main(["--schematic", "--corner", "nocorner", "--dir", str(tmp_path)]) == 1
    assert "unknown corner 'nocorner'" in capsys.readouterr().err


# ---- one short run against a hand estimate ----------------------------------------------------

def _netlist(p: EnbufParams) -> str:
    """.subckt enbuf from p.devices(), as xschem writes it."""
    lines = [f".subckt enbuf {' '.join(enbuf.PORTS)}"]
    for name, (model, pins, w, l) in p.devices().items():
        lines.append(f"{name} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {model} "
                     f"w={w:g}u l={l:g}u ng=1 m=1")
    return "\n".join(lines + [".ends"]) + "\n"


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and the IHP kit (PDK_ROOT)")
def test_edge_against_hand_estimate(tmp_path):
    p, vdd = EnbufParams(), 1.2
    netlist = tmp_path / "enbuf.spice"
    netlist.write_text(_netlist(p))
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt"))
    run(eb.edge_deck(header, netlist, vdd), tmp_path / "edges", "edges")
    t, en, _ = read_wave(tmp_path / "edges" / "edges.txt", 2)
    t_fall = eb.edge_s(t, en, vdd, False, eb.T_UP_S + eb.T_HIGH_S)
    # the hand estimate: the load discharged over 80 % of VDD by inverter 2's NMOS fingers at
    # their saturation current (Vgs = Vds = VDD)
    deck = f"""isat: inverter 2's NMOS fingers at Vgs = Vds = VDD
.include {header}
VD d 0 {vdd:g}
XN d d 0 0 sg13_lv_nmos w={p.wn_um:g}u l={p.ln_um:g}u ng=1 m={p.nf}
.control
op
let isat_ua = -i(vd) * 1e6
print isat_ua
.endc
.end
"""
    isat = parse_figures(run(deck, tmp_path / "isat", "isat"), ("isat_ua",))["isat_ua"] * 1e-6
    hand = eb.C_LOAD_F * 0.8 * vdd / isat
    # about 1.5: below VDD - Vt the device leaves saturation and its current falls; the window
    # is narrower than 2, so a load or a current off by 2 fails
    assert 1.2 <= t_fall / hand <= 2.0, (t_fall, hand)
