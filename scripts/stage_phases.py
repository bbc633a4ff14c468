#!/usr/bin/env python3
# ------------------------------------------------------------------
# stage_phases.py  switch lines for the drawn stage's own bench
# ------------------------------------------------------------------
"""Write the PWL switch lines of benches/mx2_stage.sp.

Each doubling takes two clocks of 250 ns: P1 and P2, then P3 and P4.
The first doubling warms the stage up after its reset and is not read.
Intervals are in ns from the start of the doubling, with 4 ns of
non-overlap and the early lines 2 ns ahead of the main ones.  Lines that
stand on before the first doubling (OTA2 in reset, Cf parked) rise with
the supply ramp.
"""
import sys

EDGE = 0.3
DOUBLING = 500.0
COUNT = 7
DECISIONS = [0, 0, 0, 1, 1, -1, -1]

PHASE1 = (2.0, 123.0)
PHASE1_EARLY = (2.0, 121.0)
PHASE2 = (127.0, 248.0)
PHASE2_EARLY = (127.0, 246.0)


def shifted(interval, clock):
    return (interval[0] + 250.0 * clock, interval[1] + 250.0 * clock)


def intervals(line, decision):
    p1, p2 = PHASE1, PHASE2
    p3, p4 = shifted(PHASE1, 1), shifted(PHASE2, 1)
    table = {
        "mxrst": [PHASE1_EARLY, shifted(PHASE1_EARLY, 1)],
        "csin": [p1, p3],
        "cfx": [p1, PHASE2_EARLY, shifted(PHASE2_EARLY, 1)],
        "cfout": [p2],
        "csrefp": [p2] if decision == 1 else [],
        "csrefn": [p2] if decision == -1 else [],
        "csrefz": [p2] if decision == 0 else [],
        "csout": [p4],
        "cfcm": [p1, p3, p4],
    }
    return table[line]


PRE_ON = {"mxrst", "csin", "cfx", "cfcm"}
LINES = ["mxrst", "csin", "cfx", "cfout", "csrefp", "csrefn", "csrefz", "csout", "cfcm"]
COMPLEMENTED = ["mxrst", "csin", "cfout", "csrefp", "csrefn", "csrefz", "csout", "cfcm"]


def points(line, invert):
    high, low = ("0", "{vdd}") if invert else ("{vdd}", "0")
    spans = []
    for k in range(COUNT):
        for start, end in intervals(line, DECISIONS[k]):
            spans.append((start + DOUBLING * k, end + DOUBLING * k))
    result = [("0", "0"), ("{tramp}", high if line in PRE_ON else low)]
    first = True
    for start, end in spans:
        if first and line in PRE_ON and start < 5.0:
            result.append((f"{{tstart + {end}n}}", high))
            result.append((f"{{tstart + {end + EDGE}n}}", low))
        else:
            result.append((f"{{tstart + {start}n}}", low))
            result.append((f"{{tstart + {start + EDGE}n}}", high))
            result.append((f"{{tstart + {end}n}}", high))
            result.append((f"{{tstart + {end + EDGE}n}}", low))
        first = False
    return result


def source(name, node, pts):
    lines = [f"V{name} {node} 0 pwl("]
    for time, value in pts:
        lines.append(f"+ {time} {value}")
    lines.append("+ )")
    return "\n".join(lines)


def main(argv):
    out = [
        "* ------------------------------------------------------------------",
        "* mx2_stage_phases.inc  switch lines of the stage bench",
        "* ------------------------------------------------------------------",
        "* Written by scripts/stage_phases.py; edit that script, not this file.",
    ]
    for line in LINES:
        out.append(source(f"l{line}", f"l_{line}", points(line, False)))
    for line in COMPLEMENTED:
        out.append(source(f"l{line}b", f"l_{line}b", points(line, True)))
    path = argv[1] if len(argv) > 1 else "benches/mx2_stage_phases.inc"
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
