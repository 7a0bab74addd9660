#!/usr/bin/env python3
"""Frame measurements of the multiplexed outputs"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, at, average, crossings, integral, load_table, logic_level, window  # noqa: E402

TARGETS = (1.0, 1.2, 1.5, 2.5)
CHANNELS = len(TARGETS)
BAND_PCT = 2.5
DRIFT_LIMIT_UV_PER_US = 25.0
SETTLE_AFTER_S = 1.5e-6
KICK_WINDOW_S = 200e-9
SWITCH_TAIL_S = 62.5e-9
DC_FRAMES = 2
DRIFT_FRAMES = 4
HEADROOM_CHANNEL = 4
HEADROOM_CURRENT_A = 5e-3
PASS_NAMES = ("pass_vsd", "pass_vdsat", "pass_ids")


def gate_names(channel):
    """Level-shifted gates of the output switch: NMOS gate and PMOS gate."""
    return f"xanalog.xcore.on{channel}_h", f"xanalog.xcore.on{channel}_hb"


def conduct_edges(table, channel):
    """Times at which the channel's output switch starts and stops conducting.

    Read at the level-shifted gates where the table has them: the switch conducts
    while its NMOS gate is above mid-level or its PMOS gate below it. Otherwise the
    logic-side ON signal is used.
    """
    time = table["time"]
    names = gate_names(channel)
    if names[0] in table and names[1] in table:
        levels = [logic_level(table[name]) for name in names]
        if None in levels:
            raise WaveformError(f"a gate of the channel {channel} switch never switches")
        nmos = table[names[0]] > levels[0]
        pmos = table[names[1]] < levels[1]
        closed = nmos | pmos
        change = np.nonzero(closed[:-1] != closed[1:])[0]
        closes, opens = [], []
        for index in change:
            # interpolate the crossing of each gate that switched within the step
            instants = []
            for name, level, state in ((names[0], levels[0], nmos), (names[1], levels[1], pmos)):
                if state[index] != state[index + 1]:
                    v0, v1 = table[name][index], table[name][index + 1]
                    t0, t1 = time[index], time[index + 1]
                    instants.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
            if closed[index + 1]:
                closes.append(min(instants))
            else:
                opens.append(max(instants))
        return np.array(closes), np.array(opens)
    signal = table[f"on{channel}"]
    level = logic_level(signal)
    if level is None:
        raise WaveformError(f"on{channel} never switches")
    return crossings(time, signal, level, rising=True), crossings(time, signal, level, rising=False)


def slots_after(table, start):
    """Every conduct phase after start as (close, open, channel), in time order."""
    slots = []
    for channel in range(1, CHANNELS + 1):
        closes, opens = conduct_edges(table, channel)
        for close in closes[closes > start]:
            later = opens[opens > close]
            if len(later):
                slots.append((float(close), float(later[0]), channel))
    slots.sort()
    return slots


def frames_of(slots):
    """Whole frames as (start, stop, slots): from the break before a channel 1
    slot to the break before the next one."""
    starts = [index for index, slot in enumerate(slots) if slot[2] == 1]
    frames = []
    for first, last in zip(starts, starts[1:]):
        start = slots[first - 1][1] if first else slots[first][0]
        frames.append((start, slots[last - 1][1], slots[first:last]))
    return frames


def pass_headroom(table, slots):
    """Worst VSD less VDSAT of the pass device over the conduct phases of slots,
    at the instant of each phase's peak current, and wherever its current
    crosses 5 mA either way, with the highest peak."""
    time = table["time"]
    headroom = table["pass_vsd"] - table["pass_vdsat"]
    lowest, at_peak, at_level, peak = [], [], [], []
    for close, opened, _ in slots:
        _, margins = window(time, headroom, close, opened)
        times, currents = window(time, table["pass_ids"], close, opened)
        index = int(np.argmax(currents))
        lowest.append(float(np.min(margins)))
        at_peak.append(at(time, headroom, times[index]))
        peak.append(float(currents[index]))
        for rising in (True, False):
            for instant in crossings(times, currents, HEADROOM_CURRENT_A, rising):
                at_level.append(at(time, headroom, instant))
    results = {"pass_headroom_mv": 1e3 * min(lowest), "pass_headroom_at_peak_mv": 1e3 * min(at_peak),
               "pass_peak_ma": 1e3 * max(peak)}
    if at_level:
        results["pass_headroom_5ma_mv"] = 1e3 * min(at_level)
    return results


def measure(table, targets=TARGETS, after=None):
    time = table["time"]
    ready_level = logic_level(table["ready"])
    if ready_level is None:
        raise WaveformError("READY never rises")
    ready = crossings(time, table["ready"], ready_level, rising=True)
    if not len(ready):
        raise WaveformError("READY never rises")

    # Skip the slots before a later instant, such as the end of a reset pulse
    start = ready[0] - 1e-9
    if after is not None:
        start = max(start, after)
    slots = slots_after(table, start)
    frames = frames_of(slots)
    if len(frames) < DRIFT_FRAMES:
        where = "READY" if after is None else f"{1e6 * start:.3f} us"
        raise WaveformError(f"{len(frames)} whole frames after {where}, at least {DRIFT_FRAMES} needed")

    # Find where each slot opened: the break starts as the previous switch opens
    previous_open = {}
    for index, slot in enumerate(slots):
        previous_open[slot] = slots[index - 1][1] if index else None

    # Check switch order and overlap, frame by frame
    in_order = [True] * CHANNELS
    for _, _, frame in frames:
        channels = [slot[2] for slot in frame]
        for channel in range(1, CHANNELS + 1):
            if channels.count(channel) != 1:
                in_order[channel - 1] = False
        for position, slot in enumerate(frame):
            if slot[2] != position + 1:
                in_order[slot[2] - 1] = False
    for earlier, later in zip(slots, slots[1:]):
        if later[0] < earlier[1]:
            in_order[earlier[2] - 1] = False
            in_order[later[2] - 1] = False

    dc_start, dc_stop = frames[-DC_FRAMES][0], frames[-1][1]

    # Take output currents for all channels or none
    senses = [f"i(vsense{channel})" for channel in range(1, CHANNELS + 1)]
    missing = [name for name in senses if name not in table]
    if 0 < len(missing) < CHANNELS:
        raise WaveformError(f"table lacks {', '.join(missing)}")

    results = {"dc_error_pct": [], "ripple_mv": [], "settling_mv": [], "eao_excursion_v": [],
               "end_of_slot_v": [], "drift_uv_per_us": [], "kick_charge_pc": [], "kick_slots": []}
    regulated = 0
    for channel in range(1, CHANNELS + 1):
        out = table[f"out{channel}"]
        target = targets[channel - 1]
        own = [slot for _, _, frame in frames for slot in frame if slot[2] == channel]

        # Average and ripple over the last frames
        mean = average(time, out, dc_start, dc_stop)
        _, values = window(time, out, dc_start, dc_stop)
        results["dc_error_pct"].append(100.0 * (mean - target) / target)
        results["ripple_mv"].append(1e3 * float(np.max(values) - np.min(values)))
        within = np.all(np.abs(values - target) <= BAND_PCT / 100.0 * target)

        # Settling: worst deviation from the end-of-slot value, from 1.5 us after the
        # slot opens until the switch opens again
        last_own = [slot for slot in own if slot[0] >= dc_start]
        errors = []
        for slot in last_own:
            opened = previous_open[slot]
            if opened + SETTLE_AFTER_S >= slot[1]:
                continue
            end = at(time, out, slot[1])
            _, settled = window(time, out, opened + SETTLE_AFTER_S, slot[1])
            errors.append(float(np.max(np.abs(settled - end))))
        if errors:
            results["settling_mv"].append(1e3 * max(errors))

        # Drift of the end-of-slot value over the last frames
        # It is read per microsecond, in which V/s and uV/us are the same number,
        # because a frame's length follows the slot mode.
        last_slots = own[-DRIFT_FRAMES:]
        ends = [at(time, out, slot[1]) for slot in last_slots]
        span = last_slots[-1][1] - last_slots[0][1]
        drift = (ends[-1] - ends[0]) / span
        results["end_of_slot_v"].append(ends[-1])
        results["drift_uv_per_us"].append(drift)

        # Dip of EAO below its end-of-slot value early in the conduct phase
        if "xanalog.xcore.eao" in table:
            eao = table["xanalog.xcore.eao"]
            kicks = []
            for slot in own:
                _, early = window(time, eao, slot[0], slot[0] + KICK_WINDOW_S)
                kicks.append(at(time, eao, slot[1]) - float(np.min(early)))
            results["eao_excursion_v"].append(max(kicks))

        # Charge into an output that opened its slot above target
        sense = senses[channel - 1]
        if not missing:
            charges = []
            for slot in own:
                opened = previous_open[slot]
                if opened is None:
                    opened = slot[0]
                if at(time, out, opened) <= target:
                    continue
                stop = slot[1] + SWITCH_TAIL_S
                later = [other[0] for other in slots if other[0] > slot[0]]
                if later:
                    stop = min(stop, later[0])
                charges.append(1e12 * integral(time, table[sense], slot[0], stop))
            results["kick_slots"].append(len(charges))
            results["kick_charge_pc"].append(max(charges) if charges else 0.0)

        if in_order[channel - 1] and within and abs(drift) < DRIFT_LIMIT_UV_PER_US:
            regulated += 1

    if 0 < len(results["settling_mv"]) < CHANNELS:
        raise WaveformError("settling could be measured on some channels only")

    # Headroom of the pass device while it serves the 2.5 V channel
    present = [name for name in PASS_NAMES if name in table]
    if 0 < len(present) < len(PASS_NAMES):
        raise WaveformError(f"table lacks {', '.join(name for name in PASS_NAMES if name not in table)}")
    if present:
        own = [slot for _, _, frame in frames for slot in frame if slot[2] == HEADROOM_CHANNEL]
        results.update(pass_headroom(table, own))

    results["regulated_channels"] = regulated
    results["frames"] = len(frames)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/frame.txt)")
    parser.add_argument("--figures", default="regulated_channels,dc_error_pct,ripple_mv,settling_mv,"
                        "drift_uv_per_us,kick_charge_pc,kick_slots",
                        help="comma-separated figures to print")
    parser.add_argument("--after-us", type=float, help="measure only the slots that close after this time")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "frame.txt")
    required = ["time", "ready"] + [f"out{k}" for k in range(1, CHANNELS + 1)] + [f"on{k}" for k in range(1, CHANNELS + 1)]
    required += [name for k in range(1, CHANNELS + 1) for name in gate_names(k)]

    print(f"frame_measure: reading {path}", file=sys.stderr)
    try:
        after = None if args.after_us is None else 1e-6 * args.after_us
        results = measure(load_table(path, required), after=after)
    except WaveformError as error:
        print(f"frame_measure: error: {error}", file=sys.stderr)
        return 2

    since = "READY" if args.after_us is None else f"{args.after_us} us"
    print(f"frame_measure: {results['frames']} whole frames after {since}", file=sys.stderr)
    for name in args.figures.split(","):
        if name not in results:
            print(f"frame_measure: error: no figure {name}", file=sys.stderr)
            return 2
        value = results[name]
        if isinstance(value, list):
            if not value:
                print(f"frame_measure: error: {name} could not be measured", file=sys.stderr)
                return 2
            for item in value:
                print(f"{name} = {item:.6g}")
        elif isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
