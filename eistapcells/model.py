"""The filter's numpy model: the harmonic transfer function of the two interleaved paths, fed
with measured tables, and the specification's figures from it.

Sources: *Low-Power Highly Selective Channel Filtering Using a Transconductor-Capacitor Analog
FIR* (journal article), Sec. II-C (eq. 6 and 7), IV-A (eq. 11 and 12), IV-B (eq. 14), IV-E.
This module never imports the code generator (eistapcells.coeffs); it takes per-tap gm as
measured, not ideal weights.

What one half of one path does in a window of N taps (tap n lasts Tw, in time order):
- the input passes the first-order prefilter 1/(1 + j f/fp);
- tap n integrates gm[n] * vin onto the cap and the gm output's parasitic Cpar (Ct = Ci + Cpar),
  leaking through go[n] + 1/R_fixed: an exact exponential per tap (eq. 11 in the frequency
  domain; without leak it is the sinc of the Tw window of eq. 7);
- at the start of tap n an extra charge toggle[n] * vin (C/V) lands: the units that switch there;
- Cpar is not reset: it carries the last window's end voltage into the next (eq. 14);
- the output nodes of the units on in tap n add share_f[n] to the node (a steered unit's node
  sits at the dump voltage while off, so the units joining at a tap's start share charge);
- each of the two caps (ping-pong) starts its window with carry[c] times its last sample (what its
  reset leaves), and its readout shares charge with the output node's load Cload, which holds
  carry_out[c'] of the other cap's sample: the node is reset with that cap, so carry_out defaults
  to carry; 1 would be a node that is never reset (design review, second round, case 2);
The differential output of a slot is (S+ + S-)/2 for a differential input split +-1/2. Slots come
A1, B1, A2, B2 at 1 us apart (path B 1 us after A); G_k(f) is slot k's sample over the input
phasor at its sample time. The main response is H(f) = mean_k G_k (the harmonic transfer
function of eq. 6); the interleaving image of a tone at f is mean_k (-1)^k G_k, at fs/2 - f.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import dac, tffig

SLOTS = (("A", 0), ("B", 0), ("A", 1), ("B", 1))   # (path, cap) per slot, 1 us apart
SLOT_S = dac.TI_S / dac.PATHS
SPUR_TONE_HZ = 100e3
NOISE_BAND_HZ = (0.01e6, 0.43e6)


class ModelError(ValueError):
    """A table the model cannot use: missing, the wrong shape, not finite, or out of range."""


def _array(name, value, shape, lo=None, hi=None, lo_open=False, allow_inf=False):
    try:
        a = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a table of numbers") from None
    if a.shape != shape:
        what = "taps" if len(shape) == 3 and shape[-1] > 2 else "entries"
        raise ModelError(f"{name}: shape {a.shape}, expected {shape} "
                         f"({'paths, halves, ' if len(shape) > 1 else ''}{what})")
    if np.any(np.isnan(a)) or (not allow_inf and np.any(np.isinf(a))):
        raise ModelError(f"{name}: an entry is not finite")
    if lo is not None and (np.any(a <= lo) if lo_open else np.any(a < lo)):
        raise ModelError(f"{name}: an entry is {'at or ' if lo_open else ''}below {lo}: "
                         f"{a.min():g}")
    if hi is not None and np.any(a > hi):
        raise ModelError(f"{name}: an entry is above {hi}: {a.max():g}")
    return a


@dataclass
class Tables:
    """Measured tables, SI units, indexed [path A/B, half +/-, ...]; taps in time order."""
    gm_s: np.ndarray                      # (2, 2, N) gm of the half's gmDAC in tap n
    ci_f: np.ndarray                      # (2, 2, 2) integration caps, per cap of the pair
    go_s: np.ndarray = None               # (2, 2, N) the gmDAC's output conductance in tap n
    cpar_f: np.ndarray = None             # (2, 2) parasitic at the gm output
    cload_f: np.ndarray = None            # (2, 2) load on the readout node
    carry: np.ndarray = None              # (2, 2, 2) share of a cap's sample its reset leaves
    carry_out: np.ndarray = None          # (2, 2, 2) share the output node keeps (None: carry)
    toggle_c_per_v: np.ndarray = None     # (2, 2, N) extra charge at the start of tap n, C/V
    share_f: np.ndarray = None            # (2, 2, N) units' output capacitance on the node in tap n
    share_on_f: np.ndarray = None         # (2, 2, N) of it, what joins at the start of tap n
    r_fixed_ohm: float = math.inf         # fixed resistance at a half's output (CMFB sense)
    prefilter_hz: float = math.inf        # input prefilter pole
    tw_s: float = dac.TW_S
    n_taps: int = dac.N_TAPS

    def __post_init__(self):
        n = self.n_taps
        if n != dac.N_TAPS:
            raise ModelError(f"n_taps: {n}; the filter has {dac.N_TAPS} taps")
        self.gm_s = _array("gm_s", self.gm_s, (2, 2, n), lo=0)
        self.ci_f = _array("ci_f", self.ci_f, (2, 2, 2), lo=0, lo_open=True)
        zeros = {"go_s": (2, 2, n), "cpar_f": (2, 2), "cload_f": (2, 2), "carry": (2, 2, 2),
                 "toggle_c_per_v": (2, 2, n), "share_f": (2, 2, n), "share_on_f": (2, 2, n)}
        for name, shape in zeros.items():
            value = getattr(self, name)
            value = np.zeros(shape) if value is None else value
            lo = None if name == "toggle_c_per_v" else 0
            hi = 0.999 if name == "carry" else None
            setattr(self, name, _array(name, value, shape, lo=lo, hi=hi))
        for name in ("r_fixed_ohm", "prefilter_hz", "tw_s"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) \
                    or math.isnan(v) or v <= 0 or (name == "tw_s" and math.isinf(v)):
                raise ModelError(f"{name}: {v!r} must be a positive number"
                                 + ("" if name == "tw_s" else " (inf: none)"))
            setattr(self, name, float(v))
        self.carry_out = self.carry.copy() if self.carry_out is None else \
            _array("carry_out", self.carry_out, (2, 2, 2), lo=0, hi=1.0)
        if np.any(self.share_on_f > self.share_f * (1 + 1e-12)):
            raise ModelError("share_on_f: more capacitance joins a tap than is on in it")
        if not np.any(self.gm_s > 0):
            raise ModelError("gm_s: every tap is zero")

    @property
    def ti_s(self) -> float:
        return self.n_taps * self.tw_s


JSON_KEYS = ("gm_s", "ci_f", "go_s", "cpar_f", "cload_f", "carry", "carry_out", "toggle_c_per_v",
             "share_f", "share_on_f", "r_fixed_ohm", "prefilter_hz", "tw_s")


def load_tables(path) -> Tables:
    """Tables from a JSON file with the keys of Tables (gm_s and ci_f required); 'inf' allowed."""
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"no table file {path}") from None
    except json.JSONDecodeError as err:
        raise ModelError(f"{path}: not JSON ({err})") from None
    if not isinstance(raw, dict):
        raise ModelError(f"{path}: expected an object of tables")
    unknown = sorted(set(raw) - set(JSON_KEYS))
    if unknown:
        raise ModelError(f"{path}: unknown table {unknown[0]!r}")
    for key in ("gm_s", "ci_f"):
        if key not in raw:
            raise ModelError(f"{path}: the table {key} is missing")
    conv = {k: (math.inf if v == "inf" else v) for k, v in raw.items()}
    return Tables(**conv)


def tables_from_lines(code, line_gm_s, ci_f, mu=math.inf, **kw) -> Tables:
    """Tables from a code table per path ((32,) or (2, 32)) and the gm of each enable line of
    each half ((19,) for all halves or (2, 2, 19)): the static states that bench tf measures.
    mu: gm*ro of the units, so go = gm/mu (inf: no loss)."""
    code = np.asarray(dac.check_code(code))
    code = np.broadcast_to(code, (2, dac.N_TAPS)) if code.ndim == 1 else code
    if code.shape != (2, dac.N_TAPS):
        raise ModelError(f"code: shape {code.shape}, expected (32,) or (2, 32)")
    line = np.broadcast_to(np.asarray(line_gm_s, dtype=float), (2, 2, dac.LINES))
    on = dac.enables(code).astype(float)                       # (2 paths, N, 19)
    gm = np.einsum("pnl,phl->phn", on, line)
    ci = np.broadcast_to(np.asarray(ci_f, dtype=float), (2, 2, 2))
    go = gm / mu if math.isfinite(mu) else None
    return Tables(gm_s=gm, ci_f=ci, go_s=go, **kw)


def toggle_from_units(code, q_on_c_per_v, q_off_c_per_v) -> np.ndarray:
    """Extra charge at the start of each tap, (2, N) per path, from the units that switch there
    (edge 0 follows the previous window's last tap) and the measured extra signal charge of one
    unit switching on and off, C per V of the half's input."""
    code = np.asarray(dac.check_code(code))
    code = np.broadcast_to(code, (2, dac.N_TAPS)) if code.ndim == 1 else code
    on = dac.enables(code).astype(int)                      # (2, N, 19)
    step = on - np.roll(on, 1, axis=1)
    units_on = np.clip(step, 0, None) @ dac.LINE_UNITS
    units_off = np.clip(-step, 0, None) @ dac.LINE_UNITS
    return units_on * q_on_c_per_v + units_off * q_off_c_per_v


def share_from_units(code, c_unit_f) -> tuple:
    """(share_f, share_on_f), (2, N) a path: the output capacitance c_unit_f of each unit on in
    tap n, and of those that join at its start (edge 0 follows the previous window's last tap):
    what a steered unit's output node brings to the integration node (docs/unit-study.md)."""
    code = np.asarray(dac.check_code(code))
    code = np.broadcast_to(code, (2, dac.N_TAPS)) if code.ndim == 1 else code
    on = dac.enables(code).astype(int)
    joined = np.clip(on - np.roll(on, 1, axis=1), 0, None)
    return (on @ dac.LINE_UNITS) * c_unit_f, (joined @ dac.LINE_UNITS) * c_unit_f


# --- Responses ------------------------------------------------------------------------------------

def _phi(ejwtw: np.ndarray, jwtw: np.ndarray, a: np.ndarray) -> np.ndarray:
    """(exp(x) - 1)/x for x = j*w*Tw + a, (F, N), from exp(j*w*Tw) (F,) and a (N,); by its
    series near 0, where the difference would cancel."""
    x = jwtw[:, None] + a[None, :]
    small = np.abs(x) < 1e-3
    num = ejwtw[:, None] * np.exp(a)[None, :] - 1.0
    return np.where(small, 1 + x / 2 + x * x / 6 + x ** 3 / 24, num / np.where(small, 1.0, x))


class _Grid:
    """What depends on the frequencies alone, shared by every half and cap."""

    def __init__(self, f: np.ndarray, t):
        self.f = f
        n = np.arange(t.n_taps)
        self.jwtw = 2j * np.pi * f * t.tw_s
        self.ejwtw = np.exp(self.jwtw)
        # Tap n starts (N - n)*Tw before the window's end: e^{jw*start} = e^{-jwTw}^(N - n).
        self.edge = np.exp(-self.jwtw[:, None] * (t.n_taps - n)[None, :])
        self.z1 = np.exp(-2j * np.pi * f * t.ti_s)   # one window earlier


def _half_system(t: Tables, p: int, h: int, grid: "_Grid") -> tuple:
    """The linear system of one half's two caps: (m, tap, edge) with m (F, 4, 4) and tap, edge
    (F, 4, N). For a gm table g and a charge table q, m @ [V0, V1, S0, S1] = tap @ g + edge @ q
    gives each cap's window-end voltage V and read sample S per unit input phasor.
    The node's capacitance in tap n is C_n = Ci + Cpar + share_f[n] (the output nodes of the
    units connected then); at the start of tap n the units that join share their charge
    (v scales by (C_n - on_n)/C_n, on_n = share_on_f[n]), units that leave take theirs along."""
    n_taps, tw = t.n_taps, t.tw_s
    leak = t.go_s[p, h] + 1.0 / t.r_fixed_ohm
    cpar, cl, r, ro = t.cpar_f[p, h], t.cload_f[p, h], t.carry[p, h], t.carry_out[p, h]
    share, on = t.share_f[p, h], t.share_on_f[p, h]
    edge, z1 = grid.edge, grid.z1
    m = np.zeros(grid.f.shape + (4, 4), dtype=complex)
    rhs = np.zeros(grid.f.shape + (4, 2 * n_taps), dtype=complex)
    for c in (0, 1):
        o, ci = 1 - c, t.ci_f[p, h, c]
        cn = ci + cpar + share                           # the node's capacitance in each tap
        a = leak * tw / cn                               # Tw/tau per tap
        # The joining units' share at each tap's start; tap 0's is in the window's start below.
        s_edge = np.r_[0.0, -np.log((cn[1:] - on[1:]) / cn[1:])]
        lam = a + s_edge
        after = np.cumsum(lam[::-1])[::-1] - lam         # over the later taps, edges included
        # Tap n: integral of e^{jwt} e^{-(t_end - t)/tau} over its Tw, then the later decay.
        tap = tw * np.exp(-a - after)[None, :] * _phi(grid.ejwtw, grid.jwtw, a) * edge
        rhs[:, c, :n_taps] = tap / cn[None, :]
        rhs[:, c, n_taps:] = edge * np.exp(-(after + a))[None, :] / cn[None, :]
        d = float(np.exp(-lam.sum()))                    # decay of the window's start voltage
        # Window start: the cap (its reset's residue) meets the gm node, which holds the last
        # window's end voltage on Cpar and on the units that stay on; then tap 0's units join.
        held = cpar + share[0] - on[0]
        # Unknowns [V0, V1, S0, S1]: each cap's window-end voltage and its read sample.
        m[:, c, c] = 1.0
        m[:, c, o] = -d * held / cn[0] * z1
        m[:, c, 2 + c] = -d * ci * r[c] / cn[0] * z1 * z1
        m[:, 2 + c, 2 + c] = 1.0
        m[:, 2 + c, c] = -ci / (ci + cl)
        m[:, 2 + c, 2 + o] = -cl * ro[o] / (ci + cl) * z1
    return m, rhs[:, :, :n_taps], rhs[:, :, n_taps:]


def _solve_caps(system, gm, charge=None) -> np.ndarray:
    """Read samples of both caps, (F, 2) for 1-D tables or (F, 2, S) for (N, S) tables."""
    m, tap, edge = system
    rhs = tap @ gm if charge is None else tap @ gm + edge @ charge
    one = rhs.ndim == 2
    x = np.linalg.solve(m, rhs[..., None] if one else rhs)
    return x[:, 2:, 0] if one else x[:, 2:, :]


def _prefilter(t: Tables, f):
    return 1.0 / (1.0 + 1j * f / t.prefilter_hz) if math.isfinite(t.prefilter_hz) else 1.0


def half_slot_responses(t: Tables, f_hz) -> np.ndarray:
    """Per half and slot: sample over the half's input phasor, (F, 2 halves, 4 slots)."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    out = np.empty(f.shape + (2, 4), dtype=complex)
    pre = _prefilter(t, f)
    grid = _Grid(f, t)
    for h in (0, 1):
        for p in (0, 1):
            caps = _solve_caps(_half_system(t, p, h, grid), t.gm_s[p, h],
                               t.toggle_c_per_v[p, h])                     # (F, 2)
            for k, (path, cap) in enumerate(SLOTS):
                if "AB".index(path) == p:
                    out[:, h, k] = caps[:, cap] * pre
    return out


def slot_responses(t: Tables, f_hz) -> np.ndarray:
    """Differential G_k(f) of the four slots A1, B1, A2, B2: (F, 4)."""
    return half_slot_responses(t, f_hz).mean(axis=1)


def harmonics(g_slots: np.ndarray) -> np.ndarray:
    """Components m = 0..3 of a 4-periodic slot response: the output at f + m*fs/4."""
    k = np.arange(4)
    return np.einsum("...k,mk->...m", g_slots, np.exp(-2j * np.pi * np.outer(k, k) / 4)) / 4


def response(t: Tables):
    """H(f): the main harmonic transfer function, as a vectorised callable."""
    def h(f_hz):
        f = np.asarray(f_hz, dtype=float)
        return slot_responses(t, f.ravel()).mean(axis=1).reshape(f.shape)
    return h


def spur_dbc(t: Tables, f_hz: float = SPUR_TONE_HZ) -> float:
    """Interleaving image of a tone at f (at fs/2 - f) re the tone, dBc."""
    hm = harmonics(slot_responses(t, np.array([f_hz])))[0]
    if abs(hm[2]) == 0:
        return -math.inf
    return float(20 * np.log10(abs(hm[2]) / abs(hm[0])))


def figures(t: Tables, grid_hz: float = tffig.GRID_HZ) -> dict:
    """The specification's figures of tf and mc that the model makes."""
    fig = tffig.figures(response(t), grid_hz)
    fig["spur_dbc"] = spur_dbc(t)
    return fig


# --- Noise ----------------------------------------------------------------------------------------

@dataclass
class CurrentNoise:
    """A noise current into one half's gm output, on while its gate is: one-sided PSD
    white_a2_hz + flicker_a2 / f, scaled per tap by gate (1 = on)."""
    path: int
    half: int
    gate: np.ndarray
    white_a2_hz: float
    flicker_a2: float = 0.0


@dataclass
class InputNoise:
    """A noise voltage at one side's input, ahead of the prefilter (its R, the bias): one-sided
    PSD white_v2_hz + flicker_v2 / f, common to both paths."""
    half: int
    white_v2_hz: float
    flicker_v2: float = 0.0


def line_noise_sources(code, off_a2_hz, line_white_a2_hz, line_flicker_a2=None,
                       off_flicker_a2=0.0) -> list:
    """Current sources of every half from per-state PSDs: the all-off state (always on) and
    each enable line's own share (its state's PSD less the all-off one), gated by the code."""
    code = np.asarray(dac.check_code(code))
    code = np.broadcast_to(code, (2, dac.N_TAPS)) if code.ndim == 1 else code
    on = dac.enables(code).astype(float)
    white = np.broadcast_to(np.asarray(line_white_a2_hz, dtype=float), (2, 2, dac.LINES))
    flick = np.zeros((2, 2, dac.LINES)) if line_flicker_a2 is None else \
        np.broadcast_to(np.asarray(line_flicker_a2, dtype=float), (2, 2, dac.LINES))
    if np.any(white < 0) or np.any(flick < 0) or off_a2_hz < 0 or off_flicker_a2 < 0:
        raise ModelError("noise: a PSD is negative (a state less quiet than all off?)")
    src = []
    for p in (0, 1):
        for h in (0, 1):
            src.append(CurrentNoise(p, h, np.ones(dac.N_TAPS), off_a2_hz, off_flicker_a2))
            for line in range(dac.LINES):
                if on[p, :, line].any():
                    src.append(CurrentNoise(p, h, on[p, :, line], white[p, h, line],
                                            flick[p, h, line]))
    return src


def _psd(white, flicker, f):
    return white + flicker / np.abs(f)


def output_noise_psd(t: Tables, f_out_hz, sources=(), inputs=(), f_max_hz: float = 100e6):
    """One-sided PSD (V^2/Hz) of the differential output sequence at f_out (0 < f < fs/2): every
    input frequency that lands on f_out through harmonic m is summed (f' = f_out + n*fs/4)."""
    f_out = np.atleast_1d(np.asarray(f_out_hz, dtype=float))
    q = 1.0 / (4 * SLOT_S)                               # fs/4
    n_max = int(f_max_hz / q)
    n = np.arange(-n_max, n_max + 1)
    fp = f_out[:, None] + n[None, :] * q                 # (F, n)
    if np.any(np.isclose(fp, 0.0, rtol=0, atol=1.0)):
        raise ModelError("noise: an output frequency is a multiple of fs/4, where flicker "
                         "noise aliases from 0 Hz")
    # Harmonic m = -n takes f' to f_out; for f' < 0, |Ghat_m(f')| = |Ghat_{-m}(|f'|)|.
    mm = np.where(fp >= 0, (-n) % 4, n % 4).ravel()
    fa = np.abs(fp).ravel()
    rows = np.arange(fa.size)
    sign = (1.0, -1.0)                                   # out = out+ - out-
    total = np.zeros(fa.size)
    groups, grid = {}, _Grid(fa, t)
    for s in sources:
        groups.setdefault((s.path, s.half), []).append(s)
    for (path_i, half_i), group in groups.items():
        gates = np.stack([np.asarray(s.gate, dtype=float) for s in group], axis=1)   # (N, S)
        caps = _solve_caps(_half_system(t, path_i, half_i, grid), gates)             # (F, 2, S)
        for j, s in enumerate(group):
            g = np.zeros((fa.size, 4), dtype=complex)
            for k, (path, cap) in enumerate(SLOTS):
                if "AB".index(path) == path_i:
                    g[:, k] = caps[:, cap, j] * sign[half_i]
            hm = harmonics(g)[rows, mm]
            total += _psd(s.white_a2_hz, s.flicker_a2, fa) * np.abs(hm) ** 2
    if inputs:
        half = half_slot_responses(t, fa)                # (F, 2, 4), prefilter included
        for s in inputs:
            hm = harmonics(half[:, s.half, :] * sign[s.half])[rows, mm]
            total += _psd(s.white_v2_hz, s.flicker_v2, fa) * np.abs(hm) ** 2
    return total.reshape(fp.shape).sum(axis=1)


def irn_nv(t: Tables, sources=(), inputs=(), points: int = 85) -> float:
    """Input-referred differential noise, rms mean of the PSD over 0.01..0.43 MHz, nV/rtHz."""
    lo, hi = NOISE_BAND_HZ
    f = lo + (np.arange(points) + 0.5) * (hi - lo) / points   # midpoints: never k*fs/4
    out = output_noise_psd(t, f, sources, inputs)
    h = np.abs(response(t)(f))
    return float(np.sqrt(np.mean(out / h ** 2)) * 1e9)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the model's figures from a JSON file of tables")
    ap.add_argument("tables", type=Path)
    args = ap.parse_args(argv)
    try:
        fig = figures(load_tables(args.tables))
    except (ModelError, tffig.FigureError, dac.CodeError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 2
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
