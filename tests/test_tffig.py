"""The specification's transfer-function figures on synthetic responses whose answer is known:
the least attenuation picks the highest peak in either order, the band edges at 2 MHz and at
the image bands fall on the right side, f3db takes the first crossing, and bad responses fail."""

import math

import numpy as np
import pytest

from eistapcells import tffig

FC = 0.45e6


def lowpass(f):
    """|H| = 1/sqrt(1 + (f/fc)^40): below 1e-12 past 2 MHz, so only the bumps count there."""
    return 1 / np.sqrt(1 + (np.asarray(f) / FC) ** 40)


def bump(f0, amp, width=10e3):
    return lambda f: amp / (1 + ((np.asarray(f) - f0) / width) ** 2)


def resp(*bumps):
    return lambda f: lowpass(f) + sum(b(f) for b in bumps) + 0j


def db(amp):
    return -20 * math.log10(amp)


def test_f3db_of_the_lowpass_by_hand():
    x = (10 ** 0.3 - 1) ** (1 / 40)           # where 1/sqrt(1 + x^40) = 10^(-3/20)
    ref = lowpass(10e3)
    # The level is 3 dB under |H(10 kHz)|, which is 1 to 1e-27: the hand answer holds.
    assert ref == pytest.approx(1.0, abs=1e-20)
    assert tffig.f3db_hz(resp()) == pytest.approx(x * FC, abs=2.0)


@pytest.mark.parametrize("a1,a2", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_stop_picks_the_higher_of_two_unequal_peaks_in_both_orders(a1, a2):
    r = resp(bump(5e6, a1), bump(40e6, a2))
    atten, f = tffig.stop_atten_db(r, where=True)
    assert atten == pytest.approx(db(max(a1, a2)), abs=1e-3)
    assert f == pytest.approx(5e6 if a1 > a2 else 40e6, abs=2e3)


def test_a_peak_between_grid_points_is_found():
    r = resp(bump(7.0012345e6, 1e-3, width=3e3), bump(9e6, 5e-4))
    assert tffig.stop_atten_db(r) == pytest.approx(60.0, abs=1e-3)


def test_a_peak_just_past_2_mhz_counts_and_one_just_below_does_not():
    base = bump(30e6, 1e-4)                     # -80 dB elsewhere
    assert tffig.stop_atten_db(resp(base, bump(2.05e6, 1e-2))) == pytest.approx(40, abs=1e-3)
    below = tffig.stop_atten_db(resp(base, bump(1.95e6, 1e-2)))
    assert below > 60                          # only its tail reaches 2 MHz


def test_image_bands_belong_to_the_alias_rows_not_to_stop():
    base = bump(30e6, 1e-4)
    inside = resp(base, bump(14.05e6, 1e-2))    # within 2 MHz of 16 MHz
    assert tffig.stop_atten_db(inside) > 60
    assert tffig.alias_db(inside, 1) == pytest.approx(40, abs=1e-3)
    outside = resp(base, bump(13.95e6, 1e-2))   # just outside the image band
    assert tffig.stop_atten_db(outside) == pytest.approx(40, abs=1e-3)
    inside32 = resp(base, bump(33.9e6, 1e-2))
    assert tffig.stop_atten_db(inside32) > 60
    assert tffig.alias_db(inside32, 2) == pytest.approx(40, abs=1e-3)


def test_the_48_mhz_image_is_in_the_stop_band():
    assert tffig.stop_atten_db(resp(bump(30e6, 1e-4), bump(47.5e6, 1e-2))) == \
        pytest.approx(40, abs=1e-3)


def test_f3db_takes_the_first_crossing():
    # A dip to -6 dB at 0.2 MHz, then back up: the first crossing is in the dip.
    def dip(f):
        f = np.asarray(f)
        return lowpass(f) * (1 - 0.5 / (1 + ((f - 0.2e6) / 5e3) ** 2)) + 0j
    f3 = tffig.f3db_hz(dip)
    assert 0.19e6 < f3 < 0.2e6
    # A dip to only -2.9 dB is no crossing: the answer stays at the lowpass's own edge.
    def shallow(f):
        f = np.asarray(f)
        return lowpass(f) * (1 - (1 - 10 ** (-2.9 / 20)) / (1 + ((f - 0.2e6) / 5e3) ** 2)) + 0j
    assert tffig.f3db_hz(shallow) == pytest.approx(tffig.f3db_hz(resp()), abs=100.0)


def test_no_crossing_fails():
    with pytest.raises(tffig.FigureError, match="never falls 3 dB"):
        tffig.f3db_hz(lambda f: np.ones(np.shape(f)) + 0j)


def test_zero_reference_and_nan_fail():
    with pytest.raises(tffig.FigureError, match="zero at 10 kHz"):
        tffig.gain_db(lambda f: np.zeros(np.shape(f)) + 0j)
    with pytest.raises(tffig.FigureError, match="not finite at"):
        tffig.stop_atten_db(lambda f: np.where(np.asarray(f) > 20e6, np.nan, 1.0) + 0j)
    with pytest.raises(tffig.FigureError, match="returned shape"):
        tffig.gain_db(lambda f: np.ones(3))
    with pytest.raises(tffig.FigureError, match="only the 16 and 32 MHz"):
        tffig.alias_db(resp(), 3)
