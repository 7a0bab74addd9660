#!/usr/bin/env python3
"""Start-up settling of the bias and the reference taps"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, load_table, logic_level  # noqa: E402

PREFIX = "xanalog.xcore."
TAPS = {"t050": 0.5, "t060": 0.6, "t075": 0.75, "t120": 1.2, "t125": 1.25}
BIAS = ("ib_ref", "ib_eap", "ib_ean", "ib_buf")
BAND = 0.01

# After READY every tap is judged in the second half of each slot only. As EQ
# rises the reference switch shares the tap's charge with the amplifier inputs,
# which sit at the divider voltage of an output that may still be empty, and the
# break at the end of each slot kicks the tap again. The samples from PRE_S
# before each EQ rise (the break, which starts one period early for slot 1) to
# BLANK_S after it are left out, and a tap must be within the band in the rest.
PRE_S = 0.25e-6
BLANK_S = 1.0e-6

# The run must hold this many slots after READY, so that the final values are
# read with the outputs charging, not in the hold.
SLOTS_AFTER_READY = 12
FINAL_SLOTS = 4


def judged(time, rises):
    """Mask of the samples outside every blanking window, one for each EQ rise and
    one for the slot that follows the last."""
    period = float(np.median(np.diff(rises)))
    keep = np.ones(len(time), dtype=bool)
    for rise in np.append(rises, rises[-1] + period):
        keep &= ~((time >= rise - PRE_S) & (time <= rise + BLANK_S))
    return keep


def settle_time(time, value, final, keep):
    """First instant after the last judged sample outside the band (0 if never outside)."""
    outside = (np.abs(value - final) > BAND * abs(final)) & keep
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    later = np.nonzero(keep[last + 1:])[0]
    if not len(later):
        raise WaveformError(f"outside the band of {final:.4g} at the end of the run")
    return float(time[last + 1 + later[0]])


def measure(table):
    time = table["time"]

    # Find READY and the slots that follow it
    level = logic_level(table["ready"])
    rises = crossings(time, table["ready"], level, rising=True) if level is not None else []
    if not len(rises):
        raise WaveformError("READY never rises")
    ready = float(rises[0])
    level = logic_level(table["equ"])
    if level is None:
        raise WaveformError("EQ never switches")
    slots = crossings(time, table["equ"], level, rising=True)
    slots = slots[slots > ready]
    if len(slots) < SLOTS_AFTER_READY:
        raise WaveformError(f"{len(slots)} slots after READY, at least {SLOTS_AFTER_READY} needed")
    keep = judged(time, slots)
    final_window = keep & (time >= slots[-FINAL_SLOTS - 1]) & (time < slots[-1])

    # Judge every tap against its nominal voltage
    settle = {}
    final = {}
    for name, nominal in TAPS.items():
        value = table[PREFIX + name]
        final[name] = float(np.mean(value[final_window]))
        settle[name] = settle_time(time, value, nominal, keep)

    # Judge the bias on the gate drive of each receiving diode, VDD less the node,
    # against its own final value, since it has no nominal
    supply = table["vdd"]
    for name in BIAS:
        drive = supply - table[PREFIX + name]
        settle[name] = settle_time(time, drive, float(np.mean(drive[final_window])), keep)

    taps_settled = max(settle[name] for name in TAPS)
    return {
        "settle_us": 1e6 * max(settle.values()),
        "ready_us": 1e6 * ready,
        "ready_margin_us": 1e6 * (ready - taps_settled),
        "settle": settle,
        "final": final,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/startup.txt)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt")
    required = ["time", "vdd", "ready", "equ"] + [PREFIX + name for name in list(TAPS) + list(BIAS)]
    print(f"startup_measure: reading {path}", file=sys.stderr)
    try:
        result = measure(load_table(path, required))
    except WaveformError as error:
        print(f"startup_measure: error: {error}", file=sys.stderr)
        return 2

    for name, instant in result["settle"].items():
        print(f"startup_measure: {name} settles at {1e6 * instant:.3f} us", file=sys.stderr)

    # Print each tap against its nominal voltage, in tap order
    for name, nominal in TAPS.items():
        value = result["final"][name]
        print(f"startup_measure: {name} ends at {value:.5f} V against {nominal} V", file=sys.stderr)
        print(f"tap_v = {value:.6g}")
        print(f"tap_error_pct = {100.0 * (value - nominal) / nominal:.4g}")
    for name in ("settle_us", "ready_us", "ready_margin_us"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
