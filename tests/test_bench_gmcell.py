"""Bench gmcell_op: its gm against a hand calculation from the devices' own gm, and its refusals
(missing files, garbled or missing figures). The rows themselves are signoff's to judge."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from eistapcells.benches import gmcell_op
from eistapcells.benches.figures import FigureError, parse_figures
from eistapcells.benches.ngspice import SimulationError, corner_header, run
from eistapcells.cells.gmcell import GmCellParams

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    # The bench reads the xschem netlists; build them as CI does, with an empty HOME.
    env = dict(os.environ, HOME=str(tmp_path_factory.mktemp("home")))
    proc = subprocess.run(["make", "netlist"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr


def bench(args, cwd=ROOT, **env):
    return subprocess.run([sys.executable, "-m", "eistapcells.benches.gmcell_op", *args],
                          cwd=cwd, env=dict(os.environ, PYTHONPATH=str(ROOT), **env),
                          capture_output=True, text=True, timeout=120)


ONE_UNIT = """one gmcell, self-biased at the bench's VDDG
{header}
.include {netlist}
VDD vdd 0 {{vdd}}
VG vg 0 {vddg_v}
XDUT t t vdd 0 vg 0 gmcell
.control
set num_threads=1
op
{lets}
print {names}
.endc
.end
"""
QUANTITIES = ("gm", "gmb", "gds")


def device_op(devices: dict, vddg_v: float, run_dir: Path) -> dict:
    """(device, quantity) -> value at the self-biased point, from the devices' own op values."""
    names, lets = {}, []
    for dev, (model, *_rest) in devices.items():
        for q in QUANTITIES:
            vec = f"{dev.lower()}_{q}"
            names[vec] = (dev, q)
            # The kit's MOS is a subcircuit around one PSP instance named n<model>.
            lets.append(f"let {vec} = @n.xdut.{dev.lower()}.n{model}[{q}]")
    deck = ONE_UNIT.format(header=corner_header("tt"), netlist=ROOT / gmcell_op.SCHEMATIC_NETLIST,
                           vddg_v=vddg_v, lets="\n".join(lets), names=" ".join(names))
    values = parse_figures(run(deck, run_dir, "one_unit"), tuple(names))
    return {names[vec]: abs(v) for vec, v in values.items()}


def leg(devices: dict, kind: str, rail: str) -> list:
    """The devices of one leg, from the rail up to out."""
    chain, net = [], "out"
    while net != rail:
        nxt = [d for d, (model, pins, *_r) in devices.items()
               if pins["d"] == net and model.endswith(kind)]
        assert len(nxt) == 1, f"{kind} leg at {net}: {nxt}"
        chain.append(nxt[0])
        net = devices[nxt[0]][1]["s"]
    return chain[::-1]


def stack_gm(chain: list, devices: dict, op: dict) -> float:
    """Small-signal gm of a series stack (out at ac ground), built up from its rail end:
    a device over a lower part (Gm, Gds) gives ((gm_in Gds + G1 Gm) / (Gds + G1),
    gds Gds / (Gds + G1)), G1 = gm + gmb + gds; a gate off the input has gm_in = 0."""
    big_gm = big_gds = None
    for dev in chain:
        gm, gmb, gds = (op[dev, q] for q in QUANTITIES)
        gm_in = gm if devices[dev][1]["g"] == "in" else 0.0
        if big_gds is None:
            big_gm, big_gds = gm_in, gds
            continue
        g1 = gm + gmb + gds
        big_gm, big_gds = (gm_in * big_gds + g1 * big_gm) / (big_gds + g1), \
            gds * big_gds / (big_gds + g1)
    return big_gm


def test_gm_against_the_devices_own_gm(netlists, tmp_path):
    proc = bench(["--corner", "tt", "--schematic", "--dir", str(tmp_path / "bench")])
    assert proc.returncode == 0, proc.stderr
    fig = parse_figures(proc.stdout, gmcell_op.FIGURES)
    devices = GmCellParams().devices()
    op = device_op(devices, fig["vddg_v"], tmp_path / "hand")
    legs = [leg(devices, "nmos", "vss"), leg(devices, "pmos", "vddg")]
    inverter = [[d for d in chain if devices[d][1]["g"] == "in"] for chain in legs]
    gm_n_plus_gm_p_us = sum(stack_gm(c, devices, op) for c in inverter) * 1e6
    # The enable switches degenerate the inverter's sources, so the unit's gm sits a little
    # (about 0.3% at tt) below gm_n + gm_p of the inverter devices alone.
    assert fig["gm_us"] == pytest.approx(gm_n_plus_gm_p_us, rel=0.05)
    assert fig["gm_us"] < gm_n_plus_gm_p_us
    # With the switches in the stacks the hand calculation closes on the bench's own gm.
    with_switches_us = sum(stack_gm(c, devices, op) for c in legs) * 1e6
    assert fig["gm_us"] == pytest.approx(with_switches_us, rel=0.002)


def test_missing_netlist_fails(netlists, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt"))
    proc = bench([], SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "nothere.spice"),
                 SIGNOFF_DIR=str(tmp_path / "run"))
    assert proc.returncode != 0
    assert "SIGNOFF_NETLIST" in proc.stderr and proc.stdout == ""


def test_missing_header_fails(netlists, tmp_path):
    proc = bench([], SIGNOFF_HEADER=str(tmp_path / "nothere.spice"),
                 SIGNOFF_NETLIST=str(ROOT / gmcell_op.SCHEMATIC_NETLIST),
                 SIGNOFF_DIR=str(tmp_path / "run"))
    assert proc.returncode != 0
    assert "SIGNOFF_HEADER" in proc.stderr and proc.stdout == ""


def test_mismatch_sample_is_refused(netlists, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corner_header("tt"))
    proc = bench([], SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path / "run"),
                 SIGNOFF_NETLIST=str(ROOT / gmcell_op.SCHEMATIC_NETLIST), SIGNOFF_SEED="1")
    assert proc.returncode != 0 and "mismatch" in proc.stderr and proc.stdout == ""


def test_missing_testbench_netlist_fails(tmp_path):
    # From a folder without build/netlist, as in a tree where make netlist was not run.
    proc = bench(["--corner", "tt", "--schematic"], cwd=tmp_path)
    assert proc.returncode != 0
    assert "netlist" in proc.stderr and proc.stdout == ""


def test_unknown_corner_fails(tmp_path):
    proc = bench(["--corner", "nokit_corner", "--schematic", "--dir", str(tmp_path)])
    assert proc.returncode != 0 and "unknown corner" in proc.stderr


def test_ngspice_error_fails(tmp_path):
    deck = "error check\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho Error: planted\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="planted"):
        run(deck, tmp_path, "bad")


GOOD = "".join(f"{name} = 1.5\n" for name in gmcell_op.FIGURES)


def test_parser_reads_every_figure():
    assert parse_figures("Doing analysis at TEMP = 27\n" + GOOD, gmcell_op.FIGURES) == \
        {name: 1.5 for name in gmcell_op.FIGURES}


@pytest.mark.parametrize("bad", ["gm_us = 4.2e-x", "gm_us = nan", "gm_us = ", "gm_us = 1e999"])
def test_garbled_figure_fails(bad):
    text = GOOD.replace("gm_us = 1.5", bad)
    with pytest.raises(FigureError, match="gm_us"):
        parse_figures(text, gmcell_op.FIGURES)


def test_missing_figure_fails():
    text = GOOD.replace("gm_ro = 1.5\n", "")
    with pytest.raises(FigureError, match="missing: gm_ro"):
        parse_figures(text, gmcell_op.FIGURES)


def test_repeated_or_unknown_figure_fails():
    with pytest.raises(FigureError, match="twice"):
        parse_figures(GOOD + "gm_us = 2\n", gmcell_op.FIGURES)
    with pytest.raises(FigureError, match="unexpected"):
        parse_figures(GOOD + "gain_db = 2\n", gmcell_op.FIGURES)
