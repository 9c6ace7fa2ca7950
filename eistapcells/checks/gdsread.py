# ----------------------------------------------------------------------------
# gdsread.py  GDS input of the layout checks
# ----------------------------------------------------------------------------
from pathlib import Path

import klayout.db as kdb


class InputError(Exception):
    """An input the checker cannot read (exit status 2)."""


def read_gds(gds) -> kdb.Layout:
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"{gds}: no such file")
    with open(path, "rb") as f:
        head = f.read(4)
    if head != b"\x00\x06\x00\x02":          # a GDSII stream opens with its HEADER record
        raise InputError(f"{gds}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise InputError(f"{gds}: not a readable GDS ({str(e).splitlines()[0]})") from None
    return layout


def layer_index(layout, ld):
    idx = layout.find_layer(*ld)
    return layout.layer(*ld) if idx is None else idx
