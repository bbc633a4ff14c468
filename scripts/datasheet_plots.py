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

It also prints the offset and gain error of each run's ramp against the
converter's ideal transfer. The ramp of the model bench steps from
RAMP_LOW to RAMP_HIGH of model/run_model.py, sample k at
low + (high - low) (k + 1/2) / N, so code c begins at
low + (high - low) B(c) / N, where B(c) is the number of hits below c.
Code c ideally begins at -0.8 V + (c - 1/4) LSB (the quarter-LSB offset of
the code mapping). The offset error is the mean of the errors of the first
and last inner transitions, T(1) and T(1023), in LSB; the gain error is
the span T(1023) - T(1) over its ideal, less one, in percent.

usage: datasheet_plots.py RUNS_FOLDER OUT_FOLDER
"""
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import linearity  # noqa: E402
from run_model import LSB, RAMP_HIGH, RAMP_LOW  # noqa: E402

FULL_SCALE_LOW = -0.8
MAPPING_OFFSET = 0.25

WIDTH_IN  = 6.4
HEIGHT_IN = 3.6
DPI       = 100


def ramp_runs(runs_folder):
    """(name, folder, record) of every run folder with a ramp record."""
    runs = []
    for name in sorted(os.listdir(runs_folder)):
        folder = os.path.join(runs_folder, name)
        ramp = os.path.join(folder, "ramp_record.txt")
        if os.path.isfile(ramp):
            runs.append((name, folder, linearity.read_record(ramp)))
    if not runs:
        raise linearity.RecordError(f"no ramp record under {runs_folder}")
    return runs


def worst_run(runs):
    """(INL, DNL, name, folder) of the run with the largest INL."""
    worst = None
    for name, folder, record in runs:
        result = linearity.code_density(record.codes, record.kind)
        entry = (result.worst_inl, result.worst_dnl, name, folder)
        if worst is None or entry[0] > worst[0]:
            worst = entry
    return worst


def transfer_errors(codes):
    """(offset error in LSB, gain error in percent) of a model ramp."""
    count = len(codes)
    at_low = codes.count(0)
    at_high = codes.count(linearity.LAST)
    if at_low == 0 or at_high == 0:
        raise linearity.RecordError("the ramp does not reach both end codes")
    span = RAMP_HIGH - RAMP_LOW

    def level(hits_below):
        return RAMP_LOW + span * hits_below / count

    def ideal(code):
        return FULL_SCALE_LOW + (code - MAPPING_OFFSET) * LSB

    first = level(at_low)
    last = level(count - at_high)
    error_first = (first - ideal(1)) / LSB
    error_last = (last - ideal(linearity.LAST)) / LSB
    gain = ((last - first) / (ideal(linearity.LAST) - ideal(1)) - 1) * 100
    return (error_first + error_last) / 2, gain


def transfer_table(runs):
    """Markdown rows of offset and gain error for each model run."""
    lines = ["| Model run | Offset error (LSB) | Gain error (%) |", "|---|---|---|"]
    for name, _, record in runs:
        offset, gain = transfer_errors(record.codes)
        lines.append(f"| {name} | {offset:.2f} | {gain:.3f} |")
    return "\n".join(lines)


def pyplot():
    """matplotlib's pyplot without a display; only the plots need it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def plot_linearity(folder, name, out_path):
    plt = pyplot()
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
    import numpy
    plt = pyplot()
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
        runs = ramp_runs(runs_folder)
        inl, dnl, name, folder = worst_run(runs)
        plot_linearity(folder, name, os.path.join(out_folder, "linearity.png"))
        plot_spectrum(folder, name, os.path.join(out_folder, "spectrum.png"))
        table = transfer_table(runs)
    except (OSError, linearity.RecordError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: run {name}, INL {inl:.3f} LSB, DNL {dnl:.3f} LSB")
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
