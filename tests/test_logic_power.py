"""Tests of the sequencer logic current reader"""

import os
import subprocess
import sys
import tempfile

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "logic_power.py")

HOLD_TOTAL_W = 1.117140e-05
HOLD_PARTS_W = {"internal": 9.532814e-06, "switching": 1.605859e-06, "leakage": 3.272771e-08}
LOAD_F = 37.8583e-15


WINDOW_VCD = """$date
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module power_tb $end
$var reg 1 ' window_end $end
$scope module sequencer $end
$var wire 1 ! clk $end
$var wire 4 " sel [3:0] $end
$var wire 4 # on [3:0] $end
$var wire 1 $ eq $end
$var wire 1 % drive $end
$var wire 1 & ready $end
$scope module _001_ $end
$var wire 1 ! A $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#1000
$dumpvars
0!
b1 "
b0 #
1$
0%
0&
0'
$end
#1125
1!
#1250
0!
b0 "
#1375
1!
b10 "
b10 #
0$
1%
#1500
0!
#2000
1'
"""


def case(name):
    return os.path.join(HERE, "cases", name)


def window_vcd():
    """Write the known window's VCD, a short text kept here rather than as a waveform file."""
    folder = tempfile.mkdtemp(prefix="logic_power_")
    path = os.path.join(folder, "window.vcd")
    with open(path, "w") as handle:
        handle.write(WINDOW_VCD)
    return path


def run(log="logic_power_hold.log", json_file="logic_power_hold.json", vcd="logic_power_window.vcd",
        load=None, extra=()):
    vcd_path = window_vcd() if vcd == "logic_power_window.vcd" else case(vcd)
    command = [sys.executable, SCRIPT, "--window", "hold", case(log), case(json_file), vcd_path]
    if load:
        command += ["--load", case(load)]
    command += list(extra)
    print("running", " ".join(os.path.basename(part) for part in command[1:]))
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        pairs[name] = float(value)
    return pairs


# Known power report of the hold window
def test_hold_figures():
    pairs = figures(run())
    assert pairs["logic_hold_ua"] == pytest.approx(HOLD_TOTAL_W / 1.2 * 1e6, abs=1e-4)
    for part, watts in HOLD_PARTS_W.items():
        assert pairs[f"logic_hold_{part}_ua"] == pytest.approx(watts / 1.2 * 1e6, abs=1e-4)


# Only the flop's CLK pin has a live table without a condition beside conditional ones
def test_unconditional_share():
    pairs = figures(run())
    assert pairs["logic_hold_unconditional_ua"] == pytest.approx(1.26e-07 / 1.2 * 1e6, abs=1e-4)
    assert pairs["logic_hold_conditional_only_ua"] == pytest.approx(
        (HOLD_TOTAL_W - 1.26e-07) / 1.2 * 1e6, abs=1e-4)


# Three outputs rise in a 1 ns window: SEL2, ON2 and DRIVE
def test_level_shift_charge():
    pairs = figures(run(load="logic_power_load.log"))
    assert pairs["level_shift_input_ff"] == pytest.approx(37.8583)
    assert pairs["level_shift_hold_rises"] == 3
    assert pairs["level_shift_hold_ua"] == pytest.approx(3 * LOAD_F * 1.2 / 1e-9 * 1e6, rel=1e-4)


def test_window_in_record(tmp_path):
    record = tmp_path / "record.txt"
    result = run(extra=["--record", str(record)])
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert "hold: 0.001 us, 2 clock periods, 490 pins annotated" in text
    assert "logic_hold_ua = 9.3095" in text


@pytest.mark.parametrize("log, json_file, vcd, message", [
    ("logic_power_unread.log", "logic_power_hold.json", "logic_power_window.vcd", "was not read"),
    ("logic_power_unannotated.log", "logic_power_hold.json", "logic_power_window.vcd", "annotated no pin"),
    ("logic_power_hold.log", "logic_power_zero.json", "logic_power_window.vcd", "zero activity"),
    ("logic_power_hold.log", "logic_power_missing.json", "logic_power_window.vcd", "no power report"),
    ("logic_power_hold.log", "logic_power_hold.json", "logic_power_hold.log", "no timescale"),
])
def test_failures_print_no_figure(log, json_file, vcd, message):
    result = run(log=log, json_file=json_file, vcd=vcd)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_load_fails():
    result = run(load="logic_power_hold.log")
    assert result.returncode != 0
    assert "no c_rise_ff" in result.stderr
    assert result.stdout == ""


def test_wrong_scope_fails():
    result = run(extra=["--scope", "power_tb.other"])
    assert result.returncode != 0
    assert "no variable in scope power_tb.other" in result.stderr
