# ----------------------------------------------------------------------------
# test_ring.py  Guard-ring check on small drawn layouts
# ----------------------------------------------------------------------------
import contextlib
import io
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from eistapcells.checks import ring
from ring_layout import CaseError, write_layout

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTENT = "(0.000, 0.000)..(20.000, 4.000) um"


def draw(tmp_path, case):
    return write_layout(CASES / f"ring_{case}.txt", tmp_path / f"{case}.gds")


def run(*args):
    """(exit status, stdout, stderr) of the checker's main, in process."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = ring.main([str(a) for a in args])
    return status, out.getvalue(), err.getvalue()


def fails(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def test_closed_ring_passes(tmp_path):
    gds = draw(tmp_path, "closed")
    status, out, _ = run(gds)
    assert status == 0, out
    assert out.splitlines() == [
        f"ring: {gds} gmarray {EXTENT}: closed ptap ring, contacts, tied to vss",
        f"ring: {gds} pass (1 array)"]


NO_LOOP    = r"no ptap loop encloses it"
NO_CONTACT = r"the loop round it has no contact \(no Cont inside it\)"
NOT_TIED   = r"its ring is not tied to vss"


@pytest.mark.parametrize("case,why", [
    ("missing",                NO_LOOP),
    ("gap_activ",              NO_LOOP),
    ("gap_metal1",             NO_LOOP),
    ("metal1_only",            NO_LOOP),
    ("nplus",                  NO_LOOP),
    ("corner_out",             NO_LOOP),
    ("no_contact",             NO_CONTACT),
    ("contact_gap_far",        r"the loop round it has no contact within 1\.0 um at "
                               r"\(10\.000, -2\.9\d\d\)"),
    ("not_tied",               NOT_TIED),
    ("vss_diffusion",          NOT_TIED),
    ("loops_inner_one_fault",  NOT_TIED),
    ("loops_outer_one_fault",  NO_CONTACT),
])
def test_broken_ring_fails(tmp_path, case, why):
    gds = draw(tmp_path, case)
    status, out, _ = run(gds)
    assert status == 1, out
    prefix = f"FAIL ring: {gds} gmarray {EXTENT} without a closed ring: "
    assert len(fails(out)) == 1 and fails(out)[0].startswith(prefix), out
    assert re.fullmatch(why, fails(out)[0][len(prefix):]), out
    assert out.splitlines()[-1] == f"ring: {gds} FAIL (1 of 1 array without a closed ring)"


def test_the_widest_contact_gap_is_named(tmp_path):
    """The wider gap is on the top side; mirrored about the x axis, on the bottom side."""
    gds = draw(tmp_path, "contact_gaps_two")
    assert "no contact within 1.0 um at (5.000, 6." in run(gds)[1]
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.top_cell().transform(kdb.Trans.M0)
    layout.write(str(gds))
    assert "no contact within 1.0 um at (5.000, -6." in run(gds)[1]


@pytest.mark.parametrize("case", ["contact_gap_near", "vss_metal2", "loops_inner_good",
                                  "loops_outer_good"])
def test_rings_that_pass(tmp_path, case):
    status, out, _ = run(draw(tmp_path, case))
    assert status == 0, out


@pytest.mark.parametrize("case,ringed,bare", [
    ("two_cells_left",     "gmarray (0.000, 0.000)",    "gmarray_b (40.000, 0.000)"),
    ("two_cells_right",    "gmarray (40.000, 0.000)",   "gmarray_b (0.000, 0.000)"),
    ("placed_twice_left",  "gmarray#1 (0.000, 0.000)",  "gmarray#2 (40.000, 0.000)"),
    ("placed_twice_right", "gmarray#2 (40.000, 0.000)", "gmarray#1 (0.000, 0.000)"),
])
def test_one_of_two_arrays_fails(tmp_path, case, ringed, bare):
    gds = draw(tmp_path, case)
    status, out, _ = run(gds)
    assert status == 1, out
    assert len(fails(out)) == 1 and fails(out)[0].startswith(f"FAIL ring: {gds} {bare}.."), out
    assert "without a closed ring: no ptap loop encloses it" in fails(out)[0]
    assert f"ring: {gds} {ringed}" in out
    assert out.splitlines()[-1] == f"ring: {gds} FAIL (1 of 2 arrays without a closed ring)"


def test_a_label_ties_only_its_own_placement(tmp_path):
    """One ring cell placed twice, labelled vss in the top cell over the left placement only:
    the hierarchical extraction gives both placements one net of the ring cell."""
    gds = draw(tmp_path, "label_one_copy")
    status, out, _ = run(gds)
    assert status == 1
    assert fails(out) == [f"FAIL ring: {gds} gmarray#2 (40.000, 0.000)..(60.000, 4.000) um "
                          "without a closed ring: its ring is not tied to vss"]


def test_no_gm_array_fails(tmp_path):
    gds = draw(tmp_path, "no_array")
    status, out, _ = run(gds)
    assert status == 1
    assert "no gm array" in fails(out)[0]
    assert out.splitlines()[-1] == f"ring: {gds} FAIL (no gm array)"


def test_another_unit_name(tmp_path):
    gds = draw(tmp_path, "closed")
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.cell("gmfold").name = "gmcore"
    layout.write(str(gds))
    assert run(gds)[0] == 1
    assert run(gds, "--unit", "gmcore")[0] == 0


@pytest.mark.parametrize("make,message", [
    (lambda d: d / "missing.gds", "no such file"),
    (lambda d: (d / "x.gds").write_bytes(b"\x00\x06\x00\x02garbled") and d / "x.gds",
     "not a readable GDS"),
    (lambda d: (d / "t.gds").write_text("not a gds\n") and d / "t.gds", "not a GDS"),
])
def test_unreadable_inputs_exit_2(tmp_path, make, message):
    gds = make(tmp_path)
    status, out, err = run(gds)
    assert status == 2 and message in err
    assert out == f"ring: {gds} FAIL (unreadable input)\n"


def test_top_cell_must_be_clear(tmp_path):
    gds = draw(tmp_path, "closed")
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.create_cell("spare")
    layout.write(str(gds))
    status, _, err = run(gds)
    assert status == 2 and "2 top cells (gmarray, spare)" in err
    assert run(gds, "--top", "gmarray")[0] == 0
    status, _, err = run(gds, "--top", "nosuchcell")
    assert status == 2 and "no cell named nosuchcell" in err


def test_every_file_is_checked(tmp_path):
    good, bad = draw(tmp_path, "closed"), draw(tmp_path, "missing")
    status, out, _ = run(good, bad)
    assert status == 1
    assert f"ring: {good} pass (1 array)" in out and f"ring: {bad} FAIL" in out
    status, out, _ = run(good, tmp_path / "absent.gds", bad)
    assert status == 2 and out.count(" FAIL (") == 2


def test_command_line(tmp_path):
    good, bad = draw(tmp_path, "closed"), draw(tmp_path, "not_tied")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "eistapcells.checks.ring"]
    result = subprocess.run(command + [str(good)], capture_output=True, text=True, env=env,
                            timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == f"ring: {good} pass (1 array)"
    result = subprocess.run(command + [str(bad)], capture_output=True, text=True, env=env,
                            timeout=60)
    assert result.returncode == 1
    assert re.match(r"FAIL ring: .* gmarray \(0\.000, 0\.000\)\.\.\(20\.000, 4\.000\) um without "
                    r"a closed ring: its ring is not tied to vss$", result.stdout.splitlines()[0])


def test_1200_tiles_within_seconds(tmp_path):
    gds = draw(tmp_path, "1200_tiles")
    start = time.perf_counter()
    status, out, _ = run(gds)
    assert status == 0, out
    assert "bigarray (0.000, 0.000)..(400.000, 60.000) um" in out
    assert time.perf_counter() - start < 5


def test_unreadable_case_line(tmp_path):
    case = tmp_path / "ring_bad.txt"
    case.write_text("cell top\nrect Metal1 0 0 1\n")
    with pytest.raises(CaseError, match="ring_bad.txt:2"):
        write_layout(case, tmp_path / "bad.gds")
