# ----------------------------------------------------------------------------
# test_capswitch.py  Switch cell generator, schematic and drawing
# ----------------------------------------------------------------------------
import math
import re
import shutil
from pathlib import Path

import pytest

from eistapcells import kitgeom
from eistapcells.cells import capswitch
from eistapcells.cells.capswitch import CapSwitchParams

ROOT = Path(__file__).resolve().parents[1]
needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")

# Devices as netlisted: model, d, g, s, b, w, l
DEVICES = {
    "XNI1": ("sg13_lv_nmos", "g", "int1", "c1", "vss", "4u", "0.13u"),
    "XPI1": ("sg13_lv_pmos", "g", "int1b", "c1", "vdd", "8u", "0.13u"),
    "XNI2": ("sg13_lv_nmos", "g", "int2", "c2", "vss", "4u", "0.13u"),
    "XPI2": ("sg13_lv_pmos", "g", "int2b", "c2", "vdd", "8u", "0.13u"),
    "XNO1": ("sg13_lv_nmos", "c1", "rd1", "out", "vss", "4u", "0.13u"),
    "XPO1": ("sg13_lv_pmos", "c1", "rd1b", "out", "vdd", "8u", "0.13u"),
    "XNO2": ("sg13_lv_nmos", "c2", "rd2", "out", "vss", "4u", "0.13u"),
    "XPO2": ("sg13_lv_pmos", "c2", "rd2b", "out", "vdd", "8u", "0.13u"),
    "XNS1": ("sg13_lv_nmos", "c1", "rst1", "m1", "vss", "4u", "0.13u"),
    "XNS2": ("sg13_lv_nmos", "c2", "rst2", "m2", "vss", "4u", "0.13u"),
    "XNV1": ("sg13_lv_nmos", "m1", "rst1", "vref", "vss", "0.3u", "1u"),
    "XNV2": ("sg13_lv_nmos", "m2", "rst2", "vref", "vss", "0.3u", "1u"),
}
WIDE = dict(int_wn_um=8.0, int_wp_um=16.0, rd_wn_um=8.0, rd_wp_um=16.0, rst_wn_um=8.0,
            weak_wn_um=0.6)


# Refusals
@pytest.mark.parametrize("name", list(capswitch.SIZES))
def test_refuses_just_past_each_limit(name):
    low = 0.15 if capswitch.SIZES[name][1] == "w" else 0.13
    CapSwitchParams(**{name: low})
    CapSwitchParams(**{name: 29.0})
    for bad in (round(low - 0.005, 3), 29.005):
        with pytest.raises(ValueError, match=rf"^{name}: {bad} um is outside {low}\.\.29\.0 um"):
            CapSwitchParams(**{name: bad})
    with pytest.raises(ValueError, match=rf"^{name}: 1\.0025 um is off the 0\.005 um"):
        CapSwitchParams(**{name: 1.0025})
    for bad in ("1.0", None, True, math.nan, math.inf):
        with pytest.raises(ValueError, match=rf"^{name}: .* is not a finite number"):
            CapSwitchParams(**{name: bad})


def test_refuses_another_kit():
    with pytest.raises(ValueError, match="kit: 'nokit' is not supported; only ihp-sg13g2 is"):
        CapSwitchParams(kit="nokit")


def test_command_line_refuses(tmp_path, capsys):
    tcl = tmp_path / "capswitch.tcl"
    assert capswitch.main(["--out", str(tcl), "--rst-ln-um", "0.125"]) == 2
    assert "capswitch: rst_ln_um: 0.125 um is outside" in capsys.readouterr().err
    assert capswitch.main(["--out", str(tcl), "--kit", "nokit"]) == 2
    with pytest.raises(SystemExit):
        capswitch.main(["--out", str(tcl), "--int-wp-um", "four"])
    assert not tcl.exists()


def draw(**sizes) -> str:
    p = CapSwitchParams(**sizes)
    return capswitch.layout_script(p, kitgeom.probe(capswitch.device_table(p)))


@needs_magic
@pytest.mark.parametrize("name, limit", [("int_wn_um", 18.49), ("int_wp_um", 19.45),
                                         ("rst_wn_um", 19.23)])
def test_refuses_a_row_too_far_from_its_tap(name, limit):
    draw(**{name: limit})
    with pytest.raises(ValueError, match=rf"{name}.* over the 20 um of LU\.a and LU\.b"):
        draw(**{name: round(limit + 0.005, 3)})


# Schematic
def parse_schematic(text: str) -> dict:
    """name -> (model, d, g, s, b, w, l) of each kit MOS, with its pins' labelled nets."""
    found = {}
    for m in re.finditer(r"^C \{sg13g2_pr/(\w+)\.sym\} \S+ \S+ 0 0 \{name=(\w+)\n(.*?)\n\}",
                         text, re.M | re.S):
        params = dict(line.split("=", 1) for line in m.group(3).splitlines())
        found[m.group(2)] = {"model": m.group(1), **params}
    for inst, pin, net in re.findall(r"^C \{lab_pin\.sym\} .* \{name=l_(\w+)_([dgsb]) "
                                     r"sig_type=std_logic lab=(\S+)\}$", text, re.M):
        found[inst][pin] = net
    return {"X" + name: (d["model"], d["d"], d["g"], d["s"], d["b"], d["w"], d["l"])
            for name, d in found.items() if d.get("spiceprefix") == "X"}


def test_schematic_devices_and_nets():
    text = capswitch.schematic_text(CapSwitchParams())
    assert parse_schematic(text) == DEVICES
    ports = re.findall(r"^C \{i?o?pin\.sym\} .* \{name=p\d+ lab=(\S+)\}$", text, re.M)
    assert tuple(ports) == capswitch.PORTS
    assert (ROOT / "xschem" / "capswitch.sch").read_text() == text, \
        "xschem/capswitch.sch is stale: write it again from schematic_text"


def test_symbol_pins_in_port_order():
    sym = (ROOT / "xschem" / "capswitch.sym").read_text()
    pins = re.findall(r"^B 5 .* \{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}$", sym, re.M)
    assert [name for name, _ in sorted(pins, key=lambda t: int(t[1]))] == list(capswitch.PORTS)


# Drawing
@pytest.fixture(scope="module")
def scripts():
    """Tcl of the default size and of sizes grown one kind at a time."""
    sizes = {"default": {}, "wide": WIDE, "rst": {"rst_wn_um": 6.0},
             "int": {"int_wn_um": 6.0}, "long": {"int_lp_um": 3.0}}
    return {key: draw(**kw) for key, kw in sizes.items()}


def box(tcl: str) -> tuple:
    w, h = re.search(r"^property FIXED_BBOX \{0 0 (\S+) (\S+)\}$", tcl, re.M).groups()
    return float(w), float(h)


@needs_magic
def test_script_calls_the_kit_generators(scripts):
    calls = re.findall(r"^magic::gencell sg13g2::(\w+) (\w+) w (\S+) l (\S+) nf 1 m 1 ",
                       scripts["default"], re.M)
    assert {inst: (gen, w + "u", l + "u") for gen, inst, w, l in calls} == \
        {name.lower(): (d[0], d[5], d[6]) for name, d in DEVICES.items()}


@needs_magic
def test_ports_labelled_in_order_at_the_edges(scripts):
    tcl = scripts["default"].splitlines()
    w, h = box(scripts["default"])
    assert w < 20 and h < 30
    labels = []
    for i, line in enumerate(tcl):
        if line.startswith("label "):
            y0, y1 = (float(v[:-2]) for v in tcl[i - 1].split()[2::2])
            labels.append((line.split()[1], line.split()[3], y0, y1, tcl[i + 1]))
    assert [lab[0] for lab in labels] == list(capswitch.PORTS)
    assert [lab[4] for lab in labels] == [f"port make {k}" for k in range(1, 20)]
    for name, layer, y0, y1, _ in labels:
        if name in ("c1", "c2", "m1", "m2", "vref"):
            assert layer == "metal2" and y0 < 0.2, name
        elif name not in ("vdd", "vss"):
            assert layer == "metal2" and y1 > h - 0.2, name


@needs_magic
@pytest.mark.parametrize("grown, grows", [("wide", 1), ("rst", 1), ("int", 1), ("long", 0)])
def test_box_follows_the_sizes(scripts, grown, grows):
    assert box(scripts[grown])[grows] > box(scripts["default"])[grows]
