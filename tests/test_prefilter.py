# ----------------------------------------------------------------------------
# test_prefilter.py  Input prefilter generator, values and views
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from eistapcells.cells import gmrail, prefilter
from eistapcells.cells.prefilter import PrefilterParams

ROOT = Path(__file__).resolve().parents[1]


# Refusals just past each limit
@pytest.mark.parametrize("kw, word", [
    ({"r_w_um": 0.495}, "r_w_um"),
    ({"r_l_um": 0.495}, "r_l_um"),
    ({"unit_um": 1.995}, "unit_um"),
    ({"unit_um": 30.005}, "unit_um"),
    ({"nx": 0}, "nx"),
    ({"nx": 9}, "nx"),
    ({"ny": 0}, "ny"),
    ({"ny": 9}, "ny"),
    ({"r_l_um": 4.402}, "grid"),
    ({"unit_um": "29.8"}, "unit_um"),
    ({"r_w_um": float("nan")}, "r_w_um"),
    ({"nx": 2.0}, "nx"),
    ({"ny": True}, "ny"),
    ({"kit": "nokit"}, "nokit"),
])
def test_refuses(kw, word):
    with pytest.raises(ValueError, match=word):
        PrefilterParams(**kw)


def test_limits_themselves_pass():
    PrefilterParams(r_w_um=0.5, r_l_um=0.5, unit_um=2.0, nx=1, ny=8)
    PrefilterParams(unit_um=30.0, nx=8, ny=1)


def test_command_line_refuses(tmp_path, capsys):
    assert prefilter.main(["--out", str(tmp_path / "p.tcl"), "--nx", "9"]) == 2
    assert "nx" in capsys.readouterr().err
    assert not (tmp_path / "p.tcl").exists()


# Values at the default size
def test_values():
    p = PrefilterParams()
    # The rppd symbol's formula: 70e-6/w + 260 l/(w + 6 nm)
    assert p.r_ohm() == pytest.approx(35.0 + 260.0 * 4.4 / 2.006, abs=0.01)
    assert p.r_ohm() == pytest.approx(605.3, abs=1.0)
    assert p.c_farad() == pytest.approx(16.04e-12, abs=0.005e-12)
    # 605.3 Ohm into 16.04 + 42 pF
    assert p.pole_hz(42e-12) == pytest.approx(4.530e6, rel=1e-3)
    assert p.pole_hz(0.0) == pytest.approx(1 / (2 * math.pi * 605.29 * 16.042e-12), rel=1e-3)


# Schematic
def instances(text: str) -> dict:
    """name -> ({param: value}, {pin: net}) of the kit devices in a .sch text."""
    out = {}
    for sym, name, body in re.findall(r"^C \{sg13g2_pr/(\S+)\.sym\} \S+ \S+ \S+ \S+ "
                                      r"\{name=(\S+)\n(.*?)\n\}", text, re.M | re.S):
        params = dict(line.split("=", 1) for line in body.splitlines())
        pins = dict(re.findall(rf"name=l_{name}_(\S+) sig_type=std_logic lab=(\S+)\}}", text))
        out[name] = (sym, params, pins)
    return out


def test_schematic_devices():
    devs = instances(prefilter.schematic_text(PrefilterParams()))
    assert set(devs) == {"R", "C"}
    sym, params, pins = devs["R"]
    assert sym == "rppd" and pins == {"p": "in", "m": "out"}
    assert (params["w"], params["l"], params["m"], params["b"], params["body"]) == \
        ("2e-6", "4.4e-6", "1", "0", "vss")
    sym, params, pins = devs["C"]
    assert sym == "cap_cmim" and pins == {"c0": "out", "c1": "vss"}
    assert (params["w"], params["l"], params["m"]) == ("29.8e-6", "29.8e-6", "12")
    small = instances(prefilter.schematic_text(PrefilterParams(r_l_um=20, nx=2, ny=1,
                                                               unit_um=10)))
    assert small["R"][1]["l"] == "20e-6" and small["C"][1]["m"] == "2"


def test_schematic_ports_and_committed_copy():
    text = prefilter.schematic_text(PrefilterParams())
    assert re.findall(r"\{name=p\d+ lab=(\S+)\}", text) == ["in", "out", "vss"]
    assert (ROOT / "xschem" / "prefilter.sch").read_text() == text


# Layout script (one Magic probe of the kit's generators)
@pytest.fixture(scope="module")
def tcl():
    p = PrefilterParams()
    return prefilter.layout_script(p, prefilter.probe(p))


def test_generator_calls(tcl):
    calls = re.findall(r"^magic::gencell sg13g2::(\S+) (\S+) (.*)$", tcl, re.M)
    assert [(gen, inst) for gen, inst, _ in calls] == [("rppd", "xr"), ("cap_cmim", "xc")]
    words = {gen: dict(zip(rest.split()[::2], rest.split()[1::2])) for gen, _, rest in calls}
    assert words["rppd"]["bar"] == "0"
    assert (words["rppd"]["w"], words["rppd"]["l"]) == ("2", "4.4")
    assert words["cap_cmim"]["guard"] == "0"
    assert (words["cap_cmim"]["nx"], words["cap_cmim"]["ny"]) == ("4", "3")
    assert "guard 1" not in tcl


def test_ports_and_box(tcl):
    width, height = map(float, re.search(r"FIXED_BBOX \{0 0 (\S+) (\S+)\}", tcl).groups())
    assert width > 125.8 and height > 94.8
    ports = re.findall(r"^box (\S+)um \S+ (\S+)um \S+\nlabel (\S+) c (\S+)\nport make (\d)$",
                       tcl, re.M)
    assert [(name, layer, k) for _, _, name, layer, k in ports] == \
        [("in", "metal1", "1"), ("out", "metal6", "2"), ("vss", "metal5", "3")]
    # in on the left edge, out on the right
    assert float(ports[0][0]) == 0.0
    assert float(ports[1][1]) == pytest.approx(width)


# EXTBlock after Magic
def test_extblock_is_gmrails():
    assert prefilter.add_extblock is gmrail.add_extblock


def _gds(path: Path, layers: list) -> None:
    import klayout.db as kdb
    layout = kdb.Layout()
    top = layout.create_cell("top")
    for layer, box in layers:
        top.shapes(layout.layer(layer, 0)).insert(kdb.Box(*box))
    layout.write(str(path))


def test_extblock_covers_rppd(tmp_path):
    import klayout.db as kdb
    path = tmp_path / "r.gds"
    _gds(path, [(5, (0, 0, 2000, 5260)), (128, (0, 430, 2000, 4830))])
    assert prefilter.main(["--extblock", str(path)]) == 0
    layout = kdb.Layout()
    layout.read(str(path))
    block = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0)))
    assert block.bbox() == kdb.Box(-180, -180, 2180, 5440)


def test_extblock_fails_without_rppd(tmp_path):
    path = tmp_path / "m1.gds"
    _gds(path, [(8, (0, 0, 1000, 1000))])
    with pytest.raises(RuntimeError, match="no rppd poly"):
        prefilter.add_extblock(str(path))
    assert prefilter.main(["--extblock", str(path)]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    assert prefilter.main(["--extblock", str(garbled)]) == 1
    assert prefilter.main(["--extblock", str(tmp_path / "missing.gds")]) == 1
