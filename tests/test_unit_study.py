"""The unit study's decks on one candidate at tt (ngspice, a few seconds): its edge charge against
a hand calculation of the steering switch, and its headers and refusals."""

import math
import os
import subprocess
from pathlib import Path

import pytest

from eistapcells.benches import unit_study as us
from eistapcells.benches import unitfig as uf

ROOT = Path(__file__).resolve().parents[1]
EPS0 = 8.8541878128e-12
# sg13g2_moslv_parm.lib, the lv NMOS: toxo = 2.2404 nm, epsroxo = 3.9.
COX_F_UM2 = 3.9 * EPS0 / 2.2404e-9 * 1e-12


@pytest.fixture(scope="module")
def steer_tt(tmp_path_factory):
    # The op point is the cell's own bench, which reads its xschem testbench's netlist.
    subprocess.run(["make", "netlist"], cwd=ROOT, check=True, capture_output=True, timeout=120,
                   env=dict(os.environ, HOME=str(tmp_path_factory.mktemp("home"))))
    cand = next(c for c in us.CANDIDATES if c.name == "steer_2x29")
    return cand, us.measure(cand, "tt", tmp_path_factory.mktemp("steer_tt"))


def test_off_edge_charge_against_the_switch_by_hand(steer_tt):
    """At its off edge the steering switch XMSI gives the output about half its channel charge,
    W*L*Cox*Vov with Vov from its op (vgt), and its gate-drain overlap charge, cgdol*VDD."""
    cand, fig = steer_tt
    p = cand.params
    hand_fc = (p.wsn_um * p.lsn_um * COX_F_UM2 * fig["sw_vgt_v"] / 2
               + fig["sw_cgdol_f"] * 1.2) * 1e15
    ratio = abs(fig["q_cm_off_fc"]) / hand_fc
    assert 0.6 < ratio < 1.6, (fig["q_cm_off_fc"], hand_fc)
    assert fig["q_cm_off_fc"] * fig["q_cm_on_fc"] < 0      # the on edge takes it back


def test_the_steered_unit_at_tt(steer_tt):
    _cand, fig = steer_tt
    assert fig["gm_us"] == pytest.approx(0.42, rel=2e-3)     # the loop holds gm at 1/R
    assert abs(fig["toggle"]) < 0.01 and fig["settle_ns"] < 62.5
    # The output node joining at 150 mV above the dump: a fraction of a fF up to a few fF.
    assert 0.1 < fig["c_share_ff"] < 5
    assert fig["sigma_gm"] < 0.15 and fig["gm_over_i"] < 35


def test_mismatch_header():
    h = us.header("ss_cold", 102)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in h and ".option seed=102" in h
    assert "mismatch" not in us.header("ss_cold")


def test_subckt_of_each_variant():
    gated = next(c for c in us.CANDIDATES if c.variant == "gated")
    steer = next(c for c in us.CANDIDATES if c.variant == "steer")
    assert ".subckt gmcell in out en enb vddg vss\n" in gated.netlist()
    assert "XMNS sn en vss vss" in gated.netlist() and "dump" not in gated.netlist()
    assert gated.variant == "gated" and steer.variant == "steer"
    assert ".subckt gmcell_steer in out dump en enb vddg vss\n" in steer.netlist()
    assert "XMSI out en o vss" in steer.netlist() and "XMSD dump enb o vss" in steer.netlist()
    assert math.isclose(steer.area_um2(),
                        sum(w * l for *_x, w, l in steer.params.devices().values()))


def test_a_broken_run_is_reported_not_taken(tmp_path, monkeypatch):
    monkeypatch.setattr(us, "RUN_DIR", tmp_path)
    cand = us.Candidate("broken", us.CANDIDATES[0].params)
    monkeypatch.setattr(us, "measure", lambda *a: (_ for _ in ()).throw(uf.UnitFigError("x")))
    name, corner, fig, err = us._job((cand, "tt"))
    assert fig is None and "UnitFigError: x" in err


def test_a_transient_stopped_at_an_edge_runs_once_more_looser(tmp_path, monkeypatch):
    calls = []

    def fake(deck, folder, name):
        calls.append(deck)
        if len(calls) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; ...\n")
            raise us.SimulationError("ngspice exited 1")
        return "ok"
    monkeypatch.setattr(us, "_run", fake)
    assert us._run_tran(us.OPTIONS_TRAN + "\n", tmp_path, "p") == "ok"
    assert us.OPTIONS_TRAN_RETRY in calls[1]


def test_any_other_failure_is_raised(tmp_path, monkeypatch):
    def fake(deck, folder, name):
        (folder / f"{name}.log").write_text("Error: unknown subckt\n")
        raise us.SimulationError("ngspice exited 1")
    monkeypatch.setattr(us, "_run", fake)
    with pytest.raises(us.SimulationError):
        us._run_tran(us.OPTIONS_TRAN + "\n", tmp_path, "p")
