"""The common-centroid placer: the 8-bit placement by hand, small arrays, refusals, text form."""

import pytest

from eistapcells import placer
from eistapcells.placer import HALVES, PlacementError


@pytest.fixture(scope="module")
def p8():
    return placer.place(4, 4, 4)


def test_8bit_grid_and_rows(p8):
    assert (p8.rows, p8.cols) == (65, 16)
    assert p8.line_units == (16,) * 15 + (1, 2, 4, 8)
    # bit 4u on the centre row, 2u and 1u next to it, 8u on the next pair out
    assert p8.line_rows(17) == (32,)
    assert p8.line_rows(16) == (31,) and p8.line_rows(15) == (33,)
    assert p8.line_rows(18) == (30, 34)
    # the fold: segment i takes pair i and pair 31-i of the 30 segment pairs (rows 0..29, 35..64)
    for i in range(15):
        assert p8.line_rows(i) == (i, 29 - i, 35 + i, 64 - i)
    # every row one line, all halves in it
    for row in p8.slots:
        assert len({s[1] for s in row if s}) == 1 and {s[0] for s in row if s} == set(HALVES)


def test_8bit_columns_and_second_moments(p8):
    cols = p8.half_columns()
    assert cols == placer.half_columns(4) == {"ap": (0, 6, 9, 15), "an": (3, 5, 10, 12),
                                              "bp": (1, 7, 8, 14), "bn": (2, 4, 11, 13)}
    for h, cs in cols.items():
        assert all(15 - c in cs for c in cs), h          # mirror pairs: every half centred
    m = placer.column_moments(cols, 16)
    want = {"ap": 117.0, "an": 53.0, "bp": 85.0, "bn": 85.0, "A": 170.0, "B": 170.0}
    assert m == want, f"second moments (pitch^2): {m}"
    # nearest column of each half: 1.5, 2.5, 0.5, 3.5 pitches (one of the 4 inner pairs each)
    near = {h: min(abs(c - 7.5) for c in cs) for h, cs in cols.items()}
    assert near == {"ap": 1.5, "an": 2.5, "bp": 0.5, "bn": 3.5}


def test_8bit_centroids(p8):
    for h in HALVES:
        for line in range(15):
            assert p8.count(h, line) == 16
            assert p8.centroid(h, line) == (0.0, 0.0), (h, placer.line_name(line))
        for line, u in zip(range(15, 19), (1, 2, 4, 8)):
            assert p8.count(h, line) == u
        assert p8.centroid(h, 17) == p8.centroid(h, 18) == (0.0, 0.0)
        assert p8.centroid(h, 16) == (0.0, -1.0)
        near = min(abs(c - 7.5) for _, c in p8.cells(h))
        assert p8.centroid(h, 15) == (near, 1.0)          # the 1-unit bit: nearest right column
        dx, dy = p8.centroid(h)
        assert abs(dx) < 0.02 and abs(dy) < 0.01
    assert sum(s is None for row in p8.slots for s in row) == 65 * 16 - 4 * 255


@pytest.mark.parametrize("t,b", [(1, 2), (2, 2)])
def test_small_arrays_segments_exactly_centred(t, b):
    p = placer.place(t, b, 2)
    assert p.cols == 8
    for h in HALVES:
        for line, u in enumerate(p.line_units):
            assert p.count(h, line) == u
            dx, dy = p.centroid(h, line)
            if line < 2 ** t - 1:
                assert (dx, dy) == (0.0, 0.0), (t, b, h, line)
            else:
                assert abs(dy) <= 1


def test_small_array_t2_b1_cannot_centre_its_segments():
    """3 segments of 2 units and the 1-unit bit are single rows: R = 4, two of the four single
    rows lie 1.5 rows off; the scheme puts segment 3 and the 1-unit bit there (documented)."""
    p = placer.place(2, 1, 2)
    assert (p.rows, p.cols) == (4, 8)
    assert [p.line_rows(k) for k in range(4)] == [(1,), (2,), (0,), (3,)]
    assert p.centroid("ap", 2) == (0.0, -1.5)


def test_snake_beyond_eight_pairs():
    cols = placer.half_columns(6)
    assert sorted(c for cs in cols.values() for c in cs) == list(range(24))
    for h, cs in cols.items():
        assert all(23 - c in cs for c in cs), h
    # dealt ap bp bn an, an bn bp ap, ap bp bn an from the centre out
    assert cols["ap"] == (3, 4, 11, 12, 19, 20)
    p = placer.place(4, 4, 6)
    assert all(p.count(h, k) == u for h in HALVES for k, u in enumerate(p.line_units))


def test_explicit_grid_pads_evenly():
    p = placer.place(4, 4, 4, rows=69, cols=20)
    assert (p.rows, p.cols) == (69, 20)
    assert all(s is None for s in p.slots[0] + p.slots[1] + p.slots[-1])
    assert all(p.centroid(h, k) == (0.0, 0.0) for h in HALVES for k in range(15))


@pytest.mark.parametrize("kw,msg", [
    (dict(line_units=(16,) * 15 + (1, 2, 4, 9)), "add to 256, not 255"),
    (dict(line_units=(16,) * 15 + (1, 2, 4)), "19"),
    (dict(cph=3), "even"), (dict(cph=0), "even"),
    (dict(therm_bits=0), "therm_bits"), (dict(bin_bits=7), "bin_bits"),
    (dict(rows=64), "grid too small: 64 rows"), (dict(cols=12), "grid too small: 12 cols"),
    (dict(rows=66), "odd"),
])
def test_refusals(kw, msg):
    args = dict(therm_bits=4, bin_bits=4, cph=4) | kw
    with pytest.raises(PlacementError, match=msg):
        placer.place(**args)


def test_text_round_trip(p8, tmp_path):
    path = p8.write(tmp_path / "p.txt", comments=["a test"])
    text = path.read_text()
    assert text.startswith("# a test\n# placement: therm_bits=4 bin_bits=4 cph=4\n")
    assert text.splitlines()[2].split()[:3] == ["ap00", "bp00", "bn00"]     # top row first
    assert placer.read_placement(path) == p8


@pytest.mark.parametrize("body,msg", [("ap00 ap7\n", "garbled token 'ap7'"),
                                      ("ap00 --\nap00\n", "ragged row"),
                                      ("ap00 cp01\n", "unknown half 'cp'"),
                                      ("# only a comment\n", "no rows")])
def test_reader_refuses(body, msg):
    with pytest.raises(PlacementError, match=msg):
        placer.parse_placement(body)


def test_line_names():
    assert placer.line_name(7) == "segment 8" and placer.line_name(18) == "bit 8u"
    assert placer.line_name(3, 2, 1) == "bit 1u"
    with pytest.raises(PlacementError):
        placer.line_name(19)
