#!/usr/bin/env python3
# ------------------------------------------------------------------
# offset_drift.py  offset and gain drift over temperature
# ------------------------------------------------------------------
"""Offset and gain error of each mismatch seed over temperature, from
the mx2_gain runs that `make drift` leaves under build/drift."""
import re
import sys
from pathlib import Path

LSB_MV = 1.5625
DRIFT_AIM_LSB = 0.5

RUN_NAME = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
TEMP_LINE = re.compile(r"^\.temp[ \t]+(\S+)[ \t]*$", re.MULTILINE)
FIGURES = ("input_offset_mv", "gain_error_pct")


class DriftError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DriftError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise DriftError(f"{what}: '{text}' is not a finite number")
    return value


def read_run(folder):
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise DriftError(f"{folder} lacks run.sp or run.log")

    temps = TEMP_LINE.findall(deck.read_text())
    if len(temps) != 1:
        raise DriftError(f"{deck}: expected one .temp line, found {len(temps)}")
    temp = number(temps[0], f"{deck} .temp")

    text = log.read_text()
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}[ \t]*=[ \t]*(\S*)[ \t]*$", text, re.MULTILINE)
        if len(values) != 1:
            raise DriftError(f"{log}: expected one '{name} = value' line, found {len(values)}")
        figures[name] = number(values[0], f"{log} {name}")
    return temp, figures


def collect(bench_folder):
    bench_folder = Path(bench_folder)
    runs = sorted(p for p in bench_folder.iterdir() if p.is_dir()) if bench_folder.is_dir() else []
    if not runs:
        raise DriftError(f"no run folders under {bench_folder}")

    table = {}
    for run in runs:
        match = RUN_NAME.match(run.name)
        if not match:
            raise DriftError(f"{run.name} is not a corner and sample folder")
        sample = int(match["sample"])
        temp, figures = read_run(run)
        if temp in table.setdefault(sample, {}):
            raise DriftError(f"sample {sample} has two runs at {temp:g} C")
        table[sample][temp] = figures

    temps = sorted(next(iter(table.values())))
    if len(temps) < 2:
        raise DriftError("fewer than two temperatures were run")
    for sample, by_temp in table.items():
        if sorted(by_temp) != temps:
            raise DriftError(f"sample {sample} was run at {sorted(by_temp)} C, the others at {temps} C")
    return temps, table


def drift(temps, table):
    rows = []
    for sample in sorted(table):
        offsets = [table[sample][t]["input_offset_mv"] / LSB_MV for t in temps]
        gains = [table[sample][t]["gain_error_pct"] for t in temps]
        rows.append((sample, offsets, max(offsets) - min(offsets), gains, max(gains) - min(gains)))
    return rows


def markdown(temps, rows):
    heads = [f"offset {t:g} C (LSB)" for t in temps] + ["offset drift (LSB)"]
    heads += [f"gain error {t:g} C (%)" for t in temps] + ["gain change (%)"]
    lines = ["| Sample | " + " | ".join(heads) + " |", "|---" * (len(heads) + 1) + "|"]
    for sample, offsets, offset_drift, gains, gain_change in rows:
        cells = [f"{x:+.3f}" for x in offsets] + [f"{offset_drift:.3f}"]
        cells += [f"{x:.5f}" for x in gains] + [f"{gain_change:.5f}"]
        lines.append(f"| {sample} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def worst(rows):
    return max(rows, key=lambda row: row[2])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/drift") / "spec" / "mx2_gain"
    try:
        temps, table = collect(folder)
    except (DriftError, OSError) as error:
        print(f"offset drift: {error}")
        return 1

    rows = drift(temps, table)
    print(markdown(temps, rows))
    sample, _, offset_drift, _, _ = worst(rows)
    verdict = "within" if offset_drift <= DRIFT_AIM_LSB else "over"
    print(f"worst offset drift = {offset_drift:.3f} LSB (sample {sample}), {verdict} the {DRIFT_AIM_LSB} LSB aim")
    return 0 if offset_drift <= DRIFT_AIM_LSB else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
