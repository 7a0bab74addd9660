#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frame_measure import TARGETS, frames_of, slots_after  # noqa: E402
from loop_measure import load_ac, margin  # noqa: E402
from waveform import WaveformError, crossings, load_table, logic_level, window  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
CHANNELS = len(TARGETS)
FRAMES_SHOWN = 2
LOADS = (("1m", "1 mA", "-"), ("10u", "10 uA", "--"))
PREFIX = "xanalog.xcore."
TAPS = ("t125", "t120", "t075", "t060", "t050")
SIZE = (6.0, 3.5)
DPI = 100
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")


class PlotError(Exception):
    """An input that the plots cannot be drawn from."""


# Run folders and their decks

def run_folder(signoff, bench, name):
    path = os.path.join(signoff, "spec", bench, name)
    if not os.path.isdir(path):
        raise PlotError(f"no run folder {path}")
    return path


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error


def conditions(folder):
    """Process, supply and temperature from the deck's title line."""
    path = os.path.join(folder, "run.sp")
    lines = read_lines(path)
    match = re.match(r"\*\s*run at\s+(.+)$", lines[0].strip()) if lines else None
    if not match:
        raise PlotError(f"{path} does not begin with its corner (* run at ...)")
    fields = [field.strip() for field in match.group(1).split(",")]
    if len(fields) < 3:
        raise PlotError(f"{path}: cannot read process, supply and temperature from '{lines[0].strip()}'")
    return ", ".join(fields[:3])


def netlists(folder):
    """{cell: extraction tool, or None for a schematic} from the cell headers of
    the deck and of the files it includes from its own folder."""
    deck = os.path.join(folder, "run.sp")
    files = [deck]
    for line in read_lines(deck):
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            name = words[1].strip("'\"")
            if not os.path.isabs(name):
                files.append(os.path.join(folder, name))

    cells = {}
    for path in files:
        lines = read_lines(path)
        for index, line in enumerate(lines[1:], start=1):
            words = line.split()
            if len(words) < 2 or words[0].lower() != ".subckt":
                continue
            cell = words[1].lower()
            header = lines[index - 1].strip()
            match = re.match(r"\*\s*(\S+?)(,.*)?$", header)
            if not match or match.group(1).lower() != cell:
                continue
            rest = (match.group(2) or "").strip()
            extracted = re.fullmatch(r",\s*extracted by\s+(\S.*)", rest)
            if rest and not extracted:
                raise PlotError(f"{path}:{index}: cannot tell how {cell} was netlisted from '{header}'")
            cells[cell] = extracted.group(1).strip() if extracted else None
    if not cells:
        raise PlotError(f"{deck} names no cell netlists")
    return cells


def netlist_phrase(cells):
    extracted = sorted(cell for cell, tool in cells.items() if tool)
    if not extracted:
        return "every block as its schematic"
    tools = ", ".join(sorted({cells[cell] for cell in extracted}))
    if len(extracted) == len(cells):
        return f"every block as its extracted layout ({tools})"
    return f"{' and '.join(extracted)} as extracted layout ({tools}), other blocks as schematics"


def caption(runs):
    """One line naming the corners and the netlist of their decks."""
    phrases = {}
    for corner, folder in runs:
        phrases.setdefault(netlist_phrase(netlists(folder)), []).append(corner)
    corners = [corner for corner, _ in runs]
    named = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
    if len(phrases) == 1:
        return f"Sign-off run at {named}, {next(iter(phrases))}."
    parts = [f"{phrase} at {', '.join(where)}" for phrase, where in phrases.items()]
    return f"Sign-off run at {named}, {'; '.join(parts)}."


# Waveforms

def last_frames(path):
    required = ["time", "ready"] + [f"out{k}" for k in range(1, CHANNELS + 1)] + [f"on{k}" for k in range(1, CHANNELS + 1)]
    table = load_table(path, required)
    time = table["time"]
    level = logic_level(table["ready"])
    rises = crossings(time, table["ready"], level, rising=True) if level is not None else []
    if not len(rises):
        raise PlotError(f"{path}: READY never rises")
    frames = frames_of(slots_after(table, rises[0] - 1e-9))
    if len(frames) < FRAMES_SHOWN:
        raise PlotError(f"{path}: {len(frames)} whole frames after READY, {FRAMES_SHOWN} needed")
    start, stop = frames[-FRAMES_SHOWN][0], frames[-1][1]

    deviations = []
    for channel, target in enumerate(TARGETS, start=1):
        times, values = window(time, table[f"out{channel}"], start, stop)
        deviations.append((times - start, 1e3 * (values - target)))
    return deviations


def loop_curves(folder):
    curves = []
    for channel in range(1, CHANNELS + 1):
        path = os.path.join(folder, f"loop_{channel}")
        table = load_ac(path)
        if "loop_gain" not in table:
            raise PlotError(f"{path} lacks loop_gain")
        frequency, gain = np.real(table["frequency"]), table["loop_gain"]
        try:
            crossover, phase_margin = margin(frequency, gain)
        except WaveformError as error:
            raise PlotError(f"{path}: {error}") from error

        # Take the phase the way the phase margin is read, from 0 deg at the lowest frequency
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * round(phase[0] / 360)
        curves.append({"frequency": frequency, "magnitude": 20 * np.log10(np.abs(gain)), "phase": phase,
                       "crossover": crossover, "margin": phase_margin})
    return curves


def startup_curves(path):
    table = load_table(path, ["time", "vdd", "ready"] + [PREFIX + tap for tap in TAPS])
    time = table["time"]
    level = logic_level(table["ready"])
    rises = crossings(time, table["ready"], level, rising=True) if level is not None else []
    if not len(rises):
        raise PlotError(f"{path}: READY never rises")
    signals = {"VDD": table["vdd"]}
    signals.update((tap.upper(), table[PREFIX + tap]) for tap in TAPS)
    signals["READY"] = table["ready"]
    return {"time": time, "signals": signals, "ready": float(rises[0])}


# Figures

def finish(figure, text, path):
    figure.text(0.5, 0.012, text, ha="center", va="bottom", fontsize=7, color="0.25")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return os.path.getsize(path)


def draw_outputs(frames, conditions_of, text, path):
    figure, axes = plt.subplots(1, len(frames), figsize=SIZE, sharey=True)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.80, bottom=0.2, wspace=0.08)
    for axis, (corner, deviations) in zip(axes, frames.items()):
        for channel, (times, values) in enumerate(deviations, start=1):
            axis.plot(1e6 * times, values, color=COLOURS[channel - 1], linewidth=0.8,
                      label=f"OUT{channel} ({TARGETS[channel - 1]:.1f} V)")
        axis.axhline(0, color="0.6", linewidth=0.5)
        axis.set_title(f"{corner}\n{conditions_of[corner]}", fontsize=7.5)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Deviation from target (mV)", fontsize=7.5)
    figure.supxlabel("Time from the start of the last two whole frames (us)", fontsize=7.5, y=0.1)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=CHANNELS, fontsize=7, frameon=False)
    return finish(figure, text, path)


def draw_loop(curves, text, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    figure.subplots_adjust(left=0.11, right=0.78, top=0.97, bottom=0.2, hspace=0.1)
    for load, label, style in LOADS:
        filled = style == "-"
        for channel, curve in enumerate(curves[load], start=1):
            colour = COLOURS[channel - 1]
            upper.semilogx(curve["frequency"], curve["magnitude"], style, color=colour, linewidth=0.8)
            lower.semilogx(curve["frequency"], curve["phase"], style, color=colour, linewidth=0.8)
            crossover, phase = curve["crossover"], curve["margin"] - 180
            marker = dict(marker="o", markersize=3.5, color=colour, markerfacecolor=colour if filled else "white")
            upper.plot([crossover], [0], **marker)
            lower.plot([crossover], [phase], **marker)
    upper.axhline(0, color="0.4", linewidth=0.6)
    lower.axhline(-180, color="0.4", linewidth=0.6)
    upper.set_ylabel("Loop gain (dB)", fontsize=7.5)
    lower.set_ylabel("Phase (deg)", fontsize=7.5)
    lower.set_xlabel("Frequency (Hz)", fontsize=7.5)
    lower.set_yticks(np.arange(-360, 1, 90))
    for axis in (upper, lower):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)

    # Key: channels by colour, loads by line style, crossover by marker
    handles = [Line2D([], [], color=COLOURS[k], linewidth=1.2) for k in range(CHANNELS)]
    labels = [f"OUT{k + 1}" for k in range(CHANNELS)]
    for load, label, style in LOADS:
        handles.append(Line2D([], [], linestyle=style, color="0.2", linewidth=0.8))
        labels.append(label)
    handles.append(Line2D([], [], marker="o", linestyle="", markersize=3.5, color="0.2"))
    labels.append("crossover")
    figure.legend(handles, labels, loc="center left", bbox_to_anchor=(0.79, 0.58), fontsize=7, frameon=False)

    # List the phase margins beside the key
    rows = [f"OUT{k}  {curve['margin']:.1f}   {light['margin']:.1f}"
            for k, (curve, light) in enumerate(zip(curves["1m"], curves["10u"]), start=1)]
    text_block = "Phase margin (deg)\n       1 mA   10 uA\n" + "\n".join(rows)
    figure.text(0.8, 0.2, text_block, fontsize=6.5, va="bottom", family="monospace")
    return finish(figure, text, path)


def draw_startup(runs, conditions_of, text, path):
    figure, axes = plt.subplots(1, len(runs), figsize=SIZE, sharey=True)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.78, bottom=0.2, wspace=0.08)
    colours = {"VDD": "black", "READY": "tab:brown"}
    colours.update((tap.upper(), colour) for tap, colour in zip(TAPS, COLOURS))
    for axis, (corner, run) in zip(axes, runs.items()):
        for name, value in run["signals"].items():
            style = "--" if name == "READY" else "-"
            axis.plot(1e6 * run["time"], value, style, color=colours[name], linewidth=0.7, label=name)
        ready = 1e6 * run["ready"]
        axis.axvline(ready, color=colours["READY"], linestyle=":", linewidth=0.8)
        axis.text(ready - 1, 2.0, f"READY\n{ready:.1f} us", fontsize=6.5, ha="right", color=colours["READY"])
        axis.set_title(f"{corner}\n{conditions_of[corner]}", fontsize=7.5)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Voltage (V)", fontsize=7.5)
    figure.supxlabel("Time from the start of the supply ramp (us)", fontsize=7.5, y=0.1)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=len(labels), fontsize=7, frameon=False,
                  handlelength=1.5, columnspacing=1.0)
    return finish(figure, text, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="run folder of the sign-off configuration, such as build/signoff/modrail")
    parser.add_argument("output", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        if not os.path.isdir(args.signoff):
            raise PlotError(f"no sign-off folder {args.signoff}")

        # Read every input before drawing, so that a bad one leaves no new plot
        frame_runs = [(corner, run_folder(args.signoff, "frame", corner)) for corner in CORNERS]
        loop_runs = {load: run_folder(args.signoff, "loop", f"typ_iload_{load}") for load, _, _ in LOADS}
        startup_runs = [(corner, run_folder(args.signoff, "startup", corner)) for corner in CORNERS]

        frames = {}
        for corner, folder in frame_runs:
            print(f"datasheet_plots: reading {os.path.join(folder, 'frame.txt')}")
            frames[corner] = last_frames(os.path.join(folder, "frame.txt"))
        curves = {}
        for load, folder in loop_runs.items():
            print(f"datasheet_plots: reading {folder}/loop_1 to loop_{CHANNELS}")
            curves[load] = loop_curves(folder)
        startups = {}
        for corner, folder in startup_runs:
            print(f"datasheet_plots: reading {os.path.join(folder, 'startup.txt')}")
            startups[corner] = startup_curves(os.path.join(folder, "startup.txt"))

        # Read the corners and netlists from the decks
        frame_conditions = {corner: conditions(folder) for corner, folder in frame_runs}
        startup_conditions = {corner: conditions(folder) for corner, folder in startup_runs}
        for folder in loop_runs.values():
            conditions(folder)
        if len({netlist_phrase(netlists(folder)) for folder in loop_runs.values()}) != 1:
            raise PlotError("the loop runs at 1 mA and 10 uA were netlisted differently")
        captions = {"outputs": caption(frame_runs), "loop": caption([("typ", loop_runs["1m"])]),
                    "startup": caption(startup_runs)}

        os.makedirs(args.output, exist_ok=True)

        # Draw the outputs over the last frames
        path = os.path.join(args.output, "outputs.png")
        size = draw_outputs(frames, frame_conditions, captions["outputs"], path)
        print(f"datasheet_plots: wrote {path} ({size / 1e3:.0f} kB), {captions['outputs']}")
        for corner, deviations in frames.items():
            values = np.concatenate([value for _, value in deviations])
            span = 1e6 * deviations[0][0][-1]
            print(f"datasheet_plots: outputs at {corner}, deviation {values.min():.3f} to {values.max():.3f} mV"
                  f" over {span:.2f} us")

        # Draw the loop gain at typ
        path = os.path.join(args.output, "loop.png")
        size = draw_loop(curves, captions["loop"], path)
        print(f"datasheet_plots: wrote {path} ({size / 1e3:.0f} kB), {captions['loop']}")
        for load, label, _ in LOADS:
            crossover = [curve["crossover"] for curve in curves[load]]
            margins = [curve["margin"] for curve in curves[load]]
            print(f"datasheet_plots: loop at typ and {label}, crossover {min(crossover) / 1e3:.4g} to"
                  f" {max(crossover) / 1e3:.4g} kHz, phase margin {min(margins):.1f} to {max(margins):.1f} deg")

        # Draw the start-up
        path = os.path.join(args.output, "startup.png")
        size = draw_startup(startups, startup_conditions, captions["startup"], path)
        print(f"datasheet_plots: wrote {path} ({size / 1e3:.0f} kB), {captions['startup']}")
        for corner, run in startups.items():
            print(f"datasheet_plots: startup at {corner}, READY rises at {1e6 * run['ready']:.2f} us,"
                  f" VDD ends at {run['signals']['VDD'][-1]:.3f} V")
    except (PlotError, WaveformError, OSError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
