"""The commit that a generated file's figures come from, for its first line."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ProvenanceError(RuntimeError):
    """git cannot name the commit."""


def commit(sources) -> str:
    """'1a2b3c4', or '1a2b3c4 with uncommitted changes' where a file under any of sources (paths
    from the project's root) is changed or new."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True, timeout=10).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *sources], cwd=ROOT,
                               check=True, capture_output=True, text=True, timeout=10).stdout
    except (OSError, subprocess.SubprocessError) as err:
        raise ProvenanceError(f"git cannot name the commit: {err}") from err
    return head + (" with uncommitted changes" if dirty.strip() else "")
