#!/usr/bin/env python3
# ------------------------------------------------------------------
# controller_sim.py  build and run a controller testbench in Icarus
# ------------------------------------------------------------------
"""Usage: controller_sim.py FIGURE TOP SOURCE... [+PLUSARG...]

Builds the sources with iverilog, runs TOP with vvp in $SIGNOFF_DIR (or
build/TOP), passes its output on, and exits non-zero when either tool
fails or the run printed no FIGURE line.
"""
import os
import re
import subprocess
import sys
from pathlib import Path


def main(arguments):
    if len(arguments) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    figure, top = arguments[0], arguments[1]
    sources = [a for a in arguments[2:] if not a.startswith("+")]
    plusargs = [a for a in arguments[2:] if a.startswith("+")]
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / top)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"

    missing = [s for s in sources if not (root / s).is_file()]
    if missing:
        print(f"missing source: {' '.join(missing)}", file=sys.stderr)
        return 1

    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
        + [str(root / s) for s in sources],
        capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        print(f"iverilog failed with status {build.returncode}", file=sys.stderr)
        return 1

    # Icarus ends $fatal with status 1 and $finish with 0
    run = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"vvp failed with status {run.returncode}", file=sys.stderr)
        return 1
    if not re.search(rf"^{re.escape(figure)} = -?\d", run.stdout, re.MULTILINE):
        print(f"the run printed no {figure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
