#!/usr/bin/env python3
"""Routed saimp_ctrl netlist as SPICE with the kit's cells"""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build/flow/results/sky130hd/saimp_ctrl/base/6_final.v"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# subcircuit ports, in the order that top/saimp.spice uses
PORTS = ["clk", "rst_n", "start", "trim_load", "trim_in[0]", "trim_in[1]", "trim_in[2]", "trim_in[3]",
         "trim_in[4]", "mode", "sel", "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "fire", "busy",
         "zero", "wide"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(RuntimeError):
    """A netlist construct that this converter does not handle."""


def kit_cells(path):
    """Port order and text of every subcircuit in the kit's SPICE."""
    cells = {}
    for found in re.finditer(r"(?ms)^\.subckt\s+(\S+)\s+([^\n]*)\n.*?^\.ends", path.read_text()):
        cells[found[1]] = (found[2].split(), found[0])
    return cells


def statements(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    return [part.strip() for part in text.split(";") if part.strip()]


NODES = {}


def node(name):
    """A SPICE node for a Verilog net, bus bits and escaped names flattened, each net its own."""
    name = name.strip().lstrip("\\").strip()
    flat = re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))
    if NODES.setdefault(flat, name) != name:
        raise NetlistError(f"nets {NODES[flat]} and {name} both become node {flat}")
    return flat


def convert(verilog, cells):
    instances = []
    used = set()
    links = []
    spare = 0
    for statement in statements(verilog.read_text()):
        if statement.startswith(("module", "input", "output", "wire", "endmodule")):
            if statement.startswith("module") and not re.match(r"module\s+saimp_ctrl\b", statement):
                raise NetlistError(f"unexpected module: {statement[:60]}")
            continue
        if statement.startswith("assign"):
            found = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
            if not found:
                raise NetlistError(f"unsupported assign: {statement}")
            if re.fullmatch(r"1'b[01]", found[2]):
                raise NetlistError(f"constant assign: {statement}; tie cells are expected")
            links.append((node(found[1]), node(found[2])))
            continue
        found = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, re.S)
        if not found:
            raise NetlistError(f"unparsed statement: {statement[:80]}")
        master, name, body = found[1], found[2], found[3]
        if master not in cells:
            raise NetlistError(f"{master} is not in {KIT_CELLS}")
        pins = {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)", body)}
        order, _ = cells[master]
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                net = pins[pin]
                if re.fullmatch(r"1'b[01]", net):
                    raise NetlistError(f"{name}: constant on {pin}; tie cells are expected")
                nodes.append(node(net))
            else:
                spare += 1
                nodes.append(f"open_{spare}")
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name}: pins {sorted(unknown)} are not on {master}")
        instances.append((f"X{node(name)}", nodes, master))
        used.add(master)
    return instances, links, sorted(used)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, default=ROUTED, help="routed Verilog netlist")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/flow/saimp_ctrl.spice")
    parser.add_argument("--cells-out", type=pathlib.Path, default=ROOT / "build/flow/saimp_ctrl_cells.spice",
                        help="run-time copy of the kit cells that the netlist uses")
    args = parser.parse_args()
    if not args.netlist.is_file():
        raise NetlistError(f"{args.netlist} is missing; run make flow")

    print(f"ctrl_spice: reading {args.netlist}", flush=True)
    cells = kit_cells(KIT_CELLS)
    instances, links, used = convert(args.netlist, cells)

    # every port must reach a cell
    seen = {n for _, nodes, _ in instances for n in nodes} | {n for link in links for n in link}
    missing = [port for port in PORTS if node(port) not in seen]
    if missing:
        raise NetlistError(f"ports {missing} reach no cell")

    lines = [f"* saimp_ctrl, routed netlist {args.netlist.name} in the kit's cells",
             f".subckt saimp_ctrl {' '.join(node(port) for port in PORTS)} VDD VSS"]
    lines += [f"{inst} {' '.join(nodes)} {master}" for inst, nodes, master in instances]
    # an assign in the netlist joins two nodes
    lines += [f"Rlink{index} {a} {b} 1m" for index, (a, b) in enumerate(links)]
    lines += [".ends saimp_ctrl", ""]
    args.out.write_text("\n".join(lines))
    args.cells_out.write_text(f"* copied at build time from {KIT_CELLS}\n"
                              + "\n".join(cells[master][1] for master in used) + "\n")
    print(f"ctrl_spice: {len(instances)} cells of {len(used)} kinds to {args.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"ctrl_spice: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
