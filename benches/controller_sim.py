#!/usr/bin/env python3
# ------------------------------------------------------------------
# controller_sim.py  build and run a controller testbench in Icarus
# ------------------------------------------------------------------
"""Usage: controller_sim.py [--gates RTL] FIGURE TOP SOURCE... [+PLUSARG...]

Builds the sources with iverilog, runs TOP with vvp in $SIGNOFF_DIR (or
build/TOP), passes its output on, and exits non-zero when a tool fails
or the run printed no FIGURE line.  With --gates, Yosys first maps the
controller in RTL to generic gates as module controller_gates, which
is built with the sources.
"""
import os
import re
import subprocess
import sys
from pathlib import Path


def synthesize(rtl, netlist):
    script = (f"read_slang {rtl}; synth -top controller -flatten; "
              f"rename controller controller_gates; write_verilog -noattr {netlist}")
    run = subprocess.run(["yosys", "-q", "-l", str(netlist.with_suffix(".log")), "-p", script],
                         capture_output=True, text=True)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0 or not netlist.is_file():
        return False
    netlist.write_text("`timescale 1ns / 1ps\n" + netlist.read_text())
    return True


def main(arguments):
    gates = None
    if arguments[:1] == ["--gates"] and len(arguments) > 1:
        gates, arguments = arguments[1], arguments[2:]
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

    missing = [s for s in sources + ([gates] if gates else []) if not (root / s).is_file()]
    if missing:
        print(f"missing source: {' '.join(missing)}", file=sys.stderr)
        return 1

    paths = [str(root / s) for s in sources]
    if gates:
        netlist = folder / "controller_gates.v"
        netlist.unlink(missing_ok=True)
        if not synthesize(root / gates, netlist):
            print("yosys failed", file=sys.stderr)
            return 1
        paths.append(str(netlist))

    image.unlink(missing_ok=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + paths,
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
