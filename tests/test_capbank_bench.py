# ----------------------------------------------------------------------------
# test_capbank_bench.py  Readers and hand checks of the capbank bench
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from eistapcells.benches import capbank_bench as b
from eistapcells.benches.figures import FigureError
from eistapcells.benches.ngspice import SimulationError, corner_header, run
from eistapcells.cells.capbank import CapBankParams

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILT = [ROOT / f"build/netlist/{c}.spice" for c in b.CELLS]


def spec_limit(row: str, key: str) -> float:
    rows = tomllib.loads((ROOT / "signoff/prims.toml").read_text())["spec"]
    return next(r[key] for r in rows if r["name"] == row)


# ---- Log writers -----------------------------------------------------------------------------

def voltages_log(v_cap: dict, pair_v: float, step_v: float = 0.0, hold: float = 0.0,
                 read: float = 0.0) -> str:
    """A residual run's log: each cap's voltage after its reset, each pair at pair_v before its
    integrate switch opens and pair_v + step_v after, and cap 1's pair moving by hold (a
    fraction) over its hold, out's pair short of it by read (a fraction)."""
    lines = [f"v_{c}_v = {v_cap[c]:.9e}" for c in b.CAPS]
    for p in "ab":
        for k in "12":
            lines += [f"d_{p}{k}_pre_v = {pair_v:.9e}", f"d_{p}{k}_post_v = {pair_v + step_v:.9e}"]
        lines += [f"d_{p}1_held_v = {pair_v:.9e}", f"d_{p}1_end_v = {pair_v * (1 + hold):.9e}",
                  f"o_{p}1_read_v = {pair_v * (1 - read):.9e}"]
    return "\n".join(lines) + "\n"


def residual_logs(residual: dict, vref: float = 0.36, cm: float = 0.2, hold: float = 0.0,
                  read: float = 0.0) -> dict:
    """Logs of the four runs where each cap keeps residual[cap] of its sample (a fraction)."""
    logs = {}
    for s, (plus, minus) in b.SAMPLES.items():
        frac = cm if s.startswith("cm") else 1.0
        v = {c: vref + (plus if c[1] == "p" else minus) * b.VSIG_V *
             (residual.get(c, 0.0) if frac == 1.0 else cm) for c in b.CAPS}
        pair = (plus - minus) * b.VSIG_V
        logs[s] = voltages_log(v, pair if pair else 0.3 * plus, step_v=1e-4, hold=hold,
                               read=read)
    return logs


# ---- Residual reader -------------------------------------------------------------------------

def test_residual_just_past_limit_fails_the_row():
    limit = spec_limit("cb_carry", "max")
    fig = b.carry_figures(residual_logs({"bn2": 1.001 * limit / 100}))
    assert fig["carry_pct"] > limit
    assert fig["carry_pct"] == pytest.approx(100.1 * limit / 100, rel=1e-6)
    fig = b.carry_figures(residual_logs({"bn2": 0.999 * limit / 100}))
    assert fig["carry_pct"] < limit


@pytest.mark.parametrize("first,second", [("ap1", "bn2"), ("bn2", "ap1")])
def test_worst_of_two_caps_in_both_orders(first, second):
    fig = b.carry_figures(residual_logs({first: 0.004, second: 0.007}))
    assert fig["carry_pct"] == pytest.approx(0.7)
    assert fig[f"carry_{first}_pct"] == pytest.approx(0.4)
    assert fig[f"carry_{second}_pct"] == pytest.approx(0.7)


def test_common_mode_injection_and_hold():
    fig = b.carry_figures(residual_logs({}, cm=0.3, hold=0.004))
    assert fig["cm_carry_pct"] == pytest.approx(30.0)
    assert fig["inj_mv"] == pytest.approx(0.1)
    assert fig["hold_pct"] == pytest.approx(0.4)


def test_readout_just_past_limit_fails_the_row():
    limit = spec_limit("cb_read", "max")
    assert b.carry_figures(residual_logs({}, read=1.001 * limit / 100))["rd_err_pct"] > limit
    assert b.carry_figures(residual_logs({}, read=0.999 * limit / 100))["rd_err_pct"] < limit


def test_hold_just_past_limit_fails_the_row():
    limit = spec_limit("cb_hold", "max")
    assert b.carry_figures(residual_logs({}, hold=1.001 * limit / 100))["hold_pct"] > limit
    assert b.carry_figures(residual_logs({}, hold=0.999 * limit / 100))["hold_pct"] < limit


def test_a_sample_that_never_came_fails():
    logs = residual_logs({})
    logs["pos"] = logs["pos"].replace("d_a2_pre_v = 3.", "d_a2_pre_v = 1.")
    with pytest.raises(b.BenchError, match="pair a2"):
        b.carry_figures(logs)


def test_missing_run_fails():
    logs = residual_logs({})
    del logs["cmneg"]
    with pytest.raises(b.BenchError, match="cmneg"):
        b.carry_figures(logs)


@pytest.mark.parametrize("damage", ["drop", "garble", "twice"])
def test_missing_or_garbled_output_fails(damage):
    log = residual_logs({})["pos"]
    if damage == "drop":
        log = "\n".join(ln for ln in log.splitlines() if not ln.startswith("v_bp1_v"))
    elif damage == "garble":
        log = log.replace("v_bp1_v = ", "v_bp1_v = nan")
    else:
        log += log.splitlines()[0] + "\n"
    logs = residual_logs({})
    logs["pos"] = log
    with pytest.raises(FigureError):
        b.carry_figures(logs)


def test_ci_reader_ratio_and_parasitic():
    ci = {c: 10.0 for c in b.CAPS}
    ci["bp2"] = 10.05
    log = "core_pf = 9.98\n" + "".join(f"ci_{c}_pf = {v}\n" for c, v in ci.items())
    fig = b.ci_figures(log)
    assert fig["ratio_err_pct"] == pytest.approx(100 * abs(10.0 / 10.05 - 1), rel=1e-9)
    assert fig["cpar_top_ff"] == pytest.approx(70.0)
    assert (fig["ci_min_pf"], fig["ci_max_pf"]) == (10.0, 10.05)
    with pytest.raises(FigureError):
        b.ci_figures(log.replace("ci_an1_pf = 10.0\n", ""))
    with pytest.raises(b.BenchError):
        b.ci_figures(log.replace("ci_an1_pf = 10.0", "ci_an1_pf = -10.0"))


def test_pole_reader():
    fig = b.pole_figures("pole_hz = 4.5e6\nvn_nv = 3.0\n")
    assert fig["pole_mhz"] == pytest.approx(4.5)
    assert fig["pre_noise_nv"] == pytest.approx(3.0 * 2 ** 0.5)
    with pytest.raises(FigureError):
        b.pole_figures("pole_hz = 4.5e6\n")
    with pytest.raises(b.BenchError):
        b.pole_figures("pole_hz = -1\nvn_nv = 3.0\n")


# ---- Plans and decks -------------------------------------------------------------------------

def test_phases_keep_every_cap_apart():
    ph = b.phases()
    # a cap is never integrated and read out at once, and its reset lies inside its readout
    for k in "12":
        for on, off in ph["int" + k]:
            for r_on, r_off in ph["rd" + k]:
                assert off <= r_on or r_off <= on
    (r_on, r_off), = [w for w in ph["rd1"]]
    assert r_on <= ph["rst1"][1][0] and ph["rst1"][1][1] <= r_off
    # the two integrate switches never overlap
    assert ph["int1"][0][1] < ph["int2"][0][0]
    with pytest.raises(b.BenchError):
        b.pulse_pwl([(1e-6, 2e-6), (1.5e-6, 3e-6)], 1.2, 0)


def test_unknown_corner_and_sample():
    with pytest.raises(b.BenchError):
        b.carry_deck(Path("h"), [], "tt", 1.2, "zero")
    with pytest.raises(SimulationError, match="unknown corner"):
        b.inputs(True, "nokit_corner", None)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(b.BenchError, match="not found"):
        b.inputs(True, "tt", tmp_path, [tmp_path / "none.spice"])
    only = tmp_path / "only.spice"
    only.write_text(".subckt capbank a b\n.ends\n")
    with pytest.raises(b.BenchError, match="capswitch"):
        b.inputs(True, "tt", tmp_path, [only])


# ---- Simulations at tt on the schematic netlists ---------------------------------------------

def _built():
    for p in BUILT:
        assert p.is_file(), f"{p} missing: make netlist"
    return BUILT


def test_ci_against_hand_calculation(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt"))
    fig = b.ci_figures(run(b.ci_deck(header, _built(), "tt"), tmp_path, "ci"))
    # W*L*1.5 fF/um^2 plus the perimeter term of the kit's cmim_core card (CJSW 40 aF/um)
    p = CapBankParams()
    hand_pf = p.units * (1.5 * p.unit_um ** 2 + 0.04 * 4 * p.unit_um) / 1e3
    assert hand_pf == pytest.approx(10.6946, abs=1e-3)
    # 0.2 %: under the 0.5 % that the Metal5 plate's own capacitance to the substrate would add
    # to a cap whose plates were swapped (tests/cases/capbank_swapped.spice)
    for c in b.CAPS:
        assert fig[f"ci_{c}_pf"] == pytest.approx(hand_pf, rel=2e-3)


def test_swapped_plate_is_seen(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt"))
    nets = [CASES / "capbank_swapped.spice"] + _built()[1:]
    fig = b.ci_figures(run(b.ci_deck(header, nets, "tt"), tmp_path, "ci"))
    p = CapBankParams()
    hand_pf = p.units * (1.5 * p.unit_um ** 2 + 0.04 * 4 * p.unit_um) / 1e3
    assert fig["ci_ap1_pf"] / hand_pf - 1 > 2e-3
    assert fig["ci_ap2_pf"] == pytest.approx(hand_pf, rel=2e-3)


def test_missing_reset_switch_shows_full_carry(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt"))
    nets = [_built()[0], CASES / "capswitch_noreset.spice", _built()[2]]
    logs = {s: run(b.carry_deck(header, nets, "tt", 1.2, s), tmp_path / s, s) for s in b.SAMPLES}
    fig = b.carry_figures(logs)
    # cap 1 of every half has lost its reset: it keeps its sample, less the readout load's share
    # by hand (91.45 %; the switches' junctions on out take a little more)
    share = CapBankParams().value_f() / (CapBankParams().value_f() + b.C_LOAD_F)
    for h in b.HALVES:
        assert fig[f"carry_{h}1_pct"] == pytest.approx(100 * share, abs=1.0)
        assert fig[f"carry_{h}2_pct"] < spec_limit("cb_carry", "max")
