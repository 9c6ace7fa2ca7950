"""gmfold, the steered unit folded into the array's tile: its tracks and pads (the contract the
array relies on), its refusals, its generator calls and port labels, its tiling script; against
the kit's geometry as Magic draws it, and the label points Magic writes into the GDS."""

import os
import subprocess

import pytest

from eistapcells import kitgeom, tech
from eistapcells.cells import gmfold
from eistapcells.cells.gmcell_steer import GmSteerParams
from eistapcells.kitgeom import DeviceGeom
from eistapcells.magic import Rect

# The kit generators' geometry of gmfold.device_table at the default sizes, as kitgeom.probe
# reported it (magic 8.3, the kit's ihp-sg13g2-fet.tcl); test_fixture_is_the_kits checks it.
GEOM = {
    "xna": DeviceGeom(29.74, 0.71, {"D": (0.15, 0.255), "S": (29.59, 0.255), "G": (14.87, 0.56)},
                      Rect(0.48, 0.415, 29.26, 0.705),
                      {"D": Rect(0.02, 0.175, 0.28, 0.335), "S": Rect(29.46, 0.175, 29.72, 0.335)}),
    "xnb": DeviceGeom(29.74, 0.71, {"D": (0.15, 0.455), "S": (29.59, 0.455), "G": (14.87, 0.15)},
                      Rect(0.48, 0.005, 29.26, 0.295),
                      {"D": Rect(0.02, 0.375, 0.28, 0.535), "S": Rect(29.46, 0.375, 29.72, 0.535)}),
    "xp": DeviceGeom(7.36, 0.92, {"D": (0.46, 0.46), "S": (6.9, 0.46), "G": (3.68, 0.155)},
                     Rect(0.79, 0.01, 6.57, 0.3),
                     {"D": Rect(0.33, 0.38, 0.59, 0.54), "S": Rect(6.77, 0.38, 7.03, 0.54)}),
    "xs": DeviceGeom(0.87, 0.775, {"D": (0.15, 0.52), "S": (0.72, 0.52), "G": (0.435, 0.15)},
                     Rect(0.335, 0.005, 0.535, 0.295),
                     {"D": Rect(0.02, 0.44, 0.28, 0.6), "S": Rect(0.59, 0.44, 0.85, 0.6)}),
}
CUT, ENC, ENDCAP = 0.19, 0.005, 0.05     # Via2 (V2.a) and the Metal2 round it (V2.c, V2.c1)


@pytest.fixture(scope="module")
def tile():
    return gmfold.tile(GmSteerParams(), GEOM)


def test_fixture_is_the_kits():
    assert kitgeom.probe(gmfold.device_table(GmSteerParams())) == GEOM


def test_size_within_the_area_target(tile):
    assert tile.height_um <= 2.3 and tile.width_um <= 32.0
    assert tile.width_um * tile.height_um <= 74.0


def test_eight_tracks_apart_and_inside(tile):
    assert set(tile.tracks) == set(gmfold.TRACKS) == {"in", "in_tie", "out", "dump", "en", "enb",
                                                      "vddg", "vss"}
    xs = sorted(tile.tracks.values())
    assert len(set(xs)) == 8
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 0.6 - 1e-9
    assert xs[0] >= 0.35 - 1e-9 and xs[-1] <= tile.width_um - 0.35 + 1e-9
    assert all(tech.on_grid(x) for x in xs)


@pytest.mark.parametrize("port", gmfold.TRACKS)
def test_pad_holds_a_via2_on_its_track(tile, port):
    pad, x = tile.pads[port], tile.tracks[port]
    vx, vy = gmfold.pad_via(tile, port)
    assert vx == x and pad.x0 < x < pad.x1
    cut = Rect(x - CUT / 2, vy - CUT / 2, x + CUT / 2, vy + CUT / 2)
    enc = (cut.x0 - pad.x0, pad.x1 - cut.x1, cut.y0 - pad.y0, pad.y1 - cut.y1)
    assert min(enc) >= ENC - 1e-9
    assert min(enc[:2]) >= ENDCAP - 1e-9 or min(enc[2:]) >= ENDCAP - 1e-9   # endcaps on a pair
    assert pad.width * pad.height >= 0.144 - 1e-9                            # M2.d
    # In the tile; a mirrored row's Via2 on the same track keeps V2.b (0.22) across the edge.
    assert 0 <= pad.x0 and pad.x1 <= tile.width_um and 0 <= pad.y0 and pad.y1 <= tile.height_um
    assert cut.y0 >= 0.11 - 1e-9 and cut.y1 <= tile.height_um - 0.11 + 1e-9


def test_pads_of_other_nets_keep_their_space(tile):
    # A pad of a row's own net (en, enb) faces another row's across the top and bottom edges.
    for port in ("en", "enb", "out", "dump", "vddg", "in", "in_tie"):
        pad = tile.pads[port]
        assert pad.y0 >= 0.105 - 1e-9 and pad.y1 <= tile.height_um - 0.105 + 1e-9, port
    nets = {"in": "in", "in_tie": "in"}
    ports = list(gmfold.TRACKS)
    for i, a in enumerate(ports):
        for b in ports[i + 1:]:
            if nets.get(a, a) == nets.get(b, b):
                continue
            ra, rb = tile.pads[a], tile.pads[b]
            dx = max(0.0, rb.x0 - ra.x1, ra.x0 - rb.x1)
            dy = max(0.0, rb.y0 - ra.y1, ra.y0 - rb.y1)
            assert (dx * dx + dy * dy) ** 0.5 >= 0.21 - 1e-9, (a, b)


def test_tile_comes_from_the_drawing(tile):
    tcl = gmfold.layout_script(GmSteerParams(), GEOM)
    assert f"property FIXED_BBOX {{0 0 {tile.width_um:g} {tile.height_um:g}}}" in tcl
    painted = {line for line in tcl.splitlines() if line.startswith("box ")}
    for r in tile.pads.values():
        assert f"box {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}" in painted


def _um(v):
    s = f"{tech.snap(v):.3f}".rstrip("0").rstrip(".")
    return "0um" if s in ("0", "-0") else s + "um"


def test_generator_calls():
    tcl = gmfold.layout_script(GmSteerParams(), GEOM).splitlines()
    calls = [line.split() for line in tcl if line.startswith("magic::gencell")]
    assert len(calls) == 5
    gens = {c[2]: (c[1], dict(zip(c[3::2], c[4::2]))) for c in calls}
    assert set(gens) == {"xn1", "xn2", "xp", "xsi", "xsd"}
    expect = {"xn2": ("nmos", "0.15", "29", "1"), "xn1": ("nmos", "0.15", "29", "0"),
              "xp": ("pmos", "0.15", "6", "0"), "xsi": ("nmos", "0.15", "0.13", "0"),
              "xsd": ("nmos", "0.15", "0.13", "0")}
    for inst, (kind, w, l, topc) in expect.items():
        gen, params = gens[inst]
        assert gen == f"sg13g2::sg13_lv_{kind}", inst
        assert (params["w"], params["l"], params["topc"]) == (w, l, topc), inst
        assert params["viasrc"] == params["viadrn"] == "0", inst
    # The two series NMOS share one gate contact: the middle row sits on the bottom row's.
    assert "findlabel xn1/G" in "\n".join(tcl)


def test_ports_in_order_on_their_pads(tile):
    tcl = gmfold.layout_script(GmSteerParams(), GEOM).splitlines()
    labels = [(tcl[i].split()[1], tcl[i].split()[3], tcl[i - 1], tcl[i + 1])
              for i, line in enumerate(tcl) if line.startswith("label ")]
    assert [name for name, *_ in labels] == list(gmfold.PORTS) == \
        ["in", "out", "dump", "en", "enb", "vddg", "vss"]
    for k, (name, layer, box, port) in enumerate(labels, start=1):
        r = tile.pads[name]
        assert layer == "metal2" and port == f"port make {k}"
        assert box == f"box {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}", name


SIZE_LIMITS = {"wn_um": (0.15, 29.0), "ln_um": (0.13, 29.0), "wp_um": (0.15, 29.0),
               "lp_um": (0.13, 29.0), "wsn_um": (0.15, 29.0), "lsn_um": (0.13, 29.0)}


@pytest.mark.parametrize("name", SIZE_LIMITS)
def test_command_line_refuses_just_past_each_limit(tmp_path, capsys, name):
    tcl = tmp_path / "x.tcl"
    lo, hi = SIZE_LIMITS[name]
    for bad in (round(lo - tech.GRID_UM, 3), round(hi + tech.GRID_UM, 3)):
        assert gmfold.main(["--out", str(tcl), "--" + name.replace("_", "-"), str(bad)]) == 2
        assert f"gmfold: {name}: {bad} um is outside the kit's range" in capsys.readouterr().err
    assert not tcl.exists()


def test_command_line_refuses_kit_and_series_count(tmp_path, capsys):
    tcl = tmp_path / "x.tcl"
    assert gmfold.main(["--out", str(tcl), "--kit", "nokit"]) == 2
    assert "gmfold: kit: 'nokit' is not supported" in capsys.readouterr().err
    assert gmfold.main(["--out", str(tcl), "--nser-n", "5"]) == 2
    assert "gmfold: nser_n: 5 must be a whole number from 1 to 4" in capsys.readouterr().err
    for n in ("1", "3"):   # within GmSteerParams' range, but gmfold folds two
        assert gmfold.main(["--out", str(tcl), "--nser-n", n]) == 2
        assert f"gmfold: nser_n: {n} series NMOS do not fold" in capsys.readouterr().err
    assert not tcl.exists()


def test_refuses_a_top_row_wider_than_the_nmos_rows(tmp_path, capsys):
    # Sizes in the kit's range that gmfold cannot fold: the command line probes them (Magic).
    tcl = tmp_path / "x.tcl"
    assert gmfold.main(["--out", str(tcl), "--lp-um", "29"]) == 2
    assert "gmfold: lp_um 29.0 um, ln_um 29.0 um: the top row" in capsys.readouterr().err
    assert not tcl.exists()


def test_tiled_script(tile):
    tcl = gmfold.tiled_script(GmSteerParams(), GEOM, 3, 4, "tiles", gds_path="t.gds")
    lines = tcl.splitlines()
    gets = [line for line in lines if line.startswith("getcell gmfold")]
    assert len(gets) == 12 and sum(line.endswith(" v") for line in gets) == 6
    assert sum(line == "paint via2" for line in lines) == 3 * 4 * 8
    assert sum(line == "paint metal3" for line in lines) == 3 * 5 + 3 * 4 * 3
    assert f"property FIXED_BBOX {{0 0 {3 * tile.width_um:g} {4 * tile.height_um:g}}}" in lines
    assert lines.count("quit -noprompt") == 1 and "gds write t.gds" in lines
    # Rows stand at the tile's pitch, the mirrored ones from the same lower-left corners.
    at = [lines[i - 1] for i, line in enumerate(lines) if line.startswith("getcell gmfold")]
    ys = sorted({float(b.split()[2][:-2]) for b in at})
    assert ys == pytest.approx([r * tile.height_um for r in range(4)])


def test_label_points_sit_on_their_pads_in_the_gds(tmp_path, tile):
    """Magic draws the default unit; the en and out label points in its GDS lie on their pads
    (the array's own check reads them there)."""
    import klayout.db as kdb
    p = GmSteerParams()
    geom = kitgeom.probe(gmfold.device_table(p))
    (tmp_path / "gmfold.tcl").write_text(
        gmfold.layout_script(p, geom, gds_path="gmfold.gds", lef_path="gmfold.lef"))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", kitgeom.magicrc(),
                          "gmfold.tcl"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=300)
    assert "eistapcells:" not in run.stdout + run.stderr
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gmfold.gds"))
    texts = {}
    for shape in layout.top_cell().shapes(layout.layer(10, 25)).each():
        if shape.is_text():
            texts[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    assert set(gmfold.PORTS) <= set(texts)
    for name in ("en", "out"):
        x, y = texts[name]
        r = tile.pads[name]
        assert r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1, name
    lef = (tmp_path / "gmfold.lef").read_text()
    assert f"SIZE {tile.width_um:.3f} BY {tile.height_um:.3f} ;" in lef
    assert os.path.getsize(tmp_path / "gmfold.gds") > 0
