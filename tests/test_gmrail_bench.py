# ----------------------------------------------------------------------------
# test_gmrail_bench.py  Readers, decks and hand checks of the gmrail bench
# ----------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from eistapcells.benches import gmrail_bench as g
from eistapcells.benches.ngspice import corner_header, run

ROOT = Path(__file__).resolve().parents[1]


def limit(figure: str, key: str, corner: str | None = None) -> float:
    """The row of signoff/prims.toml on gmrail's figure (the one without corners, or the
    corner's)."""
    cfg = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    rows = [r for r in cfg.get("spec", []) if r["figure"] == f"gmrail.{figure}" and key in r
            and (corner in r.get("corners", []) if corner else "corners" not in r)]
    assert len(rows) == 1, f"one row on gmrail.{figure} with {key} expected, found {len(rows)}"
    return float(rows[0][key])


V_OP = 0.8


def flat(t, v0=V_OP):
    return np.asarray(t, float), np.full(len(t), v0, float)


# ---- ripple --------------------------------------------------------------------------------

def test_ripple_just_past_the_limit():
    lim = limit("ripple_mv", "max")
    t = np.linspace(0, 10e-6, 20001)
    for peak_mv, past in ((lim * 1.02, True), (lim * 0.98, False)):
        # a symmetric 1 MHz sine: its mean is the centre, its peak the amplitude
        v = V_OP + peak_mv * 1e-3 * np.sin(2 * math.pi * 1e6 * t)
        got = g.ripple_mv(t, v, 0.0, V_OP)
        assert got == pytest.approx(peak_mv, rel=2e-3)
        assert (got > lim) is past


def test_ripple_worst_of_two_deviations_in_both_orders():
    t = np.linspace(0, 10e-6, 10001)
    _, v = flat(t)
    a, b = v.copy(), v.copy()
    a[2000:2010] += 1e-3
    a[6000:6010] -= 1.5e-3
    b[2000:2010] -= 1.5e-3
    b[6000:6010] += 1e-3
    assert g.ripple_mv(t, a, 0.0, V_OP) == pytest.approx(1.5, abs=0.01)
    assert g.ripple_mv(t, b, 0.0, V_OP) == pytest.approx(1.5, abs=0.01)


def test_ripple_of_a_rail_that_never_rose_fails():
    t, v = flat(np.linspace(0, 10e-6, 1001), 0.0)
    with pytest.raises(g.BenchError, match="not near"):
        g.ripple_mv(t, v, 0.0, V_OP)


def test_ripple_needs_points_after_its_start():
    t, v = flat(np.linspace(0, 1e-6, 101))
    with pytest.raises(g.BenchError, match="fewer than 10"):
        g.ripple_mv(t, v, 2e-6, V_OP)


# ---- start-up ------------------------------------------------------------------------------

def test_startup_just_past_the_limit():
    lim = limit("su_fast_pct", "max")
    assert limit("su_slow_pct", "max") == lim
    t = np.linspace(0, 30e-6, 301)
    for err, past in ((lim * 1.02, True), (lim * 0.98, False)):
        v = np.where(t < 1e-6, t / 1e-6, 1.0) * V_OP * (1 - err / 100)
        got = g.startup_err_pct(t, v, V_OP, 21e-6)
        assert got == pytest.approx(err, rel=1e-9)
        assert (got > lim) is past


def test_startup_of_a_rail_stuck_at_zero_fails():
    t, v = flat(np.linspace(0, 30e-6, 301), 0.0)
    assert g.startup_err_pct(t, v, V_OP, 21e-6) == pytest.approx(100)
    assert 100 > limit("su_fast_pct", "max")


def test_startup_refuses_a_short_run_or_no_rail():
    t, v = flat(np.linspace(0, 10e-6, 101))
    with pytest.raises(g.BenchError, match="ends at"):
        g.startup_err_pct(t, v, V_OP, 21e-6)
    with pytest.raises(g.BenchError, match="not a rail"):
        g.startup_err_pct(t, v, 0.0, 5e-6)


# ---- ringing -------------------------------------------------------------------------------

def damped(t, t_step, zeta, wn=2 * math.pi * 100e3, a=-4e-3):
    """A second-order step response of the rail: a dip of a that recovers with damping zeta."""
    x = np.clip(t - t_step, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    return V_OP + a * np.exp(-zeta * wn * x) * np.sin(wd * x) * (t >= t_step)


def test_ring_just_past_the_limit():
    lim = limit("ring_pct", "max")
    t = np.linspace(0, 60e-6, 60001)
    # the swing past the final value after the first peak of a damped sine is
    # exp(-pi*zeta/sqrt(1-zeta^2)) of it: solve for the limit, then a little to either side
    r = lim / 100
    zeta = -math.log(r) / math.sqrt(math.pi ** 2 + math.log(r) ** 2)
    for z, past in ((zeta * 0.97, True), (zeta * 1.03, False)):
        got = g.ring_pct(t, damped(t, 5e-6, z), 5e-6)
        assert (got > lim) is past, (z, got)


def test_ring_of_a_rail_that_does_not_move_fails():
    t, v = flat(np.linspace(0, 20e-6, 2001))
    with pytest.raises(g.BenchError, match="did not move"):
        g.ring_pct(t, v, 5e-6)


# ---- loop gain -----------------------------------------------------------------------------

def two_pole(f, t0=300.0, p1=300.0, p2=200e3):
    s = 2j * math.pi * np.asarray(f)
    return t0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def test_phase_margin_of_a_two_pole_loop_against_its_formula():
    f = np.logspace(1, 8, 2801)
    (fu, pm), = g.phase_margins(f, two_pole(f))
    # |T| = 1 where t0/sqrt((1+(f/p1)^2)(1+(f/p2)^2)) = 1; PM = 180 - atan(fu/p1) - atan(fu/p2)
    x = np.logspace(4, 6, 200001)
    mag = 300 / np.sqrt((1 + (x / 300) ** 2) * (1 + (x / 200e3) ** 2))
    fu_hand = x[np.argmin(abs(mag - 1))]
    pm_hand = 180 - math.degrees(math.atan(fu_hand / 300) + math.atan(fu_hand / 200e3))
    assert fu == pytest.approx(fu_hand, rel=1e-3)
    assert pm == pytest.approx(pm_hand, abs=0.2)


def test_phase_margin_just_past_the_limit():
    lim = limit("pm_deg", "min")
    f = np.logspace(0, 8, 3201)
    # T = t0/(1 + s/p1) * exp(-s*tau) crosses 0 dB at fu = p1*sqrt(t0^2 - 1), where its phase
    # margin is 180 - atan(fu/p1) - 360*fu*tau degrees: tau is solved for the margin wanted
    t0, p1 = 1e4, 5.0
    fu = p1 * math.sqrt(t0 ** 2 - 1)
    for pm_want, past in ((lim - 0.5, True), (lim + 0.5, False)):
        tau = (180 - math.degrees(math.atan(fu / p1)) - pm_want) / (360 * fu)
        s = 2j * math.pi * f
        (f_got, pm), = g.phase_margins(f, t0 / (1 + s / (2 * math.pi * p1)) * np.exp(-s * tau))
        assert f_got == pytest.approx(fu, rel=2e-3)
        assert pm == pytest.approx(pm_want, abs=0.05)
        assert (pm < lim) is past


def test_middlebrook_combination_against_its_derivation():
    # Middlebrook: with r = Zs/Zl at the break, Tv = T(1 + r) + r and Ti = T(1 + 1/r) + 1/r;
    # the combination gives T back whatever r is, and Tv alone where r is small
    t = two_pole(np.logspace(2, 6, 9))
    for r in (0.3 + 0.1j, 2.0 - 0.5j, 1e-6):
        tv, ti = t * (1 + r) + r, t * (1 + 1 / r) + 1 / r
        assert np.allclose(g.loop_gain(tv, ti), t, rtol=1e-9)


def test_phase_margins_refuse_what_cannot_be_read():
    f = np.logspace(1, 8, 701)
    with pytest.raises(g.BenchError, match="no gain"):
        g.phase_margins(f, 0.5 * two_pole(f) / 300)
    with pytest.raises(g.BenchError, match="never falls"):
        g.phase_margins(f, np.full(f.size, 10.0 + 0j))
    with pytest.raises(g.BenchError, match="not negative feedback"):
        g.phase_margins(f, -two_pole(f))
    with pytest.raises(g.BenchError, match="must rise"):
        g.phase_margins(f[::-1], two_pole(f))


# ---- the worst of two loads, in both orders -------------------------------------------------

def loops(err_lo, err_hi, i_lo=1.0, i_hi=1.2):
    base = {"vddg_v": V_OP, "gm_us": 0.42, "istart_na": 3.0, "iunit_na": 17.6}
    return {"lo": dict(base, gm_err_pct=err_lo, irail_ua=i_lo),
            "hi": dict(base, gm_err_pct=err_hi, irail_ua=i_hi)}


@pytest.mark.parametrize("order", [0, 1])
def test_summary_takes_the_worst_in_both_orders(order):
    errs, currents, pms = [-2.5, 1.0], [1.0, 1.2], [70.0, 48.0]
    if order:
        errs, currents, pms = errs[::-1], currents[::-1], pms[::-1]
    s = g.summarize(loops(*errs, *currents), pms, [90e3, 80e3],
                    {"fast": 0.1, "slow": 0.2}, 0.3, 1.0)
    assert s["gm_err_pct"] == 2.5
    assert s["irail_ua"] == 1.2
    assert s["pm_deg"] == 48.0
    assert s["ugf_khz"] == pytest.approx(80.0)


def test_summary_refuses_a_missing_load():
    with pytest.raises(g.BenchError):
        g.summarize({"lo": loops(0, 0)["lo"]}, [60.0], [1e5], {"fast": 0, "slow": 0}, 0, 0)


# ---- files ---------------------------------------------------------------------------------

def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(g.BenchError, match="no ngspice data"):
        g.read_wave(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0 0.8\n 1e-9 nan\n")
    with pytest.raises(g.BenchError, match="finite"):
        g.read_wave(bad)
    bad.write_text(" 0 0.8\n 1e-9 0.8 0.1\n")
    with pytest.raises(g.BenchError, match="expected 2"):
        g.read_wave(bad)
    bad.write_text(" 0 0.8\n 1e-9 Error\n")
    with pytest.raises(g.BenchError, match="not numbers"):
        g.read_wave(bad)
    bad.write_text(" 0 0.8\n")
    with pytest.raises(g.BenchError, match="fewer than two"):
        g.read_wave(bad)
    bad.write_text(" 1e-9 0.8\n 0 0.8\n")
    with pytest.raises(g.BenchError, match="does not rise"):
        g.read_wave(bad)
    (tmp_path / "loop_v.txt").write_text(" 1 1 0\n 2 1 0\n")
    (tmp_path / "loop_i.txt").write_text(" 1 1 0\n 3 1 0\n")
    with pytest.raises(g.BenchError, match="frequencies differ"):
        g.read_loop(tmp_path)
    (tmp_path / "loop_i.txt").unlink()
    with pytest.raises(g.BenchError, match="no ngspice data"):
        g.read_loop(tmp_path)


def test_load_range_of_the_design_code():
    least, most, step = g.load_range(g.design_code())
    # by hand from the code (docs/coeffs.md): both paths 16 taps apart, both halves
    assert (least, most) == (298, 512)
    assert 0 < step < most - least


# ---- a second method: the ripple of a known load against I/(2*pi*f*C) -----------------------

HAND = """gmrail ripple hand check: a 1 MHz load current of {i_a:g} A into {c_f:g} F on the rail
.include {header}
.include {rail}
{unit}
VDD vdd 0 {{vdd}}
VSU vdd_su vdd 0
VINJ vsen vddg 0
.options rshunt=1e15
XRAIL vdd 0 vddg vsen vref vdd_su gmrail
CBIG vddg 0 {c_f:g}
XL vref vref vref vdd 0 vddg 0 gmcell_steer m=1020
ISIN vddg 0 SIN(0 {i_a:g} 1meg)
.control
set num_threads=1
tran 2n 12u
wrdata ripple.txt v(vddg)
op
print v(vddg)
.endc
.end
"""


def test_ripple_against_hand_calculation(tmp_path):
    rail, unit = ROOT / "build/netlist/gmrail.spice", ROOT / "build/netlist/gmcell_steer.spice"
    for p in (rail, unit):
        assert p.is_file(), f"{p} missing: make netlist"
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt"))
    i_a, c_f = 1.0e-6, 200e-12
    # xschem's netlist of gmrail brings the unit's subcircuit with it
    unit_line = "" if g.defines(rail, "gmcell_steer") else f".include {unit}"
    log = run(HAND.format(i_a=i_a, c_f=c_f, header=header, rail=rail, unit=unit_line), tmp_path,
              "hand")
    v_op = float(log.split("v(vddg) = ")[1].split()[0])
    t, v = g.read_wave(tmp_path / "ripple.txt")
    # the sine's start leaves an offset that the loop takes microseconds to remove
    got = g.ripple_mv(t, v, 8e-6, v_op)
    # within 20% either way: the rail's own capacitance and its load's conductance lower it, the
    # load's inputs riding on vref (which follows the rail) raise it; seen 2% high at tt
    hand_mv = i_a / (2 * math.pi * 1e6 * c_f) * 1e3
    assert 0.8 * hand_mv < got < 1.2 * hand_mv, (got, hand_mv)


def test_two_vector_waves_must_share_their_times(tmp_path):
    good = tmp_path / "two.txt"
    good.write_text(" 0 0.1 0 0.2\n 1e-9 0.3 1e-9 0.4\n")
    t, a, b = g.read_wave(good, 2)
    assert list(a) == [0.1, 0.3] and list(b) == [0.2, 0.4]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0 0.1 0 0.2\n 1e-9 0.3 2e-9 0.4\n")
    with pytest.raises(g.BenchError, match="times differ"):
        g.read_wave(bad, 2)


def test_ripple_reads_only_its_span():
    # a deviation outside [from, to] (the run's tail, after path A's last window) is not ripple
    t = np.linspace(0, 10e-6, 10001)
    _, v = flat(t)
    v[9500:9510] += 5e-3
    assert g.ripple_mv(t, v, 2e-6, V_OP, 9e-6) < 1e-9
    assert g.ripple_mv(t, v, 2e-6, V_OP) == pytest.approx(5.0, rel=1e-2)
    assert g.RIPPLE_FROM_S < g.RIPPLE_TO_S


def test_drift_just_past_its_limit_in_both_senses():
    # a rail still settling from a wrong .op: a ramp over the span, rising and falling
    t = np.linspace(0, 5e-6, 5001)
    lim = g.DRIFT_MAX_MV
    for sense in (1, -1):
        for drift_mv, past in ((lim * 1.05, True), (lim * 0.95, False)):
            v = V_OP + sense * drift_mv * 1e-3 * (t - 1e-6) / 2e-6
            assert g.drift_mv(t, v, 1e-6, 3e-6) == pytest.approx(drift_mv, rel=1e-6)
            if past:
                with pytest.raises(g.BenchError, match="settling"):
                    g.check_settled(t, v, 1e-6, 3e-6)
            else:
                assert g.check_settled(t, v, 1e-6, 3e-6) == pytest.approx(drift_mv, rel=1e-6)


def test_drift_of_a_periodic_rail_is_nil_and_its_ripple_counts():
    # 2 mV of 1 MHz ripple over two whole periods: no drift, the ripple is read as it is
    t = np.linspace(0, 5e-6, 50001)
    v = V_OP + 1.5e-3 * np.sin(2 * math.pi * 1e6 * t)
    assert g.check_settled(t, v, 1e-6, 3e-6) < 1e-6
    assert g.ripple_mv(t, v, 1e-6, V_OP, 3e-6) == pytest.approx(1.5, rel=1e-3)


def test_drift_span_outside_the_run_fails():
    t, v = flat(np.linspace(0, 2e-6, 201))
    with pytest.raises(g.BenchError, match="not inside"):
        g.drift_mv(t, v, 1e-6, 3e-6)
    with pytest.raises(g.BenchError, match="not inside"):
        g.drift_mv(t, v, 1.5e-6, 1e-6)


def test_ripple_deck_starts_where_the_start_up_ended(tmp_path):
    rail = tmp_path / "rail.spice"
    rail.write_text(".subckt gmcell_steer in out dump en enb vddg vss\n.ends\n")
    deck = g.ripple_deck("h", rail, rail, g.design_code(), 1.08, 0.38, vddg0_v=0.9146)
    assert ".nodeset v(vddg)=0.9146 v(vsen)=0.9146 v(vref)=0.38" in deck
    assert ".nodeset" not in g.ripple_deck("h", rail, rail, g.design_code(), 1.08, 0.38)
    with pytest.raises(g.BenchError, match="not a rail"):
        g.ripple_deck("h", rail, rail, g.design_code(), 1.08, 0.38, vddg0_v=float("nan"))


def test_decks_refuse_what_they_cannot_build():
    with pytest.raises(g.BenchError, match="not a level"):
        g._stand_ins(-0.1)
    with pytest.raises(g.BenchError, match="unknown load cell"):
        g.ripple_deck("h", "r", "u", g.design_code(), 1.2, 0.36, cell="nocell")
    with pytest.raises(g.BenchError, match="past the run"):
        g.ripple_deck("h", "r", "u", g.design_code(), 1.2, 0.36, from_s=1.0)
    with pytest.raises(g.BenchError, match="not a rail"):
        g.loop_deck("h", "r", "u", 298, 0.36, float("nan"))


ECHO = """echo deck
V1 a 0 1
R1 a 0 1k
.control
op
echo {line}
.endc
.end
"""


def test_a_singular_first_step_passes_only_where_tolerated(tmp_path):
    from eistapcells.benches.ngspice import SINGULAR_FIRST_STEP, SimulationError
    warn = "Warning: singular matrix:  check node xrail.ya2"
    with pytest.raises(SimulationError, match="singular"):
        run(ECHO.format(line=warn), tmp_path / "a", "d")
    run(ECHO.format(line=warn), tmp_path / "b", "d", tolerate=(SINGULAR_FIRST_STEP,))
    with pytest.raises(SimulationError, match="differs"):
        run(ECHO.format(line="Error: the .op differs between two tolerances: gm"), tmp_path / "c",
            "d", tolerate=(SINGULAR_FIRST_STEP,))


def test_loop_tries_the_next_solver_only_while_kcl_breaks(tmp_path, monkeypatch):
    rail = tmp_path / "rail.spice"
    rail.write_text(".subckt gmcell_steer in out dump en enb vddg vss\n.ends\n")
    decks = []

    def fake(errors):
        def run(deck, folder, name, tolerate=()):
            decks.append(deck)
            if errors:
                raise errors.pop(0)
            return "ok"
        return run

    kcl = g.SimulationError("ngspice reported an error: Error: the .op breaks KCL: ...")
    monkeypatch.setattr(g, "run", fake([kcl]))
    assert g.run_loop("h", rail, rail, 298, 0.36, 0.8, tmp_path) == "ok"
    assert ".options klu" not in decks[0] and ".options klu" in decks[1]
    decks.clear()
    monkeypatch.setattr(g, "run", fake([g.SimulationError("singular matrix")]))
    with pytest.raises(g.SimulationError, match="singular"):
        g.run_loop("h", rail, rail, 298, 0.36, 0.8, tmp_path)
    assert len(decks) == 1
    monkeypatch.setattr(g, "run", fake([kcl, kcl]))
    with pytest.raises(g.SimulationError, match="breaks KCL"):
        g.run_loop("h", rail, rail, 298, 0.36, 0.8, tmp_path)
    with pytest.raises(g.BenchError, match="unknown solver"):
        g.loop_deck("h", rail, rail, 298, 0.36, 0.8, ".options gear")


def test_loop_deck_holds_the_reference_current(tmp_path):
    rail = tmp_path / "rail.spice"
    rail.write_text(".subckt gmcell_steer in out dump en enb vddg vss\n.ends\n")
    deck = g.loop_deck("h", rail, rail, 298, 0.36, 0.8, irt_a=3.86e-9)
    assert "abs(i(vrt)) / 3.86e-09 - 1" in deck and "breaks KCL: RTB" in deck
    assert "RTB does not carry" not in g.loop_deck("h", rail, rail, 298, 0.36, 0.8)
    for bad in (0.0, -1e-9, float("nan")):
        with pytest.raises(g.BenchError, match="reference current"):
            g.loop_deck("h", rail, rail, 298, 0.36, 0.8, irt_a=bad)


def test_reference_current_against_hand_calculation(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt"))
    log = run(g.reference_deck(header), tmp_path, "reference")
    irt_na = float(log.split("irt_na = ")[1].split()[0])
    # rppd_ohm of the kit's symbol for w 0.5 um, l 4688.37 um: 70e-6/w + 260 l/w
    w, l = 0.5e-6 + 6e-9, 4688.37e-6
    hand_ohm = 70e-6 / 0.5e-6 + 260 * l / w
    assert irt_na == pytest.approx(0.01 / hand_ohm * 1e9, rel=0.02)
