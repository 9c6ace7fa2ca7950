"""The benches' shared command line: figures printed as name = value; a bench's error ends it
with status 1 and its name; options that go only with --schematic are refused without it."""

import pytest

from eistapcells.benches.command import bench_main
from eistapcells.benches.figures import FigureError, parse_figures


def test_figures_are_printed(capsys):
    st = bench_main([], "b", "a bench", lambda args: {"gm_us": 0.42, "iq_na": 17.6},
                    (FigureError,))
    assert st == 0
    out = capsys.readouterr().out
    assert parse_figures(out, ["gm_us", "iq_na"]) == {"gm_us": 0.42, "iq_na": 17.6}


def test_a_benchs_error_is_status_one(capsys):
    def broken(args):
        raise FigureError("no gm_us in the output")
    assert bench_main([], "b", "a bench", broken, (FigureError,)) == 1
    assert "b: no gm_us in the output" in capsys.readouterr().err


def test_an_error_not_listed_is_not_swallowed():
    def broken(args):
        raise KeyError("gm_us")
    with pytest.raises(KeyError):
        bench_main([], "b", "a bench", broken, (FigureError,))


@pytest.mark.parametrize("argv", [["--corner", "tt"], ["--dir", "x"], ["--netlist", "n.spice"]])
def test_schematic_options_need_schematic(argv):
    def options(ap):
        ap.add_argument("--netlist")
    with pytest.raises(SystemExit) as err:
        bench_main(argv, "b", "a bench", lambda args: {}, (FigureError,), options,
                   ("corner", "dir", "netlist"))
    assert err.value.code == 2
    seen = {}
    assert bench_main(["--schematic"] + argv, "b", "a bench",
                      lambda args: seen.setdefault("args", args) and {}, (FigureError,), options,
                      ("corner", "dir", "netlist")) == 0
    assert seen["args"].schematic
