# ----------------------------------------------------------------------------
# test_capbank.py  Integration capacitor bank generator and views
# ----------------------------------------------------------------------------
import re
from collections import defaultdict
from pathlib import Path

import pytest

from eistapcells.cells import capbank
from eistapcells.cells.capbank import DUMMY, CapBankParams

ROOT = Path(__file__).resolve().parents[1]
SIZES = [CapBankParams(), CapBankParams(units=4, unit_um=10.0), CapBankParams(units=16)]


def centroids(p: CapBankParams, grid: dict) -> dict:
    """index -> (x, y) mean of its units' centres (um), and their count."""
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for (col, row), k in grid.items():
        if k != DUMMY:
            x, y = p.centre(col, row)
            sums[k][0] += x
            sums[k][1] += y
            sums[k][2] += 1
    return {k: (sx / n, sy / n, n) for k, (sx, sy, n) in sums.items()}


def pairs_balanced(p: CapBankParams, grid: dict) -> bool:
    c = centroids(p, grid)
    return all(c[2 * h][:2] == pytest.approx(c[2 * h + 1][:2], abs=1e-6) for h in range(4))


# Refusals just past each limit
@pytest.mark.parametrize("kw, word", [
    ({"units": 0}, "units"),
    ({"units": 3}, "units"),
    ({"units": 6}, "units"),
    ({"units": 20}, "units"),
    ({"units": "8"}, "units"),
    ({"units": True}, "units"),
    ({"unit_um": 1.995}, "unit_um"),
    ({"unit_um": 30.005}, "unit_um"),
    ({"unit_um": 10.002}, "grid"),
    ({"unit_um": 10.005}, "grid"),
    ({"unit_um": "10"}, "unit_um"),
    ({"unit_um": float("nan")}, "unit_um"),
    ({"kit": "nokit"}, "nokit"),
])
def test_refuses(kw, word):
    with pytest.raises(ValueError, match=word):
        CapBankParams(**kw)


def test_limits_themselves_pass():
    CapBankParams(units=4, unit_um=2.0)
    CapBankParams(units=16, unit_um=30.0)


def test_command_line_refuses(tmp_path):
    assert capbank.main(["--out", str(tmp_path / "a.tcl"), "--units", "6"]) == 2
    assert not (tmp_path / "a.tcl").exists()
    assert capbank.main(["--out", str(tmp_path / "b.tcl"), "--units", "4",
                         "--unit-um", "10"]) == 0
    assert "FIXED_BBOX {0 0 164.36 70.2}" in (tmp_path / "b.tcl").read_text()


# Placement
@pytest.mark.parametrize("p", SIZES, ids=lambda p: f"{p.units}u")
def test_placement(p):
    grid = capbank.placement(p.units)
    assert len(grid) == (8 + 2) * (p.units + 2)
    c = centroids(p, grid)
    assert sorted(c) == list(range(8))
    assert all(n == p.units for _, _, n in c.values())
    assert pairs_balanced(p, grid)
    ring = [(col, row) for col in range(10) for row in range(p.units + 2)
            if col in (0, 9) or row in (0, p.units + 1)]
    assert all(grid[s] == DUMMY for s in ring)
    assert sum(k == DUMMY for k in grid.values()) == len(ring) == p.dummies
    # A+, B+, B-, A- from the left, a half's two caps in each row of its pair
    halves = [{grid[(col, row)] // 2 for row in range(1, p.units + 1)}
              for col in range(1, 9)]
    assert halves == [{0}, {0}, {2}, {2}, {3}, {3}, {1}, {1}]
    for row in range(1, p.units + 1):
        assert all(grid[(col, row)] == grid[(col + 1, row)] for col in (1, 3, 5, 7))


def test_moved_unit_unbalances():
    p = CapBankParams()
    grid = capbank.placement(p.units)
    grid[(1, 1)], grid[(1, 0)] = DUMMY, grid[(1, 1)]
    assert centroids(p, grid)[0][2] == p.units
    assert not pairs_balanced(p, grid)


def test_site_outside_refused():
    with pytest.raises(ValueError):
        capbank.site(8, 10, 0)
    with pytest.raises(ValueError):
        capbank.site(8, 0, 10)


# Schematic
@pytest.mark.parametrize("p", SIZES[:2], ids=lambda p: f"{p.units}u")
def test_schematic(p):
    text = capbank.schematic_text(p)
    caps = re.findall(r"^C \{sg13g2_pr/cap_cmim\.sym\} \S+ \S+ 0 0 \{name=(\S+)\n(.*?)\n\}",
                      text, re.S | re.M)
    nets = dict(re.findall(r"\{name=l_(\S+) sig_type=std_logic lab=(\S+)\}", text))
    size = f"w={p.unit_um:g}e-6\nl={p.unit_um:g}e-6\n"
    for k in range(8):
        assert (f"C{k}", size + f"m={p.units}\nmodel=cap_cmim\nspiceprefix=X") in caps
        assert nets[f"C{k}_c0"] == f"top[{k}]" and nets[f"C{k}_c1"] == "bot"
    assert ("CD", size + f"m={p.dummies}\nmodel=cap_cmim\nspiceprefix=X") in caps
    assert nets["CD_c0"] == nets["CD_c1"] == "bot"
    assert len(caps) == 9
    assert re.findall(r"\{(iopin)\.sym\} \S+ \S+ 0 0 \{name=p\d+ lab=(\S+)\}", text) == \
        [("iopin", "top[7:0]"), ("iopin", "bot")]


def test_committed_schematic_is_generated():
    committed = (ROOT / "xschem" / "capbank.sch").read_text()
    assert committed == capbank.schematic_text(CapBankParams())


# Layout script
@pytest.mark.parametrize("p", SIZES[:2], ids=lambda p: f"{p.units}u")
def test_script(p):
    tcl = capbank.layout_script(p)
    calls = re.findall(r"^magic::gencell sg13g2::(\S+) (.*)$", tcl, re.M)
    assert calls == [("cap_cmim", f"u_0_0 w {p.unit_um:g} l {p.unit_um:g} m 1 guard 0")]
    assert not re.search(r"\bguard 1\b", tcl)
    assert tcl.count("getcell $unit") == 10 * (p.units + 2) - 1
    assert f"box 0um 0um {p.width_um:g}um {p.height_um:g}um\npaint metal5" in tcl
    assert f"property FIXED_BBOX {{0 0 {p.width_um:g} {p.height_um:g}}}" in tcl
    ports = re.findall(r"^label \{(\S+)\} c (\S+)\nport make (\d+)$", tcl, re.M)
    assert ports == [(f"top[{k}]", "metal6", str(8 - k)) for k in range(7, -1, -1)] + \
        [("bot", "metal5", "9")]


# Value by hand
def test_value():
    assert CapBankParams().value_f() * 1e12 == pytest.approx(10.69, abs=0.01)
    assert CapBankParams(units=4, unit_um=10.0).value_f() == pytest.approx(
        4 * (1.5e-15 * 100 + 40e-18 * 40))


def foreign_sides(grid: dict, units: int) -> dict:
    """index -> how many of its units' upper and lower sides face a dummy or the other cap."""
    count = defaultdict(int)
    for (col, row), k in grid.items():
        if k == DUMMY:
            continue
        for other in (grid[(col, row - 1)], grid[(col, row + 1)]):
            count[k] += other != k
    return count


@pytest.mark.parametrize("units", [8, 16])
def test_pair_caps_face_alike(units):
    sides = foreign_sides(capbank.placement(units), units)
    for h in range(4):
        assert sides[2 * h] == sides[2 * h + 1]
        # one edge row each
        col = capbank.pair_columns(2 * h)[0]
        edges = {capbank.site(units, col, 1), capbank.site(units, col, units)}
        assert edges == {2 * h, 2 * h + 1}


def test_four_rows_leave_cap_one_both_edges():
    sides = foreign_sides(capbank.placement(4), 4)
    assert sides[0] > sides[1]


def test_shields_sit_between_the_tracks():
    p = CapBankParams()
    for col in range(0, capbank.COLUMNS - 1, 2):
        x = capbank.shield_x(p, col)
        left_plate = p.mim_x(col) + p.unit_um - p.inset_um
        right_plate = p.mim_x(col + 1) + p.inset_um
        tracks = [capbank.track_x(p, k) for k in range(8)
                  if left_plate < capbank.track_x(p, k) < right_plate]
        assert tracks
        for t in tracks:
            gap = x - (t + capbank.TM1_W) if t < x else t - (x + capbank.TM1_W)
            assert gap >= capbank.TM1_SPACE - 1e-9
