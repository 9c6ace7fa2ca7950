"""The tone fit recovers a known synthetic response, refuses an ill-conditioned plan, picks the
worst model error in either order and sign, and fails on a missing or garbled input, saying what."""

import numpy as np
import pytest
from scipy.optimize import brentq

from eistapcells.toneplan import (COND_LIMIT, PHASES_RAD, SLOT_OFFSET_S, SLOT_PERIOD_S,
                                  TONES_IMAGE_HZ, TONES_INBAND_HZ, TONES_STOP_HZ,
                                  IllConditionedError, TonePlanError, fit_slot_response,
                                  largest_model_error_db, model_error_db, plan_conditioning,
                                  subtract_zero_run)

TONES_HZ = TONES_INBAND_HZ + TONES_STOP_HZ + TONES_IMAGE_HZ
AMPLITUDE_V = 0.05
# Four slots of different G: in-band-like, stopband-like, and two of other phases.
G_SLOTS = (5.0 * np.exp(0.3j), 1e-3 * np.exp(-2.1j), 2.5 * np.exp(2.9j), 3e-4 * np.exp(-0.7j))


def samples(g, f_hz, t0_s, phases_rad, n=3, a=AMPLITUDE_V):
    """y_k = A * Re{G * exp(j*(2*pi*f*t_k + phi))}, every phase at every t_k."""
    t = np.tile(t0_s + np.arange(n) * SLOT_PERIOD_S, len(phases_rad))
    ph = np.repeat(np.asarray(phases_rad, dtype=float), n)
    return t, a * np.real(g * np.exp(1j * (2 * np.pi * f_hz * t + ph))), ph


@pytest.mark.parametrize("f_hz", TONES_HZ)
def test_fit_recovers_each_slot_at_two_phases(f_hz):
    for g, t0 in zip(G_SLOTS, SLOT_OFFSET_S):
        t, y, ph = samples(g, f_hz, t0, PHASES_RAD)
        fit = fit_slot_response(t, y, ph, f_hz, AMPLITUDE_V)
        assert abs(fit.g - g) <= 1e-9 * abs(g)
        assert fit.cond == pytest.approx(1.0, abs=1e-9)


def test_fit_after_zero_run_subtraction():
    f, g, offset_v = 5.01e6, G_SLOTS[1], 0.013
    t, y, ph = samples(g, f, SLOT_OFFSET_S[1], PHASES_RAD)
    y_zero = np.full_like(y, offset_v)
    fit = fit_slot_response(t, subtract_zero_run(y + offset_v, y_zero), ph, f, AMPLITUDE_V)
    assert abs(fit.g - g) <= 1e-9 * abs(g)


@pytest.mark.parametrize("n", [1, 2, 3, 7])
def test_two_phases_are_orthogonal_for_any_sample_count(n):
    for f in TONES_HZ:
        assert np.allclose(plan_conditioning(f, PHASES_RAD, n), 1.0, atol=1e-9)


def test_one_phase_singular_where_f_times_4us_is_whole():
    assert np.all(np.isinf(plan_conditioning(2.0e6, PHASES_RAD[:1], 3)))   # 8 cycles
    assert np.all(np.isinf(plan_conditioning(47.5e6, PHASES_RAD[:1], 3)))  # 190 cycles
    assert np.all(np.isinf(plan_conditioning(0.2e6, PHASES_RAD[:1], 1)))   # one row, two unknowns
    t, y, ph = samples(G_SLOTS[0], 2.0e6, 0.0, PHASES_RAD[:1])
    with pytest.raises(IllConditionedError, match="condition number inf"):
        fit_slot_response(t, y, ph, 2.0e6, AMPLITUDE_V)


def test_cond_limit_just_inside_passes_just_past_refused():
    f = 2.002e6                                     # one phase, near the singular 2.0 MHz
    cond = plan_conditioning(f, PHASES_RAD[:1], 3)[0]
    assert 10 < cond < COND_LIMIT
    t, y, ph = samples(G_SLOTS[0], f, 0.0, PHASES_RAD[:1])
    fit = fit_slot_response(t, y, ph, f, AMPLITUDE_V, cond_limit=cond * 1.001)
    assert fit.cond == pytest.approx(cond)
    with pytest.raises(IllConditionedError, match="> limit"):
        fit_slot_response(t, y, ph, f, AMPLITUDE_V, cond_limit=cond * 0.999)


def test_default_cond_limit_at_the_boundary():
    # The frequency above 2.0 MHz where one phase of 3 samples reaches the default limit.
    f_edge = brentq(lambda f: plan_conditioning(f, PHASES_RAD[:1], 3)[0] - COND_LIMIT,
                    2.00001e6, 2.001e6, xtol=1e-3)
    inside, past = f_edge + 2.0, f_edge - 2.0     # cond about 4 % either side
    t, y, ph = samples(G_SLOTS[0], inside, 0.0, PHASES_RAD[:1])
    assert fit_slot_response(t, y, ph, inside, AMPLITUDE_V).cond < COND_LIMIT
    t, y, ph = samples(G_SLOTS[0], past, 0.0, PHASES_RAD[:1])
    with pytest.raises(IllConditionedError):
        fit_slot_response(t, y, ph, past, AMPLITUDE_V)


@pytest.mark.parametrize("errs_db", [(0.5, 1.5), (1.5, 0.5), (0.5, -1.5), (-1.5, 0.5)])
def test_largest_error_picks_the_worst_in_either_order_and_sign(errs_db):
    g_model = np.array([[2.0, 1e-3j], [0.5 - 0.5j, 3.0]])
    g_meas = g_model.copy()
    g_meas[0, 1] *= 10 ** (errs_db[0] / 20)
    g_meas[1, 0] *= 10 ** (errs_db[1] / 20) * np.exp(0.2j)     # a phase error leaves |G| alone
    assert model_error_db(g_meas, g_model)[0, 1] == pytest.approx(errs_db[0])
    assert largest_model_error_db(g_meas, g_model) == pytest.approx(1.5)


def test_model_error_refuses_zero_or_nonfinite_or_mismatched():
    with pytest.raises(TonePlanError, match="g_model has a zero response"):
        model_error_db([1.0, 2.0], [1.0, 0.0])
    with pytest.raises(TonePlanError, match="g_measured has a zero response"):
        largest_model_error_db([0j], [1.0])
    with pytest.raises(TonePlanError, match="g_measured has a non-finite"):
        model_error_db([np.nan], [1.0])
    with pytest.raises(TonePlanError, match="shapes differ"):
        model_error_db([1.0, 2.0], [1.0])
    with pytest.raises(TonePlanError, match="no responses"):
        largest_model_error_db([], [])


def test_fit_refuses_garbled_input():
    t, y, ph = samples(G_SLOTS[0], 0.2e6, 0.0, PHASES_RAD)
    y_nan = y.copy()
    y_nan[2] = np.nan
    with pytest.raises(TonePlanError, match=r"y_v has a non-finite value at index \[2\]"):
        fit_slot_response(t, y_nan, ph, 0.2e6, AMPLITUDE_V)
    with pytest.raises(TonePlanError, match="lengths differ: t_s 6, y_v 5"):
        fit_slot_response(t, y[:-1], ph, 0.2e6, AMPLITUDE_V)
    with pytest.raises(TonePlanError, match="at least 2 samples, got 1"):
        fit_slot_response(t[:1], y[:1], ph[:1], 0.2e6, AMPLITUDE_V)
    with pytest.raises(TonePlanError, match="amplitude_v = 0.0 must be finite and positive"):
        fit_slot_response(t, y, ph, 0.2e6, 0.0)
    with pytest.raises(TonePlanError, match="f_hz = -1.0 must be finite and positive"):
        fit_slot_response(t, y, ph, -1.0, AMPLITUDE_V)
    with pytest.raises(TonePlanError, match="y_v is complex"):
        fit_slot_response(t, y + 0j, ph, 0.2e6, AMPLITUDE_V)
    with pytest.raises(TonePlanError, match="t_s is not numeric"):
        fit_slot_response(["a"] * 6, y, ph, 0.2e6, AMPLITUDE_V)


def test_zero_run_refuses_mismatch_or_nonfinite():
    with pytest.raises(TonePlanError, match=r"shapes differ: y_tone \(3,\), y_zero \(2,\)"):
        subtract_zero_run([1.0, 2.0, 3.0], [0.0, 0.0])
    with pytest.raises(TonePlanError, match="y_zero has a non-finite value"):
        subtract_zero_run([1.0, 2.0], [0.0, np.inf])


def test_plan_refuses_bad_sample_count():
    with pytest.raises(TonePlanError, match="samples_per_slot = 0"):
        plan_conditioning(1e6, PHASES_RAD, 0)
    with pytest.raises(TonePlanError, match="samples_per_slot = 2.5"):
        plan_conditioning(1e6, PHASES_RAD, 2.5)
