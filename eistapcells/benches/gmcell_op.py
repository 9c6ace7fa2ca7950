"""Bench gmcell_op: a gm unit at its self-biased point, VDDG set by the ideal constant-gm loop
of its testbench (gm = 1/R of a kit rppd); stimulus, measurement and limits are drawn there:
xschem/tb_gmcell.sch for gmcell, xschem/tb_gmcell_steer.sch for gmcell_steer (--cell).

As a signoff command bench, once per corner and sample, from the project's root:
    python3 -m eistapcells.benches.gmcell_op [--cell gmcell_steer]
with SIGNOFF_HEADER (models, .temp, .param vdd), SIGNOFF_NETLIST (the unit to simulate) and
SIGNOFF_DIR (the run's folder). Without signoff, on the schematic and the kit's corner libraries:
    python3 -m eistapcells.benches.gmcell_op [--cell gmcell_steer] --corner tt --schematic
Both read build/netlist/tb_CELL.spice (make netlist), print one `name = value` line a figure,
and exit non-zero, naming what is wrong, when any figure cannot be had. Corners only: a mismatch
sample is refused, since each figure is a difference between two units.
"""

import re
import sys
from pathlib import Path

from .command import bench_main
from .figures import FigureError, parse_figures
from .ngspice import CORNERS, SimulationError, corner_header, run, signoff_env

CELLS = ("gmcell", "gmcell_steer")
FIGURES = ("vddg_v", "vtrip_v", "gm_us", "iq_na", "gm_over_i", "gm_ro", "i_off_na",
           "gm_off_ratio", "r_ref_mohm")


def tb_netlist(cell: str) -> Path:
    return Path(f"build/netlist/tb_{cell}.spice")


def schematic_netlist(cell: str) -> Path:
    return Path(f"build/netlist/{cell}.spice")


def schematic_dir(cell: str) -> Path:
    return Path(f"build/bench/{cell}_op")


# Back compatible names for gmcell.
TB_NETLIST = tb_netlist("gmcell")
SCHEMATIC_NETLIST = schematic_netlist("gmcell")
SCHEMATIC_DIR = schematic_dir("gmcell")

# The testbench's own model and corner lines, which the header replaces.
_OWN_CORNER = re.compile(r"^\s*\.(lib|include|inc|temp)\b|^\s*\.param\s+vdd\s*=", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class BenchError(RuntimeError):
    """A file is missing or the testbench netlist is not what this bench expects."""


def bench_deck(tb_text: str, header: Path, netlist: Path, cell: str = "gmcell") -> str:
    """The testbench netlist with its models and its copy of the cell replaced by includes."""
    tb_path = tb_netlist(cell)
    subckt = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE)
    lines = tb_text.splitlines()
    if not lines:
        raise BenchError(f"{tb_path} is empty")
    out, in_copy, copies = [lines[0]], False, 0
    out += [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    for line in lines[1:]:
        if in_copy:
            in_copy = not _ENDS.match(line)
            continue
        if subckt.match(line):
            in_copy, copies = True, copies + 1
            continue
        if _OWN_CORNER.match(line):
            continue
        out.append(line)
    if copies != 1 or in_copy:
        raise BenchError(f"{tb_path}: expected one whole .subckt {cell} copy, found {copies}"
                         + (" (no .ends)" if in_copy else ""))
    if not any(line.lstrip().lower().startswith(".control") for line in out):
        raise BenchError(f"{tb_path} has no .control section")
    return "\n".join(out) + "\n"


def _need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise BenchError(f"{what} not found: {path}")
    return path


def _signoff_inputs():
    # Its differences are taken between two units (X3 - X2, X5 - X4), whose mismatch offsets
    # swamp the 5 mV steps: seen at tt, gm_ro from -4 to 16 over 5 samples.
    return signoff_env(False, "this bench measures corners only")


def _schematic_inputs(corner: str, run_dir: Path | None, cell: str = "gmcell"):
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    netlist = _need(schematic_netlist(cell), "the schematic netlist (make netlist)")
    run_dir = run_dir or schematic_dir(cell) / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(corner_header(corner))
    return header, netlist, run_dir


def measure(header: Path, netlist: Path, run_dir: Path, cell: str = "gmcell") -> dict:
    """Run the bench once; figure name -> value."""
    tb = _need(tb_netlist(cell), "the testbench netlist (make netlist)")
    log = run(bench_deck(tb.read_text(), header, netlist, cell), run_dir, f"{cell}_op")
    return parse_figures(log, FIGURES)


def main(argv=None) -> int:
    def figures_of(args):
        if args.schematic:
            inputs = _schematic_inputs(args.corner or "tt", args.dir, args.cell)
        else:
            inputs = _signoff_inputs()
        return measure(*inputs, cell=args.cell)
    return bench_main(argv, "gmcell_op", __doc__.splitlines()[0], figures_of,
                      (BenchError, SimulationError, FigureError),
                      lambda ap: ap.add_argument("--cell", default="gmcell", choices=CELLS,
                                                 help="the unit (default gmcell)"))


if __name__ == "__main__":
    sys.exit(main())
