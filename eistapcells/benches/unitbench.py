"""What the unit benches share: the cell to simulate, wrapped as the study's seven-port `unit`,
and where its header, netlist and run folder come from (signoff, or the schematic)."""

from pathlib import Path

from .command import bench_main
from .figures import FigureError
from .ngspice import CORNERS, SimulationError, corner_header, signoff_env

# The cells and the ports their netlists have, in order.
CELL_PORTS = {"gmcell": "in out en enb vddg vss",
              "gmcell_steer": "in out dump en enb vddg vss"}
UNIT_PORTS = "in out dump en enb vddg vss"


# tb_gmcell's reference rppd, 2.38 MOhm: the constant-gm loop holds a unit's gm at 1/R of it
RREF = "XRREF nr1 0 0 rppd w=0.5e-6 l=4688.37e-6 m=1 b=0"


def constant_gm_loop(point: str, above: str) -> str:
    """The control lines of tb_gmcell's constant-gm loop: VG by 40 bisection steps between
    0.2 V and VDD, point (an analysis) at each, while above (a condition) says gm is over
    1/R_ref; the last step's midpoint is simulated once more."""
    return f"""op
let vdd_v = v(vdd)
set lo = 0.2
set hi = "$&vdd_v"
repeat 40
  let vg_try = ($lo + $hi) / 2
  set vg_s = "$&vg_try"
  alter vg dc = $vg_s
  {point}
  * gm rises with VDDG: above 1/R the rail is too high
  if {above}
    set hi = "$vg_s"
  else
    set lo = "$vg_s"
  end
end
let vg_try = ($lo + $hi) / 2
set vg_s = "$&vg_try"
alter vg dc = $vg_s
{point}"""


def wrapper(cell: str, netlist: Path) -> str:
    """The cell's netlist and a `.subckt unit` around one instance of it (gmcell has no dump)."""
    if cell not in CELL_PORTS:
        raise SimulationError(f"unknown cell {cell!r}; known: {', '.join(CELL_PORTS)}")
    return (f".include {Path(netlist).resolve()}\n.subckt unit {UNIT_PORTS}\n"
            f"X0 {CELL_PORTS[cell]} {cell}\n.ends\n")


def inputs(cell: str, schematic: bool, corner: str | None, run_dir: Path | None, bench: str,
           seed_ok: bool, why_not: str = "") -> tuple:
    """(header file, netlist file, run folder): from signoff's environment, or with --schematic
    the kit's corner library and build/netlist/CELL.spice (make netlist)."""
    if cell not in CELL_PORTS:
        raise SimulationError(f"unknown cell {cell!r}; known: {', '.join(CELL_PORTS)}")
    if not schematic:
        return signoff_env(seed_ok, why_not)
    corner = corner or "tt"
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    netlist = Path(f"build/netlist/{cell}.spice")
    if not netlist.is_file():
        raise SimulationError(f"the schematic netlist not found: {netlist} (make netlist)")
    folder = run_dir or Path(f"build/bench/{bench}_{cell}") / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    return header, netlist, folder


def main(argv, bench: str, description: str, measure, seed_ok: bool, why_not: str = "") -> int:
    """A unit bench's command line: --cell, and --schematic [--corner] [--dir] off signoff;
    measure(cell, header file, netlist file, folder) -> figures. Prints them, or the error and
    exits 1."""
    def figures_of(args):
        header, netlist, folder = inputs(args.cell, args.schematic, args.corner, args.dir, bench,
                                         seed_ok, why_not)
        return measure(args.cell, header, netlist, folder)
    return bench_main(argv, bench, description, figures_of,
                      (SimulationError, FigureError, ValueError),
                      lambda ap: ap.add_argument("--cell", required=True,
                                                 choices=sorted(CELL_PORTS)))
