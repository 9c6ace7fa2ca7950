# ----------------------------------------------------------------------------
# gmarray.py  The four gmDAC halves drawn as one array
# ----------------------------------------------------------------------------
"""gmarray: the filter's four gmDAC halves (A+, A-, B+, B-) drawn as one array of folded steered
units (gmfold), with a dummy row and column on every side, a local enable buffer (enbuf) a line,
and one output spine a half (architecture, sections 1 and 4; D3; design review R5 and R10).

    tiles: (R + 2) rows x (C + 2) columns of gmfold, every other row mirrored top to bottom
    columns 1..C belong to halves (the placer's column pairs, centred); rows 1..R to enable
    lines (one line a row); row 0, row R+1, column 0 and column C+1 are dummies
    Metal3 columns: in, out, dump, vddg, vss of the column's half, full height
    Metal4 rows: EN and ENB of the row's line for path A and for path B, and a vss track
    Metal5 trunks over the dummy columns join the rows of one line: path A left, path B right
    enbuf: path A's buffers left of the array, path B's right, each near one of its rows
    spines (Metal4): the inputs on the top dummy row's free tracks, behind its vss track (the
    top dummy row is mirrored); dump, vddg and vss on the bottom dummy row's, whose free track
    nearest row 1 is a vss shield; the outputs (one a half, on one edge) and vdd below the array
    guard ring: a guardring cell round the tiles, 0.6 um off their edge, tied to the vss spine
    where it crosses the ring's left and right sides

A unit's en and enb reach their row's tracks by Metal3 stubs, its in, out, dump, vddg and vss
its column's lines by a Via2. A dummy is a gmfold whose in, en and enb go to the vss track (in
at vss: its PMOS holds o at vddg with both switches off, so it draws no current), whose out and
dump sit on its column's lines (through two off switches), which in a dummy column are tied to
every row's vss track.

Net names that an own check reads (eistapcells.checks.centroid): the lines after the buffers
en_a_K, enb_a_K, en_b_K, enb_b_K (K the line of eistapcells.dac's order), the outputs out_ap,
out_an, out_bp, out_bn, and vss; labels on Metal3..Metal5 in the top cell.
Ports: in_ap in_an in_bp in_bn out_ap out_an out_bp out_bn dump_a dump_b en_a[L-1..0]
en_b[L-1..0] vdd vddg vss (L lines a path).
"""

import argparse
import numbers
import re
import sys
from dataclasses import dataclass

from .. import kitgeom, placer, tech
from ..magic import Rect
from . import enbuf, gmcell, gmfold, gmrail, guardring
from .gmcell_steer import GmSteerParams

HALVES = ("ap", "an", "bp", "bn")
BUF_CELL = "enbuf"

# Lengths (um), each from the rule it serves (SG13G2 Layout Rules, chapter 5).
VIA = 0.2              # a via region: one 0.19 um cut with Magic's 0.005 um border (V2.a .. V4.a)
LINE = 0.3             # Metal3 columns, stubs and Metal5 trunks: over a Via with V*.c1 endcaps
ROW_LINE = 0.2         # Metal4 row lines (M4.a); a Via3 or Via4 on them has its endcap along x
TRACK_PITCH = 0.42     # row track to row track: 0.2 + M4.b 0.21, and a hair
TRACKS = 5             # EN_A, ENB_A, EN_B, ENB_B, vss
EXT = 0.15             # a line's end beyond its last via's centre: endcap 0.05 and the cut
MIN_RUN = 0.5          # least length of a 0.3 um stub or trunk: 0.15 um^2 (M3.d, M5.d 0.144)
EDGE_CLEAR = 0.105     # a stub's end to the tile's edge: half of M3.b, so mirrored rows keep it
TRUNK_PITCH = 0.6      # Metal5 trunk to trunk: 0.3 + M5.b 0.21, with air
TRUNK_X0 = 0.6         # first trunk from the dummy column's outer edge
SPINE_PITCH = 0.8      # spine to spine above and below the array (Metal4), with air
OUT_PITCH = 1.2        # the output spines a little farther apart: less coupling between halves
SPINE_GAP = 1.6        # the array's edge to its first spine: below the guard ring, so that no
#                        output runs over the ring's Metal1 (its own Cout, one half only)
BUF_GAP = 1.0          # the last jog lane to the buffer column
JOG_X0 = 1.6           # the first jog lane from the array's edge: outside the guard ring and
#                        its vss via stack (M3.b from the stack's Metal3 pad)
LANE_PITCH = 0.6       # jog lane to lane (Metal3, 0.3 wide)
LANE_SPACE = 0.4       # two jogs on one lane: their Metal3 ends and Via2/Via3 apart (M3.b)
BUF_SPACE = 0.6        # between two buffers of a column
POWER_X = (0.45, 1.05)  # the buffers' vss and vdd Metal5 lines, from the buffer's outer edge
EDGE = 0.3             # drawn shapes to the cell's box

LIMITS = {"therm_bits": (1, 4), "bin_bits": (1, 4), "cols_per_half": (2, 8)}


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _box(x, y, hw, hh) -> Rect:
    return _r(x - hw, y - hh, x + hw, y + hh)


def check_params(p) -> None:
    """Refuse another kit and a count outside its range (each message names the parameter)."""
    if p.kit != tech.KIT:
        raise ValueError(f"kit: {p.kit!r} is not supported; only {tech.KIT} is")
    for name, (lo, hi) in LIMITS.items():
        v = getattr(p, name)
        if isinstance(v, bool) or not isinstance(v, numbers.Integral) or not lo <= v <= hi:
            raise ValueError(f"{name}: {v!r} must be a whole number from {lo} to {hi}")
    if p.cols_per_half % 2:
        raise ValueError(f"cols_per_half: {p.cols_per_half} must be even (a half's columns "
                         "come in pairs about the centre)")
    # The placer's scheme (one line a row) cannot centre every size: refuse one whose
    # segments, or bits of two units or more, would sit more than a pitch off the centre.
    pl = placer.place(p.therm_bits, p.bin_bits, p.cols_per_half)
    for line, units in enumerate(pl.line_units):
        if units < 2:
            continue
        for h in HALVES:
            dx, dy = pl.centroid(h, line)
            if max(abs(dx), abs(dy)) > 1 + 1e-9:
                name = placer.line_name(line, p.therm_bits, p.bin_bits)
                raise ValueError(f"therm_bits {p.therm_bits}, bin_bits {p.bin_bits}, "
                                 f"cols_per_half {p.cols_per_half}: the placer puts {name} "
                                 f"of {h} at ({dx:+.2f}, {dy:+.2f}) pitches from the centre, "
                                 "more than one")


@dataclass(frozen=True)
class GmArrayParams:
    """The array's size: thermometer and binary bits, columns a half; the unit and the buffer
    at their own generators' defaults."""
    therm_bits: int = 4
    bin_bits: int = 4
    cols_per_half: int = 4
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    def line_units(self) -> list:
        """Units a half behind each enable line, in eistapcells.dac's order: the segments, then
        the bits of 1, 2, 4 ... units."""
        seg = 2 ** self.bin_bits
        return [seg] * (2 ** self.therm_bits - 1) + [2 ** b for b in range(self.bin_bits)]

    def lines(self) -> int:
        return len(self.line_units())


def ports(p: GmArrayParams) -> list:
    """The cell's ports in order."""
    n = p.lines()
    return ([f"in_{h}" for h in HALVES] + [f"out_{h}" for h in HALVES] + ["dump_a", "dump_b"]
            + [f"en_a[{k}]" for k in range(n - 1, -1, -1)]
            + [f"en_b[{k}]" for k in range(n - 1, -1, -1)] + ["vdd", "vddg", "vss"])


# ---------------------------------------------------------------------------------------------
# The subcells' scripts
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sub:
    """A subcell's Tcl (up to its save), its box (um) and its ports {name: (layer, Rect)}."""
    tcl: str
    width_um: float
    height_um: float
    ports: dict


def sub_script(text: str, names) -> Sub:
    """Cut a generator's whole script before its quit; read its FIXED_BBOX and port labels."""
    lines = text.rstrip("\n").split("\n")
    if lines[-1] != "quit -noprompt":
        raise RuntimeError("a subcell's script no longer ends in 'quit -noprompt'")
    found, box, size = {}, None, None
    for line in lines:
        m = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um$", line)
        if m:
            box = tuple(float(v) for v in m.groups())
        m = re.match(r"label (\S+) c (\S+)$", line)
        if m and m.group(1) in names:
            found[m.group(1)] = (m.group(2), _r(*box))
        m = re.match(r"property FIXED_BBOX \{0 0 (\S+) (\S+)\}", line)
        if m:
            size = (float(m.group(1)), float(m.group(2)))
    if set(found) != set(names):
        raise RuntimeError(f"a subcell's ports changed: {sorted(found)}, expected {sorted(names)}")
    if size is None:
        raise RuntimeError("a subcell's script sets no FIXED_BBOX")
    # Drop the GDS and LEF writes: the array writes its own.
    keep = [ln for ln in lines[:-1] if not ln.startswith(("gds write", "lef write"))]
    return Sub("\n".join(keep) + "\n", size[0], size[1], found)


class Script(gmrail.Script):
    """gmrail's Script (Metal3..Metal5, Via2..Via4, subcells), with any orientation of a
    subcell, bracketed labels and lines by their centres."""

    def subcell(self, cell: str, inst: str, x0: float, y0: float, w: float, h: float,
                orient: str = "") -> None:
        """Place a cell with its box's lower-left at (x0, y0); orient '', 'v' (mirrored top to
        bottom), 'h' (left to right) or '180'."""
        at = f"{tech.snap(x0)}um {tech.snap(y0)}um"
        self.lines += [f"box {at} {at}", f"getcell {cell}" + (f" {orient}" if orient else ""),
                       f"identify {inst}"]
        self.extent.append(_r(x0, y0, x0 + w, y0 + h))

    def label(self, text: str, layer: str, r: Rect, port: int | None = None) -> None:
        """A label; a bus bit's brackets are braced, or Tcl would run them as a command."""
        if not layer.startswith("metal"):
            raise ValueError(f"label {text} must sit on metal, not {layer}")
        self.lines += [self._box(r), f"label {{{text}}} c {layer}"]
        if port is not None:
            self.lines.append(f"port make {port}")

    def via(self, n: int, x: float, y: float) -> None:
        self.paint(f"via{n}", _box(x, y, VIA / 2, VIA / 2))

    def vline(self, layer: str, x: float, y0: float, y1: float, w: float = LINE,
              ext: float = EXT) -> Rect:
        # A short piece grows to MIN_RUN: M3.d and M5.d (0.144 um^2).
        ext = max(ext, tech.snap((MIN_RUN - abs(y1 - y0)) / 2 + 0.0025))
        r = _r(x - w / 2, min(y0, y1) - ext, x + w / 2, max(y0, y1) + ext)
        self.paint(layer, r)
        return r

    def hline(self, layer: str, y: float, x0: float, x1: float, w: float = ROW_LINE,
              ext: float = EXT) -> Rect:
        r = _r(min(x0, x1) - ext, y - w / 2, max(x0, x1) + ext, y + w / 2)
        self.paint(layer, r)
        return r


# ---------------------------------------------------------------------------------------------
# The tiles: gmfold with its Via2s and stubs, in four kinds
# ---------------------------------------------------------------------------------------------

# Tile kinds: a unit of path A or B; a dummy (out and dump on its column's lines, which in a
# dummy column are tied to every row's vss track).
KINDS = ("a", "b", "dr")
# The row tracks: name -> index; a kind's stubs -> track.
TRACK = {"en_a": 0, "enb_a": 1, "en_b": 2, "enb_b": 3, "vss": 4}
STUBS = {"a": {"en": 0, "enb": 1}, "b": {"en": 2, "enb": 3},
         "dr": {"en": 4, "enb": 4, "in_tie": 4}}
VIAS = {"a": ("in", "out", "dump", "vddg", "vss"), "b": ("in", "out", "dump", "vddg", "vss"),
        "dr": ("out", "dump", "vddg", "vss")}
# The column lines of a real column and of a dummy column (whose out and dump are vss).
REAL_LINES = ("in", "out", "dump", "vddg", "vss")
DUMMY_LINES = ("out", "dump", "vddg", "vss")


def track_y(tile: gmfold.Tile) -> list:
    """The row tracks' y in the tile's frame (unmirrored), centred on the tile."""
    ys = [tech.snap(tile.height_um / 2 + (k - (TRACKS - 1) / 2) * TRACK_PITCH)
          for k in range(TRACKS)]
    if ys[0] - ROW_LINE / 2 < EDGE_CLEAR or ys[-1] + ROW_LINE / 2 > tile.height_um - EDGE_CLEAR:
        raise ValueError(f"the unit's tile is {tile.height_um} um tall: too short for "
                         f"{TRACKS} Metal4 row tracks at {TRACK_PITCH} um")
    return ys


def pad_via(tile: gmfold.Tile, port: str) -> tuple:
    """Where a port's Via2 goes: on its track, at its pad's centre."""
    pad = tile.pads[port]
    return tile.tracks[port], tech.snap((pad.y0 + pad.y1) / 2)


def tile_script(cell: str, kind: str, unit_cell: str, tile: gmfold.Tile) -> Script:
    """One tile cell: gmfold at the origin, its Via2s on the column lines' tracks, and Metal3
    stubs from its en, enb (and for dummies in_tie, out, dump) to their row tracks."""
    s = Script(cell)
    s.subcell(unit_cell, "u", 0.0, 0.0, tile.width_um, tile.height_um)
    ys = track_y(tile)
    for port in VIAS[kind]:
        s.via(2, *pad_via(tile, port))
    for port, k in STUBS[kind].items():
        x, y = pad_via(tile, port)
        # A stub at least MIN_RUN long, for M3.d's area, grown away from the nearer edge.
        lo, hi = min(y, ys[k]), max(y, ys[k])
        short = MIN_RUN - (hi - lo) - 2 * EXT
        if short > 0:
            if lo < tile.height_um - hi:
                hi = tech.snap(hi + short)
            else:
                lo = tech.snap(lo - short)
        stub = s.vline("metal3", x, lo, hi)
        if stub.y0 < EDGE_CLEAR or stub.y1 > tile.height_um - EDGE_CLEAR:
            raise ValueError(f"tile {kind}: the {port} stub reaches {stub.y0:.3f}..{stub.y1:.3f} "
                             f"um, within {EDGE_CLEAR} um of the tile's edge")
        s.via(2, x, y)
        s.via(3, x, ys[k])
        s.hline("metal4", ys[k], x, x, ext=0.25)
    return s


# ---------------------------------------------------------------------------------------------
# The array
# ---------------------------------------------------------------------------------------------

@dataclass
class Grid:
    """The tiles' grid and what each real slot holds: kind[row][col], line of each real row."""
    rows: int              # R + 2
    cols: int              # C + 2
    kind: list
    half: list             # half of each column ('' for a dummy column)
    line: list             # line of each row (None for a dummy row)


def grid(p: GmArrayParams) -> Grid:
    """The tiles from the placer's placement, with the dummy ring round it."""
    pl = placer.place(p.therm_bits, p.bin_bits, p.cols_per_half)
    R, C = pl.rows, pl.cols
    half = [""] + [None] * C + [""]
    line = [None] * (R + 2)
    kind = [["dr"] * (C + 2) for _ in range(R + 2)]
    for r in range(R):
        for c in range(C):
            slot = pl.slots[r][c]
            k = "dr"
            if slot is not None:
                h, ln = slot
                if half[c + 1] not in (None, h) or line[r + 1] not in (None, ln):
                    raise RuntimeError(f"the placement mixes halves in column {c} or lines in "
                                       f"row {r}: the array routes one of each")
                half[c + 1], line[r + 1] = h, ln
                k = h[0]
            kind[r + 1][c + 1] = k
    if None in half[1:-1]:
        raise RuntimeError("a column of the placement holds no unit")
    return Grid(R + 2, C + 2, kind, half, line)


class Array:
    """Draws the array on a Script with its lower-left tile at (ox, oy)."""

    def __init__(self, p: GmArrayParams, tile: gmfold.Tile, buf: Sub, cell: str,
                 ox: float, oy: float):
        self.p, self.tile, self.buf, self.cell = p, tile, buf, cell
        self.g = grid(p)
        self.s = Script(cell)
        self.ox, self.oy = ox, oy
        self.W, self.H = tile.width_um, tile.height_um
        self.ys = track_y(tile)
        self.labels = {}     # port -> (layer, Rect)

    # -- coordinates ----------------------------------------------------------------------------
    def x(self, col: int, dx: float = 0.0) -> float:
        return tech.snap(self.ox + col * self.W + dx)

    def mirrored(self, row: int) -> bool:
        """Rows alternate, the top dummy row mirrored: its vss track, the highest in a tile's
        frame, then lies between the real rows' enable tracks and the input spines."""
        return (self.g.rows - 1 - row) % 2 == 0

    def y(self, row: int, dy: float = 0.0) -> float:
        """A tile-frame y in row's tile."""
        flip = self.mirrored(row)
        return tech.snap(self.oy + row * self.H + (self.H - dy if flip else dy))

    def track(self, row: int, name: str) -> float:
        return self.y(row, self.ys[TRACK[name]])

    @property
    def top(self) -> float:
        return tech.snap(self.oy + self.g.rows * self.H)

    @property
    def right(self) -> float:
        return self.x(self.g.cols)

    # -- drawing --------------------------------------------------------------------------------
    def draw(self) -> Script:
        self.tiles()
        spines = self.spines()
        self.columns(spines)
        self.rows_and_trunks()
        self.buffers(spines)
        self.ring(spines)
        return self.s

    def ring(self, spines: dict) -> None:
        """The guard ring round the tiles, tied to the vss spine by a via stack on each side
        where the spine crosses it."""
        rp = ring_params(self.p, self.tile)
        d = rp.inset_um
        self.s.comment("guard ring round the tiles, tied to the vss spine on both sides")
        self.s.subcell(f"{self.cell}_ring", "ring", self.x(0) - d, tech.snap(self.oy - d),
                       rp.width_um, rp.height_um)
        y = spines["vss"]
        mid = d - guardring.PTAP_W / 2
        for x in (self.x(0, -mid), self.x(self.g.cols, mid)):
            self.s.via(1, x, y)
            for n in (2, 3):
                self.s.paint(f"metal{n}", _box(x, y, 0.25, 0.25))
                self.s.via(n, x, y)

    def tiles(self) -> None:
        self.s.comment("the tiles: gmfold with its vias and stubs, every other row mirrored")
        for r in range(self.g.rows):
            for c in range(self.g.cols):
                kind = self.g.kind[r][c]
                self.s.subcell(f"{self.cell}_t{kind}", f"t_{r}_{c}", self.x(c),
                               tech.snap(self.oy + r * self.H), self.W, self.H,
                               "v" if self.mirrored(r) else "")

    def bottom_tracks(self) -> tuple:
        """The bottom dummy row's free tracks for dump_a, dump_b and vddg, and the free track
        nearest row 1, tied to vss as a shield, so that no enable track of row 1 runs beside a
        spine (where the row's vss track is nearer still, the shield is a second one)."""
        free = sorted(("en_a", "enb_a", "en_b", "enb_b"), key=lambda t: -self.track(0, t))
        return free[1:], free[0]

    def spines(self) -> dict:
        """Spines (Metal4): net -> y. The inputs on the top dummy row's free tracks, behind
        its vss track; the dumps and vddg on the bottom dummy row's, vss on its vss track (run
        on to the buffers); the outputs and vdd below the array, the outputs farther apart."""
        top, free = self.g.rows - 1, ("en_a", "enb_a", "en_b", "enb_b")
        out = {f"in_{h}": self.track(top, t) for h, t in zip(HALVES, free)}
        spines, _ = self.bottom_tracks()
        out.update({net: self.track(0, t) for net, t in zip(("dump_a", "dump_b", "vddg"),
                                                              spines)})
        out["vss"] = self.track(0, "vss")
        for k, h in enumerate(HALVES):
            out[f"out_{h}"] = tech.snap(self.oy - SPINE_GAP - k * OUT_PITCH)
        out["vdd"] = tech.snap(self.oy - SPINE_GAP - len(HALVES) * OUT_PITCH - SPINE_PITCH)
        return out

    def inside(self, y: float) -> bool:
        return self.oy < y < self.top

    def columns(self, spines: dict) -> None:
        """Metal3 lines a column over its whole height (the out lines on down to their spines),
        each with a Via3 on its spine; the spines span their columns."""
        self.s.comment("Metal3 column lines, each with a Via3 on its spine")
        reach = {}     # spine net -> [x_lo, x_hi]
        for c in range(self.g.cols):
            h = self.g.half[c]
            names = REAL_LINES if h else DUMMY_LINES
            for name in names:
                x = self.x(c, self.tile.tracks[name])
                if not h and name in ("out", "dump"):
                    # A dummy column's out and dump: vss, tied to every row's vss track.
                    self.s.vline("metal3", x, self.oy + EXT, self.top - EXT)
                    for r in range(self.g.rows):
                        self.s.via(3, x, self.track(r, "vss"))
                    continue
                net = {"in": f"in_{h}", "out": f"out_{h}", "dump": f"dump_{h[:1]}"}.get(name, name)
                ys = spines[net]
                self.s.vline("metal3", x, min(ys, self.oy + EXT), max(ys, self.top - EXT))
                if net != "vss":     # vss: its Via3 on every row's vss track is drawn there
                    self.s.via(3, x, ys)
                reach.setdefault(net, [x, x])
                reach[net] = [min(reach[net][0], x), max(reach[net][1], x)]
        self.spine_reach = reach

    def rows_and_trunks(self) -> None:
        """Metal4 row lines; Metal5 trunks over the dummy columns join a line's rows."""
        self.s.comment("the vss track of every row, tied to every column's vss line")
        x_lo, x_hi = self.x(0, 0.2), self.x(self.g.cols, -0.2)
        vss_x = [self.x(c, self.tile.tracks["vss"]) for c in range(self.g.cols)]
        _, shield = self.bottom_tracks()
        ys = [self.track(r, "vss") for r in range(self.g.rows)] + [self.track(0, shield)]
        for y in ys:
            self.s.hline("metal4", y, x_lo, x_hi, ext=0.0)
            for x in vss_x:
                self.s.via(3, x, y)
        self.s.comment("EN and ENB of each row's line, path A to the left, path B to the right")
        n = self.p.lines()
        self.trunk_x = {}
        for path, side in (("a", -1), ("b", 1)):
            for k in range(n):
                for j, pol in enumerate(("en", "enb")):
                    off = TRUNK_X0 + (2 * k + j) * TRUNK_PITCH
                    self.trunk_x[(pol, path, k)] = (self.x(0, off) if side < 0
                                                    else self.x(self.g.cols, -off))
        self.row_ends = {}
        for r in range(1, self.g.rows - 1):
            k = self.g.line[r]
            for path, side in (("a", -1), ("b", 1)):
                for pol in ("en", "enb"):
                    y = self.track(r, f"{pol}_{path}")
                    xt = self.trunk_x[(pol, path, k)]
                    far = self.x(self.g.cols - 1) if side < 0 else self.x(1)
                    self.row_ends[(pol, path, r)] = (xt, far, y)
                    self.s.via(4, xt, y)
        # The lines themselves are drawn with the buffers (one row of each line runs on to its
        # buffer); here the trunks.
        for (pol, path, k), xt in self.trunk_x.items():
            rows = [r for r in range(1, self.g.rows - 1) if self.g.line[r] == k]
            ys = [self.track(r, f"{pol}_{path}") for r in rows]
            tr = self.s.vline("metal5", xt, min(ys), max(ys))
            self.labels[f"{pol}_{path}_{k}"] = ("metal5", tr)

    def spans(self, r: int, y0: float) -> dict:
        """The jogs of a buffer at y0 for row r: (side, lane) -> (y_lo, y_hi) on its lane."""
        out = {}
        for path, side in (("a", -1), ("b", 1)):
            for j, pol in enumerate(("en", "enb")):
                pad = self.buf.ports[pol][1]
                py = y0 + (pad.y0 + pad.y1) / 2
                ty = self.track(r, f"{pol}_{path}")
                out[(side, j)] = (min(py, ty) - LANE_SPACE, max(py, ty) + LANE_SPACE)
        return out

    def buffer_place(self) -> tuple:
        """Where each line's buffer stands: ({line: (row, y0, lane pair)}, lane pairs). Near one
        of its rows, no two buffers overlapping; its two jogs on the first pair of lanes where
        they overlap no other jog; lines with the fewest rows first, each at the least shift
        from its row, then on the lowest lane pair."""
        hb = self.buf.height_um
        mid = (self.g.rows - 1) / 2
        rows_of = {k: [r for r in range(1, self.g.rows - 1) if self.g.line[r] == k]
                   for k in range(self.p.lines())}
        taken, jogs, out = [], {}, {}     # jogs: pair -> [(side, j, lo, hi)]
        for k in sorted(rows_of, key=lambda k: (len(rows_of[k]), k)):
            best = None
            for r in rows_of[k]:
                ys = [self.track(r, t) for t in ("en_a", "enb_a", "en_b", "enb_b")]
                ideal = (min(ys) + max(ys)) / 2 - hb / 2
                for step in range(0, 200):
                    y0s = [tech.snap(ideal + s * step * 0.3) for s in ((1, -1) if step else (1,))]
                    y0s = [y0 for y0 in y0s if self.oy <= y0 and y0 + hb <= self.top and
                           all(y0 + hb + BUF_SPACE <= a or y0 >= b + BUF_SPACE
                               for a, b in taken)]
                    if not y0s:
                        continue
                    y0 = y0s[0]
                    sp = self.spans(r, y0)
                    pair = 0
                    while any(side == s2 and j == j2 and lo < hi2 and lo2 < hi
                              for (side, j), (lo, hi) in sp.items()
                              for s2, j2, lo2, hi2 in jogs.get(pair, [])):
                        pair += 1
                    cost = (step, pair, abs(r - mid))
                    if best is None or cost < best[0]:
                        best = (cost, r, y0, pair, sp)
                    break
            if best is None:
                return self.buffer_stack(rows_of)
            _, r, y0, pair, sp = best
            taken.append((y0, y0 + hb))
            jogs.setdefault(pair, []).extend((s, j, lo, hi) for (s, j), (lo, hi) in sp.items())
            out[k] = (r, y0, pair)
        return out, 1 + max(p for _, _, p in out.values())

    def buffer_stack(self, rows_of: dict) -> tuple:
        """The buffers stacked from the array's bottom in line order (a short array), each at
        its nearest row, its jogs on the first lane pair free of them."""
        hb = self.buf.height_um
        jogs, out = {}, {}
        for k in range(self.p.lines()):
            y0 = tech.snap(self.oy + k * (hb + BUF_SPACE))
            if y0 + hb > self.top:
                raise ValueError(f"{self.p.lines()} buffers of {hb} um do not fit beside the "
                                 f"array's {self.top - self.oy:.2f} um")
            r = min(rows_of[k], key=lambda r: abs(self.oy + (r + 0.5) * self.H - (y0 + hb / 2)))
            sp = self.spans(r, y0)
            pair = 0
            while any(side == s2 and j == j2 and lo < hi2 and lo2 < hi
                      for (side, j), (lo, hi) in sp.items() for s2, j2, lo2, hi2 in jogs.get(pair, [])):
                pair += 1
            jogs.setdefault(pair, []).extend((s, j, lo, hi) for (s, j), (lo, hi) in sp.items())
            out[k] = (r, y0, pair)
        return out, 1 + max(p for _, _, p in out.values())

    def lane_x(self, side: int, pair: int, j: int) -> float:
        """A jog's lane: EN (j 0) or ENB (j 1) on lane pair `pair`, from the array's edge."""
        d = JOG_X0 + (2 * pair + j) * LANE_PITCH
        return self.x(0) - d if side < 0 else self.right + d

    def buffers(self, spines: dict) -> None:
        """The buffers, their jogs to their row's tracks (Metal2 out of the pad to its lane,
        Metal3 along the lane), the row lines, the inputs' Metal3 to the edge, and the
        buffers' vdd and vss."""
        place, pairs = self.buffer_place()
        gap = tech.snap(JOG_X0 + 2 * pairs * LANE_PITCH + BUF_GAP)
        b = self.buf
        pads = {k: b.ports[k][1] for k in ("in", "en", "enb")}
        self.s.comment("enable buffers: path A left of the array, path B right (mirrored)")
        for path, side in (("a", -1), ("b", 1)):
            xb = (self.x(0) - gap - b.width_um) if side < 0 else (self.right + gap)
            edge = tech.snap(xb - 0.6) if side < 0 else tech.snap(xb + b.width_um + 0.6)
            for k, (r, y0, pair) in place.items():
                self.s.subcell(BUF_CELL, f"b_{path}_{k}", xb, y0, b.width_um, b.height_um,
                               "" if side < 0 else "h")

                def at(rect: Rect) -> tuple:
                    cx = (rect.x0 + rect.x1) / 2
                    cy = (rect.y0 + rect.y1) / 2
                    return (tech.snap(xb + (cx if side < 0 else b.width_um - cx)),
                            tech.snap(y0 + cy))
                # EN and ENB: Metal2 from the pad to its lane, Via2, Metal3 along the lane to
                # the row's track, Via3, and the row line from there to its far end.
                for j, pol in enumerate(("en", "enb")):
                    px, py = at(pads[pol])
                    xl = self.lane_x(side, pair, j)
                    ty = self.track(r, f"{pol}_{path}")
                    self.s.hline("metal2", py, px, xl, w=0.3)
                    self.s.via(2, xl, py)
                    self.s.vline("metal3", xl, py, ty)
                    self.s.via(3, xl, ty)
                    xt, far, _ = self.row_ends[(pol, path, r)]
                    self.s.hline("metal4", ty, xl, far)
                # The input: Via2 on its pad, Metal3 to the cell's edge, labelled there.
                px, py = at(pads["in"])
                self.s.via(2, px, py)
                self.s.hline("metal3", py, px, edge, w=LINE)
                self.labels[f"en_{path}[{k}]"] = ("metal3", _box(edge - side * 0.15, py,
                                                                 0.15, 0.15))
            for r in range(1, self.g.rows - 1):
                k = self.g.line[r]
                if place[k][0] == r:
                    continue
                for pol in ("en", "enb"):
                    xt, far, y = self.row_ends[(pol, path, r)]
                    self.s.hline("metal4", y, xt, far)
            self.buffer_power(side, xb, place, spines)

    def buffer_power(self, side: int, xb: float, place: dict, spines: dict) -> None:
        """vss and vdd of a buffer column: Metal5 lines over the buffers' outer ends, a stack of
        vias on each buffer's rail, vss up to its spine, vdd down to its spine."""
        b = self.buf
        rails = {net: b.ports[net][1] for net in ("vss", "vdd")}
        xs = {}
        for j, net in enumerate(("vss", "vdd")):
            off = POWER_X[j]
            xs[net] = tech.snap(xb + off) if side < 0 else tech.snap(xb + b.width_um - off)
        for k, (r, y0, _) in place.items():
            for net, rect in rails.items():
                y = tech.snap(y0 + (rect.y0 + rect.y1) / 2)
                x = xs[net]
                self.s.via(1, x, y)
                for n in (2, 3, 4):
                    self.s.paint(f"metal{n}", _box(x, y, 0.25, 0.25))
                    self.s.via(n, x, y)
        ys = [y0 for _, y0, _ in place.values()]
        lo, hi = min(ys), max(ys) + b.height_um
        self.s.vline("metal5", xs["vss"], min(lo, spines["vss"]), max(hi, spines["vss"]))
        self.s.via(4, xs["vss"], spines["vss"])
        self.s.vline("metal5", xs["vdd"], spines["vdd"], hi)
        self.s.via(4, xs["vdd"], spines["vdd"])
        for net in ("vss", "vdd"):
            lo_x, hi_x = self.spine_reach.get(net, [xs[net], xs[net]])
            self.spine_reach[net] = [min(lo_x, xs[net]), max(hi_x, xs[net])]

    def draw_spines(self, spines: dict) -> None:
        self.s.comment("the spines (Metal4), each labelled at its left end")
        for net, y in spines.items():
            lo, hi = self.spine_reach[net]
            # Inside the dummy rows a spine has a row track's width; outside, more.
            w, ext = (ROW_LINE, EXT) if self.inside(y) else (0.4, 0.25)
            r = self.s.hline("metal4", y, lo, hi, w=w, ext=ext)
            self.labels[net] = ("metal4", _r(r.x0, r.y0, r.x0 + 0.4, r.y1))


def unit_sub(up: GmSteerParams) -> tuple:
    """gmfold's Tcl (to its save), its tile and port rectangles."""
    geom = kitgeom.probe(gmfold.device_table(up))
    tile = gmfold.tile(up, geom)
    sub = sub_script(gmfold.layout_script(up, geom, cell="gmfold"), gmfold.PORTS)
    return sub, tile


def buffer_sub(bp) -> Sub:
    geom = kitgeom.probe(enbuf.device_table(bp))
    return sub_script(enbuf.layout_script(bp, geom, cell=BUF_CELL), enbuf.PORTS)


def ring_params(p: GmArrayParams, tile: gmfold.Tile) -> guardring.GuardRingParams:
    """The guard ring's box: the tiles, dummies included."""
    g = grid(p)
    return guardring.GuardRingParams(box_w_um=tech.snap(g.cols * tile.width_um),
                                     box_h_um=tech.snap(g.rows * tile.height_um))


def layout_script(p: GmArrayParams, unit: tuple, buf: Sub, cell: str = "gmarray",
                  gds_path: str | None = None, lef_path: str | None = None) -> str:
    """Magic Tcl that draws gmfold, enbuf, the four tile cells and the array, its box from the
    origin; unit is unit_sub(), buf buffer_sub()."""
    usub, tile = unit
    parts = [usub.tcl, buf.tcl]
    ring = guardring.layout_script(ring_params(p, tile), cell=f"{cell}_ring")
    parts.append(sub_script(ring, ("vss",)).tcl)
    for kind in KINDS:
        t = tile_script(f"{cell}_t{kind}", kind, "gmfold", tile)
        # The tile's box is the unit's: Magic places a mirrored cell by its box, and the
        # unit's well and implants reach past its tile.
        parts.append("\n".join(t.lines + [
            f"property FIXED_BBOX {{0 0 {tile.width_um:g} {tile.height_um:g}}}",
            "select clear", f"save {cell}_t{kind}"]) + "\n")

    def build(ox, oy):
        a = Array(p, tile, buf, cell, ox, oy)
        a.draw()
        a.draw_spines(a.spines())
        return a

    box = build(0.0, 0.0).s.bbox()
    a = build(tech.snap(EDGE - box.x0), tech.snap(EDGE - box.y0))
    w, h = tech.snap(box.width + 2 * EDGE), tech.snap(box.height + 2 * EDGE)
    a.s.lines.append(f"property FIXED_BBOX {{0 0 {w:g} {h:g}}}")
    a.s.comment("ports in order, then the enable lines after the buffers (labels an own check reads)")
    for k, name in enumerate(ports(p), start=1):
        layer, r = a.labels[name]
        a.s.label(name, layer, r, port=k)
    for name, (layer, r) in sorted(a.labels.items()):
        if re.match(r"enb?_[ab]_\d+$", name):
            a.s.label(name, layer, _r(r.x0, r.y0, r.x1, min(r.y1, r.y0 + 0.4)))
    text = a.s.finish(gds_path, lef_path)
    if lef_path:
        # One obstruction over the whole array, the pins apart: the array's wires are its own.
        text = text.replace(f"lef write {lef_path}\n", f"lef write {lef_path} -hide\n")
    return "".join(parts) + text


def add_arguments(ap: argparse.ArgumentParser) -> None:
    d = GmArrayParams()
    ap.add_argument("--therm-bits", dest="therm_bits", type=int, default=d.therm_bits)
    ap.add_argument("--bin-bits", dest="bin_bits", type=int, default=d.bin_bits)
    ap.add_argument("--cols-per-half", dest="cols_per_half", type=int, default=d.cols_per_half)
    ap.add_argument("--kit", default=d.kit)


def from_arguments(args) -> GmArrayParams:
    return GmArrayParams(args.therm_bits, args.bin_bits, args.cols_per_half, args.kit)


def main(argv=None) -> int:
    return gmcell.tcl_command(
        argv, "gmarray", add_arguments,
        lambda args: layout_script(from_arguments(args), unit_sub(GmSteerParams()),
                                   buffer_sub(enbuf.EnbufParams()), cell=args.cell,
                                   gds_path=args.gds, lef_path=args.lef))


if __name__ == "__main__":
    sys.exit(main())
