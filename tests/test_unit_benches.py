"""The unit benches' refusals, and the mismatch bench's sample-safe figure on the schematic."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from eistapcells.benches import unitbench

ROOT = Path(__file__).resolve().parents[1]


def bench(module, args, **env):
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", f"eistapcells.benches.{module}", *args],
                          cwd=ROOT, env=dict(clean, PYTHONPATH=str(ROOT), **env),
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("module", ["unit_toggle", "unit_mm"])
def test_without_signoff_inputs_it_fails(module):
    proc = bench(module, ["--cell", "gmcell_steer"])
    assert proc.returncode != 0 and "not set: SIGNOFF_HEADER" in proc.stderr


@pytest.mark.parametrize("module", ["unit_toggle", "unit_mm"])
def test_a_missing_netlist_fails(module, tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".temp 27\n")
    proc = bench(module, ["--cell", "gmcell_steer"], SIGNOFF_HEADER=str(header),
                 SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path))
    assert proc.returncode != 0 and "not found" in proc.stderr


def test_the_toggle_bench_refuses_a_mismatch_sample(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text("*\n")
    proc = bench("unit_toggle", ["--cell", "gmcell_steer"], SIGNOFF_HEADER=str(f),
                 SIGNOFF_NETLIST=str(f), SIGNOFF_DIR=str(tmp_path), SIGNOFF_SEED="3")
    assert proc.returncode != 0 and "mismatch sample" in proc.stderr


def test_an_unknown_cell_is_refused():
    with pytest.raises(Exception, match="unknown cell"):
        unitbench.wrapper("nocell", Path("x.spice"))
    assert bench("unit_mm", ["--cell", "nocell"]).returncode == 2


def test_wrapper_maps_gmcell_without_dump():
    w = unitbench.wrapper("gmcell", Path("g.spice"))
    assert "X0 in out en enb vddg vss gmcell" in w and ".subckt unit in out dump" in w


def test_mismatch_bench_on_the_schematic_is_one_without_mismatch(tmp_path):
    subprocess.run(["make", "netlist"], cwd=ROOT, check=True, capture_output=True, timeout=120,
                   env=dict(os.environ, HOME=str(tmp_path)))
    proc = bench("unit_mm", ["--cell", "gmcell_steer", "--schematic", "--corner", "tt",
                             "--dir", str(tmp_path / "mm")])
    assert proc.returncode == 0, proc.stderr
    fig = dict(line.split(" = ") for line in proc.stdout.splitlines())
    assert float(fig["gm_rel"]) == pytest.approx(1.0, abs=1e-6)
    assert float(fig["gm_us"]) == pytest.approx(0.42, rel=2e-3)


def test_constant_gm_loop_is_shared_and_runs_its_point_after_the_last_step():
    from eistapcells.benches import unitbench
    text = unitbench.constant_gm_loop("op", "i(a) > i(b)")
    assert text.count("repeat 40") == 1 and "  if i(a) > i(b)" in text
    # the point inside the loop, then once more at the last midpoint
    assert text.count("  op\n") == 1 and text.endswith("alter vg dc = $vg_s\nop")
