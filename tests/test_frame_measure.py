"""Tests of the frame measurements"""

import copy
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import frame_measure  # noqa: E402
from synthetic import build, load_case  # noqa: E402
from waveform import WaveformError, load_table  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "frame_measure.py")
REQUIRED = ["time", "ready"] + [f"out{k}" for k in range(1, 5)] + [f"on{k}" for k in range(1, 5)]
RECOVERY = 7.5e-3 / (1 - math.exp(-3.5))


def measured(case, tmp_path):
    path = tmp_path / "frame.txt"
    build(case, path)
    return frame_measure.measure(load_table(path, REQUIRED))


def run_script(case, tmp_path):
    path = tmp_path / "frame.txt"
    build(case, path)
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_known_frame(tmp_path):
    print("known frame: unequal sag, offset and settling")
    result = measured(load_case("frame_known.json"), tmp_path)
    assert result["ripple_mv"] == pytest.approx([5.0, 6.25, 7.5, 10.0], rel=0.01)
    expected_dc = [0.5 - 0.1953125, -1.0 - 0.24414 / 1.2, 1.5 - 0.35809 / 1.5, -0.3 - 0.390625 / 2.5]
    assert result["dc_error_pct"] == pytest.approx(expected_dc, abs=0.005)
    settle = 1e3 * RECOVERY * (math.exp(-2.5) - math.exp(-3.5))
    assert result["settling_mv"][2] == pytest.approx(settle, rel=0.05)
    assert max(result["settling_mv"][index] for index in (0, 1, 3)) < 0.01
    assert result["eao_excursion_v"] == pytest.approx([0.0, 0.0, 0.4, 0.1], abs=1e-6)
    assert result["regulated_channels"] == 4


def test_channels_in_reverse(tmp_path):
    print("reversed channel parameters give reversed figures")
    case = load_case("frame_known.json")
    flipped = copy.deepcopy(case)
    for key in ("sag_mv_per_us", "tau_us", "eao_kick_v"):
        flipped[key] = list(reversed(case[key]))
    forward = measured(case, tmp_path)
    backward = measured(flipped, tmp_path)
    assert backward["ripple_mv"] == pytest.approx(list(reversed(forward["ripple_mv"])), rel=0.01)
    assert backward["settling_mv"][1] == pytest.approx(forward["settling_mv"][2], rel=0.05)
    assert backward["eao_excursion_v"] == pytest.approx(list(reversed(forward["eao_excursion_v"])), abs=1e-6)


@pytest.mark.parametrize("creep, slot_us, regulated", [(0.5, 2.0, 3), (-0.5, 2.0, 3), (0.1, 2.0, 4),
                                                      (0.15, 2.0, 4), (0.15, 1.0, 3), (-0.15, 1.0, 3)])
def test_drift(tmp_path, creep, slot_us, regulated):
    print(f"creep of {creep} mV a frame of {4 * slot_us} us on channel 3")
    case = load_case("frame_known.json")
    case["creep_mv_per_frame"][2] = creep
    case["slot_us"] = slot_us
    result = measured(case, tmp_path)
    assert result["drift_uv_per_us"][2] == pytest.approx(1e3 * creep / (4 * slot_us), rel=0.05)
    assert result["regulated_channels"] == regulated


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_out_of_band(tmp_path, offset):
    print(f"channel 2 off by {offset} %")
    case = load_case("frame_known.json")
    case["offset_pct"][1] = offset
    result = measured(case, tmp_path)
    assert result["dc_error_pct"][1] == pytest.approx(offset - 0.24414 / 1.2, abs=0.005)
    assert result["regulated_channels"] == 3


def test_slots_out_of_order(tmp_path):
    print("channels 2 and 3 served in the wrong order")
    case = load_case("frame_known.json")
    case["order"] = [1, 3, 2, 4]
    assert measured(case, tmp_path)["regulated_channels"] == 2


def test_switches_closed_together(tmp_path):
    print("channel 1 stays closed into the slot of channel 2")
    case = load_case("frame_known.json")
    case["overlap_channel"] = 1
    case["overlap_s"] = 0.4e-6
    assert measured(case, tmp_path)["regulated_channels"] == 2


def test_script_prints_figures(tmp_path):
    print("script prints each channel in order")
    result = run_script(load_case("frame_known.json"), tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("ripple_mv = ")]
    values = [float(line.split("=")[1]) for line in lines]
    assert values == pytest.approx([5.0, 6.25, 7.5, 10.0], rel=0.01)
    assert "regulated_channels = 4" in result.stdout
    assert "kick_charge_pc = " in result.stdout
    assert "eao_excursion_v" not in result.stdout


KICK_TAIL_US = 0.0625
CONDUCT_US = 1.75


def test_kick_charge(tmp_path):
    print("kick charge counted only where the output opened above target")
    case = load_case("frame_kick.json")
    result = measured(case, tmp_path)
    assert result["kick_charge_pc"] == pytest.approx([10.0, 20.0, 40.0, 0.0], rel=0.01, abs=0.01)
    slots = result["kick_slots"]
    assert slots[3] == 0
    assert slots[0] == slots[1] == slots[2] == result["frames"]


def test_kick_charge_in_reverse(tmp_path):
    print("reversed kicks give reversed figures")
    case = load_case("frame_kick.json")
    case["offset_pct"] = [1.0, 1.0, 1.0, 1.0]
    forward = measured(case, tmp_path)["kick_charge_pc"]
    case["kick_pc"] = list(reversed(case["kick_pc"]))
    backward = measured(case, tmp_path)["kick_charge_pc"]
    assert forward == pytest.approx([10.0, 20.0, 40.0, 80.0], rel=0.01)
    assert backward == pytest.approx([80.0, 40.0, 20.0, 10.0], rel=0.01)


def test_kick_charge_window(tmp_path):
    print("a steady draw is integrated over the closed switch and half the break")
    case = load_case("frame_kick.json")
    case["sense_ua"] = [-3.0, -3.0, -3.0, -3.0]
    draw = 3.0 * (CONDUCT_US + KICK_TAIL_US)
    result = measured(case, tmp_path)
    assert result["kick_charge_pc"][:3] == pytest.approx([10.0 - draw, 20.0 - draw, 40.0 - draw], rel=0.01)


def test_kick_after_switch_opens(tmp_path):
    print("a kick that lands after the switch has opened is not counted")
    case = load_case("frame_kick.json")
    case["kick_delay_s"] = 1.9e-6
    result = measured(case, tmp_path)
    assert max(result["kick_charge_pc"]) < 0.5


@pytest.mark.parametrize("channel", [1, 3])
def test_gate_overlap(tmp_path, channel):
    print(f"PMOS gate of channel {channel} opens 0.4 us late while its ON signal is in time")
    case = load_case("frame_known.json")
    case["pmos_late_channel"] = channel
    case["pmos_late_s"] = 0.4e-6
    path = tmp_path / "frame.txt"
    build(case, path)
    logic_side = frame_measure.measure(load_table(path, REQUIRED))
    assert logic_side["regulated_channels"] == 2
    gates = [name for k in range(1, 5) for name in frame_measure.gate_names(k)]
    case["drop"] = [f"v({name})" for name in gates]
    build(case, path)
    assert frame_measure.measure(load_table(path, REQUIRED))["regulated_channels"] == 4


def test_gate_delay_moves_slots(tmp_path):
    print("gates 50 ns behind ON move the end of the counted window by 50 ns")
    case = load_case("frame_kick.json")
    case["kick_delay_s"] = 1.77e-6
    early = measured(case, tmp_path)["kick_charge_pc"]
    case["gate_delay_s"] = 50e-9
    late = measured(case, tmp_path)["kick_charge_pc"]
    # The window ends 45 ns into the kick's rise on ON, 95 ns on the gates.
    assert [value / total for value, total in zip(early[:3], (10.0, 20.0, 40.0))] == pytest.approx([0.11] * 3, abs=0.02)
    assert [value / total for value, total in zip(late[:3], (10.0, 20.0, 40.0))] == pytest.approx([0.47] * 3, abs=0.03)
    assert late[3] == 0.0


@pytest.mark.parametrize("bumps, channel", [([0.0, 2.0, 0.0, 0.0], 1), ([0.0, 0.0, 0.0, 3.0], 3)])
def test_settling_late_bump(tmp_path, bumps, channel):
    print(f"a bump 1.7 us into each slot of channel {channel + 1}")
    case = load_case("frame_known.json")
    case["bump_mv"] = bumps
    result = measured(case, tmp_path)
    assert result["settling_mv"][channel] == pytest.approx(bumps[channel], abs=0.05)
    quiet = [index for index in (0, 1, 3) if index != channel]
    assert max(result["settling_mv"][index] for index in quiet) < 0.01


def test_missing_file_fails(tmp_path):
    print("missing waveform file")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("change", [
    {"append_lines": ["1.0e-4 garbage" + " 0" * 21]},
    {"append_lines": ["1.0e-4 1.0"]},
    {"drop": ["v(out3)"]},
    {"drop": ["v(ready)"]},
    {"drop": ["i(vsense3)"]},
    {"drop": ["v(xanalog.xcore.on2_hb)"]},
    {"frames": 2},
])
def test_bad_input_fails(tmp_path, change):
    print(f"bad input: {change}")
    case = load_case("frame_known.json")
    case.update(change)
    result = run_script(case, tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_ready_never_rises(tmp_path):
    print("READY never rises")
    case = load_case("frame_known.json")
    case["ready_stuck_low"] = True
    result = run_script(case, tmp_path)
    assert result.returncode != 0
    assert "READY" in result.stderr


@pytest.mark.parametrize("skipped", [1, 2])
def test_after_skips_frames(tmp_path, skipped):
    print(f"measuring after {skipped} frames leaves {skipped} fewer")
    case = load_case("frame_after.json")
    path = tmp_path / "frame.txt"
    build(case, path)
    table = load_table(path, REQUIRED)
    whole = frame_measure.measure(table)
    after = 1e-6 * (case["ready_us"] + (4 * skipped - 0.5) * case["slot_us"])
    later = frame_measure.measure(table, after=after)
    assert later["frames"] == whole["frames"] - skipped
    assert later["ripple_mv"] == pytest.approx(whole["ripple_mv"], rel=0.01)
    assert later["regulated_channels"] == 4


def test_after_too_late_fails(tmp_path):
    print("too few frames after the given time")
    case = load_case("frame_after.json")
    path = tmp_path / "frame.txt"
    build(case, path)
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--after-us", str(case["ready_us"] + 4.5 * 4 * case["slot_us"])],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "whole frames after" in result.stderr


def test_pass_headroom(tmp_path):
    print("pass headroom read on channel 4 only, at its lowest and at the current peak")
    result = measured(load_case("frame_headroom.json"), tmp_path)
    assert result["pass_headroom_mv"] == pytest.approx(270.0, abs=0.5)
    assert result["pass_headroom_at_peak_mv"] == pytest.approx(310.0, abs=0.5)
    assert result["pass_peak_ma"] == pytest.approx(5.012, abs=0.002)


def test_pass_headroom_at_5ma(tmp_path):
    print("pass headroom at 5 mA read on the falling edge where the dip lies")
    case = load_case("frame_headroom.json")
    case["pass_peak_ma"] = [2.0, 3.0, 6.0, 10.0]
    result = measured(case, tmp_path)
    assert result["pass_headroom_5ma_mv"] == pytest.approx(270.1, abs=0.5)
    assert result["pass_peak_ma"] == pytest.approx(10.012, abs=0.002)


def test_pass_headroom_without_5ma(tmp_path):
    print("no 5 mA crossing on channel 4 leaves the figure unmeasured")
    case = load_case("frame_headroom.json")
    case["pass_peak_ma"] = [2.0, 3.0, 6.0, 4.0]
    path = tmp_path / "frame.txt"
    build(case, path)
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--figures", "pass_headroom_5ma_mv"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pass_headroom_5ma_mv" in result.stderr


@pytest.mark.parametrize("growth", [10.0, -10.0])
def test_pass_headroom_worst_slot(tmp_path, growth):
    print(f"channel 4 dip growing by {growth} mV a slot")
    case = load_case("frame_headroom.json")
    case["pass_dip_growth_mv"] = growth
    result = measured(case, tmp_path)
    worst = max(80.0, 80.0 + growth * (result["frames"] - 1))
    assert result["pass_headroom_mv"] == pytest.approx(350.0 - worst, abs=0.5)


def test_pass_headroom_absent_from_plain_frame(tmp_path):
    print("a frame table without the pass device has no headroom figure")
    path = tmp_path / "frame.txt"
    build(load_case("frame_known.json"), path)
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--figures", "pass_headroom_mv"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no figure pass_headroom_mv" in result.stderr


@pytest.mark.parametrize("name", ["pass_vsd", "pass_vdsat", "pass_ids"])
def test_pass_headroom_partial_table_fails(tmp_path, name):
    print(f"frame table without {name}")
    case = load_case("frame_headroom.json")
    case["drop"] = [name]
    result = run_script(case, tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
