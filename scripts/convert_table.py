#!/usr/bin/env python3
# ------------------------------------------------------------------
# convert_table.py  input, code and ideal code of make convert
# ------------------------------------------------------------------
import glob
import os
import re
import sys

FIELDS = ["vin_v", "code", "ideal_code"]
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


def read_run(log):
    values = {}
    with open(log) as handle:
        for line in handle:
            match = LINE.match(line)
            if match and match.group(1) in FIELDS:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise RunError("%s: %s is not a number" % (log, line.strip()))
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise RunError("%s: no %s" % (log, ", ".join(missing)))
    return values


def collect(directory):
    logs = sorted(glob.glob(os.path.join(directory, "spec", "converter", "*", "run.log")))
    if not logs:
        raise RunError("no converter run under " + directory)
    rows = []
    for log in logs:
        corner = os.path.basename(os.path.dirname(log)).split("_vin_")[0]
        values = read_run(log)
        rows.append((corner, values["vin_v"], int(values["code"]), int(values["ideal_code"])))
    return sorted(rows)


def main(argv):
    if len(argv) != 2:
        print("usage: convert_table.py OUT_DIRECTORY")
        return 2
    try:
        rows = collect(argv[1])
    except (OSError, RunError) as error:
        print("convert_table: %s" % error)
        return 1

    print("%-8s %12s %6s %6s %6s" % ("corner", "input (V)", "code", "ideal", "error"))
    for corner, vin, code, ideal in rows:
        print("%-8s %12.6f %6d %6d %6d" % (corner, vin, code, ideal, code - ideal))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
