"""Tests of the start-up measurement"""

import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "startup_measure.py")
PREFIX = "v(xanalog.xcore."


def load():
    with open(os.path.join(HERE, "cases", "startup_known.json")) as handle:
        return json.load(handle)


def write(case, path):
    """Each signal is [final, start delay in us, time constant in us]; bias entries give the diode drive."""
    time = np.arange(0, case["stop_us"] * 1e-6, 5e-9)
    vdd = np.minimum(time / (case["ramp_us"] * 1e-6), 1.0) * case["vdd"]
    columns = {"time": time, "v(vdd)": vdd, "v(ready)": np.where(time >= case["ready_us"] * 1e-6, 1.2, 0.0)}
    for name, (final, delay, tau) in case["taps"].items():
        rise = np.clip(time - delay * 1e-6, 0, None)
        columns[PREFIX + name + ")"] = final * (1 - np.exp(-rise / (tau * 1e-6)))
    for name, (final, delay, tau) in case["bias"].items():
        rise = np.clip(time - delay * 1e-6, 0, None)
        columns[PREFIX + name + ")"] = vdd - final * (1 - np.exp(-rise / (tau * 1e-6)))
    for name in case.get("drop", []):
        del columns[name]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        for line in case.get("append_lines", []):
            handle.write(line + "\n")


def run(case, tmp_path):
    path = tmp_path / "startup.txt"
    write(case, path)
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def settle(delay, tau):
    return delay + tau * math.log(100)


def test_known_settling(tmp_path):
    print("bias diode ib_ref settles last, taps before it")
    result, figures = run(load(), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(settle(1.0, 2.0), abs=0.02)
    assert figures["ready_us"] == pytest.approx(34.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(34.0 - settle(2.0, 1.5), abs=0.02)


def test_worst_signal_in_either_order(tmp_path):
    print("slowest signal moved from a bias diode to a tap")
    case = load()
    swapped = copy.deepcopy(case)
    swapped["bias"]["ib_ref"] = [0.9, 1.0, 0.5]
    swapped["taps"]["t050"] = [0.5, 2.0, 2.5]
    result, figures = run(swapped, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(settle(2.0, 2.5), abs=0.02)
    assert figures["ready_margin_us"] == pytest.approx(34.0 - settle(2.0, 2.5), abs=0.02)


def test_early_ready_gives_negative_margin(tmp_path):
    print("READY before the taps settle")
    case = load()
    case["ready_us"] = 5.0
    result, figures = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ready_margin_us"] == pytest.approx(5.0 - settle(2.0, 1.5), abs=0.02)
    assert figures["ready_margin_us"] < 0


@pytest.mark.parametrize("change", [
    {"drop": ["v(ready)"]},
    {"drop": [PREFIX + "t060)"]},
    {"append_lines": ["4e-5 1 2 3"]},
    {"append_lines": ["4.1e-5 x 0 0 0 0 0 0 0 0 0 0 0"]},
    {"ready_us": 100.0},
])
def test_bad_input_fails(tmp_path, change):
    print(f"bad input: {change}")
    case = load()
    case.update(change)
    result, _ = run(case, tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_missing_file_fails(tmp_path):
    print("missing table")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0
