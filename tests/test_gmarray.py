"""The gm array's generator: its parameters (a value just past each limit, another kit), its
ports, the grid of tiles it draws (the dummy ring, one half a column and one line a row, every
unit of every half and line), the tiles' stubs, and its schematic's instances against that grid."""

import re
from collections import Counter
from pathlib import Path

import pytest

from eistapcells import xschem
from eistapcells.cells import gmarray
from eistapcells.cells.gmarray import GmArrayParams

ROOT = Path(__file__).resolve().parents[1]
SMALL = dict(therm_bits=1, bin_bits=2, cols_per_half=2)


# Each limit with the other two at sizes that the placer centres at both ends of the range.
@pytest.mark.parametrize("name,lo,hi,base", [
    ("therm_bits", 1, 4, {}),
    ("bin_bits", 1, 4, dict(therm_bits=1, cols_per_half=2)),
    ("cols_per_half", 2, 8, dict(therm_bits=1, bin_bits=1))])
def test_just_past_each_limit(name, lo, hi, base):
    GmArrayParams(**base, **{name: lo})
    GmArrayParams(**base, **{name: hi})
    for bad in (lo - 1, hi + 1, 2.0, True, "4"):
        with pytest.raises(ValueError, match=rf"{name}: .* must be a whole number from {lo} to {hi}"):
            GmArrayParams(**base, **{name: bad})


def test_odd_columns_a_half_and_another_kit_are_refused():
    with pytest.raises(ValueError, match=r"cols_per_half: 3 must be even"):
        GmArrayParams(cols_per_half=3)
    with pytest.raises(ValueError, match=r"kit: 'nokit' is not supported; only ihp-sg13g2 is"):
        GmArrayParams(kit="nokit")


def test_a_size_the_placer_cannot_centre_is_refused():
    # 3 segments of 2 units and a 1-unit bit, 2 columns a half: four one-row lines in four rows
    # put a segment 1.5 rows off the centre (tests/test_centroid.py shows the checker failing it).
    with pytest.raises(ValueError, match=r"the placer puts segment \d of \w\w at .* more than one"):
        GmArrayParams(therm_bits=2, bin_bits=1, cols_per_half=2)
    GmArrayParams(therm_bits=2, bin_bits=2, cols_per_half=2)


def test_line_units_add_to_full_scale():
    assert GmArrayParams().line_units() == [16] * 15 + [1, 2, 4, 8]
    assert sum(GmArrayParams().line_units()) == 255
    assert GmArrayParams(**SMALL).line_units() == [4, 1, 2]


def test_ports_in_order():
    p = gmarray.ports(GmArrayParams(**SMALL))
    assert p == ["in_ap", "in_an", "in_bp", "in_bn", "out_ap", "out_an", "out_bp", "out_bn",
                 "dump_a", "dump_b", "en_a[2]", "en_a[1]", "en_a[0]", "en_b[2]", "en_b[1]",
                 "en_b[0]", "vdd", "vddg", "vss"]
    assert len(gmarray.ports(GmArrayParams())) == 10 + 38 + 3


def test_prims_toml_lists_the_generators_ports():
    text = (ROOT / "signoff" / "prims.toml").read_text()
    for cell, p in (("gmarray", GmArrayParams()), ("gmarray_3b", GmArrayParams(**SMALL))):
        m = re.search(rf'name = "{cell}"\n(?:.*\n)*?ports = "([^"]*)"', text)
        assert m and m.group(1).split() == gmarray.ports(p), cell


@pytest.mark.parametrize("size", [{}, SMALL])
def test_grid_has_a_dummy_ring_and_one_half_a_column_one_line_a_row(size):
    p = GmArrayParams(**size)
    g = gmarray.grid(p)
    assert g.half[0] == g.half[-1] == ""
    assert all(k == "dr" for r in range(g.rows) for k in (g.kind[r][0], g.kind[r][-1]))
    assert all(k == "dr" for c in range(1, g.cols - 1) for k in (g.kind[0][c], g.kind[-1][c]))
    assert g.line[0] is None and g.line[-1] is None
    units = Counter()
    for r in range(1, g.rows - 1):
        for c in range(1, g.cols - 1):
            kind = g.kind[r][c]
            if kind in ("a", "b"):
                assert g.half[c][0] == kind
                units[(g.half[c], g.line[r])] += 1
    for h in gmarray.HALVES:
        for k, n in enumerate(p.line_units()):
            assert units[(h, k)] == n, (h, k)
    # Every half has the same number of columns, symmetric about the centre.
    cols = {h: [c for c in range(g.cols) if g.half[c] == h] for h in gmarray.HALVES}
    centre = (g.cols - 1) / 2
    for h, cs in cols.items():
        assert len(cs) == p.cols_per_half
        assert sum(c - centre for c in cs) == 0, h


@pytest.mark.parametrize("size", [{}, SMALL])
def test_schematic_instances_match_the_grid(size):
    p = GmArrayParams(**size)
    g = gmarray.grid(p)
    groups = xschem.gmarray_groups(p)
    units = sum(n for name, sym, _, n in groups if sym == "gmfold.sym")
    assert units == g.rows * g.cols
    active = sum(n for name, sym, _, n in groups if name.startswith("XU_"))
    assert active == 4 * sum(p.line_units())
    bufs = [name for name, sym, _, _ in groups if sym == "enbuf.sym"]
    assert len(bufs) == 2 * p.lines()
    dummies = {name: pins for name, _, pins, _ in groups if name.startswith("XD_")}
    for pins in dummies.values():
        assert pins["in"] == pins["en"] == pins["enb"] == "vss"


def test_committed_schematic_is_the_generators():
    text = (ROOT / "xschem" / "gmarray.sch").read_text()
    assert text == xschem.gmarray_schematic(GmArrayParams())


@pytest.fixture(scope="module")
def small_tcl():
    """The small array's Magic Tcl (the kit's generators probed by Magic, nothing drawn)."""
    from eistapcells.cells import enbuf
    from eistapcells.cells.gmcell_steer import GmSteerParams
    p = GmArrayParams(**SMALL)
    return p, gmarray.layout_script(p, gmarray.unit_sub(GmSteerParams()),
                                    gmarray.buffer_sub(enbuf.EnbufParams()), cell="gmarray_3b",
                                    gds_path="g.gds", lef_path="g.lef")


def test_script_places_every_tile_buffer_and_port(small_tcl):
    p, tcl = small_tcl
    g = gmarray.grid(p)
    tiles = re.findall(r"^getcell gmarray_3b_t(\w+)( v)?$", tcl, re.M)
    assert len(tiles) == g.rows * g.cols
    # Odd rows mirrored: half the tiles of an even row count, row by row.
    assert sum(1 for _, v in tiles if v) == g.cols * (g.rows // 2)
    assert len(re.findall(r"^getcell enbuf( h)?$", tcl, re.M)) == 2 * p.lines()
    ports = re.findall(r"^label \{(\S+)\} c \S+\nport make (\d+)$", tcl, re.M)
    assert [name for name, _ in ports] == gmarray.ports(p)
    assert [int(k) for _, k in ports] == list(range(1, len(ports) + 1))
    # The LEF is one obstruction with the pins: the array's wires are not written out.
    assert re.search(r"^lef write g\.lef -hide$", tcl, re.M)


def test_track_and_stub_rules_hold_on_the_unit_tile():
    from eistapcells import kitgeom
    from eistapcells.cells import gmfold
    from eistapcells.cells.gmcell_steer import GmSteerParams
    up = GmSteerParams()
    tile = gmfold.tile(up, kitgeom.probe(gmfold.device_table(up)))
    ys = gmarray.track_y(tile)
    assert len(ys) == gmarray.TRACKS and all(b - a == pytest.approx(gmarray.TRACK_PITCH, abs=0.006)
                                             for a, b in zip(ys, ys[1:]))
    for kind in gmarray.KINDS:     # raises where a stub would come within reach of the edge
        gmarray.tile_script(f"t{kind}", kind, "gmfold", tile)
    short = gmfold.Tile(tile.width_um, 2.0, tile.tracks, tile.pads)
    with pytest.raises(ValueError, match=r"too short for 5 Metal4 row tracks"):
        gmarray.track_y(short)
