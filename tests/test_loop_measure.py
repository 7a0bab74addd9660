"""Tests of the loop gain measurements"""

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "loop_measure.py")


def expected(dc_gain, pole, second):
    """Crossover and phase margin of A / ((1 + s/p1)(1 + s/p2)), solved by bisection."""
    def magnitude(f):
        return dc_gain / math.hypot(1, f / pole) / math.hypot(1, f / second)
    low, high = pole, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return crossover, 180 - math.degrees(math.atan(crossover / pole) + math.atan(crossover / second))


def write_case(folder, case, order=range(4)):
    frequency = np.logspace(-3, 9, 241)
    s = 2j * np.pi * frequency
    for channel, index in enumerate(order, start=1):
        loop = case["dc_gain"][index] / ((1 + s / (2 * np.pi * case["pole_hz"][index])) * (1 + s / (2 * np.pi * case["second_pole_hz"][index])))
        amplifier = case["amplifier_gain"][index] * np.ones_like(s)
        with open(os.path.join(folder, f"loop_{channel}"), "w") as handle:
            handle.write("frequency loop_gain loop_gain amplifier_gain amplifier_gain\n")
            for row in zip(frequency, loop, amplifier):
                handle.write(f"{row[0]:.10e} {row[1].real:.10e} {row[1].imag:.10e} {row[2].real:.10e} {row[2].imag:.10e}\n")


def figures(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(name + " = ")]


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def load():
    with open(os.path.join(HERE, "cases", "loop_two_pole.json")) as handle:
        return json.load(handle)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_two_pole_loops(tmp_path, order):
    print(f"two-pole loops in channel order {order}")
    case = load()
    write_case(tmp_path, case, order)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    margins = figures(result.stdout, "phase_margin_deg")
    crossovers = figures(result.stdout, "crossover_hz")
    gains = figures(result.stdout, "dc_gain_db")
    for position, index in enumerate(order):
        crossover, margin = expected(case["dc_gain"][index], case["pole_hz"][index], case["second_pole_hz"][index])
        assert crossovers[position] == pytest.approx(crossover, rel=0.02)
        assert margins[position] == pytest.approx(margin, abs=1.0)
        assert gains[position] == pytest.approx(20 * math.log10(case["amplifier_gain"][index]), abs=0.05)


def test_unstable_loop_reads_low(tmp_path):
    print("three coincident poles give a negative margin")
    frequency = np.logspace(-3, 9, 241)
    s = 2j * np.pi * frequency
    loop = 1000 / (1 + s / (2 * np.pi * 1e3)) ** 3
    for channel in range(1, 5):
        with open(tmp_path / f"loop_{channel}", "w") as handle:
            handle.write("frequency loop_gain loop_gain amplifier_gain amplifier_gain\n")
            for f, value in zip(frequency, loop):
                handle.write(f"{f:.10e} {value.real:.10e} {value.imag:.10e} 100 0\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    margin = 180 - 3 * math.degrees(math.atan(math.sqrt(1000 ** (2 / 3) - 1)))
    assert figures(result.stdout, "phase_margin_deg")[0] == pytest.approx(margin, abs=1.0)
    assert margin < 0


def test_missing_channel_fails(tmp_path):
    print("missing table of channel 3")
    write_case(tmp_path, load())
    os.remove(tmp_path / "loop_3")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_garbled_table_fails(tmp_path):
    print("garbled table")
    write_case(tmp_path, load())
    with open(tmp_path / "loop_2", "a") as handle:
        handle.write("1e9 nan 0 1 0\n")
    assert run(tmp_path).returncode != 0


def test_loop_below_unity_fails(tmp_path):
    print("loop gain below unity everywhere")
    case = load()
    case["dc_gain"] = [0.5, 0.5, 0.5, 0.5]
    write_case(tmp_path, case)
    assert run(tmp_path).returncode != 0
