"""Tests of the datasheet plots"""

import math
import os
import re
import struct
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "datasheet_plots.py")
PLOTS = ("outputs.png", "loop.png", "startup.png")
TARGETS = (1.0, 1.2, 1.5, 2.5)
CONDITIONS = {"typ": "tt, 3.3 V, 27 C", "slow_cold": "ss, 3 V, -40 C", "fast_hot": "ff, 3.6 V, 105 C, res bcs"}
EXTRACTED = {"erramp": "Magic"}

# Output offsets in mV, shifted by 0.5 mV a corner so that the corners cannot be mixed up
OFFSETS_MV = (2.0, -3.0, 1.0, -1.0)
CORNER_SHIFT_MV = 0.5
SPIKE_MV = 50.0

# Two-pole loops of each channel: DC gain, dominant pole and second pole in Hz
LOOPS = {"1m": [(1000 * k, 100.0, 1e6) for k in range(1, 5)],
         "10u": [(3000.0, 10.0, 1e5 * k) for k in range(1, 5)]}

READY_US = 30.0
TAP_NOMINAL = {"t125": 1.25, "t120": 1.2, "t075": 0.75, "t060": 0.6, "t050": 0.5}


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_deck(folder, corner, extracted=EXTRACTED):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* run at {CONDITIONS[corner]}\n.include cells.spice\n.end\n")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("* The cells of bench test\n")
        for cell in ("erramp", "divider", "bias"):
            header = f"* {cell}, extracted by {extracted[cell]}" if cell in extracted else f"* {cell}"
            handle.write(f"{header}\n.subckt {cell} A B\nr1 A B 1k\n.ends {cell}\n\n")


def frame_columns(shift_mv):
    """READY at 1 us, then 2 us slots in the order 1 to 4, four whole frames."""
    time = np.arange(0.0, 33.5e-6, 25e-9)
    columns = {"time": time, "v(ready)": np.where(time >= 1e-6, 1.2, 0.0)}
    on = {channel: np.zeros_like(time) for channel in range(1, 5)}
    for slot in range(16):
        start = 1e-6 + 2e-6 * slot
        on[slot % 4 + 1][(time >= start + 0.25e-6) & (time < start + 2e-6)] = 1.2
    for channel, target in enumerate(TARGETS, start=1):
        out = np.full_like(time, target + 1e-3 * (OFFSETS_MV[channel - 1] + shift_mv))
        if channel == 1:
            # Spike in the first frame, which lies outside the last two
            out[(time >= 2e-6) & (time < 3e-6)] += 1e-3 * SPIKE_MV
        columns[f"v(out{channel})"] = out
    for channel in range(1, 5):
        columns[f"v(on{channel})"] = on[channel]
    columns["v(xanalog.xcore.eao)"] = np.full_like(time, 1.9)
    return columns


def write_loop(folder, load):
    frequency = np.logspace(-3, 9, 241)
    s = 2j * np.pi * frequency
    for channel, (gain, pole, second) in enumerate(LOOPS[load], start=1):
        loop = gain / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * second)))
        with open(os.path.join(folder, f"loop_{channel}"), "w") as handle:
            handle.write("frequency loop_gain loop_gain amplifier_gain amplifier_gain\n")
            for f, value in zip(frequency, loop):
                handle.write(f"{f:.10e} {value.real:.10e} {value.imag:.10e} 3.3e2 0\n")


def startup_columns():
    time = np.arange(0.0, 40e-6, 20e-9)
    columns = {"time": time, "v(vdd)": 3.3 * np.minimum(time / 10e-6, 1.0),
               "v(ready)": np.where(time >= READY_US * 1e-6, 1.2, 0.0), "v(equ)": np.zeros_like(time)}
    for tap, nominal in TAP_NOMINAL.items():
        columns[f"v(xanalog.xcore.{tap})"] = nominal * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 2e-6))
    return columns


def build(root, extracted=EXTRACTED):
    """A sign-off folder holding the runs that the plots read."""
    spec = os.path.join(root, "signoff", "spec")
    for index, corner in enumerate(("typ", "slow_cold", "fast_hot")):
        folder = os.path.join(spec, "frame", corner)
        write_deck(folder, corner, extracted)
        write_table(os.path.join(folder, "frame.txt"), frame_columns(CORNER_SHIFT_MV * index))
        folder = os.path.join(spec, "startup", corner)
        write_deck(folder, corner, extracted)
        write_table(os.path.join(folder, "startup.txt"), startup_columns())
    for load in LOOPS:
        folder = os.path.join(spec, "loop", f"typ_iload_{load}")
        write_deck(folder, "typ", extracted)
        write_loop(folder, load)
    return os.path.join(root, "signoff")


def run(signoff, output):
    return subprocess.run([sys.executable, SCRIPT, str(signoff), str(output)], capture_output=True, text=True)


def expected_loop(gain, pole, second):
    """Crossover and phase margin of the two-pole loop, by bisection."""
    def magnitude(f):
        return gain / math.hypot(1, f / pole) / math.hypot(1, f / second)
    low, high = pole, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return crossover, 180 - math.degrees(math.atan(crossover / pole) + math.atan(crossover / second))


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_writes_three_plots(tmp_path):
    print("synthetic sign-off folder: three plots with known figures")
    output = tmp_path / "plots"
    result = run(build(tmp_path), output)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = output / name
        assert path.is_file(), name
        assert 0 < path.stat().st_size < 150e3
        width, height = png_size(path)
        assert 500 <= width <= 700 and 300 <= height <= 400
    stdout = result.stdout
    assert stdout.count("Sign-off run at typ, slow_cold and fast_hot, erramp as extracted layout (Magic), other blocks as schematics.") == 2
    assert "Sign-off run at typ, erramp as extracted layout (Magic), other blocks as schematics." in stdout

    # Check the deviation span of each corner, which leaves out the spike in the first frame
    for index, corner in enumerate(("typ", "slow_cold", "fast_hot")):
        match = re.search(rf"outputs at {corner}, deviation (\S+) to (\S+) mV over (\S+) us", stdout)
        assert match, stdout
        shift = CORNER_SHIFT_MV * index
        assert float(match.group(1)) == pytest.approx(min(OFFSETS_MV) + shift, abs=0.01)
        assert float(match.group(2)) == pytest.approx(max(OFFSETS_MV) + shift, abs=0.01)
        assert float(match.group(3)) == pytest.approx(16.0, abs=0.05)

    # Check the crossover and phase margin at each load
    for load, label in (("1m", "1 mA"), ("10u", "10 uA")):
        match = re.search(rf"loop at typ and {label}, crossover (\S+) to (\S+) kHz, phase margin (\S+) to (\S+) deg", stdout)
        assert match, stdout
        answers = [expected_loop(*loop) for loop in LOOPS[load]]
        crossovers = [answer[0] / 1e3 for answer in answers]
        margins = [answer[1] for answer in answers]
        assert float(match.group(1)) == pytest.approx(min(crossovers), rel=0.02)
        assert float(match.group(2)) == pytest.approx(max(crossovers), rel=0.02)
        assert float(match.group(3)) == pytest.approx(min(margins), abs=1.0)
        assert float(match.group(4)) == pytest.approx(max(margins), abs=1.0)

    match = re.search(r"startup at fast_hot, READY rises at (\S+) us, VDD ends at (\S+) V", stdout)
    assert match, stdout
    assert float(match.group(1)) == pytest.approx(READY_US, abs=0.05)
    assert float(match.group(2)) == pytest.approx(3.3, abs=0.002)


def test_schematic_caption(tmp_path):
    print("decks with every cell a schematic")
    result = run(build(tmp_path, extracted={}), tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    assert "Sign-off run at typ, every block as its schematic." in result.stdout
    assert "extracted" not in result.stdout


def test_missing_frame_table_fails(tmp_path):
    print("frame table of slow_cold missing")
    signoff = build(tmp_path)
    os.remove(os.path.join(signoff, "spec", "frame", "slow_cold", "frame.txt"))
    output = tmp_path / "plots"
    result = run(signoff, output)
    assert result.returncode != 0
    assert "frame.txt" in result.stderr and "error" in result.stderr
    assert not any((output / name).exists() for name in PLOTS)


def test_table_without_out4_fails(tmp_path):
    print("frame table of typ lacking out4")
    signoff = build(tmp_path)
    columns = frame_columns(0.0)
    del columns["v(out4)"]
    write_table(os.path.join(signoff, "spec", "frame", "typ", "frame.txt"), columns)
    result = run(signoff, tmp_path / "plots")
    assert result.returncode != 0
    assert "out4" in result.stderr


def test_garbled_number_fails(tmp_path):
    print("garbled number in the start-up table of fast_hot")
    signoff = build(tmp_path)
    path = os.path.join(signoff, "spec", "startup", "fast_hot", "startup.txt")
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[100].split()
    fields[3] = "1.2e-0x"
    lines[100] = " ".join(fields) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    result = run(signoff, tmp_path / "plots")
    assert result.returncode != 0
    assert "startup.txt:101" in result.stderr


def test_missing_cell_netlist_fails(tmp_path):
    print("loop deck without its cell netlist")
    signoff = build(tmp_path)
    os.remove(os.path.join(signoff, "spec", "loop", "typ_iload_10u", "cells.spice"))
    result = run(signoff, tmp_path / "plots")
    assert result.returncode != 0
    assert "cells.spice" in result.stderr
