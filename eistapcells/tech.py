"""The layers and rules of IHP SG13G2 that the generators use, and nothing more.

Rule names and values are those of the kit's *SG13G2 Layout Rules* (Rev. 0.4, in the kit's
libs.doc), chapter 5 (physical layer design rules) and section 7.2 (latch-up), as they also stand
in the kit's Magic DRC deck. Values are in um (areas in um^2).
"""

KIT = "ihp-sg13g2"

# Manufacturing grid: section 3.1 (grid rules).
GRID_UM = 0.005

# Magic layer names of the kit's technology file (ihp-sg13g2.tech) used here.
LAYERS = ("nwell", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
          "metal1", "metal2", "metal3", "via1", "via2")

RULES = {
    # 5.1 NWell
    "NW.a_width": 0.62,
    "NW.c_encl_pdiff": 0.31,    # N-well overlap of P-diffusion
    "NW.d_space_ndiff": 0.31,   # N-diffusion spacing to N-well
    "NW.e_encl_ntap": 0.24,     # N-well overlap of N-tap
    "NW.f_space_ptap": 0.24,    # P-tap spacing to N-well
    # 5.5 Activ, 5.10 pSD
    "Act.a_width": 0.15,
    "Act.b_space": 0.21,
    "pSD.i_pfet_ntap": 0.30,    # pFET spacing to an n-tap
    "pSD.j_nfet_ptap": 0.30,    # nFET spacing to a p-tap
    "pSD.k_area": 0.25,
    # 5.14 Cont
    "Cnt.a_size": 0.16,
    "Cnt.b_space": 0.18,
    "Cnt.c_diff_encl": 0.07,
    # 5.16 Metal1
    "M1.a_width": 0.16,
    "M1.b_space": 0.18,
    "M1.d_area": 0.09,
    # 5.17 Metal(n=2-5)
    "M2.a_width": 0.20,
    "M2.b_space": 0.21,
    "M2.d_area": 0.144,
    # 5.19 Via1: a cut of 0.19, drawn in Magic as 0.20 (the deck adds M2.c = 0.005 a side)
    "V1.a_size": 0.19,
    "V1.b_space": 0.22,
    "V1.c1_m1_encl_end": 0.05,
    "M2.c1_encl_end": 0.05,
    # 7.2 Latch-up: no N+ diffusion in the p-well further than this from a substrate tie
    "LU.b_tie_distance": 20.0,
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
