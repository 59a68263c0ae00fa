"""Cut one leaf's .subckt out of an xschem netlist."""
import re
import sys
from pathlib import Path


def subckts(text):
    """Header and text of every .subckt, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends\b.*?$", text, re.M | re.S | re.I):
        found[match[1]] = (f".subckt {match[1]}{match[2]}".rstrip(), match[0])
    return found


def main(netlist, cell, out):
    text = Path(netlist).read_text()
    cells = subckts(text)
    if cell not in cells:
        sys.exit(f"leafnet: {netlist} has no .subckt {cell}")
    # A child's ports here must match its own netlist, or its symbol and schematic disagree.
    for child, (header, _) in cells.items():
        own = Path(out).parent / f"{child}.spice"
        if child != cell and own.exists():
            mine = subckts(own.read_text()).get(child, ("",))[0]
            if mine.split() != header.split():
                sys.exit(f"leafnet: {child} has ports '{header}' inside {cell} but '{mine}' in its own netlist")
    Path(out).write_text(f"* {cell}: netlisted by xschem from xschem/{cell}.sch (generated; do not edit)\n"
                         + cells[cell][1] + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
