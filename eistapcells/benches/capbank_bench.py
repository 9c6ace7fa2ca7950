# ----------------------------------------------------------------------------
# capbank_bench.py  Integration caps, their reset, and the prefilter
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

from ..cells.capbank import CapBankParams
from .command import bench_main
from .figures import FigureError, parse_figures
from .ngspice import CORNERS, SimulationError, defines, run, schematic_inputs, signoff_env

HALVES = ("ap", "an", "bp", "bn")
CAPS = tuple(f"{h}{k}" for h in HALVES for k in (1, 2))     # top[0] .. top[7]
SWITCH_PORTS = ("g c1 c2 out m1 m2 vref int1 int1b int2 int2b rd1 rd1b rd2 rd2b rst1 rst2 "
                "vdd vss")
CELLS = ("capbank", "capswitch", "prefilter")

# Signal levels
VSIG_V = 0.15                 # a cap's full swing about vref
C_LOAD_F = 1e-12              # the readout load on each half's out (the datasheet's largest)
R_G_OHM = 1e9                 # holds each gm output's DC level while no cap is on it
F_CI_HZ = 100e3

# The caps' common mode, the gm unit's trip point at each corner (steer_vtrip of docs/
# gmcell_steer_figures.md, signoff run on c1d14eb)
VREF_V = {"tt": 0.359, "ss_cold": 0.408, "ss_hot": 0.4241, "ff_cold": 0.2973,
          "ff_hot": 0.3283, "sf": 0.3932, "fs": 0.325}

# The prefilter's load: the two halves of a side, each the first array's input capacitance
# (cin_on_pf of docs/gmarray.md, signoff run on 100e2d8); the tiled array will replace it
CIN_HALF_PF = {"tt": 20.97, "ss_cold": 20.29, "ss_hot": 20.16, "ff_cold": 21.97,
               "ff_hot": 22.01, "sf": 20.79, "fs": 21.17}

# Phases of a cap pair (s): cap 1 integrates, then holds and resets while cap 2 integrates.
# Every cap starts in reset; the current into g flows only well inside an integration window.
T_EDGE = 1e-9
T_GAP = 10e-9                 # no two switches of a cap on at once across this gap
T_RESET0 = 0.25e-6
T_INT = 2.0e-6
T_RESET = 0.25e-6
T_GUARD = 50e-9               # the gm current stops this long before a window ends
T_SETTLE = 50e-9              # a residual is read this long after its reset opens
T_READ = 250e-9               # out is read this long after its readout switch closes
T_STEP = 2e-9

FIGURES = (("ci_min_pf", "ci_max_pf", "ratio_err_pct", "cpar_top_ff", "carry_pct",
            "cm_carry_pct", "inj_mv", "hold_pct", "rd_err_pct", "pole_mhz", "pre_noise_nv")
           + tuple(f"carry_{c}_pct" for c in CAPS) + tuple(f"ci_{c}_pf" for c in CAPS))


# The residual runs: the sign of the + and - halves' samples. The linear carry-over is half
# the difference of a pair of runs of opposite sign, so the even-order part drops out (the
# switches' junctions shift the common mode with the square of the swing).
SAMPLES = {"pos": (1.0, -1.0), "neg": (-1.0, 1.0), "cmpos": (1.0, 1.0), "cmneg": (-1.0, -1.0)}


class BenchError(RuntimeError):
    """A netlist, a corner or a figure is missing or cannot be judged."""


# ---- Phase plan ------------------------------------------------------------------------------

def phases() -> dict:
    """(on, off) times of every switch control of a path, in s, and the read-out times."""
    t1 = T_RESET0                         # cap 1 starts integrating
    t2 = t1 + T_INT                       # cap 2 starts; cap 1 holds
    t3 = t2 + T_INT                       # cap 1's reset has ended
    t4 = t3 + T_INT                       # cap 2's reset has ended
    return {
        "int1": [(t1 + T_GAP, t2)],
        "int2": [(t2 + T_GAP, t3)],
        "rd1": [(t2 + T_GAP, t3)],
        "rd2": [(0.0, t2 - T_GAP), (t3 + T_GAP, t4)],
        "rst1": [(0.0, T_RESET0 - T_GAP), (t3 - T_RESET, t3)],
        "rst2": [(0.0, T_RESET0 - T_GAP), (t2 - T_RESET, t2 - T_GAP), (t4 - T_RESET, t4)],
        "read1": t3 + T_SETTLE, "read2": t4 + T_SETTLE,
        "inj1": (t2 - T_EDGE, t2 + T_GAP - T_EDGE), "inj2": (t3 - T_EDGE, t3 + T_GAP - T_EDGE),
        "hold1": (t2 + T_GAP + T_READ, t3 - T_RESET - T_EDGE),
        "stop": t4 + 2 * T_SETTLE,
    }


def pulse_pwl(windows, v_on: float, v_off: float) -> str:
    """PWL points of a control that is v_on within each (on, off) window, v_off elsewhere."""
    points = [(0.0, v_on if windows and windows[0][0] <= 0 else v_off)]
    for on, off in windows:
        if on > 0:
            points += [(on, v_off), (on + T_EDGE, v_on)]
        points += [(off, v_on), (off + T_EDGE, v_off)]
    for (a, _), (b, _) in zip(points, points[1:]):
        if b <= a and not (a == 0 and b == 0):
            raise BenchError(f"control windows overlap or run backwards: {windows}")
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def current_pwl(windows, i_a: float) -> str:
    """PWL of the gm stand-in: i_a inside each window less T_GUARD at both ends, else 0."""
    points = [(0.0, 0.0)]
    for on, off in windows:
        a, b = on + T_GUARD, off - T_GUARD
        points += [(a, 0.0), (a + T_EDGE, i_a), (b - T_EDGE, i_a), (b, 0.0)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


# ---- Decks -----------------------------------------------------------------------------------

def _bank_nodes() -> str:
    # the bank's .subckt order: top[7] .. top[0], then bot
    return " ".join(f"c_{c}" for c in reversed(CAPS)) + " 0"


def ci_deck(header: Path, netlists, corner: str) -> str:
    """Each cap's capacitance from its AC current at F_CI_HZ, every other top plate at AC
    ground, and the kit's cap_cmim of one cap's drawn size alone (its core) at the corner."""
    p = CapBankParams()
    lines = [f"capbank_bench: Ci of each cap at {F_CI_HZ:g} Hz, {corner}",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(n).resolve()}" for n in netlists]
    lines += [f"XB {_bank_nodes()} capbank",
              f"XCORE core 0 cap_cmim w={p.unit_um:g}u l={p.unit_um:g}u m={p.units}",
              "VCORE core 0 dc 0 ac 1"]
    lines += [f"V{c} c_{c} 0 dc {VREF_V[corner]:g} ac 0" for c in CAPS]
    lines += [".control", "set num_threads=1", f"ac lin 1 {F_CI_HZ:g} {F_CI_HZ:g}",
              f"let core_pf = imag(-i(vcore)) / (2 * pi * {F_CI_HZ:g}) * 1e12",
              "print core_pf"]
    for c in CAPS:
        lines += [f"alter v{c} acmag = 1", f"ac lin 1 {F_CI_HZ:g} {F_CI_HZ:g}",
                  f"let ci_{c}_pf = imag(-i(v{c})) / (2 * pi * {F_CI_HZ:g}) * 1e12",
                  f"print ci_{c}_pf", f"alter v{c} acmag = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def carry_deck(header: Path, netlists, corner: str, vdd_v: float, sample: str) -> str:
    """Both paths' four halves on the bank through their switch cells, every cap starting in
    reset; a half's gm output is an ideal current source that brings each cap in turn to
    vref +- VSIG_V, the sign a half's from SAMPLES. Prints every cap's voltage after its own
    reset, and each pair's difference across the opening of its integrate switch."""
    if sample not in SAMPLES:
        raise BenchError(f"unknown sample {sample!r}")
    ph = phases()
    ci = CapBankParams().value_f()
    i_a = ci * VSIG_V / (T_INT - T_GAP - 2 * T_GUARD - T_EDGE)
    vref = VREF_V[corner]
    lines = [f"capbank_bench: reset residual, {sample} sample, {corner}",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(n).resolve()}" for n in netlists]
    lines += [f"VDD vdd 0 {vdd_v:g}", f"VREF vref 0 {vref:g}", f"XB {_bank_nodes()} capbank"]

    # switch controls, the same plan on both paths
    for path in "ab":
        for name in ("int1", "int2", "rd1", "rd2"):
            lines.append(f"V{name}_{path} {name}_{path} 0 pwl({pulse_pwl(ph[name], vdd_v, 0)})")
            lines.append(f"V{name}b_{path} {name}b_{path} 0 "
                         f"pwl({pulse_pwl(ph[name], 0, vdd_v)})")
        for name in ("rst1", "rst2"):
            lines.append(f"V{name}_{path} {name}_{path} 0 pwl({pulse_pwl(ph[name], vdd_v, 0)})")

    # each half: its switch cell, gm stand-in and readout load
    windows = ph["int1"] + ph["int2"]
    for h in HALVES:
        path = h[0]
        sign = SAMPLES[sample][h[1] == "n"]
        ctl = " ".join(f"{n}_{path}" for n in ("int1", "int1b", "int2", "int2b", "rd1",
                                               "rd1b", "rd2", "rd2b", "rst1", "rst2"))
        lines += [f"XS{h} g_{h} c_{h}1 c_{h}2 out_{h} m1_{path} m2_{path} vref {ctl} vdd 0 "
                  f"capswitch",
                  f"IG{h} 0 g_{h} pwl({current_pwl(windows, sign * i_a)})",
                  f"RG{h} g_{h} vref {R_G_OHM:g}",
                  f"CL{h} out_{h} 0 {C_LOAD_F:g}"]

    lines += [".control", "set num_threads=1",
              f"tran {T_STEP:g} {ph['stop']:.6g} 0 {T_STEP:g}"]
    for c in CAPS:
        at = ph["read" + c[-1]]
        lines.append(f"meas tran v_{c}_v find v(c_{c}) at={at:.6g}")
    for path in "ab":
        for k in "12":
            before, after = ph["inj" + k]
            lines.append(f"let pair_{path}{k} = v(c_{path}p{k}) - v(c_{path}n{k})")
            for tag, at in (("pre", before), ("post", after)):
                lines.append(f"meas tran d_{path}{k}_{tag}_v find pair_{path}{k} at={at:.6g}")
        for tag, at in zip(("held", "end"), ph["hold1"]):
            lines.append(f"meas tran d_{path}1_{tag}_v find pair_{path}1 at={at:.6g}")
        lines += [f"let out_{path} = v(out_{path}p) - v(out_{path}n)",
                  f"meas tran o_{path}1_read_v find out_{path} at={ph['hold1'][0]:.6g}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pole_deck(header: Path, netlists, corner: str) -> str:
    """One side's prefilter into the two halves' input capacitance: the -3 dB frequency and
    the input-referred noise at 100 kHz."""
    c_load = 2 * CIN_HALF_PF[corner] * 1e-12
    lines = [f"capbank_bench: prefilter pole and noise, {corner}",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(n).resolve()}" for n in netlists]
    lines += ["VIN in 0 dc 0.36 ac 1", "XP in out 0 prefilter", f"CIN out 0 {c_load:g}",
              ".control", "set num_threads=1",
              "ac dec 200 100k 100meg",
              "meas ac pole_hz when vdb(out)=-3.0103 fall=1",
              "noise v(out) vin lin 1 100k 100k",
              "setplot noise1",
              "let vn_nv = inoise_spectrum * 1e9",
              "print vn_nv",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ---- Readers ---------------------------------------------------------------------------------

def ci_figures(log: str) -> dict:
    """ci_min_pf, ci_max_pf, ratio_err_pct (worst pair), cpar_top_ff (worst cap over the core)
    and each cap's ci_<cap>_pf from the Ci deck's log."""
    names = ("core_pf",) + tuple(f"ci_{c}_pf" for c in CAPS)
    got = parse_figures(log, names)
    for n, v in got.items():
        if v <= 0:
            raise BenchError(f"{n} = {v:g}: the AC current does not lead the voltage")
    ci = {c: got[f"ci_{c}_pf"] for c in CAPS}
    ratio = max(abs(ci[f"{h}1"] / ci[f"{h}2"] - 1) for h in HALVES)
    return {"ci_min_pf": min(ci.values()), "ci_max_pf": max(ci.values()),
            "ratio_err_pct": 100 * ratio,
            "cpar_top_ff": 1e3 * max(v - got["core_pf"] for v in ci.values()),
            **{f"ci_{c}_pf": v for c, v in ci.items()}}


def _voltages(log: str) -> dict:
    names = tuple(f"v_{c}_v" for c in CAPS) + tuple(
        f"d_{p}{k}_{t}_v" for p in "ab" for k in "12" for t in ("pre", "post")) + tuple(
        f"d_{p}1_{t}_v" for p in "ab" for t in ("held", "end")) + tuple(
        f"o_{p}1_read_v" for p in "ab")
    return parse_figures(log, names)


def _linear(up: dict, down: dict) -> dict:
    """Each cap's residual after its reset over its sample, from two runs of opposite sign."""
    return {cap: 100 * abs(up[f"v_{cap}_v"] - down[f"v_{cap}_v"]) / (2 * VSIG_V) for cap in CAPS}


def carry_figures(logs: dict) -> dict:
    """From the residual runs' logs (SAMPLES): carry_<cap>_pct, each cap's linear residual
    after its own reset with a differential sample; carry_pct, the worst of them;
    cm_carry_pct, the worst cap's with a common-mode sample; inj_mv, the largest step of a
    pair's difference across the opening of its integrate switch, in the pos run; hold_pct,
    the largest change of a held cap 1 pair over its hold while cap 2 integrates its sample,
    over the held difference (+- runs), from T_READ after its readout switch closes; rd_err_pct,
    the largest difference of out's pair from the held pair at that time, over the held pair
    (pos run)."""
    missing = [s for s in SAMPLES if s not in logs]
    if missing:
        raise BenchError(f"residual runs missing: {', '.join(missing)}")
    v = {s: _voltages(logs[s]) for s in SAMPLES}
    # a sample that never reached its level says the run, not the reset, went wrong
    for s, want in (("pos", 2 * VSIG_V), ("neg", -2 * VSIG_V)):
        for p in "ab":
            for k in "12":
                level = v[s][f"d_{p}{k}_pre_v"]
                if not 0.75 < level / want < 1.25:
                    raise BenchError(f"run {s}: the pair {p}{k} held {level:.4g} V before its "
                                     f"integrate switch opened, not about {want:g} V")
    carry = _linear(v["pos"], v["neg"])
    cm_carry = max(_linear(v["cmpos"], v["cmneg"]).values())
    inj = max(abs(v["pos"][f"d_{p}{k}_post_v"] - v["pos"][f"d_{p}{k}_pre_v"])
              for p in "ab" for k in "12")
    hold = max(abs((v["pos"][f"d_{p}1_end_v"] - v["pos"][f"d_{p}1_held_v"])
                   - (v["neg"][f"d_{p}1_end_v"] - v["neg"][f"d_{p}1_held_v"]))
               / abs(v["pos"][f"d_{p}1_held_v"] - v["neg"][f"d_{p}1_held_v"]) for p in "ab")
    read = max(abs(v["pos"][f"o_{p}1_read_v"] / v["pos"][f"d_{p}1_held_v"] - 1) for p in "ab")
    return {"carry_pct": max(carry.values()), "cm_carry_pct": cm_carry, "inj_mv": 1e3 * inj,
            "hold_pct": 100 * hold, "rd_err_pct": 100 * read,
            **{f"carry_{cap}_pct": x for cap, x in carry.items()}}


def pole_figures(log: str) -> dict:
    """pole_mhz and pre_noise_nv (both sides' noise, sqrt(2) times one side's)."""
    got = parse_figures(log, ("pole_hz", "vn_nv"))
    if got["pole_hz"] <= 0 or got["vn_nv"] <= 0:
        raise BenchError(f"pole {got['pole_hz']:g} Hz, noise {got['vn_nv']:g} nV/rtHz: "
                         "not a response")
    return {"pole_mhz": got["pole_hz"] / 1e6, "pre_noise_nv": math.sqrt(2) * got["vn_nv"]}


# ---- Bench -----------------------------------------------------------------------------------

def measure(header: Path, netlists, folder: Path, corner: str, vdd_v: float) -> dict:
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    folder = Path(folder)
    figures = ci_figures(run(ci_deck(header, netlists, corner), folder / "ci", "ci"))
    logs = {s: run(carry_deck(header, netlists, corner, vdd_v, s), folder / s, s)
            for s in SAMPLES}
    figures.update(carry_figures(logs))
    figures.update(pole_figures(run(pole_deck(header, netlists, corner), folder / "pole",
                                    "pole")))
    return figures


def inputs(schematic: bool, corner: str | None, run_dir: Path | None,
           netlists: list | None = None) -> tuple:
    """(header, netlists, folder, corner, vdd) from signoff's environment, or with --schematic
    the kit's corner libraries and build/netlist (or the given netlists)."""
    if schematic:
        header, folder, corner, vdd_v = schematic_inputs(corner, run_dir, "capbank")
        netlists = [Path(n) for n in (netlists or [f"build/netlist/{c}.spice" for c in CELLS])]
    else:
        header, netlist, folder = signoff_env(False, "this bench measures corners only")
        netlists = [netlist]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        vdd_v = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd_v):
            raise BenchError("SIGNOFF_VDD is not set to a number")
    for n in netlists:
        if not n.is_file():
            raise BenchError(f"netlist not found: {n}")
    for cell in CELLS:
        if not any(defines(n, cell) for n in netlists):
            raise BenchError(f"no .subckt {cell} in {', '.join(map(str, netlists))}")
    return header, netlists, folder, corner, vdd_v


def main(argv=None) -> int:
    def options(ap):
        ap.add_argument("--netlist", action="append", type=Path,
                        help="a netlist in place of build/netlist's, with --schematic "
                             "(repeat for each; the three cells must be defined)")

    def figures_of(args):
        header, netlists, folder, corner, vdd_v = inputs(args.schematic, args.corner, args.dir,
                                                         args.netlist)
        figures = measure(header, netlists, folder, corner, vdd_v)
        return {k: figures[k] for k in FIGURES}
    return bench_main(argv, "capbank_bench", "Integration caps, their reset, and the prefilter",
                      figures_of, (BenchError, SimulationError, FigureError, ValueError),
                      options, with_schematic=("corner", "dir", "netlist"))


if __name__ == "__main__":
    sys.exit(main())
