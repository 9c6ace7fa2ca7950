# ----------------------------------------------------------------------------
# kitgeom.py  Terminal places of the kit's device generators
# ----------------------------------------------------------------------------
"""Where the kit's Magic device generators put a device's terminals, found by running them.

The generators' geometry depends on w, l and the contact options in ways that are not worth
restating here, so each distinct device is drawn once in a throwaway Magic session and its bounding
box, terminal labels and gate Metal2 strip are read back. The layout script then checks each
terminal again at run time (MagicScript.expect_label), so a change in the kit stops the build.
"""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field

from .magic import Rect

MAGIC_UNIT_UM = 0.005  # magscale 1 2 on the kit's 0.01 um lambda


@dataclass(frozen=True)
class DeviceGeom:
    """A generated device placed with the lower-left corner of its bounding box at (0, 0); um."""
    width_um: float
    height_um: float
    labels: dict          # terminal name -> (x, y) of its label
    gate_m2: Rect | None  # the Metal2 strip over the gate contact (viagate 100), None without
    sd_m1: dict           # "D"/"S" -> Rect of the Metal1 over that contact
    # the Metal1 over the gate contact; left out of ==, so the committed fixtures of devices
    # that route their gates on Metal2 need not hold it
    gate_m1: Rect | None = field(default=None, compare=False)

    @property
    def half(self) -> float:
        """Gate centre to either contact's centre."""
        return round(round((self.labels["S"][0] - self.labels["D"][0]) / 2 / 0.005) * 0.005, 4)


def magicrc() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the kit's magicrc cannot be found")
    rc = os.path.join(root, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not os.path.isfile(rc):
        raise RuntimeError(f"the kit's magicrc is missing: {rc}")
    return rc


def gen_words(params: dict) -> str:
    """A generator's parameters as the key-value words magic::gencell takes."""
    return " ".join(f"{k} {v}" for k, v in params.items())


def _parse_mag(text: str) -> dict:
    """Layer -> list of Rects (um, in the device cell's own frame)."""
    layers, layer = {}, None
    for line in text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            layer = m.group(1)
            continue
        if line.startswith("rect ") and layer:
            x0, y0, x1, y1 = (int(v) * MAGIC_UNIT_UM for v in line.split()[1:5])
            layers.setdefault(layer, []).append((x0, y0, x1, y1))
    return layers


def _touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _component(rects, x: float, y: float) -> Rect:
    """Bounding box of the shapes connected to the one under (x, y)."""
    seed = [r for r in rects if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
    if not seed:
        raise RuntimeError(f"no shape under ({x:.3f}, {y:.3f}) where the generator model expects one")
    group, todo = set(seed), list(seed)
    while todo:
        r = todo.pop()
        for q in rects:
            if q not in group and _touch(r, q):
                group.add(q)
                todo.append(q)
    return Rect(min(r[0] for r in group), min(r[1] for r in group),
                max(r[2] for r in group), max(r[3] for r in group))


def run_probe(tcl: list, tmp: str, timeout_s: float) -> tuple:
    """Run a probe script (its lines print `PROBE key word ...`) in Magic headless with the kit's
    magicrc, in the folder tmp; return ({key: [[word, ...], ...]}, Magic's stderr)."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    script = os.path.join(tmp, "probe.tcl")
    with open(script, "w") as f:
        f.write("\n".join(tcl) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), script],
                         cwd=tmp, capture_output=True, text=True, timeout=timeout_s)
    found = {}
    for line in run.stdout.splitlines():
        if line.startswith("PROBE "):
            words = line.split()
            found.setdefault(words[1], []).append(words[2:])
    return found, run.stderr


def probe(devices: dict) -> dict:
    """Draw each device {key: (generator, params)} once; return {key: DeviceGeom}."""
    with tempfile.TemporaryDirectory(prefix="eis_probe_") as tmp:
        tcl = ["units microns", "load probe_top -silent"]
        for i, (key, (gen, params)) in enumerate(devices.items()):
            inst = f"p{i}"
            tcl += [f"box {i * 100}um 0um {i * 100}um 0um",
                    f"magic::gencell sg13g2::{gen} {inst} {gen_words(params)}",
                    f"select cell {inst}",
                    f"puts \"PROBE {key} cell [instance list celldef {inst}] bb [box values]\""]
            for lab in ("D", "S", "G"):
                tcl.append(f"findlabel {inst}/{lab}; puts \"PROBE {key} lab {lab} [box values]\"")
        tcl += ["select clear", "save probe_top", "writeall force", "quit -noprompt"]
        found, stderr = run_probe(tcl, tmp, 120)
        out = {}
        for i, key in enumerate(devices):
            if key not in found:
                raise RuntimeError(f"Magic drew no device for {key}: {stderr[-400:]}")
            cell, bb, labels = None, None, {}
            for words in found[key]:
                if words[0] == "cell":
                    cell = words[1]
                    bb = [float(v) for v in words[3:7]]
                else:
                    b = [float(v) for v in words[2:6]]
                    labels[words[1]] = (b[0] - bb[0], b[1] - bb[1])  # a label is a point: the box's corner
            with open(os.path.join(tmp, cell + ".mag")) as f:
                layers = _parse_mag(f.read())
            # The cell's own frame: its origin sits where the label G is, less the label's offset.
            g_local = _label_local(os.path.join(tmp, cell + ".mag"), "G")
            ox, oy = labels["G"][0] - g_local[0], labels["G"][1] - g_local[1]
            shift = lambda r: Rect(round(r.x0 + ox, 4), round(r.y0 + oy, 4),
                                   round(r.x1 + ox, 4), round(r.y1 + oy, 4))
            m2 = layers.get("metal2", []) + layers.get("via1", [])
            m1 = (layers.get("metal1", []) + layers.get("via1", []) + layers.get("ndiffc", [])
                  + layers.get("pdiffc", []))
            # a gate without viagate has no Metal2: it is read on Metal1 alone
            gate = shift(_component(m2, *g_local)) if m2 else None
            gate_m1 = shift(_component(layers.get("metal1", []) + layers.get("via1", [])
                                       + layers.get("polycont", []), *g_local))
            sd = {t: shift(_component(m1, *_label_local(os.path.join(tmp, cell + ".mag"), t)))
                  for t in ("D", "S")}
            out[key] = DeviceGeom(round(bb[2] - bb[0], 4), round(bb[3] - bb[1], 4),
                                  {k: (round(v[0], 4), round(v[1], 4)) for k, v in labels.items()},
                                  gate, sd, gate_m1)
        return out


def _label_local(mag_path: str, name: str):
    with open(mag_path) as f:
        for line in f:
            m = re.match(r"rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)", line)
            if m and m.group(5) == name:
                return (int(m.group(1)) * MAGIC_UNIT_UM, int(m.group(2)) * MAGIC_UNIT_UM)
    raise RuntimeError(f"label {name} missing in {mag_path}")
