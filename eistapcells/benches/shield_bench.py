# ----------------------------------------------------------------------------
# shield_bench.py  Line-to-victim coupling with and without shields
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from . import shield_field
from .command import bench_main
from .gmrail_bench import BenchError

SHIELDED = "shieldline_vic"
BARE = "shieldline_bare"
LINE, VICTIM = "a", "victim"
LENGTH_UM = 50.0
FIGURES = ("cpl_af_um", "cpl_bare_af_um", "cpl_ratio") + shield_field.FIGURES

_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.I)
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ---- Netlist reading -------------------------------------------------------------------------

def spice_value(text: str) -> float:
    """A SPICE number with its scale factor (2.2f, 1e-15, 3meg)."""
    m = _NUMBER.match(text)
    if not m:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = m.group(2).lower() if m.group(2) else None
    value = float(m.group(1)) * _SCALE[scale]
    if not math.isfinite(value):
        raise BenchError(f"{text!r} is not finite")
    return value


def logical_lines(text: str) -> list:
    """(line number, text) with continuation lines joined and comments dropped."""
    out = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BenchError(f"line {number}: a continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def subcircuits(text: str, names) -> dict:
    """name -> (ports, [(kind, node, node, value)]) of the named subcircuits; every line of
    them must be a two-terminal R or C with a plain value."""
    wanted = {n.lower() for n in names}
    found, current = {}, None
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise BenchError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise BenchError(f"line {number}: .subckt without a name")
            current = words[1].lower()
            if current in wanted:
                if current in found:
                    raise BenchError(f"line {number}: .subckt {current} twice")
                found[current] = ([w.lower() for w in words[2:]], [])
        elif head == ".ends":
            if current is None:
                raise BenchError(f"line {number}: .ends without .subckt")
            current = None
        elif current in wanted:
            if head[0] not in "rc" or len(words) != 4:
                raise BenchError(f"line {number}: not a resistor or capacitor of two nodes: "
                                 f"{line!r}")
            try:
                value = spice_value(words[3])
            except BenchError as err:
                raise BenchError(f"line {number}: {err}") from None
            found[current][1].append((head[0], words[1].lower(), words[2].lower(), value))
    if current is not None:
        raise BenchError(f".subckt {current} has no .ends")
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BenchError(f"no .subckt {', '.join(missing)} in the netlist")
    return found


def on_net(node: str, net: str) -> bool:
    """A node of the net: the net itself or one of its pieces (NET__n)."""
    return node == net or node.startswith(net + "__")


def coupling_f(ports: list, elements: list, cell: str) -> float:
    """Sum of the capacitors between the line's pieces and the victim's."""
    for net in (LINE, VICTIM):
        if net not in ports:
            raise BenchError(f"{cell}: {net} is not a port ({' '.join(ports) or 'none'})")
        if not any(on_net(n, net) for _, a, b, _ in elements for n in (a, b)):
            raise BenchError(f"{cell}: no element touches net {net}")
    total = 0.0
    for kind, a, b, farads in elements:
        if kind == "c" and ((on_net(a, LINE) and on_net(b, VICTIM))
                            or (on_net(a, VICTIM) and on_net(b, LINE))):
            total += farads
    if total < 0:
        raise BenchError(f"{cell}: negative coupling {total:.4g} F between {LINE} and {VICTIM}")
    return total


def measure(text: str, length_um: float = LENGTH_UM) -> dict:
    """The three figures from the netlist text holding both structures."""
    if not (math.isfinite(length_um) and length_um > 0):
        raise BenchError(f"length: {length_um!r} um is not a positive length")
    cells = subcircuits(text, (SHIELDED, BARE))
    shielded = coupling_f(*cells[SHIELDED], SHIELDED)
    bare = coupling_f(*cells[BARE], BARE)
    if bare <= 0:
        raise BenchError(f"{BARE}: no capacitance between {LINE} and {VICTIM}, so no ratio")
    return {"cpl_af_um": shielded * 1e18 / length_um,
            "cpl_bare_af_um": bare * 1e18 / length_um,
            "cpl_ratio": shielded / bare}


def read_netlist(path) -> str:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the netlist not found: {path}")
    return path.read_text()


# ---- Command line ----------------------------------------------------------------------------

def main(argv=None) -> int:
    def figures_of(args):
        if args.schematic:
            raise BenchError("--schematic: the schematic holds no wiring, so there is no "
                             "coupling to read (give --netlist with the extracted cells)")
        path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise BenchError("no netlist: SIGNOFF_NETLIST is not set and --netlist not given")
        figures = measure(read_netlist(path), args.length_um)
        # Magic couples a sidewall only to the shape it faces, so a shield hides the victim
        # from the extraction; the 2-D field solve of the same cross-section does not.
        try:
            figures.update(shield_field.coupling(victim_um=args.victim_um)["figures"])
        except ValueError as err:
            raise BenchError(f"field solve: {err}") from None
        return figures

    def options(ap):
        ap.add_argument("--netlist", type=Path,
                        help=f"extracted {SHIELDED} and {BARE} (default $SIGNOFF_NETLIST)")
        ap.add_argument("--length-um", dest="length_um", type=float, default=LENGTH_UM,
                        help="length of both structures")
        ap.add_argument("--victim-um", dest="victim_um", type=float,
                        default=shield_field.VICTIM_UM,
                        help="the victim's spacing beyond the shield in both structures")

    return bench_main(argv, "shield_bench", "Coupling of the shielded line to a victim line.",
                      figures_of, (BenchError,), options)


if __name__ == "__main__":
    sys.exit(main())
