#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_model.py  block runs, then the converter model in Icarus
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["rtl/controller.sv", "model/olan_doubler_analog.sv",
                 "model/olan_doubler_model.sv", "model/tb_model.sv"]

# ---------------------------------------------------------- residue inputs
# Differential inputs of residue.sp in order, with the decision that the
# deck forces on each. The d = 0 pair gives the offsets and the doubling
# gain, the other four are compared.
RESIDUE_INPUTS = [(-0.15, 0), (0.15, 0), (0.5, 1), (0.79, 1), (-0.5, -1), (-0.79, -1)]
PAIR     = (0, 1)
COMPARED = (2, 3, 4, 5)

# ---------------------------------------------------------- model runs
# The ramp runs 22 LSB beyond each end of the range, because one sample
# of the transistors' offsets put the converter 8 LSB off centre.
HITS_PER_CODE  = 20
RAMP_LOW       = -0.835
RAMP_HIGH      = 0.835
LSB            = 1.6 / 1024
SINE_SAMPLES   = 2048
SINE_CYCLES    = 1023
SINE_AMPLITUDE = 0.78

# Settled windows of residue.sp and feedback factors of feedback.sp.
# The model has one phase time and one doubler network, so it takes the
# shortest window and the smaller doubler factor, the slower settling.
PHASE_WINDOWS    = ["phase_hold", "phase_p2", "phase_p4"]
DOUBLER_NETWORKS = ["feedback_p2", "feedback_p4"]
CLOCK_PHASE      = 125e-9

# Outside CI only: MODEL_PHASE_SCALE=0.5 halves the phase time, to show
# how far the figures rest on settling.
PHASE_SCALE_VARIABLE = "MODEL_PHASE_SCALE"


class RunError(Exception):
    pass


# ---------------------------------------------------------- ngspice
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def write_deck(env, name, params=""):
    """Complete a deck body of model/ with the corner and the cells."""
    path = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    lines = [
        "OLAN-doubler model parameters, " + name,
        ".include " + env["SIGNOFF_HEADER"],
        ".include " + env["SIGNOFF_NETLIST"],
        ".include " + os.path.join(ROOT, "cells", "sha.spice"),
        params,
        ".include " + os.path.join(ROOT, "model", name + ".sp"),
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")
    return path


def run_decks(env, decks):
    """Run the decks one after another, each on one thread, and return
    their logs. signoff already runs two corners or samples at once."""
    logs = {}
    for name, deck in decks.items():
        log_path = os.path.join(env["SIGNOFF_DIR"], name + ".log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], stdout=log,
                                    stderr=subprocess.STDOUT, cwd=env["SIGNOFF_DIR"])
        with open(log_path) as handle:
            logs[name] = handle.read()
        if result.returncode != 0 or (name + ": done") not in logs[name]:
            raise RunError("ngspice run %s failed, see %s" % (name, log_path))
    return logs


def number(text, name):
    match = re.search(r"^" + re.escape(name) + r"\s*=\s*(\S+)", text, re.M)
    if not match:
        raise RunError("no figure " + name)
    try:
        value = float(match.group(1))
    except ValueError:
        raise RunError("figure %s is not a number: %s" % (name, match.group(1)))
    if not math.isfinite(value):
        raise RunError("figure %s is %s" % (name, match.group(1)))
    return value


def phase_scale():
    text = os.environ.get(PHASE_SCALE_VARIABLE)
    if text is None or text == "":
        return 1.0
    try:
        scale = float(text)
    except ValueError:
        raise RunError("%s is not a number: %s" % (PHASE_SCALE_VARIABLE, text))
    if not 0 < scale <= 1:
        raise RunError("%s must lie above 0 and at most 1, not %s" % (PHASE_SCALE_VARIABLE, text))
    return scale


# ---------------------------------------------------------- parameters
def residue_samples(text):
    samples = {}
    pattern = (r"^input (\d+) vin = (\S+) y1_p1 = (\S+) y1_p3 = (\S+) y2 = (\S+)")
    for match in re.finditer(pattern, text, re.M):
        index = int(match.group(1))
        samples[index] = [float(value) for value in match.group(3, 4, 5)]
    if sorted(samples) != list(range(len(RESIDUE_INPUTS))):
        raise RunError("residue run gave samples " + str(sorted(samples)))
    return samples


def parameters(logs, scale=1.0):
    """Model parameters, each with the run that gave it."""
    residue = logs["residue"]
    samples = residue_samples(residue)
    first, second = PAIR
    v_first, v_second = RESIDUE_INPUTS[first][0], RESIDUE_INPUTS[second][0]

    # OTA gain table and bandwidth
    ota = logs["ota_gain"]
    table = [(float(level), float(gain)) for level, gain in
             re.findall(r"^gain_point (\S+) (\S+)", ota, re.M)]
    if len(table) < 2:
        raise RunError("ota_gain gave no gain table")
    unity = number(ota, "unity_hz")
    slew = number(residue, "slew_rate")

    # feedback factors and settled phase time
    feedback = logs["feedback"]
    factors = {name: number(feedback, name) for name in ["feedback_sh"] + DOUBLER_NETWORKS}
    windows = {name: number(residue, name) for name in PHASE_WINDOWS}
    for name, value in factors.items():
        if not 0 < value < 1:
            raise RunError("figure %s = %g is no feedback factor" % (name, value))
    for name, value in windows.items():
        if not 0 < value < CLOCK_PHASE:
            raise RunError("figure %s = %g s lies outside a phase" % (name, value))
    feedback_sh = factors["feedback_sh"]
    feedback_mx2 = min(factors[name] for name in DOUBLER_NETWORKS)
    phase_time = min(windows.values()) * scale

    # S/H gain from the OTA's mid-scale gain in the hold network, and its
    # offset from Y1 in P3, after a phase and a half of hold. A gain fitted
    # to the pair would carry the deck's tolerance, tens of microvolts on
    # Y1, as a few 1e-4.
    mid_gain = min(table, key=lambda row: abs(row[0]))[1]
    sh_gain = 1 / (1 + 1 / (mid_gain * feedback_sh))
    held = {k: samples[k][1] for k in samples}
    sh_offset = (held[first] + held[second] - sh_gain * (v_first + v_second)) / 2

    # Doubling gain and loop offset from the pair's residues against the
    # model's own S/H output. Y1 read in P1 scattered by up to 0.3 mV at
    # this tolerance, which a fit to Y1(P1) + Y1(P3) took into the gain.
    # A wrong S/H offset moves the loop offset by the opposite amount, so
    # the first residue does not depend on it.
    residue_of = {k: samples[k][2] for k in samples}
    doubling_gain = ((residue_of[second] - residue_of[first])
                     / (2 * sh_gain * (v_second - v_first)))
    held_mean = sh_gain * (v_first + v_second) / 2 + sh_offset
    loop_offset = ((residue_of[first] + residue_of[second]) / 2
                   - doubling_gain * 2 * held_mean)

    rows = [
        ("# ota_gain.sp, mid-scale gain, in the hold network of feedback.sp", None),
        ("sh_gain", sh_gain),
        ("# residue.sp, d = 0 pair and the pins", None),
        ("sh_offset", sh_offset),
        ("doubling_gain", doubling_gain),
        ("loop_offset", loop_offset),
        ("vref", number(residue, "vref")),
        ("# residue.sp, mean slope of the largest residue in P4, taken for both OTAs", None),
        ("slew_mx2", slew),
        ("slew_sh", slew),
        ("# ota_gain.sp, unity-gain frequency with 1.5 pF a side, over the factors below", None),
        ("tau_mx2", 1 / (2 * math.pi * feedback_mx2 * unity)),
        ("tau_sh", 1 / (2 * math.pi * feedback_sh * unity)),
        ("# feedback.sp, summing nodes over outputs at 1 MHz, doubler P2 %.6f and P4 %.6f"
         % tuple(factors[name] for name in DOUBLER_NETWORKS), None),
        ("feedback_mx2", feedback_mx2),
        ("feedback_sh", feedback_sh),
        ("# residue.sp, shortest settled window, hold %.2f, P2 %.2f and P4 %.2f ns"
         % tuple(windows[name] * 1e9 for name in PHASE_WINDOWS), None),
    ]
    if scale != 1.0:
        rows.append(("# phase time scaled by %g from %s" % (scale, PHASE_SCALE_VARIABLE), None))
    rows += [
        ("phase_time", phase_time),
        ("# threshold.sp", None),
        ("threshold_high", number(logs["threshold"], "threshold_high")),
        ("threshold_low", number(logs["threshold"], "threshold_low")),
        ("# noise.sp, rms across the sampling capacitor, an estimate", None),
    ]
    for term in ["track", "p1", "p3", "p2", "p4"]:
        rows.append(("noise_" + term, number(logs["noise"], "noise_" + term)))
    rows.append(("# ota_gain.sp, differential output level and open-loop gain", None))
    for level, gain in table:
        rows.append(("ota_gain", "%.6g %.6g" % (level, gain)))
    return rows, residue_of


def residue_error_mv(model, transistors):
    """Largest residue difference in mV, input by input."""
    if not model or len(model) != len(transistors):
        raise RunError("the model gave %d residues for %d inputs" % (len(model), len(transistors)))
    return max(abs(a - b) for a, b in zip(model, transistors)) * 1e3


def write_parameters(path, rows, noise=True):
    with open(path, "w") as handle:
        for name, value in rows:
            if value is None:
                handle.write(name + "\n")
            elif name.startswith("noise_") and not noise:
                handle.write("%-16s %.9g\n" % (name, 0.0))
            elif isinstance(value, str):
                handle.write("%-16s %s\n" % (name, value))
            else:
                handle.write("%-16s %.9g\n" % (name, value))


# ---------------------------------------------------------- model
def build_model(directory):
    target = os.path.join(directory, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", target] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("iverilog: " + result.stderr.strip())
    return target


def run_model(vvp, arguments):
    result = subprocess.run(["vvp", "-n", vvp] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise RunError("model run failed: " + (result.stdout + result.stderr).strip()[-400:])


def measure(kind, record):
    """The project's linearity and spectrum measurement of a record."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "linearity.py"),
                             kind, record], capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("measure/linearity.py %s failed: %s"
                       % (kind, (result.stdout + result.stderr).strip()[-400:]))
    return result.stdout


# ---------------------------------------------------------- main
def main():
    env = environment()
    scale = phase_scale()
    directory = env["SIGNOFF_DIR"]
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    failures = []

    inputs = "\n".join(".param v%d = %g" % (k, value) for k, (value, _) in enumerate(RESIDUE_INPUTS))
    decks = {"residue": write_deck(env, "residue", inputs)}
    for name in ["ota_gain", "threshold", "noise", "feedback"]:
        decks[name] = write_deck(env, name)
    logs = run_decks(env, decks)
    times = os.times()
    deck_seconds = times.children_user + times.children_system
    rows, transistor_residue = parameters(logs, scale)
    parameter_path = os.path.join(directory, "model_parameters.txt")
    quiet_path = os.path.join(directory, "model_parameters_noiseless.txt")
    write_parameters(parameter_path, rows)
    write_parameters(quiet_path, rows, noise=False)
    for name, value in rows:
        if name in ("sh_offset", "loop_offset"):
            print("%s_mv = %.4f" % (name, value * 1e3))
        elif name in ("feedback_sh", "feedback_mx2"):
            print("%s = %.4f" % (name, value))
        elif name == "phase_time":
            print("phase_time_ns = %.2f" % (value * 1e9))

    vvp = build_model(directory)

    # residue after the first doubling, noiseless, against the transistors
    inputs_path = os.path.join(directory, "residue_inputs.txt")
    with open(inputs_path, "w") as handle:
        for k in COMPARED:
            handle.write("%.9f\n" % RESIDUE_INPUTS[k][0])
    residue_record = os.path.join(directory, "residue_model.txt")
    run_model(vvp, ["+params=" + quiet_path, "+mode=inputs", "+inputs=" + inputs_path,
                    "+record=" + residue_record])
    with open(residue_record) as handle:
        model_residue = [float(line.split()[1]) for line in handle if line.strip()]
    compared = [transistor_residue[k] for k in COMPARED]
    print("residue_error_mv = %.4f" % residue_error_mv(model_residue, compared))

    # slow ramp for code density
    ramp_record = os.path.join(directory, "ramp_record.txt")
    run_model(vvp, ["+params=" + parameter_path, "+seed=" + seed, "+mode=ramp",
                    "+samples=%d" % round(HITS_PER_CODE * (RAMP_HIGH - RAMP_LOW) / LSB), "+low=%g" % RAMP_LOW,
                    "+high=%g" % RAMP_HIGH, "+record=" + ramp_record])
    try:
        sys.stdout.write(measure("density", ramp_record))
    except RunError as error:
        failures.append(str(error))

    # coherent sine near Nyquist
    sine_record = os.path.join(directory, "sine_record.txt")
    run_model(vvp, ["+params=" + parameter_path, "+seed=" + seed, "+mode=sine",
                    "+samples=%d" % SINE_SAMPLES, "+cycles=%d" % SINE_CYCLES,
                    "+amplitude=%g" % SINE_AMPLITUDE, "+record=" + sine_record])
    try:
        sys.stdout.write(measure("sndr", sine_record))
    except RunError as error:
        failures.append(str(error))

    times = os.times()
    print("cpu_decks_s = %.1f" % deck_seconds)
    print("cpu_s = %.1f" % (times.user + times.system + times.children_user + times.children_system))
    for failure in failures:
        print("model: " + failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print("model: " + str(error), file=sys.stderr)
        sys.exit(1)
