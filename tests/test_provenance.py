"""The commit named on generated files: HEAD's short hash, and a refusal where there is no git."""

import subprocess

import pytest

from eistapcells import provenance


def test_names_head():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=provenance.ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    assert provenance.commit(["eistapcells"]).split()[0] == head


def test_a_folder_outside_git_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(provenance, "ROOT", tmp_path)
    with pytest.raises(provenance.ProvenanceError, match="cannot name the commit"):
        provenance.commit(["eistapcells"])
