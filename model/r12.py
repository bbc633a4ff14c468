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
    first = None
    print("shift_mv  code_errors  largest_lsb")
    for shift in SHIFTS_MV:
        codes = run(vvp, work, "shift_%d" % shift, shift * 1e-3)
        differences = [abs(a - b) for a, b in zip(codes, reference)]
        errors = sum(1 for difference in differences if difference)
        print("%8d  %11d  %11d" % (shift, errors, max(differences)))
        if errors and first is None:
            first = shift
    if first is None:
        print("no code error up to %d mV" % SHIFTS_MV[-1])
    else:
        print("first code error at %d mV above Vref/4" % first)


if __name__ == "__main__":
    main()
