"""Bench gmcell_op: the gm unit at its self-biased point, VDDG set by the ideal constant-gm loop
of xschem/tb_gmcell.sch (gm = 1/R of a kit rppd); stimulus, measurement and limits are drawn there.

As a signoff command bench, once per corner and sample, from the project's root:
    python3 -m eistapcells.benches.gmcell_op
with SIGNOFF_HEADER (models, .temp, .param vdd), SIGNOFF_NETLIST (the gmcell to simulate) and
SIGNOFF_DIR (the run's folder). Without signoff, on the schematic and the kit's corner libraries:
    python3 -m eistapcells.benches.gmcell_op --corner tt --schematic
Both read build/netlist/tb_gmcell.spice (make netlist), print one `name = value` line a figure,
and exit non-zero, naming what is wrong, when any figure cannot be had. Corners only: a mismatch
sample is refused, since each figure is a difference between two units.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from .figures import FigureError, format_figures, parse_figures
from .ngspice import CORNERS, SimulationError, corner_header, run

TB_NETLIST = Path("build/netlist/tb_gmcell.spice")
SCHEMATIC_NETLIST = Path("build/netlist/gmcell.spice")
SCHEMATIC_DIR = Path("build/bench/gmcell_op")
FIGURES = ("vddg_v", "vtrip_v", "gm_us", "iq_na", "gm_over_i", "gm_ro", "i_off_na",
           "gm_off_ratio", "r_ref_mohm")

# The testbench's own model and corner lines, which the header replaces.
_OWN_CORNER = re.compile(r"^\s*\.(lib|include|inc|temp)\b|^\s*\.param\s+vdd\s*=", re.IGNORECASE)
_SUBCKT = re.compile(r"^\s*\.subckt\s+gmcell\b", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class BenchError(RuntimeError):
    """A file is missing or the testbench netlist is not what this bench expects."""


def bench_deck(tb_text: str, header: Path, netlist: Path) -> str:
    """The testbench netlist with its models and its gmcell copy replaced by includes."""
    lines = tb_text.splitlines()
    if not lines:
        raise BenchError(f"{TB_NETLIST} is empty")
    out, in_copy, copies = [lines[0]], False, 0
    out += [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    for line in lines[1:]:
        if in_copy:
            in_copy = not _ENDS.match(line)
            continue
        if _SUBCKT.match(line):
            in_copy, copies = True, copies + 1
            continue
        if _OWN_CORNER.match(line):
            continue
        out.append(line)
    if copies != 1 or in_copy:
        raise BenchError(f"{TB_NETLIST}: expected one whole .subckt gmcell copy, found {copies}"
                         + (" (no .ends)" if in_copy else ""))
    if not any(line.lstrip().lower().startswith(".control") for line in out):
        raise BenchError(f"{TB_NETLIST} has no .control section")
    return "\n".join(out) + "\n"


def _need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise BenchError(f"{what} not found: {path}")
    return path


def _signoff_inputs():
    missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(v)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run by signoff, or use --schematic)")
    if os.environ.get("SIGNOFF_SEED"):
        # Its differences are taken between two units (X3 - X2, X5 - X4), whose mismatch
        # offsets swamp the 5 mV steps: seen at tt, gm_ro from -4 to 16 over 5 samples.
        raise BenchError(f"a mismatch sample (SIGNOFF_SEED={os.environ['SIGNOFF_SEED']}): "
                         "this bench measures corners only")
    header = _need(Path(os.environ["SIGNOFF_HEADER"]), "the header (SIGNOFF_HEADER)")
    netlist = _need(Path(os.environ["SIGNOFF_NETLIST"]), "the netlist (SIGNOFF_NETLIST)")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def _schematic_inputs(corner: str, run_dir: Path | None):
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    netlist = _need(SCHEMATIC_NETLIST, "the schematic netlist (make netlist)")
    run_dir = run_dir or SCHEMATIC_DIR / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(corner_header(corner))
    return header, netlist, run_dir


def measure(header: Path, netlist: Path, run_dir: Path) -> dict:
    """Run the bench once; figure name -> value."""
    tb = _need(TB_NETLIST, "the testbench netlist (make netlist)")
    log = run(bench_deck(tb.read_text(), header, netlist), run_dir, "gmcell_op")
    return parse_figures(log, FIGURES)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--schematic", action="store_true",
                    help="simulate build/netlist/gmcell.spice with the kit's corner libraries")
    ap.add_argument("--corner", help="corner name, with --schematic (default tt)")
    ap.add_argument("--dir", type=Path, help="run folder, with --schematic")
    args = ap.parse_args(argv)
    if not args.schematic and (args.corner or args.dir):
        ap.error("--corner and --dir go with --schematic; under signoff the corner is given")
    try:
        if args.schematic:
            inputs = _schematic_inputs(args.corner or "tt", args.dir)
        else:
            inputs = _signoff_inputs()
        figures = measure(*inputs)
    except (BenchError, SimulationError, FigureError) as err:
        print(f"gmcell_op: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
