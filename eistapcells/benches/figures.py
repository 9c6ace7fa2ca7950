"""Strict reading of the `name = value` figures that a control script prints."""

import math
import re

# A line that starts with a bare name and '=' claims to be a figure.
_CLAIM = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class FigureError(ValueError):
    """A figure is missing, repeated, unknown, or does not parse as a finite number."""


def parse_figures(text: str, expected) -> dict:
    """name -> float for every expected figure in text; FigureError on anything else."""
    found = {}
    for line in text.splitlines():
        m = _CLAIM.match(line)
        if not m:
            continue
        name, raw = m.group(1), m.group(2).strip()
        if name not in expected:
            raise FigureError(f"unexpected figure line: {line.strip()!r}")
        if name in found:
            raise FigureError(f"figure {name} is printed twice")
        if not _NUMBER.match(raw):
            raise FigureError(f"figure {name} does not parse as a number: {raw!r}")
        value = float(raw)
        if not math.isfinite(value):
            raise FigureError(f"figure {name} is not finite: {raw!r}")
        found[name] = value
    missing = [n for n in expected if n not in found]
    if missing:
        raise FigureError(f"figures missing: {', '.join(missing)}")
    return {n: found[n] for n in expected}


def format_figures(figures: dict) -> str:
    """One `name = value` line a figure, in the order given."""
    return "".join(f"{name} = {value:.7g}\n" for name, value in figures.items())
