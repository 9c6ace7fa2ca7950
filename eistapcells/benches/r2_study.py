"""Design review R2 (docs/review.md): the spread over the seven corners of the filter's gain
factor Ti/(R*Ci) when the constant-gm rail holds the unit's gm at 1/R of a kit rppd, against an
rhigh of the same value at tt; writes docs/r2_figures.md (generated; do not edit).

    python3 -m eistapcells.benches.r2_study [--jobs 7] [--dir build/study/r2] [--out FILE]

Reads build/netlist/tb_gmcell.spice and build/netlist/gmcell.spice (make netlist). Per corner,
in its own folder: the ideal loop of xschem/tb_gmcell.sch with its rppd, the same loop with the
rppd swapped for the rhigh, and a cap_cmim of Ci's size whose capacitance is read from its AC
current. Each figure that cannot be had stops the study with an error that names it.
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import provenance
from . import gmcell_op
from .figures import FigureError, parse_figures
from .ngspice import CORNERS, SimulationError, cap_section, corner_header, run

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "docs" / "r2_figures.md"
RUN_DIR = ROOT / "build" / "study" / "r2"

# Cap corner of each corner (the specification pairs res and cap; tests/test_r2_study.py holds it
# to signoff/afir.limits.toml).
CAP_CORNERS = {c: cap_section(c) for c in CORNERS}

# Ci: two kit cap_cmim of 59.7 um x 59.7 um in parallel, 10.7 pF at cap_typ (docs/coeffs.md,
# section Design point); two, since the kit's cmim pcell stops at 8 pF (sg13g2_tech.json cmim_maxC).
CI_W_M = 59.7e-6
CI_L_M = 59.7e-6
CI_M = 2
CI_FREQ_HZ = 1e6          # far below the 55 mOhm series pole; any frequency reads the same C
CI_LOSS_MAX = 1e-3        # real/imag of its admittance: above this the reading is not a capacitor

# rhigh of the rail's reference: the kit's least width, its length found at tt against the rppd.
RHIGH_W_M = 0.5e-6
RHIGH_L_MIN_M = 0.96e-6   # sg13g2_tech.json rhigh_minL
RHIGH_L_MAX_M = 1e-3      # sg13g2_tech.json rhigh_maxL
RHIGH_TRY_L_M = (500e-6, 1000e-6)
RHIGH_MATCH = 1e-4        # relative; the 5 nm grid alone leaves about 1e-5 at 700 um
GRID_M = 5e-9
V_REF_V = 10e-3           # tb_gmcell's VR = 2 dv across its rppd, body and low end at 0

LOOP_TOL = 1e-3           # gm*R against 1: the testbench's own settle limit
WINDOW_DB = 8.0           # the gain row, 14..22 dB (signoff/afir.limits.toml, spec gain)
GAIN_TT_DB = 18.0         # the design point at tt (docs/coeffs.md, section Design point)

# The testbench's reference resistor: one instance line of the kit's rppd.
_RREF = re.compile(r"^(XRREF\s+\S+\s+\S+\s+\S+\s+)rppd\b(.*)$", re.IGNORECASE | re.MULTILINE)
_PARAM = r"(?:^|\s){}=(\S+)"

SIZE_DECK = """r2_study: rhigh length against tb_gmcell's rppd at tt, its bias {v_v} V, body at 0
{header}
VP p 0 {v_v}
VMP p p1 0
{rppd}
{rhighs}
.control
set num_threads=1
op
let r_rppd_ohm = {v_v} / i(vmp)
{lets}
print r_rppd_ohm {names}
.endc
.end
"""

CAP_DECK = """r2_study: cap_cmim {n} x {w_um} um x {l_um} um, C from its AC current at {freq_hz} Hz
.lib cornerCAP.lib {cap}
.temp {temp_c}
VC p 0 dc 0 ac 1
XC p 0 cap_cmim w={w_m} l={l_m} m={n}
.control
set num_threads=1
ac lin 1 {freq_hz} {freq_hz}
* the source's current runs into its + node, so the cap's current is -i(vc)
let y = -i(vc)
let cmim_pf = real(imag(y) / (2 * pi * real(frequency))) * 1e12
let cmim_loss = real(real(y) / imag(y))
print cmim_pf cmim_loss
.endc
.end
"""


class StudyError(RuntimeError):
    """A figure of the study is missing, out of its range, or its inputs are not as expected."""


@dataclass(frozen=True)
class Resistor:
    """A kit resistor of the rail's reference, in the testbench's instance syntax."""
    model: str
    w_m: float
    l_m: float

    def instance(self, prefix: str) -> str:
        return (f"{prefix}{self.model} w={self.w_m * 1e6:.6g}e-6 l={self.l_m * 1e6:.9g}e-6 "
                "m=1 b=0")


@dataclass(frozen=True)
class CornerResult:
    corner: str
    r_rppd_ohm: float
    gm_rppd_s: float
    r_rhigh_ohm: float
    gm_rhigh_s: float
    ci_f: float


# --- Pure parts ----------------------------------------------------------------------------------

def rppd_of_testbench(tb_text: str) -> Resistor:
    """The testbench's reference rppd, read from its one XRREF line."""
    lines = _RREF.findall(tb_text)
    if len(lines) != 1:
        raise StudyError("expected one XRREF rppd line in the testbench netlist, "
                         f"found {len(lines)}")
    rest = lines[0][1]
    size = {}
    for name in ("w", "l"):
        m = re.search(_PARAM.format(name), rest)
        try:
            size[name] = float(m.group(1))
        except (AttributeError, ValueError):
            raise StudyError(f"XRREF: no plain number for {name}= in {rest.strip()!r}") from None
    return Resistor("rppd", size["w"], size["l"])


def swap_reference(deck_text: str, resistor: Resistor) -> str:
    """The deck with its XRREF rppd replaced by the given resistor on the same nodes."""
    rppd_of_testbench(deck_text)
    return _RREF.sub(lambda m: resistor.instance(m.group(1)), deck_text)


def loop_point(figures: dict) -> tuple:
    """(R in ohm, gm in S) of one loop run; StudyError if gm*R is not 1 within LOOP_TOL."""
    r_ohm, gm_s = figures["r_ref_mohm"] * 1e6, figures["gm_us"] * 1e-6
    if not (r_ohm > 0 and gm_s > 0):
        raise StudyError(f"the loop gave R = {r_ohm:.6g} ohm and gm = {gm_s:.6g} S: not positive")
    if abs(gm_s * r_ohm - 1) > LOOP_TOL:
        raise StudyError(f"gm*R = {gm_s * r_ohm:.6f}: the loop did not hold gm at 1/R "
                         f"(limit {LOOP_TOL:g})")
    return r_ohm, gm_s


def read_cap_f(log: str) -> float:
    """Capacitance in F from a cap deck's log; FigureError or StudyError on anything else."""
    fig = parse_figures(log, ("cmim_pf", "cmim_loss"))
    if fig["cmim_pf"] <= 0:
        raise StudyError(f"cmim_pf = {fig['cmim_pf']:g}: the AC current does not lead the voltage")
    if abs(fig["cmim_loss"]) > CI_LOSS_MAX:
        raise StudyError(f"cmim_loss = {fig['cmim_loss']:g}: past {CI_LOSS_MAX:g}, "
                         "the admittance is not that of a capacitor")
    return fig["cmim_pf"] * 1e-12


def rhigh_length_m(r_target_ohm: float, tries: list) -> float:
    """Length on the 5 nm grid for r_target from two (length m, R ohm) tries; R linear in L."""
    (l1, r1), (l2, r2) = tries
    if not (r2 - r1) * (l2 - l1) > 0:
        raise StudyError(f"rhigh does not grow with length: {r1:.6g} ohm at {l1:g} m, "
                         f"{r2:.6g} ohm at {l2:g} m")
    l_m = l1 + (r_target_ohm - r1) * (l2 - l1) / (r2 - r1)
    l_m = round(l_m / GRID_M) * GRID_M
    if not RHIGH_L_MIN_M <= l_m <= RHIGH_L_MAX_M:
        raise StudyError(f"rhigh length {l_m * 1e6:.3f} um for {r_target_ohm:.6g} ohm is outside "
                         f"the kit's {RHIGH_L_MIN_M * 1e6:g} .. {RHIGH_L_MAX_M * 1e6:g} um")
    return l_m


def gain_factor_db(r_ohm, ci_f, r_tt_ohm: float, ci_tt_f: float) -> np.ndarray:
    """Ti/(R*Ci) relative to tt, in dB (Ti is the clock's and cancels)."""
    r_ohm, ci_f = np.asarray(r_ohm, float), np.asarray(ci_f, float)
    return 20 * np.log10((r_tt_ohm * ci_tt_f) / (r_ohm * ci_f))


def spread_db(values_db) -> float:
    """Greatest minus least; StudyError on an empty table or a value that is not finite."""
    v = np.asarray(values_db, float).ravel()
    if v.size == 0:
        raise StudyError("spread of an empty table")
    if not np.all(np.isfinite(v)):
        raise StudyError(f"spread of a table with a value that is not finite: {v.tolist()}")
    return float(v.max() - v.min())


def window_verdict(spread: float, window_db: float = WINDOW_DB) -> str:
    if spread <= window_db:
        return f"inside, {window_db - spread:.2f} dB to spare"
    return f"past it by {spread - window_db:.2f} dB"


# --- Runs ----------------------------------------------------------------------------------------

def _need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise StudyError(f"{what} not found: {path} (make netlist)")
    return path


def netlists() -> tuple:
    """(testbench text, gmcell netlist path); refused when missing or older than its schematic."""
    tb = _need(ROOT / gmcell_op.TB_NETLIST, "the testbench netlist")
    unit = _need(ROOT / gmcell_op.SCHEMATIC_NETLIST, "the schematic netlist")
    for net, sources in ((tb, ("tb_gmcell.sch", "gmcell.sch", "gmcell.sym")),
                         (unit, ("gmcell.sch",))):
        for src in sources:
            sch = ROOT / "xschem" / src
            if sch.is_file() and sch.stat().st_mtime > net.stat().st_mtime:
                raise StudyError(f"{net} is older than {sch}: make netlist")
    return tb.read_text(), unit


def size_rhigh(rppd: Resistor, run_dir: Path) -> tuple:
    """(rhigh, its R, the rppd's R) at tt: the rhigh of width RHIGH_W_M and the rppd's R."""
    def deck(lengths):
        rhighs, lets, names = [], [], []
        for k, l_m in enumerate(lengths, 1):
            rhighs += [f"VH{k} h{k} 0 {V_REF_V}", f"VMH{k} h{k} h{k}r 0",
                       Resistor("rhigh", RHIGH_W_M, l_m).instance(f"XH{k} h{k}r 0 0 ")]
            lets.append(f"let r_h{k}_ohm = {V_REF_V} / i(vmh{k})")
            names.append(f"r_h{k}_ohm")
        text = SIZE_DECK.format(v_v=V_REF_V, header=corner_header("tt"),
                                rppd=rppd.instance("XP p1 0 0 "), rhighs="\n".join(rhighs),
                                lets="\n".join(lets), names=" ".join(names))
        return text, ("r_rppd_ohm", *names)

    text, names = deck(RHIGH_TRY_L_M)
    fig = parse_figures(run(text, run_dir, "rhigh_try"), names)
    r_target = fig["r_rppd_ohm"]
    l_m = rhigh_length_m(r_target, [(RHIGH_TRY_L_M[0], fig["r_h1_ohm"]),
                                    (RHIGH_TRY_L_M[1], fig["r_h2_ohm"])])
    text, names = deck([l_m])
    fig = parse_figures(run(text, run_dir, "rhigh_check"), names)
    if abs(fig["r_h1_ohm"] / fig["r_rppd_ohm"] - 1) > RHIGH_MATCH:
        raise StudyError(f"rhigh of {l_m * 1e6:.3f} um gives {fig['r_h1_ohm']:.6g} ohm against "
                         f"the rppd's {fig['r_rppd_ohm']:.6g} ohm (limit {RHIGH_MATCH:g})")
    return Resistor("rhigh", RHIGH_W_M, l_m), fig["r_h1_ohm"], fig["r_rppd_ohm"]


def loop_run(tb_text: str, unit: Path, corner: str, resistor: Resistor | None,
             run_dir: Path, name: str) -> tuple:
    """(R ohm, gm S) of the testbench's loop at a corner; its rppd swapped if resistor is given."""
    header = run_dir / f"{name}_header.spice"
    run_dir.mkdir(parents=True, exist_ok=True)
    header.write_text(corner_header(corner))
    deck = gmcell_op.bench_deck(tb_text, header, unit)
    if resistor is not None:
        deck = swap_reference(deck, resistor)
    return loop_point(parse_figures(run(deck, run_dir, name), gmcell_op.FIGURES))


def cap_deck(corner: str) -> str:
    if corner not in CAP_CORNERS:
        raise StudyError(f"unknown corner {corner!r}; known: {', '.join(CAP_CORNERS)}")
    return CAP_DECK.format(cap=CAP_CORNERS[corner], temp_c=CORNERS[corner][1], n=CI_M,
                           w_um=f"{CI_W_M * 1e6:g}", l_um=f"{CI_L_M * 1e6:g}", w_m=CI_W_M,
                           l_m=CI_L_M, freq_hz=f"{CI_FREQ_HZ:g}")


def measure_cap_f(corner: str, run_dir: Path) -> float:
    """Ci at a corner's cap section and temperature, in F, from the simulation."""
    return read_cap_f(run(cap_deck(corner), run_dir, "ci"))


def run_corner(corner: str, tb_text: str, unit: Path, rhigh: Resistor,
               run_dir: Path) -> CornerResult:
    """One worker: both loops and Ci at one corner, in run_dir."""
    r_p, gm_p = loop_run(tb_text, unit, corner, None, run_dir, "loop_rppd")
    r_h, gm_h = loop_run(tb_text, unit, corner, rhigh, run_dir, "loop_rhigh")
    return CornerResult(corner, r_p, gm_p, r_h, gm_h, measure_cap_f(corner, run_dir))


# --- The document --------------------------------------------------------------------------------

def commit_note() -> str:
    """Short commit, and whether the sources of the figures differ from it."""
    try:
        return "commit " + provenance.commit(["eistapcells", "xschem"])
    except provenance.ProvenanceError as err:
        raise StudyError(str(err)) from err


def _shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def document(rows: list, rhigh: Resistor, rhigh_tt: tuple, rppd: Resistor, command: str,
             commit: str, elapsed_s: float, jobs: int, run_dir: Path) -> str:
    by = {r.corner: r for r in rows}
    if "tt" not in by:
        raise StudyError("no tt row: the gain factors are relative to tt")
    tt = by["tt"]
    r_p = np.array([r.r_rppd_ohm for r in rows])
    r_h = np.array([r.r_rhigh_ohm for r in rows])
    ci = np.array([r.ci_f for r in rows])
    g_p = gain_factor_db(r_p, ci, tt.r_rppd_ohm, tt.ci_f)
    g_h = gain_factor_db(r_h, ci, tt.r_rhigh_ohm, tt.ci_f)
    s_p, s_h = spread_db(g_p), spread_db(g_h)
    out = [
        "# Design review R2: gain spread of the gm rail on rppd and on rhigh",
        "",
        f"Generated by `{command}` on {commit}; do not edit. Read with docs/review.md (R2).",
        f"The run took {elapsed_s:.0f} s with {jobs} workers, one folder a corner under "
        f"{_shown(run_dir)}/.",
        "",
        "Method: at each corner of the specification (signoff/afir.limits.toml, [[corner]]; MOS, "
        "res and cap sections of the kit's corner libraries) the ideal constant-gm loop of "
        "xschem/tb_gmcell.sch holds the unit's gm (build/netlist/gmcell.spice) at 1/R; R is the "
        "loop's own 2 dv / I(VMR) (r_ref_mohm). The rhigh run is the same deck with XRREF swapped.",
        f"rppd: w = {rppd.w_m * 1e6:g} um, l = {rppd.l_m * 1e6:g} um (tb_gmcell). "
        f"rhigh: w = {rhigh.w_m * 1e6:g} um, l = {rhigh.l_m * 1e6:.3f} um, b = 0, found at tt "
        f"by simulation to {rhigh_tt[0] / 1e6:.6f} MOhm against the rppd's "
        f"{rhigh_tt[1] / 1e6:.6f} MOhm at {V_REF_V * 1e3:g} mV, then fixed.",
        f"Ci: {CI_M} kit cap_cmim of w = l = {CI_W_M * 1e6:g} um in parallel at the corner's cap "
        f"section and temperature, C = Im(I)/(2 pi f V) of its AC current at "
        f"{CI_FREQ_HZ / 1e6:g} MHz.",
        "Gain factor: Ti/(R*Ci) relative to tt, 20 log10((R_tt Ci_tt)/(R Ci)).",
        "",
        "| corner | R rppd (MOhm) | gm rppd (uS) | R rhigh (MOhm) | gm rhigh (uS) | Ci (pF) | "
        "gain factor rppd (dB re tt) | gain factor rhigh (dB re tt) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r, gp, gh in zip(rows, g_p, g_h):
        out.append(f"| {r.corner} | {r.r_rppd_ohm / 1e6:.4f} | {r.gm_rppd_s * 1e6:.4f} | "
                   f"{r.r_rhigh_ohm / 1e6:.4f} | {r.gm_rhigh_s * 1e6:.4f} | {r.ci_f * 1e12:.4f} | "
                   f"{gp:+.2f} | {gh:+.2f} |")
    out += [
        "",
        f"Spread (greatest minus least gain factor) against the {WINDOW_DB:g} dB window of the "
        "gain row (14..22 dB, signoff/afir.limits.toml, spec gain):",
        "",
        f"- rppd: {s_p:.2f} dB, {window_verdict(s_p)}; with tt at {GAIN_TT_DB:.2f} dB "
        f"(docs/coeffs.md, Design point) the gain spans {GAIN_TT_DB + g_p.min():.2f} .. "
        f"{GAIN_TT_DB + g_p.max():.2f} dB.",
        f"- rhigh: {s_h:.2f} dB, {window_verdict(s_h)}; with tt at {GAIN_TT_DB:.2f} dB the gain "
        f"spans {GAIN_TT_DB + g_h.min():.2f} .. {GAIN_TT_DB + g_h.max():.2f} dB.",
        "",
    ]
    return "\n".join(out)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=7, help="parallel corners (default 7)")
    ap.add_argument("--dir", type=Path, default=RUN_DIR,
                    help="run folders (default build/study/r2)")
    ap.add_argument("--out", type=Path, default=OUT,
                    help="the document (default docs/r2_figures.md)")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= len(CORNERS):
        ap.error(f"--jobs takes 1 .. {len(CORNERS)}")
    start = time.monotonic()
    try:
        commit = commit_note()
        tb_text, unit = netlists()
        rppd = rppd_of_testbench(tb_text)
        rhigh, r_h_tt, r_p_tt = size_rhigh(rppd, args.dir / "size_rhigh")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_corner, c, tb_text, unit, rhigh, args.dir / c)
                       for c in CORNERS]
            rows = [f.result() for f in futures]
        command = " ".join(["python3 -m eistapcells.benches.r2_study", *argv])
        text = document(rows, rhigh, (r_h_tt, r_p_tt), rppd, command, commit,
                        time.monotonic() - start, args.jobs, args.dir)
    except (StudyError, SimulationError, FigureError, gmcell_op.BenchError) as err:
        print(f"r2_study: {err}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
