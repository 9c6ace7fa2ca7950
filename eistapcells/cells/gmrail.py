# ----------------------------------------------------------------------------
# gmrail.py  Constant-gm replica regulator that makes VDDG
# ----------------------------------------------------------------------------
"""gmrail: the constant-gm replica regulator that makes VDDG, the rail of the gm arrays
(architecture D1).

    replica   p -[XA: stage_n units]- y -[XB: stage_n units]- z, each stage loaded by bar_n rppd
              bars in series to vmid; banks of bank_n self-biased units hold vmid, vref and p
    amplifier PMOS pair (z against p's mirror), cascoded NMOS mirror, cap_cmim from o1 to vss,
              an NMOS transconductor into the PMOS diode that the pass device XMP mirrors
    bias      a beta multiplier (constant gm): the PMOS diode XMB1 (nb) mirrored by XMBP2 into
              the NMOS diode XMBN1 (nbn), and XMBN2, wider, from nb onto bbar_n rppd bars in
              series to vss (nrs); XMSB pulls nb down while the start-up's s is high, which
              starts it. XMD2 (gate nb) feeds p a small current from vdd, so that p's offset
              holds while vddg is low
    start-up  a detector on vddg (two long PMOS in series from vdd_su, net s1, against an
              NMOS), an inverter, a kick from vdd_su into vddg

Every unit is gmcell_steer with en = vdd, enb = vss and its vddg pin on vsen. Three n-well
potentials: vdd (bias, amplifier, pass device, XMD2), vdd_su (start-up PMOS) and vsen (XMD, the
units).

Layout (157.41 x 99.56 um at the defaults): on the left the bias's bbar_n rppd bars, then the
replica's 2 bar_n, side by side, one generator call each; to their right, from the bottom, the
amplifier's, start-up's and bias's NMOS, the PMOS on vdd (XMP one generator call of mp_nf
fingers), XMD on vsen beside the start-up PMOS on vdd_su, and the units as gmcell_steer
instances in two columns of mirrored pairs; the cap_cmim right of the rows beside it. Each row has its tap strip under it and a
routing channel above it; pins drop on Metal3 (vertical) to a Metal4 trunk a net (horizontal).
Magic writes the rppd without EXTBlock (111/0): add_extblock puts it into the GDS afterwards
(the Makefile's gmrail_POST).
Ports: vdd vss vddg vsen vref vdd_su, labelled on metal in the top cell; the nets of PROBES are
labelled too.

    python3 -m eistapcells.cells.gmrail --cell gmrail --out gmrail.tcl --gds gmrail.gds \
        --lef gmrail.lef [--stage-n 8 --bar-l-um 97.4 --bbar-n 12 ...]
    python3 -m eistapcells.cells.gmrail --extblock gmrail.gds     # after Magic has run
"""

import argparse
import math
import numbers
import re
import sys
import tempfile
from dataclasses import dataclass, fields

from .. import kitgeom, tech
from ..magic import MagicScript, Rect
from . import gmcell, gmcell_steer
from .gmcell_steer import GmSteerParams

PORTS = ("vdd", "vss", "vddg", "vsen", "vref", "vdd_su")
# Internal nets that a bench may probe: labelled (not as ports) in the top cell.
PROBES = ("vmid", "p", "y", "z", "o1", "pg", "s", "k")

# The kit's generator limits of the passives: rppd (ihp-sg13g2-res.tcl, rppd_defaults: wmin and
# lmin 0.5 um, no maximum) and cap_cmim (ihp-sg13g2-cap.tcl, cap_cmim_defaults: 2 to 30 um).
RPPD_LIMITS = {"w_min": 0.5, "l_min": 0.5}
CMIM_LIMITS = {"min": 2.0, "max": 30.0}

# The pass device is one generator call of mp_nf fingers with every gate contact on top; under
# this length the contacts of neighbouring fingers come within M1.b (0.2 um does, 0.25 does not).
MP_L_MIN = 0.25

PMOS = ("mb1", "mbp2", "mt", "m1", "mcp", "m7", "mp", "md", "md2", "ms1", "ms1b", "ms3", "mk")
NMOS = ("mbn1", "mbn2", "msb", "m3", "m3c", "mcn", "m6", "ms2", "ms4")
COUNTS = ("stage_n", "bank_n", "bar_n", "bbar_n", "mp_nf", "md_m")
# The rppd sizes: the replica's bars (bar_) and the bias's (bbar_).
BARS = ("bar_w_um", "bar_l_um", "bbar_w_um", "bbar_l_um")


def _number(name: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a finite number")


def _within(name: str, value: float, lo: float, hi: float | None, what: str) -> None:
    if value < lo or (hi is not None and value > hi):
        rng = f"{lo}..{hi} um" if hi is not None else f"at least {lo} um"
        raise ValueError(f"{name}: {value} um is outside the kit's range {rng} for {what}")
    if not tech.on_grid(value):
        raise ValueError(f"{name}: {value} um is off the {tech.GRID_UM} um manufacturing grid")


def check_params(p) -> None:
    """Refuse another kit, a count that is no whole number from 1, and a size (um) that is no
    finite number, off the grid or outside the kit's generator limits; each message names the
    parameter and the limit."""
    if p.kit != tech.KIT:
        raise ValueError(f"kit: {p.kit!r} is not supported; only {tech.KIT} is")
    for f in fields(p):
        name, value = f.name, getattr(p, f.name)
        if name == "kit":
            continue
        if name in COUNTS:
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
                raise ValueError(f"{name}: {value!r} must be a whole number of at least 1")
            continue
        _number(name, value)
        if name in BARS:
            key = "w_min" if name.endswith("_w_um") else "l_min"
            _within(name, value, RPPD_LIMITS[key], None, "rppd")
        elif name == "cap_um":
            _within(name, value, CMIM_LIMITS["min"], CMIM_LIMITS["max"], "cap_cmim")
        else:
            dev = name.split("_")[0]
            model = "sg13_lv_pmos" if dev in PMOS else "sg13_lv_nmos"
            lim = tech.MOS_LIMITS[model]
            lo, hi = (lim["w_min"], lim["w_max"]) if name.endswith("_w_um") \
                else (lim["l_min"], lim["l_max"])
            _within(name, value, lo, hi, model)
    if p.mp_nf > 1 and p.mp_l_um < MP_L_MIN:
        raise ValueError(f"mp_l_um: {p.mp_l_um} um is under {MP_L_MIN} um, where the gate "
                         f"contacts of the pass device's {p.mp_nf} fingers would touch (M1.b)")


@dataclass(frozen=True)
class GmRailParams:
    """Counts, and device sizes in um. Defaults: the regulator as first sized (D1)."""
    stage_n: int = 8          # replica units a stage (XA, XB)
    bank_n: int = 4           # units of each self-biased bank (XM on vmid, XR on vref, XP on p)
    bar_n: int = 6            # rppd bars in series that load a stage
    bar_w_um: float = 0.5
    bar_l_um: float = 97.4
    cap_um: float = 18.3      # side of the square compensation cap XCC
    mp_nf: int = 20           # fingers of the pass device XMP
    mp_w_um: float = 5.0      # a finger
    mp_l_um: float = 0.5
    mb1_w_um: float = 0.5     # bias: PMOS diode XMB1 (nb), mirrored by XMBP2 into nbn
    mb1_l_um: float = 4.0
    mbp2_w_um: float = 0.5
    mbp2_l_um: float = 4.0
    mbn1_w_um: float = 0.5    # bias: NMOS diode XMBN1 (nbn)
    mbn1_l_um: float = 4.0
    mbn2_w_um: float = 2.0    # bias: XMBN2 from nb onto the bias bars, gate nbn
    mbn2_l_um: float = 4.0
    bbar_n: int = 12          # bias: rppd bars in series from XMBN2's source (nrs) to vss
    bbar_w_um: float = 0.5
    bbar_l_um: float = 97.4
    msb_w_um: float = 0.15    # start-up of the bias: XMSB pulls nb down while s is high
    msb_l_um: float = 1.0
    mt_w_um: float = 1.0      # amplifier tail
    mt_l_um: float = 8.0
    m1_w_um: float = 8.0      # input pair XM1, XM2
    m1_l_um: float = 4.0
    m3_w_um: float = 0.5      # mirror XM3, XM4
    m3_l_um: float = 4.0
    m3c_w_um: float = 0.5     # cascodes XM3C, XM4C
    m3c_l_um: float = 2.0
    mcp_w_um: float = 0.5     # cascode bias XMCP into the diode XMCN
    mcp_l_um: float = 8.0
    mcn_w_um: float = 0.15
    mcn_l_um: float = 20.0
    m6_w_um: float = 0.5      # second stage XM6 into the diode XM7
    m6_l_um: float = 4.0
    m7_w_um: float = 1.0
    m7_l_um: float = 0.5
    md_m: int = 4             # XMD: p to vsen, gate vmid
    md_w_um: float = 0.15
    md_l_um: float = 12.0
    md2_w_um: float = 0.15    # XMD2: vdd to p, gate nb: p's offset holds while vddg is low
    md2_l_um: float = 14.0
    ms1_w_um: float = 0.15    # start-up: detector XMS1, XMS2; inverter XMS3, XMS4; kick XMK
    ms1_l_um: float = 29.0
    ms1b_w_um: float = 0.15   # XMS1B: the detector's pull-up in series with XMS1 (net s1)
    ms1b_l_um: float = 29.0
    ms2_w_um: float = 0.15
    ms2_l_um: float = 2.0
    ms3_w_um: float = 0.15
    ms3_l_um: float = 1.0
    ms4_w_um: float = 0.15
    ms4_l_um: float = 1.0
    mk_w_um: float = 1.0
    mk_l_um: float = 0.5
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    def mos(self, dev: str) -> tuple:
        """(model, w_um, l_um) of a MOS size group."""
        model = "sg13_lv_pmos" if dev in PMOS else "sg13_lv_nmos"
        return model, getattr(self, f"{dev}_w_um"), getattr(self, f"{dev}_l_um")

    def units(self) -> dict:
        """The gmcell_steer groups: name -> (in, out, count); out is also dump."""
        return {"XA": ("p", "y", self.stage_n), "XB": ("y", "z", self.stage_n),
                "XM": ("vmid", "vmid", self.bank_n), "XR": ("vref", "vref", self.bank_n),
                "XP": ("p", "p", self.bank_n)}

    def devices(self) -> dict:
        """The schematic: name -> (model, {pin: net}, {param: value}); sizes in um, m the count.
        MOS pins d g s b; rppd p m and its body b; cap_cmim c0 (top plate) c1."""
        devs = {}

        def mos(name, dev, d, g, s, b, m=1):
            model, w, l = self.mos(dev)
            devs[name] = (model, {"d": d, "g": g, "s": s, "b": b}, {"w_um": w, "l_um": l, "m": m})

        mos("XMB1", "mb1", "nb", "nb", "vdd", "vdd")
        mos("XMBP2", "mbp2", "nbn", "nb", "vdd", "vdd")
        mos("XMBN1", "mbn1", "nbn", "nbn", "vss", "vss")
        mos("XMBN2", "mbn2", "nb", "nbn", "nrs", "vss")
        nodes = self.bias_nodes()
        for i in range(self.bbar_n):
            devs[f"XRBB{i + 1}"] = ("rppd", {"p": nodes[i], "m": nodes[i + 1], "b": "vss"},
                                    {"w_um": self.bbar_w_um, "l_um": self.bbar_l_um, "m": 1,
                                     "b": 0})
        mos("XMT", "mt", "tail", "nb", "vdd", "vdd")
        mos("XM1", "m1", "d1", "p", "tail", "vdd")
        mos("XM2", "m1", "o1", "z", "tail", "vdd")
        mos("XM3", "m3", "s3", "d1", "vss", "vss")
        mos("XM4", "m3", "s4", "d1", "vss", "vss")
        mos("XM3C", "m3c", "d1", "vcn", "s3", "vss")
        mos("XM4C", "m3c", "o1", "vcn", "s4", "vss")
        mos("XMCP", "mcp", "vcn", "nb", "vdd", "vdd")
        mos("XMCN", "mcn", "vcn", "vcn", "vss", "vss")
        devs["XCC"] = ("cap_cmim", {"c0": "o1", "c1": "vss"},
                       {"w_um": self.cap_um, "l_um": self.cap_um, "m": 1})
        mos("XM6", "m6", "pg", "o1", "vss", "vss")
        mos("XM7", "m7", "pg", "pg", "vdd", "vdd")
        mos("XMP", "mp", "vddg", "pg", "vdd", "vdd", m=self.mp_nf)
        for stage, top, pre in (("XA", "y", "ya"), ("XB", "z", "zb")):
            nodes = [top] + [f"{pre}{i}" for i in range(1, self.bar_n)] + ["vmid"]
            devs[stage] = ("gmcell_steer", self._unit_pins(*self.units()[stage][:2]),
                           {"m": self.units()[stage][2]})
            for i in range(self.bar_n):
                devs[f"XR{stage[1]}{i + 1}"] = ("rppd", {"p": nodes[i], "m": nodes[i + 1],
                                                         "b": "vss"},
                                                {"w_um": self.bar_w_um, "l_um": self.bar_l_um,
                                                 "m": 1, "b": 0})
        for bank in ("XM", "XR", "XP"):
            i_net, o_net, n = self.units()[bank]
            devs[bank] = ("gmcell_steer", self._unit_pins(i_net, o_net), {"m": n})
        mos("XMD", "md", "p", "vmid", "vsen", "vsen", m=self.md_m)
        mos("XMD2", "md2", "p", "nb", "vdd", "vdd")
        mos("XMS1", "ms1", "s", "vddg", "s1", "vdd_su")
        mos("XMS1B", "ms1b", "s1", "vddg", "vdd_su", "vdd_su")
        mos("XMS2", "ms2", "s", "vddg", "vss", "vss")
        mos("XMS3", "ms3", "k", "s", "vdd_su", "vdd_su")
        mos("XMS4", "ms4", "k", "s", "vss", "vss")
        mos("XMK", "mk", "vddg", "k", "vdd_su", "vdd_su")
        mos("XMSB", "msb", "nb", "s", "vss", "vss")
        return devs

    def bias_nodes(self) -> list:
        """The bias bars' chain, from XMBN2's source to vss."""
        return ["nrs"] + [f"nrs{i}" for i in range(1, self.bbar_n)] + ["vss"]

    @staticmethod
    def _unit_pins(i_net: str, o_net: str) -> dict:
        return {"in": i_net, "out": o_net, "dump": o_net, "en": "vdd", "enb": "vss",
                "vddg": "vsen", "vss": "vss"}


def add_arguments(ap: argparse.ArgumentParser) -> None:
    """One option a parameter of GmRailParams (--stage-n, --bar-l-um, ...), with its default."""
    for f in fields(GmRailParams):
        kind = str if f.name == "kit" else int if f.name in COUNTS else float
        ap.add_argument("--" + f.name.replace("_", "-"), dest=f.name, type=kind, default=f.default)


def from_arguments(args) -> GmRailParams:
    return GmRailParams(**{f.name: getattr(args, f.name) for f in fields(GmRailParams)})


# ---------------------------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------------------------

# Upper metals and vias that the routing paints besides tech.LAYERS (Magic names of the kit's
# technology file): Metal3 runs vertical, Metal4 horizontal; Metal5 to TopMetal1 reach the cap.
ROUTE_LAYERS = ("metal3", "metal4", "metal5", "metal6", "via2", "via3", "via4", "via5")

# Lengths (um), each from the rule it serves (SG13G2 Layout Rules, chapter 5).
VIA = 0.2              # a via region: one 0.19 um cut with Magic's 0.005 um border (V1.a .. V3.a)
ENDCAP = 0.05          # metal endcap over a cut (M1.c1, M2.c1, M3.c1)
LINE = 0.2             # Metal2..Metal4 width (M2.a)
PITCH = 0.5            # Metal3 and Metal4 line to line: 0.2 + 0.21 (M2.b) with some air
PAD_AREA = 0.15        # a lone Metal2..Metal4 pad at least 0.144 um^2 (M2.d)
CONT = 0.13            # half the Metal1 over a diffusion contact (0.26 um)
SD_GAP = gmcell.SD_GAP  # contact to contact between devices in a row
TAP_H = 0.4            # a tap strip's diffusion height (pSD.k with its length)
PIN_DROP = 0.3         # a contact's Via1 under its centre: its Metal2 0.31 um under the gate's
# Diffusion to the row's tap strip: pSD.j (0.30) for NMOS, pSD.i and pSD.d1 for PMOS, and room for
# the pins' Metal1 (PIN_DROP) above the strip's Metal1 (M1.b).
NTAP_GAP = 0.5
PTAP_GAP = 0.5
WELL_TAP = 0.24        # NW.e: n-well over an n-tap
WELL_GAP = 1.0         # n-well to an n-well of another net (NW.b 0.62) and to N+ (NW.d), with air
UNIT_GAP = 0.6         # column of units to column (their routing lines, M3.b)
LU_REACH = 18.0        # diffusion at most this far from a row's tap strip (LU.a, LU.b: 20 um)
EDGE = 0.3             # drawn shapes to the cell's box: SalBlock (Sal.c 0.2), EXTBlock (0.18)


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _box(x, y, hw, hh) -> Rect:
    return _r(x - hw, y - hh, x + hw, y + hh)


class Script(MagicScript):
    """A MagicScript that also paints the routing's upper layers and places subcells."""

    def paint(self, layer: str, r: Rect) -> None:
        if layer in ROUTE_LAYERS:
            self.lines += [self._box(r), f"paint {layer}"]
            self.extent.append(r)
        else:
            super().paint(layer, r)

    def subcell(self, cell: str, inst: str, x0: float, y0: float, w: float, h: float,
                flip: bool = False) -> None:
        """Place a cell with its bounding box's lower-left at (x0, y0), mirrored top to bottom
        when flip."""
        at = f"{tech.snap(x0)}um {tech.snap(y0)}um"
        self.lines += [f"box {at} {at}", f"getcell {cell}" + (" v" if flip else ""),
                       f"identify {inst}"]
        self.extent.append(_r(x0, y0, x0 + w, y0 + h))

    def gencell(self, gen: str, inst: str, x0: float, y0: float, params: dict, w: float,
                h: float) -> None:
        """A kit generator call (any device, with its own parameters), lower-left at (x0, y0)."""
        self.device(gen, inst, x0, y0, params, size=(w, h))

    def expect(self, inst: str, label: str, x: float, y: float) -> None:
        self.expect_label(inst, label, x, y)


class Shapes:
    """What the routing paints, by net, so that spacing between nets is checked here before
    Magic runs (the kit's deck judges it all again)."""

    def __init__(self):
        self.items = []   # (layer, Rect, net)

    def add(self, layer: str, r: Rect, net: str | None) -> None:
        self.items.append((layer, r, net))

    def pairs(self, layers=("metal2", "metal3", "metal4"), space: float = 0.21):
        """Pairs of shapes on a layer closer than space: (layer, net, Rect, net, Rect, gap)."""
        for layer in layers:
            items = sorted((it for it in self.items if it[0] == layer), key=lambda it: it[1].x0)
            for i, (_, a, na) in enumerate(items):
                for _, b, nb in items[i + 1:]:
                    if b.x0 - a.x1 >= space:
                        break
                    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
                    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
                    gap = math.hypot(dx, dy)
                    if gap < space - 1e-6:
                        yield layer, na, a, nb, b, gap

    def conflicts(self) -> list:
        """Shapes of two nets closer than M2.b..M4.b, or touching; and shapes of one net with
        a gap under that between them that no third shape bridges (the deck sees a space)."""
        def touch(a: Rect, b: Rect) -> bool:
            return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1

        out = []
        for layer, na, a, nb, b, gap in self.pairs():
            if na != nb or na is None:
                out.append((layer, na, a, nb, b))
            elif gap > 1e-6 and not any(ly == layer and n == na and touch(c, a) and touch(c, b)
                                        for ly, c, n in self.items):
                out.append((layer, na, a, nb, b))
        return out

    def near_misses(self) -> list:
        """Shapes of one net with a gap under M2.b..M4.b, facing each other: (layer, net,
        the Rect that closes the gap)."""
        out = []
        for layer, na, a, nb, b, gap in self.pairs():
            if na != nb or na is None or gap <= 1e-6:
                continue
            x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            if x1 - x0 >= 0.2:      # one above the other
                out.append((layer, na, _r(x0, min(a.y1, b.y1), x1, max(a.y0, b.y0))))
            elif y1 - y0 >= 0.2:    # side by side
                out.append((layer, na, _r(min(a.x1, b.x1), y0, max(a.x0, b.x0), y1)))
        return out


@dataclass(frozen=True)
class Probed:
    """A generated device placed with its bounding box's lower-left at (0, 0); um."""
    width_um: float
    height_um: float
    labels: dict   # label -> (x, y)


def probe_labels(devices: dict) -> dict:
    """Draw each device {key: (generator, params, [labels])} once in Magic; return
    {key: Probed}. kitgeom.probe reads single-finger MOS; this reads the rppd array, the cap and
    the multi-finger pass device, whose terminals carry other labels."""
    with tempfile.TemporaryDirectory(prefix="eis_probe_") as tmp:
        tcl = ["units microns", "load probe_top -silent"]
        for i, (key, (gen, params, labels)) in enumerate(devices.items()):
            inst = f"p{i}"
            tcl += [f"box {i * 200}um 0um {i * 200}um 0um",
                    f"magic::gencell sg13g2::{gen} {inst} {kitgeom.gen_words(params)}",
                    f"select cell {inst}",
                    f"puts \"PROBE {key} bb [box values]\""]
            tcl += [f"findlabel {inst}/{lab}; puts \"PROBE {key} lab {lab} [box values]\""
                    for lab in labels]
        tcl += ["select clear", "quit -noprompt"]
        found, stderr = kitgeom.run_probe(tcl, tmp, 300)
    out = {}
    for key, (_, _, labels) in devices.items():
        bb, labs = None, {}
        for words in found.get(key, []):
            if words[0] == "bb":
                bb = [float(v) for v in words[1:5]]
            else:
                labs[words[1]] = [float(v) for v in words[2:6]]
        if bb is None or set(labs) != set(labels):
            raise RuntimeError(f"Magic drew no {key} with labels {labels}: {stderr[-400:]}")
        out[key] = Probed(round(bb[2] - bb[0], 4), round(bb[3] - bb[1], 4),
                          {k: (round(v[0] - bb[0], 4), round(v[1] - bb[1], 4))
                           for k, v in labs.items()})
    return out


def device_table(p: GmRailParams) -> dict:
    """The single-finger MOS generator calls (kitgeom.probe reads them): key -> (generator,
    params). Every gate contact faces up, so the rows' taps and pins can sit below."""
    table = {dev: (p.mos(dev)[0], gmcell.gen_params(*p.mos(dev)[1:], top=True))
             for dev in PMOS + NMOS if dev != "mp"}
    table["mp1"] = ("sg13_lv_pmos", gmcell.gen_params(p.mp_w_um, p.mp_l_um, top=True))
    return table


def _bar_call(w_um: float, l_um: float, nx: int) -> tuple:
    """An rppd array of nx bars: 'bar 0' for CntB.h1, no guard ring, no vias."""
    return ("rppd", {"w": w_um, "l": l_um, "m": 1, "nx": nx, "bar": 0, "guard": 0, "vias": 0},
            [f"R{e}_{i}" for e in (1, 2) for i in range(nx)] if nx > 1 else ["R1", "R2"])


def passive_table(p: GmRailParams) -> dict:
    """The other generator calls: the replica's rppd bars and the bias's (an array each), the
    cap ('guard 0': a guard ring would make it a cap_rfcmim) and the pass device's fingers;
    key -> (generator, params, labels)."""
    mp = gmcell.gen_params(p.mp_w_um, p.mp_l_um, top=True)
    mp["nf"] = p.mp_nf
    return {
        "bars": _bar_call(p.bar_w_um, p.bar_l_um, 2 * p.bar_n),
        "bias_bars": _bar_call(p.bbar_w_um, p.bbar_l_um, p.bbar_n),
        "cap": ("cap_cmim", {"w": p.cap_um, "l": p.cap_um, "m": 1, "guard": 0}, ["C1", "C2"]),
        "mp": ("sg13_lv_pmos", mp,
               [f"{'D' if k % 2 == 0 else 'S'}{k}" for k in range(p.mp_nf)]
               + [f"G{k}" for k in range(p.mp_nf)]),
    }


def unit_script() -> tuple:
    """The Tcl that draws gmcell_steer at its signed-off default size, up to its save (without
    quitting), its size (um) and its port rectangles {name: (layer, Rect)}."""
    up = GmSteerParams()
    text = gmcell_steer.layout_script(up, kitgeom.probe(gmcell_steer.device_table(up)))
    lines = text.rstrip("\n").split("\n")
    if lines[-1] != "quit -noprompt":
        raise RuntimeError("gmcell_steer's script no longer ends in 'quit -noprompt'")
    ports, box = {}, None
    for line in lines:
        m = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um$", line)
        if m:
            box = tuple(float(v) for v in m.groups())
        m = re.match(r"label (\S+) c (\S+)$", line)
        if m:
            ports[m.group(1)] = (m.group(2), _r(*box))
    if set(ports) != set(gmcell_steer.PORTS):
        raise RuntimeError(f"gmcell_steer's ports changed: {sorted(ports)}")
    size = max(r.x1 for _, r in ports.values()), max(r.y1 for _, r in ports.values())
    return "\n".join(lines[:-1]) + "\n", size, ports


@dataclass
class Pin:
    """A place where the router drops a Metal3 line to its net's trunk: Metal2 lies there (the
    router adds Via2), or Metal3 already (m3). xs: other places along a gate strip."""
    net: str
    x: float
    y: float
    m3: bool = False
    xs: tuple = ()
    strip: Rect | None = None   # a gate pin's Metal2, for a jog off it where no place is free


@dataclass
class Placed:
    """A single-finger MOS in a row: its lower-left, its probed geometry and its nets."""
    inst: str
    key: str
    x0: float
    y0: float
    g: object          # kitgeom.DeviceGeom
    left: str
    right: str
    gate: str

    def at(self, lab: str) -> tuple:
        return (tech.snap(self.x0 + self.g.labels[lab][0]),
                tech.snap(self.y0 + self.g.labels[lab][1]))

    def moved(self, r: Rect) -> Rect:
        return _r(r.x0 + self.x0, r.y0 + self.y0, r.x1 + self.x0, r.y1 + self.y0)

    def sd(self, t: str) -> Rect:
        return self.moved(self.g.sd_m1[t])

    def gate_m2(self) -> Rect:
        return self.moved(self.g.gate_m2)


class Board:
    """The drawing of gmrail: a Script, the shapes the routing checks, and the pins it routes."""

    def __init__(self, p: GmRailParams, geom: dict, probed: dict, unit: tuple, cell: str):
        self.p, self.geom, self.probed = p, geom, probed
        self.unit_tcl, self.unit_size, self.unit_ports = unit
        self.s = Script(cell)
        self.shapes = Shapes()
        self.pins = []
        self.labels = {}          # net -> (layer, Rect) for the top cell's labels
        self.count = {}           # units placed, by group
        self.table = device_table(p)
        # How many device terminals each net has (bodies aside): a net that a row's Metal1
        # joins whole needs no pin.
        self.uses = {}
        for model, pins, _ in p.devices().values():
            for pin, net in pins.items():
                if pin != "b":
                    self.uses[net] = self.uses.get(net, 0) + 1

    # -- painting -------------------------------------------------------------------------
    def paint(self, layer: str, r: Rect, net: str | None) -> Rect:
        self.s.paint(layer, r)
        if layer.startswith("metal"):
            self.shapes.add(layer, r, net)
        return r

    def via(self, n: int, x: float, y: float, net: str | None) -> None:
        """A via between metal n and n+1 at (x, y); the caller gives the metals their endcaps."""
        r = _box(x, y, VIA / 2, VIA / 2)
        self.s.paint(f"via{n}", r)
        self.shapes.add(f"metal{n}", r, net)
        self.shapes.add(f"metal{n + 1}", r, net)

    def vline(self, layer: str, x: float, y0: float, y1: float, net: str, ext: float = 0.15,
              w: float = LINE) -> Rect:
        """A vertical line between two via centres, ext beyond each (endcaps)."""
        lo, hi = min(y0, y1), max(y0, y1)
        return self.paint(layer, _r(x - w / 2, lo - ext, x + w / 2, hi + ext), net)

    def hline(self, layer: str, y: float, x0: float, x1: float, net: str, ext: float = 0.15,
              w: float = LINE) -> Rect:
        lo, hi = min(x0, x1), max(x0, x1)
        return self.paint(layer, _r(lo - ext, y - w / 2, hi + ext, y + w / 2), net)

    # -- devices in rows --------------------------------------------------------------------
    def row_place(self, items: list, x0: float, yb: float) -> list:
        """Single-finger devices left to right, boxes' bottoms at yb; items are (inst, key,
        left net, right net, gate net), or a number: that much more room between two."""
        devs, x, extra = [], None, 0.0
        for it in items:
            if isinstance(it, (int, float)):
                extra += it
                continue
            inst, key, left, right, gate = it
            g = self.geom[key]
            xd = x0 + g.labels["D"][0] if x is None else x + SD_GAP + extra
            extra = 0.0
            d = Placed(inst, key, tech.snap(xd - g.labels["D"][0]), tech.snap(yb), g, left,
                       right, gate)
            gen, params = self.table[key]
            self.s.device(gen, inst, d.x0, d.y0, params, size=(g.width_um, g.height_um))
            for lab in ("D", "S", "G"):
                self.s.expect(inst, lab, *d.at(lab))
            devs.append(d)
            x = d.at("S")[0]
        return devs

    def row(self, items: list, x0: float, yb: float, tap: str, strip_x0: float) -> dict:
        return self._wire_row(self.row_place(items, x0, yb), tap, strip_x0)

    def _w(self, d: Placed) -> float:
        return self.p.mos(d.key)[1] if d.key != "mp1" else self.p.mp_w_um

    def _diff_bottom(self, d: Placed) -> float:
        return d.at("D")[1] - self._w(d) / 2

    def tap_strip(self, tap: str, x0: float, x1: float, top: float, kind: str) -> Rect:
        """A tap strip (substrate tap for vss, n-tap otherwise) with its contacts and Metal1;
        returns its Metal1."""
        strip = _r(x0, top - TAP_H, x1, top)
        cy = tech.snap(top - TAP_H / 2)
        diff, cont = ("psubdiff", "psubdiffcont") if kind == "n" else ("nsubdiff",
                                                                        "nsubdiffcont")
        self.s.paint(diff, strip)
        self.s.paint(cont, _r(x0 + 0.07, cy - 0.08, x1 - 0.07, cy + 0.08))
        return self.paint("metal1", _r(x0 + 0.02, cy - 0.13, x1 - 0.02, cy + 0.13), tap)

    def _wire_row(self, devs: list, tap: str, strip_x0: float, extra_diff: list = (),
                  x_end: float | None = None) -> dict:
        """Adjacent contacts of one net joined on Metal1, contacts on the tap's net tied down to
        the tap strip, a pin on the others; gates of one net over a pinless contact bridged
        on Metal2. Returns {"devs", "strip", "top", "x1"}."""
        kind = "p" if self.table[devs[0].key][0].endswith("pmos") else "n"
        gap = NTAP_GAP if kind == "p" else PTAP_GAP
        bottoms = [self._diff_bottom(d) for d in devs] + list(extra_diff)
        top = tech.snap(min(bottoms) - gap)
        x1 = max([d.x0 + d.g.width_um for d in devs] + ([x_end] if x_end else []))
        strip_m1 = self.tap_strip(tap, strip_x0, tech.snap(x1 + 0.3), top, kind)
        # A second strip over a row whose diffusion reaches further than LU.a / LU.b's 20 um
        # from the first, joined to it on Metal1 at the row's left end.
        reach = max(self._diff_bottom(d) + self._w(d) for d in devs) - top
        strip2 = None
        if reach > LU_REACH:
            y2 = tech.snap(max(d.y0 + d.g.height_um for d in devs) + 0.5 + TAP_H)
            strip2 = self.tap_strip(tap, strip_x0, tech.snap(x1 + 0.3), y2, kind)
            self.paint("metal1", _r(strip_x0 + 0.02, strip_m1.y0, strip_x0 + 0.22, strip2.y1),
                       tap)
        # Contacts in order, each (device, side); runs of one net joined on Metal1.
        contacts = []
        for d in devs:
            contacts += [(d, "D", d.left), (d, "S", d.right)]
        groups, k = [], 0
        while k < len(contacts):
            grp = [contacts[k]]
            d, nxt = contacts[k][0], contacts[k + 1][0] if k + 1 < len(contacts) else None
            if k % 2 == 1 and nxt is not None and contacts[k + 1][2] == contacts[k][2] \
                    and nxt.x0 - (d.x0 + d.g.width_um) < 1.0:
                grp.append(contacts[k + 1])
                k += 1
            groups.append(grp)
            k += 1
        pinless = set()   # (device, side) of contacts with no Metal2 beside them
        for grp in groups:
            net = grp[0][2]
            rects = [d.sd(t) for d, t, _ in grp]
            if len(grp) == 2:
                # On the shorter contact's Metal1: the overlap of a 0.16 and a 0.36 um contact
                # alone is under M1.a.
                low = min(rects, key=lambda r: r.height)
                self.paint("metal1", _r(rects[0].x0, low.y0, rects[1].x1, low.y1), net)
            if net == tap:
                for r in rects:
                    self.paint("metal1", _r(r.x0, strip_m1.y1 - 0.05, r.x1, r.y0 + 0.05), net)
                pinless |= {(id(d), t) for d, t, _ in grp}
            elif len(grp) == self.uses.get(net, 0):
                pinless |= {(id(d), t) for d, t, _ in grp}   # a node of the row alone
            else:
                d, t, _ = grp[0]
                self.sd_pin(net, *d.at(t), d.sd(t))
        # Gate strips: bridged over a pinless contact between two gates of one net.
        strips = []
        for i, d in enumerate(devs):
            gm = d.gate_m2()
            if strips and strips[-1][0] == d.gate and (id(devs[i - 1]), "S") in pinless \
                    and (id(d), "D") in pinless and abs(strips[-1][1].y0 - gm.y0) < 1e-6 \
                    and abs(strips[-1][1].y1 - gm.y1) < 1e-6:
                prev = strips[-1][1]
                self.paint("metal2", _r(prev.x1 - 0.01, gm.y0, gm.x0 + 0.01, gm.y1), d.gate)
                strips[-1] = (d.gate, _r(prev.x0, gm.y0, gm.x1, gm.y1))
            else:
                strips.append((d.gate, gm))
            self.shapes.add("metal2", gm, d.gate)
        for net, r in strips:
            self.gate_pin(net, r)
        top_y = max(d.y0 + d.g.height_um for d in devs)
        if strip2 is not None:
            top_y = strip2.y1 + 0.2
        return {"devs": devs, "strip": strip_m1, "strip2": strip2, "top": top_y, "x1": x1}

    def sd_pin(self, net: str, xc: float, yc: float, contact: Rect) -> None:
        """A diffusion contact's pin: Via1 under its centre on Metal1 grown downwards (the gate
        contact's Metal1 above leaves no room up, M1.b), and a Metal2 strip down from it (a
        lone pad needs M2.d's area), its top far enough under the gate's Metal2 strip for a
        short gate too (M2.b)."""
        yv = tech.snap(yc - PIN_DROP)
        top = max(contact.y1, yv + VIA / 2 + ENDCAP)
        self.paint("metal1", _r(xc - CONT, yv - VIA / 2 - ENDCAP, xc + CONT, top), net)
        self.via(1, xc, yv, net)
        self.paint("metal2", _r(xc - LINE / 2, yv + VIA / 2 + ENDCAP - 0.75, xc + LINE / 2,
                                yv + VIA / 2 + ENDCAP), net)
        self.pins.append(Pin(net, xc, yv))

    def gate_pin(self, net: str, r: Rect) -> None:
        """A pin on a gate's Metal2 strip, grown upwards where the strip alone is under M2.d's
        area; the router picks its place along the strip."""
        up = 0.0
        if r.width * r.height < PAD_AREA:
            up = tech.snap(PAD_AREA / r.width - r.height + 0.05)
            self.paint("metal2", _r(r.x0, r.y1 - 0.01, r.x1, r.y1 + up), net)
        y = tech.snap((r.y0 + r.y1) / 2)
        lo, hi = r.x0 + VIA / 2 + 0.01, r.x1 - VIA / 2 - 0.01
        mid = tech.snap((r.x0 + r.x1) / 2)
        xs = sorted({tech.snap(lo + k * 0.25) for k in range(int((hi - lo) / 0.25) + 1)} | {mid},
                    key=lambda v: abs(v - mid))
        self.pins.append(Pin(net, mid, y, xs=tuple(xs), strip=_r(r.x0, r.y0, r.x1, r.y1 + up)))

    def clear(self, layer: str, rects: list, net: str, space: float = 0.21) -> bool:
        """No shape of another net on layer within space of rects."""
        for ly, r, n in self.shapes.items:
            if ly != layer or n == net:
                continue
            for q in rects:
                dx = max(0.0, q.x0 - r.x1, r.x0 - q.x1)
                dy = max(0.0, q.y0 - r.y1, r.y0 - q.y1)
                if math.hypot(dx, dy) < space:
                    return False
        return True

    def jog(self, pin: Pin, free) -> bool:
        """A gate pin with no free place on its strip (a short gate between two pinned
        contacts): Metal2 up from the strip's end and across to the nearest free place above
        the row, Via2 there. free(x, y) says whether a Metal3 line may drop from (x, y)."""
        s = pin.strip
        if s is None:
            return False
        yj = tech.snap(s.y1 + 0.45)
        for k in range(24):
            for side in (1, -1):
                xa = tech.snap(s.x1 - 0.1 if side > 0 else s.x0 + 0.1)
                x = tech.snap(xa + side * (0.5 + 0.25 * k))
                up = _r(xa - 0.1, s.y1 - 0.01, xa + 0.1, yj + 0.1)
                across = _r(min(xa, x) - 0.1, yj - 0.1, max(xa, x) + 0.15, yj + 0.1) if side > 0 \
                    else _r(min(xa, x) - 0.15, yj - 0.1, max(xa, x) + 0.1, yj + 0.1)
                if self.clear("metal2", [up, across], pin.net) and free(x, yj):
                    self.paint("metal2", up, pin.net)
                    self.paint("metal2", across, pin.net)
                    pin.x, pin.y = x, yj
                    return True
        return False

    def pass_device(self, x0: float, yb: float) -> dict:
        """XMP: mp_nf fingers of one generator call. Sources tied down to the vdd strip, drains
        joined by a Metal2 bus across the middle, gates by a Metal2 strap on top."""
        p, pr, g1 = self.p, self.probed["mp"], self.geom["mp1"]
        gen, params, _ = passive_table(p)["mp"]
        self.s.gencell(gen, "xmp", x0, yb, params, pr.width_um, pr.height_um)
        for lab, (lx, ly) in pr.labels.items():
            self.s.expect("xmp", lab, tech.snap(x0 + lx), tech.snap(yb + ly))
        pitch = pr.labels["S1"][0] - pr.labels["D0"][0] if p.mp_nf > 1 else \
            g1.labels["S"][0] - g1.labels["D"][0]
        xc = [tech.snap(x0 + pr.labels["D0"][0] + c * pitch) for c in range(p.mp_nf + 1)]
        col = g1.sd_m1["D"]
        cy0, cy1 = tech.snap(yb + col.y0), tech.snap(yb + col.y1)
        ymid = tech.snap((cy0 + cy1) / 2)
        gm = g1.gate_m2
        gx0 = tech.snap(x0 + pr.labels["G0"][0] - (g1.labels["G"][0] - gm.x0))
        gx1 = tech.snap(x0 + pr.labels[f"G{p.mp_nf - 1}"][0] + (gm.x1 - g1.labels["G"][0]))
        strap = self.paint("metal2", _r(gx0, yb + gm.y0, gx1, yb + gm.y1), "pg")
        self.gate_pin("pg", strap)
        for c, x in enumerate(xc):
            if c % 2:
                continue
            self.via(1, x, ymid, "vddg")
        last_d = xc[-1] if p.mp_nf % 2 == 0 else xc[-2]
        self.paint("metal2", _r(xc[0] - 0.15, ymid - 0.15, last_d + 0.15, ymid + 0.15), "vddg")
        self.pins.append(Pin("vddg", xc[0], ymid, xs=tuple(xc[::2])))
        srcs = [(x, _r(x - CONT, cy0, x + CONT, cy1)) for c, x in enumerate(xc) if c % 2]
        return {"srcs": srcs, "bottom": tech.snap(yb + col.y0 + (cy1 - cy0) / 2 - p.mp_w_um / 2),
                "top": yb + pr.height_um, "x1": x0 + pr.width_um}

    # -- the units ----------------------------------------------------------------------------
    def unit_column(self, x0: float, y0: float, banks: list) -> float:
        """A column of gmcell_steer units from (x0, y0) upwards, mirrored in pairs so that
        neighbours share their substrate strip and en (vdd) pin, or their enb (vss) pin; banks
        are (name, in net, out net, count). Metal3 lines run the column's height, one a net; they
        leave at the bottom as pins. Returns the column's top."""
        w, h = self.unit_size
        port = {k: r for k, (_, r) in self.unit_ports.items()}
        xo = tech.snap(x0 + (port["out"].x0 + port["out"].x1) / 2)      # out and dump
        xe = tech.snap(x0 + (port["en"].x0 + port["en"].x1) / 2)        # en and enb
        xvss = tech.snap(x0 + (port["vss"].x0 + port["vss"].x1) / 2)    # vss pad (left)
        xw = tech.snap(x0 + (port["vddg"].x0 + port["vddg"].x1) / 2)    # n-tap: vsen
        xdd, xss = tech.snap(x0 + w + 0.9), tech.snap(x0 + w + 1.5)     # vdd, vss lines
        nets = []
        for _, i_net, o_net, _ in banks:
            nets += [n for n in (i_net, o_net) if n not in nets]
        track = {n: tech.snap(x0 + port["in"].x0 + 0.25 + PITCH * k) for k, n in enumerate(nets)}
        if max(track.values()) > x0 + port["in"].x1 - 0.25:
            raise ValueError("more bank nets than tracks over a unit's in pad")

        def fy(r: Rect, y_unit: float, flip: bool) -> float:
            """A port rectangle's centre, placed."""
            cy = (r.y0 + r.y1) / 2
            return tech.snap(y_unit + (h - cy if flip else cy))

        rows = [(name, i_net, o_net) for name, i_net, o_net, n in banks for _ in range(n)]
        count = self.count
        y_top = y0
        spans = {}   # net -> [y_lo, y_hi] of its track
        outs = []    # [bank, out net, y_lo, y_hi] of a bank's out line
        for i, (name, i_net, o_net) in enumerate(rows):
            count[name] = count.get(name, 0) + 1
            flip = i % 2 == 1
            yu = tech.snap(y0 + h * i)
            self.s.subcell("gmcell_steer", f"{name.lower()}_{count[name]}", x0, yu, w, h, flip)
            y_top = yu + h
            yi = fy(port["in"], yu, flip)
            yo, yd = fy(port["out"], yu, flip), fy(port["dump"], yu, flip)
            # in: Via2 on the pad, on the in net's track.
            self.via(2, track[i_net], yi, i_net)
            spans.setdefault(i_net, [yi, yi])
            spans[i_net] = [min(spans[i_net][0], yi), max(spans[i_net][1], yi)]
            # out and dump: Via2 on their pads (over the unit's Via1), one line a bank.
            for y in (yo, yd):
                self.via(2, xo, y, o_net)
            if outs and outs[-1][0] == name:
                outs[-1][2], outs[-1][3] = min(outs[-1][2], yo, yd), max(outs[-1][3], yo, yd)
            else:
                outs.append([name, o_net, min(yo, yd), max(yo, yd)])
            # The out line to the out net's track on Metal4, across the unit.
            self.via(3, xo, yi, o_net)
            self.via(3, track[o_net], yi, o_net)
            self.hline("metal4", yi, track[o_net], xo, o_net)
            spans.setdefault(o_net, [yi, yi])
            spans[o_net] = [min(spans[o_net][0], yi), max(spans[o_net][1], yi)]
            # vss pad and n-tap: Via1 and Via2 stacked, Metal2 pads for M2.d.
            yv = fy(port["vss"], yu, flip)
            self.via(1, xvss, yv, "vss")
            self.paint("metal2", _box(xvss, yv, 0.15, 0.25), "vss")
            self.via(2, xvss, yv, "vss")
            yw = fy(port["vddg"], yu, flip)
            self.via(1, xw, yw, "vsen")
            self.paint("metal2", _box(xw, yw, 0.25, 0.15), "vsen")
            self.via(2, xw, yw, "vsen")
        for name, o_net, lo, hi in outs:
            self.vline("metal3", xo, lo, hi, o_net)
        n = len(rows)
        # Boundaries: a mirrored pair's substrate side (en, vdd) or n-well side (enb, vss).
        en_ys, enb_ys = [], []
        for k in range(n + 1):
            y = tech.snap(y0 + h * k)
            if k in (0, n):
                # The column's ends: an en (or enb) pin alone.
                flip = (k == n) and (n - 1) % 2 == 1
                unit_y = y0 if k == 0 else y0 + h * (n - 1)
                lab = "en" if (k == 0 or flip) else "enb"
                (en_ys if lab == "en" else enb_ys).append(fy(port[lab], unit_y, flip))
            elif k % 2 == 0:
                en_ys.append(y)
                # Bridge the two units' en pins and their substrate strips' Metal1 (M2.b, M1.b).
                self.paint("metal2", _r(port["en"].x0 + x0, y - 0.1, port["en"].x1 + x0, y + 0.1),
                           "vdd")
                self.paint("metal1", _r(x0 + 0.02, y - 0.1, x0 + w - 0.02, y + 0.1), "vss")
            else:
                enb_ys.append(y)
        for ys, net, xl in ((en_ys, "vdd", xdd), (enb_ys, "vss", xss)):
            for y in ys:
                self.via(2, xe, y, net)
                self.paint("metal3", _box(xe, y, 0.15, 0.25), net)
                self.via(3, xe, y, net)
                self.via(3, xl, y, net)
                self.hline("metal4", y, xe, xl, net, w=0.3)
        yb = tech.snap(y0 - 1.0)
        for x, net in ((xvss, "vss"), (xw, "vsen"), (xdd, "vdd"), (xss, "vss")):
            self.vline("metal3", x, yb, y_top, net, ext=0.0)
            self.pins.append(Pin(net, x, yb, m3=True))
        for net, (lo, hi) in spans.items():
            self.vline("metal3", track[net], yb, hi, net, ext=0.15)
            self.pins.append(Pin(net, track[net], yb, m3=True))
        return y_top

    # -- the rppd bars ----------------------------------------------------------------------
    def bars(self, x0: float, y0: float) -> None:
        """The replica's 2 bar_n rppd bars, one generator call (its spacing keeps their SalBlock
        and pSD apart or merged); stage A's bars in series from y on bar 0 to vmid, stage B's
        from vmid to z on the last bar, joined head to head on Metal1. The chains' ends get
        pins."""
        p = self.p
        nx = 2 * p.bar_n
        # Bar i's node below and above: stage A from y down bar 0, up bar 1, ...; stage B
        # mirrors it, so that both stages end on vmid side by side.
        nodes_a = ["y"] + [f"ya{k}" for k in range(1, p.bar_n)] + ["vmid"]
        nodes_b = ["z"] + [f"zb{k}" for k in range(1, p.bar_n)] + ["vmid"]
        ends = {}   # (bar, top) -> net
        for k in range(p.bar_n):
            ends[(k, k % 2 == 1)] = nodes_a[k]
            ends[(k, k % 2 == 0)] = nodes_a[k + 1]
            j = nx - 1 - k
            ends[(j, k % 2 == 1)] = nodes_b[k]
            ends[(j, k % 2 == 0)] = nodes_b[k + 1]
        self._bar_array("bars", "xr", x0, y0, ends, ("y", "z", "vmid"))

    def bias_bars(self, x0: float, y0: float) -> None:
        """The bias's bbar_n rppd bars, one generator call: in series from nrs up bar 0, down
        bar 1, ... to vss; both ends get pins."""
        nodes = self.p.bias_nodes()
        ends = {}
        for k in range(self.p.bbar_n):
            ends[(k, k % 2 == 1)] = nodes[k]
            ends[(k, k % 2 == 0)] = nodes[k + 1]
        self._bar_array("bias_bars", "xrb", x0, y0, ends, ("nrs", "vss"))

    def _bar_array(self, key: str, inst: str, x0: float, y0: float, ends: dict,
                   pinned: tuple) -> None:
        """An rppd array with its lower-left at (x0, y0); ends {(bar, top): net}: heads of one
        net joined on Metal1, a pin on each net of pinned."""
        pr = self.probed[key]
        gen, params, labels = passive_table(self.p)[key]
        self.s.gencell(gen, inst, x0, y0, params, pr.width_um, pr.height_um)
        for lab in labels:
            self.s.expect(inst, lab, tech.snap(x0 + pr.labels[lab][0]),
                          tech.snap(y0 + pr.labels[lab][1]))
        nx = params["nx"]

        def head(i: int, top: bool) -> tuple:
            lab = (f"R{1 if top else 2}_{i}" if nx > 1 else f"R{1 if top else 2}")
            return tech.snap(x0 + pr.labels[lab][0]), tech.snap(y0 + pr.labels[lab][1])

        for top in (False, True):
            by_net = {}
            for i in range(nx):
                by_net.setdefault(ends[(i, top)], []).append(i)
            for net, bars in by_net.items():
                xs = [head(i, top)[0] for i in bars]
                y = head(bars[0], top)[1]
                # Metal1 over the heads' contacts (and between them), grown for M1.d.
                self.paint("metal1", _r(min(xs) - 0.23, y - 0.13, max(xs) + 0.23, y + 0.13), net)
                if net in pinned:
                    xp = tech.snap(sum(xs) / len(xs))
                    # Out of the bars, away from the poly: Metal1 to Via1, then Via2 above it.
                    yp = tech.snap(y + (0.6 if top else -0.6))
                    self.paint("metal1", _r(xp - CONT, min(y, yp) - 0.15, xp + CONT,
                                            max(y, yp) + 0.15), net)
                    self.via(1, xp, yp, net)
                    self.paint("metal2", _box(xp, yp, 0.15, 0.25), net)
                    self.pins.append(Pin(net, xp, yp))

    # -- the cap ------------------------------------------------------------------------------
    def cap(self, x0: float, y0: float) -> None:
        """XCC: its bottom plate (Metal5) down to a vss pin on Via4 in the plate's margin; its
        top plate (TopMetal1) out over the plate's edge to TopVia1 on a Metal5 island, and down
        to an o1 pin."""
        pr = self.probed["cap"]
        gen, params, labels = passive_table(self.p)["cap"]
        self.s.gencell(gen, "xcc", x0, y0, params, pr.width_um, pr.height_um)
        for lab in labels:
            self.s.expect("xcc", lab, tech.snap(x0 + pr.labels[lab][0]),
                          tech.snap(y0 + pr.labels[lab][1]))
        cy = tech.snap(y0 + pr.labels["C1"][1])
        # vss: Via4 in the bottom plate's 0.6 um margin, left of the MIM (MIM.c).
        xv, yv = tech.snap(x0 + 0.3), tech.snap(y0 + 1.5)
        self.via(4, xv, yv, "vss")
        self.paint("metal4", _box(xv, yv, 0.15, 0.4), "vss")
        self.via(3, xv, yv - 0.15, "vss")
        self.paint("metal3", _box(xv, yv - 0.15, 0.15, 0.25), "vss")
        self.pins.append(Pin("vss", xv, tech.snap(yv - 0.15), m3=True))
        # o1: TopMetal1 (TM1.a 1.64 um) from over the top plate to a Metal5 island 1.5 um off the
        # plate (M5.b), TopVia1 (TV1: 0.42 um cut, 0.1 in Metal5, 0.42 in TopMetal1), Via4.
        xi = tech.snap(x0 - 2.0)
        self.paint("metal6", _r(xi - 0.82, cy - 0.82, x0 + 2.0, cy + 0.82), "o1")
        self.s.paint("via5", _box(xi, cy, 0.31, 0.31))
        self.paint("metal5", _r(xi - 0.31, cy - 1.6, xi + 0.31, cy + 0.31), "o1")
        self.via(4, xi, cy - 1.3, "o1")
        self.paint("metal4", _box(xi, cy - 1.3, 0.15, 0.4), "o1")
        self.via(3, xi, cy - 1.45, "o1")
        self.paint("metal3", _box(xi, cy - 1.45, 0.15, 0.25), "o1")
        self.pins.append(Pin("o1", xi, tech.snap(cy - 1.45), m3=True))

    # -- routing --------------------------------------------------------------------------------
    def route(self, channels: dict, plan: dict, spines: dict) -> None:
        """Each net of plan {net: [channel, ...]} gets a Metal4 trunk on a free track of each of
        its channels {name: (y_lo, y_hi)}; each pin a Metal3 line to the nearest of its net's
        trunks; a net with more trunks a Metal3 spine at spines[net] joining them. A gate pin
        takes the first place along its strip whose line crosses no other net's Metal3."""
        occupied = []   # (x, y_lo, y_hi, net) of Metal3 lines, to place the gate pins

        def near(net: str, y: float) -> str:
            return min(plan[net], key=lambda c: min(abs(y - channels[c][0]),
                                                    abs(y - channels[c][1])))

        def span_y(pin: Pin) -> tuple:
            lo, hi = channels[near(pin.net, pin.y)]
            return (min(pin.y, lo), max(pin.y, hi))

        def free(x: float, y0: float, y1: float, net: str) -> bool:
            # One net's lines too: two Via3 on a trunk need V3.b between them.
            return all(abs(x - ox) >= 0.42 or (n == net and abs(x - ox) < 1e-6)
                       or y1 < oy0 - 0.3 or y0 > oy1 + 0.3 for ox, oy0, oy1, n in occupied)

        for pin in self.pins:
            if pin.net not in plan:
                raise ValueError(f"net {pin.net} has a pin but no channel")
        fixed = [pin for pin in self.pins if not pin.xs]
        for pin in fixed:
            occupied.append((pin.x, *span_y(pin), pin.net))
        for net, x in spines.items():
            ys = [y for c in plan[net] for y in channels[c]]
            occupied.append((x, min(ys), max(ys), net))
        # Metal3 already drawn (the unit columns' lines and pads) is in the way as well.
        for layer, r, n in self.shapes.items:
            if layer == "metal3":
                occupied.append(((r.x0 + r.x1) / 2, r.y0, r.y1, n))
        for pin in self.pins:
            if pin.xs:
                y0, y1 = span_y(pin)
                pick = next((x for x in pin.xs if free(x, y0, y1, pin.net)), None)
                if pick is not None:
                    pin.x = pick
                elif not self.jog(pin, lambda x, y: free(x, *span_y(Pin(pin.net, x, y)),
                                                         pin.net)):
                    raise ValueError(f"no free place for a {pin.net} gate pin at "
                                     f"({pin.x}, {pin.y})")
                occupied.append((pin.x, *span_y(pin), pin.net))
        # Trunks: per channel, nets on tracks whose spans leave a gap.
        ends = {}   # (net, channel) -> [x_lo, x_hi]
        for pin in self.pins:
            key = (pin.net, near(pin.net, pin.y))
            lo, hi = ends.get(key, (pin.x, pin.x))
            ends[key] = (min(lo, pin.x), max(hi, pin.x))
        for net, x in spines.items():
            for c in plan[net]:
                lo, hi = ends.get((net, c), (x, x))
                ends[(net, c)] = (min(lo, x), max(hi, x))
        # A trunk at least 0.8 um long: with its endcaps above M4.d's area.
        ends = {k: (lo, max(hi, lo + 0.8)) for k, (lo, hi) in ends.items()}
        track_y, busy = {}, {}
        self.trunks = {}
        for (net, c), (lo, hi) in sorted(ends.items(), key=lambda kv: kv[1][0] - kv[1][1]):
            y_lo, y_hi = channels[c]
            # Where this trunk's pins already end on Metal3 (the cap's Via3): its own Via3 on
            # the trunk must not come within V3.b (0.22 um) of theirs.
            m3_ys = [pin.y for pin in self.pins
                     if pin.m3 and pin.net == net and near(net, pin.y) == c]
            k = 0
            while True:
                y = tech.snap(y_lo + 0.5 + PITCH * k)
                if y > y_hi - 0.5:
                    raise ValueError(f"channel {c} is full at net {net}")
                # Clear of the other trunks on the track, of Metal4 already drawn (the cap's
                # pads where a channel passes beside it) and of the pins' Via3.
                if all(hi + 0.6 < b_lo or lo - 0.6 > b_hi for b_lo, b_hi in busy.get(y, [])) \
                        and self.clear("metal4", [_r(lo - 0.15, y - 0.1, hi + 0.15, y + 0.1)],
                                       net) \
                        and all(abs(y - py) < 1e-6 or abs(y - py) >= VIA + 0.22
                                for py in m3_ys):
                    break
                k += 1
            busy.setdefault(y, []).append((lo, hi))
            track_y[(net, c)] = y
            self.trunks[(net, c)] = self.hline("metal4", y, lo, hi, net)
        for pin in self.pins:
            y = track_y[(pin.net, near(pin.net, pin.y))]
            if not pin.m3:
                self.via(2, pin.x, pin.y, pin.net)
            self.vline("metal3", pin.x, pin.y, y, pin.net)
            self.via(3, pin.x, y, pin.net)
        for net, x in spines.items():
            ys = [track_y[(net, c)] for c in plan[net]]
            self.vline("metal3", x, min(ys), max(ys), net)
            for y in ys:
                self.via(3, x, y, net)
        self.track_y = track_y
        # Two pieces of one net just apart (a trunk over a pad): closed, not left as a notch.
        for layer, net, r in self.shapes.near_misses():
            self.paint(layer, r, net)

    def strip_pin(self, net: str, x: float, strip: Rect) -> None:
        """Via1 on a tap strip's Metal1 and a Metal2 pad: the strip's pin."""
        y = tech.snap((strip.y0 + strip.y1) / 2)
        self.via(1, x, y, net)
        self.paint("metal2", _box(x, y, 0.15, 0.25), net)
        self.pins.append(Pin(net, x, y))

    def well(self, strip: Rect, devs: list, extra: list = ()) -> None:
        """An n-well over a PMOS group and its n-tap strip (strip: its Metal1), NW.e over the
        tap all round."""
        x0 = tech.snap(strip.x0 - 0.02 - WELL_TAP)
        y0 = tech.snap(strip.y0 - (TAP_H - (strip.y1 - strip.y0)) / 2 - WELL_TAP)
        x1 = max([d.x0 + d.g.width_um for d in devs] + [r.x1 for r in extra]
                 + [strip.x1 + 0.02 + WELL_TAP])
        y1 = max([d.y0 + d.g.height_um for d in devs] + [r.y1 for r in extra])
        self.s.paint("nwell", _r(x0, y0, x1, y1))


BAR_GAP = 1.0  # the bias's bars to the replica's, box to box: their SalBlock and pSD apart
MD_SHIFT = 1.0  # XMD's row right of the others: its p contacts off the units' vsen line


def _over(strip: Rect | None) -> list:
    """The n-well's reach over a second tap strip (its Metal1): NW.e around its diffusion."""
    if strip is None:
        return []
    return [_r(strip.x0, strip.y0, strip.x1 + 0.02 + WELL_TAP, strip.y1 + 0.07 + WELL_TAP)]


def _strip_offset(geom: dict, p: GmRailParams, keys: list, kind: str) -> float:
    """A row's box bottom over its strip's bottom: the strip sits its gap under the lowest
    diffusion."""
    gap = NTAP_GAP if kind == "p" else PTAP_GAP
    low = min(geom[k].labels["D"][1] - (p.mp_w_um if k == "mp1" else p.mos(k)[1]) / 2
              for k in keys)
    return tech.snap(TAP_H + gap - low)


def _draw(p: GmRailParams, geom: dict, probed: dict, unit: tuple, cell: str, ox: float,
          oy: float) -> Board:
    """Everything, the bias's rppd bars' lower-left at (ox, oy), the replica's right of them:
    rows of devices from the bottom, each with its tap strip under it and a routing channel
    above it, then the units."""
    b = Board(p, geom, probed, unit, cell)
    s = b.s
    s.comment("gmcell_steer ends above; gmrail from here")
    x_bars = tech.snap(ox + probed["bias_bars"].width_um + BAR_GAP)   # the replica's bars
    x_strip = tech.snap(x_bars + probed["bars"].width_um + 2.5)   # the rows' tap strips start here
    x_dev = tech.snap(x_strip + 2.5)                          # and their devices here
    # Where the supplies' lines climb past the rows' left ends (their strips' pins).
    spine = {"vss": tech.snap(x_strip + 0.3), "vdd": tech.snap(x_strip + 0.8),
             "vsen": tech.snap(x_strip + 1.3)}
    plan = {n: ["a"] for n in ("vsen", "p", "y", "z", "vmid", "vref")}
    plan.update({n: ["a", "d"] for n in ("vss", "vdd")})
    plan.update({n: ["c"] for n in ("nb", "nbn", "tail", "d1", "o1", "vcn", "pg", "s", "k",
                                    "vddg")})
    plan["nrs"] = ["d"]
    channels = {}
    y = oy
    ends = []   # (x1, y0) of each row: its right end and the bottom of its place

    def channel(name: str, tracks: int) -> None:
        nonlocal y
        channels[name] = (tech.snap(y + 0.3), tech.snap(y + 0.3 + 0.5 + PITCH * tracks))
        y = tech.snap(channels[name][1] + 0.3)

    def base(keys: list, kind: str) -> float:
        return tech.snap(y + _strip_offset(geom, p, keys, kind))

    channel("d", 6)
    s.comment("amplifier, start-up and bias NMOS; the cascoded mirror's sources share a vss "
              "contact")
    items = [("xm3c", "m3c", "d1", "s3", "vcn"), ("xm3", "m3", "s3", "vss", "d1"),
             ("xm4", "m3", "vss", "s4", "d1"), ("xm4c", "m3c", "s4", "o1", "vcn"), 1.0,
             ("xmcn", "mcn", "vcn", "vss", "vcn"), ("xm6", "m6", "vss", "pg", "o1"), 1.0,
             ("xms2", "ms2", "s", "vss", "vddg"), ("xms4", "ms4", "vss", "k", "s"), 1.0,
             ("xmbn2", "mbn2", "nrs", "nb", "nbn"), ("xmsb", "msb", "nb", "vss", "s"),
             ("xmbn1", "mbn1", "vss", "nbn", "nbn")]
    r = b.row(items, x_dev, base([it[1] for it in items if isinstance(it, tuple)], "n"), "vss",
              x_strip)
    b.strip_pin("vss", spine["vss"], r["strip"])
    ends.append((r["x1"], y))
    y = tech.snap(r["top"] + 0.5)
    channel("c", 12)
    s.comment("PMOS on vdd: bias mirror and diode, XMD2, cascode bias, tail, M7, the pair, "
              "the pass device")
    # XMD2's p contact away from the row's left end, where its line would meet XMD's (V3.b).
    items = [("xmbp2", "mbp2", "nbn", "vdd", "nb"), ("xmb1", "mb1", "vdd", "nb", "nb"),
             ("xmd2", "md2", "vdd", "p", "nb"), 1.0,
             ("xmcp", "mcp", "vdd", "vcn", "nb"), 1.0,
             ("xmt", "mt", "tail", "vdd", "nb"), ("xm7", "m7", "vdd", "pg", "pg"), 1.0,
             ("xm1", "m1", "d1", "tail", "p"), ("xm2", "m1", "tail", "o1", "z")]
    yb = base([it[1] for it in items if isinstance(it, tuple)] + ["mp1"], "p")
    # 0.6 um right of the NMOS row: no contact over one of its contacts, both pins in channel c.
    placed = b.row_place(items, tech.snap(x_dev + 0.6), yb)
    mp = b.pass_device(tech.snap(max(d.x0 + d.g.width_um for d in placed) + 1.0), yb)
    rp = b._wire_row(placed, "vdd", x_strip, extra_diff=[mp["bottom"]], x_end=mp["x1"])
    b.strip_pin("vdd", spine["vdd"], rp["strip"])
    for _, src in mp["srcs"]:
        b.paint("metal1", _r(src.x0, rp["strip"].y1 - 0.05, src.x1, src.y0 + 0.05), "vdd")
    b.well(rp["strip"], placed, [_r(mp["x1"] - 1.0, yb, mp["x1"], mp["top"])]
           + _over(rp["strip2"]))
    ends.append((rp["x1"], y))
    y = tech.snap(max(rp["top"], mp["top"]) + 1.0)
    s.comment("XMD on vsen, in an n-well of its own")
    items = [(f"xmd_{k + 1}", "md", "p" if k % 2 == 0 else "vsen",
              "vsen" if k % 2 == 0 else "p", "vmid") for k in range(p.md_m)]
    md = b.row_place(items, tech.snap(x_dev + MD_SHIFT), base(["md"], "p"))
    rmd = b._wire_row(md, "vsen", x_strip)
    b.strip_pin("vsen", spine["vsen"], rmd["strip"])
    b.well(rmd["strip"], md, _over(rmd["strip2"]))
    # Right of XMD, not of the vdd row: the pull-up's two long PMOS would widen the cell. Their
    # pinned contacts (s, k, vddg) on the right, past the vdd row's end: the fixed lines down to
    # channel c cross none of that row's.
    s.comment("start-up PMOS right of XMD, in an n-well of their own, on vdd_su")
    items = [("xms1b", "ms1b", "vdd_su", "s1", "vddg"), ("xms1", "ms1", "s1", "s", "vddg"), 1.0,
             ("xms3", "ms3", "k", "vdd_su", "s"), ("xmk", "mk", "vdd_su", "vddg", "k")]
    g1, g2 = geom["ms1b"], geom["ms1"]
    first_pin = g1.labels["S"][0] + SD_GAP + g2.labels["S"][0] - g2.labels["D"][0]
    x_su = tech.snap(max(rmd["strip"].x1 + 0.02 + WELL_GAP + 2 * WELL_TAP + 0.04,
                         rp["x1"] - first_pin))     # the row starts 1 um in
    su = b.row_place(items, tech.snap(x_su + 1.0), base([it[1] for it in items
                                                         if isinstance(it, tuple)], "p"))
    rsu = b._wire_row(su, "vdd_su", x_su)
    b.well(rsu["strip"], su, _over(rsu["strip2"]))
    b.labels["vdd_su"] = ("metal1", rsu["strip"])
    ends += [(rmd["x1"], y), (rsu["x1"], y)]
    y = tech.snap(max(rmd["top"], rsu["top"]) + 0.5)
    channel("a", 10)
    s.comment("the units: two columns of mirrored pairs")
    x_u = tech.snap(x_strip + 1.5)    # its vss line left of the rows' first pins
    y_u = tech.snap(y + 1.5)
    left = [("XP", "p", "p", p.bank_n), ("XA", "p", "y", p.stage_n),
            ("XR", "vref", "vref", (p.bank_n + 1) // 2)]
    right = [("XB", "y", "z", p.stage_n), ("XM", "vmid", "vmid", p.bank_n),
             ("XR", "vref", "vref", p.bank_n // 2)]
    b.unit_column(x_u, y_u, [bk for bk in left if bk[3]])
    b.unit_column(tech.snap(x_u + b.unit_size[0] + 1.5 + UNIT_GAP + 0.5), y_u,
                  [bk for bk in right if bk[3]])
    s.comment("the rppd bars, left of everything: the bias's, then the replica's")
    b.bias_bars(ox, oy)
    b.bars(x_bars, oy)
    s.comment("the compensation cap, right of the rows")
    # Right of the rows beside it only (those that begin under its top), not of all.
    cap_top = oy + probed["cap"].height_um
    b.cap(tech.snap(max(x1 for x1, y0 in ends if y0 < cap_top) + 4.0), oy)
    b.route(channels, plan, spine_of(plan, spine))
    return b


def spine_of(plan: dict, spine: dict) -> dict:
    return {n: x for n, x in spine.items() if len(plan.get(n, [])) > 1}


def check(b: Board) -> None:
    """Refuse a drawing whose routing shapes of two nets come closer than M2.b..M4.b."""
    bad = b.shapes.conflicts()
    if bad:
        lines = [f"{layer}: {na} {a} and {nb} {bb}" for layer, na, a, nb, bb in bad[:40]]
        raise ValueError("routing shapes of two nets too close:\n  " + "\n  ".join(lines))


def layout_script(p: GmRailParams, geom: dict, probed: dict, unit: tuple,
                  cell: str = "gmrail", gds_path: str | None = None,
                  lef_path: str | None = None) -> str:
    """Magic Tcl that draws gmcell_steer, then gmrail with its bounding box from the origin;
    geom is kitgeom.probe(device_table(p)), probed probe_labels(passive_table(p)), unit
    unit_script()."""
    box = _draw(p, geom, probed, unit, cell, 0.0, 0.0).s.bbox()
    # What Magic draws, EDGE um inside the cell's box: the implants, SalBlock and EXTBlock that
    # its GDS output and add_extblock grow around the drawn shapes stay within the LEF's size.
    b = _draw(p, geom, probed, unit, cell, tech.snap(EDGE - box.x0), tech.snap(EDGE - box.y0))
    check(b)
    w, h = tech.snap(box.width + 2 * EDGE), tech.snap(box.height + 2 * EDGE)
    b.s.lines.append(f"property FIXED_BBOX {{0 0 {w:g} {h:g}}}")
    where = {"vdd": "a", "vss": "a", "vsen": "a", "vref": "a", "vddg": "c",
             "vmid": "a", "p": "a", "y": "a", "z": "a", "o1": "c", "pg": "c", "s": "c", "k": "c"}
    for net, c in where.items():
        b.labels.setdefault(net, ("metal4", b.trunks[(net, c)]))
    b.s.comment("ports in order, then the nets a bench may probe (labels, not ports)")
    for k, net in enumerate(PORTS, start=1):
        b.s.label(net, *b.labels[net], port=k)
    for net in PROBES:
        b.s.label(net, *b.labels[net])
    return b.unit_tcl + b.s.finish(gds_path, lef_path)


def add_extblock(gds_path: str) -> int:
    """Add EXTBlock (111/0) over the rppd bars of a GDS that Magic wrote (it writes none): each
    bar (PolyRes 128/0 and the GatPoly 5/0 heads touching it) grown by Rppd.d's 0.18 um, gaps
    under EXTB.b's 0.31 um closed, as the kit's own Magic output rule would. Returns the shapes
    added."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    um = lambda v: int(round(v / layout.dbu))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    marker = kdb.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    # The bar's body is PolyRes alone; its heads are GatPoly touching it.
    bars = (poly.interacting(marker) + marker).merged()
    block = bars.sized(um(0.18)).sized(um(0.155)).sized(-um(0.155)).merged()
    if block.is_empty():
        raise RuntimeError(f"{gds_path}: no rppd poly (GatPoly under PolyRes) to cover")
    top.shapes(layout.layer(111, 0)).insert(block)
    layout.write(gds_path)
    return block.count()


def main(argv=None) -> int:
    def build(args):
        p = from_arguments(args)
        return layout_script(p, kitgeom.probe(device_table(p)), probe_labels(passive_table(p)),
                             unit_script(), cell=args.cell, gds_path=args.gds, lef_path=args.lef)
    return gmcell.tcl_command(argv, "gmrail", add_arguments, build, extblock=add_extblock)


if __name__ == "__main__":
    sys.exit(main())
