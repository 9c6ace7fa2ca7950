"""The unit's corner study (architecture D1 to D3; design review R3 and R6; second review, case 4).

    python3 -m eistapcells.benches.unit_study [--jobs 8] [--out docs/unit-study_figures.md]

For each candidate unit (gated: enable switches in the inverter's source legs, the plan's required
cell; steered: the inverter always biased, its output steered by two NMOS switches between the
integration node `out` and a `dump` node) and each corner of the specification, on the schematic
with the kit's corner libraries, one folder a job under build/study/unit/, one ngspice thread a run:
  op      the cell's own bench (gmcell_op on tb_gmcell or tb_gmcell_steer, make netlist): VDDG
          from an ideal constant-gm loop (gm = 1/R of a kit rppd, 2.38 MOhm at res_typ), then
          vtrip, gm, iq, gm/I, gm*ro, off leakage;
  noise   .noise of the output current with the output held at vtrip: gamma, flicker corner;
  dc      the static transfer I(vin), output held: the describing function's gain change under a
          sine of 40, 58 and 75 mV at the input (58 mV: 75 mV through the prefilter at 5.01 MHz
          with R and C 10% low);
  toggle  a one-tap (62.5 ns) enable pulse against a unit held on: the signal charge's excess
          over gm*Tw, the settling after an enable step, the common-mode charge at the edges;
  mm      100 units of the corner's mismatch library (fixed seed) at the corner's VDDG: sigma/gm.
Writes the figures, with the command and commit, to a generated Markdown file.
"""

import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..cells.gmcell import GmCellParams
from ..cells.gmcell_steer import GmSteerParams
from .. import provenance
from . import gmcell_op, unitbench
from . import unitfig as uf
from .figures import parse_figures
from .ngspice import CORNERS, SimulationError, corner_header, run

ROOT = Path(__file__).resolve().parents[2]
RUN_DIR = Path("build/study/unit")
TW_S = 62.5e-9
DV_V = 5e-3                  # op steps, as tb_gmcell
SIG_V = 10e-3                # toggle: the signal each side of vtrip
T_ON_S, T_EDGE_S = 100e-9, 1e-9
T_END_S = 2.6e-6
T_EVAL_S = 2.5e-6            # the records are read to here: ngspice's last points can jump
SWINGS_V = (0.040, 0.058, 0.075)
MM_UNITS = 100
MM_SEED = {c: 101 + i for i, c in enumerate(CORNERS)}   # fixed, one a corner
# The units carry nA: at ngspice's default tolerances (reltol 1e-3, abstol 1 pA, chgtol 1e-14 C)
# a gated unit's enable step drifted by 40% over 2 us in a transient that, tightened, is flat to
# 0.1%; chgtol 1e-19 stopped some transients at their first edge (timestep too small). The op
# point is tb_gmcell's (gmcell_op); the sweeps take looser options: at abstol 1e-16 some dc
# sweeps of 600 points ran for minutes, at 1e-15 and reltol 1e-5 in under a second.
OPTIONS_SWEEP = ".options reltol=1e-5 abstol=1e-15 vntol=1e-8"
OPTIONS_TRAN = ".options reltol=1e-6 abstol=1e-15 chgtol=1e-18 vntol=1e-9"
# Where a transient stops at an edge (timestep too small), it runs once more at reltol 2e-6:
# chgtol 1e-17 would pass too, but let the gated units' steps drift by up to 1000 ns of settling.
OPTIONS_TRAN_RETRY = ".options reltol=2e-6 abstol=1e-15 chgtol=1e-18 vntol=1e-9"
RUN_TIMEOUT_S = 600


@dataclass(frozen=True)
class Candidate:
    name: str
    params: GmCellParams | GmSteerParams   # the gated cell's or the steered cell's generator

    @property
    def variant(self) -> str:
        return "steer" if isinstance(self.params, GmSteerParams) else "gated"

    def area_um2(self) -> float:
        """Gate area of the devices that the variant has (a footprint proxy)."""
        return sum(w * l for _m, _p, w, l in self.params.devices().values())

    @property
    def cell(self) -> str:
        return "gmcell_steer" if self.variant == "steer" else "gmcell"

    def netlist(self) -> str:
        """`.subckt gmcell` or `.subckt gmcell_steer` of the generator's devices, in the port
        order of the cell's schematic."""
        lines = [f"* {self.name}: {self.variant} unit",
                 f".subckt {self.cell} {unitbench.CELL_PORTS[self.cell]}"]
        for name, (model, pins, w, l) in self.params.devices().items():
            lines.append(f"{name} {pins['d']} {pins['g']} {pins['s']} {pins['b']} {model} "
                         f"w={w:g}u l={l:g}u ng=1 m=1")
        return "\n".join(lines + [".ends"]) + "\n"


G, S = GmCellParams, GmSteerParams
# From short and fast to long and slow; the steered ones share the long units' inverters.
CANDIDATES = (
    Candidate("gated_l1", G(nser_n=1, ln_um=1.0, lp_um=0.5)),
    Candidate("gated_l4", G(nser_n=1, ln_um=4.0, lp_um=2.0)),
    Candidate("gated_l8", G(nser_n=1, ln_um=8.0, lp_um=3.0)),
    Candidate("gated_l20", G(nser_n=1, wn_um=0.3, ln_um=20, wp_um=0.5, lp_um=4)),
    Candidate("gated_2x29", G()),
    Candidate("steer_l20", S(nser_n=1, wn_um=0.3, ln_um=20, wp_um=0.5, lp_um=4)),
    Candidate("steer_2x25", S(nser_n=2, ln_um=25, lp_um=5)),
    Candidate("steer_2x20", S(nser_n=2, ln_um=20, lp_um=4)),
    Candidate("steer_2x29", S()),
)


def header(corner: str, seed: int | None = None) -> str:
    """The corner's models; with a seed, its mismatch library and that seed."""
    text = corner_header(corner)
    if seed is None:
        return text
    mos = CORNERS[corner][0]
    return text.replace(f"cornerMOSlv.lib {mos}\n", f"cornerMOSlv.lib {mos}_mismatch\n") + \
        f".option seed={seed}\n"


NOISE_DECK = """unit noise: output current, output held at vtrip
{header}{subckt}
{options}
VDD vdd 0 {{vdd}}
VG vg 0 {vddg}
VIN in 0 DC {vtrip} AC 1
VD nd 0 {vtrip}
X1 in o nd vdd 0 vg 0 unit
VO o h 0
VH h 0 {vtrip}
HM nout 0 VO 1
.control
set num_threads=1
set numdgt=15
noise v(nout) vin dec 20 1 1e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""

DC_DECK = """unit static transfer: output held at vtrip (X1), and 150 mV above and below it (X2, X3)
{header}{subckt}
{options}
VDD vdd 0 {{vdd}}
VG vg 0 {vddg}
VIN in 0 {vtrip}
VD nd 0 {vtrip}
VO o 0 {vtrip}
VOH oh 0 {out_hi}
VOL ol 0 {out_lo}
X1 in o nd vdd 0 vg 0 unit
X2 in oh nd vdd 0 vg 0 unit
X3 in ol nd vdd 0 vg 0 unit
.control
set num_threads=1
set numdgt=15
dc vin {lo} {hi} 0.5m
wrdata dc.txt i(vo) i(voh) i(vol)
.endc
.end
"""
OUT_SWING_V = 0.15

TOGGLE_DECK = """unit toggle: {what}
{header}{subckt}
{options}
VDD vdd 0 {{vdd}}
VG vg 0 {vddg}
VINP inp 0 {vinp}
VINN inn 0 {vinn}
VD nd 0 {vtrip}
VON on 0 {{vdd}}
VOFF off 0 0
VP enp 0 PWL({en})
VPB enpb 0 PWL({enb})
X1 inp o1 nd enp enpb vg 0 unit
X2 inn o2 nd enp enpb vg 0 unit
X3 inp o3 nd on off vg 0 unit
X4 inn o4 nd on off vg 0 unit
VO1 o1 0 {vout}
VO2 o2 0 {vout}
VO3 o3 0 {vout}
VO4 o4 0 {vout}
.control
set num_threads=1
set numdgt=15
op
{probe}
tran 0.05n {t_end} 0 0.2n
let isw = i(vo1) - i(vo2)
let istat = i(vo3) - i(vo4)
let icm = i(vo1) + i(vo2)
wrdata {name}.txt isw istat icm
.endc
.end
"""
# The steered unit's switch at the output, for the hand calculation of its edge charge.
SWITCH_PROBE = ("let sw_vgt_v = @n.x3.x0.xmsi.nsg13_lv_nmos[vgt]\n"
                "let sw_cgdol_f = @n.x3.x0.xmsi.nsg13_lv_nmos[cgdol]\n"
                "print sw_vgt_v sw_cgdol_f")

MM_DECK = """unit mismatch: {n} units of the corner's mismatch library at its VDDG
{header}{subckt}
{options}
VDD vdd 0 {{vdd}}
VG vg 0 {vddg}
VIN in 0 {vtrip}
VD nd 0 {vtrip}
{units}
.control
set num_threads=1
set numdgt=15
dc vin {lo} {hi} {step}
wrdata mm.txt {vectors}
.endc
.end
"""


def _run(deck: str, folder: Path, name: str) -> str:
    return run(deck, folder, name, timeout_s=RUN_TIMEOUT_S)


def _run_tran(deck: str, folder: Path, name: str) -> str:
    """A transient deck at OPTIONS_TRAN, or once more at OPTIONS_TRAN_RETRY where it stopped at
    a timestep too small; any other failure, or a second one, is raised."""
    try:
        return _run(deck, folder, name)
    except SimulationError:
        log = folder / f"{name}.log"
        stopped = log.is_file() and "timestep too small" in log.read_text().lower()
        if not stopped or OPTIONS_TRAN not in deck:
            raise
    return _run(deck.replace(OPTIONS_TRAN, OPTIONS_TRAN_RETRY), folder, name)


def op_point(header_path: Path, netlist_path: Path, cell: str, folder: Path) -> dict:
    """VDDG from the constant-gm loop and the op figures, by the cell's own testbench
    (gmcell_op: tb_gmcell or tb_gmcell_steer, make netlist) with this netlist of the cell."""
    folder.mkdir(parents=True, exist_ok=True)
    return gmcell_op.measure(header_path, netlist_path, folder, cell)


def toggle_figures(header_text: str, subckt: str, folder: Path, vddg: float, vt: float,
                   probe_switch: bool = False) -> dict:
    """A one-tap enable pulse against a unit held on, and an enable step: the pulse's excess
    signal charge over gm*Tw (toggle), the step's on-edge share (toggle_on), its settling
    (settle_ns, inf where the record ends first) and the common-mode charge at each edge."""
    a, b = T_ON_S - T_EDGE_S / 2, T_ON_S + T_EDGE_S / 2
    c, d = a + TW_S, b + TW_S
    sig = dict(header=header_text, subckt=subckt, vddg=f"{vddg:.9g}", vtrip=f"{vt:.9g}",
               vout=f"{vt:.9g}", vinp=f"{vt + SIG_V:.9g}", vinn=f"{vt - SIG_V:.9g}",
               t_end=T_END_S, options=OPTIONS_TRAN)
    pulse = dict(en=f"0 0 {a} 0 {b} {{vdd}} {c} {{vdd}} {d} 0",
                 enb=f"0 {{vdd}} {a} {{vdd}} {b} 0 {c} 0 {d} {{vdd}}")
    fig = {}
    # One deck for the one-tap pulse (X1, X2 against X3, X4 held on), one for the enable step,
    # so that no edge of one shows in the other's record.
    log = _run_tran(TOGGLE_DECK.format(what="a one-tap enable pulse (X1, X2), held on (X3, X4)",
                                  name="pulse", probe=SWITCH_PROBE if probe_switch else "",
                                  **pulse, **sig), folder, "pulse")
    td = uf.read_wrdata(folder / "pulse.txt", 3)
    td = td[td[:, 0] <= T_EVAL_S]
    t, ipulse, istat, icm = td[:, 0], td[:, 1], td[:, 3], td[:, 5]
    fig["toggle"] = uf.pulse_excess(t, ipulse, istat, T_ON_S, T_ON_S + TW_S, t[-1])
    fig["q_cm_on_fc"] = uf.edge_charge(t, icm, T_ON_S, 5e-9) / 2 * 1e15
    fig["q_cm_off_fc"] = uf.edge_charge(t, icm, T_ON_S + TW_S, 5e-9) / 2 * 1e15
    if probe_switch:
        fig.update(parse_figures(log, ("sw_vgt_v", "sw_cgdol_f")))
    # The same with the outputs OUT_SWING_V above vtrip (the dump stays at vtrip): the charge the
    # on edge draws grows by the unit's output capacitance that joins the node, per volt.
    _run_tran(TOGGLE_DECK.format(what="the pulse with the outputs above vtrip", name="pulse_hi",
                            probe="", **pulse, **dict(sig, vout=f"{vt + OUT_SWING_V:.9g}")),
         folder, "pulse_hi")
    hd = uf.read_wrdata(folder / "pulse_hi.txt", 3)
    hd = hd[hd[:, 0] <= T_EVAL_S]
    q_on_hi = uf.edge_charge(hd[:, 0], hd[:, 5], T_ON_S, 5e-9) / 2
    fig["c_share_ff"] = abs(q_on_hi - fig["q_cm_on_fc"] * 1e-15) / OUT_SWING_V * 1e15
    _run_tran(TOGGLE_DECK.format(what="an enable step (X1, X2), held on (X3, X4)", name="step",
                            en=f"0 0 {a} 0 {b} {{vdd}}", enb=f"0 {{vdd}} {a} {{vdd}} {b} 0",
                            probe="", **sig), folder, "step")
    sd = uf.read_wrdata(folder / "step.txt", 3)
    sd = sd[sd[:, 0] <= T_EVAL_S]
    t, istep, istat = sd[:, 0], sd[:, 1], sd[:, 3]
    # The step's excess over the held unit from its edge on: the on-edge's share of a tap.
    q_tap = uf.integral(t, istat, T_ON_S, T_ON_S + TW_S)
    fig["toggle_on"] = uf.integral(t, istep - istat, T_ON_S, t[-1]) / q_tap
    try:
        fig["settle_ns"] = uf.settle_time_s(t, istep, T_ON_S) * 1e9
    except uf.NotSettled as err:
        fig["settle_ns"] = math.inf
        fig["settle_watched_ns"] = err.record_s * 1e9
    return fig


def measure(cand: Candidate, corner: str, folder: Path) -> dict:
    """Every figure of one candidate at one corner."""
    temp = CORNERS[corner][1]
    folder.mkdir(parents=True, exist_ok=True)
    header_path, netlist_path = folder / "header.spice", folder / f"{cand.cell}.spice"
    header_path.write_text(header(corner))
    netlist_path.write_text(cand.netlist())
    fig = op_point(header_path, netlist_path, cand.cell, folder)
    sub = unitbench.wrapper(cand.cell, netlist_path)
    vddg, vt = fig["vddg_v"], fig["vtrip_v"]
    gm = fig["gm_us"] * 1e-6
    common = dict(header=header(corner), subckt=sub, vddg=f"{vddg:.9g}", vtrip=f"{vt:.9g}",
                  options=OPTIONS_SWEEP)

    _run(NOISE_DECK.format(**common), folder, "noise")
    nd = uf.read_wrdata(folder / "noise.txt", 1)
    f_n, s_n = nd[:, 0], nd[:, 1] ** 2          # onoise_spectrum is in A/rtHz here (1 V/A)
    white = uf.white_level(f_n, s_n)
    fig["gamma"] = uf.gamma(white, gm, temp)
    fig["white_a2_hz"] = white
    fig["flicker_corner_hz"] = uf.flicker_corner_hz(f_n, s_n, white)
    fig["noise_16mhz_ratio"] = float(np.interp(16e6, f_n, s_n)) / white

    lo, hi = vt - 0.15, vt + 0.15
    _run(DC_DECK.format(lo=f"{lo:.6f}", hi=f"{hi:.6f}", out_hi=f"{vt + OUT_SWING_V:.9g}",
                        out_lo=f"{vt - OUT_SWING_V:.9g}", **common), folder, "dc")
    dc = uf.read_wrdata(folder / "dc.txt", 3)
    for a in SWINGS_V:
        fig[f"df{round(a * 1e3)}_db"] = uf.df_gain_change_db(dc[:, 0], dc[:, 1], vt, a)
    # gm at the centre with the output 150 mV off the trip point (the integration node's swing).
    g0 = abs(float(np.interp(vt, dc[:, 0], np.gradient(dc[:, 1], dc[:, 0]))))
    fig["gm_swing_min"] = min(abs(float(np.interp(vt, dc[:, 0], np.gradient(dc[:, k], dc[:, 0]))))
                              for k in (3, 5)) / g0

    fig.update(toggle_figures(header(corner), sub, folder, vddg, vt,
                              probe_switch=cand.variant == "steer"))

    n = MM_UNITS
    units = "\n".join(f"X{k} in o{k} nd vdd 0 vg 0 unit\nVO{k} o{k} 0 {vt:.9g}"
                      for k in range(1, n + 1))
    vectors = " ".join(f"i(vo{k})" for k in range(1, n + 1))
    mm_common = dict(common, header=header(corner, MM_SEED[corner]))
    _run(MM_DECK.format(n=n, units=units, vectors=vectors, lo=f"{vt - DV_V:.9g}",
                        hi=f"{vt + DV_V:.9g}", step=f"{2 * DV_V:.9g}", **mm_common),
         folder, "mm")
    mm = uf.read_wrdata(folder / "mm.txt", n)
    gms = (mm[-1, 1::2] - mm[0, 1::2]) / (mm[-1, 0] - mm[0, 0])
    fig["sigma_gm"] = uf.sigma_over_mean(gms)
    fig["mm_seed"] = MM_SEED[corner]
    return fig


def _job(args):
    cand, corner = args
    try:
        return cand.name, corner, measure(cand, corner, RUN_DIR / cand.name / corner), None
    except Exception as err:          # reported in the table, never taken for a figure
        return cand.name, corner, None, f"{type(err).__name__}: {err}"


def commit() -> str:
    try:
        return provenance.commit(["eistapcells"])
    except provenance.ProvenanceError:
        return "unknown"


def _cell(v, nd=3) -> str:
    if v is None:
        return "-"
    if isinstance(v, float) and math.isinf(v):
        return "not settled"
    return f"{v:.{nd}g}"


ROWS = (("vddg_v", "VDDG (V)", 4), ("vtrip_v", "vtrip (V)", 4), ("iq_na", "iq (nA)", 3),
        ("gm_over_i", "gm/I (1/V)", 3), ("gm_ro", "gm*ro", 3), ("gamma", "gamma", 3),
        ("flicker_corner_hz", "flicker corner (Hz)", 3),
        ("noise_16mhz_ratio", "noise PSD at 16 MHz over its white floor", 3), ("sigma_gm", "sigma(gm)/gm", 3),
        ("df40_db", "gain change at 40 mV (dB)", 3), ("df58_db", "gain change at 58 mV (dB)", 3),
        ("df75_db", "gain change at 75 mV (dB)", 3),
        ("gm_swing_min", "gm with the output 150 mV off vtrip, least over both, re gm", 3), ("toggle", "one-tap pulse excess", 3),
        ("toggle_on", "on-edge excess", 3), ("settle_ns", "settling to 1% (ns)", 3),
        ("q_cm_on_fc", "CM charge at the on edge (fC)", 3),
        ("q_cm_off_fc", "CM charge at the off edge (fC)", 3),
        ("c_share_ff", "output capacitance joining at the on edge (fF)", 3), ("i_off_na", "off leakage (nA)", 3))


def report(results: dict, errors: dict, argv_text: str) -> str:
    corners = list(CORNERS)
    out = ["# Unit study: figures", "",
           f"Generated by `{argv_text}` on commit {commit()}; do not edit. Read with "
           "docs/unit-study.md.", "",
           "Schematic units with the kit's corner libraries; VDDG from an ideal constant-gm loop "
           "at 1/R of tb_gmcell's rppd at each corner; mismatch: "
           f"{MM_UNITS} units of the corner's mismatch library, seeds "
           + ", ".join(f"{c} {MM_SEED[c]}" for c in corners) + ".", ""]
    out += ["| candidate | variant | NMOS | PMOS | switches (W/L) | gate area (um^2) |",
            "|---|---|---|---|---|---|"]
    for c in CANDIDATES:
        p = c.params
        out.append(f"| {c.name} | {c.variant} | {p.nser_n} x {p.wn_um:g}/{p.ln_um:g} | "
                   f"{p.wp_um:g}/{p.lp_um:g} | {p.wsn_um:g}/{p.lsn_um:g} | {c.area_um2():.2f} |")
    out.append("")
    for key, title, nd in ROWS:
        out += [f"## {title}", "", "| candidate | " + " | ".join(corners) + " |",
                "|---|" + "---|" * len(corners)]
        for c in CANDIDATES:
            cells = [_cell(results.get(c.name, {}).get(k, {}).get(key), nd) for k in corners]
            out.append(f"| {c.name} | " + " | ".join(cells) + " |")
        out.append("")
    if errors:
        out += ["## Runs that gave no figures", ""]
        out += [f"- {name} at {corner}: {msg}" for (name, corner), msg in sorted(errors.items())]
        out.append("")
    # A unit still moving at the end of its record has no complete toggle charge: no pass.
    figs = {c.name: {k: [results[c.name][cn][k] if k != "toggle"
                         or math.isfinite(results[c.name][cn]["settle_ns"]) else math.inf
                         for cn in corners] for k in uf.LIMITS}
            for c in CANDIDATES if c.name in results and len(results[c.name]) == len(corners)}
    chosen, reasons = uf.choose(figs, {c.name: c.area_um2() for c in CANDIDATES})
    out += ["## The choice (limits of eistapcells/benches/unitfig.py, worst over the corners)", ""]
    for c in CANDIDATES:
        r = reasons.get(c.name)
        state = "no figures at every corner" if r is None else ("meets every limit" if not r
                                                                 else "; ".join(r))
        out.append(f"- {c.name}: {state}")
    out += ["", f"Chosen: {chosen or 'none'}.", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "unit-study_figures.md")
    ap.add_argument("--only", help="candidate names, comma separated (the report needs all)")
    args = ap.parse_args(argv)
    cands = [c for c in CANDIDATES if not args.only or c.name in args.only.split(",")]
    jobs = [(c, corner) for c in cands for corner in CORNERS]
    results, errors = {}, {}
    with ProcessPoolExecutor(args.jobs) as pool:
        for name, corner, fig, err in pool.map(_job, jobs):
            if err:
                errors[(name, corner)] = err
                print(f"unit_study: {name} {corner}: {err}", file=sys.stderr)
            else:
                results.setdefault(name, {})[corner] = fig
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / "results.json").write_text(json.dumps(
        {"results": results, "errors": {f"{n} {c}": e for (n, c), e in errors.items()},
         "candidates": {c.name: {"variant": c.variant, **asdict(c.params)} for c in cands}},
        indent=1, default=float))
    if args.only:
        print(f"unit_study: {len(results)} candidates measured; no report with --only")
        return 1 if errors else 0
    args.out.write_text(report(results, errors, "python3 -m eistapcells.benches.unit_study"))
    print(f"unit_study: wrote {args.out}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
