"""Consistency of the configuration with the netlists."""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def config():
    return tomllib.loads((ROOT / "signoff" / "jujcap.toml").read_text())


def test_every_deskew_cell_is_listed():
    netlist = (ROOT / "build" / "logic" / "deskew.spice").read_text()   # made by `make logic`
    used = set(re.findall(r"^X\S+\s.*\s(sg13g2_\w+)\s*$", netlist, re.M))
    assert used, "no cell instances found in build/logic/deskew.spice"
    listed = {cell["name"] for cell in config().get("cell", [])}
    assert used <= listed, f"cells used but not listed in signoff/jujcap.toml: {sorted(used - listed)}"


def test_leaves_match():
    makefile = (ROOT / "Makefile").read_text()
    leaves = re.search(r"^LEAVES\s*:=\s*(.*)$", makefile, re.M)[1].split()
    assert sorted(leaves) == sorted(config()["library"]["cells"])
