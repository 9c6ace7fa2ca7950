"""Bench unit_toggle: a gm unit's toggle charge (architecture D2; design review R6).

Stimulus: VDDG and vtrip from the cell's op bench (gmcell_op: the constant-gm loop at 1/R of a kit
rppd), then the unit study's decks (eistapcells.benches.unit_study) on the cell: a one-tap (62.5 ns) enable pulse on two
units at vtrip +- 10 mV against two held on, and an enable step; outputs held at vtrip.
Measurement: toggle_pct = |signal charge of the pulse, watched for 2.5 us, over gm*Tw*signal - 1|
in %; settle_ns, the step's settling to 1% of its step; c_share_ff, the output capacitance a unit
brings to the node when it joins (the pulse again with the outputs 150 mV above vtrip). Limits:
signoff/prims.toml (toggle_pct at most 5, D2).
    python3 -m eistapcells.benches.unit_toggle --cell gmcell_steer            (signoff)
    python3 -m eistapcells.benches.unit_toggle --cell gmcell_steer --corner tt --schematic
Prints one `name = value` line a figure and exits non-zero when any cannot be had.
"""

import math
import sys
from pathlib import Path

from . import gmcell_op, unit_study, unitbench
from .unitfig import UnitFigError


def measure(cell: str, header: Path, netlist: Path, folder: Path) -> dict:
    op = gmcell_op.measure(header, netlist, folder, cell)
    tog = unit_study.toggle_figures(f".include {header.resolve()}\n",
                                    unitbench.wrapper(cell, netlist), folder, op["vddg_v"],
                                    op["vtrip_v"])
    if not math.isfinite(tog["settle_ns"]):
        raise UnitFigError(f"the enable step is still moving after "
                           f"{tog['settle_watched_ns']:.0f} ns: no complete toggle charge")
    return {"toggle_pct": abs(tog["toggle"]) * 100, "settle_ns": tog["settle_ns"],
            "c_share_ff": tog["c_share_ff"]}


def main(argv=None) -> int:
    return unitbench.main(argv, "unit_toggle", __doc__.splitlines()[0], measure, seed_ok=False,
                          why_not="this bench measures corners only")


if __name__ == "__main__":
    sys.exit(main())
