#!/usr/bin/env python3
"""Slot loop model against the transistors"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_measure  # noqa: E402
import model_fit  # noqa: E402
from waveform import WaveformError, load_table  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
SPICE_INIT = ("set xtrtol=7",)
CHARGE_BAND_PCT = 1.0
CHARGE_STOP_US = 3000.0
CHARGE_STEP_NS = 2.0
FRAME_STOP_US = 66.0
MODEL_SOURCES = ("rtl/slot_sequencer.sv", "rtl/model/modrail_model.sv", "benches/model/model_tb.sv")


class BenchError(Exception):
    """A step of the model bench that failed."""


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Decks

def inline(text):
    """Inline the project files that a deck includes, with $ROOT resolved."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+\$ROOT/(\S+)", line.strip(), re.IGNORECASE)
        if match:
            with open(os.path.join(ROOT, match.group(1))) as handle:
                lines.append(inline(handle.read()))
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines)


def stdcell(name, netlist_text):
    """A stdcell subcircuit that the netlist lacks, copied from the kit at run time."""
    if re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        return ""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{name} is not in {path}")
    return match.group(0)


def write_deck(run_dir, name, header, netlist, parameters=""):
    with open(os.path.join(ROOT, "benches", "model", name)) as handle:
        title, body = handle.read().split("\n", 1)
    with open(netlist) as handle:
        netlist_text = handle.read()
    deck = [title, f".include {header}", f".include {netlist}", stdcell("sg13g2_buf_1", netlist_text),
            parameters, inline(body)]
    path = os.path.join(run_dir, name)
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def write_spice_init(run_dir):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, name)}.osdi" for name in OSDI]
    lines += list(SPICE_INIT)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_spice(run_dir, deck):
    log = os.path.splitext(deck)[0] + ".log"
    say(f"ngspice {os.path.basename(deck)}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {os.path.basename(deck)} failed (exit {result.returncode}): "
                         f"{errors[0] if errors else 'see ' + log}")


# Block fits

def fit_blocks(run_dir, header, netlist, vdd):
    write_spice_init(run_dir)
    run_spice(run_dir, write_deck(run_dir, "amplifier_dc.sp", header, netlist))

    def table(name, required, rows=1):
        return model_fit.load_columns(os.path.join(run_dir, name), required, rows)

    operating = table("operating", list(model_fit.TAP_NAMES) + [f"fb_div{c}" for c in range(1, 5)]
                      + ["i(vdivider)", "i(vprecharge)"])
    dividers = model_fit.fit_dividers(operating)
    columns = ["v-sweep", "xcore.eao", "xcore.xpass.vp", "xcore.xpass.pg"]
    sweeps = []
    for channel in range(1, 5):
        data = table(f"sweep_{channel}", columns + [f"i(vout{channel})", f"fb_amp{channel}", f"out{channel}"], 20)
        data["fb_amp"] = data[f"fb_amp{channel}"]
        sweeps.append(data)

    low, high = model_fit.amplifier_range(sweeps)
    amplifier = {"low": low, "high": high, "gains": [], "offsets": []}
    for channel in range(1, 5):
        fit = model_fit.fit_amplifier(sweeps[channel - 1], dividers["taps"][channel - 1], low, high)
        amplifier["gains"].append(fit["gain"])
        amplifier["offsets"].append(fit["offset"])

    charge = table("charge_1", columns + ["i(vout1)", "fb_amp1", "out1"], 20)
    groups = [[sweep] for sweep in sweeps]
    groups[0].append(charge)
    eao, vsd, current = model_fit.pass_points(groups, vdd, dividers["divider_ohm"])
    pass_fit, rms = model_fit.fit_pass(eao, vsd, current)
    if rms > 0.5:
        raise BenchError(f"the pass law fits the pass stage sweeps with {rms:.2f} rms in log current")
    switches = [model_fit.switch_resistance(sweeps[c - 1], c, dividers["divider_ohm"], vdd) for c in range(1, 5)]
    injections = [model_fit.injection_for(sweeps[c - 1], c, dividers["divider_ohm"], 1e-3) for c in range(1, 5)]

    parameters = "\n".join(f".param inject{c}={value:.9g}" for c, value in enumerate(injections, start=1))
    run_spice(run_dir, write_deck(run_dir, "amplifier_ac.sp", header, netlist, parameters))
    poles, input_poles, dc_gains = [], [], []
    for channel in range(1, 5):
        fit = model_fit.fit_poles(table(f"response_{channel}", ["frequency", "gain", "phase"], 20))
        poles.append(fit["pole_hz"])
        input_poles.append(fit["input_pole_hz"])
        dc_gains.append(fit["dc_gain"])
    preset = float(table("preset", ["xcore.eao"])["xcore.eao"][0])
    slew = model_fit.fit_slew(table("slew", ["time", "xcore.eao"], 100))

    run_spice(run_dir, write_deck(run_dir, "kick.sp", header, netlist))
    kicks = model_fit.fit_kicks(table("kick", ["time"] + [f"i(vout{c})" for c in range(1, 5)], 100))

    values = model_fit.model_parameters(vdd, dividers, amplifier, poles, input_poles, slew, pass_fit, switches,
                                        preset, kicks)
    with open(os.path.join(run_dir, "model_parameters.svh"), "w") as handle:
        handle.write(model_fit.parameter_list(values))
    say(f"pass law fitted with {rms:.3f} rms in log current; amplifier gain at 1 mA from AC "
        + ", ".join(f"{gain:.0f}" for gain in dc_gains))
    for name, value in values.items():
        print(f"fit_{name.lower()} = {value:.6g}")
    return values


# Model runs

def compile_model(run_dir, name, start_share, loads=(1e-3, 1e-3, 1e-3, 1e-3), step_ns=1.0):
    image = os.path.join(run_dir, f"{name}.vvp")
    options = [f"-Pmodel_tb.START_SHARE={start_share}", f"-Pmodel_tb.STEP_NS={step_ns}"]
    options += [f"-Pmodel_tb.LOAD{c}_A={load}" for c, load in enumerate(loads, start=1)]
    command = ["iverilog", "-g2012", "-s", "model_tb", "-I", run_dir, "-o", image] + options
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(run_dir, image, table, stop_us, sample_ns):
    say(f"model run {os.path.basename(table)}, {stop_us:g} us")
    result = subprocess.run(["vvp", "-n", image, f"+table={table}", f"+stop_us={stop_us}",
                             f"+sample_ns={sample_ns}"], cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0 or "model_tb: done" not in result.stdout:
        raise BenchError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")


def model_table(path):
    names = ["time", "ready"] + [f"on{c}" for c in range(1, 5)] + [f"out{c}" for c in range(1, 5)]
    return load_table(path, names)


def chargeup_times(table, targets=model_fit.TARGETS, band_pct=CHARGE_BAND_PCT):
    """Time from READY until each output stays within the band of its target."""
    time = table["time"]
    ready = np.nonzero(table["ready"] > 0.5)[0]
    if not len(ready):
        raise WaveformError("READY never rises")
    start = time[ready[0]]
    times = []
    for channel, target in enumerate(targets, start=1):
        outside = np.nonzero(np.abs(table[f"out{channel}"] - target) > band_pct / 100.0 * target)[0]
        if len(outside) and outside[-1] == len(time) - 1:
            raise WaveformError(f"out{channel} is not within {band_pct} % of {target} V by the end of the run")
        settled = time[outside[-1] + 1] if len(outside) else time[0]
        times.append(max(settled - start, 0.0))
    return times


def ripple_errors(model_ripple, transistor_ripple):
    """Model ripple against the transistors, in percent of the transistors' figure."""
    if len(model_ripple) != len(transistor_ripple):
        raise WaveformError("model and transistor ripple have different channel counts")
    errors = []
    for model, transistor in zip(model_ripple, transistor_ripple):
        if transistor <= 0:
            raise WaveformError(f"transistor ripple {transistor:g} mV is not positive")
        errors.append(100.0 * abs(model - transistor) / transistor)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-frame", action="store_true", help="fit and run the model only")
    args = parser.parse_args(argv)

    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model")
    os.makedirs(run_dir, exist_ok=True)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: error: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        fit_blocks(run_dir, header, netlist, vdd)

        frame_image = compile_model(run_dir, "model_frame", 1.0)
        run_model(run_dir, frame_image, os.path.join(run_dir, "model_frame.txt"), FRAME_STOP_US, 1.0)
        model_frame = frame_measure.measure(model_table(os.path.join(run_dir, "model_frame.txt")))

        for value in model_frame["ripple_mv"]:
            print(f"model_ripple_mv = {value:.6g}")
        for value in model_frame["end_of_slot_v"]:
            print(f"model_end_of_slot_v = {value:.6g}")

        charge_image = compile_model(run_dir, "model_chargeup", 0.0, step_ns=CHARGE_STEP_NS)
        run_model(run_dir, charge_image, os.path.join(run_dir, "model_chargeup.txt"), CHARGE_STOP_US, 100.0)
        charge = chargeup_times(model_table(os.path.join(run_dir, "model_chargeup.txt")))
        for value in charge:
            print(f"chargeup_us = {1e6 * value:.6g}")
        if args.no_frame:
            return 0

        run_spice(run_dir, write_deck(run_dir, "frame.sp", header, netlist))
        required = ["time", "ready"] + [f"out{c}" for c in range(1, 5)] + [f"on{c}" for c in range(1, 5)]
        required += [name for c in range(1, 5) for name in frame_measure.gate_names(c)]
        transistor = frame_measure.measure(load_table(os.path.join(run_dir, "frame.txt"), required))
        for value in transistor["ripple_mv"]:
            print(f"transistor_ripple_mv = {value:.6g}")
        for value in ripple_errors(model_frame["ripple_mv"], transistor["ripple_mv"]):
            print(f"ripple_error_pct = {value:.6g}")
    except (BenchError, model_fit.FitError, WaveformError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    say("done; every figure but transistor_ripple_mv comes from the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
