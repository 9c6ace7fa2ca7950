"""The code generator: the window, the rounding, the precorrection (round trip through the
independent model), and its refusals."""

import math

import numpy as np
import pytest

from eistapcells import coeffs, dac, model, tffig

UNIT_S = 0.4e-6
CI_F = 10.5e-12


def test_window_is_symmetric_with_its_largest_tap_one():
    w = coeffs.chebyshev_weights(86)
    assert w.shape == (32,) and w.max() == 1.0 and np.allclose(w, w[::-1])


@pytest.mark.parametrize("bad", [19.99, 200.01, 0, -5, math.nan, math.inf, "86", True])
def test_window_refuses_attenuation_past_its_limits(bad):
    with pytest.raises(coeffs.CoeffError, match="atten_db"):
        coeffs.chebyshev_weights(bad)


def test_window_refuses_another_tap_count():
    with pytest.raises(coeffs.CoeffError, match="n_taps: 31 taps; the filter has 32"):
        coeffs.chebyshev_weights(86, n_taps=31)


def test_rounding_stays_within_a_step_and_never_loses_stopband():
    w = coeffs.chebyshev_weights(86)
    code = coeffs.quantize(w, 4.5e6)
    real = w * 255
    assert code.max() == 255 and np.all(np.abs(code - real) < 1)
    assert np.array_equal(code, code[::-1])
    nearest = np.rint(real)
    assert coeffs._stop_fast_db(code, 4.5e6) >= coeffs._stop_fast_db(nearest, 4.5e6)


def test_fast_stop_objective_agrees_with_the_figure():
    code = coeffs.design(86, 4.5e6).code
    fig = tffig.stop_atten_db(lambda f: coeffs.ideal_response(code, f, 4.5e6))
    assert coeffs._stop_fast_db(code, 4.5e6) == pytest.approx(fig, abs=0.05)


def test_precorrection_without_loss_is_the_scaled_window():
    w = coeffs.chebyshev_weights(86)
    loss = coeffs.LossParams(mu=1e12, gm_max_s=255 * UNIT_S, ci_f=CI_F)
    c, _alpha = coeffs.precorrect(w / w.sum(), loss)
    assert c.max() == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(c, w, rtol=1e-6, atol=1e-9)


def test_precorrected_charges_follow_the_window():
    """Neglecting R_fixed, eq. 13 inverts eq. 11 exactly: the delivered charges are alpha*w."""
    w = coeffs.chebyshev_weights(86)
    loss = coeffs.LossParams(mu=5, gm_max_s=255 * UNIT_S, ci_f=CI_F)
    c, alpha = coeffs.precorrect(w / w.sum(), loss)
    assert c.max() == pytest.approx(1.0, abs=1e-12)
    assert coeffs.effective_weights(c, loss) == pytest.approx(alpha * w / w.sum(), rel=1e-9)


def inband_error_db(code, loss):
    """Largest in-band error of the model's response (with the loss) against the ideal window."""
    t = model.tables_from_lines(code, UNIT_S * dac.LINE_UNITS, loss.ci_f, mu=loss.mu,
                                r_fixed_ohm=loss.r_fixed_ohm)
    f = np.linspace(10e3, 0.43e6, 40)
    h = np.abs(model.response(t)(f))
    w = coeffs.chebyshev_weights(86)
    ref = np.abs(coeffs.ideal_response(w, f))
    return np.max(np.abs(20 * np.log10((h / h[0]) / (ref / ref[0]))))


def test_precorrection_round_trip_through_the_model():
    # A lossy unit (gm*ro of 3, 1 MOhm of CMFB sense): uncorrected, the band is off by > 0.1 dB.
    loss = coeffs.LossParams(mu=3, gm_max_s=255 * UNIT_S, ci_f=CI_F, r_fixed_ohm=1e6)
    plain = coeffs.design(86).code
    assert inband_error_db(plain, loss) > 0.3
    corrected = coeffs.design(86, loss=loss).code
    assert inband_error_db(corrected, loss) < 0.1


@pytest.mark.parametrize("field,bad", [("mu", 0), ("mu", -1), ("gm_max_s", math.nan),
                                       ("ci_f", math.inf), ("r_fixed_ohm", 0),
                                       ("tw_s", "62.5n")])
def test_loss_parameters_refused(field, bad):
    kw = dict(mu=100, gm_max_s=1e-4, ci_f=1e-11)
    kw[field] = bad
    with pytest.raises(coeffs.CoeffError, match=field):
        coeffs.LossParams(**kw)


def test_weights_refused():
    loss = coeffs.LossParams(mu=100, gm_max_s=1e-4, ci_f=1e-11)
    with pytest.raises(coeffs.CoeffError, match="weights: .*31"):
        coeffs.precorrect(np.ones(31), loss)
    with pytest.raises(coeffs.CoeffError, match="not finite"):
        coeffs.precorrect(np.r_[np.ones(31), math.nan], loss)
    with pytest.raises(coeffs.CoeffError, match="negative"):
        coeffs.quantize(np.r_[np.ones(31), -0.1])


def test_command_line(capsys):
    assert coeffs.main(["--atten-db", "86", "--prefilter-mhz", "4.5"]) == 0
    out = capsys.readouterr().out.splitlines()
    code = [int(c) for c in out[0].split(" = ")[1].split(",")]
    assert len(code) == 32 and max(code) == 255
    assert coeffs.main(["--atten-db", "86", "--mu", "100"]) == 2
    assert "together" in capsys.readouterr().err
    assert coeffs.main(["--atten-db", "250"]) == 2
