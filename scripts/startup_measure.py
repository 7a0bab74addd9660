#!/usr/bin/env python3
"""Start-up settling of the bias and the reference taps"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, load_table, logic_level  # noqa: E402

PREFIX = "xanalog.xcore."
TAPS = ("t125", "t120", "t075", "t060", "t050")
BIAS = ("ib_ref", "ib_eap", "ib_ean", "ib_buf")
BAND = 0.01
FINAL_S = 0.5e-6


def settle_time(time, value, final):
    """Last instant at which value lies outside the band around final (0 if never)."""
    outside = np.abs(value - final) > BAND * abs(final)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time):
        raise WaveformError("still outside the band at the end of the run")
    return float(time[last + 1])


def measure(table):
    time = table["time"]
    tail = time >= time[-1] - FINAL_S
    supply = table["vdd"]
    settle = {}

    # Taps settle to their own final voltage
    for name in TAPS:
        value = table[PREFIX + name]
        settle[name] = settle_time(time, value, float(np.mean(value[tail])))

    # Bias is judged on the gate drive of each receiving diode, VDD less the node
    for name in BIAS:
        drive = supply - table[PREFIX + name]
        settle[name] = settle_time(time, drive, float(np.mean(drive[tail])))

    level = logic_level(table["ready"])
    rises = crossings(time, table["ready"], level, rising=True) if level is not None else []
    if not len(rises):
        raise WaveformError("READY never rises")
    taps_settled = max(settle[name] for name in TAPS)
    return {
        "settle_us": 1e6 * max(settle.values()),
        "ready_us": 1e6 * float(rises[0]),
        "ready_margin_us": 1e6 * (float(rises[0]) - taps_settled),
        "settle": settle,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/startup.txt)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt")
    required = ["time", "vdd", "ready"] + [PREFIX + name for name in TAPS + BIAS]
    print(f"startup_measure: reading {path}", file=sys.stderr)
    try:
        result = measure(load_table(path, required))
    except WaveformError as error:
        print(f"startup_measure: error: {error}", file=sys.stderr)
        return 2
    for name, instant in result["settle"].items():
        print(f"startup_measure: {name} settles at {1e6 * instant:.3f} us", file=sys.stderr)
    for name in ("settle_us", "ready_us", "ready_margin_us"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
