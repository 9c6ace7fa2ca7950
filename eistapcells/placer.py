"""The common-centroid placer of the gm arrays: which unit slot holds which half's enable line.

The array is a grid of unit slots, columns (x) and rows (y); row 0 is the bottom row, column 0
the left one. Units are long in x and thin in y. The block has four halves, A+ A- B+ B- ('ap',
'an', 'bp', 'bn'); the two halves of a path share its enable lines, in the line order of
eistapcells.dac generalised to T thermometer and B binary bits: lines 0 .. 2^T-2 are the
thermometer segments 1 .. 2^T-1 of 2^B units each, then the B bits of 1, 2, 4, ... units;
2^(T+B)-1 units a half (8-bit default: 19 lines, 255 units).

The scheme (chosen for routing: a column is one half's output spine, a row one enable line):

Columns belong to halves. C = 4*cph columns (cph columns a half, even). The column pairs
p_k = (k, C-1-k), k = 0 .. C/2-1, lie symmetric about the centre, so every half, which gets
cph/2 of them, has its columns centred. Which pairs go to which half: when C/2 <= 8, every
assignment is tried (2520 for cph = 4) and the least, in this order, is kept:
  1. |M2(A+) + M2(A-) - M2(B+) - M2(B-)|, M2 = a half's sum of squared column distances from
     the centre (a bowl-shaped gradient then moves both paths alike);
  2. |M2(A+) - M2(A-)| + |M2(B+) - M2(B-)| (+ and - alike within each path);
  3. the halves' nearest-column distances, sorted largest first, compared as a tuple (every
     half gets a column as near the centre as possible, for its 1-unit bit);
  4. ties: the first in enumeration order (halves ap, an, bp, bn take combinations of the pairs
     in itertools.combinations order, ap first), so the result is deterministic.
When C/2 > 8 the pairs, nearest the centre first, are dealt in a snake (boustrophedon) order:
ap, bp, bn, an, then an, bn, bp, ap, and so on (in a two-round snake the half dealt s-th gets
ranks s and 7-s; ap and an, dealt first and last, make path A, so A and B get equal rank sums).

Rows belong to enable lines, one line a row, the row holding that line's units of all four
halves, each half in its own columns. A line of u units a half fills n = ceil(u/cph) rows. If n
is odd, the line takes one single row (holding the remainder u - (n-1)*cph, the partial row)
plus (n-1)/2 symmetric row pairs (r, R-1-r) of full rows. If n is even, it takes n/2 pairs; when
u is not a multiple of cph (only when cph is not a power of two) the remainder is shared by the
two rows of its nearest pair, ceil and floor of (cph + rem)/2, one unit off symmetric if odd.
  Single rows take the rows nearest the centre, largest unit count first (ties by line index);
among rows at equal distance the lower row first (8-bit: bit 4u on the centre row 32, bit 2u on
row 31, bit 1u on row 33). R, the total of rows, has the parity of the count of singles, so the
singles fill the centre rows and the rest stays in symmetric pairs.
  Row pairs, sorted nearest the centre first, go first to the binary bits (smallest bit first,
each its pairs in a run: 8-bit: bit 8u on rows 30 and 34), then to the thermometer segments by
a fold: in round j (j = 0, 1, ...) each segment still short of pairs takes the next pair, in
line order on even rounds and in reverse line order on odd rounds. With two pairs a segment
(8-bit) segment i (line i-1, of S segments) takes pair i and pair 2S+1-i among the segments'
pairs: near and far alike, every segment's mean pair distance the same.

Within a partial row a half's c < cph units take: for an odd c, the right-hand column of the
half's pair nearest the centre (the same side in every half, so a gradient moves + and - alike);
the even rest takes the half's next nearest pairs (both columns each). The slots left are spares
(dummies, en tied to vss in the layout).

The text form (tests/cases): one line a row, top row first, tokens separated by spaces, a token
'<half><line:02d>' ('ap07') or '--' for a spare; '#' starts a comment line. A comment line
'# placement: therm_bits=4 bin_bits=4 cph=4' gives the sizes (written by Placement.to_text).
"""

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

HALVES = ("ap", "an", "bp", "bn")
HALF_NAMES = {"ap": "A+", "an": "A-", "bp": "B+", "bn": "B-"}
PATH_HALVES = {"a": ("ap", "an"), "b": ("bp", "bn")}
SNAKE = ("ap", "bp", "bn", "an")       # the deal order beyond 8 column pairs (then reversed)
EXHAUSTIVE_MAX_PAIRS = 8

Slot = tuple[str, int]                 # (half, line)


class PlacementError(ValueError):
    """Sizes, unit counts, a grid or a text form that the placer cannot take."""


def _int_in(name: str, value, lo: int, hi: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlacementError(f"{name}: {value!r} is not a whole number")
    if not lo <= value <= hi:
        raise PlacementError(f"{name}: {value} is outside {lo}..{hi}")
    return value


def _check_bits(therm_bits, bin_bits) -> None:
    _int_in("therm_bits", therm_bits, 1, 6)
    _int_in("bin_bits", bin_bits, 1, 6)


def _check_cph(cph) -> None:
    if isinstance(cph, bool) or not isinstance(cph, int):
        raise PlacementError(f"cph: {cph!r} is not a whole number")
    if cph < 2 or cph % 2:
        raise PlacementError(f"cph: {cph} columns a half; it must be even and at least 2 "
                             "(a half's columns come in pairs symmetric about the centre)")


def n_segments(therm_bits: int) -> int:
    return 2 ** therm_bits - 1


def line_units(therm_bits: int = 4, bin_bits: int = 4) -> tuple[int, ...]:
    """Units a half behind each line: 2^T-1 segments of 2^B units, then bits of 1, 2, 4, ..."""
    return _nominal_units(therm_bits, bin_bits)


def _nominal_units(therm_bits, bin_bits):
    _check_bits(therm_bits, bin_bits)
    return (2 ** bin_bits,) * n_segments(therm_bits) + tuple(2 ** b for b in range(bin_bits))


def line_name(line: int, therm_bits: int = 4, bin_bits: int = 4) -> str:
    """'segment 8' or 'bit 4u', in the style of dac.line_name, for any T and B."""
    _check_bits(therm_bits, bin_bits)
    nseg = n_segments(therm_bits)
    if isinstance(line, bool) or not isinstance(line, int) or not 0 <= line < nseg + bin_bits:
        raise PlacementError(f"line {line!r} is outside 0..{nseg + bin_bits - 1}")
    if line < nseg:
        return f"segment {line + 1}"
    return f"bit {2 ** (line - nseg)}u"


def _pair_dist2(cols: int, k: int) -> int:
    """Twice the distance of column pair k (columns k, cols-1-k) from the centre, in pitches."""
    return cols - 1 - 2 * k


def half_columns(cph: int = 4) -> dict[str, tuple[int, ...]]:
    """The columns of each half (sorted), by the search or the snake of the module's doc."""
    _check_cph(cph)
    cols = 4 * cph
    npairs = cols // 2
    per = cph // 2
    if npairs <= EXHAUSTIVE_MAX_PAIRS:
        best_key, best = None, None
        for assign in _assignments(list(range(npairs)), per, 4):
            m2 = [sum(_pair_dist2(cols, k) ** 2 for k in ks) for ks in assign]
            near = [min(_pair_dist2(cols, k) for k in ks) for ks in assign]
            key = (abs(m2[0] + m2[1] - m2[2] - m2[3]),
                   abs(m2[0] - m2[1]) + abs(m2[2] - m2[3]),
                   tuple(sorted(near, reverse=True)))
            if best_key is None or key < best_key:
                best_key, best = key, assign
        pairs = dict(zip(HALVES, best))
    else:
        order = sorted(range(npairs), key=lambda k: _pair_dist2(cols, k))   # nearest first
        pairs = {h: [] for h in HALVES}
        for i, k in enumerate(order):
            rnd, pos = divmod(i, 4)
            deal = SNAKE if rnd % 2 == 0 else SNAKE[::-1]
            pairs[deal[pos]].append(k)
    return {h: tuple(sorted(c for k in pairs[h] for c in (k, cols - 1 - k))) for h in HALVES}


def _assignments(items, per, groups):
    """Every split of items into `groups` labelled groups of `per`, in a fixed order."""
    if groups == 0:
        yield ()
        return
    for comb in itertools.combinations(items, per):
        rest = [x for x in items if x not in comb]
        for tail in _assignments(rest, per, groups - 1):
            yield (comb,) + tail


def column_moments(columns: dict[str, tuple[int, ...]], cols: int) -> dict[str, float]:
    """Each half's (and path A's, B's) sum of squared column distances from the centre,
    in pitches^2 (keys ap an bp bn A B)."""
    c0 = (cols - 1) / 2
    m = {h: float(sum((c - c0) ** 2 for c in columns[h])) for h in HALVES}
    m["A"] = m["ap"] + m["an"]
    m["B"] = m["bp"] + m["bn"]
    return m


def _half_order(columns: tuple[int, ...], cols: int) -> tuple[list[int], list[tuple[int, int]]]:
    """A half's columns for a partial row: its pairs nearest the centre first (right, left)."""
    c0 = (cols - 1) / 2
    right = sorted((c for c in columns if c > c0), key=lambda c: c - c0)
    return right, [(c, cols - 1 - c) for c in right]


def _row_columns(columns: tuple[int, ...], cols: int, count: int) -> list[int]:
    """The columns of a half that hold `count` of its units in one row (module doc)."""
    if count >= len(columns):
        return list(columns)
    right, pairs = _half_order(columns, cols)
    out = []
    start = 0
    if count % 2:
        out.append(right[0])          # the odd unit: the right column of the nearest pair
        start = 1
    for c_r, c_l in pairs[start:start + count // 2]:
        out += [c_r, c_l]
    return sorted(out)


@dataclass(frozen=True)
class Placement:
    """slots[row][col] = (half, line) or None (a spare); row 0 bottom, column 0 left.
    line_units: units a half behind each line; therm_bits, bin_bits, cph: None when unknown
    (a placement read from a text form without its sizes)."""
    slots: tuple[tuple[Optional[Slot], ...], ...]
    line_units: tuple[int, ...]
    therm_bits: Optional[int] = None
    bin_bits: Optional[int] = None
    cph: Optional[int] = None

    @property
    def rows(self) -> int:
        return len(self.slots)

    @property
    def cols(self) -> int:
        return len(self.slots[0]) if self.slots else 0

    @property
    def centre(self) -> tuple[float, float]:
        """(column, row) of the grid's centre."""
        return (self.cols - 1) / 2, (self.rows - 1) / 2

    def cells(self, half: Optional[str] = None, line: Optional[int] = None):
        """[(row, col)] of the units of a half ('ap'..; 'a' or 'b' for a path; None: all) and
        line (None: all lines); spares never."""
        halves = PATH_HALVES.get(half, (half,)) if half is not None else HALVES
        return [(r, c) for r, row in enumerate(self.slots) for c, s in enumerate(row)
                if s is not None and s[0] in halves and (line is None or s[1] == line)]

    def count(self, half: str, line: int) -> int:
        return len(self.cells(half, line))

    def centroid(self, half: Optional[str] = None, line: Optional[int] = None):
        """(dx, dy) of the units' mean from the grid's centre, in pitches; None if no unit."""
        cells = self.cells(half, line)
        if not cells:
            return None
        c0, r0 = self.centre
        return (sum(c for _, c in cells) / len(cells) - c0,
                sum(r for r, _ in cells) / len(cells) - r0)

    def line_rows(self, line: int) -> tuple[int, ...]:
        """The rows that hold a line's units."""
        return tuple(sorted({r for r, _ in self.cells(None, line)}))

    def half_columns(self) -> dict[str, tuple[int, ...]]:
        """The columns each half's units use."""
        return {h: tuple(sorted({c for _, c in self.cells(h)})) for h in HALVES}

    def to_text(self, comments=()) -> str:
        """The text form, top row first; `comments` first, then the sizes' comment."""
        out = [f"# {c}" for c in comments]
        if self.therm_bits is not None:
            out.append(f"# placement: therm_bits={self.therm_bits} bin_bits={self.bin_bits}"
                       + (f" cph={self.cph}" if self.cph is not None else ""))
        for row in reversed(self.slots):
            out.append(" ".join("--" if s is None else f"{s[0]}{s[1]:02d}" for s in row))
        return "\n".join(out) + "\n"

    def write(self, path, comments=()) -> Path:
        path = Path(path)
        path.write_text(self.to_text(comments))
        return path


def place(therm_bits: int = 4, bin_bits: int = 4, cph: int = 4, *,
          line_units: Optional[tuple[int, ...]] = None,
          rows: Optional[int] = None, cols: Optional[int] = None) -> Placement:
    """Place the four halves' units by the scheme of the module's doc.

    line_units: units a half behind each line (default 2^T-1 segments of 2^B, then the bits);
    must add to 2^(T+B)-1. rows, cols: an explicit grid, at least the placement's; any extra
    rows or columns are spares split evenly on both sides (an odd extra is refused: the array
    would sit off the grid's centre)."""
    _check_bits(therm_bits, bin_bits)
    _check_cph(cph)
    nominal = _nominal_units(therm_bits, bin_bits)
    if line_units is None:
        units = nominal
    else:
        units = tuple(line_units)
        if len(units) != len(nominal):
            raise PlacementError(f"line_units: {len(units)} lines; {therm_bits} thermometer and "
                                 f"{bin_bits} binary bits make {len(nominal)}")
        for i, u in enumerate(units):
            if isinstance(u, bool) or not isinstance(u, int) or u < 1:
                raise PlacementError(f"line_units[{i}] = {u!r} is not a positive whole number")
        full = 2 ** (therm_bits + bin_bits) - 1
        if sum(units) != full:
            raise PlacementError(f"line_units add to {sum(units)}, not {full} = "
                                 f"2^{therm_bits + bin_bits}-1 (units a half)")
    nseg = n_segments(therm_bits)
    ncols = 4 * cph
    columns = half_columns(cph)

    # Each line's rows: singles (count) and pairs ((count, count)).
    singles, pair_need = [], {}
    for line, u in enumerate(units):
        n = math.ceil(u / cph)
        rem = u - (n - 1) * cph
        fill = []
        if n % 2:
            singles.append((line, rem))
            fill = [(cph, cph)] * ((n - 1) // 2)
        else:
            fill = [(cph, cph)] * (n // 2)
            if rem != cph:
                fill[0] = ((cph + rem + 1) // 2, (cph + rem) // 2)
        pair_need[line] = fill
    n_single = len(singles)
    n_pairs = sum(len(f) for f in pair_need.values())
    nrows = n_single + 2 * n_pairs
    mid = (nrows - 1) / 2

    rows_of = {}                                  # row -> (line, count)
    single_rows = sorted(range(nrows), key=lambda r: (abs(r - mid), r))[:n_single]
    for (line, cnt), r in zip(sorted(singles, key=lambda s: (-s[1], s[0])), single_rows):
        rows_of[r] = (line, cnt)
    # Pairs nearest the centre first: (lower row, upper row).
    pair_rows = [(r, nrows - 1 - r) for r in range((nrows - n_single) // 2 - 1, -1, -1)]
    taken = iter(pair_rows)
    for line in sorted((ln for ln in range(nseg, len(units))), key=lambda ln: (units[ln], ln)):
        for cnt in pair_need[line]:
            lo, hi = next(taken)
            rows_of[lo], rows_of[hi] = (line, cnt[0]), (line, cnt[1])
    todo = {ln: list(pair_need[ln]) for ln in range(nseg)}
    rnd = 0
    while any(todo.values()):
        order = range(nseg) if rnd % 2 == 0 else range(nseg - 1, -1, -1)
        for line in order:
            if todo[line]:
                cnt = todo[line].pop(0)
                lo, hi = next(taken)
                rows_of[lo], rows_of[hi] = (line, cnt[0]), (line, cnt[1])
        rnd += 1
    assert len(rows_of) == nrows

    grid = [[None] * ncols for _ in range(nrows)]
    for r, (line, cnt) in rows_of.items():
        for h in HALVES:
            for c in _row_columns(columns[h], ncols, cnt):
                grid[r][c] = (h, line)

    # An explicit grid: at least this big; extra rows and columns on both sides alike.
    want_r = nrows if rows is None else rows
    want_c = ncols if cols is None else cols
    for name, want, need in (("rows", want_r, nrows), ("cols", want_c, ncols)):
        if isinstance(want, bool) or not isinstance(want, int):
            raise PlacementError(f"{name}: {want!r} is not a whole number")
        if want < need:
            raise PlacementError(f"grid too small: {want} {name}; the placement of "
                                 f"{therm_bits}+{bin_bits} bits with cph={cph} needs {need}")
        if (want - need) % 2:
            raise PlacementError(f"{name}: {want} leaves an odd {want - need} spare {name} "
                                 "around the placement, which would sit off the grid's centre")
    pr, pc = (want_r - nrows) // 2, (want_c - ncols) // 2
    grid = [[None] * want_c for _ in range(pr)] + \
           [[None] * pc + row + [None] * pc for row in grid] + \
           [[None] * want_c for _ in range(pr)]
    return Placement(slots=tuple(tuple(row) for row in grid), line_units=tuple(units),
                     therm_bits=therm_bits, bin_bits=bin_bits, cph=cph)


_TOKEN = re.compile(r"(..)(\d\d)")
_SIZES = re.compile(r"#\s*placement:(.*)")


def parse_placement(text: str, *, therm_bits: Optional[int] = None,
                    bin_bits: Optional[int] = None, source: str = "placement") -> Placement:
    """A Placement from the text form. Sizes from the arguments, else from a '# placement:'
    comment; line_units are then the nominal ones, else counted from the slots (the most of
    any half). Unit counts are not checked here (test placements may be broken on purpose)."""
    sizes = {}
    body = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            m = _SIZES.match(line)
            if m:
                for kv in m.group(1).split():
                    k, _, v = kv.partition("=")
                    if k in ("therm_bits", "bin_bits", "cph") and v.isdigit():
                        sizes[k] = int(v)
            continue
        row = []
        for tok in line.split():
            if tok == "--":
                row.append(None)
                continue
            m = _TOKEN.fullmatch(tok)
            if not m:
                raise PlacementError(f"{source}:{n}: garbled token {tok!r} "
                                     "(want <half><line:02d> like ap07, or --)")
            if m.group(1) not in HALVES:
                raise PlacementError(f"{source}:{n}: unknown half {m.group(1)!r} in {tok!r} "
                                     f"(halves: {', '.join(HALVES)})")
            row.append((m.group(1), int(m.group(2))))
        if body and len(row) != len(body[0][1]):
            raise PlacementError(f"{source}:{n}: ragged row of {len(row)} slots; "
                                 f"row at line {body[0][0]} has {len(body[0][1])}")
        body.append((n, row))
    if not body:
        raise PlacementError(f"{source}: no rows")
    tb = therm_bits if therm_bits is not None else sizes.get("therm_bits")
    bb = bin_bits if bin_bits is not None else sizes.get("bin_bits")
    slots = tuple(tuple(r) for _, r in reversed(body))
    if tb is not None and bb is not None:
        units = line_units(tb, bb)
    else:
        tb = bb = None
        nlines = 1 + max((s[1] for row in slots for s in row if s), default=-1)
        units = tuple(max(sum(1 for row in slots for s in row if s == (h, ln)) for h in HALVES)
                      for ln in range(nlines))
    return Placement(slots=slots, line_units=units, therm_bits=tb, bin_bits=bb,
                     cph=sizes.get("cph"))


def read_placement(path, *, therm_bits: Optional[int] = None,
                   bin_bits: Optional[int] = None) -> Placement:
    path = Path(path)
    return parse_placement(path.read_text(), therm_bits=therm_bits, bin_bits=bin_bits,
                           source=str(path))
