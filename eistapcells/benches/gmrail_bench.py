# ----------------------------------------------------------------------------
# gmrail_bench.py  The VDDG regulator on the block's unit load
# ----------------------------------------------------------------------------
"""Bench gmrail: the VDDG regulator (gmrail) with the gm arrays' load of steered units.

As a signoff command bench, once per corner, from the project's root:
    python3 -m eistapcells.benches.gmrail_bench
with SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted gmrail and gmcell_steer, the bench's two
cells) and SIGNOFF_DIR; the load units are that extracted gmcell_steer.
Without signoff, on the schematics and the kit's corner libraries:
    python3 -m eistapcells.benches.gmrail_bench --schematic --corner tt

Stimulus (every deck): VDD = {vdd} on vdd and, through a 0 V ammeter, on vdd_su (the start-up
circuit's own pin); vsen tied to vddg through VINJ (0 V, Middlebrook's injection point). The load
is the block's 1020 steered units in groups (ngspice m=), each half's inputs on its own node held
at vref by an ideal stand-in for the input bias; the + half's outputs at vref + VSIG_V and the -
half's at vref - VSIG_V (the integration caps' swing, their common mode held by an ideal
stand-in for the CMFB), the dump at vref (an ideal stand-in for its driver). A probe pair on the
rail (inputs at its trip point -+ 5 mV, outputs held there) gives gm; RTB is tb_gmcell's rppd
with tb_gmcell's 10 mV across it, whose 1/R is the ideal loop's gm at this corner.

Measurements and limits (signoff/prims.toml; budgets derived in docs/gmrail.md):
- startup deck (run first): VDD ramped from 0 V in 1 us and in 100 us, uic (every node
  discharged), the stand-ins following vref -> su_fast_pct, su_slow_pct = |VDDG 20 us after the
  ramp's end / its .op value - 1| (<= 1 %); where vref settles is the level at which the other
  decks hold the stand-ins.
- loop deck, at the least and the most load of the code (units steered to out, both paths and
  halves): .op -> vddg_v, gm_lo_us, gm_hi_us (0.35..0.5 uS), gm_err_pct = worst |gm*R_tb - 1|
  (<= 3 %), irail_ua (the regulator's own current: <= 3 uA, <= 1.5 uA at tt), istart_na
  (I(vdd_su) once released, <= 50 nA); .ac with voltage then current injection at VINJ ->
  pm_deg, the least phase margin at any 0 dB crossing of either load (>= 45 deg), ugf_khz.
- ripple deck: both paths' enable lines running the design code (eistapcells.pwl), its .op
  started where the start-up run ended -> ripple_mv, the peak deviation of VDDG from its mean
  while both paths run, after their first windows (<= 2 mV); a rail that moves more than
  DRIFT_MAX_MV over that period is still settling, and the bench stops with an error.
- step deck: at the least load, a load current step of the largest code step (the most units
  that change state between two taps, both paths) times a unit's current -> ring_pct, the largest swing past the
  final value after the first peak, over that peak (<= 10 %: no ringing).
Every reader refuses a missing or garbled file; the loop and waveform readers are tested in
tests/test_gmrail_bench.py.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import coeffs, dac, pwl
from .command import bench_main
from .figures import FigureError, parse_figures
from .ngspice import (SINGULAR_FIRST_STEP, SimulationError, defines, run, schematic_inputs,
                      signoff_env)

UNITS = 1020                 # every unit of the block, biased all the time
VSIG_V = 0.15                # the integration caps' swing about the dump
DV_V = 0.005                 # the probe pair's input step
DESIGN_ATTEN_DB = 86.0       # the design code (docs/coeffs.md)
DESIGN_PREFILTER_HZ = 4.5e6
T_AFTER_S = 20e-6            # start-up: VDDG is judged this long after the ramp's end
RAMPS_S = {"fast": 1e-6, "slow": 100e-6}
# two windows a path: the first settles the paths' start, the second is one whole period of both
RIPPLE_WINDOWS = 2
# from path A's second window: one whole period in which both paths run their code
RIPPLE_FROM_S = pwl.Timing().t0_s + dac.TI_S
RIPPLE_TO_S = pwl.Timing().t0_s + RIPPLE_WINDOWS * dac.TI_S
# a rail that moves more than this over the ripple's period is still settling: its figure would
# be the settling, not the ripple (seen: 9.1 mV at ss_cold from a .op that had failed, against at
# most 0.014 mV at the other corners); a tenth of the ripple's 2 mV
DRIFT_MAX_MV = 0.2
STEP_AT_S = 3e-6
STEP_RUN_S = 18e-6
LOOP_FIGURES = ("vddg_v", "gm_us", "gm_err_pct", "irail_ua", "istart_na", "iunit_na")
FIGURES = ("vddg_v", "gm_lo_us", "gm_hi_us", "gm_err_pct", "irail_ua", "istart_na", "pm_deg",
           "ugf_khz", "su_fast_pct", "su_slow_pct", "ripple_mv", "ring_pct")
PORTS = "vdd vss vddg vsen vref vdd_su"


class BenchError(RuntimeError):
    """A file is missing or garbled, or a waveform cannot be judged."""


def design_code() -> np.ndarray:
    return coeffs.design(DESIGN_ATTEN_DB, DESIGN_PREFILTER_HZ).code


def load_range(code) -> tuple:
    """(least, most, largest step) of the units steered to out at once: both paths (B 16 taps
    after A), both halves."""
    u = dac.units_on(code)
    total = 2 * (u + np.roll(u, -dac.N_TAPS // 2))
    return int(total.min()), int(total.max()), int(np.abs(total - np.roll(total, 1)).max())


# ---- readers ---------------------------------------------------------------------------------

def read_columns(path: Path, columns: int) -> np.ndarray:
    """The numbers of an ngspice wrdata file as rows x columns; BenchError if absent or garbled."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no ngspice data: {path}")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        try:
            values = [float(p) for p in parts]
        except ValueError as err:
            raise BenchError(f"{path}:{n}: not numbers: {line.strip()!r}") from err
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path}:{n}: expected {columns} finite numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows of data")
    return np.array(rows)


def read_wave(path: Path, vectors: int = 1) -> tuple:
    """(t, v) of a one-vector transient wrdata file, or (t, v1, v2, ...) of several; time must
    rise and be the same for each."""
    data = read_columns(path, 2 * vectors)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise BenchError(f"{path}: time does not rise")
    if any(not np.array_equal(t, data[:, 2 * k]) for k in range(1, vectors)):
        raise BenchError(f"{path}: the vectors' times differ")
    return (t, *(data[:, 2 * k + 1] for k in range(vectors)))


def loop_gain(tv, ti):
    """Middlebrook's loop gain from the voltage- and current-injection ratios."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margins(f_hz, t) -> list:
    """[(f at a 0 dB crossing, phase margin deg)] of the loop gain t (positive real at low f
    for negative feedback), in the order of frequency; BenchError when none can be read."""
    f_hz, t = np.asarray(f_hz, float), np.asarray(t, complex)
    if f_hz.size < 2 or np.any(np.diff(f_hz) <= 0):
        raise BenchError("loop gain: frequencies must rise, two at least")
    mag_db = 20 * np.log10(np.abs(t))
    if mag_db[0] <= 0:
        raise BenchError(f"loop gain: {mag_db[0]:.3g} dB at {f_hz[0]:.3g} Hz, no gain to cross")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise BenchError(f"loop gain: phase {phase[0]:.3g} deg at {f_hz[0]:.3g} Hz: "
                         "not negative feedback")
    out = []
    for i in np.nonzero(np.sign(mag_db[:-1]) != np.sign(mag_db[1:]))[0]:
        w = mag_db[i] / (mag_db[i] - mag_db[i + 1])
        lf = math.log10(f_hz[i]) + w * (math.log10(f_hz[i + 1]) - math.log10(f_hz[i]))
        out.append((float(10 ** lf), float(180.0 + phase[i] + w * (phase[i + 1] - phase[i]))))
    if not out:
        raise BenchError(f"loop gain: never falls to 0 dB below {f_hz[-1]:.3g} Hz")
    return out


def read_loop(folder: Path) -> tuple:
    """(f, tv, ti) from the loop deck's wrdata files loop_v.txt and loop_i.txt (f re im each)."""
    v = read_columns(Path(folder) / "loop_v.txt", 3)
    i = read_columns(Path(folder) / "loop_i.txt", 3)
    if v.shape != i.shape or not np.allclose(v[:, 0], i[:, 0]):
        raise BenchError(f"{folder}: the two injections' frequencies differ")
    return v[:, 0], v[:, 1] + 1j * v[:, 2], i[:, 1] + 1j * i[:, 2]


def ripple_mv(t, v, t_from_s: float, v_op: float, t_to_s: float = math.inf) -> float:
    """Peak deviation of the rail from its time average from t_from_s to t_to_s, in mV."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    keep = (t >= t_from_s) & (t <= t_to_s)
    if keep.sum() < 10:
        raise BenchError(f"ripple: fewer than 10 points from {t_from_s:.3g} s")
    t, v = t[keep], v[keep]
    mean = float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))
    if not (v_op > 0 and abs(mean / v_op - 1) < 0.5):
        raise BenchError(f"ripple: the rail sits at {mean:.4g} V, not near its .op {v_op:.4g} V")
    return float(np.max(np.abs(v - mean)) * 1e3)


def drift_mv(t, v, t_from_s: float, t_to_s: float) -> float:
    """|V(t_to) - V(t_from)| in mV: zero for a rail in its periodic steady state when the span is
    whole periods; a rail still settling from a wrong start shows here, not as ripple."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not (t[0] <= t_from_s < t_to_s <= t[-1]):
        raise BenchError(f"drift: the span {t_from_s:.3g}..{t_to_s:.3g} s is not inside the run "
                         f"({t[0]:.3g}..{t[-1]:.3g} s)")
    a, b = np.interp([t_from_s, t_to_s], t, v)
    return float(abs(b - a) * 1e3)


def check_settled(t, v, t_from_s: float, t_to_s: float) -> float:
    """The drift over the ripple's period, or BenchError past DRIFT_MAX_MV."""
    drift = drift_mv(t, v, t_from_s, t_to_s)
    if drift > DRIFT_MAX_MV:
        raise BenchError(f"ripple: the rail moves {drift:.3g} mV over one period of the code "
                         f"(at most {DRIFT_MAX_MV:g}): it is settling, not in its steady state")
    return drift


def startup_err_pct(t, v, v_op: float, t_check_s: float) -> float:
    """|V(t_check) / V_op - 1| in %, the rail's error a given time after its ramp."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not v_op > 0:
        raise BenchError(f"start-up: the .op value {v_op!r} is not a rail")
    if t_check_s > t[-1] or t_check_s < t[0]:
        raise BenchError(f"start-up: the run ends at {t[-1]:.3g} s, before {t_check_s:.3g} s")
    return float(abs(np.interp(t_check_s, t, v) / v_op - 1) * 100)


def ring_pct(t, v, t_step_s: float) -> float:
    """After a step at t_step_s: the largest deviation past the final value on the far side of
    the first peak, over that peak, in %."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    after = t >= t_step_s
    if after.sum() < 10:
        raise BenchError(f"step: fewer than 10 points after {t_step_s:.3g} s")
    t, v = t[after], v[after]
    tail = t >= t[0] + 0.8 * (t[-1] - t[0])
    d = v - v[tail].mean()
    i = int(np.argmax(np.abs(d)))
    peak = d[i]
    if abs(peak) < 1e-6:
        raise BenchError("step: the rail did not move (peak under 1 uV)")
    back = -d[i:] * np.sign(peak)
    return float(max(back.max(), 0.0) / abs(peak) * 100)


# ---- decks -----------------------------------------------------------------------------------

def _load_lines(non: int) -> str:
    """The block's units: non steered to out (the + half's at outp, the - half's at outn), the
    rest to dump; en from the supply, so the start-up ramps them as the buffers would."""
    noff = UNITS - non
    lines = []
    for side, n_on, n_off in (("p", non // 2, noff // 2), ("n", non - non // 2, noff - noff // 2)):
        lines.append(f"XLON{side} vin{side} out{side} dump vdd 0 vgl 0 gmcell_steer m={n_on}")
        lines.append(f"XLOFF{side} vin{side} out{side} dump 0 vdd vgl 0 gmcell_steer m={n_off}")
    return "\n".join(lines)


def _stand_ins(vbias_v: float | None) -> str:
    """The load's input bias, output common mode and dump: ideal copies of vref (vbias_v None),
    or held at vbias_v, the level vref reached in the start-up run. With copies the bench has
    the block's DC path from the rail through vref into the load, and with it .op solutions
    that are unstable (seen: VDDG 0.676 V at tt, the loop gain -12 at 10 Hz); the decks that
    start from a .op hold the level instead, which the start-up check then holds to account."""
    if vbias_v is None:
        return "\n".join(f"E{n} {n} 0 vref 0 1" for n in ("vinp", "vinn", "vcm"))
    if not (isinstance(vbias_v, float) and 0 < vbias_v < 1.5):
        raise BenchError(f"the load's bias {vbias_v!r} V is not a level")
    return "\n".join(f"V{n} {n} 0 {vbias_v:.6g}" for n in ("vinp", "vinn", "vcm"))


def _common(header: Path, rail: Path, unit: Path, vdd_source: str,
            vbias_v: float | None = None) -> str:
    # the extracted rail is flat, so its load units come from their own netlist
    unit_line = "" if defines(rail, "gmcell_steer") else f".include {Path(unit).resolve()}"
    return f"""* supply, regulator, and the load's nodes as the block holds them
.include {Path(header).resolve()}
.include {Path(rail).resolve()}
{unit_line}
{vdd_source}
VSU vdd_su vdd 0
VINJ vsen vddg 0 ac 1
IINJ 0 vddg 0
XRAIL vdd 0 vddg vsen vref vdd_su gmrail
VML vddg vgl 0
* the testbench's stand-ins for parts not built yet: the input bias (the gates' leakage is not
* vref's to feed: docs/gmrail.md), the outputs' common mode on the integration caps (the CMFB)
* with VSIG between them and it, and the dump's driver
{_stand_ins(vbias_v)}
VSIGP outp vcm {VSIG_V:g}
VSIGN outn vcm {-VSIG_V:g}
VDUMP dump vcm 0
* 1 fS from every node to ground, a million times under the least conductance that matters here:
* without it the .op meets a singular matrix at the rppd bars' nodes on its way
.options rshunt=1e15
"""


# The loop deck's solvers, tried in turn while its .op breaks KCL (seen at ss_cold: one run's .op
# broke KCL with the default solver where other runs of the same tree had not; why is not known)
LOOP_SOLVERS = ("", ".options klu")


def loop_deck(header, rail, unit, non: int, vbias_v: float, vddg0_v: float,
              solver: str = "", irt_a: float | None = None) -> str:
    """The .op starts from where the start-up run ended (vddg0_v, vbias_v): from a start with no
    guess, ngspice's gmin and source stepping failed at ss_cold on a clean clone and its
    transient fallback ended at a point that breaks KCL. solver: a line of LOOP_SOLVERS.
    irt_a: the reference rppd's current in a deck of its own, which the .op must reproduce."""
    if solver not in LOOP_SOLVERS:
        raise BenchError(f"unknown solver line {solver!r}")
    if not (isinstance(vddg0_v, float) and 0 < vddg0_v < 1.5):
        raise BenchError(f"the start-up's end {vddg0_v!r} V is not a rail")
    return f"""gmrail loop: .op and Middlebrook's injections at {non} units steered to out
{_common(header, rail, unit, "VDD vdd 0 {vdd}", vbias_v)}
.nodeset v(vddg)={vddg0_v:.6g} v(vsen)={vddg0_v:.6g} v(vref)={vbias_v:.6g}
{solver}
{_load_lines(non)}
* probe pair on the rail; RTB is tb_gmcell's rppd (the ideal loop holds gm = 1/R_tb)
VMP vddg vgp 0
XP1 ntrip ntrip nth vdd 0 vgp 0 gmcell_steer
ETH nth 0 ntrip 0 1
VINP inp nth {DV_V:g}
VINM inm nth {-DV_V:g}
XP2 inm o2 nth vdd 0 vgp 0 gmcell_steer
VO2 nth o2 0
XP3 inp o3 nth vdd 0 vgp 0 gmcell_steer
VO3 nth o3 0
VRT nrt 0 {2 * DV_V:g}
XRTB nrt 0 0 rppd w=0.5e-6 l=4688.37e-6 m=1 b=0
.control
set num_threads=1
* ngspice's default tolerances: tighter ones (reltol 1e-4 .. 1e-6, tb_gmcell's) ended this .op
* at ss_cold at points that break KCL; gm agrees with reltol 1e-5 to 1e-5 where both converge
op
let gm = (i(vo3) - i(vo2)) / (2 * (v(inp) - v(nth)))
let vddg_v = v(vddg)
let gm_us = gm * 1e6
let gm_err_pct = (gm * {2 * DV_V:g} / abs(i(vrt)) - 1) * 100
let iunit_na = i(vml) / {UNITS} * 1e9
let irail_ua = (-i(vdd) - i(vml) - i(vmp)) * 1e6
* a magnitude: once released the start-up's current is leakage, of either sign
let istart_na = abs(i(vsu)) * 1e9
print vddg_v gm_us gm_err_pct irail_ua istart_na iunit_na
* every point that broke KCL here had the rail's own current negative (seen: -0.03 .. -9.6 uA);
* a wrong but consistent point fails the start-up rows, which compare the start-up's end with it
if irail_ua <= 0
  echo Error: the .op breaks KCL: the rail's own current is not positive
end
{_reference_check(irt_a)}ac dec 40 10 100meg
let tv = -v(vddg) / v(vsen)
wrdata loop_v.txt tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 100meg
let ti = -(1 + i(vinj)) / i(vinj)
wrdata loop_i.txt ti
.endc
.end
"""


# A point that broke KCL with a positive rail current was seen too (ss_cold, one extraction's
# net naming): RTB, alone on its source, carried 2.2 times its current, so the deck compares
# RTB's current with the same resistor simulated alone
IRT_TOL = 1e-3


def reference_deck(header) -> str:
    """RTB alone across its 2 DV_V: the current the loop deck's .op must give it."""
    return f"""gmrail reference: RTB alone
.include {Path(header).resolve()}
VRT nrt 0 {2 * DV_V:g}
XRTB nrt 0 0 rppd w=0.5e-6 l=4688.37e-6 m=1 b=0
.control
set num_threads=1
op
let irt_na = abs(i(vrt)) * 1e9
print irt_na
.endc
.end
"""


def _reference_check(irt_a: float | None) -> str:
    if irt_a is None:
        return ""
    if not (isinstance(irt_a, float) and math.isfinite(irt_a) and irt_a > 0):
        raise BenchError(f"the reference current {irt_a!r} A is not a current")
    return f"""let irt_err = abs(abs(i(vrt)) / {irt_a:.9g} - 1)
if irt_err > {IRT_TOL:g}
  echo Error: the .op breaks KCL: RTB does not carry its own current
end
"""


def startup_deck(header, rail, unit, non: int, ramp_s: float, vdd_v: float) -> str:
    """Every node discharged; the load's stand-ins follow vref as the block's would."""
    stop = ramp_s + T_AFTER_S + 1e-6
    step = min(ramp_s / 50, 20e-9) if ramp_s < 10e-6 else 50e-9
    return f"""gmrail start-up: VDD from 0 V in {ramp_s:g} s, every node discharged (uic)
{_common(header, rail, unit, f"VDD vdd 0 PWL(0 0 {ramp_s:g} {vdd_v:g})")}
{_load_lines(non)}
.control
set num_threads=1
tran {step:g} {stop:g} uic
wrdata startup.txt v(vddg) v(vref)
.endc
.end
"""


def ripple_deck(header, rail, unit, code, vdd_v: float, vbias_v: float,
                cell: str = "gmcell_steer", extra: str = "", windows: int = RIPPLE_WINDOWS,
                from_s: float = RIPPLE_FROM_S, vddg0_v: float | None = None) -> str:
    """Both paths' enable lines running the code into the load for windows windows; cell gmcell
    (the gated unit, no dump) for the study of docs/gmrail.md; extra: more lines on the rail (a
    decoupling cap); the currents are averaged from from_s. vddg0_v: where the start-up run
    ended, the transient's .op starts there (without it, gmin and source stepping failed at
    ss_cold and ngspice's transient fallback ended 39 mV low, which the run then settled from)."""
    if cell not in ("gmcell_steer", "gmcell"):
        raise BenchError(f"unknown load cell {cell!r}")
    nodeset = ""
    if vddg0_v is not None:
        if not (isinstance(vddg0_v, float) and 0 < vddg0_v < 1.5):
            raise BenchError(f"the start-up's end {vddg0_v!r} V is not a rail")
        nodeset = (f".nodeset v(vddg)={vddg0_v:.6g} v(vsen)={vddg0_v:.6g} "
                   f"v(vref)={vbias_v:.6g}")
    timing = pwl.Timing(windows=windows, vdd_v=vdd_v)
    lines = [pwl.include(code, timing=timing, complements=True)]
    for p in pwl.PATHS:
        for i in range(dac.LINES):
            lines.append(f"BENB_{p}_{i} en_{p}[{i}]_b 0 V = {vdd_v:g} - v(en_{p}[{i}])")
            for side in ("p", "n"):
                ports = (f"vin{side} out{side} dump" if cell == "gmcell_steer"
                         else f"vin{side} out{side}")
                lines.append(f"XL{p}{i}{side} {ports} en_{p}[{i}] en_{p}[{i}]_b vgl 0 "
                             f"{cell} m={dac.LINE_UNITS[i]}")
    stop = timing.t0_s + (windows + 0.5) * dac.TI_S
    if not 0 <= from_s < stop:
        raise BenchError(f"the currents' span starts at {from_s:g} s, past the run's {stop:g} s")
    body = "\n".join(lines)
    return f"""gmrail ripple: both paths' enable lines running the design code into {cell} units
{_common(header, rail, unit, "VDD vdd 0 {vdd}", vbias_v)}
{nodeset}
{body}
{extra}
.control
set num_threads=1
tran 2n {stop:g}
wrdata ripple.txt v(vddg)
meas tran idd_avg avg i(vdd) from={from_s:g} to={stop:g}
meas tran iload_avg avg i(vml) from={from_s:g} to={stop:g}
let irail_ua = (-idd_avg - iload_avg) * 1e6
let iload_ua = iload_avg * 1e6
print irail_ua iload_ua
.endc
.end
"""


def step_deck(header, rail, unit, non: int, i_step_a: float, vbias_v: float) -> str:
    return f"""gmrail step: a load current step of the largest code step at {STEP_AT_S:g} s
{_common(header, rail, unit, "VDD vdd 0 {vdd}", vbias_v)}
{_load_lines(non)}
ISTEP vgl 0 PULSE(0 {i_step_a:g} {STEP_AT_S:g} 1n 1n 1 2)
.control
set num_threads=1
tran 10n {STEP_RUN_S:g}
wrdata step.txt v(vddg)
.endc
.end
"""


# ---- the bench -------------------------------------------------------------------------------

def measure(header: Path, rail: Path, unit: Path, folder: Path, vdd_v: float) -> dict:
    code = design_code()
    least, most, step_units = load_range(code)
    # start-up first: where vref settles is the level the other decks hold the load at, and
    # where it ends is where the loop deck's .op starts
    waves = {}
    for name, ramp in RAMPS_S.items():
        d = folder / f"startup_{name}"
        run(startup_deck(header, rail, unit, least, ramp, vdd_v), d, "startup")
        waves[name] = read_wave(d / "startup.txt", 2)
    vbias_v = float(waves["fast"][2][-1])
    vddg0_v = float(waves["fast"][1][-1])
    irt_a = parse_figures(run(reference_deck(header), folder / "reference", "reference"),
                          ("irt_na",))["irt_na"] * 1e-9
    loops, pms, ugfs = {}, [], []
    for name, non in (("lo", least), ("hi", most)):
        d = folder / f"loop_{name}"
        log = run_loop(header, rail, unit, non, vbias_v, vddg0_v, d, irt_a)
        loops[name] = parse_figures(log, LOOP_FIGURES)
        f, tv, ti = read_loop(d)
        crossings = phase_margins(f, loop_gain(tv, ti))
        pms += [pm for _, pm in crossings]
        ugfs.append(crossings[0][0])
    v_op = loops["lo"]["vddg_v"]
    su = {name: startup_err_pct(t, v, v_op, RAMPS_S[name] + T_AFTER_S)
          for name, (t, v, _) in waves.items()}
    d = folder / "ripple"
    # from the start-up's end the first Newton step may stop at a singular matrix (seen at
    # ff_cold) before gmin stepping converges; the drift and mean checks judge where it ended
    run(ripple_deck(header, rail, unit, code, vdd_v, vbias_v, vddg0_v=vddg0_v), d, "ripple",
        tolerate=(SINGULAR_FIRST_STEP,))
    t, v = read_wave(d / "ripple.txt")
    check_settled(t, v, RIPPLE_FROM_S, RIPPLE_TO_S)
    rip = ripple_mv(t, v, RIPPLE_FROM_S, v_op, RIPPLE_TO_S)
    d = folder / "step"
    i_step = step_units * loops["lo"]["iunit_na"] * 1e-9
    run(step_deck(header, rail, unit, least, i_step, vbias_v), d, "step")
    t, v = read_wave(d / "step.txt")
    return summarize(loops, pms, ugfs, su, rip, ring_pct(t, v, STEP_AT_S))


def run_loop(header, rail, unit, non: int, vbias_v: float, vddg0_v: float, folder: Path,
             irt_a: float | None = None) -> str:
    """The loop deck with each solver of LOOP_SOLVERS in turn until its .op keeps KCL; any other
    error, or the last solver's, stops the bench. The start-up rows hold the .op it keeps to
    account (su_fast_pct, su_slow_pct compare it with the start-up's end)."""
    for n, solver in enumerate(LOOP_SOLVERS):
        try:
            # the deck checks its .op itself, so a singular first Newton step may pass
            return run(loop_deck(header, rail, unit, non, vbias_v, vddg0_v, solver, irt_a),
                       folder, "loop", tolerate=(SINGULAR_FIRST_STEP,))
        except SimulationError as err:
            if "breaks KCL" not in str(err) or n == len(LOOP_SOLVERS) - 1:
                raise
    raise BenchError("no solver")  # unreachable: the loop returns or raises


def summarize(loops: dict, pms: list, ugfs: list, su: dict, rip_mv: float, ring: float) -> dict:
    """The printed figures: the worst of the two loads, the least margin of every crossing."""
    if set(loops) != {"lo", "hi"} or not pms or not ugfs or set(su) != set(RAMPS_S):
        raise BenchError("summarize: a load, a crossing or a ramp is missing")
    return {"vddg_v": loops["lo"]["vddg_v"], "gm_lo_us": loops["lo"]["gm_us"],
            "gm_hi_us": loops["hi"]["gm_us"],
            "gm_err_pct": max(abs(loops[k]["gm_err_pct"]) for k in loops),
            "irail_ua": max(loops[k]["irail_ua"] for k in loops),
            "istart_na": max(loops[k]["istart_na"] for k in loops),
            "pm_deg": min(pms), "ugf_khz": min(ugfs) / 1e3,
            "su_fast_pct": su["fast"], "su_slow_pct": su["slow"], "ripple_mv": rip_mv,
            "ring_pct": ring}


def _inputs(schematic: bool, corner: str | None, run_dir: Path | None) -> tuple:
    """(header, gmrail netlist, unit netlist, folder, vdd)."""
    if schematic:
        header, folder, _, vdd_v = schematic_inputs(corner, run_dir, "gmrail")
        rail, unit = Path("build/netlist/gmrail.spice"), Path("build/netlist/gmcell_steer.spice")
    else:
        header, rail, folder = signoff_env(False, "this bench measures corners only")
        # the bench's cells are gmrail and gmcell_steer (signoff/prims.toml): one netlist
        if not defines(rail, "gmcell_steer"):
            raise BenchError(f"{rail} holds no gmcell_steer: the bench's cells must list it")
        unit = rail
        vdd_v = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd_v):
            raise BenchError("SIGNOFF_VDD is not set to a number")
    for path, what in ((rail, "the gmrail netlist"), (unit, "the load unit's netlist")):
        if not path.is_file():
            raise BenchError(f"{what} not found: {path}")
    return header, rail, unit, folder, vdd_v


def main(argv=None) -> int:
    def figures_of(args):
        header, rail, unit, folder, vdd_v = _inputs(args.schematic, args.corner, args.dir)
        figures = measure(header, rail, unit, folder, vdd_v)
        return {k: figures[k] for k in FIGURES}
    return bench_main(argv, "gmrail_bench", __doc__.splitlines()[0], figures_of,
                      (BenchError, SimulationError, FigureError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
