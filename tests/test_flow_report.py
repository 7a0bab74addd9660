"""Tests of the flow report reader"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "flow_report.py")


def case(name):
    return os.path.join(HERE, "cases", name)


def run(timing=("flow_timing_slow.log", "flow_timing_fast.log"),
        drc="flow_drc_clean.rpt", metrics="flow_route_metrics_clean.json",
        antennas="flow_antennas_clean.log", netlist="flow_netlist.spice", routed="flow_routed.v"):
    command = [sys.executable, SCRIPT, "--drc", case(drc), "--route-metrics", case(metrics),
               "--antennas", case(antennas), "--netlist", case(netlist), "--routed", case(routed)]
    command += [case(name) for name in timing]
    print("running", " ".join(os.path.basename(part) for part in command[1:]))
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        pairs.append((name, float(value)))
    return pairs


# Known figures of a routed run
def test_known_reports():
    assert figures(run()) == [
        ("setup_slack_ns", 73.4874),
        ("setup_slack_ns", 74.2186),
        ("hold_slack_ns", 0.3707),
        ("hold_slack_ns", 0.1270),
        ("violations", 0),
    ]


def test_negative_hold_keeps_its_sign():
    pairs = figures(run(timing=("flow_timing_slow.log", "flow_timing_fast_hold_miss.log")))
    assert pairs[1] == ("setup_slack_ns", 61.0250)
    assert pairs[3] == ("hold_slack_ns", -0.0420)
    assert min(value for name, value in pairs if name == "hold_slack_ns") == -0.0420


# Slow first, and each corner keeps its own slacks, whatever the order given
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corner_order(order):
    logs = {"slow": "flow_timing_slow.log", "fast": "flow_timing_fast_hold_miss.log"}
    pairs = figures(run(timing=[logs[corner] for corner in order]))
    setup = [value for name, value in pairs if name == "setup_slack_ns"]
    hold = [value for name, value in pairs if name == "hold_slack_ns"]
    assert setup == [73.4874, 61.0250]
    assert hold == [0.3707, -0.0420]
    assert min(setup) == 61.0250 and min(hold) == -0.0420


def test_violations_add_routing_and_antennas():
    pairs = figures(run(drc="flow_drc_three.rpt", metrics="flow_route_metrics_three.json",
                        antennas="flow_antennas_two.log"))
    assert pairs[-1] == ("violations", 5)


# Missing or garbled input fails and prints no figure
@pytest.mark.parametrize("arguments", [
    {"timing": ("flow_timing_slow.log", "no_such_corner.log")},
    {"timing": ("flow_timing_slow.log",)},
    {"timing": ("flow_timing_slow.log", "flow_timing_slow.log")},
    {"timing": ("flow_timing_slow.log", "flow_timing_fast.log", "flow_drc_three.rpt")},
    {"timing": ("flow_timing_truncated.log", "flow_timing_fast.log")},
    {"timing": ("flow_timing_unconstrained.log", "flow_timing_fast.log")},
    {"drc": "no_such_report.rpt"},
    {"drc": "flow_drc_garbled.rpt"},
    {"drc": "flow_drc_three.rpt"},
    {"metrics": "flow_antennas_clean.log"},
    {"antennas": "flow_drc_clean.rpt"},
    {"antennas": "no_such_log.log"},
    {"netlist": "no_such_netlist.spice"},
    {"netlist": "flow_routed.v"},
    {"routed": "flow_netlist.spice"},
], ids=["missing corner log", "one corner", "corner twice", "foreign log", "no hold slack",
        "infinite slack", "missing drc", "garbled drc", "drc against metric", "garbled metrics",
        "empty antenna log", "missing antenna log", "missing netlist", "netlist not spice",
        "routed not verilog"])
def test_bad_input_fails(arguments):
    result = run(**arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_wrong_time_unit_fails(tmp_path):
    with open(case("flow_timing_fast.log")) as stream:
        text = stream.read().replace(" time 1ns", " time 1ps")
    wrong = tmp_path / "fast_ps.log"
    wrong.write_text(text)
    result = run(timing=("flow_timing_slow.log", str(wrong)))
    assert result.returncode != 0
    assert "time unit" in result.stderr


# A routed block that is not the signed-off circuit fails
def edited_netlist(tmp_path, old, new, count=1):
    with open(case("flow_netlist.spice")) as stream:
        text = stream.read()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, count))
    return str(path)


def test_register_count_must_match(tmp_path):
    with open(case("flow_netlist.spice")) as stream:
        lines = stream.read().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if "sg13g2_dfrbpq_1" in line)
    path = tmp_path / "one_register_less.spice"
    path.write_text("".join(lines[:first] + lines[first + 1:]))
    result = run(netlist=str(path))
    assert result.returncode != 0
    assert "33 registers" in result.stderr and "32" in result.stderr


def test_ports_must_match(tmp_path):
    result = run(netlist=edited_netlist(tmp_path, " SEL4 ", " SEL4 SEL5 "))
    assert result.returncode != 0
    assert "ports" in result.stderr


def test_continued_subcircuit_line(tmp_path):
    pairs = figures(run(netlist=edited_netlist(tmp_path, " ON1 ", "\n+ ON1 ")))
    assert pairs[-1] == ("violations", 0)
