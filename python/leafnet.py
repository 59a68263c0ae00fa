"""Cut one leaf's .subckt out of an xschem netlist.

xschem writes a schematic's children into its netlist. signoff is given each leaf cell on its own, so
the leaf's file must hold only its own .subckt; the children come from their own files. Exits non-zero
when the subcircuit is missing, or when a child's header in this netlist differs from the child's own
file (its symbol's pin order and its schematic's pin order disagree).
"""
import re
import sys
from pathlib import Path


def subckts(text):
    """{name: (header line, body text)} for every .subckt in text."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends\b.*?$", text, re.M | re.S | re.I):
        found[match[1]] = (f".subckt {match[1]}{match[2]}".rstrip(), match[0])
    return found


def main(netlist, cell, out):
    text = Path(netlist).read_text()
    cells = subckts(text)
    if cell not in cells:
        sys.exit(f"leafnet: {netlist} has no .subckt {cell}")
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
