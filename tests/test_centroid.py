"""The centroid checker, on small GDS drawn by tests/centroid_layout.py (klayout.db, no Magic):
the placer's own placements pass; the unbalanced placements of tests/cases and broken layouts
fail, naming the half and the segment; unreadable inputs give exit status 2."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from centroid_layout import write_layout
from eistapcells import placer
from eistapcells.checks import centroid

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(gds, t=4, b=4, top="gmarray"):
    """(exit status, stdout) of the checker's main, in process."""
    import contextlib
    import io
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        st = centroid.main([str(gds), "--top", top, "--therm-bits", str(t),
                            "--bin-bits", str(b)])
    return st, out.getvalue()


def fails(text):
    return [ln for ln in text.splitlines() if "FAIL" in ln and not ln.startswith("centroid:")]


@pytest.fixture(scope="module")
def gds8(tmp_path_factory):
    return write_layout(placer.place(4, 4, 4), tmp_path_factory.mktemp("c") / "p8.gds")


@pytest.fixture(scope="module")
def small():
    return placer.place(1, 2, 2)


def test_placer_8bit_passes(gds8):
    t0 = time.perf_counter()
    st, out = run(gds8)
    dt = time.perf_counter() - t0
    assert st == 0, out
    assert out.rstrip().endswith("centroid: gmarray pass")
    assert "1040 units of gmfold; pitch x 32.000 um, y 2.300 um; grid 16 columns x 65 rows" in out
    assert "1020 units in halves, 20 dummies" in out
    assert re.search(r"A\+ segment 8 +16 units  dx  \+0\.000 dy  \+0\.000  pass", out)
    assert re.search(r"B- bit 1u +1 unit   dx  \+3\.500 dy  \+1\.000  pass  "
                     r"\(dx limit 3\.500: B-'s nearest column\)", out)
    assert "path A" in out and "path B" in out
    assert dt < 5, f"{dt:.1f} s for 1040 units"


def test_command_line(gds8):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    r = subprocess.run([sys.executable, "-m", "eistapcells.checks.centroid", str(gds8), "--top",
                        "gmarray", "--therm-bits", "4", "--bin-bits", "4"],
                       capture_output=True, text=True, env=env, timeout=60)
    assert r.returncode == 0 and r.stdout.splitlines()[-1] == "centroid: gmarray pass"


def test_hierarchy_and_1200_units(tmp_path):
    p = placer.place(4, 4, 4, rows=75)                 # 1200 slots, units in row cells
    gds = write_layout(p, tmp_path / "h.gds", hier=True)
    t0 = time.perf_counter()
    st, out = run(gds)
    assert st == 0, out
    assert "1200 units" in out and time.perf_counter() - t0 < 5


@pytest.mark.parametrize("t,b", [(1, 2), (2, 2)])
def test_small_placements_pass(tmp_path, t, b):
    st, out = run(write_layout(placer.place(t, b, 2), tmp_path / "s.gds"), t, b)
    assert st == 0, out


def test_small_t2_b1_fails_as_documented(tmp_path):
    st, out = run(write_layout(placer.place(2, 1, 2), tmp_path / "s.gds"), 2, 1)
    assert st == 1
    assert any(ln.startswith("A+ segment 3") and "|dy| 1.500 > 1" in ln for ln in fails(out))


# (case, the failing line prefixes that must appear, and no others)
FAILING = {
    "centroid_seg_px": {"A+ segment 8"},
    "centroid_seg_nx": {"B- segment 3"},
    "centroid_seg_py": {"A- segment 12"},
    "centroid_seg_ny": {"B+ segment 1"},
}


@pytest.mark.parametrize("case", sorted(FAILING))
def test_unbalanced_segment_fails(tmp_path, case):
    path = CASES / f"{case}.txt"
    assert path.read_text().startswith("# deliberately unbalanced test placement")
    p = placer.read_placement(path)
    st, out = run(write_layout(p, tmp_path / "c.gds"))
    assert st == 1, out
    bad = fails(out)
    assert {re.match(r"(\S+ \S+ \d+)", ln).group(1) for ln in bad} == FAILING[case], bad
    axis = "x" if case[-1] == "x" else "y"
    assert f"|d{axis}| 1.1" in bad[0] or f"|d{axis}| 1.2" in bad[0]
    assert out.rstrip().endswith("centroid: gmarray FAIL (1 problem)")


def test_just_inside_one_pitch_passes(tmp_path):
    p = placer.read_placement(CASES / "centroid_seg_inside.txt")
    st, out = run(write_layout(p, tmp_path / "c.gds"))
    assert st == 0, out
    assert re.search(r"A\+ segment 5 +16 units  dx  \+0\.938 dy  -0\.18[78]  pass", out)


def test_halves_swapped_fail(tmp_path):
    p = placer.read_placement(CASES / "centroid_halves_cross_8bit.txt")
    st, out = run(write_layout(p, tmp_path / "c.gds"))
    assert st == 1
    bad = fails(out)
    assert any(ln.startswith("A+ all") and "|dx| 3.967 > 1" in ln for ln in bad)
    assert any(ln.startswith("B+ all") for ln in bad)
    assert any(ln.startswith("A+ segment 8") and "|dx| 4.000 > 1" in ln for ln in bad)
    p = placer.read_placement(CASES / "centroid_halves_left_small.txt")
    assert (p.therm_bits, p.bin_bits) == (1, 2)
    st, out = run(write_layout(p, tmp_path / "s.gds"), 1, 2)
    bad = fails(out)
    assert st == 1
    assert any(ln.startswith("A+ segment 1") and "|dx| 1.500 > 1" in ln for ln in bad)
    assert any(ln.startswith("A- segment 1") for ln in bad)
    assert any(ln.startswith("A+ all") for ln in bad) and any(ln.startswith("A- all") for ln in bad)


def test_halves_swapped_on_the_left_8bit(tmp_path):
    """A+ and B+ exchanged in the left half's columns: their segments and the halves move only
    0.5 pitch, inside the one-pitch limit; the check fails it only through A+'s 1-unit bit,
    which is no longer at A+'s nearest column (now B+'s old column 7, 0.5 pitch)."""
    p = placer.read_placement(CASES / "centroid_halves_left_8bit.txt")
    st, out = run(write_layout(p, tmp_path / "c.gds"))
    assert st == 1
    assert [ln.split("  dx")[0].split()[:4] for ln in fails(out)] == [["A+", "bit", "1u", "1"]]
    assert "|dx| 1.500 > 0.500" in fails(out)[0]
    assert re.search(r"A\+ segment 1 +16 units  dx  \+0\.500 dy  \+0\.000  pass", out)
    assert re.search(r"B\+ segment 1 +16 units  dx  -0\.500 dy  \+0\.000  pass", out)


# Broken layouts of the small placement (rows 0..3, columns 0..7): row 0 is segment 1 (line 0);
# ap owns columns 0 and 7, bp 1 and 6; row 1 is bit 2u, row 2 bit 1u (ap's unit at column 7).
@pytest.mark.parametrize("kw,want", [
    (dict(omit={(0, 7)}), ["A+ segment 1", "3 units, expected 4"]),
    (dict(nets={(2, 0): ("en_a_1", "out_ap")}), ["A+ bit 1u", "2 units, expected 1"]),
    (dict(extra=[((4, 0), "en_a_0", "out_ap")]), ["A+ segment 1", "5 units, expected 4"]),
    (dict(nets={(0, 7): ("en_a_x", "out_ap")}), ["A+ ?", "'en_a_x'"]),
    (dict(nets={(0, 7): ("en_c_0", "out_ap")}), ["A+ ?", "'en_c_0'"]),
    (dict(nets={(0, 7): ("en_a_3", "out_ap")}), ["A+ ?", "'en_a_3' names line 3"]),
    (dict(nets={(0, 7): ("en_a_0", "out_zz")}), ["? segment 1", "'out_zz'"]),
    (dict(nets={(0, 7): ("en_a_0", "out_bp")}), ["B+ segment 1", "enable of path A"]),
    (dict(nets={(0, 7): (None, "out_ap")}), ["A+ ?", "no name (a floating unit)"]),
    (dict(nets={(0, 7): ("en_a_0", None)}), ["? segment 1", "no name (a floating unit)"]),
    (dict(texts=[((0, 7), "en", "vss")]), ["short", "'en_a_0' and 'vss'"]),
    (dict(extra=[((0, 7), "en_a_0", "out_ap")]), ["2 units on one slot, column 7 row 0"]),
])
def test_broken_layouts_fail(tmp_path, small, kw, want):
    st, out = run(write_layout(small, tmp_path / "b.gds", **kw), 1, 2)
    assert st == 1, out
    assert any(all(w in ln for w in want) for ln in fails(out)), out
    assert "centroid: gmarray FAIL" in out.splitlines()[-1]


def test_dummies_out_is_not_looked_at_and_vss_makes_a_dummy(tmp_path, small):
    nets = {(2, 0): ("vss", "out_bp")}             # a spare drawn with some out: still a dummy
    st, out = run(write_layout(small, tmp_path / "d.gds", nets=nets), 1, 2)
    assert st == 0, out


def test_off_grid_unit_fails(tmp_path, small):
    import centroid_layout as cl
    gds = write_layout(small, tmp_path / "o.gds")
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell("gmarray")
    inst = next(i for i in top.each_inst() if i.dcplx_trans.disp.x == 0 and
                abs(i.dcplx_trans.disp.y - 3 * cl.UNIT_H) < 1e-6)
    inst.transform(kdb.DTrans(0.002, 0))          # 2 nm off
    ly.write(str(gds))
    st, out = run(gds, 1, 2)
    assert st == 1
    assert "not on a regular grid within 1 nm in x: centres at 16.0000 and 16.0020 um" in out
    assert "grid 8 columns x 4 rows" in out


@pytest.mark.parametrize("make,msg", [
    (lambda d, p: d / "missing.gds", "no such file"),
    (lambda d, p: (d / "x.gds").write_text("not a gds\n") and d / "x.gds", "not a GDS"),
    (lambda d, p: write_layout(p, d / "l.gds", labels=("enx", "out")), "no 'en' label"),
    (lambda d, p: write_layout(p, d / "u.gds", unit="gmother"), "no unit cell named gmfold"),
])
def test_unreadable_inputs_exit_2(tmp_path, small, make, msg):
    gds = make(tmp_path, small)
    import contextlib
    import io
    err = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
        st = centroid.main([str(gds), "--top", "gmarray", "--therm-bits", "1", "--bin-bits", "2"])
    assert st == 2 and msg in err.getvalue()


def test_no_top_cell_exits_2(gds8):
    st, _ = run(gds8, top="nosuchcell")
    assert st == 2


def test_top_without_units_exits_2(tmp_path, small):
    import klayout.db as kdb
    gds = write_layout(small, tmp_path / "e.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.create_cell("empty")
    ly.write(str(gds))
    st, _ = run(gds, 1, 2, top="empty")
    assert st == 2
    with pytest.raises(centroid.InputError, match="no instance of gmfold under empty"):
        centroid.check(gds, "empty", therm_bits=1, bin_bits=2)


def test_mirrored_rows_take_the_units_boundary(tmp_path, small):
    """Odd rows mirrored and a well past the unit's top edge, as the array draws its tiles: the
    boundary box (189/4) keeps the centres on the grid; without it the rows fall off."""
    st, out = run(write_layout(small, tmp_path / "m.gds", mirror=True, overhang=True), 1, 2)
    assert st == 0, out
    st, out = run(write_layout(small, tmp_path / "n.gds", mirror=True, overhang=True,
                               boundary=False), 1, 2)
    assert st == 1 and "not on a regular grid within 1 nm in y" in out, out
