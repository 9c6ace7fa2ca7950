"""costbench's reading of ngspice's rusage: the four blocks in order, each figure against a hand
division, and a missing, garbled or short log refused."""

import pytest

from eistapcells.benches import costbench as c


def block(total_s, tran_s=0.0, ac_s=0.0, iters=10, tran_iters=0, points=0):
    return f"""Netlist loading time = 2.0
Subckt and Param expansion time = 25.0
Netlist parsing time = 13.0
Total iterations = {iters}
Transient iterations = {tran_iters}
Accepted timepoints = {points}
Total analysis time (seconds) = {total_s}
Transient analysis time = {tran_s}
AC analysis time = {ac_s}
"""


LOG = block(100.0, iters=180) + block(110.0, iters=200) + block(120.0, ac_s=5.0) + \
    block(400.0, tran_s=280.0, ac_s=5.0, tran_iters=900, points=300)


def test_figures_against_hand_division():
    f = c.figures(c.read_rusage(LOG), tran_ns=50.0)
    assert f["load_s"] == pytest.approx(40.0)
    assert f["op_s"] == pytest.approx(100.0)
    assert f["op_iterations"] == 180
    assert f["warm_op_s"] == pytest.approx(10.0 / c.SWEEP_POINTS)
    assert f["ac_point_s"] == pytest.approx(5.0 / c.AC_POINTS)
    assert f["tran_s_per_us"] == pytest.approx(280.0 / 0.05)
    assert f["tran_points"] == 300


def test_missing_short_and_garbled_logs_fail():
    with pytest.raises(c.CostError, match="lacks"):
        c.read_rusage(LOG.replace("AC analysis time = 5.0\n", "", 1))
    with pytest.raises(c.CostError, match="3 rusage blocks"):
        c.figures(c.read_rusage(block(1.0) + block(2.0) + block(3.0)), 50.0)
    with pytest.raises(c.CostError, match="not a number"):
        c.read_rusage(LOG.replace("Total iterations = 180", "Total iterations = many"))
    with pytest.raises(c.CostError, match="before a rusage block"):
        c.read_rusage("Total iterations = 3\n" + LOG)
    with pytest.raises(c.CostError, match="no time"):
        c.figures(c.read_rusage(block(1.0) + block(1.0) + block(1.0, ac_s=1.0)
                                + block(2.0, tran_s=1.0, ac_s=1.0)), 50.0)


def test_a_port_without_a_stimulus_is_refused():
    assert c.port_role("en_a[3]") == "en"
    assert c.port_role("dump_b") == "held"
    with pytest.raises(c.CostError, match="no stimulus"):
        c.port_role("vref")
