"""The unit study's measurements on synthetic records whose answers are known by hand, a case
just past each limit, the worst in both orders, and garbled or missing data that must fail."""

import math

import numpy as np
import pytest

from eistapcells.benches import unitfig as uf

F = np.logspace(0, 9, 181)


def psd(white=1e-26, corner=7e3, rise_at=5e6):
    """White with a 1/f corner below and a rise above: the shape the study's units show."""
    return white * (1 + corner / F) * (1 + (F / rise_at) ** 2)


def test_white_level_and_gamma_by_hand():
    w = uf.white_level(F, psd())
    assert w == pytest.approx(1e-26, rel=0.02)
    # gamma = S/(4kT gm): 4 * 1.380649e-23 * 300.15 * 0.42e-6 = 6.962e-27.
    assert uf.gamma(6.962e-27, 0.42e-6, 27.0) == pytest.approx(1.0, rel=1e-3)


def test_no_plateau_fails():
    # Flicker straight into the rise: nowhere flat for half a decade.
    with pytest.raises(uf.UnitFigError, match="no white plateau"):
        uf.white_level(F, psd(corner=1e6, rise_at=5e5))


def test_flicker_corner_by_hand():
    # 1 + c/f = 2 at f = c.
    s = psd(corner=7e3)
    assert uf.flicker_corner_hz(F, s, uf.white_level(F, s)) == pytest.approx(7e3, rel=0.05)


def test_flicker_corner_below_the_sweep_fails():
    s = psd(corner=0.5)
    with pytest.raises(uf.UnitFigError, match="below the sweep"):
        uf.flicker_corner_hz(F, s, 1e-26)


def test_describing_function_of_a_cubic_by_hand():
    """I = g v + a v^3: gm = g + 3 a v^2, averaged over A sin: g + 1.5 a A^2."""
    g, a, amp = 0.4e-6, 2e-5, 0.058
    v = np.linspace(-0.15, 0.15, 601)
    got = uf.df_gain_change_db(v, g * v + a * v ** 3, 0.0, amp)
    assert got == pytest.approx(20 * math.log10(1 + 1.5 * a * amp ** 2 / g), abs=2e-4)


def test_describing_function_needs_the_whole_swing():
    v = np.linspace(-0.05, 0.05, 201)
    with pytest.raises(uf.UnitFigError, match="does not cover"):
        uf.df_gain_change_db(v, v, 0.0, 0.058)


def pulse_record(excess):
    """A static unit of 1 A in the tap [100 ns, 162.5 ns]; the pulsed one adds excess*tap charge
    in a short bump after its off edge."""
    t = np.linspace(0, 1e-6, 100001)
    tap = (t >= 100e-9) & (t <= 162.5e-9)
    stat = np.ones_like(t)
    pulse = tap.astype(float)
    bump = (t > 200e-9) & (t < 210e-9)
    pulse[bump] += excess * 62.5e-9 / 10e-9
    return t, pulse, stat


@pytest.mark.parametrize("excess", [0.0, 0.05, 0.0501, -0.2])
def test_pulse_excess_by_hand(excess):
    t, pulse, stat = pulse_record(excess)
    got = uf.pulse_excess(t, pulse, stat, 100e-9, 162.5e-9, 1e-6)
    # The record's steps at the tap's edges cost a few 1e-4 of trapezoid error.
    assert got == pytest.approx(excess, abs=3e-4)


def test_settling_and_a_record_too_short():
    t = np.linspace(0, 2e-6, 20001)
    i = np.where(t < 100e-9, 0.0, 1 - np.exp(-(t - 100e-9) / 20e-9))
    # 1% of the step: 20 ns * ln(100) = 92.1 ns.
    assert uf.settle_time_s(t, i, 100e-9) == pytest.approx(92.1e-9, abs=0.3e-9)
    slow = np.where(t < 100e-9, 0.0, 1 - np.exp(-(t - 100e-9) / 1e-6))
    with pytest.raises(uf.NotSettled, match="still moving") as err:
        uf.settle_time_s(t, slow, 100e-9)
    assert err.value.record_s == pytest.approx(1.9e-6)


def test_edge_charge_by_hand():
    t = np.linspace(0, 200e-9, 20001)
    i = 2e-9 + np.where((t > 100e-9) & (t < 101e-9), 1e-7, 0.0)    # 0.1 fC over the level
    assert uf.edge_charge(t, i, 100.5e-9, 5e-9) == pytest.approx(1e-16, rel=1e-3)


def test_sigma_over_mean():
    rng = np.random.default_rng(3)
    x = 1 + 0.1 * rng.standard_normal(400)
    assert uf.sigma_over_mean(x) == pytest.approx(np.std(x, ddof=1) / np.mean(x))
    with pytest.raises(uf.UnitFigError, match="fewer than 20"):
        uf.sigma_over_mean(x[:19])
    with pytest.raises(uf.UnitFigError, match="nothing shows that mismatch acts"):
        uf.sigma_over_mean(np.ones(50))
    with pytest.raises(uf.UnitFigError, match="not finite"):
        uf.sigma_over_mean(np.r_[x, np.nan])


def good():
    return {"gm_over_i": [20, 30], "gm_ro": [300, 200], "sigma_gm": [0.03, 0.02],
            "toggle": [0.001, -0.002], "df58_db": [0.1, 0.3]}


@pytest.mark.parametrize("key,bad", [("gm_over_i", 35.01), ("gm_ro", 99.9), ("sigma_gm", 0.1501),
                                     ("toggle", 0.0501), ("toggle", -0.0501),
                                     ("df58_db", 1.001), ("df58_db", -1.001)])
def test_a_value_just_past_each_limit_fails(key, bad):
    assert uf.judge(good()) == []
    f = good()
    f[key] = [f[key][0], bad]
    assert len(uf.judge(f)) == 1 and uf.judge(f)[0].startswith(key)
    f[key] = [bad, good()[key][0]]             # the other order
    assert len(uf.judge(f)) == 1


def test_an_unfinished_figure_is_no_pass():
    f = dict(good(), toggle=[0.001, math.inf])
    assert uf.judge(f) == ["toggle not measured to the end of its record"]


def test_worst_in_both_orders():
    assert uf.worst([1.0, 3.0], "max") == uf.worst([3.0, 1.0], "max") == 3.0
    assert uf.worst([1.0, 3.0], "min") == uf.worst([3.0, 1.0], "min") == 1.0
    with pytest.raises(uf.UnitFigError):
        uf.worst([1.0, math.nan], "max")


def test_choose_takes_the_smallest_passing_one():
    bad = dict(good(), toggle=[0.5, 0.5])
    name, reasons = uf.choose({"a": good(), "b": good(), "c": bad}, {"a": 9.0, "b": 6.0, "c": 1.0})
    assert name == "b" and reasons["c"] and not reasons["a"]
    assert uf.choose({"c": bad}, {"c": 1.0})[0] is None
    with pytest.raises(uf.UnitFigError, match="figure gm_ro is missing"):
        uf.judge({k: v for k, v in good().items() if k != "gm_ro"})


def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(uf.UnitFigError, match="no data file"):
        uf.read_wrdata(tmp_path / "none.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 oops\n")
    with pytest.raises(uf.UnitFigError, match="not a table of numbers"):
        uf.read_wrdata(bad, 1)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3 4\n5 6 7 8\n")
    with pytest.raises(uf.UnitFigError, match="expected at least 2 rows of 6"):
        uf.read_wrdata(short, 3)
    nan = tmp_path / "nan.txt"
    nan.write_text("1 2\n3 nan\n")
    with pytest.raises(uf.UnitFigError, match="not finite"):
        uf.read_wrdata(nan, 1)
