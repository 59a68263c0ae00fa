"""Generators reproduce the committed files."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("xschem", "spice", "benches")
GENERATORS = sorted(p for f in FOLDERS for p in (ROOT / f / "gen").glob("*.py") if not p.name.startswith("_"))


def snapshot(root):
    return {p.relative_to(root): p.read_bytes() for f in FOLDERS for p in (root / f).rglob("*")
            if p.is_file() and "gen" not in p.relative_to(root).parts[:2] and "__pycache__" not in p.parts}


def test_there_are_generators():
    assert GENERATORS


@pytest.mark.parametrize("generator", GENERATORS, ids=lambda g: str(g.relative_to(ROOT)))
def test_generator_output_is_committed(tmp_path, generator):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    before = snapshot(tmp_path)
    subprocess.run([sys.executable, str(generator.relative_to(ROOT))], cwd=tmp_path, check=True,
                   env={"PATH": "/usr/bin:/bin", "PYTHONDONTWRITEBYTECODE": "1"})
    after = snapshot(tmp_path)
    changed = sorted(str(name) for name in set(before) | set(after) if before.get(name) != after.get(name))
    assert not changed, f"{generator.name} writes files that differ from the committed ones: {changed}"
