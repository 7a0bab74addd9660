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
TAP_ORDER = ("t050", "t060", "t075", "t120", "t125")


def load():
    with open(os.path.join(HERE, "cases", "startup_known.json")) as handle:
        return json.load(handle)


def write(case, path):
    """Each signal is [final, start delay in us, time constant in us]; bias entries give the diode drive.

    After READY, EQ rises 125 ns into every slot, and each tap then dips by kick_pct
    for kick_ns, and again by break_pct in the break from 200 to 150 ns before the
    next EQ rise. A held tap sits at its held value until READY and settles from
    there. A late kick dips one tap in one slot well after EQ rises.
    """
    step = 5e-9
    time = np.arange(0, case["stop_us"] * 1e-6, step)
    vdd = np.minimum(time / (case["ramp_us"] * 1e-6), 1.0) * case["vdd"]
    ready = case["ready_us"] * 1e-6
    slot = case["slot_us"] * 1e-6
    columns = {"time": time, "v(vdd)": vdd, "v(ready)": np.where(time >= ready, 1.2, 0.0)}

    # Slot switching after READY
    starts = np.arange(ready, time[-1], slot)
    phase = np.full_like(time, np.inf)
    equ = np.zeros_like(time)
    for start in starts:
        inside = (time >= start + 125e-9) & (time < start + slot)
        phase[inside] = time[inside] - start - 125e-9
        equ[(time >= start + 125e-9) & (time < start + 250e-9)] = 1.2
    if not case.get("hold_eq_low"):
        equ[time < ready] = 1.2
    columns["v(equ)"] = equ
    kick = np.where(phase < case.get("kick_ns", 0.0) * 1e-9, case.get("kick_pct", 0.0) / 100.0, 0.0)
    for start in starts[1:]:
        before = (time >= start - 75e-9) & (time < start - 25e-9)
        kick[before] = case.get("break_pct", 0.0) / 100.0

    for name, (final, delay, tau) in case["taps"].items():
        rise = np.clip(time - delay * 1e-6, 0, None)
        value = final * (1 - np.exp(-rise / (tau * 1e-6)))
        held = case.get("held", {}).get(name)
        if held:
            after = np.clip(time - ready, 0, None)
            value = np.where(time < ready, held[0], final - (final - held[0]) * np.exp(-after / (held[1] * 1e-6)))
        columns[PREFIX + name + ")"] = value * (1 - kick)
    late = case.get("late_kick")
    if late:
        start = starts[late["slot"]] + 125e-9 + late["after_ns"] * 1e-9
        inside = (time >= start) & (time < start + late["width_ns"] * 1e-9)
        columns[PREFIX + late["tap"] + ")"][inside] *= 1 - late["pct"] / 100.0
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
        figures.setdefault(name, []).append(float(value))
    return result, {name: values[0] if len(values) == 1 else values for name, values in figures.items()}


def settle(delay, tau, final=1.0, nominal=1.0):
    """Entry into the 1 % band around nominal of final * (1 - exp(-t / tau))."""
    return delay + tau * math.log(final / (final - 0.99 * nominal))


def test_known_settling(tmp_path):
    print("bias diode ib_ref settles last, taps before it, slot kicks ignored")
    result, figures = run(load(), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(settle(1.0, 2.0), abs=0.02)
    assert figures["ready_us"] == pytest.approx(34.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(34.0 - settle(2.0, 1.5), abs=0.02)
    assert figures["tap_v"] == pytest.approx([0.5, 0.6, 0.75, 1.2, 1.25], abs=2e-4)
    assert figures["tap_error_pct"] == pytest.approx([0, 0, 0, 0, 0], abs=0.05)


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


def test_tap_judged_against_nominal(tmp_path):
    print("0.6 V tap ending 0.5 % high, and 0.75 V tap 0.4 % low")
    case = load()
    case["taps"]["t060"] = [0.603, 2.0, 3.0]
    case["taps"]["t075"] = [0.747, 2.0, 1.0]
    result, figures = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tap_error_pct"][TAP_ORDER.index("t060")] == pytest.approx(0.5, abs=0.02)
    assert figures["tap_error_pct"][TAP_ORDER.index("t075")] == pytest.approx(-0.4, abs=0.02)
    assert figures["settle_us"] == pytest.approx(settle(2.0, 3.0, 0.603, 0.6), abs=0.02)


def test_early_ready_gives_negative_margin(tmp_path):
    print("READY before the taps settle")
    case = load()
    case["ready_us"] = 3.3
    case["stop_us"] = 40.0
    result, figures = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ready_margin_us"] == pytest.approx(3.3 - settle(2.0, 1.5), abs=0.02)
    assert figures["ready_margin_us"] < 0


def test_tap_held_low_until_ready(tmp_path):
    print("0.5 V tap held 22 % low in the hold, settling after READY")
    case = load()
    case["held"] = {"t050": [0.39, 1.1]}
    result, figures = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    settled = 34.0 + 1.1 * math.log(0.11 / 0.005)
    assert figures["settle_us"] == pytest.approx(settled, abs=0.02)
    assert figures["ready_margin_us"] == pytest.approx(34.0 - settled, abs=0.02)


def test_late_kick_is_judged(tmp_path):
    print("1.25 V tap dipping 2 % for 100 ns, 1.2 us after EQ rises in slot 3")
    case = load()
    case["late_kick"] = {"tap": "t125", "slot": 3, "after_ns": 1200, "width_ns": 100, "pct": 2.0}
    result, figures = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(34.0 + 3 * 2.0 + 0.125 + 1.3, abs=0.01)
    assert figures["ready_margin_us"] < 0


def test_slot_kick_outlasting_the_blank(tmp_path):
    print("every slot kicks the taps by 30 % for 1.2 us")
    case = load()
    case.update({"kick_pct": 30.0, "kick_ns": 1200.0})
    result, figures = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    last_slot = 34.0 + 12 * 2.0 + 0.125
    assert figures["settle_us"] == pytest.approx(last_slot + 1.2, abs=0.01)
    assert figures["ready_margin_us"] < -20


@pytest.mark.parametrize("change", [
    {"drop": ["v(ready)"]},
    {"drop": ["v(equ)"]},
    {"drop": [PREFIX + "t060)"]},
    {"append_lines": ["6e-5 1 2 3"]},
    {"append_lines": ["6.1e-5 x 0 0 0 0 0 0 0 0 0 0 0 0"]},
    {"ready_us": 100.0},
    {"stop_us": 50.0},
    {"taps": {"t125": [1.25, 2.0, 1.0], "t120": [1.2, 2.0, 1.0], "t075": [0.75, 2.0, 1.5],
              "t060": [0.6, 2.0, 1.0], "t050": [0.485, 2.0, 1.0]}},
])
def test_bad_input_fails(tmp_path, change):
    print(f"bad input or unsettled tap: {change}")
    case = load()
    case.update(change)
    result, _ = run(case, tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_missing_file_fails(tmp_path):
    print("missing table")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0
