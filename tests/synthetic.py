"""Synthetic frame waveforms with known answers"""

import json
import math
import os

import numpy as np

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TARGETS = (1.0, 1.2, 1.5, 2.5)


def load_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return json.load(handle)


def slot_plan(case):
    """(channel, open, close, open_next) for every slot after READY."""
    slot = case["slot_us"] * 1e-6
    ready = case["ready_us"] * 1e-6
    order = case.get("order", [1, 2, 3, 4])
    plan = [(1, ready - 0.25e-6, ready, ready + slot - 0.25e-6)]
    start = ready + slot - 0.25e-6
    sequence = order[1:] + order * (case["frames"] + 1)
    for channel in sequence:
        plan.append((channel, start, start + 0.25e-6, start + slot))
        start += slot
    return plan


def build(case, path):
    """Write a wrdata-style table for the case and return the slot plan."""
    step = 10e-9
    plan = slot_plan(case)
    stop = plan[-1][3] + 0.5e-6
    time = np.arange(0.0, stop, step)
    ready = case["ready_us"] * 1e-6
    overlap = case.get("overlap_s", 0.0)

    columns = {"time": time, "v(ready)": np.where(time >= ready, 1.2, 0.0)}
    if case.get("ready_stuck_low"):
        columns["v(ready)"] = np.zeros_like(time)
    for channel in range(1, 5):
        on = np.zeros_like(time)
        for slot_channel, _, close, reopen in plan:
            if slot_channel == channel:
                extra = overlap if channel == case.get("overlap_channel") else 0.0
                on[(time >= close) & (time < reopen + extra)] = 1.2
        columns[f"v(on{channel})"] = on

        # Level-shifted gates, with an optional delay and a late PMOS turn-off
        nmos_gate = np.zeros_like(time)
        pmos_on = np.zeros_like(time, dtype=bool)
        late = case.get("pmos_late_s", 0.0) if channel == case.get("pmos_late_channel") else 0.0
        delay = case.get("gate_delay_s", 0.0)
        for slot_channel, _, close, reopen in plan:
            if slot_channel == channel:
                extra = overlap if channel == case.get("overlap_channel") else 0.0
                nmos_gate[(time >= close + delay) & (time < reopen + extra + delay)] = 3.3
                pmos_on |= (time >= close + delay) & (time < reopen + extra + late + delay)
        columns[f"v(xanalog.xcore.on{channel}_h)"] = nmos_gate
        columns[f"v(xanalog.xcore.on{channel}_hb)"] = np.where(pmos_on, 0.0, 3.3)

    eao = np.full_like(time, 1.9)
    for index in range(4):
        channel = index + 1
        target = TARGETS[index]
        base = target * (1 + case["offset_pct"][index] / 100.0)
        rate = case["sag_mv_per_us"][index] * 1e3
        tau = case["tau_us"][index] * 1e-6
        creep = case["creep_mv_per_frame"][index] * 1e-3
        out = np.full_like(time, base)
        value = base
        last = 0.0
        frame_count = 0
        own = [slot for slot in plan if slot[0] == channel]
        for slot_channel, opened, close, reopen in own:
            frame_count += 1
            # sag since the last conduct phase, then settle towards the base
            sag_region = (time >= last) & (time < close)
            out[sag_region] = value - rate * (time[sag_region] - last)
            start_value = value - rate * (close - last)
            goal = base + creep * frame_count
            conduct = (time >= close) & (time < reopen)
            out[conduct] = goal - (goal - start_value) * np.exp(-(time[conduct] - close) / tau)
            value = goal - (goal - start_value) * math.exp(-(reopen - close) / tau)
            last = reopen
            kick = case.get("eao_kick_v", [0, 0, 0, 0])[index]
            dip = (time >= close) & (time < close + 100e-9)
            eao[dip] = 1.9 - kick
        tail = time >= last
        out[tail] = value - rate * (time[tail] - last)

        # Short bump late in each of the channel's slots
        bump = case.get("bump_mv", [0, 0, 0, 0])[index] * 1e-3
        if bump:
            for slot_channel, opened, _, _ in own:
                late_in_slot = (time >= opened + 1.7e-6) & (time < opened + 1.75e-6)
                out[late_in_slot] += bump
        columns[f"v(out{channel})"] = out
    columns["v(xanalog.xcore.eao)"] = eao

    # Output currents: a steady draw and a triangular kick of known charge as each switch closes
    for index in range(4):
        channel = index + 1
        current = np.full_like(time, case.get("sense_ua", [0, 0, 0, 0])[index] * 1e-6)
        charge = case.get("kick_pc", [0, 0, 0, 0])[index] * 1e-12
        peak = charge / 100e-9
        for slot_channel, _, close, _ in plan:
            if slot_channel == channel:
                offset = time - (close + case.get("kick_delay_s", 0.0))
                current += peak * np.clip(1 - np.abs(offset - 100e-9) / 100e-9, 0, None)
        columns[f"i(vsense{channel})"] = current

    # Pass device: a current peak and a headroom dip after each switch closes
    if "pass_peak_ma" in case:
        vsd = np.full_like(time, case["pass_vsd_v"])
        ids = np.full_like(time, 12e-6)
        count = [0, 0, 0, 0]
        for slot_channel, _, close, _ in plan:
            index = slot_channel - 1
            dip = case["pass_dip_mv"][index] + case.get("pass_dip_growth_mv", 0.0) * count[index]
            count[index] += 1
            peak = np.clip(1 - np.abs(time - close - 100e-9) / 100e-9, 0, None)
            sag = np.clip(1 - np.abs(time - close - case["pass_dip_delay_s"]) / 100e-9, 0, None)
            ids += case["pass_peak_ma"][index] * 1e-3 * peak
            vsd -= dip * 1e-3 * sag
        columns["pass_vsd"] = vsd
        columns["pass_vdsat"] = np.full_like(time, case["pass_vdsat_v"])
        columns["pass_ids"] = ids

    names = [name for name in columns if name not in case.get("drop", [])]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        data = np.column_stack([columns[name] for name in names])
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        for line in case.get("append_lines", []):
            handle.write(line + "\n")
    return plan
