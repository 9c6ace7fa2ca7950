"""The filter's code: a 32-tap Chebyshev window on the 8-bit gmDAC, with the output-resistance
precorrection of the journal article (*Low-Power Highly Selective Channel Filtering Using a
Transconductor-Capacitor Analog FIR*, Sec. IV-A, eq. 11 to 13 and the algorithm of its Fig. 10).

Index: code[n] is the n-th tap in time (n = 0 first). The article's a counts back from the last
tap (a = 0 is the last in time), so its w_a is w[N-1-a] here.

Rounding (how the most stopband is chosen): the real-valued code, scaled so its largest tap is
255, is first rounded to nearest; then a deterministic greedy search flips single taps (mirror
pairs while the code is symmetric) between the floor and the ceiling of their real value, keeps
any flip that raises the least stopband attenuation (FIR x sinc x prefilter, 2..64 MHz less the
16 and 32 MHz image bands, on a 1.95 kHz FFT grid), and repeats until no flip helps. Every tap
stays within one step of its real value, so the passband keeps the window's shape; the largest
tap stays at 255 (full scale used).
This module never imports the model (eistapcells.model), which checks it independently.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import chebwin

from . import dac

FFT_POINTS = 8192                    # per 16 MHz period: 1.95 kHz steps for the rounding search
STOP_BANDS_HZ = ((2e6, 14e6), (18e6, 30e6), (34e6, 64e6))   # open at the image-band edges
F_REF_HZ = 10e3


class CoeffError(ValueError):
    """A design parameter or weight table that the code cannot be built from."""


def _positive(name: str, value, allow_inf: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise CoeffError(f"{name}: {value!r} is not a number")
    v = float(value)
    if math.isnan(v) or v <= 0 or (math.isinf(v) and not allow_inf):
        raise CoeffError(f"{name}: {value!r} must be a positive finite number"
                         + (" (or inf)" if allow_inf else ""))
    return v


def chebyshev_weights(atten_db: float, n_taps: int = dac.N_TAPS) -> np.ndarray:
    """The Chebyshev window of n_taps with the given sidelobe attenuation, largest tap 1."""
    atten_db = _positive("atten_db", atten_db)
    if not 20 <= atten_db <= 200:
        raise CoeffError(f"atten_db: {atten_db} dB is outside 20..200 dB")
    if n_taps != dac.N_TAPS:
        raise CoeffError(f"n_taps: {n_taps} taps; the filter has {dac.N_TAPS}")
    w = chebwin(n_taps, atten_db)
    return w / w.max()


def _check_weights(w) -> np.ndarray:
    w = np.asarray(w, dtype=float)
    if w.shape != (dac.N_TAPS,):
        raise CoeffError(f"weights: {w.shape} taps; the filter has {dac.N_TAPS}")
    if not np.all(np.isfinite(w)):
        raise CoeffError("weights: a tap is not finite")
    if np.any(w < 0) or w.max() <= 0:
        raise CoeffError("weights: a tap is negative, or all are zero")
    return w


# --- Output-resistance charge loss (article Sec. IV-A) ------------------------------------------

@dataclass(frozen=True)
class LossParams:
    """What sets the charge loss: mu = gm*ro of a unit, gm_max_s = full-scale gm of a half (255
    units), ci_f, tw_s, and r_fixed_ohm the fixed resistance at a half's output (CMFB sense)."""
    mu: float
    gm_max_s: float
    ci_f: float
    tw_s: float = dac.TW_S
    r_fixed_ohm: float = math.inf

    def __post_init__(self):
        _positive("mu", self.mu)
        _positive("gm_max_s", self.gm_max_s)
        _positive("ci_f", self.ci_f)
        _positive("tw_s", self.tw_s)
        _positive("r_fixed_ohm", self.r_fixed_ohm, allow_inf=True)

    def g_leak_s(self, c: np.ndarray) -> np.ndarray:
        """Output conductance per tap, eq. 12: 1/R_fixed + c*gm_max/mu (c in full scales)."""
        return 1.0 / self.r_fixed_ohm + np.asarray(c, dtype=float) * self.gm_max_s / self.mu


def effective_weights(c, loss: LossParams) -> np.ndarray:
    """Charge each tap leaves at the window's end for a constant input, in units of full-scale
    taps (gm_max*Tw per volt): eq. 11 with the loss of the tap's own period and of every later
    tap. c: code in full scales (0..1), time order."""
    c = np.asarray(c, dtype=float)
    g = loss.g_leak_s(c)
    a = g * loss.tw_s / loss.ci_f                      # Tw/(r_o*Ci) per tap
    own = np.where(a > 1e-12, -np.expm1(-a) / np.where(a > 1e-12, a, 1.0), 1.0 - a / 2)
    later = np.exp(-(np.cumsum(a[::-1])[::-1] - a))    # decay through the taps after n
    return c * own * later


def precorrect(w, loss: LossParams) -> tuple:
    """(c, alpha): the precorrected code in full scales (largest tap exactly 1) for ideal weights
    w (time order), by eq. 13, alpha searched so that c fits full scale exactly (Fig. 10)."""
    w = _check_weights(w)
    x = loss.gm_max_s * loss.tw_s / (loss.mu * loss.ci_f)

    def code(alpha: float) -> np.ndarray:
        c = np.zeros_like(w)
        future = 0.0                                   # sum of Tw/(r_o,b*Ci) over later taps
        for n in range(w.size - 1, -1, -1):
            y = alpha * w[n] * x * math.exp(future)
            if y >= 1.0:
                c[n] = math.inf                        # no code can deliver this charge
                return c
            c[n] = -math.log1p(-y) / x
            future += float(loss.g_leak_s(c[n])) * loss.tw_s / loss.ci_f
        return c

    lo, hi = 0.0, 1.0 / w.max()                        # at 1/max(w) the code already exceeds 1
    if code(hi).max() < 1.0:
        raise CoeffError("precorrection: the code does not reach full scale at alpha = 1/max(w)")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if code(mid).max() > 1.0:
            hi = mid
        else:
            lo = mid
        if hi - lo <= 1e-15 * hi:
            break
    c = code(lo)
    return c / c.max(), lo


# --- The code's own ideal response, for the design choices -------------------------------------

def ideal_response(weights, f_hz, prefilter_hz: float = math.inf, tw_s: float = dac.TW_S):
    """FIR x sinc x first-order prefilter of tap weights (time order), per unit weight."""
    w = np.asarray(weights, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    n = np.arange(w.size)
    # Tap n ends (N-n-1)*Tw before the window's end, where the sample is taken.
    delay = (w.size - n - 0.5) * tw_s
    fir = np.exp(-2j * np.pi * np.multiply.outer(f, delay)) @ w
    pre = 1.0 / (1.0 + 1j * f / prefilter_hz) if math.isfinite(prefilter_hz) else 1.0
    return fir * np.sinc(f * tw_s) * tw_s * pre


def _stop_fast_db(weights, prefilter_hz: float, tw_s: float = dac.TW_S) -> float:
    """Least stopband attenuation on the FFT grid (the rounding search's objective)."""
    fw = 1.0 / tw_s
    spec = np.abs(np.fft.fft(weights, FFT_POINTS))
    f = np.arange(4 * FFT_POINTS) * fw / FFT_POINTS
    h = np.tile(spec, 4) * np.abs(np.sinc(f * tw_s))
    if math.isfinite(prefilter_hz):
        h = h / np.abs(1 + 1j * f / prefilter_hz)
    ref = abs(np.sum(weights)) * abs(np.sinc(F_REF_HZ * tw_s))
    if math.isfinite(prefilter_hz):
        ref /= abs(1 + 1j * F_REF_HZ / prefilter_hz)
    band = np.zeros(f.size, dtype=bool)
    for lo, hi in STOP_BANDS_HZ:
        band |= (f > lo if lo > 2e6 else f >= lo) & (f < hi if hi < 64e6 else f <= hi)
    return float(20 * np.log10(ref / h[band].max()))


def quantize(c, prefilter_hz: float = math.inf, loss: LossParams | None = None,
             max_passes: int = 20) -> np.ndarray:
    """8-bit code from a real-valued code c (any scale; its largest tap maps to 255): rounded
    to nearest, then the greedy search of the module's docstring. With loss, the objective is the
    stopband of the effective weights (eq. 11), so a precorrected code is judged as delivered."""
    c = _check_weights(c)
    real = c / c.max() * dac.FULL_SCALE
    code = np.rint(real).astype(int)
    top = int(np.argmax(real))
    symmetric = np.allclose(c, c[::-1], rtol=1e-9, atol=1e-12)

    def score(k):
        w = k / dac.FULL_SCALE
        if loss is not None:
            w = effective_weights(w, loss)
        return _stop_fast_db(w, prefilter_hz)

    groups = [(n, c.size - 1 - n) if symmetric else (n,) for n in
              range(c.size // 2 if symmetric else c.size)]
    lo, hi = np.floor(real).astype(int), np.ceil(real).astype(int)
    best = score(code)
    for _ in range(max_passes):
        improved = False
        for g in groups:
            g = list(g)
            if top in g or (symmetric and c.size - 1 - top in g) or np.all(lo[g] == hi[g]):
                continue
            trial = code.copy()
            trial[g] = np.where(code[g] == lo[g], hi[g], lo[g])
            s = score(trial)
            if s > best + 1e-9:
                code, best, improved = trial, s, True
        if not improved:
            break
    code[top] = dac.FULL_SCALE
    if symmetric:
        code[c.size - 1 - top] = dac.FULL_SCALE
    return dac.check_code(code)


@dataclass(frozen=True)
class CodeDesign:
    code: np.ndarray          # 8-bit code, time order
    atten_db: float           # the window's design attenuation
    prefilter_hz: float
    alpha: float | None       # precorrection scale (None without precorrection)


def design(atten_db: float, prefilter_hz: float = math.inf,
           loss: LossParams | None = None) -> CodeDesign:
    """The code for one design attenuation: window, precorrection (if loss), rounding."""
    w = chebyshev_weights(atten_db)
    if math.isfinite(prefilter_hz):
        _positive("prefilter_hz", prefilter_hz)
    alpha = None
    if loss is not None:
        w, alpha = precorrect(w / w.sum(), loss)
    return CodeDesign(quantize(w, prefilter_hz, loss), float(atten_db), prefilter_hz, alpha)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the filter's 8-bit code, printed in time order")
    ap.add_argument("--atten-db", type=float, required=True, help="Chebyshev design attenuation")
    ap.add_argument("--prefilter-mhz", type=float, default=math.inf)
    ap.add_argument("--mu", type=float, help="gm*ro of a unit (precorrection)")
    ap.add_argument("--gm-max-us", type=float, help="full-scale gm of a half, uS")
    ap.add_argument("--ci-pf", type=float, help="integration capacitance, pF")
    ap.add_argument("--r-fixed-mohm", type=float, default=math.inf)
    args = ap.parse_args(argv)
    try:
        loss = None
        given = [args.mu, args.gm_max_us, args.ci_pf]
        if any(v is not None for v in given):
            if any(v is None for v in given):
                raise CoeffError("precorrection needs --mu, --gm-max-us and --ci-pf together")
            loss = LossParams(args.mu, args.gm_max_us * 1e-6, args.ci_pf * 1e-12,
                              r_fixed_ohm=args.r_fixed_mohm * 1e6)
        d = design(args.atten_db, args.prefilter_mhz * 1e6, loss)
    except (CoeffError, dac.CodeError) as err:
        print(f"coeffs: {err}", file=sys.stderr)
        return 2
    print("code = " + ",".join(str(int(c)) for c in d.code))
    print(f"mean_code = {d.code.mean():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
