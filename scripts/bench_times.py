#!/usr/bin/env python3
"""Wall and CPU time of every simulation run of a sign-off"""

import argparse
import os
import re
import sys

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class TimeError(Exception):
    pass


def run_folders(spec):
    """Every folder below spec that holds a deck and its log, as (bench, run) pairs."""
    if not os.path.isdir(spec):
        raise TimeError(f"no folder {spec}")
    folders = []
    for top, _, files in os.walk(spec):
        if {"run.sp", "run.log", "command.log", "command.log.cmd"} & set(files):
            relative = os.path.relpath(top, spec).split(os.sep)
            folders.append((relative[0], "/".join(relative[1:]) or "-", top))
    if not folders:
        raise TimeError(f"no run folder below {spec}")
    return sorted(folders)


def run_time(folder):
    """Wall time from the deck's writing to the log's last write, and the CPU time of
    the analyses that ngspice reports with 'rusage time' (None where the deck asks for none).
    A command bench is timed from its command line's writing to its log's last write."""
    deck, log = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    if not os.path.exists(deck) and not os.path.exists(log):
        deck, log = os.path.join(folder, "command.log.cmd"), os.path.join(folder, "command.log")
    for path in (deck, log):
        if not os.path.isfile(path):
            raise TimeError(f"{path} is missing")
    wall = os.path.getmtime(log) - os.path.getmtime(deck)
    if wall < 0:
        raise TimeError(f"{log} is older than its deck")
    cpu = None
    with open(log, errors="replace") as handle:
        for line in handle:
            if line.startswith("Total analysis time"):
                match = CPU_LINE.match(line.strip())
                if not match:
                    raise TimeError(f"{log}: unreadable line {line.strip()!r}")
                cpu = (cpu or 0.0) + float(match.group(1))
    return wall, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, such as build/signoff/modrail/spec")
    args = parser.parse_args(argv)
    try:
        folders = run_folders(args.spec)
        print("bench | run | wall s | cpu s")
        for bench, run, folder in folders:
            wall, cpu = run_time(folder)
            shown = "not reported" if cpu is None else f"{cpu:.0f}"
            print(f"{bench} | {run} | {wall:.0f} | {shown}")
    except (TimeError, OSError) as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
