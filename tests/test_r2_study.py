"""Study R2 (eistapcells.benches.r2_study): its spread and limits with cases just past each, its
readers on missing or garbled ngspice output, and the simulated cmim capacitance against the kit
model's area and perimeter coefficients by hand."""

import os
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from eistapcells.benches import r2_study as r2
from eistapcells.benches.figures import FigureError
from eistapcells.benches.ngspice import CORNERS, SimulationError, run

ROOT = Path(__file__).resolve().parents[1]

# The kit's cmim by hand: cornerCAP.lib cap_carea 1.5e-15 F/um^2 at cap_typ (x0.9 bcs, x1.1 wcs);
# capacitors_mod.lib cmim_core CJSW 40e-18 F/um, which no cap corner scales; TC1 3.6e-6,
# TC2 2e-9 about TNOM 27 C.
CA_F_UM2 = {"cap_typ": 1.5e-15, "cap_wcs": 1.1 * 1.5e-15, "cap_bcs": 0.9 * 1.5e-15}
CP_F_UM = 40e-18
TC1, TC2, TNOM_C = 3.6e-6, 2e-9, 27.0


def need_simulator():
    # Fails, not skips: a tree without the simulator or the kit has not tested the study.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; this test simulates the kit's cap_cmim")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; this test needs the IHP kit's models")


def hand_cmim_f(corner: str) -> float:
    w_um, l_um = r2.CI_W_M * 1e6, r2.CI_L_M * 1e6
    dt = CORNERS[corner][1] - TNOM_C
    per_cap = w_um * l_um * CA_F_UM2[r2.CAP_CORNERS[corner]] + 2 * (w_um + l_um) * CP_F_UM
    return r2.CI_M * per_cap * (1 + TC1 * dt + TC2 * dt * dt)


# --- Against a hand calculation and the specification --------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_cmim_against_the_kit_coefficients(corner, tmp_path):
    need_simulator()
    c_f = r2.measure_cap_f(corner, tmp_path)
    # 1e-4 is under the perimeter term (9e-4 of C), a cap corner (10%) and a missed m (x2).
    assert c_f == pytest.approx(hand_cmim_f(corner), rel=1e-4)


def test_cmim_at_tt_is_the_design_ci(tmp_path):
    need_simulator()
    # docs/coeffs.md, section Design point: Ci 10.7 pF.
    assert r2.measure_cap_f("tt", tmp_path) == pytest.approx(10.7e-12, rel=2e-3)


def test_cap_corners_are_the_specifications():
    spec = tomllib.loads((ROOT / "signoff" / "afir.limits.toml").read_text())
    table = {c["name"]: c for c in spec["corner"]}
    assert set(table) == set(r2.CAP_CORNERS) == set(CORNERS)
    for name, c in table.items():
        assert r2.CAP_CORNERS[name] == f"cap_{c.get('cap', 'typ')}", name
        assert CORNERS[name][1] == c["temp"], name


# --- Spread, gain factor, window ----------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, -2.5, 3.0], [3.0, 1.0, -2.5], [-2.5, 3.0, 1.0],
                                    [3.0, -2.5, 1.0]])
def test_spread_is_greatest_minus_least_in_any_order(values):
    assert r2.spread_db(values) == pytest.approx(5.5)


def test_spread_of_two_unequal_values_both_orders():
    assert r2.spread_db([0.0, -1.5]) == pytest.approx(1.5)
    assert r2.spread_db([-1.5, 0.0]) == pytest.approx(1.5)


@pytest.mark.parametrize("bad", [[], [1.0, float("nan"), 2.0], [float("nan")], [0.0, np.inf]])
def test_spread_fails_on_empty_or_not_finite(bad):
    with pytest.raises(r2.StudyError):
        r2.spread_db(bad)


def test_gain_factor_by_hand():
    # R up 2x at the same Ci: -6.02 dB; Ci down 10% at the same R: +0.92 dB.
    g = r2.gain_factor_db([2e6, 4e6, 2e6], [10e-12, 10e-12, 9e-12], 2e6, 10e-12)
    assert g == pytest.approx([0.0, -20 * np.log10(2), -20 * np.log10(0.9)])


def test_window_just_inside_and_just_past():
    assert r2.window_verdict(7.99).startswith("inside")
    assert r2.window_verdict(8.0).startswith("inside")
    assert r2.window_verdict(8.01).startswith("past")


# --- Readers and limits -------------------------------------------------------------------------

def cap_log(pf="1.071137e+01", loss="1.850747e-06"):
    return f"Doing analysis at TEMP = 27.000000\ncmim_pf = {pf}\ncmim_loss = {loss}\n"


def test_cap_reader_reads_farads():
    assert r2.read_cap_f(cap_log()) == pytest.approx(10.71137e-12)


@pytest.mark.parametrize("log,what", [
    ("", "missing: cmim_pf"),
    (cap_log().replace("cmim_pf = 1.071137e+01\n", ""), "missing: cmim_pf"),
    (cap_log().replace("cmim_loss = 1.850747e-06\n", ""), "missing: cmim_loss"),
    (cap_log(pf="1.071137e+01,0.000000e+00"), "cmim_pf"),   # a complex vector printed
    (cap_log(pf="nan"), "cmim_pf"),
    (cap_log(pf=""), "cmim_pf"),
    (cap_log() + "cmim_pf = 2\n", "twice"),
])
def test_cap_reader_fails_on_missing_or_garbled_output(log, what):
    with pytest.raises(FigureError, match=what):
        r2.read_cap_f(log)


def test_cap_reader_refuses_a_negative_or_lossy_reading():
    with pytest.raises(r2.StudyError, match="lead"):
        r2.read_cap_f(cap_log(pf="-1.071137e+01"))
    with pytest.raises(r2.StudyError, match="not that of a capacitor"):
        r2.read_cap_f(cap_log(loss="1.01e-3"))
    with pytest.raises(r2.StudyError, match="not that of a capacitor"):
        r2.read_cap_f(cap_log(loss="-1.01e-3"))
    assert r2.read_cap_f(cap_log(loss="0.99e-3")) > 0


def test_cap_reader_on_a_real_run_without_its_figures(tmp_path):
    need_simulator()
    deck = r2.cap_deck("tt").replace("print cmim_pf cmim_loss", "print cmim_loss")
    with pytest.raises(FigureError, match="missing: cmim_pf"):
        r2.read_cap_f(run(deck, tmp_path, "ci"))


def test_unknown_corner_has_no_cap_deck():
    with pytest.raises(r2.StudyError, match="unknown corner"):
        r2.cap_deck("typical")


@pytest.mark.parametrize("gm_r", [1.0009, 0.9991])
def test_loop_point_inside_its_limit(gm_r):
    r_ohm, gm_s = r2.loop_point({"r_ref_mohm": 2.0, "gm_us": gm_r / 2.0})
    assert r_ohm == pytest.approx(2e6) and gm_s == pytest.approx(gm_r * 0.5e-6)


@pytest.mark.parametrize("gm_r", [1.0011, 0.9989])
def test_loop_point_just_past_its_limit(gm_r):
    with pytest.raises(r2.StudyError, match="did not hold"):
        r2.loop_point({"r_ref_mohm": 2.0, "gm_us": gm_r / 2.0})


def test_loop_point_refuses_a_negative_figure():
    with pytest.raises(r2.StudyError, match="not positive"):
        r2.loop_point({"r_ref_mohm": -2.0, "gm_us": -0.5})


def test_rhigh_length_by_hand_in_both_orders():
    # 3200 ohm/um through the origin: 2.4 MOhm at 750 um.
    tries = [(500e-6, 1.6e6), (1000e-6, 3.2e6)]
    assert r2.rhigh_length_m(2.4e6, tries) == pytest.approx(750e-6, abs=1e-12)
    assert r2.rhigh_length_m(2.4e6, tries[::-1]) == pytest.approx(750e-6, abs=1e-12)
    # 750.0012 um falls on the 5 nm grid at 750.000 um.
    assert r2.rhigh_length_m(2.4e6 + 3.84, tries) == pytest.approx(750e-6, abs=1e-12)


def test_rhigh_length_just_past_the_kit_range():
    tries = [(500e-6, 1.6e6), (1000e-6, 3.2e6)]
    assert r2.rhigh_length_m(3200 * 999.995, tries) == pytest.approx(999.995e-6, abs=1e-12)
    with pytest.raises(r2.StudyError, match="outside the kit"):
        r2.rhigh_length_m(3200 * 1000.005, tries)
    with pytest.raises(r2.StudyError, match="does not grow"):
        r2.rhigh_length_m(2.4e6, [(500e-6, 1.6e6), (1000e-6, 1.6e6)])


# --- The testbench's resistor --------------------------------------------------------------------

TB = """** tb
VMR nr nr1 0
XRREF nr1 0 0 rppd w=0.5e-6 l=4688.37e-6 m=1 b=0
VM1 vg g1 0
"""


def test_swap_keeps_the_nodes_and_changes_the_device():
    rppd = r2.rppd_of_testbench(TB)
    assert (rppd.w_m, rppd.l_m) == (0.5e-6, 4688.37e-6)
    out = r2.swap_reference(TB, r2.Resistor("rhigh", 0.5e-6, 735.195e-6))
    assert "XRREF nr1 0 0 rhigh w=0.5e-6 l=735.195e-6 m=1 b=0" in out.splitlines()
    assert "rppd" not in out and out.count("\n") == TB.count("\n")


@pytest.mark.parametrize("tb", [TB.replace("XRREF", "XR1"), TB + TB.splitlines()[2] + "\n",
                                TB.replace("l=4688.37e-6", "l=4688.37u")])
def test_testbench_without_one_plain_rppd_is_refused(tb):
    with pytest.raises(r2.StudyError, match="XRREF"):
        r2.swap_reference(tb, r2.Resistor("rhigh", 0.5e-6, 735.195e-6))


# --- The document --------------------------------------------------------------------------------

def test_document_table_and_spreads(tmp_path):
    rows = [r2.CornerResult("tt", 2e6, 0.5e-6, 2e6, 0.5e-6, 10e-12),
            r2.CornerResult("ss_cold", 2.2e6, 0.5e-6 / 1.1, 3e6, 1 / 3e6, 11e-12),
            r2.CornerResult("ff_hot", 1.8e6, 1 / 1.8e6, 1.4e6, 1 / 1.4e6, 9e-12)]
    rhigh = r2.Resistor("rhigh", 0.5e-6, 700e-6)
    rppd = r2.Resistor("rppd", 0.5e-6, 4688.37e-6)
    text = r2.document(rows, rhigh, (2e6, 2e6), rppd, "cmd", "commit abc", 5.0, 7, tmp_path)
    assert "| tt | 2.0000 | 0.5000 | 2.0000 | 0.5000 | 10.0000 | +0.00 | +0.00 |" in text
    g_p = -20 * np.log10(np.array([2.2 * 11 / 20, 1.8 * 9 / 20]))
    g_h = -20 * np.log10(np.array([3 * 11 / 20, 1.4 * 9 / 20]))
    assert f"- rppd: {g_p.max() - g_p.min():.2f} dB" in text
    assert f"- rhigh: {g_h.max() - g_h.min():.2f} dB" in text
    assert "do not edit" in text.splitlines()[2] and "`cmd`" in text.splitlines()[2]
    with pytest.raises(r2.StudyError, match="no tt row"):
        r2.document(rows[1:], rhigh, (2e6, 2e6), rppd, "cmd", "commit abc", 5.0, 7, tmp_path)
