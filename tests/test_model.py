"""The numpy model against hand calculations and second computations: a direct DFT of the code,
the gain Gavg*Ti/Ci, the sinc null, eq. 11, eq. 14, the load's memory, the carry-over and the
white noise of an integrator; and its refusals of bad tables."""

import json
import math

import numpy as np
import pytest

from eistapcells import dac, model, tffig

UNIT_S = 0.4e-6
CI_F = 10e-12
TW = dac.TW_S
N = dac.N_TAPS
# A Chebyshev-like code written out here, so that this file does not lean on coeffs.py.
CODE = np.array([1, 2, 4, 9, 16, 27, 42, 62, 87, 115, 145, 176, 204, 228, 246, 255,
                 255, 246, 228, 204, 176, 145, 115, 87, 62, 42, 27, 16, 9, 4, 2, 1])


def ideal(code=CODE, **kw):
    return model.tables_from_lines(code, UNIT_S * dac.LINE_UNITS, CI_F, **kw)


def dft(code, f):
    """Direct DFT of the code times the sinc of the Tw window: tap n's centre lies
    (N - n - 1/2)*Tw before the sample."""
    f = np.asarray(f, dtype=float)
    n = np.arange(N)
    acc = np.zeros(f.shape, dtype=complex)
    for k in n:
        acc += code[k] * np.exp(-2j * np.pi * f * (N - k - 0.5) * TW)
    return acc * TW * np.sinc(f * TW) * UNIT_S / CI_F


F_CHECK = np.array([10e3, 0.2e6, 0.43e6, 2.0e6, 5.01e6, 15.9e6, 16.1e6, 47.5e6])


def test_ideal_code_equals_direct_dft():
    h = model.response(ideal())(F_CHECK)
    ref = dft(CODE, F_CHECK)
    assert np.max(np.abs(h - ref) / np.abs(ref).max()) < 1e-9


def test_every_slot_is_the_same_when_the_tables_are():
    g = model.slot_responses(ideal(), F_CHECK)
    assert np.allclose(g, g[:, :1], rtol=1e-12, atol=0)
    assert model.spur_dbc(ideal()) < -200


def test_gain_of_a_constant_code_by_hand():
    code = np.full(N, 100)
    # Gavg*Ti/Ci = 100 * 0.4 uS * 2 us / 10 pF = 8, times the 2 us boxcar's sinc at 10 kHz.
    gain = tffig.gain_db(model.response(ideal(code)))
    assert gain == pytest.approx(20 * math.log10(8.0 * np.sinc(10e3 * 2e-6)), abs=1e-9)


def test_sinc_null_at_16_mhz():
    h = model.response(ideal())
    assert abs(h(np.array([16e6]))[0]) < 1e-12 * abs(h(np.array([10e3]))[0])
    assert abs(h(np.array([16.5e6]))[0]) > 1e-4 * abs(h(np.array([10e3]))[0])


@pytest.mark.parametrize("f_hz", [0.13e6, 0.37e6])
def test_cpar_term_is_eq14(f_hz):
    """Cpar shares each window's end voltage with the next: H/H_ideal = (1 - a)/(1 - a z^-1),
    a = Cpar/(Ci + Cpar), z^-1 one window (2 us) back: eq. 14 with the charge on Ci + Cpar."""
    cpar = 0.7e-12
    a = cpar / (CI_F + cpar)
    h = model.response(ideal(cpar_f=np.full((2, 2), cpar)))(np.array([f_hz]))[0]
    h0 = model.response(ideal())(np.array([f_hz]))[0]
    z1 = np.exp(-2j * np.pi * f_hz * dac.TI_S)
    assert h / h0 == pytest.approx((1 - a) / (1 - a * z1), rel=1e-9)


@pytest.mark.parametrize("tap", [3, 20])
def test_ro_loss_is_eq11(tap):
    """One tap on, every tap leaking: at DC its charge is eq. 11,
    gm*r*Ci*(1 - e^{-Tw/(r Ci)}) times e^{-Tw/(r_b Ci)} over each later tap b."""
    gm = np.zeros((2, 2, N))
    gm[:, :, tap] = 50e-6
    go = np.broadcast_to(np.linspace(1e-7, 4e-7, N), (2, 2, N))
    t = model.Tables(gm_s=gm, ci_f=np.full((2, 2, 2), CI_F), go_s=go)
    r = 1 / go[0, 0]
    q = 50e-6 * r[tap] * CI_F * (1 - math.exp(-TW / (r[tap] * CI_F)))
    for b in range(tap + 1, N):
        q *= math.exp(-TW / (r[b] * CI_F))
    v = model.response(t)(np.array([1e-3]))[0]
    assert abs(v) == pytest.approx(q / CI_F, rel=1e-9)


def test_readout_load_memory_of_a_node_never_reset():
    """Second review, case 2: Ci 10 pF, load 1 pF, node never reset: y = 0.909 x + 0.0909 y[-1]
    per path, 1.6 dB down at 0.25 MHz."""
    f = np.array([1.0, 0.25e6])
    load = dict(cload_f=np.full((2, 2), 1e-12), carry_out=np.ones((2, 2, 2)))
    ratio = model.response(ideal(**load))(f) / model.response(ideal())(f)
    k = CI_F / (CI_F + 1e-12)
    z1 = np.exp(-2j * np.pi * f * dac.TI_S)
    assert ratio == pytest.approx(k / (1 - (1 - k) * z1), rel=1e-9)
    assert 20 * np.log10(abs(ratio[1] / ratio[0])) == pytest.approx(-1.58, abs=0.01)
    # Reset with its cap, the load costs gain only.
    reset = model.response(ideal(cload_f=np.full((2, 2), 1e-12)))(f) / model.response(ideal())(f)
    assert reset == pytest.approx([k, k], rel=1e-9)


def test_carry_over_on_every_cap_is_an_iir_over_two_windows():
    r = 0.05
    f = np.array([0.1e6, 0.3e6])
    ratio = model.response(ideal(carry=np.full((2, 2, 2), r)))(f) / model.response(ideal())(f)
    z2 = np.exp(-2j * np.pi * f * 2 * dac.TI_S)
    assert ratio == pytest.approx(1 / (1 - r * z2), rel=1e-9)


def test_carry_over_on_one_cap_makes_the_quarter_rate_image():
    carry = np.zeros((2, 2, 2))
    carry[0, :, 1] = 0.05                     # path A, cap 2, both halves
    hm = model.harmonics(model.slot_responses(ideal(carry=carry), np.array([0.1e6])))[0]
    assert abs(hm[1]) > 1e-3 * abs(hm[0]) and abs(hm[2]) > 1e-3 * abs(hm[0])


def test_toggle_charge_at_dc_by_hand():
    code = np.zeros(N, dtype=int)
    code[10:14] = 16                           # segment 1 on for four taps: on at 10, off at 14
    edges = model.toggle_from_units(code, 1e-15, -2e-15)
    assert edges[0, 10] == pytest.approx(16e-15) and edges[0, 14] == pytest.approx(-32e-15)
    assert np.count_nonzero(edges[0]) == 2
    tog = np.broadcast_to(edges, (2, 2, N)).transpose(1, 0, 2).copy()
    h = model.response(ideal(code, toggle_c_per_v=tog))(np.array([1e-3]))[0]
    static = 16 * UNIT_S * 4 * TW / CI_F
    assert h.real == pytest.approx(static + (16e-15 - 32e-15) / CI_F, rel=1e-9)


def test_spur_of_unequal_paths_by_hand():
    line = np.tile(UNIT_S * dac.LINE_UNITS, (2, 2, 1)).astype(float)
    line[1] *= 1.02                            # path B 2% more gm
    t = model.tables_from_lines(CODE, line, CI_F)
    # Image / tone = (GA - GB)/(GA + GB) = 0.02/2.02.
    assert model.spur_dbc(t) == pytest.approx(20 * math.log10(0.02 / 2.02), abs=1e-6)


def test_white_current_noise_of_an_integrator_by_hand():
    """Each half integrates white noise S (A^2/Hz, one-sided) over Ti: variance S*Ti/(2 Ci^2);
    two halves, independent windows, samples at fs = 1 MHz: one-sided PSD 2*S*Ti/(Ci^2*fs)."""
    s = 1e-24
    src = [model.CurrentNoise(p, h, np.ones(N), s) for p in (0, 1) for h in (0, 1)]
    f = np.array([0.0123e6, 0.3e6])
    out = model.output_noise_psd(ideal(np.full(N, 100)), f, src, f_max_hz=400e6)
    assert out == pytest.approx(2 * s * dac.TI_S / (CI_F ** 2 * 1e6) * np.ones(2), rel=3e-4)


def test_input_noise_at_low_frequency_refers_back_to_itself():
    t = ideal()
    inp = [model.InputNoise(h, 1e-17) for h in (0, 1)]
    f = np.array([0.0123e6])
    out = model.output_noise_psd(t, f, (), inp)
    assert out[0] / abs(model.response(t)(f)[0]) ** 2 == pytest.approx(2e-17, rel=2e-3)


def test_noise_at_a_multiple_of_the_quarter_rate_is_refused():
    src = [model.CurrentNoise(0, 0, np.ones(N), 1e-24, 1e-20)]
    with pytest.raises(model.ModelError, match="multiple of fs/4"):
        model.output_noise_psd(ideal(), np.array([0.25e6]), src)


# --- Refusals ----------------------------------------------------------------------------------

def tables_dict():
    return {"gm_s": np.full((2, 2, N), 1e-5).tolist(), "ci_f": np.full((2, 2, 2), CI_F).tolist()}


def test_a_code_above_255_fails():
    with pytest.raises(dac.CodeError, match=r"code\[3\] = 256 is outside 0..255"):
        ideal(np.r_[CODE[:3], 256, CODE[4:]])


def test_a_negative_gm_fails():
    d = tables_dict()
    d["gm_s"][1][0][5] = -1e-6
    with pytest.raises(model.ModelError, match="gm_s: an entry is below 0"):
        model.Tables(**d)


def test_a_wrong_tap_count_fails():
    d = tables_dict()
    d["gm_s"] = np.full((2, 2, 31), 1e-5)
    with pytest.raises(model.ModelError, match=r"gm_s: shape \(2, 2, 31\), expected \(2, 2, 32\)"):
        model.Tables(**d)


def test_a_nan_fails():
    d = tables_dict()
    d["ci_f"][0][1][0] = float("nan")
    with pytest.raises(model.ModelError, match="ci_f: an entry is not finite"):
        model.Tables(**d)


def test_carry_of_one_fails():
    with pytest.raises(model.ModelError, match="carry: an entry is above"):
        ideal(carry=np.ones((2, 2, 2)))


def test_a_missing_table_fails(tmp_path):
    d = tables_dict()
    del d["ci_f"]
    path = tmp_path / "t.json"
    path.write_text(json.dumps(d))
    with pytest.raises(model.ModelError, match="the table ci_f is missing"):
        model.load_tables(path)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no table file"):
        model.load_tables(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"gm_s": [1, 2')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_tables(bad)
    unknown = tmp_path / "unknown.json"
    unknown.write_text(json.dumps(dict(tables_dict(), gm_us=[1])))
    with pytest.raises(model.ModelError, match="unknown table 'gm_us'"):
        model.load_tables(unknown)


def test_command_line_prints_the_figures_and_refuses_bad_input(tmp_path, capsys):
    path = tmp_path / "t.json"
    gm = np.broadcast_to(CODE * UNIT_S, (2, 2, N)).tolist()
    path.write_text(json.dumps({"gm_s": gm, "ci_f": np.full((2, 2, 2), CI_F).tolist(),
                                "prefilter_hz": 4.5e6, "r_fixed_ohm": "inf"}))
    assert model.main([str(path)]) == 0
    out = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["f3db_mhz", "gain_db", "stop_atten_db", "alias16_db", "alias32_db",
                     "spur_dbc"]
    assert model.main([str(tmp_path / "none.json")]) == 2
    assert "no table file" in capsys.readouterr().err


def test_share_of_a_constant_code_is_eq14_with_the_units_output_nodes():
    """Every tap k units of output capacitance co each, no edges: the node is Ci + k*co all the
    window and the units carry its end voltage into the next window, as Cpar does."""
    k, co = 100, 1e-15
    share = np.full((2, 2, N), k * co)
    t = ideal(np.full(N, k), share_f=share, share_on_f=np.zeros((2, 2, N)))
    f = np.array([1.0, 0.2e6])
    a = k * co / (CI_F + k * co)
    z1 = np.exp(-2j * np.pi * f * dac.TI_S)
    ratio = model.response(t)(f) / model.response(ideal(np.full(N, k)))(f)
    assert ratio == pytest.approx((1 - a) / (1 - a * z1), rel=1e-9)


def test_share_of_units_joining_mid_window_by_hand():
    """Segment 1 on in taps 5..9, segments 1 and 2 in taps 10..14: at DC the 16 units joining at
    tap 10 share the charge of the first 80 unit-taps, so V = 240 g Tw / (Ci + 32 co)."""
    code = np.zeros(N, dtype=int)
    code[5:10], code[10:15] = 16, 32
    co = 2e-15
    share, joined = model.share_from_units(code, co)
    assert joined[0, 5] == pytest.approx(16 * co) and joined[0, 10] == pytest.approx(16 * co)
    assert share[0, 12] == pytest.approx(32 * co) and np.count_nonzero(joined[0]) == 2
    pp = lambda x: np.broadcast_to(x[:, None, :], (2, 2, N)).copy()
    t = ideal(code, share_f=pp(share), share_on_f=pp(joined))
    v = model.response(t)(np.array([1e-3]))[0]
    assert v.real == pytest.approx(240 * UNIT_S * TW / (CI_F + 32 * co), rel=1e-9)


def test_more_joining_than_on_fails():
    with pytest.raises(model.ModelError, match="more capacitance joins"):
        ideal(share_f=np.zeros((2, 2, N)), share_on_f=np.full((2, 2, N), 1e-15))
