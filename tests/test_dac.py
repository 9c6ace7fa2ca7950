"""The gmDAC's decode: which lines a code word turns on, written out by hand."""

import math

import numpy as np
import pytest

from eistapcells import dac

# code: (thermometer segments on, binary bits 1u 2u 4u 8u)
CASES = {
    0: (0, (0, 0, 0, 0)),
    15: (0, (1, 1, 1, 1)),
    16: (1, (0, 0, 0, 0)),
    137: (8, (1, 0, 0, 1)),    # 137 = 8*16 + 9 = 128 + 8 + 1
    240: (15, (0, 0, 0, 0)),
    255: (15, (1, 1, 1, 1)),
}


@pytest.mark.parametrize("code", sorted(CASES))
def test_decode_by_hand(code):
    segs, bits = CASES[code]
    lines = dac.enables(code)
    assert lines.shape == (19,)
    assert list(lines[:15]) == [i < segs for i in range(15)]
    assert tuple(int(b) for b in lines[15:]) == bits
    assert dac.units_on(code) == code


def test_segment_8_is_on_only_from_code_128():
    on = dac.enables(np.arange(256))[:, 7]
    assert not on[:128].any() and on[128:].all()


def test_every_code_turns_on_its_own_count_of_units():
    assert np.array_equal(dac.units_on(np.arange(256)), np.arange(256))


@pytest.mark.parametrize("bad,msg", [(256, "outside 0..255"), (-1, "outside 0..255"),
                                     (3.5, "not a whole number"), (math.nan, "not a whole"),
                                     ("7", "not a whole number"), (True, "not a whole number")])
def test_bad_codes_fail(bad, msg):
    with pytest.raises(dac.CodeError, match=msg):
        dac.check_code([1, 2, bad])


def test_empty_table_fails():
    with pytest.raises(dac.CodeError, match="empty"):
        dac.check_code([])


def test_line_names():
    assert dac.line_name(7) == "segment 8" and dac.line_name(18) == "bit 8u"
    with pytest.raises(dac.CodeError):
        dac.line_name(19)


def test_timing():
    assert dac.TI_S == pytest.approx(2e-6) and dac.PATH_OFFSET_S == pytest.approx(1e-6)
    assert dac.READOUT_S + dac.RESET_S == pytest.approx(dac.TI_S, abs=1e-18)
