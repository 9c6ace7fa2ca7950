"""The datasheet table takes every row at every corner from a run's files, and fails on a missing
or garbled input rather than print a blank or a zero."""

import json

import pytest

from eistapcells.datasheet import DatasheetError, table

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
temp = 27
vdd = 1.2
[[corner]]
name = "ss_cold"
process = "ss"
temp = -40
vdd = 1.08
[[spec]]
name = "gm"
figure = "b.gm_us"
min = 0.35
max = 0.5
unit = "uS"
cell = "u"
[[spec]]
name = "iq_tt"
figure = "b.iq_na"
max = 36
unit = "nA"
cell = "u"
corners = ["tt"]
"""
VALUES = ("row,where,value,unit,netlist\n"
          "gm,tt,0.42,uS,layout\ngm,ss_cold,0.3855,uS,layout\niq_tt,tt,17.7,nA,layout\n")


def run_dir(tmp_path, values=VALUES, report=True):
    (tmp_path / "spec").mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text(values)
    if report:
        (tmp_path / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "PASS"}))
    cfg = tmp_path / "cfg.toml"
    cfg.write_text(CONFIG)
    return cfg, tmp_path


def test_rows_by_corner(tmp_path):
    cfg, d = run_dir(tmp_path)
    text = table(cfg, d, "u")
    assert "| gm | 0.35 .. 0.5 | uS | 0.42 | 0.3855 |" in text
    assert "| iq_tt | <= 36 | nA | 17.7 |  |" in text
    assert "signoff 1.6c" in text and "verdict PASS" in text


def test_missing_value_fails(tmp_path):
    cfg, d = run_dir(tmp_path, VALUES.replace("gm,ss_cold,0.3855,uS,layout\n", ""))
    with pytest.raises(DatasheetError, match="row gm has no value at ss_cold"):
        table(cfg, d, "u")


def test_garbled_value_fails(tmp_path):
    cfg, d = run_dir(tmp_path, VALUES.replace("0.3855", "0.38x"))
    with pytest.raises(DatasheetError, match="'0.38x' of row gm at ss_cold is not a number"):
        table(cfg, d, "u")


def test_missing_report_fails(tmp_path):
    cfg, d = run_dir(tmp_path, report=False)
    with pytest.raises(DatasheetError, match="no report"):
        table(cfg, d, "u")


def test_unknown_cell_fails(tmp_path):
    cfg, d = run_dir(tmp_path)
    with pytest.raises(DatasheetError, match="no \\[\\[spec\\]\\] row for cell nocell"):
        table(cfg, d, "nocell")


def test_a_row_over_mismatch_samples_stands_at_its_corner(tmp_path):
    cfg, d = run_dir(tmp_path, VALUES + 'mm,"tt, sigma of 40 samples",0.0258,,layout\n')
    cfg.write_text(CONFIG + '[[spec]]\nname = "mm"\nfigure = "m.gm_rel"\nmax = 0.15\n'
                   'samples = 40\nstatistic = "sigma"\ncell = "u"\n')
    assert "| mm | <= 0.15 |  | 0.0258 (sigma of 40 samples) |  |" in table(cfg, d, "u")


def test_a_sample_row_without_its_value_fails(tmp_path):
    cfg, d = run_dir(tmp_path)
    cfg.write_text(CONFIG + '[[spec]]\nname = "mm"\nfigure = "m.gm_rel"\nmax = 0.15\n'
                   'samples = 40\nstatistic = "sigma"\ncell = "u"\n')
    with pytest.raises(DatasheetError, match="row mm has no value at tt"):
        table(cfg, d, "u")
