#!/usr/bin/env python3
"""Sequencer netlist writer"""

import argparse
import json
import re
import sys

# Port order of the slot_sequencer subcircuit, with the RTL bit behind each
PORTS = [
    ("VDD", None), ("VSS", None),
    ("CLK", ("clk", 0)), ("RST_N", ("rst_n", 0)),
    ("SLOT_1US", ("slot_1us", 0)), ("BIAS_OK", ("bias_ok", 0)), ("STOP", ("stop", 0)),
    ("SEL1", ("sel", 0)), ("SEL2", ("sel", 1)), ("SEL3", ("sel", 2)), ("SEL4", ("sel", 3)),
    ("ON1", ("on", 0)), ("ON2", ("on", 1)), ("ON3", ("on", 2)), ("ON4", ("on", 3)),
    ("EQ", ("eq", 0)), ("DRIVE", ("drive", 0)), ("READY", ("ready", 0)),
]
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}

# Estimated wire load of a net, for a route of about 20 um plus 10 um a sink
# at 0.1 fF/um. Without it a node holds only gate and junction charge, and the
# kit's MOS models stopped transient runs with a time step too small.
WIRE_BASE_FF = 2.0
WIRE_SINK_FF = 1.0


def read_kit_cells(path):
    """Return {cell: (ports, text)} from the kit's stdcell SPICE file."""
    cells = {}
    name = None
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                name = fields[1]
                lines = [line]
                ports = fields[2:]
            elif name is not None:
                lines.append(line)
                if line.lower().startswith(".ends"):
                    cells[name] = (ports, "".join(lines))
                    name = None
    if not cells:
        raise SystemExit(f"error: no subcircuits in {path}")
    return cells


def bit_names(module):
    """Map each bit id to one net name, preferring ports and short names."""
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            names[bit] = port_net(port, index, len(info["bits"]))
    for net, info in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), len(item[0]))):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
                names[bit] = f"n{bit}_{clean}"[:40] if info.get("hide_name", 0) else f"{clean}_{index}"
    return names


def port_net(port, index, width):
    for subckt_port, source in PORTS:
        if source == (port, index):
            return subckt_port
    raise SystemExit(f"error: RTL port {port}[{index}] has no subcircuit port")


def write(json_path, kit_path, out_path):
    with open(json_path) as handle:
        design = json.load(handle)
    module = design["modules"].get("slot_sequencer")
    if module is None:
        raise SystemExit("error: no module slot_sequencer in the synthesised netlist")
    kit = read_kit_cells(kit_path)
    names = bit_names(module)

    # Check every RTL port has its place
    rtl_bits = {(port, index) for port, info in module["ports"].items() for index in range(len(info["bits"]))}
    wanted = {source for _, source in PORTS if source}
    if rtl_bits != wanted:
        raise SystemExit(f"error: RTL ports {sorted(rtl_bits ^ wanted)} differ from the subcircuit ports")

    # Write the instances in kit port order
    body = []
    used = set()
    sinks = {}
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"error: cell {kind} is not in the kit netlist")
        used.add(kind)
        nodes = []
        for port in kit[kind][0]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
                continue
            bits = cell["connections"].get(port)
            if bits is None:
                raise SystemExit(f"error: {instance} ({kind}) leaves port {port} unconnected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"error: {instance} ({kind}) port {port} is tied to a constant {bits}")
            nodes.append(names[bits[0]])
            if cell["port_directions"].get(port) == "input":
                sinks[names[bits[0]]] = sinks.get(names[bits[0]], 0) + 1
            else:
                sinks.setdefault(names[bits[0]], 0)
        body.append(f"xc{index} {' '.join(nodes)} {kind}\n")

    # Load every net with its estimated wire
    loads = []
    for index, (net, count) in enumerate(sorted(sinks.items())):
        load = WIRE_BASE_FF + WIRE_SINK_FF * count
        loads.append(f"xcw{index} {net} VSS cparasitic c={load:g}f\n")

    with open(out_path, "w") as out:
        out.write("* Slot sequencer on sg13g2_stdcell, written by scripts/netlist_spice.py from the Yosys netlist\n")
        out.write(f".subckt slot_sequencer {' '.join(port for port, _ in PORTS)}\n")
        out.writelines(body)
        out.write("* estimated wire loads\n")
        out.writelines(loads)
        out.write(".ends slot_sequencer\n\n")
        for kind in sorted(used):
            out.write(kit[kind][1])
            out.write("\n")
    print(f"netlist_spice: {len(body)} cells of {len(used)} kinds and {len(loads)} wire loads written to {out_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    write(args.json, args.kit, args.out)


if __name__ == "__main__":
    sys.exit(main())
