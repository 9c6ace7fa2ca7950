"""The VDDG ripple choice of docs/gmrail.md (architecture D1, design review R9): the rail under
both paths' code with the gated unit (gmcell) against the steered one (gmcell_steer), and the
gated unit with the plan's 180 pF of thin-oxide MOS decoupling; writes docs/gmrail_study.md
(generated; do not edit).

    python3 -m eistapcells.benches.gmrail_study [--jobs 6] [--dir build/study/gmrail]

Reads build/netlist/gmrail.spice, gmcell.spice and gmcell_steer.spice (make netlist), the
schematics: a study to choose by, not a sign-off (the extracted rail's ripple is the gmrail
bench's row). Each case is the gmrail bench's ripple deck (eistapcells.benches.gmrail_bench):
ripple_mv, and the rail's own current averaged over the same span. A decap deck reads a kit MOS
capacitor's capacitance (AC current at 1 MHz) and gate leakage (DC current) at 0.8 V, which size
and cost the decoupling. The load is held at the level vref reaches in the bench's start-up deck,
which also gives the rail; at that point a leakage deck reads the gate current of the 1020 units'
inputs, and a vref deck vref's output resistance (the gmrail bench's loop deck with 20 nA drawn
from vref); a pcap deck the gate current that a thin-oxide PMOS capacitor would drive into o1. Each figure that cannot be had stops the study with an error naming it.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import dac, provenance, pwl
from . import gmrail_bench as g
from .ngspice import CORNERS, SimulationError, corner_header, run

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "docs" / "gmrail_study.md"
RUN_DIR = ROOT / "build" / "study" / "gmrail"
STUDY_CORNERS = ("tt", "ff_hot", "ss_hot")
DECAP_F = 180e-12            # the plan's decoupling (architecture D1)
DECAP_W_UM = DECAP_L_UM = 10.0
DECAP_V = 0.8                # about VDDG at tt
# The gated load moves the rail's mean at the first window; the loop takes microseconds to
# follow, so the study runs ten windows and reads the last two.
WINDOWS = 10
FROM_S = pwl.Timing().t0_s + (WINDOWS - 2) * dac.TI_S
TO_S = pwl.Timing().t0_s + WINDOWS * dac.TI_S

DECAP_DECK = """gmrail_study: one sg13_lv_nmos {w}x{l} um as a capacitor at {v} V
.include {header}
VG g 0 dc {v} ac 1
XM 0 g 0 0 sg13_lv_nmos w={w}u l={l}u ng=1 m=1
.control
set num_threads=1
op
let leak_na = -i(vg) * 1e9
print leak_na
ac lin 1 1meg 1meg
* the source's current runs into its + node, so the gate's current is -i(vg)
let c_ff = imag(-i(vg)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
"""
_FIG = re.compile(r"^(\w+) = (\S+)$", re.M)


class StudyError(RuntimeError):
    """A figure of the study could not be had."""


def figures(log: str, names) -> dict:
    """The plain `name = value` lines of names (ngspice's meas lines carry more and are not
    read)."""
    found = {}
    for name, raw in _FIG.findall(log):
        if name in names:
            try:
                found[name] = float(raw)
            except ValueError as err:
                raise StudyError(f"{name} does not parse: {raw!r}") from err
    missing = [n for n in names if n not in found]
    if missing:
        raise StudyError(f"missing: {', '.join(missing)}")
    return found


def decap(corner: str, folder: Path) -> dict:
    """c_ff (F of one device, in fF) and leak_na (its gate current) at the corner."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    log = run(DECAP_DECK.format(header=header.resolve(), w=DECAP_W_UM, l=DECAP_L_UM, v=DECAP_V),
              folder, "decap")
    return figures(log, ("c_ff", "leak_na"))


def vbias(corner: str, folder: Path) -> tuple:
    """(vref, VDDG) where they settle after a start-up with the steered load (the gmrail bench's
    deck): the level the load is held at, and the rail."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    net = ROOT / "build" / "netlist"
    least, _, _ = g.load_range(g.design_code())
    run(g.startup_deck(header, net / "gmrail.spice", net / "gmcell_steer.spice", least,
                       g.RAMPS_S["fast"], CORNERS[corner][2]), folder, "startup")
    _, vddg, vref = g.read_wave(folder / "startup.txt", 2)
    return float(vref[-1]), float(vddg[-1])


LEAK_DECK = """gmrail_study: gate current of the block's {n} units at their inputs
.include {header}
.include {unit}
VG vg 0 {vddg_v:.6g}
VIN vin 0 {vref_v:.6g}
VCM vcm 0 {vref_v:.6g}
XU vin vcm vcm vdd 0 vg 0 gmcell_steer m={n}
VDD vdd 0 {{vdd}}
.control
set num_threads=1
op
* the source's current runs into its + node: the gates draw -i(vin)
let leak_na = -i(vin) * 1e9
print leak_na
.endc
.end
"""

PCAP_DECK = """gmrail_study: a 10 x 10 um thin-oxide PMOS as o1's capacitor, gate at o1
.include {header}
VDD vdd 0 {{vdd}}
VO o1 0 {o1_v:g}
XC vdd o1 vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
.control
set num_threads=1
op
* the source's current runs into its + node: the gate drives i(vo) into o1
let into_o1_na = i(vo) * 1e9
print into_o1_na
.endc
.end
"""
PCAP_O1_V = 0.25             # about o1's level

VREF_DECK_CONTROL = """.control
set num_threads=1
op
let vref0 = v(vref)
alter iref dc = {i_a:g}
op
let r_vref_kohm = (op1.vref0 - v(vref)) / {i_a:g} / 1e3
print r_vref_kohm
.endc
"""


def leakage(corner: str, folder: Path, vref_v: float, vddg_v: float) -> float:
    """The gate current, in nA, that the 1020 units' inputs draw at vref on the rail: what the
    block's input bias must feed."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    unit = ROOT / "build" / "netlist" / "gmcell_steer.spice"
    log = run(LEAK_DECK.format(header=header.resolve(), unit=unit.resolve(), n=g.UNITS,
                               vddg_v=vddg_v, vref_v=vref_v), folder, "leak")
    return figures(log, ("leak_na",))["leak_na"]


def pcap_leak(corner: str, folder: Path) -> float:
    """Gate current, in nA, that a thin-oxide PMOS capacitor would drive into o1 (why XCC is a
    MIM)."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    log = run(PCAP_DECK.format(header=header.resolve(), o1_v=PCAP_O1_V), folder, "pcap")
    return figures(log, ("into_o1_na",))["into_o1_na"]


def vref_resistance(corner: str, folder: Path, vref_v: float, vddg_v: float,
                    i_a: float = 20e-9) -> float:
    """vref's output resistance in kOhm: its drop when i_a is drawn from it, the rail loaded as
    in the gmrail bench's loop deck at the least load."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    net = ROOT / "build" / "netlist"
    least, _, _ = g.load_range(g.design_code())
    deck = g.loop_deck(header, net / "gmrail.spice", net / "gmcell_steer.spice", least, vref_v,
                       vddg_v)
    deck = deck[:deck.index(".control")] + "IREF vref 0 0\n" + VREF_DECK_CONTROL.format(i_a=i_a)
    return figures(run(deck, folder, "vref"), ("r_vref_kohm",))["r_vref_kohm"]


def case(corner: str, name: str, folder: Path, devices: int, vbias_v: float) -> dict:
    """ripple_mv and irail_ua of one case at one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    net = ROOT / "build" / "netlist"
    rail = net / "gmrail.spice"
    cell = "gmcell" if name.startswith("gated") else "gmcell_steer"
    units = [net / f"{cell}.spice"]
    for p in (rail, *units):
        if not p.is_file():
            raise StudyError(f"{p} not found (make netlist)")
    extra = ""
    if name == "gated_decap":
        extra = (f"* the plan's decoupling, {devices} kit MOS capacitors on the rail\n"
                 f"XDEC 0 vddg 0 0 sg13_lv_nmos w={DECAP_W_UM}u l={DECAP_L_UM}u ng=1 m={devices}")
    deck = g.ripple_deck(header, rail, units[0], g.design_code(), CORNERS[corner][2], vbias_v,
                         cell, extra, WINDOWS, FROM_S)
    if cell == "gmcell":
        # the rail's schematic netlist brings gmcell_steer (its replicas); the gated load's own
        deck = deck.replace(f".include {rail.resolve()}",
                            f".include {rail.resolve()}\n.include {units[0].resolve()}", 1)
    log = run(deck, folder, "ripple")
    t, v = g.read_wave(folder / "ripple.txt")
    cur = figures(log, ("irail_ua", "iload_ua"))
    # the rail's level: the mean over the same span (ripple_mv refuses a rail far from it)
    keep = (t >= FROM_S) & (t <= TO_S)
    v_mean = float(v[keep].mean())
    return {"ripple_mv": g.ripple_mv(t, v, FROM_S, v_mean, TO_S), "irail_ua": cur["irail_ua"],
            "iload_ua": cur["iload_ua"], "vddg_v": v_mean}


CASES = ("steered", "gated", "gated_decap")


def study(jobs: int, run_dir: Path) -> tuple:
    d = decap("tt", run_dir / "decap")
    devices = round(DECAP_F / (d["c_ff"] * 1e-15))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        levels = dict(zip(STUDY_CORNERS, ex.map(lambda c: vbias(c, run_dir / c / "startup"),
                                                STUDY_CORNERS)))
        work = [(c, n) for c in STUDY_CORNERS for n in CASES]
        res = list(ex.map(lambda cn: case(cn[0], cn[1], run_dir / cn[0] / cn[1], devices,
                                          levels[cn[0]][0]), work))
        leaks = dict(zip(STUDY_CORNERS, ex.map(
            lambda c: leakage(c, run_dir / c / "leak", *levels[c]), STUDY_CORNERS)))
        rvref = dict(zip(STUDY_CORNERS, ex.map(
            lambda c: vref_resistance(c, run_dir / c / "vref", *levels[c]), STUDY_CORNERS)))
        pcap = dict(zip(STUDY_CORNERS, ex.map(lambda c: pcap_leak(c, run_dir / c / "pcap"),
                                              STUDY_CORNERS)))
    return d, devices, dict(zip(work, res)), {c: (levels[c], leaks[c], rvref[c], pcap[c])
                                               for c in STUDY_CORNERS}


def report(d: dict, devices: int, res: dict, bias: dict, commit: str) -> str:
    area_mm2 = devices * DECAP_W_UM * DECAP_L_UM * 1e-6
    lines = [f"Generated by `python3 -m eistapcells.benches.gmrail_study` on commit {commit}, "
             "on the schematics (build/netlist); do not edit.", "",
             f"Kit MOS capacitor (sg13_lv_nmos {DECAP_W_UM:g} x {DECAP_L_UM:g} um at "
             f"{DECAP_V:g} V, tt): {d['c_ff']:.4g} fF, gate leakage {d['leak_na']:.4g} nA; "
             f"{devices} of them make the plan's {DECAP_F * 1e12:g} pF: {area_mm2:.4g} mm^2 and "
             f"{devices * d['leak_na'] / 1e3:.3g} uA of leakage at tt.", "",
             "| case | corner | ripple (mV) | rail's own current (uA) | load current (uA) | "
             "VDDG (V) |", "|---|---|---|---|---|---|"]
    for (corner, name), r in res.items():
        lines.append(f"| {name} | {corner} | {r['ripple_mv']:.4g} | {r['irail_ua']:.4g} | "
                     f"{r['iload_ua']:.4g} | {r['vddg_v']:.4g} |")
    lines += ["", "What the block's input bias must feed, and what vref can: the gate current of the "
              f"{g.UNITS} units' inputs at vref, on the rail, and vref's output resistance (its "
              "drop under 20 nA drawn, the rail loaded as in the gmrail bench).", "",
              "| corner | vref (V) | VDDG (V) | gates' current (nA) | vref's output resistance "
              "(kOhm) | a thin-oxide PMOS cap's current into o1 (nA) |", "|---|---|---|---|---|---|"]
    for corner, ((vref_v, vddg_v), leak, r_k, pc) in bias.items():
        lines.append(f"| {corner} | {vref_v:.4g} | {vddg_v:.4g} | {leak:.4g} | {r_k:.4g} | "
                     f"{pc:.4g} |")
    lines += ["", f"The last column: a 10 x 10 um sg13_lv_pmos with its gate at o1 ({PCAP_O1_V:g} V) "
              "and the rest at vdd, the compensation capacitor first tried; XCC is a MIM."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=6)
    ap.add_argument("--dir", type=Path, default=RUN_DIR)
    ap.add_argument("--out", type=Path, default=OUT)
    args = ap.parse_args(argv)
    try:
        commit = provenance.commit(["eistapcells", "xschem"])
        d, devices, res, bias = study(args.jobs, args.dir)
    except (StudyError, SimulationError, g.BenchError, provenance.ProvenanceError) as err:
        print(f"gmrail_study: {err}", file=sys.stderr)
        return 1
    args.out.write_text(report(d, devices, res, bias, commit))
    print(f"gmrail_study: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
