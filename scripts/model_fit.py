#!/usr/bin/env python3
"""Slot loop model parameters from block simulations"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, read_columns  # noqa: E402

TARGETS = (1.0, 1.2, 1.5, 2.5)
TAP_NAMES = ("xcore.t050", "xcore.t060", "xcore.t075", "xcore.t125")
CHANNELS = len(TARGETS)
LIMIT_SHARPNESS = 8
SWITCH_CURRENT_A = 5e-3
PASS_FLOOR_A = 2e-6


class FitError(Exception):
    """Block simulation results that cannot be fitted."""


def load_columns(path, required, least_rows=1):
    """Read a wrdata table into {name: array}, with every value finite."""
    try:
        return read_columns(path, required, least_rows)
    except WaveformError as error:
        raise FitError(str(error)) from error


# Taps and dividers

def fit_dividers(operating):
    """Taps, divider ratios and the two divider resistances from the operating point.

    The divider test sources hold 1 V, so their currents give the resistances.
    """
    taps = [float(operating[name][0]) for name in TAP_NAMES]
    betas = [float(operating[f"fb_div{channel}"][0]) / TARGETS[channel - 1] for channel in range(1, CHANNELS + 1)]
    divider_current = -float(operating["i(vdivider)"][0])
    precharge_current = -float(operating["i(vprecharge)"][0]) - divider_current
    if divider_current <= 0 or precharge_current <= 0:
        raise FitError(f"divider currents {divider_current:g} and {precharge_current:g} A are not positive")
    for beta in betas:
        if not 0.3 < beta < 0.7:
            raise FitError(f"divider ratio {beta:g} is far from 0.5")
    return {"taps": taps, "betas": betas, "divider_ohm": 1.0 / divider_current,
            "precharge_ohm": 1.0 / precharge_current}


# Error amplifier

def amplifier_range(sweeps):
    """Lowest and highest EAO over the sweeps of every channel."""
    low = min(float(np.min(table["xcore.eao"])) for table in sweeps)
    high = max(float(np.max(table["xcore.eao"])) for table in sweeps)
    if high - low < 1.0:
        raise FitError(f"EAO swings only {high - low:.3f} V")
    return low, high


def fit_amplifier(table, tap, low, high):
    """Gain and input offset of EAO = mid + half tanh(gain (vd - offset) / half).

    vd is the feedback input less the tap. The fit takes the points between 20 %
    and 90 % of the swing, where the pass device goes from its limit to off.
    """
    mid, half = 0.5 * (high + low), 0.5 * (high - low)
    vd = table["fb_amp"] - tap
    eao = table["xcore.eao"]
    share = (eao - low) / (high - low)
    keep = (share > 0.2) & (share < 0.9)
    if np.count_nonzero(keep) < 5:
        raise FitError(f"{np.count_nonzero(keep)} points in the amplifier's linear range, 5 needed")
    linear = np.arctanh((eao[keep] - mid) / half)
    slope, intercept = np.polyfit(vd[keep], linear, 1)
    if slope <= 0:
        raise FitError("EAO falls as the feedback rises")
    return {"gain": float(slope * half), "offset": float(-intercept / slope)}


def fit_poles(response, grid=160):
    """Two real poles of the amplifier response from the divider's side.

    The low-frequency gain is taken as it is. The poles are found on a logarithmic
    grid against magnitude and phase down to 40 dB below that gain. The lower pole
    is taken as the amplifier's own and the higher one as the input's.
    """
    frequency, gain, phase = response["frequency"], response["gain"], response["phase"]
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequency does not rise")
    if np.any(gain <= 0):
        raise FitError("the amplifier gain is not positive")
    phase = phase - 2.0 * math.pi * round(phase[0] / (2.0 * math.pi))
    keep = gain > gain[0] / 100.0
    if np.count_nonzero(keep) < 10 or keep[-1] and gain[-1] > gain[0] / 2.0:
        raise FitError("the amplifier gain does not fall within the sweep")
    f, g, p = frequency[keep], np.log(gain[keep] / gain[0]), phase[keep]
    candidates = np.logspace(math.log10(f[0]), math.log10(f[-1]) + 2.0, grid)
    low, high = np.meshgrid(candidates, candidates, indexing="ij")
    low, high = low.ravel(), high.ravel()
    order = high >= low
    low, high = low[order], high[order]
    ratio_low = f[None, :] / low[:, None]
    ratio_high = f[None, :] / high[:, None]
    model_gain = -0.5 * (np.log1p(ratio_low ** 2) + np.log1p(ratio_high ** 2))
    model_phase = -np.arctan(ratio_low) - np.arctan(ratio_high)
    cost = np.sum((model_gain - g) ** 2 + (model_phase - p) ** 2, axis=1)
    best = int(np.argmin(cost))
    return {"pole_hz": float(low[best]), "input_pole_hz": float(high[best]), "dc_gain": float(gain[0]),
            "rms": float(math.sqrt(cost[best] / (2 * len(f))))}


def fit_slew(table, window_s=10e-9):
    """Fastest fall and rise of EAO, each averaged over a short window."""
    time, eao = table["time"], table["xcore.eao"]
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise")
    grid = np.arange(time[0], time[-1], window_s / 4.0)
    if len(grid) < 10:
        raise FitError("the slew run is too short")
    level = np.interp(grid, time, eao)
    rate = (level[4:] - level[:-4]) / window_s
    fall, rise = float(-np.min(rate)), float(np.max(rate))
    if fall <= 0 or rise <= 0:
        raise FitError("EAO does not both fall and rise in the slew run")
    return {"fall_v_per_s": fall, "rise_v_per_s": rise}


# Switch edges

SLOT_S = 2e-6
CLOSE_S = 0.25e-6
KICK_WINDOW_S = 20e-9


def fit_kicks(table):
    """Highest and lowest current into each held output at its switch's closing and opening.

    The kick deck closes channel k's switch 250 ns into its 2 us slot, which starts at
    2(k-1) us, and opens it at the slot's end. Each peak is taken against the current
    just before the edge.
    """
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise")
    kicks = []
    for channel in range(1, CHANNELS + 1):
        current = table[f"i(vout{channel})"]
        edges = {"close": (channel - 1) * SLOT_S + CLOSE_S, "open": channel * SLOT_S}
        peaks = {}
        for name, edge in edges.items():
            if edge + KICK_WINDOW_S > time[-1]:
                raise FitError(f"the kick run ends before the {name} edge of channel {channel}")
            inside = (time >= edge) & (time <= edge + KICK_WINDOW_S)
            if np.count_nonzero(inside) < 5:
                raise FitError(f"{np.count_nonzero(inside)} points at the {name} edge of channel {channel}")
            before = float(np.interp(edge - 5e-9, time, current))
            peaks[f"{name}_high"] = float(np.max(current[inside])) - before
            peaks[f"{name}_low"] = float(np.min(current[inside])) - before
        kicks.append(peaks)
    return kicks


# Pass stage

def pass_current(parameters, eao, vsd):
    """Pass current against EAO and VSD, as in the model."""
    k, von, slope, knee, lam, limit = parameters
    x = (von - eao) / slope
    overdrive = np.where(x > 30.0, von - eao, slope * np.log1p(np.exp(np.minimum(x, 30.0))))
    overdrive = overdrive / (1.0 + (overdrive / limit) ** LIMIT_SHARPNESS) ** (1.0 / LIMIT_SHARPNESS)
    saturated = k * overdrive ** 2 * (1.0 + lam * vsd)
    return saturated * np.tanh(np.maximum(vsd, 0.0) / (overdrive + knee))


def pass_points(tables, vdd, divider_ohm):
    """(EAO, VSD, pass current) of every channel's sweeps, above the floor.

    The divider's own current is added back from the held output voltage.
    """
    eao, vsd, current = [], [], []
    for channel, channel_tables in enumerate(tables):
        for table in channel_tables:
            held = table.get(f"out{channel + 1}", TARGETS[channel])
            ipass = table[f"i(vout{channel + 1})"] + held / divider_ohm
            keep = ipass > PASS_FLOOR_A
            eao.append(table["xcore.eao"][keep])
            vsd.append(vdd - table["xcore.xpass.vp"][keep])
            current.append(ipass[keep])
    eao, vsd, current = np.concatenate(eao), np.concatenate(vsd), np.concatenate(current)
    if len(current) < 10:
        raise FitError(f"{len(current)} points with pass current above {PASS_FLOOR_A:g} A, 10 needed")
    return eao, vsd, current


def fit_pass(eao, vsd, current, iterations=200):
    """Levenberg-Marquardt fit of the pass law to log current.

    Returns (k, von, slope, knee, lambda, limit) and the rms error in log current.
    """
    top = float(np.max(current))
    von0 = float(np.interp(0.1 * top, current[np.argsort(current)], eao[np.argsort(current)])) + 0.1
    guess = np.array([top / 0.25, von0, 0.05, 0.1, 0.03, 0.6])
    scale = np.abs(guess)
    target = np.log(current)

    def residual(normalised):
        parameters = np.abs(normalised) * scale
        parameters[1] = normalised[1] * scale[1]
        return np.log(np.maximum(pass_current(parameters, eao, vsd), 1e-15)) - target

    point = np.ones(len(guess))
    damping = 1e-2
    error = residual(point)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(point)))
        for index in range(len(point)):
            step = np.zeros(len(point))
            step[index] = 1e-6
            jacobian[:, index] = (residual(point + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = point - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            improvement = error @ error - trial_error @ trial_error
            point, error = trial, trial_error
            damping = max(damping / 3.0, 1e-9)
            if improvement < 1e-12:
                break
        else:
            damping *= 4.0
            if damping > 1e9:
                break
    parameters = np.abs(point) * scale
    parameters[1] = point[1] * scale[1]
    rms = float(np.sqrt(np.mean(error ** 2)))
    return tuple(float(value) for value in parameters), rms


def switch_resistance(table, channel, divider_ohm, vdd):
    """Switch resistance at 5 mA, from VP less the held output."""
    ipass = table[f"i(vout{channel})"] + TARGETS[channel - 1] / divider_ohm
    drop = table["xcore.xpass.vp"] - TARGETS[channel - 1]
    order = np.argsort(ipass)
    if ipass[order][-1] < SWITCH_CURRENT_A:
        raise FitError(f"channel {channel} never passes {SWITCH_CURRENT_A:g} A")
    return float(np.interp(SWITCH_CURRENT_A, ipass[order], drop[order]) / SWITCH_CURRENT_A)


def injection_for(table, channel, divider_ohm, current):
    """Feedback offset at which a channel passes the given current."""
    ipass = table[f"i(vout{channel})"] + TARGETS[channel - 1] / divider_ohm
    injection = table["v-sweep"]
    falling = np.nonzero((ipass[:-1] >= current) & (ipass[1:] < current))[0]
    if not len(falling):
        raise FitError(f"channel {channel} never crosses {current:g} A")
    index = falling[-1]
    i0, i1 = ipass[index], ipass[index + 1]
    v0, v1 = injection[index], injection[index + 1]
    return float(v0 + (current - i0) * (v1 - v0) / (i1 - i0))


# Model parameters

def parameter_list(values):
    """Parameter overrides of the model, one '.NAME(value)' a line."""
    lines = [f"    .{name}({value:.9g})" for name, value in values.items()]
    return ",\n".join(lines) + "\n"


def model_parameters(vdd, dividers, amplifier, poles, input_poles, slew, pass_fit, switches, preset, kicks):
    """Map the fitted figures onto the model's parameter names."""
    k, von, slope, knee, lam, limit = pass_fit
    values = {"VDD": vdd}
    for channel in range(1, CHANNELS + 1):
        values[f"TAP{channel}"] = dividers["taps"][channel - 1]
        values[f"BETA{channel}"] = dividers["betas"][channel - 1]
        values[f"SWITCH{channel}_OHM"] = switches[channel - 1]
        values[f"GAIN{channel}"] = amplifier["gains"][channel - 1]
        values[f"OFFSET{channel}"] = amplifier["offsets"][channel - 1]
        values[f"POLE{channel}_HZ"] = poles[channel - 1]
        values[f"INPUT_POLE{channel}_HZ"] = input_poles[channel - 1]
        for name, value in kicks[channel - 1].items():
            values[f"KICK{channel}_{name.upper()}_A"] = value
    values.update({"DIVIDER_OHM": dividers["divider_ohm"], "PRECHARGE_OHM": dividers["precharge_ohm"],
                   "PASS_K": k, "PASS_VON": von, "PASS_SLOPE_V": slope, "PASS_KNEE_V": knee,
                   "PASS_LAMBDA": lam, "PASS_LIMIT_V": limit,
                   "EAO_LOW": amplifier["low"], "EAO_HIGH": amplifier["high"], "PRESET_V": preset,
                   "SLEW_FALL_V_PER_US": 1e-6 * slew["fall_v_per_s"], "SLEW_RISE_V_PER_US": 1e-6 * slew["rise_v_per_s"]})
    return values
