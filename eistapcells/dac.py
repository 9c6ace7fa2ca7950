"""The gmDAC's code and the filter's timing: what a code word turns on, and when.

A half's gmDAC has 255 units: 4 thermometer MSBs (15 segments of 16 units) and 4 binary LSBs
(bits of 1, 2, 4 and 8 units), so code c turns on exactly c units. Segment i (1..15) is on while
c >> 4 >= i, so segment 8 is on only during the central taps of a window. The enable lines of a
path, en[18:0]: en[0] .. en[14] are segments 1 .. 15, en[15] .. en[18] the bits of 1, 2, 4 and
8 units. Both halves (+ and -) of a path share its lines.

Timing (shared/architecture.md, section 1): N = 32 taps of Tw = 62.5 ns make a window of
Ti = 2 us; each path integrates back to back, path B 1 us after path A; each half has two
integration caps that take its windows in turn (ping-pong).
"""

import numbers

import numpy as np

FULL_SCALE = 255
SEGMENTS = 15
SEGMENT_UNITS = 16
BIT_UNITS = (1, 2, 4, 8)
LINES = SEGMENTS + len(BIT_UNITS)          # 19 enable lines a path
# Units behind each enable line, in line order.
LINE_UNITS = np.array([SEGMENT_UNITS] * SEGMENTS + list(BIT_UNITS))

N_TAPS = 32
TW_S = 62.5e-9
TI_S = N_TAPS * TW_S                       # 2 us
PATHS = 2
PATH_OFFSET_S = TI_S / PATHS               # path B starts 1 us after path A
READOUT_S = 1.75e-6                        # a cap's hold (readout) after its window
RESET_S = 0.25e-6                          # then its reset, readout still closed: 2 us in all


class CodeError(ValueError):
    """A code word or code table that the gmDAC cannot take."""


def check_code(code) -> np.ndarray:
    """A code table as an integer array; CodeError for anything not a whole number 0..255."""
    arr = np.asarray(code, dtype=object).ravel()
    if arr.size == 0:
        raise CodeError("the code table is empty")
    out = np.empty(arr.size, dtype=int)
    for i, c in enumerate(arr):
        if isinstance(c, (bool, np.bool_)):
            raise CodeError(f"code[{i}] = {c!r} is not a whole number")
        if not isinstance(c, numbers.Integral):
            if isinstance(c, numbers.Real) and float(c).is_integer():
                c = int(c)
            else:
                raise CodeError(f"code[{i}] = {c!r} is not a whole number")
        if not 0 <= c <= FULL_SCALE:
            raise CodeError(f"code[{i}] = {c} is outside 0..{FULL_SCALE}")
        out[i] = int(c)
    return out.reshape(np.shape(code)) if np.ndim(code) else out[0]


def enables(code) -> np.ndarray:
    """Line states for a code word or table: bool array (..., 19), line order of en[18:0]."""
    c = np.asarray(check_code(code))
    thermo = c[..., None] >> 4
    seg = thermo >= np.arange(1, SEGMENTS + 1)
    bits = (c[..., None] & np.array(BIT_UNITS)) != 0
    return np.concatenate([seg, bits], axis=-1)


def units_on(code) -> np.ndarray:
    """Units on for each code word, counted from the decoded lines (equals the code)."""
    return enables(code).astype(int) @ LINE_UNITS


def line_name(line: int) -> str:
    """What an enable line drives, for reports: 'segment 8' or 'bit 4u'."""
    if not 0 <= line < LINES:
        raise CodeError(f"line {line} is outside 0..{LINES - 1}")
    if line < SEGMENTS:
        return f"segment {line + 1}"
    return f"bit {BIT_UNITS[line - SEGMENTS]}u"
