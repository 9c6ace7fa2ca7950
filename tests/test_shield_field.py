# ----------------------------------------------------------------------------
# test_shield_field.py  Field solve of the shielded line's cross-section
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.special import ellipk

from eistapcells.benches import shield_field as sf
from eistapcells.benches.figures import parse_figures
from eistapcells.cells import shieldline
from eistapcells.cells.shieldline import ShieldLineParams

UNIFORM = sf.Stack({}, ((0.0, 50.0, 4.1),))


@pytest.fixture(scope="module")
def default():
    return sf.coupling()


# ---- Stack file ------------------------------------------------------------------------------

def test_kit_stack_heights():
    stack = sf.read_stack(sf.kit_itf())
    # fox 0.4, nitride 0.04 and dummyOx 0.64 under Metal1, then ox1 0.92 and ox2..ox4 1.03 each
    assert stack.conductors["metal1"] == pytest.approx((1.08, 1.50))
    assert stack.conductors["metal2"] == pytest.approx((2.00, 2.49))
    assert stack.conductors["metal3"] == pytest.approx((3.03, 3.52))
    assert stack.conductors["metal5"] == pytest.approx((5.09, 5.58))
    assert stack.dielectrics[0] == pytest.approx((0.0, 0.4, 3.95))
    assert stack.dielectrics[1] == pytest.approx((0.4, 0.44, 6.5))


@pytest.mark.parametrize("marker, old, new, words", [
    ("CONDUCTOR Metal3 ", "THICKNESS=0.490", "THICKNESS=0.49O",
     "line 33: Metal3 THICKNESS=0.49O is not a positive number"),
    ("DIELECTRIC ox3 ", "ER=4.1", "ER=-4.1", "line 32: ox3 ER=-4.1 is not a positive number"),
    ("DIELECTRIC ox2 ", "ER=4.1", "", "line 34: ox2 has no ER"),
    ("CONDUCTOR Metal2 ", "CONDUCTOR", "CONDUKTOR", "line 35: not understood"),
    ("CONDUCTOR Metal1 ", "THICKNESS=0.420", "THICKNESS 0.420", "line 37: not a KEY=value"),
    ("DIELECTRIC fox ", "fox", "fix", "0 dielectrics named fox"),
    ("CONDUCTOR Metal4 ", "Metal4", "Metal3", "conductor Metal3 is listed twice"),
])
def test_garbled_stack_file_fails(tmp_path, marker, old, new, words):
    lines = sf.kit_itf().read_text().splitlines()
    [number] = [k for k, line in enumerate(lines) if line.startswith(marker)]
    lines[number] = lines[number].replace(old, new)
    path = tmp_path / "garbled.itf"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sf.FieldError, match=words):
        sf.read_stack(path)


def test_missing_stack_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(sf.FieldError, match="not found"):
        sf.read_stack(tmp_path / "none.itf")
    assert sf.main(["--itf", str(tmp_path / "none.itf")]) == 1
    assert "not found" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sf.FieldError, match="PDK_ROOT"):
        sf.coupling()


# ---- Solver ----------------------------------------------------------------------------------

def test_parallel_plate():
    width, gap = 50.0, 0.5
    plates = [sf.Conductor("lower", 0.0, width, 1.0, 1.5),
              sf.Conductor("upper", 0.0, width, 1.5 + gap, 2.0 + gap)]
    by_hand = sf.EPS0_AF_UM * 4.1 * width / gap
    for far in sf.FAR:
        matrix = sf.maxwell(plates, UNIFORM, grid_um=0.05, margin_um=2.0, far=far)
        print(f"{far}: {-matrix[0, 1]:.1f} aF/um against eps w / d = {by_hand:.1f} aF/um")
        assert -matrix[0, 1] == pytest.approx(by_hand, rel=0.03)


def test_matrix_is_a_maxwell_matrix(default):
    for key in ("shielded", "bare"):
        names, matrix, bounds = default[key]
        assert names[0] == "a" and names[-1] == "victim"
        for m in (matrix, *bounds.values()):
            assert np.allclose(m, m.T, rtol=1e-6, atol=1e-6)
            assert (m - np.diag(np.diag(m)) <= 1e-9).all()
            assert (m.sum(axis=1) > 0).all()
    assert default["shielded"][0] == ["a", "shield1", "shield2", "plate", "victim"]


def test_mean_lies_between_the_far_boundaries(default):
    for key in ("shielded", "bare"):
        _, matrix, bounds = default[key]
        assert -bounds["ground"][0, -1] < -matrix[0, -1] < -bounds["open"][0, -1]


def test_far_boundary_is_far_enough(default):
    wider = sf.coupling(margin_um=sf.MARGIN_LIMITS[1])
    for name in ("field_cpl_af_um", "field_cpl_bare_af_um"):
        near, far = default["figures"][name], wider["figures"][name]
        print(f"{name}: {near:.3f} at {sf.MARGIN_UM} um margin, {far:.3f} at "
              f"{sf.MARGIN_LIMITS[1]} um")
        assert abs(near / far - 1) < 0.02


@pytest.mark.parametrize("conductors, words", [
    ([sf.Conductor("a", 0.0, 0.2, 1.0, 1.5), sf.Conductor("b", 0.21, 0.4, 1.0, 1.5)],
     "b and a share nodes"),
    ([sf.Conductor("a", 0.0, 0.2, 1.0, 1.5), sf.Conductor("b", 0.4, 0.6, 0.01, 0.5)],
     "b reaches the substrate"),
])
def test_conductors_the_grid_cannot_hold(conductors, words):
    with pytest.raises(sf.FieldError, match=words):
        sf.maxwell(conductors, UNIFORM, grid_um=0.05, margin_um=2.0)


def test_solve_above_the_stack_fails():
    thin = sf.Stack({}, ((0.0, 3.0, 4.1),))
    with pytest.raises(sf.FieldError, match="above the stack's top"):
        sf.maxwell([sf.Conductor("a", 0.0, 0.2, 1.0, 1.5)], thin, grid_um=0.05, margin_um=2.0)


# ---- Coupling --------------------------------------------------------------------------------

def test_bare_coupling_against_hand_estimate(default):
    # Parallel plate plus the fringe of two thin coplanar strips, as in test_shieldline.py
    eps = 8.854e-18 * 4.1
    thickness, width = 0.49, shieldline.LINE_W
    p = ShieldLineParams(victim_um=0.3)
    space = p.shields_um + p.victim_um - (p.shield_w_um + shieldline.SHIELD_GAP + width)
    k = space / (space + 2 * width)
    fringe = eps * ellipk(1 - k * k) / ellipk(k * k)
    estimate_af_um = (eps * thickness / space + fringe) * 1e18
    field = default["figures"]["field_cpl_bare_af_um"]
    print(f"bare: {field:.2f} aF/um from the field solve, {estimate_af_um:.2f} aF/um by estimate")
    assert 0.5 < field / estimate_af_um < 2.0


def test_shielded_below_bare_and_grid_halved(default):
    figures = default["figures"]
    assert 0 < figures["field_cpl_af_um"] < figures["field_cpl_bare_af_um"]
    assert figures["field_ratio"] == pytest.approx(
        figures["field_cpl_af_um"] / figures["field_cpl_bare_af_um"])

    stack = sf.read_stack(sf.kit_itf())
    _, matrix, _ = sf.structure(ShieldLineParams(victim_um=0.3), stack, grid_um=sf.GRID_UM / 2)
    fine = -matrix[0, -1]
    print(f"shielded: {figures['field_cpl_af_um']:.3f} aF/um at {sf.GRID_UM} um, "
          f"{fine:.3f} aF/um at {sf.GRID_UM / 2} um")
    assert abs(figures["field_cpl_af_um"] / fine - 1) < 0.10


# ---- Refusals --------------------------------------------------------------------------------

@pytest.mark.parametrize("kwargs, words", [
    ({"grid_um": 0.00999}, "grid_um: 0.00999 um is outside 0.01..0.05 um"),
    ({"grid_um": 0.05001}, "grid_um: 0.05001 um is outside 0.01..0.05 um"),
    ({"grid_um": float("nan")}, "grid_um: nan is not a finite number"),
    ({"grid_um": True}, "grid_um: True is not a finite number"),
    ({"margin_um": 1.99}, "margin_um: 1.99 um is outside 2.0..8.0 um"),
    ({"margin_um": 8.01}, "margin_um: 8.01 um is outside 2.0..8.0 um"),
    ({"layer": "metal6"}, "layer: 'metal6' is not one of"),
    ({"layer": "metal1"}, "layer: 'metal1' is not one of"),
    ({"victim_um": 0.205}, "victim_um"),
])
def test_refusals(kwargs, words):
    with pytest.raises(ValueError, match=words):
        sf.coupling(**kwargs)


def test_limits_themselves_pass():
    for margin in sf.MARGIN_LIMITS:
        figures = sf.coupling(grid_um=sf.GRID_LIMITS[1], margin_um=margin)["figures"]
        assert 0 < figures["field_ratio"] < 1


def test_unknown_far_boundary_is_refused():
    with pytest.raises(sf.FieldError, match="far: 'closed'"):
        sf.maxwell([sf.Conductor("a", 0.0, 0.2, 1.0, 1.5)], UNIFORM, far="closed")


def test_command_line(capsys):
    assert sf.main(["--grid-um", str(sf.GRID_LIMITS[1]), "--layer", "metal2"]) == 0
    figures = parse_figures(capsys.readouterr().out, sf.FIGURES)
    assert 0 < figures["field_ratio"] < 1
    assert sf.main(["--layer", "metal6"]) == 1
    assert "metal6" in capsys.readouterr().err
    assert sf.main(["--grid-um", "0.1"]) == 1
    assert "grid_um" in capsys.readouterr().err
