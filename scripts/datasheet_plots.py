#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet_plots.py  linearity and spectrum plots for the datasheet
# ------------------------------------------------------------------
"""Draw the datasheet's DNL, INL and spectrum plots from a sign-off run.

The records are those that the model bench left in its run folders under
the sign-off's output (build/signoff/olan_doubler/spec/model/). The run
whose ramp has the largest INL, over every corner and sample, gives the
linearity plot, and the same run's sine gives the spectrum. Each plot
names the run in its title.

usage: datasheet_plots.py RUNS_FOLDER OUT_FOLDER
"""
import math
import os
import sys

import matplotlib
import numpy
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import linearity  # noqa: E402

WIDTH_IN  = 6.4
HEIGHT_IN = 3.6
DPI       = 100


def worst_run(runs_folder):
    """(INL, DNL, name, folder) of the run with the largest INL."""
    worst = None
    for name in sorted(os.listdir(runs_folder)):
        folder = os.path.join(runs_folder, name)
        ramp = os.path.join(folder, "ramp_record.txt")
        if not os.path.isfile(ramp):
            continue
        record = linearity.read_record(ramp)
        result = linearity.code_density(record.codes, record.kind)
        entry = (result.worst_inl, result.worst_dnl, name, folder)
        if worst is None or entry[0] > worst[0]:
            worst = entry
    if worst is None:
        raise linearity.RecordError(f"no ramp record under {runs_folder}")
    return worst


def plot_linearity(folder, name, out_path):
    record = linearity.read_record(os.path.join(folder, "ramp_record.txt"))
    result = linearity.code_density(record.codes, record.kind)
    codes = sorted(result.dnl)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN * 1.4))
    top.plot(codes, [result.dnl[c] for c in codes], linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.axhline(0.9, color="red", linewidth=0.6, linestyle="--")
    top.axhline(-0.9, color="red", linewidth=0.6, linestyle="--")
    bottom.plot(codes, [result.inl[c] for c in codes], linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.axhline(1, color="red", linewidth=0.6, linestyle="--")
    bottom.axhline(-1, color="red", linewidth=0.6, linestyle="--")
    top.set_title(f"Code-density DNL and INL, model run {name}", fontsize=9)
    figure.text(0.01, 0.005, "Made by scripts/datasheet_plots.py from the sign-off's model records.",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out_path, dpi=DPI)
    plt.close(figure)


def plot_spectrum(folder, name, out_path):
    record = linearity.read_record(os.path.join(folder, "sine_record.txt"))
    count = record.samples
    mean = math.fsum(record.codes) / count
    values = [code - mean for code in record.codes]

    # one-sided power in dB relative to the signal bin
    half = count // 2
    powers = numpy.abs(numpy.fft.rfft(values))[1:half + 1] ** 2
    signal = powers[record.cycles - 1]
    levels = 10 * numpy.log10(numpy.maximum(powers, signal * 1e-14) / signal)
    sndr = linearity.sndr_db(record.codes, record.cycles)

    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    frequencies = [62.5 * k / count for k in range(1, half + 1)]
    axis.plot(frequencies, levels, linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Spectrum of a {count}-sample coherent sine, model run {name}, "
                   f"SNDR {sndr:.1f} dB", fontsize=9)
    figure.text(0.01, 0.005, "Made by scripts/datasheet_plots.py from the sign-off's model records.",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out_path, dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    runs_folder, out_folder = argv[1], argv[2]
    try:
        inl, dnl, name, folder = worst_run(runs_folder)
        plot_linearity(folder, name, os.path.join(out_folder, "linearity.png"))
        plot_spectrum(folder, name, os.path.join(out_folder, "spectrum.png"))
    except (OSError, linearity.RecordError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: run {name}, INL {inl:.3f} LSB, DNL {dnl:.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
