# ----------------------------------------------------------------------------
# test_shieldline.py  Shielded line generator and its coupling bench
# ----------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest
from scipy.special import ellipk

from eistapcells import kitgeom
from eistapcells.benches import shield_bench as sb
from eistapcells.benches.figures import parse_figures
from eistapcells.benches.gmrail_bench import BenchError
from eistapcells.cells import shieldline
from eistapcells.cells.shieldline import ShieldLineParams
from eistapcells.magic import Rect

CASES = Path(__file__).resolve().parent / "cases"


def painted(tcl: str) -> dict:
    """layer -> [Rect] from the box and paint pairs of a script."""
    shapes, box = {}, None
    for line in tcl.splitlines():
        if line.startswith("box "):
            box = Rect(*(float(w[:-2]) for w in line.split()[1:]))
        elif line.startswith("paint "):
            shapes.setdefault(line.split()[1], []).append(box)
    return shapes


# ---- Refusals --------------------------------------------------------------------------------

@pytest.mark.parametrize("kwargs, words", [
    ({"length_um": 4.995}, ("length_um", "5.0..2000.0")),
    ({"length_um": 2000.005}, ("length_um", "5.0..2000.0")),
    ({"victim_um": 0.205}, ("victim_um", "0.21..20.0")),
    ({"victim_um": 20.005}, ("victim_um", "0.21..20.0")),
    ({"length_um": 50.002}, ("length_um", "grid")),
    ({"layer": "metal1"}, ("layer", "metal2, metal3, metal4, metal5")),
    ({"layer": "metal6"}, ("layer", "metal2, metal3, metal4, metal5")),
    ({"bare": True}, ("bare", "victim")),
    ({"shield_w_um": 0.295}, ("shield_w_um", "0.3..5.0")),
    ({"shield_w_um": 5.005}, ("shield_w_um", "0.3..5.0")),
    ({"kit": "nokit"}, ("kit", "ihp-sg13g2")),
])
def test_refusals(kwargs, words):
    with pytest.raises(ValueError) as err:
        ShieldLineParams(**kwargs)
    for word in words:
        assert word in str(err.value)


def test_limits_themselves_pass():
    for length in (5.0, 2000.0):
        ShieldLineParams(length_um=length)
    for victim in (0.21, 20.0):
        ShieldLineParams(victim_um=victim, bare=True)
    for width in (0.3, 5.0):
        ShieldLineParams(shield_w_um=width)


def test_command_refuses_with_status_two(tmp_path, capsys):
    out = tmp_path / "s.tcl"
    assert shieldline.main(["--out", str(out), "--bare"]) == 2
    assert "bare" in capsys.readouterr().err and not out.exists()


# ---- Drawing ---------------------------------------------------------------------------------

def test_default_shields_are_one_um():
    p = ShieldLineParams()
    assert p.shield_w_um == 1.0 and p.shields_um == pytest.approx(2.8)
    shapes = painted(shieldline.layout_script(p))
    assert sorted(shapes["metal3"], key=lambda r: r.y0) == [
        Rect(0, 0, 50, 1.0), Rect(0, 1.3, 50, 1.5), Rect(0, 1.8, 50, 2.8)]


def test_narrow_shields_paint_line_shields_plate_and_vias():
    tcl = shieldline.layout_script(ShieldLineParams(shield_w_um=0.3))
    shapes = painted(tcl)
    assert sorted(shapes["metal3"], key=lambda r: r.y0) == [
        Rect(0, 0, 50, 0.3), Rect(0, 0.6, 50, 0.8), Rect(0, 1.1, 50, 1.4)]
    assert shapes["metal2"] == [Rect(0, 0, 50, 1.4)]
    vias = shapes["via2"]
    for shield_y0 in (0.0, 1.1):
        row = sorted((v for v in vias if v.y0 == pytest.approx(shield_y0 + 0.05)),
                     key=lambda v: v.x0)
        assert len(row) == 26
        assert all(v.width == pytest.approx(0.2) and v.height == pytest.approx(0.2) for v in row)
        assert row[0].x0 >= 0.1 and row[-1].x1 <= 49.9
        gaps = [b.x0 - a.x0 for a, b in zip(row, row[1:])]
        assert min(gaps) > 1.9 and max(gaps) < 2.1
    assert len(vias) == 52
    lines = tcl.splitlines()
    assert lines.count("label a c metal3") == 2 and lines.count("label vss c metal3") == 1
    assert lines.count("port make 1") == 1 and lines.count("port make 2") == 1
    assert "property FIXED_BBOX {0 0 50 1.4}" in lines


def test_metal2_line_sits_on_a_metal1_plate():
    shapes = painted(shieldline.layout_script(ShieldLineParams(layer="metal2", length_um=5,
                                                               shield_w_um=0.3)))
    assert set(shapes) == {"metal1", "metal2", "via1"}
    assert len(shapes["via1"]) == 2 * 3


def test_bare_keeps_the_line_and_victim_in_place():
    vic = painted(shieldline.layout_script(ShieldLineParams(victim_um=0.3)))
    bare = painted(shieldline.layout_script(ShieldLineParams(victim_um=0.3, bare=True)))
    assert set(bare) == {"metal3"}
    assert sorted(bare["metal3"], key=lambda r: r.y0) == [Rect(0, 1.3, 50, 1.5),
                                                          Rect(0, 3.1, 50, 3.3)]
    assert set(bare["metal3"]) < set(vic["metal3"])


def test_ports_and_schematic():
    assert ShieldLineParams().ports == ("a", "vss")
    assert ShieldLineParams(victim_um=0.3).ports == ("a", "victim", "vss")
    assert ShieldLineParams(victim_um=0.3, bare=True).ports == ("a", "victim")
    sch = shieldline.schematic_text(ShieldLineParams(victim_um=0.3, bare=True))
    assert re.findall(r"lab=(\w+)", sch) == ["a", "victim"]
    assert "--victim-um 0.3 --bare" in sch and "C {" in sch


# ---- Bench reader ----------------------------------------------------------------------------

def test_sums_over_pieces_and_ratio():
    figures = sb.measure(sb.read_netlist(CASES / "shield_rc.spice"))
    assert figures["cpl_af_um"] == pytest.approx(0.35e3 / 50)
    assert figures["cpl_bare_af_um"] == pytest.approx(2.2e3 / 50)
    assert figures["cpl_ratio"] == pytest.approx(0.35 / 2.2)
    assert sb.measure(sb.read_netlist(CASES / "shield_rc.spice"), 25)["cpl_af_um"] == \
        pytest.approx(0.35e3 / 25)


def field_stub(seen: list, figures=None, error=None):
    """A stand-in for the 2-D field solve (tests/test_shield_field.py runs the real one)."""
    def coupling(victim_um):
        seen.append(victim_um)
        if error:
            raise ValueError(error)
        return {"figures": figures}
    return coupling


def test_zero_shielded_coupling_is_a_figure(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "shield_zero.spice"))
    seen = []
    monkeypatch.setattr(sb.shield_field, "coupling", field_stub(seen, {
        "field_cpl_af_um": 1.5, "field_cpl_bare_af_um": 30.0, "field_ratio": 0.05}))
    assert sb.main([]) == 0
    figures = parse_figures(capsys.readouterr().out, sb.FIGURES)
    assert figures["cpl_af_um"] == 0 and figures["cpl_ratio"] == 0
    assert figures["cpl_bare_af_um"] == pytest.approx(2.47888e3 / 50)
    assert figures["field_cpl_af_um"] == 1.5 and figures["field_ratio"] == 0.05
    assert seen == [0.3]


def test_failed_field_solve_fails_the_bench(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "shield_zero.spice"))
    monkeypatch.setattr(sb.shield_field, "coupling", field_stub([], error="no stack file"))
    assert sb.main([]) == 1
    assert "field solve: no stack file" in capsys.readouterr().err


@pytest.mark.parametrize("case, words", [
    ("shield_no_bare.spice", "no .subckt shieldline_bare"),
    ("shield_no_net.spice", "victim is not a port"),
    ("shield_garbled.spice", "line 6"),
    ("shield_bare_open.spice", "no capacitance between a and victim"),
])
def test_bad_netlists_fail(case, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        sb.measure(sb.read_netlist(CASES / case))


def test_length_and_schematic_are_refused(capsys):
    text = sb.read_netlist(CASES / "shield_rc.spice")
    for length in (0.0, -50.0, math.inf, math.nan):
        with pytest.raises(BenchError, match="length"):
            sb.measure(text, length)
    assert sb.main(["--schematic", "--netlist", str(CASES / "shield_rc.spice")]) == 1
    assert "--schematic" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert sb.main([]) == 1
    assert "not found" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert sb.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# ---- Extraction against a hand estimate ------------------------------------------------------

def test_bare_coupling_matches_hand_estimate(tmp_path):
    """Magic draws and extracts both structures from their saved .mag files."""
    # The point: 0.3 um shields, the line and victim 0.9 um apart
    for cell, p in (("shieldline_vic", ShieldLineParams(victim_um=0.3, shield_w_um=0.3)),
                    ("shieldline_bare", ShieldLineParams(victim_um=0.3, bare=True,
                                                         shield_w_um=0.3))):
        (tmp_path / f"{cell}.tcl").write_text(shieldline.layout_script(p, cell=cell))
    # Magic writes no .subckt for a top cell unless asked, and the reader needs one.
    (tmp_path / "extract.tcl").write_text(
        "foreach cell {shieldline_vic shieldline_bare} {\n"
        "    load $cell\n    extract all\n    ext2spice cthresh 0\n"
        "    ext2spice subcircuit top on\n    ext2spice\n}\nquit -noprompt\n")
    for script in ("shieldline_vic.tcl", "shieldline_bare.tcl", "extract.tcl"):
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", kitgeom.magicrc(),
                              script], cwd=tmp_path, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=120)
        assert run.returncode == 0, run.stderr
    text = "".join((tmp_path / f"{c}.spice").read_text()
                   for c in ("shieldline_vic", "shieldline_bare"))
    figures = sb.measure(text)

    # Metal3 is 0.49 um thick in oxide of relative permittivity 4.1 (the kit's
    # libs.tech/parasitics/itf/sg13g2_typ.itf). Sidewalls as a parallel plate, plus the fringe
    # of two thin coplanar strips, eps K(k')/K(k) with k = s / (s + 2 w).
    eps = 8.854e-18 * 4.1
    thickness, width = 0.49, 0.2
    p = ShieldLineParams(victim_um=0.3, shield_w_um=0.3)
    space = p.shields_um + p.victim_um - (p.shield_w_um + shieldline.SHIELD_GAP + width)
    k = space / (space + 2 * width)
    fringe = eps * ellipk(1 - k * k) / ellipk(k * k)
    estimate_af_um = (eps * thickness / space + fringe) * 1e18
    # Magic gives 0.77 of the estimate; the band fails a factor of 2 either way (0.39, 1.54)
    assert 0.6 < figures["cpl_bare_af_um"] / estimate_af_um < 1.3
    assert figures["cpl_af_um"] < 0.1 * figures["cpl_bare_af_um"]
