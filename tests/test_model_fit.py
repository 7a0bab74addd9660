"""Tests of the model parameter fits and the model bench's measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from waveform import WaveformError  # noqa: E402


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


def operating_point(divider_ohm=400e3, precharge_ohm=200e3, beta=0.5):
    table = {name: np.array([tap]) for name, tap in zip(model_fit.TAP_NAMES, (0.5, 0.6, 0.75, 1.25))}
    for channel, target in enumerate(model_fit.TARGETS, start=1):
        table[f"fb_div{channel}"] = np.array([beta * target])
    table["i(vdivider)"] = np.array([-1.0 / divider_ohm])
    table["i(vprecharge)"] = np.array([-1.0 / divider_ohm - 1.0 / precharge_ohm])
    return table


# Tables

def test_load_columns_reads_names(tmp_path):
    print("table with a voltage and a current")
    path = write_table(tmp_path / "t", ["v-sweep", "v(xcore.eao)", "i(vout1)"], [[0, 1.5, 1e-3], [1, 1.6, 2e-3]])
    table = model_fit.load_columns(path, ["xcore.eao", "i(vout1)"], 2)
    assert table["xcore.eao"][1] == pytest.approx(1.6)
    assert table["i(vout1)"][0] == pytest.approx(1e-3)


def test_load_columns_fails_on_missing_file(tmp_path):
    print("missing table")
    with pytest.raises(model_fit.FitError):
        model_fit.load_columns(str(tmp_path / "absent"), ["xcore.eao"])


def test_load_columns_fails_on_garbled_number(tmp_path):
    print("garbled number")
    path = tmp_path / "t"
    path.write_text("v-sweep v(xcore.eao)\n0 1.5\n1 1.6x\n")
    with pytest.raises(model_fit.FitError):
        model_fit.load_columns(str(path), ["xcore.eao"])


def test_load_columns_fails_on_missing_column(tmp_path):
    print("column missing")
    path = write_table(tmp_path / "t", ["v-sweep", "v(xcore.eao)"], [[0, 1.5], [1, 1.6]])
    with pytest.raises(model_fit.FitError):
        model_fit.load_columns(path, ["xcore.eao", "i(vout1)"])


# Dividers

def test_dividers_known_answer():
    print("dividers of 400 kohm and precharge halves of 200 kohm")
    fit = model_fit.fit_dividers(operating_point())
    assert fit["divider_ohm"] == pytest.approx(400e3, rel=1e-9)
    assert fit["precharge_ohm"] == pytest.approx(200e3, rel=1e-9)
    assert fit["betas"] == pytest.approx([0.5] * 4)
    assert fit["taps"] == pytest.approx([0.5, 0.6, 0.75, 1.25])


def test_dividers_fail_on_sign():
    print("divider current of the wrong sign")
    table = operating_point()
    table["i(vdivider)"] = -table["i(vdivider)"]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_dividers(table)


# Error amplifier

def amplifier_sweep(gain, offset, low=0.1, high=3.2, tap=0.5):
    vd = np.linspace(-6e-3, 6e-3, 241)
    mid, half = 0.5 * (high + low), 0.5 * (high - low)
    return {"fb_amp": tap + vd, "xcore.eao": mid + half * np.tanh(gain * (vd - offset) / half)}


def test_amplifier_known_answer():
    print("amplifier of gain 300 and 1 mV offset")
    fit = model_fit.fit_amplifier(amplifier_sweep(300.0, 1e-3), 0.5, 0.1, 3.2)
    assert fit["gain"] == pytest.approx(300.0, rel=1e-3)
    assert fit["offset"] == pytest.approx(1e-3, abs=1e-6)


def test_amplifier_negative_offset():
    print("amplifier of gain 450 and -0.5 mV offset")
    fit = model_fit.fit_amplifier(amplifier_sweep(450.0, -0.5e-3), 0.5, 0.1, 3.2)
    assert fit["gain"] == pytest.approx(450.0, rel=1e-3)
    assert fit["offset"] == pytest.approx(-0.5e-3, abs=1e-6)


def test_amplifier_fails_on_inverted_sense():
    print("EAO falling as the feedback rises")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_amplifier(amplifier_sweep(-300.0, 0.0), 0.5, 0.1, 3.2)


def test_amplifier_range_picks_extremes_in_either_order():
    print("range over two sweeps, both orders")
    first = {"xcore.eao": np.array([0.2, 1.0, 3.1])}
    second = {"xcore.eao": np.array([0.1, 2.0, 3.0])}
    assert model_fit.amplifier_range([first, second]) == (0.1, 3.1)
    assert model_fit.amplifier_range([second, first]) == (0.1, 3.1)


# Poles and slew

def two_pole_response(gain, low, high):
    frequency = np.logspace(3, 8, 101)
    response = gain / ((1 + 1j * frequency / low) * (1 + 1j * frequency / high))
    return {"frequency": frequency, "gain": np.abs(response), "phase": np.unwrap(np.angle(response))}


def test_poles_known_answer():
    print("poles at 600 kHz and 3 MHz")
    fit = model_fit.fit_poles(two_pole_response(350.0, 600e3, 3e6))
    assert fit["pole_hz"] == pytest.approx(600e3, rel=0.08)
    assert fit["input_pole_hz"] == pytest.approx(3e6, rel=0.08)
    assert fit["dc_gain"] == pytest.approx(350.0, rel=1e-3)


def test_poles_fail_without_roll_off():
    print("flat response")
    response = two_pole_response(350.0, 1e12, 1e13)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_poles(response)


def slew_table(fall, rise, fall_first=True):
    time = np.linspace(0, 2e-6, 2001)
    level = np.full_like(time, 2.0)
    down = np.clip(2.0 - fall * (time - 0.5e-6), 0.5, 2.0)
    up = np.clip(0.5 + rise * (time - 1.2e-6), 0.5, 2.0)
    if fall_first:
        level = np.where(time < 1.2e-6, down, up)
    else:
        level = np.where(time < 1.2e-6, np.clip(0.5 + rise * (time - 0.2e-6), 0.5, 2.0),
                         np.clip(2.0 - fall * (time - 1.2e-6), 0.5, 2.0))
    return {"time": time, "xcore.eao": level}


@pytest.mark.parametrize("fall_first", [True, False])
def test_slew_known_answer_in_both_orders(fall_first):
    print(f"fall 6 V/us and rise 2 V/us, fall first {fall_first}")
    fit = model_fit.fit_slew(slew_table(6e6, 2e6, fall_first))
    assert fit["fall_v_per_s"] == pytest.approx(6e6, rel=0.02)
    assert fit["rise_v_per_s"] == pytest.approx(2e6, rel=0.02)


def test_slew_fails_without_rise():
    print("EAO that only falls")
    table = slew_table(6e6, 2e6)
    table["xcore.eao"] = np.minimum.accumulate(table["xcore.eao"])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_slew(table)


# Pass stage

def test_pass_law_recovered():
    print("pass sweeps made from known parameters")
    parameters = (0.06, 2.0, 0.07, 0.08, 0.04, 0.5)
    eao = np.concatenate([np.linspace(1.2, 2.6, 120)] * 2)
    vsd = np.concatenate([np.full(120, 2.2), np.full(120, 0.6)])
    current = model_fit.pass_current(parameters, eao, vsd)
    keep = current > model_fit.PASS_FLOOR_A
    fitted, rms = model_fit.fit_pass(eao[keep], vsd[keep], current[keep])
    assert rms < 0.01
    assert fitted[0] == pytest.approx(0.06, rel=0.05)
    assert fitted[1] == pytest.approx(2.0, abs=0.01)
    assert fitted[5] == pytest.approx(0.5, rel=0.05)


def test_switch_resistance_known_answer():
    print("switch of 12 ohm on channel 2")
    current = np.linspace(0, 10e-3, 101)
    table = {"i(vout2)": current - 1.2 / 400e3, "xcore.xpass.vp": 1.2 + 12.0 * current}
    assert model_fit.switch_resistance(table, 2, 400e3, 3.3) == pytest.approx(12.0, rel=1e-6)


def test_injection_for_known_answer():
    print("feedback offset for 1 mA where the current falls with the offset")
    sweep = np.linspace(-2e-3, 2e-3, 81)
    current = np.clip(5e-3 - 2.0 * (sweep + 2e-3), 0.0, None)
    table = {"v-sweep": sweep, "i(vout1)": current - 1.0 / 400e3}
    assert model_fit.injection_for(table, 1, 400e3, 1e-3) == pytest.approx(0.0, abs=1e-9)


# Model bench measurements

def charge_table(settle_times):
    time = np.linspace(0, 2e-3, 20001)
    table = {"time": time, "ready": (time > 25e-6).astype(float)}
    for channel, (target, settle) in enumerate(zip(model_fit.TARGETS, settle_times), start=1):
        table[f"out{channel}"] = target * np.clip((time - 25e-6) / settle, 0.0, 1.0)
    return table


def test_chargeup_known_answer():
    print("outputs reaching target 0.4, 0.6, 0.8 and 1.2 ms after READY")
    times = model_bench.chargeup_times(charge_table((0.4e-3, 0.6e-3, 0.8e-3, 1.2e-3)))
    # a ramp enters the 1 % band 1 % of its time early
    assert times == pytest.approx([0.396e-3, 0.594e-3, 0.792e-3, 1.188e-3], rel=2e-3)


def test_chargeup_fails_when_an_output_never_arrives():
    print("output 4 still charging at the end of the run")
    with pytest.raises(WaveformError):
        model_bench.chargeup_times(charge_table((0.4e-3, 0.6e-3, 0.8e-3, 4e-3)))


def test_ripple_error_in_both_orders():
    print("model ripple above and below the transistors'")
    errors = model_bench.ripple_errors([9.0, 6.0], [8.0, 8.0])
    assert errors == pytest.approx([12.5, 25.0])


def test_ripple_error_fails_on_zero_reference():
    print("transistor ripple of zero")
    with pytest.raises(WaveformError):
        model_bench.ripple_errors([1.0], [0.0])


def test_parameter_list_format():
    print("parameter overrides")
    text = model_fit.parameter_list({"VDD": 3.3, "GAIN1": 312.5})
    assert text == "    .VDD(3.3),\n    .GAIN1(312.5)\n"
    assert math.isclose(float(text.split("(")[1].split(")")[0]), 3.3)


# Switch edges

def kick_table(high, low, end=8.2e-6):
    time = np.arange(0, end, 0.1e-9)
    table = {"time": time}
    for channel in range(1, 5):
        current = np.full_like(time, 1e-5)
        for edge, sign in (((channel - 1) * 2e-6 + 0.25e-6, 1.0), (channel * 2e-6, -1.0)):
            current[(time >= edge + 0.2e-9) & (time < edge + 0.5e-9)] += sign * high
            current[(time >= edge + 1.0e-9) & (time < edge + 1.3e-9)] += sign * low
        table[f"i(vout{channel})"] = current
    return table


def test_kicks_known_answer():
    print("spikes of +6 mA then -3 mA at every close, mirrored at every open")
    kicks = model_fit.fit_kicks(kick_table(6e-3, -3e-3))
    for peaks in kicks:
        assert peaks["close_high"] == pytest.approx(6e-3, rel=1e-6)
        assert peaks["close_low"] == pytest.approx(-3e-3, rel=1e-6)
        assert peaks["open_high"] == pytest.approx(3e-3, rel=1e-6)
        assert peaks["open_low"] == pytest.approx(-6e-3, rel=1e-6)


def test_kicks_fail_on_short_run():
    print("kick run that stops before the last opening")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_kicks(kick_table(6e-3, -3e-3, end=7.5e-6))


def test_pass_points_add_back_the_divider_at_the_held_voltage():
    print("pass points of channel 1 held at 0.2 V and channel 2 at target")
    eao = np.linspace(1.5, 2.5, 11)
    held_low = {"i(vout1)": np.full(11, 5e-3) - 0.2 / 400e3, "out1": np.full(11, 0.2),
                "xcore.eao": eao, "xcore.xpass.vp": np.full(11, 0.3)}
    target = {"i(vout2)": np.full(11, 2e-3) - 1.2 / 400e3, "xcore.eao": eao, "xcore.xpass.vp": np.full(11, 1.3)}
    points_eao, vsd, current = model_fit.pass_points([[held_low], [target]], 3.3, 400e3)
    assert current[:11] == pytest.approx(np.full(11, 5e-3), rel=1e-9)
    assert current[11:] == pytest.approx(np.full(11, 2e-3), rel=1e-9)
    assert vsd[:11] == pytest.approx(np.full(11, 3.0))
    assert vsd[11:] == pytest.approx(np.full(11, 2.0))
