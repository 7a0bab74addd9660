#!/usr/bin/env python3
"""Loop gain measurements from AC tables"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError  # noqa: E402

CHANNELS = 4


def load_ac(path):
    """Read a wrdata AC table of real and imaginary parts into {name: complex array}."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no data")
    header = lines[0]
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: rows do not match the header {header}")

    # wrdata writes each complex vector as scale, real, imaginary
    table = {}
    names = [name.lower() for name in header]
    index = 0
    while index < len(names):
        name = names[index]
        if name == "frequency" and index + 1 < len(names) and names[index + 1] == "frequency":
            index += 1
            continue
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index].astype(complex)
            index += 1
    if "frequency" not in table:
        raise WaveformError(f"{path} has no frequency column")
    return table


def margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain."""
    frequency = np.real(frequency)
    magnitude = 20 * np.log10(np.abs(loop_gain))
    if magnitude[0] <= 0:
        raise WaveformError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if not len(below):
        raise WaveformError("loop gain never falls to unity")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    crossover = 10 ** (math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1])))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * round(phase[0] / 360)
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180 + phase_at


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder of loop_1 to loop_4 (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")

    figures = {"phase_margin_deg": [], "crossover_hz": [], "dc_gain_db": []}
    try:
        for channel in range(1, CHANNELS + 1):
            path = os.path.join(folder, f"loop_{channel}")
            print(f"loop_measure: reading {path}", file=sys.stderr)
            table = load_ac(path)
            for name in ("loop_gain", "amplifier_gain"):
                if name not in table:
                    raise WaveformError(f"{path} lacks {name}")
            crossover, phase_margin = margin(table["frequency"], table["loop_gain"])
            figures["phase_margin_deg"].append(phase_margin)
            figures["crossover_hz"].append(crossover)
            figures["dc_gain_db"].append(20 * math.log10(abs(table["amplifier_gain"][0])))
    except WaveformError as error:
        print(f"loop_measure: error: {error}", file=sys.stderr)
        return 2

    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
