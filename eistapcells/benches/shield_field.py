# ----------------------------------------------------------------------------
# shield_field.py  2-D field solve of the shielded line's coupling
# ----------------------------------------------------------------------------
import argparse
import math
import numbers
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from .. import tech
from ..cells import shieldline
from ..cells.shieldline import ShieldLineParams
from .figures import format_figures

EPS0_AF_UM = 8.8541878128           # vacuum permittivity, aF/um

# Kit stack file, and the dielectric whose bottom is the grounded substrate plane
ITF = Path("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
SUBSTRATE = "fox"

# Defaults and limits (um)
VICTIM_UM = 0.3
GRID_UM = 0.02
GRID_LIMITS = (0.01, 0.05)          # 4 steps across LINE_W at the coarse end
MARGIN_UM = 6.0
MARGIN_LIMITS = (2.0, 8.0)
FAR = ("ground", "open")
FIGURES = ("field_cpl_af_um", "field_cpl_bare_af_um", "field_ratio")


class FieldError(ValueError):
    """The stack file, the grid or the structure cannot give a field solution."""


# ---- Layer stack -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    """Heights in um above the grounded substrate plane."""
    conductors: dict      # lower-case name -> (bottom, top)
    dielectrics: tuple    # (bottom, top, relative permittivity), from the substrate up


_STATEMENT = re.compile(r"^(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^{}]*)\}$")
_SETTING = re.compile(r"^(\w+)=(\S+)$")
_IGNORED = ("TECHNOLOGY", "VIA")


def _positive(path, number: int, name: str, settings: dict, key: str) -> float:
    if key not in settings:
        raise FieldError(f"{path}: line {number}: {name} has no {key}")
    try:
        value = float(settings[key])
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise FieldError(f"{path}: line {number}: {name} {key}={settings[key]} is not a "
                         "positive number")
    return value


def read_stack(path) -> Stack:
    """Conductor and dielectric heights of an ITF file, whose layers are listed from the top
    down. A conductor's bottom is the top of the dielectric listed below it."""
    path = Path(path)
    if not path.is_file():
        raise FieldError(f"the stack file not found: {path}")
    layers = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("$") or line.split()[0] in _IGNORED:
            continue
        m = _STATEMENT.match(line)
        if not m:
            raise FieldError(f"{path}: line {number}: not understood: {line!r}")
        kind, name, body = m.groups()
        settings = {}
        for word in body.split():
            setting = _SETTING.match(word)
            if not setting:
                raise FieldError(f"{path}: line {number}: not a KEY=value setting: {word!r}")
            settings[setting.group(1)] = setting.group(2)
        thickness = _positive(path, number, name, settings, "THICKNESS")
        er = _positive(path, number, name, settings, "ER") if kind == "DIELECTRIC" else None
        layers.append((kind, name, thickness, er))

    # Heights from the bottom of the listing
    z, conductors, dielectrics = 0.0, {}, []
    for kind, name, thickness, er in reversed(layers):
        if kind == "DIELECTRIC":
            dielectrics.append((name, z, z + thickness, er))
            z += thickness
        elif name.lower() in conductors:
            raise FieldError(f"{path}: conductor {name} is listed twice")
        else:
            conductors[name.lower()] = (z, z + thickness)
    bases = [bottom for name, bottom, _, _ in dielectrics if name == SUBSTRATE]
    if len(bases) != 1:
        raise FieldError(f"{path}: {len(bases)} dielectrics named {SUBSTRATE}, one expected "
                         "(the substrate plane is placed at its bottom)")
    base = bases[0]
    return Stack({name: (bottom - base, top - base) for name, (bottom, top) in conductors.items()},
                 tuple((bottom - base, top - base, er) for _, bottom, top, er in dielectrics
                       if top > base))


def kit_itf() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FieldError("PDK_ROOT is not set, so the kit's stack file cannot be found")
    return Path(root, tech.KIT, ITF)


def row_permittivity(stack: Stack, z: np.ndarray) -> tuple:
    """Arithmetic and harmonic means of the permittivity over each interval of z, for the flux
    along and across the layers."""
    step = np.diff(z)
    along = np.zeros_like(step)
    across = np.zeros_like(step)
    top = stack.dielectrics[-1][1]
    if z[-1] > top + 1e-9:
        raise FieldError(f"the solve reaches {z[-1]:.3f} um, above the stack's top at "
                         f"{top:.3f} um")
    # The lowest row may dip under the substrate plane by half a step; it takes the lowest
    # dielectric there.
    layers = [(min(bottom, z[0]) if k == 0 else bottom, top_, er)
              for k, (bottom, top_, er) in enumerate(stack.dielectrics)]
    for bottom, top_, er in layers:
        overlap = np.clip(np.minimum(z[1:], top_) - np.maximum(z[:-1], bottom), 0.0, None)
        along += overlap * er
        across += overlap / er
    return along / step, step / across


# ---- Cross-section ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Conductor:
    name: str
    y0: float
    y1: float
    z0: float
    z1: float


class _Section:
    """Takes the place of the Magic script in shieldline.draw and keeps what it paints."""

    def __init__(self):
        self.shapes = []

    def comment(self, text: str) -> None:
        pass

    def paint(self, layer: str, r) -> None:
        self.shapes.append((layer, r))


def cross_section(p: ShieldLineParams, stack: Stack) -> list:
    """The conductors of the cell cut between its vias, the line first."""
    section = _Section()
    labels = shieldline.draw(section, p)
    for layer in (p.layer, p.plate_layer):
        if layer not in stack.conductors:
            raise FieldError(f"the stack has no conductor {layer}")

    def holds(r, name):
        return name in labels and r.y0 <= labels[name][0].y0 and labels[name][0].y1 <= r.y1

    line, victim, shields, plates = [], [], [], []
    for layer, r in section.shapes:
        if layer == p.via_layer:
            continue
        if layer == p.plate_layer:
            plates.append(r)
        elif layer != p.layer:
            raise FieldError(f"shieldline paints {layer}, which the section does not know")
        elif holds(r, "a"):
            line.append(r)
        elif holds(r, "victim"):
            victim.append(r)
        else:
            shields.append(r)
    if len(line) != 1 or len(victim) != 1:
        raise FieldError("the section needs exactly one line and one victim")

    def conductor(name, layer, r):
        bottom, top = stack.conductors[layer]
        return Conductor(name, r.y0, r.y1, bottom, top)

    out = [conductor("a", p.layer, line[0])]
    for k, r in enumerate(sorted(shields, key=lambda r: r.y0), start=1):
        out.append(conductor(f"shield{k}", p.layer, r))
    out += [conductor("plate", p.plate_layer, r) for r in plates]
    out.append(conductor("victim", p.layer, victim[0]))
    return out


# ---- Field solve -----------------------------------------------------------------------------

def _step(name: str, value, lo: float, hi: float) -> None:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise FieldError(f"{name}: {value!r} is not a finite number")
    if not lo <= value <= hi:
        raise FieldError(f"{name}: {value} um is outside {lo}..{hi} um")


def _index(x: float) -> int:
    return math.floor(x + 0.5 + 1e-9)


def maxwell(conductors: list, stack: Stack, grid_um: float = GRID_UM,
            margin_um: float = MARGIN_UM, far: str = "ground") -> np.ndarray:
    """Maxwell capacitance matrix in aF/um of the conductors, in their order, over a grounded
    substrate plane (z = 0), in a box margin_um beyond them that is grounded (far = "ground") or
    carries no flux (far = "open")."""
    _step("grid_um", grid_um, *GRID_LIMITS)
    _step("margin_um", margin_um, *MARGIN_LIMITS)
    if far not in FAR:
        raise FieldError(f"far: {far!r} is not one of {', '.join(FAR)}")
    h = grid_um

    # Grid, one node on the first conductor's lower-left corner
    y_ref, z_ref = conductors[0].y0, conductors[0].z0
    i_lo = math.floor((min(c.y0 for c in conductors) - margin_um - y_ref) / h)
    i_hi = math.ceil((max(c.y1 for c in conductors) + margin_um - y_ref) / h)
    j_lo = _index(-z_ref / h)
    j_hi = math.ceil((max(c.z1 for c in conductors) + margin_um - z_ref) / h)
    y = y_ref + h * np.arange(i_lo, i_hi + 1)
    z = z_ref + h * np.arange(j_lo, j_hi + 1)
    ny, nz = len(y), len(z)

    # Conductor nodes
    # Edges off the grid go to the nearest node, so a 0.49 um metal is 0.50 um thick at the
    # default step. Halving the step moves the bare coupling by about 1%.
    ground = len(conductors)
    owner = np.full((nz, ny), -1)
    owner[0, :] = ground
    if far == "ground":
        owner[-1, :] = owner[:, 0] = owner[:, -1] = ground
    for k, c in enumerate(conductors):
        i0, i1 = _index((c.y0 - y[0]) / h), _index((c.y1 - y[0]) / h)
        j0, j1 = _index((c.z0 - z[0]) / h), _index((c.z1 - z[0]) / h)
        if j0 < 1:
            raise FieldError(f"{c.name} reaches the substrate plane")
        taken = owner[j0:j1 + 1, i0:i1 + 1]
        if (taken >= 0).any():
            other = taken[taken >= 0].min()
            name = conductors[other].name if other < ground else "the substrate"
            raise FieldError(f"{c.name} and {name} share nodes at a {h} um grid")
        owner[j0:j1 + 1, i0:i1 + 1] = k
    owner = owner.ravel()

    # Edges, weighted by the permittivity they cross
    along, across = row_permittivity(stack, z)
    row_along = np.concatenate(([along[0] / 2], (along[:-1] + along[1:]) / 2, [along[-1] / 2]))
    column = np.ones(ny)
    column[[0, -1]] = 0.5
    node = np.arange(nz * ny).reshape(nz, ny)
    a = np.concatenate((node[:, :-1].ravel(), node[:-1, :].ravel()))
    b = np.concatenate((node[:, 1:].ravel(), node[1:, :].ravel()))
    g = np.concatenate((np.repeat(row_along, ny - 1), np.outer(across, column).ravel()))
    laplace = sparse.coo_matrix(
        (np.concatenate((g, g, -g, -g)), (np.concatenate((a, b, a, b)),
                                          np.concatenate((a, b, b, a)))),
        shape=(nz * ny, nz * ny)).tocsr()

    # One factorization for every conductor at 1 V
    free = np.flatnonzero(owner < 0)
    drive = np.zeros((nz * ny, ground))
    for k in range(ground):
        drive[owner == k, k] = 1.0
    rhs = -(laplace[free] @ drive)
    potential = drive.copy()
    potential[free] = spsolve(laplace[free][:, free].tocsc(), rhs,
                              permc_spec="MMD_AT_PLUS_A").reshape(len(free), -1)
    charge = laplace @ potential
    matrix = np.array([charge[owner == k].sum(axis=0) for k in range(ground)])
    return EPS0_AF_UM * matrix


# ---- Coupling --------------------------------------------------------------------------------

def structure(p: ShieldLineParams, stack: Stack, grid_um: float = GRID_UM,
              margin_um: float = MARGIN_UM) -> tuple:
    """Conductor names, the mean matrix of the two far boundaries, and the matrix of each."""
    conductors = cross_section(p, stack)
    bounds = {far: maxwell(conductors, stack, grid_um, margin_um, far) for far in FAR}
    # A grounded box takes flux that the open structure would send to the victim, and a box
    # without flux returns it, by close to the same amount. Their mean moves by 0.5% from a
    # 6 um margin to 8 um, where either alone is still 8 to 17% off.
    return [c.name for c in conductors], sum(bounds.values()) / len(bounds), bounds


def coupling(layer: str = "metal3", victim_um: float = VICTIM_UM, grid_um: float = GRID_UM,
             margin_um: float = MARGIN_UM, itf=None) -> dict:
    """Figures, and per structure its names, mean matrix and matrix of each far boundary."""
    stack = read_stack(itf if itf is not None else kit_itf())
    result = {key: structure(ShieldLineParams(layer=layer, victim_um=victim_um, bare=bare),
                             stack, grid_um, margin_um)
              for key, bare in (("shielded", False), ("bare", True))}
    shielded = -result["shielded"][1][0, -1]
    bare = -result["bare"][1][0, -1]
    if not bare > 0:
        raise FieldError(f"the bare structure gives {bare:.4g} aF/um of coupling, so no ratio")
    result["figures"] = {"field_cpl_af_um": shielded, "field_cpl_bare_af_um": bare,
                         "field_ratio": shielded / bare}
    return result


def matrix_text(title: str, names: list, matrix: np.ndarray, bounds: dict) -> str:
    width = max(10, max(len(n) for n in names) + 2)
    lines = [f"# {title}, aF/um",
             "#" + " " * (width - 1) + "".join(f"{n:>{width}}" for n in names)]
    for name, row in zip(names, matrix):
        lines.append(f"# {name:<{width - 2}}" + "".join(f"{v:>{width}.3f}" for v in row))
    lines.append(f"# {names[0]} to {names[-1]}: "
                 + ", ".join(f"{-m[0, -1]:.3f} ({far} box)" for far, m in bounds.items()))
    return "\n".join(lines) + "\n"


# ---- Command line ----------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        description="Coupling of the shielded line to a victim line from a 2-D field solve.")
    ap.add_argument("--layer", default="metal3", help=f"line layer: {', '.join(shieldline.STACK)}")
    ap.add_argument("--victim-um", dest="victim_um", type=float, default=VICTIM_UM,
                    help="victim line this far beyond the shield's outer edge")
    ap.add_argument("--grid-um", dest="grid_um", type=float, default=GRID_UM,
                    help=f"grid step, {GRID_LIMITS[0]}..{GRID_LIMITS[1]} um")
    ap.add_argument("--margin-um", dest="margin_um", type=float, default=MARGIN_UM,
                    help="far boundary this far beyond the conductors")
    ap.add_argument("--itf", type=Path, help="stack file (default the kit's sg13g2_typ.itf)")
    args = ap.parse_args(argv)
    try:
        result = coupling(args.layer, args.victim_um, args.grid_um, args.margin_um, args.itf)
    except ValueError as err:
        print(f"shield_field: {err}", file=sys.stderr)
        return 1
    for key in ("shielded", "bare"):
        sys.stdout.write(matrix_text(f"Maxwell capacitance, {key}", *result[key]))
    sys.stdout.write(format_figures(result["figures"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
