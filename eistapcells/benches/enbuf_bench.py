"""Bench enbuf: the gm array's local enable buffer (eistapcells/cells/enbuf.py).

As a signoff command bench, once per corner (and mismatch sample), from the project's root:
    python3 -m eistapcells.benches.enbuf_bench
with SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted enbuf), SIGNOFF_DIR and SIGNOFF_VDD.
Without signoff, on the schematic netlist and the kit's corner libraries:
    python3 -m eistapcells.benches.enbuf_bench --schematic --corner tt [--netlist PATH]

Stimulus (every deck): VDD on vdd, vss at 0; the buffer XB, and in the edge and release decks
300 fF on each of en and enb (the design load: a path's enable line of 32 units, 16 in each
half, over about 2 mm of Metal4).
Measurements and limits (the limits are LIMITS below; signoff judges them):
- static deck: in held at VDD by an ideal source -> ipd_na, the current it feeds into in, the
  pull-down's (<= 50 nA: the driver feeds it on each of 38 lines while they are high); a dc
  sweep of in -> vtrip_v, where enb = in (the trip point, measured for the release below).
- open deck: in left open (only the pull-down on it), .op -> open_err_mv, the worse of |en| and
  |VDD - enb| (<= 50 mV: en <= 0.05 V and enb >= VDD - 0.05 V). One figure for the
  open state, because a fixed limit on enb would not follow VDD over the corners.
- edge deck: in from 0 to VDD and back with 0.2 ns edges -> t_rise_ns, t_fall_ns, the 10-90 %
  times of the slower of en and enb on each edge (<= 2 ns).
- release deck: in driven at VDD through an ideal switch that opens at T_CUT_S (a line cut
  while high; the operating point before it is the driven state, internal nodes included, which
  a uic start would set to 0 V), run over windows of 1 us, 10 us, .. up to RELEASE_WINDOW_S,
  each in steps of 1/2000 of it, until in has fallen -> t_release_us, the time from the cut
  until in falls below vtrip_v (reported; no limit).
Every reader refuses a missing or garbled file; they are tested in tests/test_enbuf.py.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .command import bench_main
from .figures import FigureError, parse_figures
from .gmrail_bench import BenchError, read_wave
from .ngspice import CORNERS, SimulationError, corner_header, run, signoff_env

C_LOAD_F = 300e-15           # on each of en and enb
T_EDGE_S = 0.2e-9            # the input's edges
T_UP_S = 1e-9                # in rises here, and falls T_HIGH_S later
T_HIGH_S = 20e-9
T_CUT_S = 1e-9               # the release deck's cut
RELEASE_WINDOW_S = 10.0      # how long a cut line is watched for its release
RELEASE_WINDOWS_S = tuple(RELEASE_WINDOW_S / 10 ** k for k in range(7, -1, -1))   # 1 us .. 10 s
FIGURES = ("ipd_na", "open_err_mv", "vtrip_v", "t_rise_ns", "t_fall_ns", "t_release_us")
# The bench's rows (signoff judges them; tests/test_enbuf.py holds the readers to them).
LIMITS = {"ipd_na": 50.0, "open_err_mv": 50.0, "t_rise_ns": 2.0, "t_fall_ns": 2.0}
SCHEMATIC_NETLIST = Path("build/netlist/enbuf.spice")
SCHEMATIC_DIR = Path("build/bench/enbuf")


# ---- readers ---------------------------------------------------------------------------------

def crossing(t, v, level: float, rising: bool, after: float = -math.inf) -> float:
    """The first time after `after` at which v crosses level upwards (rising) or downwards,
    interpolated; BenchError if it never does."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    d = v - level
    for i in np.nonzero(t >= after)[0]:
        if i == 0:
            continue
        a, b = d[i - 1], d[i]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    way = "up" if rising else "down"
    raise BenchError(f"the wave never crosses {level:.4g} V {way} after {after:.4g} s")


def edge_s(t, v, vdd: float, rising: bool, after: float) -> float:
    """10-90 % time of the first edge after `after` (rising or falling)."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    if rising:
        t10 = crossing(t, v, lo, True, after)
        return crossing(t, v, hi, True, t10) - t10
    t90 = crossing(t, v, hi, False, after)
    return crossing(t, v, lo, False, t90) - t90


def worst(a: float, b: float) -> float:
    """The slower of two edges."""
    if not (math.isfinite(a) and math.isfinite(b) and a > 0 and b > 0):
        raise BenchError(f"edge times {a!r} and {b!r}: not two positive times")
    return max(a, b)


def edges_ns(t, en, enb, vdd: float) -> dict:
    """t_rise_ns and t_fall_ns: in rises at T_UP_S (en rises, enb falls) and falls T_HIGH_S
    later (en falls, enb rises); each the slower of en and enb."""
    t_down = T_UP_S + T_HIGH_S
    rise = worst(edge_s(t, en, vdd, True, T_UP_S), edge_s(t, enb, vdd, True, t_down))
    fall = worst(edge_s(t, en, vdd, False, t_down), edge_s(t, enb, vdd, False, T_UP_S))
    return {"t_rise_ns": rise * 1e9, "t_fall_ns": fall * 1e9}


def trip_v(vin, venb) -> float:
    """Where enb = in on a sweep of in from 0 up."""
    vin, venb = np.asarray(vin, float), np.asarray(venb, float)
    if vin.size < 2 or np.any(np.diff(vin) <= 0):
        raise BenchError("trip point: the sweep must rise, two points at least")
    return crossing(vin, venb - vin, 0.0, False)


def release_us(t, v, vtrip: float, t_stop: float = RELEASE_WINDOW_S,
               t_cut: float = T_CUT_S) -> float:
    """Time from the cut until in falls below the trip point, in us; the run must have
    reached t_stop."""
    t = np.asarray(t, float)
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"the release run ends at {t[-1]:.4g} s, before its {t_stop:g} s")
    try:
        return (crossing(t, v, vtrip, False, t_cut) - t_cut) * 1e6
    except BenchError as err:
        raise BenchError(f"a cut input stays over the trip point ({vtrip:.4g} V) for "
                         f"{t_stop:g} s") from err


def open_err_mv(v_en: float, v_enb: float, vdd: float) -> float:
    """The open state's error: how far en is from 0 V or enb from VDD, the worse, in mV (a
    magnitude, so that a level a hair past its rail cannot pass as a negative error)."""
    for name, v in (("en", v_en), ("enb", v_enb)):
        if not (math.isfinite(v) and -0.1 <= v <= vdd + 0.1):
            raise BenchError(f"open input: {name} at {v!r} V is no level of a {vdd:g} V supply")
    return max(abs(v_en), abs(vdd - v_enb)) * 1e3


# ---- decks -----------------------------------------------------------------------------------

def _common(header: Path, netlist: Path, title: str) -> str:
    return f"""enbuf bench: {title}
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
VDD vdd 0 {{vdd}}
XB in en enb vdd 0 enbuf
"""


def static_deck(header, netlist, vdd: float) -> str:
    return _common(header, netlist, "in held at VDD; a sweep of in for the trip point") + f"""\
VIN in 0 {vdd:g}
.control
set num_threads=1
op
let ipd_na = -i(vin) * 1e9
print ipd_na
dc vin 0 {vdd:g} 1m
wrdata trip.txt v(enb)
.endc
.end
"""


def open_deck(header, netlist) -> str:
    return _common(header, netlist, "in left open") + """\
.control
set num_threads=1
op
let open_en_v = v(en)
let open_enb_v = v(enb)
print open_en_v open_enb_v
.endc
.end
"""


def edge_deck(header, netlist, vdd: float) -> str:
    t_stop = T_UP_S + 2 * T_HIGH_S
    return _common(header, netlist, "0.2 ns input edges, 300 fF on en and enb") + f"""\
VIN in 0 PULSE(0 {vdd:g} {T_UP_S:g} {T_EDGE_S:g} {T_EDGE_S:g} {T_HIGH_S - T_EDGE_S:g} 1)
CEN en 0 {C_LOAD_F:g}
CENB enb 0 {C_LOAD_F:g}
.control
set num_threads=1
tran 2p {t_stop:g}
wrdata edges.txt v(en) v(enb)
.endc
.end
"""


def release_deck(header, netlist, vdd: float, t_stop: float = RELEASE_WINDOW_S) -> str:
    """The cut at T_CUT_S, watched until t_stop with time steps of at most t_stop / 2000."""
    return _common(header, netlist, "in driven at VDD, then cut") + f"""\
VDRV drv 0 {vdd:g}
* the cut: closed for the operating point, open from T_CUT_S (1e-18 S off)
SCUT drv in cut 0 swcut
VCUT cut 0 PWL(0 1 {T_CUT_S:g} 1 {T_CUT_S + 1e-12:g} 0)
.model swcut sw(vt=0.5 vh=0.1 ron=1 roff=1e18)
CEN en 0 {C_LOAD_F:g}
CENB enb 0 {C_LOAD_F:g}
.control
set num_threads=1
tran 1n {t_stop:g} 0 {t_stop / 2000:g}
wrdata release.txt v(in)
.endc
.end
"""


# ---- the bench -------------------------------------------------------------------------------

def measure(header: Path, netlist: Path, folder: Path, vdd: float) -> dict:
    folder = Path(folder)
    d = folder / "static"
    log = run(static_deck(header, netlist, vdd), d, "static")
    ipd = parse_figures(log, ("ipd_na",))["ipd_na"]
    vin, venb = read_wave(d / "trip.txt")
    vtrip = trip_v(vin, venb)
    d = folder / "open"
    log = run(open_deck(header, netlist), d, "open")
    op = parse_figures(log, ("open_en_v", "open_enb_v"))
    d = folder / "edges"
    run(edge_deck(header, netlist, vdd), d, "edges")
    t, en, enb = read_wave(d / "edges.txt", 2)
    edges = edges_ns(t, en, enb, vdd)
    # the cut line, watched over windows a decade longer each time until it crosses: each in
    # steps of at most 1/2000 of its window, so under 1/200 of the crossing's time (with coarser
    # steps the keeper's turn-over came early: 13 us for 21 us at tt)
    for t_stop in RELEASE_WINDOWS_S:
        d = folder / f"release_{t_stop:g}s"
        run(release_deck(header, netlist, vdd, t_stop), d, "release")
        t, v = read_wave(d / "release.txt")
        if v[-1] < vtrip:
            break
    return {"ipd_na": ipd, "open_err_mv": open_err_mv(op["open_en_v"], op["open_enb_v"], vdd),
            "vtrip_v": vtrip, **edges, "t_release_us": release_us(t, v, vtrip, t_stop)}


def _inputs(schematic: bool, corner: str | None, run_dir: Path | None,
            netlist: Path | None) -> tuple:
    """(header, netlist, folder, vdd)."""
    if schematic:
        corner = corner or "tt"
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
        netlist = netlist or SCHEMATIC_NETLIST
        folder = run_dir or SCHEMATIC_DIR / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner_header(corner))
        vdd = CORNERS[corner][2]
    else:
        # a mismatch sample is welcome: every figure is the buffer's own
        header, netlist, folder = signoff_env(True)
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        except ValueError:
            vdd = math.nan
        if not (math.isfinite(vdd) and vdd > 0):
            raise BenchError("SIGNOFF_VDD is not set to a supply voltage")
    if not Path(netlist).is_file():
        raise BenchError(f"the enbuf netlist not found: {netlist}")
    return header, Path(netlist), folder, vdd


def main(argv=None) -> int:
    def options(ap):
        ap.add_argument("--netlist", type=Path, help="the schematic netlist, with --schematic "
                                                     f"(default {SCHEMATIC_NETLIST})")

    def figures_of(args):
        header, netlist, folder, vdd = _inputs(args.schematic, args.corner, args.dir,
                                               args.netlist)
        figures = measure(header, netlist, folder, vdd)
        return {k: figures[k] for k in FIGURES}
    return bench_main(argv, "enbuf_bench", __doc__.splitlines()[0], figures_of,
                      (BenchError, SimulationError, FigureError), options,
                      ("corner", "dir", "netlist"))


if __name__ == "__main__":
    sys.exit(main())
