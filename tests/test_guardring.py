# ----------------------------------------------------------------------------
# test_guardring.py  Guard ring generator, views and extraction
# ----------------------------------------------------------------------------
import re
import subprocess

import pytest

from eistapcells import kitgeom
from eistapcells.cells import guardring
from eistapcells.cells.guardring import GuardRingParams


# Refusals just past each limit
@pytest.mark.parametrize("kw, word", [
    ({"box_w_um": 0.995}, "box_w_um"),
    ({"box_w_um": 2000.005}, "box_w_um"),
    ({"box_h_um": 0.995}, "box_h_um"),
    ({"box_h_um": 2000.005}, "box_h_um"),
    ({"gap_um": 0.295}, "gap_um"),
    ({"gap_um": 20.005}, "gap_um"),
    ({"box_w_um": 10.002}, "grid"),
    ({"gap_um": float("nan")}, "gap_um"),
    ({"box_h_um": "10"}, "box_h_um"),
    ({"nwell": 1}, "nwell"),
    ({"kit": "nokit"}, "nokit"),
])
def test_refuses(kw, word):
    with pytest.raises(ValueError, match=word):
        GuardRingParams(**kw)


def test_limits_themselves_pass():
    GuardRingParams(box_w_um=1.0, box_h_um=2000.0, gap_um=0.3)
    GuardRingParams(box_w_um=2000.0, box_h_um=1.0, gap_um=20.0, nwell=True)


def boxes(tcl: str, layer: str) -> list:
    """The rectangles painted on a layer, in um."""
    out, last = [], None
    for line in tcl.splitlines():
        m = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um$", line)
        if m:
            last = tuple(float(v) for v in m.groups())
        elif line == f"paint {layer}":
            out.append(last)
    return out


def covers_ring(rects, outer, width) -> bool:
    """True where the rectangles cover every point of the closed ring of that width inside
    outer, sampled every 0.05 um along its centre line."""
    x0, y0, x1, y1 = outer
    c = width / 2
    pts = []
    n = int((x1 - x0) / 0.05)
    pts += [(x0 + k * 0.05, y) for k in range(n + 1) for y in (y0 + c, y1 - c)]
    n = int((y1 - y0) / 0.05)
    pts += [(x, y0 + k * 0.05) for k in range(n + 1) for x in (x0 + c, x1 - c)]
    return all(any(a <= x <= b and p <= y <= q for a, p, b, q in rects) for x, y in pts)


@pytest.mark.parametrize("nwell", [False, True])
def test_script_draws_closed_rings(nwell):
    p = GuardRingParams(box_w_um=12.0, box_h_um=5.0, nwell=nwell)
    tcl = guardring.layout_script(p)
    outer = (0.0, 0.0, p.width_um, p.height_um)
    for layer in ("psubdiff", "metal1"):
        assert covers_ring(boxes(tcl, layer), outer, guardring.PTAP_W), layer
    strips = boxes(tcl, "psubdiffcont")
    assert len(strips) == 4
    # Contacts stay out of the corner squares by Cnt.b
    corner = guardring.PTAP_W + guardring.CNT_B - 1e-9
    for x0, y0, x1, y1 in strips:
        horizontal = x1 - x0 > y1 - y0
        lo, hi = (x0, x1) if horizontal else (y0, y1)
        size = p.width_um if horizontal else p.height_um
        assert lo >= corner and hi <= size - corner
    assert f"property FIXED_BBOX {{0 0 {p.width_um:g} {p.height_um:g}}}" in tcl
    labels = re.findall(r"^label (\S+) c (\S+)$", tcl, re.M)
    assert labels == ([("vss", "metal1"), ("vdd", "metal1")] if nwell else [("vss", "metal1")])
    if nwell:
        d = guardring.PTAP_W + guardring.NW_F + guardring.NW_MARGIN
        well = (d, d, p.width_um - d, p.height_um - d)
        assert covers_ring(boxes(tcl, "nwell"), well, p.nwell_w_um)
        assert len(boxes(tcl, "nsubdiffcont")) == 4
    else:
        assert not boxes(tcl, "nwell")


def test_box_inside_ring():
    p = GuardRingParams(box_w_um=20.0, box_h_um=10.0, gap_um=0.6)
    assert p.inset_um == pytest.approx(0.6 + guardring.PTAP_W)
    assert p.width_um == pytest.approx(20.0 + 2 * p.inset_um)
    q = GuardRingParams(box_w_um=20.0, box_h_um=10.0, gap_um=0.6, nwell=True)
    # the n-well ring keeps NW.f to the substrate ring and the gap to the box
    assert q.inset_um == pytest.approx(0.6 + q.nwell_w_um + guardring.NW_F + guardring.NW_MARGIN
                                       + guardring.PTAP_W)


@pytest.mark.parametrize("nwell", [False, True])
def test_schematic_is_ports_only(nwell):
    text = guardring.schematic_text(GuardRingParams(nwell=nwell))
    assert not [ln for ln in text.splitlines() if ln.startswith("C {") and "pin.sym" not in ln]
    pins = re.findall(r"\{name=p\d+ lab=(\S+)\}", text)
    assert pins == (["vss", "vdd"] if nwell else ["vss"])


# Magic's own extraction of the drawn rings: no device, vss and vdd apart. It stands in for the
# LVS that signoff and the kit's deck cannot run on a cell without a device.
@pytest.mark.parametrize("nwell", [False, True])
def test_magic_extraction(tmp_path, nwell):
    p = GuardRingParams(box_w_um=8.0, box_h_um=4.0, nwell=nwell)
    (tmp_path / "ring.tcl").write_text(guardring.layout_script(p, cell="ring"))
    (tmp_path / "ext.tcl").write_text(
        "load ring\nselect top cell\nextract all\next2spice lvs\next2spice cthresh 0\n"
        "ext2spice subcircuit top on\next2spice -o ring.spice\nquit -noprompt\n")
    for script in ("ring.tcl", "ext.tcl"):
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", kitgeom.magicrc(),
                              script], cwd=tmp_path, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=300)
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    lines = [ln for ln in (tmp_path / "ring.spice").read_text().splitlines()
             if ln and not ln.startswith("*")]
    assert lines[0] == ".subckt ring " + " ".join(p.ports)
    assert lines[-1] == ".ends"
    body = lines[1:-1]
    assert all(ln.startswith("C") for ln in body), body
    if nwell:
        # one capacitor between the two rings: they are two nets
        assert len(body) == 1 and set(body[0].split()[1:3]) == {"vss", "vdd"}
