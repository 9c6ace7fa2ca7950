"""The gmarray bench's readers and figures: limits from signoff/prims.toml, a value just past each
limit, the worst of two halves in both orders, missing or garbled files; the segment gm of the
run at tt (tests/cases/gmarray_tt_ops.txt) against 16/R_ref by hand; the vss joining
against a hand-solved ladder."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from eistapcells import dac
from eistapcells.benches import gmarray_bench as g

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def limit(figure: str, key: str) -> float:
    cfg = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    rows = [r for r in cfg.get("spec", []) if r["figure"] == f"gmarray.{figure}" and key in r]
    assert len(rows) == 1, f"one row on gmarray.{figure} with {key} expected, found {len(rows)}"
    return float(rows[0][key])


GU = 0.42e-6          # a unit's gm, S
I0 = 17e-9            # a unit's current into its output at the step's middle, A


def devices():
    """Synthetic switches: LINE_UNITS[k] units on each line of each half, orientations mixed."""
    out, n = [], 0
    for h in g.HALVES:
        for k, units in enumerate(dac.LINE_UNITS):
            for _ in range(units):
                out.append((f"x{n}", h, k, 1 if n % 3 else -1))
                n += 1
    return out


def raws(scale=None, leak_a=0.0, ref_scale=1.0):
    """(on at -dv, on at +dv, off) as the deck's raw files would read: each unit's current into
    its output falls by gm x dv as its input rises (+ halves) or falls (- halves)."""
    scale = scale or {}
    lo, hi, off = {}, {}, {}
    total = {h: [0.0, 0.0] for h in g.HALVES}
    for dev, h, k, orient in devices():
        sense = -1.0 if h.endswith("n") else 1.0
        gm = GU * scale.get((h, k), 1.0)
        into = [I0 + sense * gm * g.DV_V, I0 - sense * gm * g.DV_V]   # at -dv, +dv
        ids, sdint = g.device_vectors(dev)
        # PSP's frame: ids is a magnitude, sdint its sign as a drain current
        for raw, i in ((lo, orient * into[0]), (hi, orient * into[1])):
            raw[f"i({ids})"], raw[sdint] = abs(i), (1.0 if i >= 0 else -1.0)
        total[h][0] += into[0]
        total[h][1] += into[1]
    for h in g.HALVES:
        lo[f"i(vo{h})"], hi[f"i(vo{h})"] = total[h]
        off[f"i(vo{h})"] = leak_a
    for r, sense in (("vrp", 1.0), ("vrn", -1.0)):
        gm = GU * ref_scale
        lo[f"i({r})"] = I0 + sense * gm * g.DV_V
        hi[f"i({r})"] = I0 - sense * gm * g.DV_V
    return lo, hi, off


def figures(**kw):
    lo, hi, _ = raws(**kw)
    return g.array_figures(lo, hi, devices())


# ---- gm ----------------------------------------------------------------------------------------

def test_ideal_array_has_no_error():
    f = figures()
    assert f["unit_gm_us"] == pytest.approx(0.42)
    for k in ("seg_gm_err_pct", "bit_gm_err_pct", "full_gm_err_pct", "seg_gm_spread_pct",
              "seg_sigma_pct", "path_gain_err_pct"):
        assert f[k] == pytest.approx(0.0, abs=1e-6), k


def test_segment_just_past_the_limit_in_both_senses():
    lim = limit("seg_gm_err_pct", "max")
    for sense in (1, -1):
        for pct, past in ((lim * 1.02, True), (lim * 0.98, False)):
            f = figures(scale={("bn", 7): 1 + sense * pct / 100})
            assert f["seg_gm_err_pct"] == pytest.approx(pct, rel=1e-6)
            assert (f["seg_gm_err_pct"] > lim) is past


def test_worst_segment_taken_in_both_orders():
    a = figures(scale={("ap", 2): 1.01, ("bp", 9): 0.985})
    b = figures(scale={("ap", 2): 0.985, ("bp", 9): 1.01})
    assert a["seg_gm_err_pct"] == pytest.approx(1.5) == b["seg_gm_err_pct"]
    assert a["seg_gm_spread_pct"] == pytest.approx(b["seg_gm_spread_pct"])


def test_bit_just_past_the_limit():
    lim = limit("bit_gm_err_pct", "max")
    for pct, past in ((lim * 1.02, True), (lim * 0.98, False)):
        f = figures(scale={("an", 15): 1 - pct / 100})   # the 1-unit bit
        assert f["bit_gm_err_pct"] == pytest.approx(pct, rel=1e-6)
        assert f["seg_gm_err_pct"] == pytest.approx(0.0, abs=1e-6)
        assert (f["bit_gm_err_pct"] > lim) is past


def test_reference_scales_every_error():
    # a reference unit 2 % weak makes every segment read 2 % strong: a factor or a sign slip
    # in the reference would show here
    f = figures(ref_scale=1 / 1.02)
    assert f["seg_gm_err_pct"] == pytest.approx(2.0, rel=1e-6)
    assert f["unit_gm_us"] == pytest.approx(0.42 / 1.02)


def test_leakage_just_past_the_limit_from_the_unit():
    lim = limit("leak_na", "max")
    body = array_netlist({}).splitlines()[1:-1]          # 3 units on each output
    for na, past in ((lim * 1.02, True), (lim * 0.98, False)):
        for sign in (1, -1):
            got = g.leak_na(body, sign * na / 3)
            assert got == pytest.approx(na)
            assert (got > lim) is past
    with pytest.raises(g.BenchError, match="off leakage"):
        g.leak_na(body, float("nan"))


def test_a_transient_fallback_op_is_refused():
    g.check_no_transient_op("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin "
                            "stepping completed\n")
    with pytest.raises(g.BenchError, match="transient fallback"):
        g.check_no_transient_op("Warning: source stepping failed\nNote: Transient op started\n"
                                "Note: Transient op finished successfully\n")


def test_a_unit_lost_or_counted_twice_fails():
    lo, hi, _ = raws()
    with pytest.raises(g.BenchError, match="units"):
        g.array_figures(lo, hi, devices()[:-1])
    lo[f"i(vobn)"] *= 1.01
    with pytest.raises(g.BenchError, match="add to"):
        g.array_figures(lo, hi, devices())


def test_a_segment_or_reference_that_does_not_conduct_fails():
    with pytest.raises(g.BenchError, match="not positive"):
        figures(scale={("ap", 4): -1.0})
    with pytest.raises(g.BenchError, match="reference"):
        figures(ref_scale=0.0)


def test_signoff_run_segment_gm_against_hand():
    # the tt run of the bench (tests/cases/gmarray_tt_ops.txt: the vectors of the array deck's two
    # .op, with --schematic --netlist on signoff's extracted gmarray and gmfold of commit 4700dfe):
    # a segment is 16 units of gm 1/R_ref, R_ref = tb_gmcell's rppd, 9,377 squares of about
    # 254 Ohm: 2.38 MOhm, 0.42 uS a unit, 6.7 uS a segment
    lo, hi = {}, {}
    for line in (CASES / "gmarray_tt_ops.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        name, a, b = line.split()
        lo[name], hi[name] = float(a), float(b)
    devs = [tuple(l.split()[:2]) + (int(l.split()[2]), int(l.split()[3]))
            for l in (CASES / "gmarray_tt_switches.txt").read_text().splitlines()]
    f = g.array_figures(lo, hi, devs)
    hand_us = 1e6 / 2.38e6
    assert f["unit_gm_us"] == pytest.approx(hand_us, rel=0.1)
    for h in g.HALVES:
        sense = -1.0 if h.endswith("n") else 1.0
        full_s = -sense * (hi[f"i(vo{h})"] - lo[f"i(vo{h})"]) / (2 * g.DV_V)
        assert full_s == pytest.approx(255 * hand_us * 1e-6, rel=0.1)
    assert f["seg_gm_err_pct"] < 50


# ---- the raw file ----------------------------------------------------------------------------

RAW = """Title: t
Date: now
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\ti(voap)\tcurrent
\t1\t@n.xa.x1.nsg13_lv_nmos[ids]\tcurrent
Values:
 0\t1.5e-08
\t-2e-09
"""


def test_read_raw_reads_and_refuses(tmp_path):
    p = tmp_path / "a.raw"
    p.write_text(RAW)
    r = g.read_raw(p)
    assert r == {"i(voap)": 1.5e-08, "@n.xa.x1.nsg13_lv_nmos[ids]": -2e-09}
    with pytest.raises(g.BenchError, match="no ngspice data"):
        g.read_raw(tmp_path / "none.raw")
    p.write_text(RAW.replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(g.BenchError, match="points"):
        g.read_raw(p)
    p.write_text(RAW.replace("-2e-09", "nan"))
    with pytest.raises(g.BenchError, match="finite"):
        g.read_raw(p)
    p.write_text(RAW.replace("Values:", "Valuez:"))
    with pytest.raises(g.BenchError, match="not an ngspice ASCII raw"):
        g.read_raw(p)
    with pytest.raises(g.BenchError, match="no i\\(vobp\\)|no vobp"):
        g._current(r, "vobp", "a.raw")


# ---- capacitance -------------------------------------------------------------------------------

UNIT = """.subckt gmfold in out dump en enb vddg vss
X0 o in vddg vddg sg13_lv_pmos w=0.15u l=6u
X1 out en o vss sg13_lv_nmos w=0.15u l=0.13u
C0 in vss 2f
C1 out__a o 1f
C2 out out__a 5f
.ends
"""


def array_netlist(extra_out_ff: dict) -> str:
    lines = [".subckt gmarray " + " ".join(f"in_{h} out_{h}" for h in g.HALVES) + " vss"]
    n = 0
    for h in g.HALVES:
        for u in range(3):
            lines.append(f"X{n} o{h}{u} in_{h}__{u} vddg vddg sg13_lv_pmos w=0.15u l=6u")
            lines.append(f"X{n + 1} out_{h}__{u} en o{h}{u} vss sg13_lv_nmos w=0.15u l=0.13u")
            n += 2
        lines.append(f"C{h}1 out_{h} vss {10 + extra_out_ff.get(h, 0):g}f")
        lines.append(f"C{h}2 in_{h}__0 vss 100f")
        lines.append(f"C{h}3 out_{h} out_{h}__0 7f")      # within the net: not counted
    lines.append(".ends")
    return "\n".join(lines) + "\n"


UNIT_C = {"cin_on_ff": 80.0, "cin_off_ff": 70.0, "cout_on_ff": 4.0, "cout_off_ff": 2.0}


def caps(text):
    cells = g.subckts(text + UNIT)
    return g.capacitances(cells["gmarray"][1], cells["gmfold"][1], UNIT_C)


def test_capacitance_against_hand_sum():
    # out: 10 fF of wire + 3 units x (4 fF simulated - 1 fF of the unit's own out wiring)
    # in: 100 fF + 3 x (80 - 2) on, 3 x (70 - 2) off
    c = caps(array_netlist({}))
    assert c["cout_ff"] == pytest.approx(10 + 3 * (4 - 1))
    assert c["cin_on_pf"] == pytest.approx((100 + 3 * 78) / 1e3)
    assert c["cin_off_pf"] == pytest.approx((100 + 3 * 68) / 1e3)


def test_cout_just_past_the_limit_and_the_larger_half_in_both_orders():
    # D3's budget, 2 % of Ci; the row is a stretch row while the array misses it
    lim = 0.02 * g.CI_F * 1e15
    base = 10 + 3 * 3
    for ff, past in ((lim * 1.01, True), (lim * 0.99, False)):
        for big, small in (("ap", "bn"), ("bn", "ap")):
            c = caps(array_netlist({big: ff - base, small: (ff - base) / 2}))
            assert c["cout_ff"] == pytest.approx(ff)
            assert (c["cout_ff"] > lim) is past


def test_capacitance_reader_refuses_garbled_and_missing():
    bad = array_netlist({}).replace("Cap1 out_ap vss 10f", "Cap1 out_ap vss ten")
    with pytest.raises(g.BenchError, match="not a value"):
        caps(bad)
    no_units = "\n".join(l for l in array_netlist({}).splitlines() if "out_bp__" not in l)
    with pytest.raises(g.BenchError, match="no unit on net out_bp"):
        caps(no_units + "\n")
    with pytest.raises(g.BenchError, match="no .ends"):
        g.subckts(".subckt gmarray a b\nR1 a b 1\n")
    with pytest.raises(g.BenchError):
        g.capacitances(g.subckts(array_netlist({}) + UNIT)["gmarray"][1],
                       g.subckts(UNIT)["gmfold"][1], {**UNIT_C, "cout_on_ff": float("nan")})


# ---- vss joined ---------------------------------------------------------------------------------

LADDER = """.subckt gmarray vss a
R1 vss vss__1 10
R2 vss__1 vss__2 10
R3 vss__1 vss__3 30
X1 a a vss__2 vss sg13_lv_nmos w=1u l=1u
X2 a a vss__3 vss sg13_lv_nmos w=1u l=1u
C1 a vss__2 1f
.ends
"""


def test_vss_joined_against_a_hand_solved_ladder():
    # two terminals, each with half the current: V(2) = 10 I + 10 I/2, V(3) = 10 I + 30 I/2
    text, r_eq, (G, port, terms) = g.dc_netlist(LADDER)
    assert r_eq == pytest.approx((15 + 25) / 2)
    v = g.vss_potentials_v(G, port, terms, 2e-6)
    assert sorted(v[terms] * 1e6) == pytest.approx([30, 50])
    assert "C1" not in text and "vss__" not in text and "R1" not in text
    assert "X1 a a vss vss sg13_lv_nmos" in text


def test_vss_network_must_reach_its_port():
    with pytest.raises(g.BenchError, match="reaching its port"):
        g.dc_netlist(LADDER.replace("R1 vss vss__1", "R1 vss__0 vss__1"))
    with pytest.raises(g.BenchError, match="no .subckt gmarray"):
        g.dc_netlist(LADDER.replace("gmarray", "other"))


def test_psp_orientation_must_be_a_sign():
    lo, hi, _ = raws()
    dev = devices()[0][0]
    ids, sdint = g.device_vectors(dev)
    assert g.drain_current_a(lo, dev, "on_lo") == pytest.approx(lo[f"i({ids})"] * lo[sdint])
    lo[sdint] = 0.5
    with pytest.raises(g.BenchError, match="not \\+1 or -1"):
        g.array_figures(lo, hi, devices())


def test_vss_shift_and_spread_checks():
    _, r_eq, (G, port, terms) = g.dc_netlist(LADDER)
    # feeds that bring 2 uA into the array: its vss carries 2 uA, R_eq 20 Ohm: 40 uV
    raw = {f"i({s})": 0.0 for s in g.ARRAY_FEEDS}
    raw["i(vga)"] = -2e-6
    f = g.vss_figures(raw, G, port, terms, r_eq, 40e-6)
    assert f["vss_spread_uv"] == pytest.approx(20.0)
    # a shift off by just more than the tolerance, either way, stops the bench; just inside
    # passes (8 uA: a 160 uV drop)
    raw["i(vga)"] = -8e-6
    for off_v, past in ((1.02, True), (-1.02, True), (0.98, False), (-0.98, False)):
        shift = 160e-6 + off_v * g.VSS_SHIFT_TOL_V
        if past:
            with pytest.raises(g.BenchError, match="moved the array"):
                g.vss_figures(raw, G, port, terms, r_eq, shift)
        else:
            assert g.vss_figures(raw, G, port, terms, r_eq, shift)["vss_spread_uv"] == \
                pytest.approx(80.0)
    # the spread's bound is added to every gm error at GM_PCT_PER_MV
    f = g.with_vss_bound({"seg_gm_err_pct": 1.0, "bit_gm_err_pct": 0.5, "full_gm_err_pct": 0.0,
                          "vss_spread_uv": 250.0, "leak_na": 1.0})
    bound = g.GM_PCT_PER_MV * 0.25
    assert f["seg_gm_err_pct"] == pytest.approx(1.0 + bound)
    assert f["bit_gm_err_pct"] == pytest.approx(0.5 + bound)
    assert f["full_gm_err_pct"] == pytest.approx(bound)
    assert f["leak_na"] == 1.0
    raw["i(vga)"] = 1e-6
    with pytest.raises(g.BenchError, match="not a biased array"):
        g.vss_figures(raw, G, port, terms, r_eq, 0.0)
