"""The unit study's measurements, from the columns that its ngspice decks write (wrdata).

Each function takes arrays in SI units and returns a figure, or raises UnitFigError saying why the
figure cannot be had: a record too short, a sweep that misses the span, no white plateau, a
response that never settles. None of them returns a zero or a default in place of a figure.
"""

import math
from pathlib import Path

import numpy as np

K_BOLTZMANN = 1.380649e-23


class UnitFigError(ValueError):
    """A measurement that cannot be made from what the simulation wrote."""


class NotSettled(UnitFigError):
    """A response still moving at the end of its record; record_s says how long it was watched."""

    def __init__(self, message: str, record_s: float):
        super().__init__(message)
        self.record_s = record_s


def read_wrdata(path, columns: int) -> np.ndarray:
    """ngspice wrdata of n vectors: (rows, 2n) of x, y pairs; checked and returned whole."""
    path = Path(path)
    if not path.is_file():
        raise UnitFigError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise UnitFigError(f"{path}: not a table of numbers ({err})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise UnitFigError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected at least 2 rows of {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise UnitFigError(f"{path}: a value is not finite")
    return data


def _xy(x, y, what: str, n_min: int = 3):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < n_min:
        raise UnitFigError(f"{what}: need two equal 1-D arrays of at least {n_min} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise UnitFigError(f"{what}: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise UnitFigError(f"{what}: the abscissa does not increase")
    return x, y


# --- Noise ---------------------------------------------------------------------------------------

def white_level(f_hz, s_a2_hz, band_hz=(1e4, 1e8), plateau: float = 0.2,
                width_dec: float = 0.5) -> float:
    """The PSD's floor in band_hz, which must be a plateau: the PSD stays within +plateau of
    the floor over at least width_dec decades around it (flicker below, capacitive rise above)."""
    f, s = _xy(f_hz, s_a2_hz, "noise")
    lo, hi = band_hz
    sel = np.nonzero((f >= lo) & (f <= hi))[0]
    if sel.size < 3:
        raise UnitFigError(f"noise: fewer than 3 points in {lo:g}..{hi:g} Hz")
    floor_i = int(sel[np.argmin(s[sel])])
    floor = float(s[floor_i])
    if floor <= 0:
        raise UnitFigError("noise: the PSD is not positive")
    near = s <= floor * (1 + plateau)
    a = b = floor_i
    while a > 0 and near[a - 1]:
        a -= 1
    while b < f.size - 1 and near[b + 1]:
        b += 1
    if math.log10(f[b] / f[a]) < width_dec:
        raise UnitFigError(f"noise: no white plateau: the PSD stays within {plateau * 100:g}% "
                           f"of its floor only over {f[a]:.3g}..{f[b]:.3g} Hz")
    return floor


def gamma(white_a2_hz: float, gm_s: float, temp_c: float) -> float:
    """Excess noise factor of a white current noise: S = 4 k T gamma gm."""
    if not (gm_s > 0 and white_a2_hz > 0):
        raise UnitFigError("gamma: gm and the white PSD must be positive")
    return white_a2_hz / (4 * K_BOLTZMANN * (temp_c + 273.15) * gm_s)


def flicker_corner_hz(f_hz, s_a2_hz, white_a2_hz: float, top_hz: float = 1e8) -> float:
    """Highest frequency below the PSD's floor (the lowest point up to top_hz) where the PSD is
    twice the white level, interpolated in log-log; the rise above the floor is not flicker."""
    f, s = _xy(f_hz, s_a2_hz, "noise")
    if not white_a2_hz > 0:
        raise UnitFigError("noise: the white level must be positive")
    low = np.nonzero(f <= top_hz)[0]
    if low.size < 2:
        raise UnitFigError(f"noise: fewer than 2 points up to {top_hz:g} Hz")
    floor_i = int(low[np.argmin(s[low])])
    above = s[:floor_i + 1] >= 2 * white_a2_hz
    if not above[0]:
        raise UnitFigError(f"noise: the PSD at {f[0]:g} Hz is under twice the white level: the "
                           f"corner lies below the sweep")
    if above[-1]:
        raise UnitFigError("noise: the PSD's floor is over twice the white level")
    i = int(np.nonzero(above)[0][-1])          # last point above; i + 1 is below
    lf, ls = np.log(f[i:i + 2]), np.log(s[i:i + 2])
    target = math.log(2 * white_a2_hz)
    return float(np.exp(lf[0] + (target - ls[0]) * (lf[1] - lf[0]) / (ls[1] - ls[0])))


# --- Blocker: the describing function of the static transfer --------------------------------------

def df_gain_change_db(v_in, i_out, v0: float, amplitude_v: float, points: int = 720) -> float:
    """20 log10 of gm averaged over v0 + A sin(theta) against gm at v0 (design review R3)."""
    v, i = _xy(v_in, i_out, "dc sweep", n_min=5)
    if not amplitude_v > 0:
        raise UnitFigError(f"dc sweep: amplitude {amplitude_v!r} must be positive")
    if v0 - amplitude_v < v[0] or v0 + amplitude_v > v[-1]:
        raise UnitFigError(f"dc sweep: {v[0]:.4g}..{v[-1]:.4g} V does not cover "
                           f"{v0:.4g} +- {amplitude_v:.4g} V")
    gm = np.gradient(i, v)
    g0 = float(np.interp(v0, v, gm))
    if g0 == 0 or not math.isfinite(g0):
        raise UnitFigError("dc sweep: gm is zero at the centre")
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    g_avg = float(np.mean(np.interp(v0 + amplitude_v * np.sin(theta), v, gm)))
    if g_avg / g0 <= 0:
        raise UnitFigError("dc sweep: the averaged gm changes sign")
    return 20 * math.log10(g_avg / g0)


# --- Toggle: one-tap pulse, step, edges ----------------------------------------------------------

def integral(t_s, i_a, t0_s: float, t1_s: float) -> float:
    """Charge of i over [t0, t1] (trapezoids, the ends interpolated)."""
    t, i = _xy(t_s, i_a, "transient")
    if t0_s < t[0] or t1_s > t[-1] or t1_s <= t0_s:
        raise UnitFigError(f"transient: {t0_s:g}..{t1_s:g} s is not inside the record "
                           f"{t[0]:g}..{t[-1]:g} s")
    inner = (t > t0_s) & (t < t1_s)
    tt = np.r_[t0_s, t[inner], t1_s]
    ii = np.r_[np.interp(t0_s, t, i), i[inner], np.interp(t1_s, t, i)]
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)


def pulse_excess(t_s, i_pulse_a, i_static_a, t_on_s: float, t_off_s: float,
                 t_end_s: float) -> float:
    """Signal charge of a one-tap pulse, watched to t_end, over the static unit's charge in the
    tap (gm*Tw times the signal), less 1: 0.05 is 5% of a tap's charge more than static."""
    static = integral(t_s, i_static_a, t_on_s, t_off_s)
    if static == 0:
        raise UnitFigError("toggle: the static unit moved no charge in the tap")
    return integral(t_s, i_pulse_a, t_s[0], t_end_s) / static - 1


def settle_time_s(t_s, i_a, t_edge_s: float, tol: float = 0.01) -> float:
    """Time after the edge until i stays within tol of its final step (i_final - i_before).
    The last tenth of the record must hold still to tol, or NotSettled is raised: a response
    still moving by more than that has not shown where it ends."""
    t, i = _xy(t_s, i_a, "transient")
    if not t[0] < t_edge_s < t[-1]:
        raise UnitFigError("transient: the edge is outside the record")
    before = float(np.interp(t_edge_s, t, i))
    final = float(i[-1])
    step = final - before
    if step == 0:
        raise UnitFigError("transient: no step at the edge")
    tail = t >= t[-1] - 0.1 * (t[-1] - t_edge_s)
    if np.max(np.abs(i[tail] - final)) > tol * abs(step):
        raise NotSettled(f"transient: still moving at the end of the record "
                         f"({(t[-1] - t_edge_s) * 1e9:.0f} ns after the edge)",
                         t[-1] - t_edge_s)
    out = np.nonzero((t > t_edge_s) & (np.abs(i - final) > tol * abs(step)))[0]
    if out.size == 0:
        return 0.0
    return float(t[min(out[-1] + 1, t.size - 1)] - t_edge_s)


def edge_charge(t_s, i_a, t_edge_s: float, half_s: float) -> float:
    """Charge moved within +-half_s of an edge, over the current's level just before it."""
    t, i = _xy(t_s, i_a, "transient")
    base = float(np.interp(t_edge_s - half_s, t, i))
    return integral(t, i - base, t_edge_s - half_s, t_edge_s + half_s)


# --- Mismatch ------------------------------------------------------------------------------------

def sigma_over_mean(x, n_min: int = 20) -> float:
    """Sample standard deviation over |mean|; at least n_min samples."""
    x = np.asarray(x, dtype=float).ravel()
    if x.size < n_min:
        raise UnitFigError(f"mismatch: {x.size} samples, fewer than {n_min}")
    if not np.all(np.isfinite(x)):
        raise UnitFigError("mismatch: a sample is not finite")
    mean = float(np.mean(x))
    if mean == 0:
        raise UnitFigError("mismatch: the mean is zero")
    sd = float(np.std(x, ddof=1))
    if sd == 0:
        raise UnitFigError("mismatch: every sample is the same, so nothing shows that "
                           "mismatch acts")
    return sd / abs(mean)


# --- The choice ----------------------------------------------------------------------------------

# Limits of the unit (architecture D2 and D3; the blocker swing of the second review, case 4).
LIMITS = {
    "gm_over_i": ("max", 35.0),          # total gm/I, /V
    "gm_ro": ("min", 100.0),
    "sigma_gm": ("max", 0.15),           # sigma(gm)/gm
    "toggle": ("max", 0.05),             # |pulse excess|, share of a tap's charge
    "df58_db": ("max", 1.0),             # |gain change| at 58 mV
}


def worst(values, sense: str) -> float:
    """The worst of a figure over corners: the largest for a max limit, the least for a min;
    a magnitude for the signed ones (toggle, df58_db), so a negative excursion is no escape."""
    v = np.asarray(values, dtype=float).ravel()
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise UnitFigError("worst: no values, or one is not finite")
    return float(np.max(v)) if sense == "max" else float(np.min(v))


def judge(figures: dict) -> list:
    """Reasons a candidate fails the limits: figures maps a LIMITS key to its values over the
    corners (every key must be there). An empty list is a pass."""
    reasons = []
    for key, (sense, limit) in LIMITS.items():
        if key not in figures:
            raise UnitFigError(f"judge: the figure {key} is missing")
        vals = np.asarray(figures[key], dtype=float)
        if key in ("toggle", "df58_db"):
            vals = np.abs(vals)
        if np.any(np.isinf(vals)):
            # inf stands for a figure the record could not complete (NotSettled): no pass.
            reasons.append(f"{key} not measured to the end of its record")
            continue
        w = worst(vals, sense)
        if (sense == "max" and w > limit) or (sense == "min" and w < limit):
            reasons.append(f"{key} {w:.4g} {'>' if sense == 'max' else '<'} {limit:g}")
    return reasons


def choose(candidates: dict, area_um2: dict) -> tuple:
    """(name, {name: reasons}): the smallest passing candidate by area; name None if none."""
    reasons = {name: judge(fig) for name, fig in candidates.items()}
    passing = [n for n, r in reasons.items() if not r]
    if not passing:
        return None, reasons
    missing = [n for n in passing if n not in area_um2]
    if missing:
        raise UnitFigError(f"choose: no area for {missing[0]}")
    return min(passing, key=lambda n: (area_um2[n], n)), reasons
