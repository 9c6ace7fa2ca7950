"""The cost of simulating an extracted cell: one ngspice thread, the figures that docs/budget.md
takes (architecture section 3, design review R13).

    python3 -m eistapcells.benches.costbench --netlist FILE --cell gmarray --corner tt \
        --dir build/cost/gmarray [--tran-ns 50]

Stimulus: every input port of the cell at the unit's trip point, outputs and dumps held there,
VDDG at its tt level, and every enable line of both paths driven together by one source that is
low at the .op and steps high at 10 ns (every unit changes state, the most work a step can
bring). Measurement, one deck, in order: a cold .op; a dc sweep of the inputs over 5 points,
each warm-started from the last; .ac at 5 points; a transient of --tran-ns. ngspice's `rusage
all` after each analysis gives the time of each (its totals run on). Prints load_s (netlist
loading, parsing and expansion), op_s, warm_op_s (per sweep point), ac_point_s, tran_s_per_us,
and the iteration counts. Times are of this machine and are not limits.
"""

import re
import sys
from pathlib import Path

from .command import bench_main
from .ngspice import CORNERS, SINGULAR_FIRST_STEP, SimulationError, corner_header, run

VDDG_V = 0.80        # the rail at tt (docs/gmrail_figures.md)
VTRIP_V = 0.36       # the unit's trip point at tt
SWEEP_POINTS = 5
AC_POINTS = 5
FIGURES = ("load_s", "op_s", "op_iterations", "warm_op_s", "ac_point_s", "tran_s_per_us",
           "tran_iterations", "tran_points")
OPTIONS = ".options klu rshunt=1e15"
_RUSAGE = {
    "total_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)"),
    "tran_s": re.compile(r"^Transient analysis time = (\S+)"),
    "ac_s": re.compile(r"^AC analysis time = (\S+)"),
    "iterations": re.compile(r"^Total iterations = (\S+)"),
    "tran_iterations": re.compile(r"^Transient iterations = (\S+)"),
    "tran_points": re.compile(r"^Accepted timepoints = (\S+)"),
    "load_s": re.compile(r"^Netlist loading time = (\S+)"),
    "parse_s": re.compile(r"^Netlist parsing time = (\S+)"),
    "expand_s": re.compile(r"^Subckt and Param expansion time = (\S+)"),
}


class CostError(RuntimeError):
    """A port the stimulus cannot drive, or a log without its rusage."""


def port_role(port: str) -> str:
    if port.startswith("in"):
        return "in"
    if port.startswith(("out", "dump")):
        return "held"
    if port.startswith("en"):
        return "en"
    if port in ("vdd", "vddg", "vss"):
        return port
    raise CostError(f"port {port!r}: no stimulus for it")


def deck(header: Path, netlist: Path, cell: str, ports, vdd_v: float, tran_ns: float) -> str:
    conn = []
    for p in ports:
        conn.append({"in": "nin", "held": "nheld", "en": "nen", "vdd": "vdd", "vddg": "vddg",
                     "vss": "0"}[port_role(p)])
    tran_s = tran_ns * 1e-9
    return f"""costbench {cell}: .op, warm dc points, .ac points and a transient, one thread
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{OPTIONS}
VDD vdd 0 {vdd_v:g}
VG vddg 0 {VDDG_V:g}
VIN nin 0 {VTRIP_V:g} ac 1
VH nheld 0 {VTRIP_V:g}
VEN nen 0 PULSE(0 {vdd_v:g} 10n 1n 1n 1 2)
XC {' '.join(conn)} {cell}
.control
set num_threads=1
op
rusage all
dc vin {VTRIP_V - 0.002:g} {VTRIP_V + 0.002:g} {0.004 / (SWEEP_POINTS - 1):g}
rusage all
ac lin {AC_POINTS} 100k 1meg
rusage all
tran 1n {tran_s:g}
rusage all
.endc
.end
"""


def read_rusage(log: str) -> list:
    """One dict a `rusage all` block, in the order printed; CostError if one lacks a field."""
    blocks, cur = [], None
    for line in log.splitlines():
        line = line.strip()
        for key, pat in _RUSAGE.items():
            m = pat.match(line)
            if m:
                if key == "load_s":
                    cur = {}
                    blocks.append(cur)
                if cur is None:
                    raise CostError(f"{line!r} before a rusage block's first line")
                try:
                    cur[key] = float(m.group(1))
                except ValueError as err:
                    raise CostError(f"not a number: {line!r}") from err
    for n, b in enumerate(blocks, 1):
        missing = sorted(set(_RUSAGE) - set(b))
        if missing:
            raise CostError(f"rusage block {n} lacks {', '.join(missing)}")
    return blocks


def figures(blocks: list, tran_ns: float) -> dict:
    """The costs from the four blocks (after .op, dc, ac, tran; totals run on)."""
    if len(blocks) != 4:
        raise CostError(f"{len(blocks)} rusage blocks, expected 4 (op, dc, ac, tran)")
    op, dc, ac, tr = blocks
    op_s = op["total_s"]
    dc_s = dc["total_s"] - op["total_s"]
    ac_s = ac["ac_s"]
    tran_only = tr["tran_s"]
    if min(op_s, dc_s, ac_s, tran_only) <= 0:
        raise CostError("an analysis took no time: its rusage is not what this reads")
    return {"load_s": op["load_s"] + op["parse_s"] + op["expand_s"], "op_s": op_s,
            "op_iterations": op["iterations"], "warm_op_s": dc_s / SWEEP_POINTS,
            "ac_point_s": ac_s / AC_POINTS,
            "tran_s_per_us": tran_only / (tran_ns * 1e-3),
            "tran_iterations": tr["tran_iterations"], "tran_points": tr["tran_points"]}


def subckt_ports(netlist: Path, cell: str) -> list:
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CostError(f"{netlist} holds no .subckt {cell}")


def main(argv=None) -> int:
    def options(ap):
        ap.add_argument("--netlist", type=Path, required=True)
        ap.add_argument("--cell", required=True)
        ap.add_argument("--tran-ns", type=float, default=50.0)

    def measure(args):
        corner = args.corner or "tt"
        if corner not in CORNERS:
            raise CostError(f"unknown corner {corner!r}")
        folder = args.dir or Path("build/cost") / args.cell
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner_header(corner))
        ports = subckt_ports(args.netlist, args.cell)
        log = run(deck(header, args.netlist, args.cell, ports, CORNERS[corner][2], args.tran_ns),
                  folder, "cost", timeout_s=6 * 3600, tolerate=(SINGULAR_FIRST_STEP,))
        return figures(read_rusage(log), args.tran_ns)

    return bench_main(argv, "costbench", __doc__.splitlines()[0], measure,
                      (CostError, SimulationError, ValueError), options,
                      with_schematic=())


if __name__ == "__main__":
    sys.exit(main())
