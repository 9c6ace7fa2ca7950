# ----------------------------------------------------------------------------
# tech.py  Layers and rules of IHP SG13G2 that the generators use
# ----------------------------------------------------------------------------
"""The layers and rules of IHP SG13G2 that the generators use, and nothing more.

Rule names and values are those of the kit's *SG13G2 Layout Rules* (Rev. 0.4, in the kit's
libs.doc), chapter 5 (physical layer design rules), as they also stand in the kit's Magic DRC
deck. Values are in um (areas in um^2).
"""

import math
import numbers

KIT = "ihp-sg13g2"

# Manufacturing grid: section 3.1 (grid rules).
GRID_UM = 0.005

# Magic layer names of the kit's technology file (ihp-sg13g2.tech) that the generators paint.
LAYERS = ("nwell", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
          "metal1", "metal2", "via1")

# The rules that the generators compute with; the other spacings of a cell are its own constants,
# each commented with the rules it serves, and the kit's DRC deck judges them all.
RULES = {
    "NW.c_encl_pdiff": 0.31,    # 5.1: N-well overlap of P-diffusion
    "NW.d_space_ndiff": 0.31,   # 5.1: N-well space to N+ diffusion outside it
    "NW.e_encl_ntap": 0.24,     # 5.1: N-well overlap of N-tap
    "pSD.j_nfet_ptap": 0.30,    # 5.10: pSD space to an NFET gate (pSD.i: enclosure of a PFET's)
    "M1.a_width": 0.16,         # 5.16: Metal1 width
    # Not a rule of the manual: the sign-off's notes ask for an n-tap at least 1 um wide (NBL.a).
    "ntap_min_width": 1.0,
}

# The device generator limits of the kit's Magic device Tcl (ihp-sg13g2-fet.tcl, mos_check):
# lmin 0.13, wmin 0.15 for sg13_lv_*; l and w below 29 um (tap distance); nf and m whole numbers.
MOS_LIMITS = {
    "sg13_lv_nmos": {"w_min": 0.15, "w_max": 29.0, "l_min": 0.13, "l_max": 29.0},
    "sg13_lv_pmos": {"w_min": 0.15, "w_max": 29.0, "l_min": 0.13, "l_max": 29.0},
}


def on_grid(value_um: float) -> bool:
    """True where a length sits on the manufacturing grid."""
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def snap(value_um: float) -> float:
    """Round a coordinate to the manufacturing grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 4)


def check_length(name: str, value, lo: float, hi: float) -> None:
    """Refuse a length (um) that is no finite number, lies outside lo..hi or is off the grid;
    the message names the parameter and the limit."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a finite number")
    if not lo <= value <= hi:
        raise ValueError(f"{name}: {value} um is outside {lo}..{hi} um")
    if not on_grid(value):
        raise ValueError(f"{name}: {value} um is off the {GRID_UM} um manufacturing grid")
