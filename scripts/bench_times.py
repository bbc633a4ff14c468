#!/usr/bin/env python3
# ------------------------------------------------------------------
# bench_times.py  run time of each bench from a sign-off run
# ------------------------------------------------------------------
"""Run time of each bench from the file times of its run folders.

A deck bench's run.sp is written as it starts and its run.log last
written as ngspice ends. A command bench's command.log.cmd is written as
it starts and its command.log as the command ends. Each run is one
thread, so the span is its CPU time only while no more runs than cores
were going; the table calls it wall time.
"""
import sys
from pathlib import Path


class TimeError(Exception):
    pass


# (file written at the start, file written at the end) of each bench kind
RUN_FILES = [("run.sp", "run.log"), ("command.log.cmd", "command.log")]


def run_seconds(folder):
    for start_name, end_name in RUN_FILES:
        deck = folder / start_name
        log = folder / end_name
        if deck.is_file() and log.is_file():
            break
    else:
        raise TimeError(f"{folder} lacks run.sp and run.log, or command.log.cmd and command.log")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{folder}: the log is older than the deck")
    return seconds


def bench_times(spec_folder):
    spec_folder = Path(spec_folder)
    benches = sorted(p for p in spec_folder.iterdir() if p.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise TimeError(f"no bench folders under {spec_folder}")
    table = {}
    for bench in benches:
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise TimeError(f"bench {bench.name} has no run folder")
        seconds = [run_seconds(run) for run in runs]
        table[bench.name] = (len(seconds), max(seconds), sum(seconds))
    return table


def markdown(table):
    lines = [
        "| Bench | Runs | Longest run (s) | All runs (s) |",
        "|---|---|---|---|",
    ]
    for name, (count, longest, total) in table.items():
        lines.append(f"| {name} | {count} | {longest:.0f} | {total:.0f} |")
    return "\n".join(lines)


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/olan_doubler/spec"
    try:
        print(markdown(bench_times(folder)))
    except (TimeError, OSError) as error:
        print(f"bench times: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
