"""Bench unit_mm: a gm unit's mismatch, each sample measured against itself.

Stimulus: a bank of 16 units and the unit under test share the input (vtrip of a self-biased
unit, XT, stepped by +-dv) and VDDG; every output is held at vtrip. A constant-gm loop (ideal, in
the testbench) sets VDDG so that the bank's mean gm equals 1/R of tb_gmcell's rppd, as a
regulator's replica of many units would.
Measurement: each gm is the difference of the same units' currents at +dv and -dv (one dc sweep of
two points), so a unit's own offset drops out, which gmcell_op's unit pairs cannot do. Prints
gm_rel = the unit's gm over the bank's mean (1 without mismatch) and gm_us.
Limits: signoff/prims.toml (sigma of gm_rel over 40 seeded samples at tt at most 0.15, D3).
    python3 -m eistapcells.benches.unit_mm --cell gmcell_steer                 (signoff)
    python3 -m eistapcells.benches.unit_mm --cell gmcell_steer --corner tt --schematic
"""

import sys
from pathlib import Path

from . import unitbench
from .figures import parse_figures
from .ngspice import run
from .unit_study import DV_V

BANK = 16
OPTIONS = ".options reltol=1e-6 abstol=1e-16 vntol=1e-9"              # tb_gmcell's


DECK = """unit mismatch: the unit XD against a bank of {bank} units XB*, each against itself
{header}{subckt}
{options}
VDD vdd 0 {{vdd}}
VG vg 0 0.6
XT ntrip ntrip nth vdd 0 vg 0 unit
ETH nth 0 ntrip 0 1
VIN nin nth 0
{bank_lines}
VOB nth ob 0
XD nin od nth vdd 0 vg 0 unit
VOD nth od 0
VR nr 0 {two_dv}
VMR nr nr1 0
{rref}
.control
set num_threads=1
set numdgt=15
{loop}
let gmb = (i(vob)[1] - i(vob)[0]) / {two_dv} / {bank}
let gmd = (i(vod)[1] - i(vod)[0]) / {two_dv}
if gmb <= 0
  echo Error: the bank's gm is not positive
end
if abs(gmb / (i(vmr)[0] / {two_dv}) - 1) > 1e-3
  echo Error: the constant-gm loop did not settle: VDDG at a bound of 0.2 V .. VDD
end
let gm_rel = gmd / gmb
let gm_us = gmd * 1e6
print gm_rel gm_us
.endc
.end
"""


def deck(header: str, subckt: str) -> str:
    bank = "\n".join(f"XB{k} nin ob nth vdd 0 vg 0 unit" for k in range(1, BANK + 1))
    loop = unitbench.constant_gm_loop(f"dc vin {-DV_V:g} {DV_V:g} {2 * DV_V:g}",
                                      f"(i(vob)[1] - i(vob)[0]) / {BANK} > i(vmr)[0]")
    return DECK.format(header=header, subckt=subckt, options=OPTIONS, bank=BANK,
                       bank_lines=bank, rref=unitbench.RREF, dv=DV_V, m_dv=-DV_V,
                       two_dv=2 * DV_V, loop=loop)


def measure(cell: str, header: Path, netlist: Path, folder: Path) -> dict:
    text = deck(f".include {header.resolve()}\n", unitbench.wrapper(cell, netlist))
    return parse_figures(run(text, folder, "unit_mm"), ("gm_rel", "gm_us"))


def main(argv=None) -> int:
    return unitbench.main(argv, "unit_mm", __doc__.splitlines()[0], measure, seed_ok=True)


if __name__ == "__main__":
    sys.exit(main())
