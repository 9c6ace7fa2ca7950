# ----------------------------------------------------------------------------
# ngspice.py  One ngspice run in its own folder, and corners
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# Corners of signoff/afir.limits.toml: MOS corner, temperature (C), VDD (V), resistor corner.
CORNERS = {
    "tt": ("mos_tt", 27, 1.20, "res_typ"),
    "ss_cold": ("mos_ss", -40, 1.08, "res_wcs"),
    "ss_hot": ("mos_ss", 85, 1.08, "res_wcs"),
    "ff_cold": ("mos_ff", -40, 1.32, "res_bcs"),
    "ff_hot": ("mos_ff", 85, 1.32, "res_bcs"),
    "sf": ("mos_sf", 27, 1.20, "res_typ"),
    "fs": ("mos_fs", 27, 1.20, "res_typ"),
}

# Lines by which ngspice (or a control script's own check) says that a run is void.
_ERROR = re.compile(r"^\s*(?:\S+-)?(?:error|fatal)\b|aborted|could not find|no such vector"
                    r"|is not available|timestep too small|singular matrix", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice could not run, exited non-zero, or reported an error."""


def kit_dir() -> Path:
    """The kit's folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SimulationError(f"kit {KIT} not found under PDK_ROOT ({path})")
    return path


def cap_section(corner: str) -> str:
    """The cap corner of cornerCAP.lib that goes with a corner: the specification pairs res and
    cap (signoff/afir.limits.toml), so it follows the resistor's."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    return CORNERS[corner][3].replace("res_", "cap_")


def corner_header(corner: str) -> str:
    """Model, temperature and supply lines of a corner, from the kit's corner libraries."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    mos, temp_c, vdd_v, res = CORNERS[corner]
    return (f"* {corner} (schematic run without signoff)\n"
            f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n"
            f".lib cornerCAP.lib {cap_section(corner)}\n"
            f".temp {temp_c}\n.param vdd={vdd_v}\n")


# The first plain Newton step of an .op may stop at a singular matrix, after which ngspice goes on
# to gmin stepping; a deck that checks its own .op another way may let this one line pass. It
# may follow another message on the same line, where ngspice's and a model's output interleave.
SINGULAR_FIRST_STEP = re.compile(r"Warning: singular matrix:\s+check nodes? \S+", re.IGNORECASE)


def run(deck_text: str, run_dir: Path, name: str, timeout_s: float = 1800,
        tolerate: tuple = ()) -> str:
    """Write run_dir/name.spice, run ngspice -b on it there, return its log; raise on failure.
    tolerate: compiled patterns of error-like lines that the deck answers for itself."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")
    deck = run_dir / f"{name}.spice"
    deck.write_text(deck_text)
    log = run_dir / f"{name}.log"
    # The kit's .spiceinit finds its models through $PDK_ROOT/$PDK.
    env = dict(os.environ, PDK=KIT)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    except FileNotFoundError as err:
        raise SimulationError(f"ngspice not found: {err}") from err
    except subprocess.TimeoutExpired as err:
        raise SimulationError(f"ngspice ran past {timeout_s} s on {deck}") from err
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {deck} (log {log})")
    bad = [ln.strip() for ln in proc.stdout.splitlines()
           if _ERROR.search(ln) and not any(p.search(ln) for p in tolerate)]
    if bad:
        raise SimulationError(f"ngspice reported an error on {deck}: {bad[0]} (log {log})")
    return proc.stdout


def schematic_inputs(corner: str | None, run_dir: Path | None, bench: str) -> tuple:
    """(header, folder, corner, vdd) of a run on the schematic: the corner's header from the
    kit's libraries (tt unless named) in run_dir or build/bench/BENCH/CORNER."""
    corner = corner or "tt"
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    folder = Path(run_dir or Path("build/bench") / bench / corner)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    return header, folder, corner, CORNERS[corner][2]


def defines(netlist: Path, cell: str) -> bool:
    """True where a netlist holds .subckt cell."""
    return any(line.split()[:2] == [".subckt", cell.lower()]
               for line in Path(netlist).read_text().lower().splitlines())


def signoff_env(seed_ok: bool, why_not: str = "") -> tuple:
    """(header, netlist, run folder) of a signoff command bench from SIGNOFF_HEADER,
    SIGNOFF_NETLIST and SIGNOFF_DIR; a mismatch sample (SIGNOFF_SEED) is refused unless seed_ok,
    saying why_not."""
    missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(v)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)} (run by signoff, or use --schematic)")
    if os.environ.get("SIGNOFF_SEED") and not seed_ok:
        raise SimulationError(f"a mismatch sample (SIGNOFF_SEED={os.environ['SIGNOFF_SEED']}): "
                              f"{why_not}")
    paths = []
    for var, what in (("SIGNOFF_HEADER", "the header"), ("SIGNOFF_NETLIST", "the netlist")):
        path = Path(os.environ[var])
        if not path.is_file():
            raise SimulationError(f"{what} ({var}) not found: {path}")
        paths.append(path)
    return paths[0], paths[1], Path(os.environ["SIGNOFF_DIR"])

