"""The xschem views of gmcell: the committed schematic is the generator's, and xschem netlists it
to the devices of GmCellParams with their nets and sizes."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from eistapcells import xschem
from eistapcells.cells.gmcell import GmCellParams

ROOT = Path(__file__).resolve().parents[1]


def make_netlist(tmp_home: Path) -> None:
    """make netlist (mk/netlist.mk), forced, with an empty HOME as on CI."""
    env = dict(os.environ, HOME=str(tmp_home))
    proc = subprocess.run(["make", "-B", "netlist"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    make_netlist(tmp_path_factory.mktemp("home"))
    return ROOT / "build" / "netlist"


def test_committed_schematic_is_generated():
    committed = (ROOT / "xschem" / "gmcell.sch").read_text()
    assert committed == xschem.gmcell_schematic(GmCellParams()), \
        "xschem/gmcell.sch is stale: run python -m eistapcells.xschem gmcell xschem/gmcell.sch"


def test_kit_pins_are_read_from_the_symbol():
    pins = xschem.symbol_pins(xschem.kit_symbol_dir() / "sg13g2_pr" / "sg13_lv_nmos.sym")
    assert pins == {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}


def test_every_label_sits_on_a_pin():
    sch = xschem.gmcell_schematic(GmCellParams())
    placed = re.findall(r"^C \{sg13g2_pr/(\w+)\.sym\} (\S+) (\S+) 0 0", sch, re.M)
    on_pins = set()
    for model, x, y in placed:
        pins = xschem.symbol_pins(xschem.kit_symbol_dir() / "sg13g2_pr" / f"{model}.sym")
        on_pins |= {(float(x) + px, float(y) + py) for px, py in pins.values()}
    labels = re.findall(r"^C \{lab_pin\.sym\} (\S+) (\S+) ", sch, re.M)
    assert len(labels) == 4 * len(GmCellParams().devices())
    assert {(float(x), float(y)) for x, y in labels} == on_pins


def test_unmatched_pin_is_refused():
    dev = xschem.gmcell_devices(GmCellParams())[0]
    del dev[2]["b"]
    with pytest.raises(ValueError, match="pins"):
        xschem.schematic([dev], xschem.GMCELL_PORTS, "test")


def _um(text: str) -> float:
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?[0-9]+)?)u", text)
    assert m, f"size {text!r} is not numeric in um"
    return float(m.group(1))


def test_netlist_has_the_devices_of_the_cell(netlists):
    text = (netlists / "gmcell.spice").read_text()
    body = re.search(r"^\.subckt gmcell in out en enb vddg vss\n(.*?)^\.ends", text,
                     re.M | re.S)
    assert body, text
    devices = {}
    for line in body.group(1).splitlines():
        if line.startswith("*") or not line.strip():
            continue
        name, d, g, s, b, model, *params = line.split()
        kv = dict(p.split("=") for p in params)
        devices[name] = (model, {"d": d, "g": g, "s": s, "b": b}, _um(kv["w"]), _um(kv["l"]))
    # The layout's own device list: LVS compares the two, this catches a stale netlist first.
    assert devices == GmCellParams().devices()
    assert {"XMPS", "XMP", "XMNS"} <= set(devices) and any(n.startswith("XMN") and n != "XMNS"
                                                          for n in devices)


def test_testbench_netlist_has_its_eight_units(netlists):
    text = (netlists / "tb_gmcell.spice").read_text()
    assert "IS MISSING" not in text
    units = re.findall(r"^X(\d) \S+ \S+ \S+ \S+ \S+ \S+ gmcell$", text, re.M)
    assert sorted(units) == [str(k) for k in range(1, 9)]
    assert len(re.findall(r"^\.subckt gmcell ", text, re.M)) == 1
