#!/usr/bin/env python3
"""Sequencer flow figures"""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"^corner (\S+)\s*$")
UNIT_LINE = re.compile(r"^\s*time (\S+)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ANTENNA_LINE = re.compile(r"Found (\d+) net violations\.")
DRC_LINE = re.compile(r"^violation type:")
DRC_METRIC = "detailedroute__route__drc_errors"
TOP = "slot_sequencer"
SUPPLIES = {"VDD", "VSS"}
REGISTER = re.compile(r"^sg13g2_(?:s?df|dl[hl])\w*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_timing(path):
    """Return the corner and its worst setup and hold slacks in ns."""
    corner = None
    unit = None
    slacks = {}
    for line in read_text(path).splitlines():
        match = CORNER_LINE.match(line)
        if match:
            if corner is not None:
                raise ReportError(f"{path}: more than one corner")
            corner = match.group(1)
            continue
        match = UNIT_LINE.match(line)
        if match:
            unit = match.group(1)
            continue
        match = SLACK_LINE.match(line)
        if match:
            kind, text = match.groups()
            if kind in slacks:
                raise ReportError(f"{path}: more than one {kind} slack")
            try:
                value = float(text)
            except ValueError:
                raise ReportError(f"{path}: {kind} slack {text!r} is not a number") from None
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"{path}: {kind} slack {text} means no path was timed")
            slacks[kind] = value
    if corner is None:
        raise ReportError(f"{path}: no corner named")
    if unit != "1ns":
        raise ReportError(f"{path}: time unit {unit or 'missing'}, not 1ns")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"{path}: no worst {kind} slack")
    return corner, slacks["max"], slacks["min"]


def count_drc(report_path, metrics_path):
    """Count the detailed router's violations, and check them against its metric."""
    text = read_text(report_path)
    count = sum(1 for line in text.splitlines() if DRC_LINE.match(line))
    if count == 0 and text.strip():
        raise ReportError(f"{report_path}: no violation entries in a report that is not empty")
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}") from None
    metric = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(metric, int) or isinstance(metric, bool):
        raise ReportError(f"{metrics_path}: no count {DRC_METRIC}")
    if metric != count:
        raise ReportError(f"{report_path} lists {count} violations, {metrics_path} counts {metric}")
    return count


def count_antennas(path):
    counts = ANTENNA_LINE.findall(read_text(path))
    if len(counts) != 1:
        raise ReportError(f"{path}: {len(counts)} antenna summaries, not one")
    return int(counts[0])


def spice_block(path):
    """Return the port names and register count of the top subcircuit."""
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    registers = 0
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == TOP:
                ports = [name for name in fields[2:] if "=" not in name]
            continue
        if keyword.startswith(".ends"):
            return ports, registers
        if keyword.startswith("x"):
            cells = [name for name in fields[1:] if "=" not in name]
            if cells and REGISTER.match(cells[-1]):
                registers += 1
    if ports is None:
        raise ReportError(f"{path}: no subcircuit {TOP}")
    raise ReportError(f"{path}: subcircuit {TOP} has no end")


def verilog_block(path):
    """Return the port widths and register count of the routed module."""
    text = read_text(path)
    match = re.search(rf"^module {TOP}\b(.*?)^endmodule", text, re.M | re.S)
    if not match:
        raise ReportError(f"{path}: no module {TOP}")
    body = match.group(1)
    widths = {}
    for declaration in re.finditer(
            r"^\s*(?:input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body, re.M):
        high, low, names = declaration.groups()
        width = abs(int(high) - int(low)) + 1 if high else 1
        for name in names.split(","):
            widths[name.strip()] = width
    registers = sum(1 for cell in re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", body, re.M)
                    if REGISTER.match(cell))
    return widths, registers


def compare_circuits(netlist, routed):
    """Check that the routed block has the ports and registers of the signed-off netlist."""
    ports, registers = spice_block(netlist)
    widths, routed_registers = verilog_block(routed)
    routed_buses = {name.upper(): width for name, width in widths.items()}

    # A bus bit is the bus name and a number in the subcircuit (SEL1 for sel[0])
    buses = {}
    for port in (port.upper() for port in ports):
        if port in SUPPLIES:
            continue
        name = port if port in routed_buses else re.sub(r"\d+$", "", port)
        buses[name] = buses.get(name, 0) + 1
    if buses != routed_buses:
        raise ReportError(f"{routed}: ports {sorted(routed_buses.items())} differ from "
                          f"{netlist}: {sorted(buses.items())}")
    if registers == 0 or registers != routed_registers:
        raise ReportError(f"{routed} holds {routed_registers} registers, {netlist} {registers}")
    print(f"flow_report: routed block matches the netlist, {sum(buses.values())} port bits "
          f"and {registers} registers", file=sys.stderr)


def figures(drc, metrics, antennas, timing_logs, netlist, routed):
    """Return the figure lines, slow corner first."""
    compare_circuits(netlist, routed)
    corners = {}
    for path in timing_logs:
        corner, setup, hold = read_timing(path)
        if corner not in CORNERS:
            raise ReportError(f"{path}: unknown corner {corner}")
        if corner in corners:
            raise ReportError(f"{path}: corner {corner} given twice")
        corners[corner] = (setup, hold)
        print(f"flow_report: {corner} corner, setup {setup:.4f} ns, hold {hold:.4f} ns",
              file=sys.stderr)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ReportError(f"no timing of the {' and '.join(missing)} corner")

    routing = count_drc(drc, metrics)
    antenna = count_antennas(antennas)
    print(f"flow_report: {routing} routing and {antenna} antenna violations", file=sys.stderr)
    violations = routing + antenna
    lines = [f"setup_slack_ns = {corners[corner][0]:.4f}" for corner in CORNERS]
    lines += [f"hold_slack_ns = {corners[corner][1]:.4f}" for corner in CORNERS]
    lines.append(f"violations = {violations}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="detailed route metrics (JSON)")
    parser.add_argument("--antennas", required=True, help="log of check_antennas")
    parser.add_argument("--netlist", required=True, help="SPICE netlist of the signed-off circuit")
    parser.add_argument("--routed", required=True, help="Verilog netlist of the routed block")
    parser.add_argument("timing", nargs="+", help="log of the timing session of each corner")
    args = parser.parse_args(argv)

    try:
        lines = figures(args.drc, args.route_metrics, args.antennas, args.timing,
                        args.netlist, args.routed)
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
