"""The PWL include puts every enable edge on its tap boundary, decodes each tap as dac.enables
does, keeps the caps' switch phases break-before-make, and refuses what does not fit."""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from eistapcells import dac, pwl
from eistapcells.pwl import PwlError, Timing

TW, TI = dac.TW_S, dac.TI_S
LISTED = [255, 0, 15, 16, 137, 240, 255, 1, 2, 4, 8, 127, 128, 129, 143, 144]
TABLE = LISTED + [7, 31, 63, 64, 100, 160, 200, 239, 241, 254, 17, 33, 250, 12, 90, 255]
CENTRAL = [0] * 16 + [137] + [0] * 15


def parse(text: str) -> dict:
    """node -> (source, t_s, v_v) of every source in an include; a DC source is one point at 0."""
    body = re.sub(r"\n\+", " ", text)
    out = {}
    for line in body.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        m = re.fullmatch(r"(V\w+) (\S+) 0 (?:PWL\(([^()]*)\)|DC (\S+))", line)
        assert m, f"not a V source with PWL or DC: {line}"
        if m[4] is not None:
            t, v = np.array([0.0]), np.array([float(m[4])])
        else:
            t, v = np.array([float(x) for x in m[3].split()]).reshape(-1, 2).T
        out[m[2]] = (m[1], t, v)
    return out


def level(waves: dict, node: str, t_s):
    _, t, v = waves[node]
    return np.interp(t_s, t, v)


def test_segment_8_edges_sit_on_the_tap_boundaries():
    timing = Timing(windows=2, t_rise_s=1e-9, t_fall_s=2e-9)
    waves = parse(pwl.include(CENTRAL, timing=timing))
    for path, start in (("a", 0.25e-6), ("b", 1.25e-6)):
        want = [0.0]
        for j in range(2):
            b = start + j * TI + 16 * TW           # tap 16 is the only one with segment 8 on
            want += [b - 0.5e-9, b + 0.5e-9, b + TW - 1e-9, b + TW + 1e-9]
        source, t, v = waves[f"en_{path}[7]"]
        np.testing.assert_allclose(t, want, rtol=0, atol=1e-17)
        np.testing.assert_array_equal(v, [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0])
        assert source == f"Ven_{path}_7"
        # Segment 9 never turns on: a constant source.
        assert waves[f"en_{path}[8]"][1:] == ([0.0], [0.0])
    assert "Ven_a_8 en_a[8] 0 DC 0\n" in pwl.include(CENTRAL, timing=timing)


def test_every_tap_decodes_as_the_dac():
    timing = Timing(windows=3)
    waves = parse(pwl.include(TABLE, TABLE[::-1], timing))
    for path, code in (("a", TABLE), ("b", TABLE[::-1])):
        start = timing.start_s(path)
        mid = start + np.arange(3)[:, None] * TI + (np.arange(32) + 0.5) * TW
        for i in range(dac.LINES):
            v = level(waves, f"en_{path}[{i}]", mid)
            assert np.all((v == 0) | (v == 1.2)), "a tap midpoint is on a ramp"
            np.testing.assert_array_equal(v == 1.2, np.tile(dac.enables(code)[:, i], (3, 1)))
            # Off before the first window and after the last.
            outside = [start - TW / 2, start + 3 * TI + TW / 2]
            assert level(waves, f"en_{path}[{i}]", outside).max() == 0
        # Segment 15 is on in the last and the first tap: it stays up across the boundary.
        assert code[0] == code[31] == 255
        _, t15, _ = waves[f"en_{path}[14]"]
        assert not np.any(np.abs(t15 - (start + TI)) < TW / 2)


def test_phases_break_before_make_and_start_in_reset():
    timing = Timing(windows=5)
    waves = parse(pwl.include(TABLE, timing=timing))
    t = np.arange(0, 13e-6, 0.1e-9)
    nov = timing.t_nov_s
    for p in "ab":
        v = {f"{ph}{c}": level(waves, f"{ph}_{p}{c}", t) for ph in pwl.PHASES for c in (1, 2)}
        assert not np.any((v["int1"] > 0) & (v["int2"] > 0)), "the caps integrate at once"
        for c in (1, 2):
            assert v[f"int{c}"][0] == 0 and v[f"rd{c}"][0] == 1.2 and v[f"rst{c}"][0] == 1.2
            assert not np.any((v[f"int{c}"] > 0) & (v[f"rd{c}"] > 0)), "integrate meets readout"
            # Readout and reset open on the same edge, so readout is never below reset.
            assert np.all(v[f"rd{c}"][v[f"rst{c}"] == 1.2] == 1.2), "readout opens during reset"
            assert np.all(v[f"rd{c}"] >= v[f"rst{c}"])
            np.testing.assert_allclose(waves[f"rd_{p}{c}_b"][2], 1.2 - waves[f"rd_{p}{c}"][2])
        # Both integrate lines are fully low for at least t_nov at each boundary.
        start = timing.start_s(p)
        for k in range(1, 5):
            lo = (np.abs(t - (start + k * TI)) < nov / 2 - 1e-12)
            assert np.all((v["int1"][lo] == 0) & (v["int2"][lo] == 0))
        # Reset crossings (ramp midpoints): held RESET_S less t_nov between windows.
        _, tr, vr = waves[f"rst_{p}1"]
        cross = (tr[1:] + tr[:-1])[np.diff(vr) != 0] / 2
        np.testing.assert_allclose(cross[1:3], [start + TI + dac.READOUT_S, start + 2 * TI - nov])
        assert cross[0] == pytest.approx(start - nov)
        assert cross[2] - cross[1] == pytest.approx(dac.RESET_S - nov)


@pytest.mark.parametrize("kwargs, match", [
    (dict(windows=0), "windows"),
    (dict(windows=2.0), "windows"),
    (dict(vdd_v=0.0), "vdd_v"),
    (dict(vdd_v=math.nan), "vdd_v"),
    (dict(t_rise_s=0.0), "t_rise_s"),
    (dict(t_fall_s=-1e-9), "t_fall_s"),
    (dict(t_rise_s=2e-9 * (1 + 1e-9)), "t_rise_s .* t_nov_s"),
    (dict(t_fall_s=2e-9 * (1 + 1e-9)), "t_fall_s .* t_nov_s"),
    (dict(t_nov_s=100e-9, t_rise_s=TW), "t_rise_s .* tap"),
    (dict(t_nov_s=dac.RESET_S - 1e-9), "t_nov_s .* RESET_S"),
    (dict(t_nov_s=math.inf), "t_nov_s"),
    (dict(t0_s=dac.RESET_S * (1 - 1e-9)), "t0_s .* initial reset"),
    (dict(t0_s=-1e-6), "t0_s"),
])
def test_a_value_just_past_a_limit_is_refused(kwargs, match):
    with pytest.raises(PwlError, match=match):
        Timing(**kwargs)


def test_values_at_the_limits_are_taken():
    Timing(windows=1, t_rise_s=2e-9, t_fall_s=2e-9, t0_s=0.25e-6)
    Timing(t_nov_s=100e-9, t_rise_s=TW * (1 - 1e-9))
    Timing(t_nov_s=(dac.RESET_S - 1e-9) * (1 - 1e-9))


@pytest.mark.parametrize("code, match", [
    (TABLE[:31], r"shape \(31,\)"),
    (TABLE[:31] + ["x"], r"code\[31\] = 'x'"),
    (TABLE[:31] + [math.nan], r"code\[31\] = nan"),
    (TABLE[:31] + [256], r"code\[31\] = 256 is outside"),
    ([TABLE[:16], TABLE[16:]], r"shape \(2, 16\)"),
])
def test_a_garbled_code_fails(code, match):
    with pytest.raises(dac.CodeError, match=match):
        pwl.include(code)
    with pytest.raises(dac.CodeError, match=match):
        pwl.include(TABLE, code)


@pytest.mark.parametrize("kwargs, match", [
    (dict(en_node="en_{path}"), "clashing"),
    (dict(en_node="en {i}"), "en_node"),
    (dict(phase_node="{phase}_{side}"), "phase_node"),
])
def test_a_bad_node_pattern_fails(kwargs, match):
    with pytest.raises(PwlError, match=match):
        pwl.include(TABLE, **kwargs)


def test_the_file_parses_back(tmp_path):
    out = tmp_path / "pwl.spice"
    assert pwl.main(["--code", ",".join(map(str, TABLE)), "--windows", "3", "--out", str(out)]) == 0
    waves = parse(out.read_text())
    assert len(waves) == 2 * dac.LINES + 4 * 3 * 2
    assert len({s.lower() for s, _, _ in waves.values()}) == len(waves)
    for node, (_, t, _) in waves.items():
        assert t[0] == 0 and np.all(np.diff(t) > 0), node


@pytest.mark.parametrize("args, match", [
    (["--code", ",".join(map(str, TABLE[:31])) + ",nan"], "code\\[31\\] = 'nan'"),
    (["--code", ",".join(map(str, TABLE)), "--windows", "0"], "windows"),
    (["--code", ",".join(map(str, TABLE)), "--code-b", "1,2"], r"shape \(2,\)"),
])
def test_the_command_line_exits_2_on_bad_input(tmp_path, args, match):
    out = tmp_path / "x.spice"
    proc = subprocess.run([sys.executable, "-m", "eistapcells.pwl", *args, "--out", str(out)],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2 and re.search(match, proc.stderr), proc.stderr
    assert not out.exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")
def test_ngspice_reads_the_include(tmp_path):
    code = [0] * 8 + [137] + [0] * 23
    (tmp_path / "pwl.spice").write_text(pwl.include(code, timing=Timing(windows=1)))
    mid_s = 0.25e-6 + 8.5 * TW                     # middle of path A's tap 8: segment 8 is on
    (tmp_path / "deck.spice").write_text(
        "* pwl include read by ngspice\n.include pwl.spice\n.control\nset num_threads=1\n"
        f"tran 1n 1u\nmeas tran en_v find v(en_a[7]) at={mid_s}\n"
        "meas tran rst_v find v(rst_b1) at=0.5u\n.endc\n.end\n")
    proc = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0 and not re.search(r"error|warning", log, re.I), log
    assert float(re.search(r"en_v\s*=\s*(\S+)", log)[1]) == pytest.approx(1.2)
    assert float(re.search(r"rst_v\s*=\s*(\S+)", log)[1]) == pytest.approx(1.2)
