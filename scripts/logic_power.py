"""Sequencer logic current"""

import argparse
import json
import re
import sys

VDDD = 1.2
OUTPUTS = ["sel[0]", "sel[1]", "sel[2]", "sel[3]", "on[0]", "on[1]", "on[2]", "on[3]", "eq", "drive"]
PARTS = ["internal", "switching", "leakage"]
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


class MeasureError(Exception):
    pass


def read_power(log_path, json_path):
    with open(log_path) as handle:
        log = handle.read()
    match = re.search(r"^Annotated (\d+) pin activities\.", log, re.M)
    if not match:
        raise MeasureError(f"{log_path}: the VCD was not read")
    annotated = int(match.group(1))
    match = re.search(r"^unannotated\s+(\d+)", log, re.M)
    if not match:
        raise MeasureError(f"{log_path}: no activity annotation report")
    unannotated = int(match.group(1))
    if annotated == 0:
        raise MeasureError(f"{log_path}: the VCD annotated no pin")
    if unannotated:
        raise MeasureError(f"{log_path}: {unannotated} pins have no activity from the VCD")
    try:
        with open(json_path) as handle:
            total = json.load(handle)["Total"]
        watts = {part: float(total[part]) for part in PARTS + ["total"]}
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"{json_path}: no power report ({error})")
    if watts["internal"] <= 0 or watts["switching"] <= 0:
        raise MeasureError(f"{json_path}: zero activity (internal {watts['internal']}, "
                           f"switching {watts['switching']} W)")
    return annotated, watts


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_unconditional(log_path):
    """Input pin internal power from tables without a condition, beside tables with one"""
    with open(log_path) as handle:
        lines = [line.split()[1:] for line in handle if line.startswith("power:")]

    # Group the debug rows by input pin
    sections = []
    section = None
    for tokens in lines:
        if tokens[:2] == ["internal", "input"]:
            section = {"pin": tokens[2].rsplit("/", 1)[-1], "conditional": 0, "unconditional": 0.0}
            sections.append(section)
        elif section and len(tokens) >= 5 and tokens[0] == section["pin"]:
            if is_number(tokens[1]):
                section["unconditional"] += float(tokens[4])
            elif len(tokens) >= 6 and is_number(tokens[2]):
                section["conditional"] += 1
        elif not tokens or tokens[0] != "when":
            section = None

    # Sum the tables without a condition on pins that also have conditional ones
    both = [section for section in sections if section["conditional"] and section["unconditional"] > 0]
    return sum(section["unconditional"] for section in both), len(both)


def read_vcd(path, scope):
    """Transition counts of the scope's own variables, bit by bit"""
    scale = None
    stack = []
    names = {}
    values = {}
    rises = {}
    falls = {}
    first = None
    last = None
    with open(path) as handle:
        tokens = handle.read().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "$timescale":
            end = tokens.index("$end", index)
            text = "".join(tokens[index + 1:end])
            match = re.fullmatch(r"(\d+)(fs|ps|ns|us)", text)
            if not match:
                raise MeasureError(f"{path}: timescale {text}")
            scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
            index = end
        elif token == "$scope":
            stack.append(tokens[index + 2])
            index += 3
        elif token == "$upscope":
            stack.pop()
            index += 1
        elif token == "$var":
            end = tokens.index("$end", index)
            width = int(tokens[index + 2])
            code = tokens[index + 3]
            name = tokens[index + 4]
            if stack == scope:
                if width == 1:
                    names.setdefault(code, []).append((name, 0))
                else:
                    match = re.fullmatch(r"\[(\d+):(\d+)\]", tokens[index + 5])
                    if not match:
                        raise MeasureError(f"{path}: range of {name}")
                    high, low = int(match.group(1)), int(match.group(2))
                    for bit in range(low, high + 1):
                        names.setdefault(code, []).append((f"{name}[{bit}]", bit - low))
            index = end
        elif token in ("$date", "$version", "$comment"):
            index = tokens.index("$end", index)
        elif token.startswith("$"):
            pass
        elif token.startswith("#"):
            time = int(token[1:])
            first = time if first is None else first
            last = time
        else:
            if token[0] in "bB":
                value, code = token[1:], tokens[index + 1]
                index += 1
            else:
                value, code = token[0], token[1:]
            if code in names:
                previous = values.get(code)
                values[code] = value
                if previous is not None:
                    for name, bit in names[code]:
                        old = previous.rjust(bit + 1, "0")[-1 - bit]
                        new = value.rjust(bit + 1, "0")[-1 - bit]
                        if old == "0" and new == "1":
                            rises[name] = rises.get(name, 0) + 1
                        elif old == "1" and new == "0":
                            falls[name] = falls.get(name, 0) + 1
        index += 1
    if scale is None:
        raise MeasureError(f"{path}: no timescale")
    if not names:
        raise MeasureError(f"{path}: no variable in scope {'.'.join(scope)}")
    if first is None or last <= first:
        raise MeasureError(f"{path}: the window has no length")
    every = {name for entries in names.values() for name, _ in entries}
    return {
        "seconds": (last - first) * scale,
        "rises": {name: rises.get(name, 0) for name in every},
        "falls": {name: falls.get(name, 0) for name in every},
    }


def read_load(path):
    with open(path) as handle:
        text = handle.read()
    farads = {}
    for edge in ("rise", "fall"):
        match = re.search(rf"^c_{edge}_ff = ([-+0-9.eE]+)", text, re.M)
        if not match:
            raise MeasureError(f"{path}: no c_{edge}_ff")
        farads[edge] = float(match.group(1)) * 1e-15
        if farads[edge] <= 0:
            raise MeasureError(f"{path}: c_{edge}_ff is {match.group(1)}")
    return farads


def measure(args):
    figures = []
    notes = []
    activity = {}
    for name, log_path, json_path, vcd_path in args.window:
        annotated, watts = read_power(log_path, json_path)
        window = read_vcd(vcd_path, args.scope.split("."))
        clock = window["rises"].get("clk", 0)
        if clock == 0:
            raise MeasureError(f"{vcd_path}: the clock never rose")
        activity[name] = window
        unconditional, pins = read_unconditional(log_path)
        notes.append(f"{name}: {window['seconds'] * 1e6:.3f} us, {clock} clock periods, "
                     f"{annotated} pins annotated, {pins} input pins with a table "
                     f"without a condition beside conditional ones")

        for part in PARTS:
            figures.append((f"logic_{name}_{part}_ua", watts[part] / VDDD * 1e6))
        figures.append((f"logic_{name}_ua", watts["total"] / VDDD * 1e6))
        figures.append((f"logic_{name}_unconditional_ua", unconditional / VDDD * 1e6))
        figures.append((f"logic_{name}_conditional_only_ua",
                        (watts["total"] - unconditional) / VDDD * 1e6))

    # Charge each rising output's level shifter input from VDDD
    if args.load:
        farads = read_load(args.load)
        figures.append(("level_shift_input_ff", farads["rise"] * 1e15))
        for name in args.load_window or list(activity):
            if name not in activity:
                raise MeasureError(f"no window {name} for the level shifter inputs")
            window = activity[name]
            missing = [output for output in OUTPUTS if output not in window["rises"]]
            if missing:
                raise MeasureError(f"window {name} has no {', '.join(missing)}")
            rises = sum(window["rises"][output] for output in OUTPUTS)
            amperes = rises * farads["rise"] * VDDD / window["seconds"]
            figures.append((f"level_shift_{name}_rises", rises))
            figures.append((f"level_shift_{name}_ua", amperes * 1e6))
    return figures, notes


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--window", nargs=4, action="append", required=True,
                        metavar=("NAME", "LOG", "JSON", "VCD"))
    parser.add_argument("--scope", default="power_tb.sequencer")
    parser.add_argument("--load")
    parser.add_argument("--load-window", action="append")
    parser.add_argument("--record")
    parser.add_argument("--header", default="")
    args = parser.parse_args()

    try:
        figures, notes = measure(args)
    except (MeasureError, OSError) as error:
        print(f"logic_power: error: {error}", file=sys.stderr)
        return 1

    lines = [format_figure(name, value) for name, value in figures]
    for note in notes:
        print(f"logic_power: {note}", file=sys.stderr)
    print("\n".join(lines))
    if args.record:
        with open(args.record, "w") as handle:
            if args.header:
                with open(args.header) as header:
                    handle.write(header.read())
            handle.write("\nWindows\n")
            handle.write("".join(f"  {note}\n" for note in notes))
            handle.write("\nFigures\n")
            handle.write("".join(f"  {line}\n" for line in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
