"""PWL voltage sources for the filter's benches: the enable lines and the cap switch phases.

    python3 -m eistapcells.pwl --code 0,1,...(32 words) --windows 3 --out build/pwl.spice

writes a SPICE include (ngspice syntax, `Vname node 0 PWL(t v ...)`, seconds and volts) with:
- en[18:0] of path A and path B (eistapcells.dac line order), one code table per path. Path A's
  window j is [t0 + j*Ti, t0 + (j+1)*Ti], path B's 1 us later; tap n of a window is
  [start + n*Tw, start + (n+1)*Tw]. A line moves only where the decoded state changes, with each
  ramp centred on the tap boundary. The lines are low before a path's first window and after its
  last.
- integrate, readout and reset of each cap (A1, A2, B1, B2; cap 1 takes a path's even windows,
  cap 2 its odd ones), and their complements (_b). Integrate is high over the window less t_nov
  at each end; readout from t_nov after the window to t_nov before the cap's next window; reset
  from READOUT_S after the window to the same point. Every cap starts (and ends) in reset with
  readout high. Phase edges are centred on those times too.
"""

import argparse
import dataclasses
import math
import numbers
import re
import sys

import numpy as np

from eistapcells import dac

PATHS = ("a", "b")
CAPS = (1, 2)
PHASES = ("int", "rd", "rst")
EN_NODE = "en_{path}[{i}]"
PHASE_NODE = "{phase}_{path}{cap}"


class PwlError(ValueError):
    """A timing parameter, window count or node name pattern that the PWL writer refuses."""


def _real(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PwlError(f"{name} = {value!r} is not a finite number")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Timing:
    """Levels and edges of every line; refused on construction if they do not fit the phases."""
    windows: int = 3
    vdd_v: float = 1.2
    t_rise_s: float = 1e-9
    t_fall_s: float = 1e-9
    t_nov_s: float = 2e-9
    t0_s: float = 0.25e-6                  # RESET_S: the first reset completes

    def __post_init__(self):
        if isinstance(self.windows, bool) or not isinstance(self.windows, numbers.Integral) \
                or self.windows < 1:
            raise PwlError(f"windows = {self.windows!r} must be a whole number of at least 1")
        for name in ("vdd_v", "t_rise_s", "t_fall_s", "t_nov_s", "t0_s"):
            if _real(name, getattr(self, name)) <= 0:
                raise PwlError(f"{name} = {getattr(self, name)!r} must be positive")
        for name in ("t_rise_s", "t_fall_s"):
            t = getattr(self, name)
            # A one-tap pulse must reach its level before the next boundary.
            if t >= dac.TW_S:
                raise PwlError(f"{name} = {t:g} s must be shorter than a tap, {dac.TW_S:g} s")
            # Ramps no longer than t_nov leave both caps' integrate lines fully low for t_nov.
            if t > self.t_nov_s:
                raise PwlError(f"{name} = {t:g} s must not exceed t_nov_s = {self.t_nov_s:g} s")
        if self.t_nov_s + (self.t_rise_s + self.t_fall_s) / 2 >= dac.RESET_S:
            raise PwlError(f"t_nov_s = {self.t_nov_s:g} s leaves no reset: t_nov_s + (t_rise_s + "
                           f"t_fall_s)/2 must be below RESET_S = {dac.RESET_S:g} s")
        if self.t0_s < dac.RESET_S:
            raise PwlError(f"t0_s = {self.t0_s:g} s is too short for the initial reset: "
                           f"it must be at least RESET_S = {dac.RESET_S:g} s")

    def start_s(self, path: str) -> float:
        """Start of a path's first window."""
        if path not in PATHS:
            raise PwlError(f"path {path!r} is not one of {PATHS}")
        return self.t0_s + PATHS.index(path) * dac.PATH_OFFSET_S


def _wave(high0: bool, edges, timing: Timing):
    """(t_s, v_v) of a line that starts at high0 and crosses half level at each edge time."""
    t, v = [0.0], [timing.vdd_v * high0]
    level = high0
    for tc in edges:
        ramp = timing.t_fall_s if level else timing.t_rise_s
        t += [tc - ramp / 2, tc + ramp / 2]
        v += [v[-1], timing.vdd_v * (not level)]
        level = not level
    return np.array(t), np.array(v)


def enable_waves(code, path: str, timing: Timing) -> list:
    """(t_s, v_v) of en[0] .. en[18] of one path; code[n] is the n-th tap of every window."""
    code = dac.check_code(code)
    if np.shape(code) != (dac.N_TAPS,):
        raise dac.CodeError(f"the code table has shape {np.shape(code)}, not {dac.N_TAPS} words")
    on = np.tile(dac.enables(code), (timing.windows, 1))
    off = np.zeros((1, dac.LINES), dtype=bool)
    on = np.concatenate([off, on, off])             # low before the first window and after the last
    bounds_s = timing.start_s(path) + np.arange(on.shape[0] - 1) * dac.TW_S
    return [_wave(False, bounds_s[on[1:, i] != on[:-1, i]], timing) for i in range(dac.LINES)]


def phase_waves(path: str, cap: int, timing: Timing) -> dict:
    """(t_s, v_v) of the int, rd and rst lines of one cap; the cap starts in reset."""
    if cap not in CAPS:
        raise PwlError(f"cap {cap!r} is not one of {CAPS}")
    nov, ti = timing.t_nov_s, dac.TI_S
    starts = timing.start_s(path) + np.arange(cap - 1, timing.windows, 2) * ti
    edges = {p: [] for p in PHASES}
    for k, t in enumerate(starts):
        edges["int"] += [t + nov, t + ti - nov]
        edges["rd"] += [t - nov, t + ti + nov]
        edges["rst"] += ([t - nov] if k == 0 else []) + [t + ti + dac.READOUT_S]
        if k + 1 < len(starts):
            edges["rst"].append(starts[k + 1] - nov)
    return {p: _wave(p != "int", edges[p], timing) for p in PHASES}


def _number(x: float) -> str:
    return f"{x:.12g}"


def source_line(node: str, t_s, v_v) -> str:
    """`Vnode node 0 PWL(...)`, or `DC v` for a line that never moves; four points a line."""
    source = "V" + re.sub(r"[^A-Za-z0-9_]", "_", node).strip("_")
    if len(t_s) == 1:
        return f"{source} {node} 0 DC {_number(v_v[0])}"
    t_txt = [_number(t) for t in t_s]
    if any(float(b) <= float(a) for a, b in zip(t_txt, t_txt[1:])):
        raise PwlError(f"the times of {node} do not increase at 12 digits: too many windows "
                       "for these ramps")
    pairs = [f"{t} {_number(v)}" for t, v in zip(t_txt, v_v)]
    rows = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return f"{source} {node} 0 PWL(" + "\n+ ".join(rows) + ")"


def _nodes(pattern: str, what: str, **keys) -> str:
    try:
        node = pattern.format(**keys)
    except (KeyError, IndexError, ValueError) as e:
        raise PwlError(f"{what} pattern {pattern!r} does not format with {sorted(keys)}: {e}") \
            from None
    if not node or re.search(r"[\s(),=]", node) or node == "0":
        raise PwlError(f"{what} pattern {pattern!r} gives the node name {node!r}")
    return node


def include(code_a, code_b=None, timing: Timing = Timing(), complements: bool = True,
            en_node: str = EN_NODE, phase_node: str = PHASE_NODE) -> str:
    """The whole include: both paths' enables, every cap's phases (and `_b` complements)."""
    codes = {"a": code_a, "b": code_a if code_b is None else code_b}
    out = ["* eistapcells.pwl: " + ", ".join(f"{k} = {v}" for k, v in
                                           dataclasses.asdict(timing).items()),
           *(f"* code {p} = {','.join(map(str, dac.check_code(codes[p])))}" for p in PATHS)]
    lines = []
    for p in PATHS:
        for i, wave in enumerate(enable_waves(codes[p], p, timing)):
            lines.append((_nodes(en_node, "en_node", path=p, i=i), *wave))
    for p in PATHS:
        for c in CAPS:
            for ph, (t_s, v_v) in phase_waves(p, c, timing).items():
                node = _nodes(phase_node, "phase_node", phase=ph, path=p, cap=c)
                lines.append((node, t_s, v_v))
                if complements:
                    lines.append((node + "_b", t_s, timing.vdd_v - v_v))
    text = [source_line(*line) for line in lines]
    sources = [s.split()[0].lower() for s in text]    # ngspice folds source names to lower case
    if len(set(sources)) != len(sources) or len({n for n, *_ in lines}) != len(lines):
        raise PwlError(f"the patterns {en_node!r} and {phase_node!r} give clashing names")
    return "\n".join(out + text) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m eistapcells.pwl",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--code", required=True, help="32 code words of path A, comma separated")
    ap.add_argument("--code-b", help="32 code words of path B (default: path A's)")
    ap.add_argument("--windows", type=int, default=Timing.windows, help="windows a path")
    ap.add_argument("--vdd-v", type=float, default=Timing.vdd_v, help="high level of every line")
    ap.add_argument("--out", required=True, help="include file to write")
    args = ap.parse_args(argv)

    def words(text):
        # Non-integers go to dac.check_code as text, so its message names the word.
        return [int(w) if re.fullmatch(r"\s*[+-]?\d+\s*", w) else w.strip()
                for w in text.split(",")]
    try:
        text = include(words(args.code), None if args.code_b is None else words(args.code_b),
                       Timing(windows=args.windows, vdd_v=args.vdd_v))
        with open(args.out, "w") as f:
            f.write(text)
    except (PwlError, dac.CodeError, OSError) as e:
        print(f"pwl: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
