"""The specification's transfer-function figures, read from a response H(f).

Definitions (the locked specification, rows f3db, gain, stop, alias16 and alias32):
  gain_db        20*log10|H| at 10 kHz
  f3db_hz        first frequency above 10 kHz where |H| is 3 dB below its 10 kHz value
  stop_atten_db  least attenuation re 10 kHz over 2..64 MHz, except within 2 MHz of 16 and 32 MHz
  alias_db(k)    least attenuation re 10 kHz within 2 MHz of k*16 MHz (k = 1, 2)
`response` is any vectorised callable f_hz -> complex (the numpy model, or the ideal code of
coeffs.py). The least attenuation is searched on a grid and then refined at each of the grid's
highest local maxima, so a peak between grid points is not missed by more than the refinement's
tolerance.
"""

import numpy as np
from scipy.optimize import brentq, minimize_scalar

F_REF_HZ = 10e3
FW_HZ = 16e6
STOP_LO_HZ, STOP_HI_HZ = 2e6, 64e6
IMAGE_HALF_HZ = 2e6
STOP_IMAGES = (1, 2)          # the 16 and 32 MHz image bands: their own alias rows
GRID_HZ = 2.5e3
F3DB_SEARCH_HZ = (F_REF_HZ, 2e6)
REFINE_PEAKS = 8


class FigureError(ValueError):
    """A response that gives no figure: non-finite, zero at the reference, or no crossing."""


def _mag(response, f_hz) -> np.ndarray:
    h = np.abs(np.asarray(response(np.asarray(f_hz, dtype=float)), dtype=complex))
    if h.shape != np.shape(f_hz):
        raise FigureError(f"the response returned shape {h.shape} for {np.shape(f_hz)} frequencies")
    if not np.all(np.isfinite(h)):
        bad = np.atleast_1d(f_hz)[~np.isfinite(np.atleast_1d(h))][0]
        raise FigureError(f"the response is not finite at {bad / 1e6:.6g} MHz")
    return h


def _ref(response) -> float:
    h0 = float(_mag(response, np.array([F_REF_HZ]))[0])
    if h0 <= 0:
        raise FigureError("the response is zero at 10 kHz: no reference for any figure")
    return h0


def gain_db(response) -> float:
    """20*log10 of the response's magnitude at 10 kHz."""
    return 20 * np.log10(_ref(response))


def f3db_hz(response, grid_hz: float = GRID_HZ / 5) -> float:
    """First frequency above 10 kHz where |H| is 3 dB below |H(10 kHz)|, to about 1 Hz."""
    level = _ref(response) * 10 ** (-3 / 20)
    lo, hi = F3DB_SEARCH_HZ
    f = np.arange(lo, hi + grid_hz / 2, grid_hz)
    below = np.nonzero(_mag(response, f) < level)[0]
    if below.size == 0:
        raise FigureError(f"the response never falls 3 dB below its 10 kHz value up to "
                          f"{hi / 1e6:g} MHz")
    i = int(below[0])
    if i == 0:
        raise FigureError("the response is already 3 dB down at 10 kHz")
    g = lambda x: float(_mag(response, np.array([x]))[0]) - level
    return brentq(g, f[i - 1], f[i], xtol=1e-3)


def _least_atten_db(response, segments, grid_hz: float) -> tuple:
    """(least attenuation re 10 kHz in dB, frequency) over the union of open/closed segments."""
    h0 = _ref(response)
    best_h, best_f = -1.0, None
    for lo, hi, keep in segments:
        f = np.arange(lo, hi + grid_hz / 2, grid_hz)
        f = f[(f <= hi) & keep(f)]
        if f.size == 0:
            continue
        h = _mag(response, f)
        # Local maxima of the grid (ends included), highest first, refined between neighbours.
        inner = np.r_[True, h[1:] >= h[:-1]] & np.r_[h[:-1] >= h[1:], True]
        peaks = np.nonzero(inner)[0]
        peaks = peaks[np.argsort(h[peaks])[::-1][:REFINE_PEAKS]]
        for i in peaks:
            a, b = f[max(i - 1, 0)], f[min(i + 1, f.size - 1)]
            if h[i] > best_h:
                best_h, best_f = float(h[i]), float(f[i])
            if b > a:
                r = minimize_scalar(lambda x: -float(_mag(response, np.array([x]))[0]),
                                    bounds=(a, b), method="bounded",
                                    options={"xatol": 1.0})
                if keep(np.array([r.x]))[0] and -r.fun > best_h:
                    best_h, best_f = float(-r.fun), float(r.x)
    if best_f is None:
        raise FigureError("no frequency of the band was evaluated")
    if best_h <= 0:
        return np.inf, best_f
    return 20 * np.log10(h0 / best_h), best_f


def _outside_images(f):
    f = np.asarray(f, dtype=float)
    ok = np.ones(f.shape, dtype=bool)
    for k in STOP_IMAGES:
        ok &= np.abs(f - k * FW_HZ) > IMAGE_HALF_HZ
    return ok


def stop_atten_db(response, grid_hz: float = GRID_HZ, where: bool = False):
    """Least attenuation re 10 kHz over 2..64 MHz outside the 16 and 32 MHz image bands."""
    edges = [STOP_LO_HZ]
    for k in STOP_IMAGES:
        edges += [k * FW_HZ - IMAGE_HALF_HZ, k * FW_HZ + IMAGE_HALF_HZ]
    edges.append(STOP_HI_HZ)
    seg = [(lo, hi, _outside_images) for lo, hi in zip(edges[::2], edges[1::2])]
    atten, f = _least_atten_db(response, seg, grid_hz)
    return (atten, f) if where else atten


def alias_db(response, k: int, grid_hz: float = GRID_HZ, where: bool = False):
    """Least attenuation re 10 kHz within 2 MHz of k*16 MHz (closed band)."""
    if k not in STOP_IMAGES:
        raise FigureError(f"image {k}: only the 16 and 32 MHz images have rows")
    c = k * FW_HZ
    seg = [(c - IMAGE_HALF_HZ, c + IMAGE_HALF_HZ, lambda f: np.ones(np.shape(f), dtype=bool))]
    atten, f = _least_atten_db(response, seg, grid_hz)
    return (atten, f) if where else atten


def figures(response, grid_hz: float = GRID_HZ) -> dict:
    """The five transfer-function figures, with the units of the specification."""
    return {
        "f3db_mhz": f3db_hz(response) / 1e6,
        "gain_db": gain_db(response),
        "stop_atten_db": stop_atten_db(response, grid_hz),
        "alias16_db": alias_db(response, 1, grid_hz),
        "alias32_db": alias_db(response, 2, grid_hz),
    }
