"""Yosys gate-level Verilog as a SPICE subcircuit of sg13g2_stdcell cells."""
import re
import sys
from pathlib import Path


def cell_pins(spice_text):
    """Pin order of each cell in the kit's netlist."""
    text = re.sub(r"\n\+", " ", spice_text)
    return {m[1]: m[2].split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}


def net_name(name):
    """Inner SPICE node of a Verilog net or bit."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\s+", "", name)
    return "n_" + re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")


def port_name(bit):
    """SPICE name of a port bit, such as DIN3."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit.strip())
    return (match[1] + match[2] if match else bit.strip()).upper()


def expand(decls, text):
    """Bit names of each port and wire."""
    for match in re.finditer(r"^\s*(input|output|wire)\s+(\[(\d+):(\d+)\]\s+)?(\\\S+\s|\w+)\s*;", text, re.M):
        name = match[5].strip()
        if match[2]:
            hi, lo = int(match[3]), int(match[4])
            step = 1 if hi >= lo else -1
            decls[name] = [f"{name}[{i}]" for i in range(lo, hi + step, step)]
        else:
            decls.setdefault(name, [name])
    return decls


def main(verilog, cells_spice, out):
    text = Path(verilog).read_text()
    pins = cell_pins(Path(cells_spice).read_text())
    module = re.search(r"module\s+(\w+)\s*\(([^)]*)\);(.*?)endmodule", text, re.S)
    if not module:
        sys.exit(f"v2spice: no module in {verilog}")
    top, ports, body = module[1], [p.strip() for p in module[2].split(",")], module[3]
    bits = expand({}, body)
    port_bits = []
    for port in ports:
        port_bits += bits.get(port, [port])
    aliases = {}
    for match in re.finditer(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", body, re.M):
        aliases[net_name(match[1])] = net_name(match[2])
    lines = [f"* {top}: gate-level netlist from {verilog} (Yosys, sg13g2_stdcell), written by python/v2spice.py",
             "* Generated file; do not edit.",
             f".subckt {top} " + " ".join(port_name(b) for b in port_bits) + " VDD VSS"]
    # port nets keep upper-case names
    rename = {net_name(b): port_name(b) for b in port_bits}
    def node(n):
        n = net_name(n)
        n = aliases.get(n, n)
        return rename.get(n, n)
    count = 0
    for match in re.finditer(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body, re.M | re.S):
        cell, inst, conns = match[1], net_name(match[2]), match[3]
        if cell not in pins:
            sys.exit(f"v2spice: cell {cell} is not in {cells_spice}")
        given = {m[1]: m[2] for m in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        nodes = []
        for pin in pins[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
            elif pin in given and given[pin]:
                nodes.append(node(given[pin]))
            else:
                sys.exit(f"v2spice: {inst} ({cell}) leaves pin {pin} unconnected")
        lines.append(f"X{inst} " + " ".join(nodes) + f" {cell}")
        count += 1
    leftover = re.sub(r"^\s*(input|output|wire|assign)\b.*?;", "", body, flags=re.M | re.S)
    leftover = re.sub(r"^\s*sg13g2_\w+\s+\S+\s*\(.*?\);", "", leftover, flags=re.M | re.S)
    if leftover.strip():
        sys.exit(f"v2spice: cannot read: {leftover.strip()[:200]}")
    if count == 0:
        sys.exit("v2spice: no cell instances")
    # Join an output that an assign drives from another net with a zero-volt source.
    for dst, src in aliases.items():
        if dst in rename:
            lines.append(f"V_{dst} {rename[dst]} {node(src)} 0")
    lines.append(f".ends {top}")
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
