#!/usr/bin/env python3
"""Long records of the slot loop model: charge-up from zero and light-load equilibrium"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_measure  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from waveform import WaveformError, at  # noqa: E402

LIGHT_FRAMES = 1000
FRAME_US = 8.0
HOLD_US = 26.0
DRIFT_FRAMES = 100


def overshoot_pct(table, targets=model_fit.TARGETS):
    """Highest excursion of each output above its target, in percent."""
    return [100.0 * (float(np.max(table[f"out{c}"])) - target) / target for c, target in enumerate(targets, start=1)]


def end_of_slot_values(table):
    """End-of-slot value of every channel, frame by frame, as {channel: array}."""
    ready = np.nonzero(table["ready"] > 0.5)[0]
    if not len(ready):
        raise WaveformError("READY never rises")
    slots = frame_measure.slots_after(table, table["time"][ready[0]])
    values = {}
    for channel in range(1, model_fit.CHANNELS + 1):
        ends = [slot[1] for slot in slots if slot[2] == channel]
        values[channel] = np.array([at(table["time"], table[f"out{channel}"], end) for end in ends])
    return values


def equilibrium(values, targets=model_fit.TARGETS, frames=DRIFT_FRAMES):
    """Last end-of-slot value against target (mV) and its drift over the last frames (mV a frame)."""
    results = []
    for channel, target in enumerate(targets, start=1):
        ends = values[channel]
        if len(ends) < frames + 1:
            raise WaveformError(f"channel {channel} has {len(ends)} slots, {frames + 1} needed")
        results.append((1e3 * (ends[-1] - target), 1e3 * (ends[-1] - ends[-1 - frames]) / frames))
    return results


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(model_bench.ROOT, "build", "model_records")
    os.makedirs(run_dir, exist_ok=True)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_records: error: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        model_bench.fit_blocks(run_dir, header, netlist, vdd)

        # Charge every output from zero with 1 mA loads
        image = model_bench.compile_model(run_dir, "records_chargeup", 0.0, step_ns=model_bench.CHARGE_STEP_NS)
        path = os.path.join(run_dir, "records_chargeup.txt")
        model_bench.run_model(run_dir, image, path, model_bench.CHARGE_STOP_US, 100.0)
        table = model_bench.model_table(path)
        for value in model_bench.chargeup_times(table):
            print(f"chargeup_us = {1e6 * value:.6g}")
        for value in overshoot_pct(table):
            print(f"chargeup_overshoot_pct = {value:.4g}")

        # Hold channel 1 at 1 mA and leave the others unloaded for many frames
        image = model_bench.compile_model(run_dir, "records_light", 1.0, loads=(1e-3, 0.0, 0.0, 0.0),
                                          step_ns=model_bench.CHARGE_STEP_NS)
        path = os.path.join(run_dir, "records_light.txt")
        model_bench.run_model(run_dir, image, path, HOLD_US + LIGHT_FRAMES * FRAME_US, 100.0)
        values = end_of_slot_values(model_bench.model_table(path))
        print(f"light_frames = {min(len(ends) for ends in values.values())}")
        for error_mv, drift in equilibrium(values):
            print(f"light_end_error_mv = {error_mv:.4g}")
            print(f"light_drift_mv_per_frame = {drift:.3g}")
    except (model_bench.BenchError, model_fit.FitError, WaveformError, OSError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1
    print("model_records: every figure comes from the model", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
