"""A small writer of Magic 8.3 Tcl: boxes on named layers, labels and ports, calls of the kit's
device generators, runtime checks of a device terminal's place, cell save and GDS write.

Coordinates are in um and are snapped to the manufacturing grid; the script sets `units microns`.
"""

from dataclasses import dataclass, field

from . import tech


def _um(value_um: float) -> str:
    snapped = tech.snap(value_um)
    if abs(snapped - value_um) > 1e-9:
        raise ValueError(f"coordinate {value_um} um is off the {tech.GRID_UM} um grid")
    return f"{snapped:.3f}".rstrip("0").rstrip(".") + "um" if snapped != 0 else "0um"


def _num(value) -> str:
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


@dataclass(frozen=True)
class Rect:
    """An axis-aligned rectangle in um."""
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0


@dataclass
class MagicScript:
    """Collects the Tcl that draws one cell, in order."""
    cell: str
    lines: list = field(default_factory=list)
    extent: list = field(default_factory=list)   # every drawn rectangle, for the bounding box

    def __post_init__(self):
        self.lines += [
            f"# Cell {self.cell}: written by eistapcells.magic; run with the kit's magicrc.",
            "units microns",
            "snap internal",
            f"load {self.cell} -silent",
            "select top cell",
            "edit",
        ]

    def bbox(self) -> Rect:
        """Bounding box of all that was drawn."""
        return Rect(min(r.x0 for r in self.extent), min(r.y0 for r in self.extent),
                    max(r.x1 for r in self.extent), max(r.y1 for r in self.extent))

    def comment(self, text: str) -> None:
        self.lines.append(f"# {text}")

    def _box(self, r: Rect) -> str:
        return f"box {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}"

    def paint(self, layer: str, r: Rect) -> None:
        if layer not in tech.LAYERS:
            raise ValueError(f"layer {layer} is not one the generators use ({', '.join(tech.LAYERS)})")
        self.lines += [self._box(r), f"paint {layer}"]
        self.extent.append(r)

    def device(self, generator: str, inst: str, x0: float, y0: float, params: dict,
               size: tuple = None) -> None:
        """Place a kit device (lower-left corner of its bounding box at x0, y0; size in um)."""
        if size:
            self.extent.append(Rect(x0, y0, x0 + size[0], y0 + size[1]))
        words = " ".join(f"{k} {_num(v)}" for k, v in params.items())
        self.lines += [f"box {_um(x0)} {_um(y0)} {_um(x0)} {_um(y0)}",
                       f"magic::gencell sg13g2::{generator} {inst} {words}"]

    def expect_label(self, inst: str, label: str, x: float, y: float) -> None:
        """Stop the run if a device terminal is not where the generator model put it (a label is
        a point: the lower-left corner of the box that findlabel draws)."""
        self.lines.append(
            f"findlabel {inst}/{label}; set b [box values]; "
            f"if {{abs([lindex $b 0]-({x:.4f})) > 0.001 || abs([lindex $b 1]-({y:.4f})) > 0.001}} "
            f"{{puts stderr \"eistapcells: {inst}/{label} at $b, expected {x:.3f} {y:.3f}\"; exit 1}}")

    def label(self, text: str, layer: str, r: Rect, port: int | None = None) -> None:
        """A label on metal; with port, also a port of the cell."""
        if not layer.startswith("metal"):
            raise ValueError(f"label {text} must sit on metal, not {layer}")
        self.lines += [self._box(r), f"label {text} c {layer}"]
        if port is not None:
            self.lines.append(f"port make {port}")

    def finish(self, gds_path: str | None = None, lef_path: str | None = None) -> str:
        """Tcl text: save the cell (and its device subcells), write GDS and a LEF abstract."""
        tail = ["select clear", f"save {self.cell}", "writeall force"]
        if gds_path:
            tail.append(f"gds write {gds_path}")
        if lef_path:
            tail.append(f"lef write {lef_path}")
        tail.append("quit -noprompt")
        return "\n".join(self.lines + tail) + "\n"
