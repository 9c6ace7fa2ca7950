# ----------------------------------------------------------------------------
# test_pending.py  The pending list names everything not built
# ----------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
_ROW = re.compile(r"^(?P<key>[A-Za-z0-9_*.-]+(?::[A-Za-z0-9_*.-]+){1,2})\s+(?P<reason>\S.*)$")


class PendingError(ValueError):
    """A pending list, a README table or a configuration that can't be read or misses an item."""


def read_pending(text: str) -> dict:
    """key -> reason; a row without a reason or with a malformed key fails."""
    rows = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = _ROW.match(line.strip())
        if not m:
            raise PendingError(f"line {n}: not a row 'NAME:CHECK[:ITEM] reason': {line.strip()!r}")
        if m["key"] in rows:
            raise PendingError(f"line {n}: {m['key']} is listed twice")
        rows[m["key"]] = m["reason"]
    if not rows:
        raise PendingError("the list holds no row")
    return rows


def readme_primitives(text: str) -> list:
    """First column of the table under '## What is here now'."""
    m = re.search(r"^## What is here now\n(.*?)(?=^## )", text, re.S | re.M)
    if not m:
        raise PendingError("README: no section '## What is here now'")
    rows = [line for line in m.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3 or not re.match(r"^\|\s*primitive\s*\|", rows[0]):
        raise PendingError("README: no table of primitives with a 'primitive' column")
    names = [r.split("|")[1].strip() for r in rows[2:]]
    if not names or any(not re.fullmatch(r"[a-z][a-z0-9_]*", n) for n in names):
        raise PendingError(f"README: a primitive's name is garbled: {names}")
    return names


def missing(pending: dict, limits: dict, afir: dict, prims: dict, primitives: list) -> list:
    """What has neither a built item nor a row."""
    benches = {b["name"] for b in afir.get("bench", [])}
    cells = {c["name"] for c in prims.get("cell", [])}
    out = []
    for row in limits.get("spec", []):
        if not row.get("stretch"):
            continue
        prefix = row["figure"].split(".")[0]
        built = prefix in benches or (row["figure"].endswith(".area_um2") and
                                      (ROOT / "eistapcells" / "cells" / f"{prefix}.py").exists())
        if not built and f"own:afir:{row['name']}" not in pending:
            out.append(f"stretch row {row['name']}")
    for name in primitives:
        if name in cells:
            continue
        if not any(k.startswith(f"own:{name}:") for k in pending):
            out.append(f"primitive {name}")
    return out


def load(pending_path=ROOT / "signoff" / "pending", readme_path=ROOT / "README.md"):
    toml = lambda p: tomllib.loads((ROOT / p).read_text())
    return (read_pending(Path(pending_path).read_text()), toml("signoff/afir.limits.toml"),
            toml("signoff/afir.toml"), toml("signoff/prims.toml"),
            readme_primitives(Path(readme_path).read_text()))


def test_the_projects_list_names_everything_not_built():
    assert missing(*load()) == []


def test_the_list_has_a_row_for_each_stretch_row_today():
    pending = load()[0]
    for name in ("spur", "alias16", "alias32", "oip3", "area"):
        assert f"own:afir:{name}" in pending


@pytest.mark.parametrize("case,what", [("pending_no_alias32.txt", "stretch row alias32"),
                                       ("pending_no_cmfb.txt", "primitive cmfb")])
def test_a_list_missing_an_item_fails(case, what):
    assert missing(*load(pending_path=CASES / case)) == [what]


def test_a_row_without_a_reason_fails():
    with pytest.raises(PendingError, match=r"line 3: not a row .*own:capbank:cell"):
        load(pending_path=CASES / "pending_no_reason.txt")


def test_a_missing_list_or_readme_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(pending_path=tmp_path / "none")
    readme = tmp_path / "README.md"
    readme.write_text("# eistapcells\n\n## What is here now\n\nno table\n\n## Set up\n")
    with pytest.raises(PendingError, match="no table of primitives"):
        load(readme_path=readme)
    readme.write_text("# eistapcells\n\n## Set up\n")
    with pytest.raises(PendingError, match="no section"):
        load(readme_path=readme)
    empty = tmp_path / "pending"
    empty.write_text("# nothing\n")
    with pytest.raises(PendingError, match="no row"):
        load(pending_path=empty)
