# ----------------------------------------------------------------------------
# xschem.py  xschem schematics of flat cells
# ----------------------------------------------------------------------------
"""Write xschem 3.4 schematics (.sch text) of flat cells made of kit symbols.

A device is (name, symbol, {pin: net}, {param: value}); name is the xschem instance name (the
kit's MOS symbols prefix it with their spiceprefix X, so MN netlists as XMN). Each pin is tied to
its net by a lab_pin label placed exactly on the pin, as read from the symbol's .sym file, so the
drawing needs no wires. Ports are ipin, opin or iopin symbols in the subcircuit's port order.

    python -m eistapcells.xschem gmcell xschem/gmcell.sch
    python -m eistapcells.xschem gmcell_steer xschem/gmcell_steer.sch [--wn-um 0.3 ...]
    python -m eistapcells.xschem gmrail xschem/gmrail.sch [--bar-l-um 90 ...]
    python -m eistapcells.xschem gmfold xschem/gmfold.sch
    python -m eistapcells.xschem enbuf xschem/enbuf.sch
    python -m eistapcells.xschem gmarray xschem/gmarray.sch [--therm-bits 1 --bin-bits 2 ...]
    python -m eistapcells.xschem guardring xschem/guardring.sch [--nwell ...]
    python -m eistapcells.xschem shieldline xschem/shieldline.sch [--victim-um 0.3 ...]
    python -m eistapcells.xschem capbank xschem/capbank.sch [--units 8 --unit-um 29.8]
    python -m eistapcells.xschem capswitch xschem/capswitch.sch [--int-wn-um 2 ...]
    python -m eistapcells.xschem prefilter xschem/prefilter.sch [--r-l-um 4.4 ...]

A symbol is looked up in the kit's library first, then in the project's xschem/ (gmcell_steer.sym).
"""

import os
import re
import sys
from pathlib import Path

XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"
KIT_SYMBOL_DIR = Path("ihp-sg13g2") / "libs.tech" / "xschem"
# The project's own symbols, which xschem/xschemrc adds to the library path.
LOCAL_SYMBOL_DIR = Path(__file__).resolve().parents[1] / "xschem"
GENERATOR = "eistapcells.xschem"

# Drawing grid of the placement, in xschem units.
COLUMN_PITCH = 400
ROW_PITCH = 200
PORT_X = -300

_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$")
_NAME = re.compile(r"(?:^|\s)name=(\S+)")
_PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def kit_symbol_dir() -> Path:
    """The kit's xschem library folder, from $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's xschem symbols cannot be found")
    return Path(root) / KIT_SYMBOL_DIR


def symbol_pins(sym_path: Path) -> dict:
    """Pin name -> (x, y) centre of its box, from the B lines on layer 5 of a .sym file."""
    pins = {}
    for line in Path(sym_path).read_text().splitlines():
        m = _PIN.match(line)
        if not m:
            continue
        name = _NAME.search(m.group(5))
        if not name:
            raise ValueError(f"{sym_path}: pin box without a name: {line}")
        x0, y0, x1, y1 = (float(v) for v in m.group(1, 2, 3, 4))
        pins[name.group(1)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    if not pins:
        raise ValueError(f"{sym_path}: no pins (B 5 lines with a name)")
    return pins


def _num(v: float) -> str:
    # xschem coordinates: whole numbers where they are, no float noise otherwise.
    v = round(v, 4)
    return str(int(v)) if v == int(v) else f"{v:g}"


def _props(params: dict) -> str:
    return "\n".join(f"{k}={v}" for k, v in params.items())


def schematic(devices: list, ports: list, title: str, columns: int = 1,
              symbol_dir: Path | None = None) -> str:
    """The .sch text of a flat cell.

    devices: [(name, symbol, {pin: net}, {param: value})], placed on a grid, column-major.
    ports: [(net, direction)] in subcircuit order, direction in, out or inout.
    title: one text line saying what made the file.
    """
    sdir = Path(symbol_dir) if symbol_dir else kit_symbol_dir()
    out = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{title}}} {PORT_X} -160 0 0 0.3 0.3 {{}}")
    rows = -(-len(devices) // columns)
    for i, (name, symbol, conns, params) in enumerate(devices):
        x, y = (i // rows) * COLUMN_PITCH, (i % rows) * ROW_PITCH
        path = sdir / symbol
        if not path.is_file() and (LOCAL_SYMBOL_DIR / symbol).is_file():
            path = LOCAL_SYMBOL_DIR / symbol
        pins = {k.lower(): xy for k, xy in symbol_pins(path).items()}
        unmatched = set(pins) ^ set(k.lower() for k in conns)
        if unmatched:
            raise ValueError(f"{name}: pins {sorted(unmatched)} of {symbol} are not matched")
        out.append(f"C {{{symbol}}} {_num(x)} {_num(y)} 0 0 {{name={name}\n{_props(params)}\n}}")
        for pin, net in conns.items():
            px, py = pins[pin.lower()]
            # A label on the right of the body reads rightwards (flip 1), one on the left leftwards.
            flip = 1 if px > 0 else 0
            out.append(f"C {{lab_pin.sym}} {_num(x + px)} {_num(y + py)} 0 {flip} "
                       f"{{name=l_{name}_{pin} sig_type=std_logic lab={net}}}")
    for k, (net, direction) in enumerate(ports):
        sym = _PORT_SYMBOL[direction]
        out.append(f"C {{{sym}}} {PORT_X} {k * 40} 0 0 {{name=p{k + 1} lab={net}}}")
    return "\n".join(out) + "\n"


def _um(v: float) -> str:
    return f"{round(v, 4):g}u"


def gmcell_devices(p) -> list:
    """The devices of a gm unit as the writer takes them, from p.devices() of GmCellParams or
    GmSteerParams (netlist name -> (model, {pin: net}, w_um, l_um)), the one definition that the
    layout and the schematic share. The kit's MOS symbols prefix X, so XMN is instance MN here."""
    devices = []
    for name, (model, pins, w_um, l_um) in p.devices().items():
        if not name.startswith("X"):
            raise ValueError(f"{name}: a kit MOS is a subcircuit, its name starts with X")
        devices.append((name[1:], f"sg13g2_pr/{model}.sym", dict(pins),
                        {"w": _um(w_um), "l": _um(l_um), "ng": 1, "m": 1, "model": model,
                         "spiceprefix": "X"}))
    return devices


GMCELL_PORTS = [("in", "in"), ("out", "out"), ("en", "in"), ("enb", "in"),
                ("vddg", "inout"), ("vss", "inout")]
GMCELL_STEER_PORTS = [("in", "in"), ("out", "out"), ("dump", "out"), ("en", "in"),
                      ("enb", "in"), ("vddg", "inout"), ("vss", "inout")]


def _title(cell: str) -> str:
    return (f"generated by {GENERATOR} (python -m {GENERATOR} {cell} xschem/{cell}.sch); "
            "do not edit")


def gmcell_schematic(p) -> str:
    """The .sch of gmcell at the sizes of p (a GmCellParams)."""
    return schematic(gmcell_devices(p), GMCELL_PORTS, _title("gmcell"))


def gmcell_steer_schematic(p) -> str:
    """The .sch of gmcell_steer at the sizes of p (a GmSteerParams)."""
    return schematic(gmcell_devices(p), GMCELL_STEER_PORTS, _title("gmcell_steer"))


GMRAIL_PORTS = [("vdd", "inout"), ("vss", "inout"), ("vddg", "out"), ("vsen", "inout"),
                ("vref", "out"), ("vdd_su", "inout")]
GMRAIL_COLUMNS = 8


def _si(v_um: float) -> str:
    # The kit's passive symbols take SI metres, as their templates do (w=0.5e-6).
    return f"{round(v_um, 4):g}e-6"


def rppd_ohm(w_um: float, l_um: float, b: int = 0, m: int = 1) -> float:
    """The value that the kit's rppd symbol computes for the LVS netlist (its template's
    expr_eng, which this xschem leaves unevaluated in the CDL)."""
    w, l = w_um * 1e-6, l_um * 1e-6
    return (70.0e-6 / w + 260.0 * ((b + 1) * l + (1.081 * (w + 6.0e-9) + 0.18e-6) * b)
            / (w + 6.0e-9)) / m


def gmrail_devices(p) -> list:
    """The devices of gmrail from p.devices() of GmRailParams, the one definition that the
    layout and the schematic share. A gmcell_steer group of m units is m instances NAME_1 ..
    NAME_m (only m multiplies in LVS, and a subcircuit's m is not read alike by every tool)."""
    devices = []
    for name, (model, pins, prm) in p.devices().items():
        if not name.startswith("X"):
            raise ValueError(f"{name}: a kit device or a unit is a subcircuit, its name "
                             "starts with X")
        if model == "gmcell_steer":
            for k in range(1, prm["m"] + 1):
                devices.append((f"{name}_{k}", "gmcell_steer.sym", dict(pins), {}))
        elif model == "rppd":
            devices.append((name[1:], "sg13g2_pr/rppd.sym", {"p": pins["p"], "m": pins["m"]},
                            {"w": _si(prm["w_um"]), "l": _si(prm["l_um"]), "m": prm["m"],
                             "b": prm["b"], "body": pins["b"], "model": model,
                             "spiceprefix": "X",
                             "value": f"{rppd_ohm(prm['w_um'], prm['l_um'], prm['b']):.6g}"}))
        elif model == "cap_cmim":
            devices.append((name[1:], "sg13g2_pr/cap_cmim.sym", dict(pins),
                            {"w": _si(prm["w_um"]), "l": _si(prm["l_um"]), "m": prm["m"],
                             "model": model, "spiceprefix": "X"}))
        else:
            devices.append((name[1:], f"sg13g2_pr/{model}.sym", dict(pins),
                            {"w": _um(prm["w_um"]), "l": _um(prm["l_um"]), "ng": 1,
                             "m": prm["m"], "model": model, "spiceprefix": "X"}))
    return devices


def gmrail_schematic(p) -> str:
    """The .sch of gmrail at the sizes of p (a GmRailParams)."""
    return schematic(gmrail_devices(p), GMRAIL_PORTS, _title("gmrail"), columns=GMRAIL_COLUMNS)


GMFOLD_PORTS = GMCELL_STEER_PORTS


def gmfold_schematic(p) -> str:
    """The .sch of gmfold, the steered unit folded for the array: gmcell_steer's devices."""
    return schematic(gmcell_devices(p), GMFOLD_PORTS, _title("gmfold"))


def gmarray_groups(p) -> list:
    """The array's instances as (name, symbol, {pin: net}, count), from the same grid that the
    layout draws (eistapcells.cells.gmarray.grid): each half's units by line, the dummies of each
    half's columns (out and dump on the half's nets), the dummy columns' (on vss), and a buffer
    a line and path."""
    from .cells import gmarray
    g = gmarray.grid(p)
    units = p.line_units()
    out = []
    for h in gmarray.HALVES:
        path = h[0]
        for k, n in enumerate(units):
            out.append((f"XU_{h}_{k}", "gmfold.sym",
                        {"in": f"in_{h}", "out": f"out_{h}", "dump": f"dump_{path}",
                         "en": f"en_{path}_{k}", "enb": f"enb_{path}_{k}", "vddg": "vddg",
                         "vss": "vss"}, n))
    dummy = {"in": "vss", "en": "vss", "enb": "vss", "vddg": "vddg", "vss": "vss"}
    for h in gmarray.HALVES:
        n = sum(1 for r in range(g.rows) for c in range(g.cols)
                if g.half[c] == h and g.kind[r][c] == "dr")
        out.append((f"XD_{h}", "gmfold.sym",
                    dict(dummy, out=f"out_{h}", dump=f"dump_{h[0]}"), n))
    n = sum(1 for r in range(g.rows) for c in range(g.cols) if not g.half[c])
    out.append(("XD_edge", "gmfold.sym", dict(dummy, out="vss", dump="vss"), n))
    for path in "ab":
        for k in range(len(units)):
            out.append((f"XB_{path}_{k}", "enbuf.sym",
                        {"in": f"en_{path}[{k}]", "en": f"en_{path}_{k}",
                         "enb": f"enb_{path}_{k}", "vdd": "vdd", "vss": "vss"}, 1))
    return out


def gmarray_schematic(p, cell: str = "gmarray") -> str:
    """The .sch of the array at p's size: a group of n alike units is one xschem vector
    instance NAME[n-1:0], each pin on one net."""
    from .cells import gmarray
    devices = []
    for name, sym, pins, n in gmarray_groups(p):
        devices.append((name if n == 1 else f"{name}[{n - 1}:0]", sym, pins, {}))
    lines = p.lines()
    ports = ([(f"in_{h}", "in") for h in gmarray.HALVES]
             + [(f"out_{h}", "out") for h in gmarray.HALVES]
             + [("dump_a", "inout"), ("dump_b", "inout"),
                (f"en_a[{lines - 1}:0]", "in"), (f"en_b[{lines - 1}:0]", "in"),
                ("vdd", "inout"), ("vddg", "inout"), ("vss", "inout")])
    return schematic(devices, ports, _title(cell), columns=8)


def main(argv=None) -> int:
    import argparse
    from .cells import (capbank, capswitch, enbuf, gmarray, gmcell, gmcell_steer, gmfold, gmrail,
                        guardring, prefilter, shieldline)
    cells = {"gmcell": (gmcell, gmcell_schematic),
             "gmcell_steer": (gmcell_steer, gmcell_steer_schematic),
             "gmrail": (gmrail, gmrail_schematic),
             "gmfold": (gmcell_steer, gmfold_schematic),
             "enbuf": (enbuf, enbuf.schematic_text),
             "gmarray": (gmarray, gmarray_schematic),
             "guardring": (guardring, guardring.schematic_text),
             "shieldline": (shieldline, shieldline.schematic_text),
             "capbank": (capbank, capbank.schematic_text),
             "capswitch": (capswitch, capswitch.schematic_text),
             "prefilter": (prefilter, prefilter.schematic_text)}
    ap = argparse.ArgumentParser(description="Write the xschem schematic of a primitive.")
    # A sub-command a cell, so that each takes its own size options.
    sub = ap.add_subparsers(dest="cell", required=True, metavar="{" + ",".join(cells) + "}")
    for name, (module, _) in cells.items():
        sp = sub.add_parser(name, help=f"the schematic of {name}")
        sp.add_argument("out", help=".sch file to write")
        module.add_arguments(sp)
    args = ap.parse_args(argv)
    module, write = cells[args.cell]
    try:
        text = write(module.from_arguments(args))
    except ValueError as err:
        print(f"xschem: {err}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
