"""Bench gmarray: the extracted gm array's segment and bit gm, output and input capacitance and
off leakage, against its own extracted unit (gmfold) at the same corner and bias.

As a signoff command bench, once per corner and mismatch sample, from the project's root:
    python3 -m eistapcells.benches.gmarray_bench
with SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted gmarray and gmfold, the bench's two cells)
and SIGNOFF_DIR. Off signoff, on any netlist that holds both (say signoff's extracted ones):
    python3 -m eistapcells.benches.gmarray_bench --schematic --netlist FILE --corner tt

Stimulus (three decks):
- bias deck, the extracted unit alone: VDDG set by tb_gmcell's ideal constant-gm loop (40
  bisection steps: the unit's gm = 1/R of tb_gmcell's rppd), the input at the trip point of a
  self-biased unit, and that unit's current -> vddg_v, vtrip_v, iq_na; the array is held at
  that VDDG and trip point.
- unit deck, the extracted unit alone at that bias: .ac at 1 MHz into in, then into out, with
  the unit on and off -> the unit's input and output capacitance in each state; then an .op
  with the unit off -> its leakage into its output.
- array deck, the extracted array: every input at vtrip + vd (+ halves) or vtrip - vd (- halves),
  every output held at vtrip + VSIG (+) or vtrip - VSIG (-), the integration caps' swing, the
  dumps at vtrip; two reference units (gmfold, on) beside it at the same levels. Two .op:
  every line on at vd = -DV_V and at +DV_V.
Measurement: a unit's gm is the rise of its out switch's current over 2 DV_V (the - halves'
inputs fall), so offsets drop out; a line's gm is the sum over its units, read from the layout's
own wiring (the switch's gate net names its line, its source or drain net its half). The units
are always biased and only steered, so every line's units see the same rails whether their line
is on alone or with the others; one .op pair serves all 19 lines. Each half's units must add to
its output's own gm within 0.5 %, or the bench stops (a unit missed or counted twice).
- seg_gm_err_pct: the worst |gm of a segment / (16 x the reference unit's gm) - 1| over the 15
  segments and the four halves (<= 2 %), seg_gm_spread_pct their (max - min) / mean;
- bit_gm_err_pct: the worst |gm / (n x the unit's) - 1| of the bits of 1, 2, 4 and 8 units;
- full_gm_err_pct: a whole half against 255 units;
- seg_sigma_pct: the standard deviation of the 60 segment gm over their mean (the mismatch row,
  at tt over fixed-seed samples); path_gain_err_pct: |path A's gm / path B's - 1|;
- leak_na: the off array's leakage into a half's output: the units on its output net times the
  extracted unit's off current into its output at the + half's level (the unit deck's .op);
- cout_ff: the largest output capacitance of a half, on or off: the capacitors of its output net
  in the extracted array plus, for each unit on that net, the simulated unit's device part (its
  output's capacitance less its own output wiring); cin_on_pf, cin_off_pf: the same for the input
  (the prefilter's load), largest half;
- unit_gm_us: the reference unit's gm.
Limits: signoff/prims.toml (segment and bit gm within 2 %; Cout measured against D3's 2 % of Ci,
R10, which it misses: a stretch row).

The array deck's netlist is the extracted one with two changes that an .op cannot see or that are
bounded here, because Magic's resistance network on vss (4,185 pieces, 72,073 resistors, nodes of
degree 600) and the coupling capacitors make a matrix that took 8 s a factorisation (19 min for
one .op; docs/budget.md): its capacitors are dropped (open at an .op), and the pieces of vss are
joined into its port. The drop of that network under the units' current (R_eq x I, R_eq solved
from the extracted resistors here) is applied instead as a shift of every other node of the
array, which moves it exactly as its vss would; what joining leaves out, the spread of vss
between units, is solved from the same resistors with the measured current, printed
(vss_spread_uv), and added to the segment, bit and half gm errors at the unit's sensitivity to
its supply (GM_PCT_PER_MV), so the rows judge the worst it could hide. (A first bound that
stopped the bench past 100 uV stopped it at tt, 247 uV, on the first run; the error it stands
for is now in the figures instead.)
Every reader refuses a missing or garbled file (tests/test_gmarray_bench.py).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as sla

from .. import dac
from . import unitbench
from .command import bench_main
from .figures import FigureError, parse_figures
from .ngspice import (CORNERS, SINGULAR_FIRST_STEP, SimulationError, corner_header, run,
                      signoff_env)

DV_V = 0.005                  # the input step, as the unit benches'
VSIG_V = 0.15                 # the integration caps' swing about the dump (gmrail bench)
F_AC_HZ = 1e6                 # the capacitances at the output rate
CI_F = 10.7e-12               # the design's Ci (Code study, Ci), whose 2 % is D3's Cout budget
# a unit's gm moves about 0.6 % per mV of its supply (Gm rail, The ripple choice): the spread
# of vss that joining its pieces leaves out is added to each gm error at this rate, as a bound
GM_PCT_PER_MV = 0.6
# the shift applied from the units' current may miss the buffers' and leakage's share by this
# much, 0.03 % of a unit's gm at 0.6 %/mV
VSS_SHIFT_TOL_V = 50e-6
# ngspice's default tolerances: tighter ones (reltol 1e-5, abstol 1e-15) kept the extracted
# array's .op from converging at all; KLU, and 1 fS from each node for the dummies' series nodes
OPTIONS = ".options klu rshunt=1e15"
HALVES = ("ap", "an", "bp", "bn")
FIGURES = ("unit_gm_us", "seg_gm_err_pct", "seg_gm_spread_pct", "bit_gm_err_pct",
           "full_gm_err_pct", "seg_sigma_pct", "path_gain_err_pct", "leak_na", "cout_ff",
           "cin_on_pf", "cin_off_pf", "vss_spread_uv")
UNIT_PORTS = ("in", "out", "dump", "en", "enb", "vddg", "vss")


class BenchError(RuntimeError):
    """A file is missing or garbled, or a figure cannot be had."""


# ---- the extracted netlist -------------------------------------------------------------------

def subckts(text: str) -> dict:
    """name -> (ports, body lines) of every .subckt in an extracted netlist."""
    out, name, ports, body = {}, None, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if name is not None:
                raise BenchError(f".subckt {words[1]} inside .subckt {name}")
            name, ports, body = words[1], words[2:], []
        elif key == ".ends":
            if name is None:
                raise BenchError(".ends without .subckt")
            out[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise BenchError(f".subckt {name} has no .ends")
    return out


def _piece_of(net: str):
    """A pattern for a net and its pieces (NET, NET__*), as Magic names them."""
    return re.compile(rf"^{re.escape(net)}(?:__\S+)?$")


def net_caps_f(body, net: str) -> float:
    """Sum of the capacitors from any piece of net to any node not of it, in F."""
    piece = _piece_of(net)
    total, seen = 0.0, False
    for line in body:
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise BenchError(f"a capacitor without a value: {line.strip()!r}")
        a, b = piece.match(words[1]), piece.match(words[2])
        if bool(a) == bool(b):
            continue
        total += _value(words[3], line)
        seen = True
    if not seen:
        raise BenchError(f"no capacitor on net {net}: not an extracted netlist")
    return total


def _value(word: str, line: str) -> float:
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    if not m or m.group(2).lower() not in scale:
        raise BenchError(f"not a value: {word!r} in {line.strip()!r}")
    value = float(m.group(1)) * scale[m.group(2).lower()]
    if not (math.isfinite(value) and value >= 0):
        raise BenchError(f"not a value: {word!r} in {line.strip()!r}")
    return value


def units_on_net(body, net: str, terminal: str) -> int:
    """How many gm units have a terminal on net: 'out' counts the units' out switches (the 0.13 um
    NMOS with a source or drain on it), 'in' their PMOS (l = 6 um) with the gate on it."""
    piece = _piece_of(net)
    count = 0
    for line in body:
        words = line.split()
        if not words or words[0][0].upper() != "X" or len(words) < 6:
            continue
        params = " ".join(words[6:])
        if terminal == "out":
            if words[5] == "sg13_lv_nmos" and re.search(r"\bl=0\.13u\b", params) and \
                    (piece.match(words[1]) or piece.match(words[3])):
                count += 1
        elif terminal == "in":
            if words[5] == "sg13_lv_pmos" and re.search(r"\bl=6u\b", params) and \
                    piece.match(words[2]):
                count += 1
        else:
            raise BenchError(f"unknown terminal {terminal!r}")
    if count == 0:
        raise BenchError(f"no unit on net {net}")
    return count


def vss_network(body, net: str = "vss"):
    """(names, conductance matrix, index of the port node, indices of the units' current
    terminals) of the resistors among net's pieces; the terminals are the MOSFET sources and
    drains on a piece."""
    piece = _piece_of(net)
    index, rows = {}, []
    def node(name):
        return index.setdefault(name, len(index))
    for line in body:
        words = line.split()
        if words and words[0][0].upper() == "R" and len(words) >= 4 and \
                piece.match(words[1]) and piece.match(words[2]):
            rows.append((node(words[1]), node(words[2]), 1.0 / _value(words[3], line)))
    if net not in index or not rows:
        raise BenchError(f"no resistor network on {net} reaching its port")
    terminals = set()
    for line in body:
        words = line.split()
        if words and words[0][0].upper() == "X" and len(words) >= 6:
            for w in (words[1], words[3]):
                if piece.match(w) and w in index:
                    terminals.add(index[w])
    if not terminals:
        raise BenchError(f"no device terminal on the resistors of {net}")
    i, j, g = (np.array(c) for c in zip(*rows))
    n = len(index)
    G = sp.coo_matrix((np.r_[g, g, -g, -g], (np.r_[i, j, i, j], np.r_[i, j, j, i])),
                      shape=(n, n)).tocsc()
    return index, G, index[net], np.array(sorted(terminals))


def vss_potentials_v(G, port: int, terminals, i_total_a: float) -> np.ndarray:
    """Node potentials (port at 0) with i_total_a shared equally by the terminals."""
    n = G.shape[0]
    keep = np.array([k for k in range(n) if k != port])
    inj = np.zeros(n)
    inj[terminals] = i_total_a / len(terminals)
    v = np.zeros(n)
    v[keep] = sla.spsolve(G[keep][:, keep].tocsc(), inj[keep])
    if not np.all(np.isfinite(v)):
        raise BenchError("the vss network does not reach its port from every piece")
    return v


def vss_req_ohm(G, port: int, terminals) -> float:
    """The network's resistance as the units' equal currents see it: their mean potential over
    the total current."""
    v = vss_potentials_v(G, port, terminals, 1.0)
    return float(v[terminals].mean())


def dc_netlist(text: str, cell: str = "gmarray", net: str = "vss") -> tuple:
    """(netlist text, R_eq in Ohm, (G, port, terminals)): cell's capacitors dropped and its pieces
    of net joined into its port, whose drop under the units' current (R_eq) the bench applies
    to every other node instead; every other subckt as it is."""
    cells = subckts(text)
    if cell not in cells:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    ports, body = cells[cell]
    if net not in ports:
        raise BenchError(f"{cell} has no port {net}")
    index, G, port, terminals = vss_network(body, net)
    r_eq = vss_req_ohm(G, port, terminals)
    piece = _piece_of(net)
    joined = net
    out = []
    for line in body:
        words = line.split()
        if not words or words[0][0].upper() == "C":
            continue
        words = [joined if k > 0 and piece.match(w) else w for k, w in enumerate(words)]
        if words[0][0].upper() == "R" and words[1] == joined and words[2] == joined:
            continue
        out.append(" ".join(words))
    lines = [f".subckt {cell} {' '.join(ports)}", *out, f".ends {cell}"]
    others = []
    for name, (p, b) in cells.items():
        if name != cell:
            others += [f".subckt {name} {' '.join(p)}", *b, f".ends {name}"]
    return "\n".join(["* " + cell + ": capacitors dropped, " + net + " joined (gmarray_bench)",
                      *lines, *others]) + "\n", r_eq, (G, port, terminals)


# ---- decks -----------------------------------------------------------------------------------

def _header(header: Path, netlist: Path) -> str:
    return f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"


def bias_deck(header: Path, netlist: Path) -> str:
    """tb_gmcell's constant-gm loop on the extracted unit: VDDG by bisection until the unit's gm
    (its currents at +-DV_V) equals 1/R of the reference rppd."""
    return f"""gmarray bias: VDDG of the extracted unit at gm = 1/R_ref, and its trip point
{_header(header, netlist)}.options reltol=1e-6 abstol=1e-16 vntol=1e-9
VDD vdd 0 {{vdd}}
VG vg 0 0.6
XT ntrip ntrip nth vdd 0 vg 0 gmfold
ETH nth 0 ntrip 0 1
VINP inp nth {DV_V:g}
VINM inm nth {-DV_V:g}
X2 inm o2 nth vdd 0 vg 0 gmfold
VO2 nth o2 0
X3 inp o3 nth vdd 0 vg 0 gmfold
VO3 nth o3 0
VR nr 0 {2 * DV_V:g}
VMR nr nr1 0
{unitbench.RREF}
* the unit's own current, for the array's vss drop
XQ nq nq nq vdd 0 vgq 0 gmfold
VMQ vg vgq 0
.control
set num_threads=1
{unitbench.constant_gm_loop("op", "i(vo3) - i(vo2) > i(vmr)")}
if abs((i(vo3) - i(vo2)) / i(vmr) - 1) > 1e-3
  echo Error: the constant-gm loop did not settle: VDDG at a bound of 0.2 V .. VDD
end
let vddg_v = v(vg)
let vtrip_v = v(nth)
let iq_na = i(vmq) * 1e9
print vddg_v vtrip_v iq_na
.endc
.end
"""


def unit_deck(header: Path, netlist: Path, vdd_v: float, vddg_v: float, vtrip_v: float) -> str:
    """The extracted unit at the array's bias, .ac at F_AC_HZ into in and into out, on and off:
    C = Im(I) / (2 pi f) for 1 V."""
    _supply(vdd_v)
    _level("vddg_v", vddg_v)
    _level("vtrip_v", vtrip_v)
    return f"""gmarray unit: the extracted unit's input and output capacitance, on and off
{_header(header, netlist)}{OPTIONS}
VDD vdd 0 {vdd_v:g}
VG vddg 0 {vddg_v:.9g}
VCM vcm 0 {vtrip_v:.9g}
VIN uin vcm dc 0 ac 0
VOUT uout vop dc 0 ac 0
VSP vop vcm {VSIG_V:g}
VEN en 0 {vdd_v:g}
VENB enb 0 0
XU uin uout vcm en enb vddg 0 gmfold
.control
set num_threads=1
{_ac_blocks(vdd_v)}
* off, its output at the + half's level: the current an off unit leaks into its output
op
let ileak_off_na = i(vout) * 1e9
print ileak_off_na
.endc
.end
"""


def _ac_blocks(vdd_v: float) -> str:
    """The unit deck's four .ac runs: into in, then into out, on, then off; C = -Im(I) / w."""
    w = 2 * math.pi * F_AC_HZ
    out, last = [], None
    for state in ("on", "off"):
        if state == "off":
            out += ["alter ven dc = 0", f"alter venb dc = {vdd_v:g}"]
        for pin, src in (("in", "vin"), ("out", "vout")):
            if last:
                out.append(f"alter {last} ac = 0")
            out += [f"alter {src} ac = 1", f"ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}",
                    f"let c{pin}_{state}_ff = -imag(i({src})) / {w:.9g} * 1e15",
                    f"print c{pin}_{state}_ff"]
            last = src
    return "\n".join(out)


# the sources on the array's nodes, whose currents add to its vss current
ARRAY_FEEDS = ("voap", "voan", "vobp", "vobn", "vga", "vdda", "ven", "vda", "vdb")
ARRAY_SOURCES = ARRAY_FEEDS + ("vrp", "vrn")


def switches(body) -> list:
    """(device, half, line, orient) of every unit's out switch in the array: the 0.13 um NMOS
    with a terminal on an output net; its gate's net names the line (en_a_K, en_b_K after the
    buffers); orient is +1 where the output is its source (its drain current flows into the
    output), -1 where it is its drain. A switch whose gate is on vss is a dummy's: left out."""
    out = []
    for line in body:
        words = line.split()
        if not words or words[0][0].upper() != "X" or len(words) < 7:
            continue
        if words[5] != "sg13_lv_nmos" or not re.search(r"\bl=0\.13u\b", " ".join(words[6:])):
            continue
        halves = [(h, orient) for h in HALVES for w, orient in ((words[1], -1), (words[3], 1))
                  if _piece_of(f"out_{h}").match(w)]
        if not halves:
            continue
        if len(halves) != 1:
            raise BenchError(f"switch {words[0]} joins two outputs: {line.strip()!r}")
        half, orient = halves[0]
        gate = words[2]
        if _piece_of("vss").match(gate):
            continue
        m = re.match(r"^en_([ab])_(\d+)(?:__\S+)?$", gate)
        if not m or m.group(1) != half[0]:
            raise BenchError(f"switch {words[0]} on out_{half} has its gate on {gate}, "
                             f"not an enable line of path {half[0]}")
        k = int(m.group(2))
        if not 0 <= k < dac.LINES:
            raise BenchError(f"switch {words[0]}: line {k} is not one of 0..{dac.LINES - 1}")
        out.append((words[0].lower(), half, k, orient))
    counts = {h: sum(1 for _, hh, _, _ in out if hh == h) for h in HALVES}
    for h, n in counts.items():
        if n != dac.FULL_SCALE:
            raise BenchError(f"out_{h} has {n} units on enable lines, not {dac.FULL_SCALE}")
    return out


def device_vectors(device: str) -> tuple:
    """ngspice's names of a switch's current inside instance xa (the kit's PSP wrapper) and of
    its orientation: PSP reports ids in its own frame, from whichever terminal is the source at
    the time, and sdint = -1 where it has exchanged them; ids x sdint is the drain current."""
    base = f"@n.xa.{device}.nsg13_lv_nmos"
    return f"{base}[ids]", f"{base}[sdint]"


def drain_current_a(raw: dict, device: str, what: str) -> float:
    ids, sdint = device_vectors(device)
    sign = _current(raw, sdint, what)
    if sign not in (-1.0, 1.0):
        raise BenchError(f"{what}: {sdint} = {sign!r}, not +1 or -1")
    return _current(raw, ids, what) * sign


def array_deck(header: Path, netlist: Path, ports, vdd_v: float, vddg_v: float,
               vtrip_v: float, shift_v: float, devices) -> str:
    """Every line on. The array's vss is its port at ground, so every other node it sees is
    moved down by shift_v, the drop of its vss network under its current (the reference units,
    on their own ground, are not). Two .op, at -DV_V and +DV_V, each switch's current saved."""
    _supply(vdd_v)
    _level("vddg_v", vddg_v)
    _level("vtrip_v", vtrip_v)
    if not (math.isfinite(shift_v) and 0 <= shift_v < 0.01):
        raise BenchError(f"the vss shift {shift_v!r} V is not a drop of a few mV at most")
    need = {f"in_{h}" for h in HALVES} | {f"out_{h}" for h in HALVES} | \
        {"dump_a", "dump_b", "vdd", "vddg", "vss"} | \
        {f"en_{p}[{k}]" for p in "ab" for k in range(dac.LINES)}
    missing = sorted(need - set(ports))
    if missing:
        raise BenchError(f"the array lacks ports {', '.join(missing)}")
    conn = []
    for p in ports:
        conn.append("0" if p == "vss" else "ena" if p.startswith("en_") else
                    {"vdd": "vdda", "vddg": "vgga"}.get(p, p))
    saves = "\n".join(f".save {' '.join(device_vectors(d))}" for d in devices)
    sh = shift_v
    return f"""gmarray array: each unit's gm from its switch's current, every line on
{_header(header, netlist)}{OPTIONS}
* the array, every node {sh * 1e6:.1f} uV below the bench's levels (its vss network's drop)
VDDA vdda 0 {vdd_v - sh:.9g}
VGA vgga 0 {vddg_v - sh:.9g}
VEN ena 0 {vdd_v - sh:.9g}
VD vd 0 0
BAP in_ap 0 V = {vtrip_v - sh:.9g} + v(vd)
BAN in_an 0 V = {vtrip_v - sh:.9g} - v(vd)
BBP in_bp 0 V = {vtrip_v - sh:.9g} + v(vd)
BBN in_bn 0 V = {vtrip_v - sh:.9g} - v(vd)
VOAP out_ap 0 {vtrip_v + VSIG_V - sh:.9g}
VOAN out_an 0 {vtrip_v - VSIG_V - sh:.9g}
VOBP out_bp 0 {vtrip_v + VSIG_V - sh:.9g}
VOBN out_bn 0 {vtrip_v - VSIG_V - sh:.9g}
VDA dump_a 0 {vtrip_v - sh:.9g}
VDB dump_b 0 {vtrip_v - sh:.9g}
XA {' '.join(conn)} gmarray
* two reference units, on, at the bench's levels
VDD vdd 0 {vdd_v:g}
VG vddg 0 {vddg_v:.9g}
VCM vcm 0 {vtrip_v:.9g}
BRP rin_p 0 V = {vtrip_v:.9g} + v(vd)
BRN rin_n 0 V = {vtrip_v:.9g} - v(vd)
VRP rout_p 0 {vtrip_v + VSIG_V:.9g}
VRN rout_n 0 {vtrip_v - VSIG_V:.9g}
XRP rin_p rout_p vcm vdd 0 vddg 0 gmfold
XRN rin_n rout_n vcm vdd 0 vddg 0 gmfold
{saves}
.save {' '.join(f'i({s})' for s in ARRAY_SOURCES)}
.control
set num_threads=1
set filetype=ascii
alter vd dc = {-DV_V:g}
op
write on_lo.raw
alter vd dc = {DV_V:g}
op
write on_hi.raw
* the cost of the two .op, for docs/budget.md
rusage all
.endc
.end
"""


def _supply(vdd_v: float) -> None:
    if not (isinstance(vdd_v, float) and math.isfinite(vdd_v) and 0.5 < vdd_v < 2):
        raise BenchError(f"VDD {vdd_v!r} is not a supply")


def _level(name: str, v: float) -> None:
    if not (isinstance(v, float) and math.isfinite(v) and 0 < v < 1.5):
        raise BenchError(f"{name} = {v!r} is not a level")


# ---- readers and figures ---------------------------------------------------------------------

def read_raw(path: Path) -> dict:
    """name -> value of an ngspice ASCII raw file of one point (an .op)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no ngspice data: {path}")
    lines = path.read_text().splitlines()
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        vstart = lines.index("Variables:") + 1
        dstart = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as err:
        raise BenchError(f"{path}: not an ngspice ASCII raw file") from err
    if npts != 1:
        raise BenchError(f"{path}: {npts} points, expected one (an .op)")
    names = []
    for l in lines[vstart:vstart + nvars]:
        words = l.split()
        if len(words) < 3:
            raise BenchError(f"{path}: a garbled variable line {l!r}")
        names.append(words[1].lower())
    values = []
    for l in lines[dstart:dstart + nvars]:
        words = l.split()
        try:
            values.append(float(words[-1]))
        except (ValueError, IndexError) as err:
            raise BenchError(f"{path}: a garbled value line {l!r}") from err
    if len(values) != nvars or not all(map(math.isfinite, values)):
        raise BenchError(f"{path}: {len(values)} finite values for {nvars} variables")
    return dict(zip(names, values))


def _current(raw: dict, name: str, path: str) -> float:
    for key in (name, f"i({name})", f"v({name})", f"{name}#branch"):
        if key in raw:
            return raw[key]
    raise BenchError(f"{path}: no {name} in the run's data")


def check_no_transient_op(log: str) -> None:
    """ngspice's last resort for an .op, a pseudo-transient, ends where its time runs out, which
    need not be a solution (seen at fs: buffers drawing 6.8 uA instead of 18 nA): refused."""
    if re.search(r"^\s*Note: Transient op started", log, re.MULTILINE):
        raise BenchError("an .op of the array came from ngspice's transient fallback, which "
                         "need not be an operating point")


def leak_na(body, ileak_off_na: float) -> float:
    """The off array's leakage into the largest half's output: the units on that output net
    (dummies and spares included) times the extracted unit's off leakage at the same levels;
    leakage is each device's own, so the units add."""
    if not math.isfinite(ileak_off_na):
        raise BenchError(f"the unit's off leakage is {ileak_off_na!r} nA")
    n = max(units_on_net(body, f"out_{h}", "out") for h in HALVES)
    return float(n * abs(ileak_off_na))


def array_figures(lo: dict, hi: dict, devices) -> dict:
    """The figures from the two .op (every line on at -DV_V and +DV_V):
    each unit's gm is its switch's current rise over 2 DV_V (the - halves' inputs fall), the
    lines' gm are sums of their units', the reference the on unit's the same way."""
    def gm(name, sense):
        return sense * (_current(hi, name, "on_hi") - _current(lo, name, "on_lo")) / (2 * DV_V)

    def gm_device(dev, sense):
        return sense * (drain_current_a(hi, dev, "on_hi") - drain_current_a(lo, dev, "on_lo")) \
            / (2 * DV_V)
    g_ref = {"p": -gm("vrp", 1.0), "n": -gm("vrn", -1.0)}
    for side, v in g_ref.items():
        if not v > 0:
            raise BenchError(f"the reference unit's gm ({side}) is {v:.3g} S: not a unit on")
    line_g = {(h, k): 0.0 for h in HALVES for k in range(dac.LINES)}
    count = {(h, k): 0 for h in HALVES for k in range(dac.LINES)}
    for dev, h, k, orient in devices:
        sense = -1.0 if h.endswith("n") else 1.0
        # orient x the drain current is the unit's current into its output, as the output's
        # ammeter counts it
        line_g[h, k] += -gm_device(dev, sense * orient)
        count[h, k] += 1
    for (h, k), n in count.items():
        if n != dac.LINE_UNITS[k]:
            raise BenchError(f"half {h} line {k} has {n} units, not {dac.LINE_UNITS[k]}")
    seg, bits = [], []
    for (h, k), gk in line_g.items():
        gu = g_ref[h[1]]
        if not gk > 0:
            raise BenchError(f"half {h} line {k}: gm {gk:.3g} S is not positive")
        err = gk / (dac.LINE_UNITS[k] * gu) - 1
        (seg if k < dac.SEGMENTS else bits).append((err, gk))
    seg_g = np.array([gk for _, gk in seg])
    full = {}
    for h in HALVES:
        sense = -1.0 if h.endswith("n") else 1.0
        full[h] = -gm(f"vo{h}", sense)
        summed = sum(line_g[h, k] for k in range(dac.LINES))
        if abs(summed / full[h] - 1) > 0.005:
            raise BenchError(f"half {h}: its units' gm add to {summed:.4g} S, its output's is "
                             f"{full[h]:.4g} S: a unit is missing or counted twice")
    path_a, path_b = full["ap"] + full["an"], full["bp"] + full["bn"]
    return {
        "unit_gm_us": float((g_ref["p"] + g_ref["n"]) / 2 * 1e6),
        "seg_gm_err_pct": float(max(abs(e) for e, _ in seg) * 100),
        "seg_gm_spread_pct": float((seg_g.max() - seg_g.min()) / seg_g.mean() * 100),
        "bit_gm_err_pct": float(max(abs(e) for e, _ in bits) * 100),
        "full_gm_err_pct": float(max(abs(full[h] / (dac.FULL_SCALE * g_ref[h[1]]) - 1)
                                     for h in HALVES) * 100),
        "seg_sigma_pct": float(seg_g.std(ddof=1) / seg_g.mean() * 100),
        "path_gain_err_pct": float(abs(path_a / path_b - 1) * 100),
    }


def capacitances(body, unit_body, unit_c_ff: dict) -> dict:
    """cout_ff (largest half, on or off), cin_on_pf, cin_off_pf (largest half): the array's net
    capacitors plus each unit's device part (the unit's simulated C less its own net wiring)."""
    own = {"out": net_caps_f(unit_body, "out") * 1e15, "in": net_caps_f(unit_body, "in") * 1e15}
    dev = {}
    for pin in ("in", "out"):
        for state in ("on", "off"):
            c = unit_c_ff[f"c{pin}_{state}_ff"]
            if not (math.isfinite(c) and c > 0):
                raise BenchError(f"the unit's {pin} capacitance ({state}) is {c!r} fF")
            dev[pin, state] = c - own[pin]
    cout, cin = [], {"on": [], "off": []}
    for h in HALVES:
        wire_out = net_caps_f(body, f"out_{h}") * 1e15
        n_out = units_on_net(body, f"out_{h}", "out")
        cout += [wire_out + n_out * dev["out", s] for s in ("on", "off")]
        wire_in = net_caps_f(body, f"in_{h}") * 1e15
        n_in = units_on_net(body, f"in_{h}", "in")
        for s in ("on", "off"):
            cin[s].append(wire_in + n_in * dev["in", s])
    return {"cout_ff": float(max(cout)), "cin_on_pf": float(max(cin["on"]) / 1e3),
            "cin_off_pf": float(max(cin["off"]) / 1e3)}


# ---- the bench -------------------------------------------------------------------------------

def measure(header: Path, netlist: Path, folder: Path, vdd_v: float) -> dict:
    text = Path(netlist).read_text()
    cells = subckts(text)
    for cell in ("gmarray", "gmfold"):
        if cell not in cells:
            raise BenchError(f"{netlist} holds no .subckt {cell}: the bench's cells must list it")
    ports, body = cells["gmarray"]
    unit_ports, unit_body = cells["gmfold"]
    if tuple(unit_ports) != UNIT_PORTS:
        raise BenchError(f"gmfold's ports are {' '.join(unit_ports)}, not {' '.join(UNIT_PORTS)}")
    d = folder / "bias"
    log = run(bias_deck(header, netlist), d, "bias")
    bias = parse_figures(log, ("vddg_v", "vtrip_v", "iq_na"))
    d = folder / "unit"
    log = run(unit_deck(header, netlist, vdd_v, bias["vddg_v"], bias["vtrip_v"]), d, "unit")
    unit_c = parse_figures(log, ("cin_on_ff", "cout_on_ff", "cin_off_ff", "cout_off_ff",
                                 "ileak_off_na"))
    devices = switches(body)
    dc_text, r_eq, (G, port, terminals) = dc_netlist(text)
    # the array's vss drop, from its units' current (buffers and leakage add to it: checked)
    shift_v = r_eq * len(devices) * bias["iq_na"] * 1e-9
    d = folder / "array"
    d.mkdir(parents=True, exist_ok=True)
    (d / "cells_dc.spice").write_text(dc_text)
    # the first plain Newton step stops at a singular matrix (a dummy's series node between two
    # off NMOS); gmin stepping then converges: each .op is read only through its own currents
    log = run(array_deck(header, d / "cells_dc.spice", ports, vdd_v, bias["vddg_v"],
                         bias["vtrip_v"], shift_v, [dv for dv, _, _, _ in devices]),
              d, "array", tolerate=(SINGULAR_FIRST_STEP,))
    check_no_transient_op(log)
    lo, hi = (read_raw(d / f"{n}.raw") for n in ("on_lo", "on_hi"))
    figures = array_figures(lo, hi, devices)
    figures["leak_na"] = leak_na(body, unit_c["ileak_off_na"])
    figures.update(capacitances(body, unit_body, unit_c))
    return with_vss_bound(figures | vss_figures(lo, G, port, terminals, r_eq, shift_v))


def vss_figures(raw: dict, G, port: int, terminals, r_eq: float, shift_v: float) -> dict:
    """The array's vss current from its feeds' currents (into the array: -i of each source);
    the drop it makes on R_eq against the shift the deck applied, and the spread between the
    units that joining the pieces leaves out, with that current."""
    i_vss = -sum(_current(raw, s, "on_lo") for s in ARRAY_FEEDS)
    if not i_vss > 0:
        raise BenchError(f"the array's vss current is {i_vss:.3g} A: not a biased array")
    drop_v = r_eq * i_vss
    if abs(drop_v - shift_v) > VSS_SHIFT_TOL_V:
        raise BenchError(f"the deck moved the array {shift_v * 1e6:.1f} uV, its vss drops "
                         f"{drop_v * 1e6:.1f} uV (R_eq {r_eq:.3g} Ohm x {i_vss * 1e6:.3g} uA)")
    v = vss_potentials_v(G, port, terminals, i_vss)
    spread_uv = float((v[terminals].max() - v[terminals].min()) * 1e6)
    return {"vss_spread_uv": spread_uv}


def with_vss_bound(figures: dict) -> dict:
    """The gm errors with the vss spread's bound added (GM_PCT_PER_MV x the spread): the rows
    judge the worst that the joined vss could hide."""
    bound_pct = GM_PCT_PER_MV * figures["vss_spread_uv"] / 1e3
    out = dict(figures)
    for k in ("seg_gm_err_pct", "bit_gm_err_pct", "full_gm_err_pct"):
        out[k] = figures[k] + bound_pct
    return out


def _inputs(args) -> tuple:
    if args.schematic:
        corner = args.corner or "tt"
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
        if not args.netlist:
            raise BenchError("--schematic needs --netlist: a file with gmarray and gmfold")
        netlist = Path(args.netlist)
        folder = args.dir or Path("build/bench/gmarray") / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner_header(corner))
        vdd_v = CORNERS[corner][2]
    else:
        header, netlist, folder = signoff_env(True)
        vdd_v = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd_v):
            raise BenchError("SIGNOFF_VDD is not set to a number")
    if not Path(netlist).is_file():
        raise BenchError(f"the netlist not found: {netlist}")
    return header, netlist, folder, vdd_v


def main(argv=None) -> int:
    def figures_of(args):
        header, netlist, folder, vdd_v = _inputs(args)
        figures = measure(header, netlist, folder, vdd_v)
        return {k: figures[k] for k in FIGURES}
    return bench_main(argv, "gmarray_bench", __doc__.splitlines()[0], figures_of,
                      (BenchError, SimulationError, FigureError, ValueError),
                      lambda ap: ap.add_argument("--netlist", type=Path,
                                                 help="with --schematic: gmarray and gmfold"),
                      with_schematic=("corner", "dir", "netlist"))


if __name__ == "__main__":
    sys.exit(main())
