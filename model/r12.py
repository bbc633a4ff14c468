#!/usr/bin/env python3
# ------------------------------------------------------------------
# r12.py  ninth-decision upper threshold sweep on the ideal model
# ------------------------------------------------------------------
"""Usage: r12.py MODEL_VVP WORK_DIR"""

import os
import subprocess
import sys

# A ramp four codes wide in steps of 1/128 LSB moves the ninth residue,
# which carries the input 256 times amplified, by about 3 mV a step, so
# a window of wrong decisions 10 mV wide cannot fall between samples.
# The threshold is moved both ways, because the loop reversal turns the
# harmful direction of a comparator's error from up to down.
LOW       = 0.1
CODES     = 4
SAMPLES   = 512
SHIFTS_MV = range(0, 160, 10)
LSB       = 1.6 / 1024


def run(vvp, work, name, shift):
    parameters = os.path.join(work, name + ".txt")
    record = os.path.join(work, name + "_codes.txt")
    with open(parameters, "w") as handle:
        handle.write("ninth_shift %.6f\n" % shift)
    command = ["vvp", "-n", vvp, "+params=" + parameters, "+mode=ramp",
               "+samples=%d" % SAMPLES, "+low=%.9f" % LOW,
               "+high=%.9f" % (LOW + CODES * LSB), "+record=" + record]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        sys.exit("r12: model run failed: " + (result.stdout + result.stderr)[-400:])
    with open(record) as handle:
        codes = [int(line) for line in handle if not line.startswith("#")]
    if len(codes) != SAMPLES:
        sys.exit("r12: %d codes for %d samples" % (len(codes), SAMPLES))
    return codes


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    vvp, work = sys.argv[1], sys.argv[2]
    os.makedirs(work, exist_ok=True)

    reference = run(vvp, work, "ideal", 0.0)
    first = {}
    print("shift_mv  errors_up  largest_up  errors_down  largest_down")
    for shift in SHIFTS_MV:
        row = []
        for direction, sign in (("up", 1), ("down", -1)):
            codes = run(vvp, work, "shift_%s_%d" % (direction, shift), sign * shift * 1e-3)
            differences = [abs(a - b) for a, b in zip(codes, reference)]
            errors = sum(1 for difference in differences if difference)
            row += [errors, max(differences)]
            if errors and direction not in first:
                first[direction] = shift
        print("%8d  %9d  %10d  %11d  %12d" % (shift, *row))

    for direction, side in (("up", "above"), ("down", "below")):
        if direction in first:
            print("first code error at %d mV %s Vref/4" % (first[direction], side))
        else:
            print("no code error up to %d mV %s Vref/4" % (SHIFTS_MV[-1], side))


if __name__ == "__main__":
    main()
