"""Tests of the power-up step source"""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
SCRIPT = os.path.join(HERE, "..", "scripts", "power_up_steps.py")

import power_up_steps  # noqa: E402


def pwl_points(text):
    """(time in ns, value) of every corner after the source's first point."""
    body = text.split("pwl(0 0", 1)[1].split(")", 1)[0]
    return [(int(time), int(value)) for time, value in re.findall(r"(\d+)n (\d)", body)]


def test_known_corners():
    print("corners every 4 ns from 300 to 320 ns")
    points = pwl_points(power_up_steps.source(300, 320, 4))
    assert [time for time, _ in points] == [300, 304, 308, 312, 316, 320]
    assert [value for _, value in points] == [0, 1, 0, 1, 0, 1]


def test_spacing_and_count_of_the_frame_source():
    print("the frame benches' source: 551 corners 4 ns apart")
    points = pwl_points(power_up_steps.source(300, 2500, 4))
    assert len(points) == 551
    assert points[0][0] == 300 and points[-1][0] == 2500
    assert {later[0] - earlier[0] for earlier, later in zip(points, points[1:])} == {4}


def test_netlist_lines():
    print("continuation lines, closing parenthesis and the load resistor")
    lines = power_up_steps.source(300, 400, 4).splitlines()
    assert lines[1] == "vsteps steps 0 pwl(0 0"
    assert all(line.startswith("+ ") for line in lines[2:-1])
    assert lines[-2].endswith(")") and lines[-1] == "rsteps steps 0 1meg"


@pytest.mark.parametrize("arguments", [["300", "200", "4"], ["300", "400", "0"], ["0", "400", "4"], ["300", "x", "4"], []])
def test_bad_arguments_fail(arguments):
    print(f"arguments {arguments} must fail")
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
