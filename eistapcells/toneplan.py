"""Spot tones against the model: fit each output slot's complex response from its held samples.

The filter's output is a held sample every 1 us; in each 4 us period the slots come in the order
A1 (path A, cap 1, t = 0 mod 4 us), B1 (1 us), A2 (2 us), B2 (3 us) (shared/architecture.md,
section 1). For an input A*cos(2*pi*f*t + phi), a held sample y_k of slot s at time t_k is, in
steady state,

    y_k = A * Re{G_s(f) * exp(j*(2*pi*f*t_k + phi))}
        = A * (Re G_s * cos(theta_k) - Im G_s * sin(theta_k))

with theta_k = 2*pi*f*t_k + phi. Each slot's G_s is a least-squares fit over all its samples,
from runs at several input phases, after a zero-input run is subtracted (design review, R7).
"""

from typing import NamedTuple

import numpy as np

from . import dac

SLOT_NAMES = ("A1", "B1", "A2", "B2")      # the order of eistapcells.model.SLOTS
SLOT_PERIOD_S = 2 * dac.TI_S               # two caps a path take its windows in turn
SLOT_OFFSET_S = tuple(k * dac.PATH_OFFSET_S for k in range(4))   # in SLOT_NAMES order
COND_LIMIT = 1e3
TONES_INBAND_HZ = (0.05e6, 0.2e6, 0.39e6, 0.47e6)
TONES_STOP_HZ = (2.0e6, 3.3e6, 5.01e6, 9.98e6, 47.5e6)
TONES_IMAGE_HZ = (16.1e6, 32.1e6)
PHASES_RAD = (0.0, np.pi / 2)


class TonePlanError(ValueError):
    """An input that the tone fit cannot use."""


class IllConditionedError(TonePlanError):
    """A fit whose design matrix is too ill-conditioned to trust."""


class SlotFit(NamedTuple):
    g: complex          # the slot's complex response, V/V
    cond: float         # condition number of [cos(theta), -sin(theta)]; inf if singular


def _real_array(name, x) -> np.ndarray:
    if np.iscomplexobj(x):
        raise TonePlanError(f"{name} is complex; it must be real")
    try:
        arr = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise TonePlanError(f"{name} is not numeric: {err}") from None
    bad = ~np.isfinite(arr)
    if bad.any():
        first = np.argwhere(bad)[0].tolist()
        raise TonePlanError(f"{name} has a non-finite value at index {first}")
    return arr


def _positive(name, x) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise TonePlanError(f"{name} = {x!r} is not a number") from None
    if not (np.isfinite(v) and v > 0):
        raise TonePlanError(f"{name} = {x!r} must be finite and positive")
    return v


def _design(t_s, phase_rad, f_hz) -> tuple[np.ndarray, float]:
    """The matrix [cos(theta), -sin(theta)] and the largest |theta| (rad) behind it."""
    theta = 2 * np.pi * f_hz * t_s + phase_rad
    return np.column_stack([np.cos(theta), -np.sin(theta)]), float(np.max(np.abs(theta)))


def _condition(x: np.ndarray, theta_max: float) -> float:
    """s_max/s_min of x; inf when s_min is below what the phases' rounding can resolve."""
    s = np.linalg.svd(x, compute_uv=False)
    if s.size < 2:
        return np.inf
    # A phase of |theta| rad is rounded by about eps*|theta|; 2.0 and 47.5 MHz at one phase give
    # s_min/s_max of 0.002..0.2 times eps*rows*theta_max, so below 10 times that is singular.
    tol = 10 * s[0] * x.shape[0] * np.finfo(float).eps * max(1.0, theta_max)
    return np.inf if s[-1] <= tol else float(s[0] / s[-1])


def fit_slot_response(t_s, y_v, phase_rad, f_hz, amplitude_v, cond_limit=COND_LIMIT) -> SlotFit:
    """Least-squares G of one slot from its held samples (zero-input run already subtracted).

    t_s, y_v, phase_rad: one entry per sample (its time, its value, its run's input phase).
    Raises IllConditionedError if the condition number exceeds cond_limit.
    """
    t, y, ph = (_real_array("t_s", t_s), _real_array("y_v", y_v),
                _real_array("phase_rad", phase_rad))
    for n, v in (("t_s", t), ("y_v", y), ("phase_rad", ph)):
        if v.ndim != 1:
            raise TonePlanError(f"{n} must be one-dimensional, got shape {v.shape}")
    if not t.size == y.size == ph.size:
        raise TonePlanError(f"lengths differ: t_s {t.size}, y_v {y.size}, phase_rad {ph.size}")
    if t.size < 2:
        raise TonePlanError(f"a fit of two unknowns needs at least 2 samples, got {t.size}")
    f = _positive("f_hz", f_hz)
    a = _positive("amplitude_v", amplitude_v)
    limit = _positive("cond_limit", cond_limit)
    x, theta_max = _design(t, ph, f)
    cond = _condition(x, theta_max)
    if not cond <= limit:
        raise IllConditionedError(f"fit at {f / 1e6:g} MHz has condition number {cond:.4g} "
                                  f"> limit {limit:.4g}; add samples or input phases")
    (g_re, g_im), *_ = np.linalg.lstsq(a * x, y, rcond=None)
    return SlotFit(complex(g_re, g_im), cond)


def subtract_zero_run(y_tone, y_zero) -> np.ndarray:
    """Tone run minus zero-input run, sample by sample."""
    yt, yz = _real_array("y_tone", y_tone), _real_array("y_zero", y_zero)
    if yt.shape != yz.shape:
        raise TonePlanError(f"shapes differ: y_tone {yt.shape}, y_zero {yz.shape}")
    return yt - yz


def plan_conditioning(f_hz, phases_rad, samples_per_slot, slot_period_s=SLOT_PERIOD_S,
                      slot_offset_s=SLOT_OFFSET_S) -> np.ndarray:
    """Condition number of each slot's fit (inf if singular), one per offset.

    A slot's samples sit at t0 + k*slot_period_s, k = 0 .. samples_per_slot-1, each at every phase.
    """
    f = _positive("f_hz", f_hz)
    period = _positive("slot_period_s", slot_period_s)
    ph = _real_array("phases_rad", phases_rad).ravel()
    offsets = _real_array("slot_offset_s", slot_offset_s).ravel()
    if ph.size == 0 or offsets.size == 0:
        raise TonePlanError("phases_rad and slot_offset_s must not be empty")
    if not isinstance(samples_per_slot, (int, np.integer)) or isinstance(samples_per_slot, bool) \
            or samples_per_slot < 1:
        raise TonePlanError(f"samples_per_slot = {samples_per_slot!r} must be a whole number >= 1")
    k = np.arange(int(samples_per_slot))
    conds = []
    for t0 in offsets:
        t = np.tile(t0 + k * period, ph.size)
        conds.append(_condition(*_design(t, np.repeat(ph, k.size), f)))
    return np.array(conds)


def model_error_db(g_measured, g_model) -> np.ndarray:
    """20*log10(|g_measured|/|g_model|) elementwise, in dB (signed: negative is below the model)."""
    try:
        gm, gd = np.asarray(g_measured, dtype=complex), np.asarray(g_model, dtype=complex)
    except (TypeError, ValueError) as err:
        raise TonePlanError(f"a response is not numeric: {err}") from None
    if gm.shape != gd.shape:
        raise TonePlanError(f"shapes differ: g_measured {gm.shape}, g_model {gd.shape}")
    if gm.size == 0:
        raise TonePlanError("no responses given")
    for name, g in (("g_measured", gm), ("g_model", gd)):
        if not np.isfinite(g).all():
            raise TonePlanError(f"{name} has a non-finite response")
        if (np.abs(g) == 0).any():
            raise TonePlanError(f"{name} has a zero response; its error in dB is undefined")
    return 20 * np.log10(np.abs(gm) / np.abs(gd))


def largest_model_error_db(g_measured, g_model) -> float:
    """Largest |model error| in dB over all slots and tones: the model_err_*_db figures."""
    return float(np.max(np.abs(model_error_db(g_measured, g_model))))


def _tone_name(f_hz) -> str:
    s = f"{f_hz / 1e6:.2f}".rstrip("0")
    return (s + "0" if s.endswith(".") else s).replace(".", "p") + "mhz"


def main(samples_per_slot=3):
    print(f"samples_per_slot = {samples_per_slot}")
    for f in TONES_INBAND_HZ + TONES_STOP_HZ + TONES_IMAGE_HZ:
        for label, phases in (("1phase", PHASES_RAD[:1]), ("2phase", PHASES_RAD)):
            print(f"cond_{label}_{_tone_name(f)} = "
                  f"{np.max(plan_conditioning(f, phases, samples_per_slot)):.4g}")


if __name__ == "__main__":
    main()
