# ------------------------------------------------------------------
# test_run_model.py  parameter fits and residue figure of the model bench
# ------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import run_model  # noqa: E402

# ---------------------------------------------------------- synthetic runs
SH_OFFSET = 2e-3
DOUBLING_GAIN = 0.999
LOOP_OFFSET = -3e-3
VREF = 0.7998
OPEN_LOOP = 1e5
UNITY = 7e7


def residue_log(skip=None):
    sh_gain = 1 / (1 + 1 / (OPEN_LOOP * run_model.FEEDBACK_SH))
    lines = []
    for k, (v, d) in enumerate(run_model.RESIDUE_INPUTS):
        if k == skip:
            continue
        y1 = sh_gain * v + SH_OFFSET
        y2 = DOUBLING_GAIN * (2 * y1 - d * VREF) + LOOP_OFFSET
        lines.append("input %d vin = %.9f y1_p1 = %.9f y1_p3 = %.9f y2 = %.9f"
                     % (k, v, y1 + 3e-4, y1, y2))
    lines += ["slew_rate = 3.8e7", "vref = %g" % VREF, "residue: done"]
    return "\n".join(lines) + "\n"


def logs(**replace):
    table = "\n".join("gain_point %g %g" % (level / 10, OPEN_LOOP) for level in range(-8, 9, 2))
    result = {
        "residue": residue_log(),
        "ota_gain": table + "\nunity_hz = %g\nota_gain: done\n" % UNITY,
        "threshold": "threshold_high = 0.21\nthreshold_low = -0.19\nthreshold: done\n",
        "noise": "".join("noise_%s = %g\n" % (term, 1e-4 * (i + 1))
                         for i, term in enumerate(["track", "p1", "p3", "p2", "p4"])),
    }
    result.update(replace)
    return result


def values(rows):
    return {name: value for name, value in rows if value is not None and name != "ota_gain"}


# ---------------------------------------------------------- known answers
def test_fits_recover_offsets_and_gain():
    rows, residues = run_model.parameters(logs())
    fitted = values(rows)
    assert fitted["sh_offset"] == pytest.approx(SH_OFFSET, abs=1e-9)
    assert fitted["doubling_gain"] == pytest.approx(DOUBLING_GAIN, abs=1e-9)
    assert fitted["loop_offset"] == pytest.approx(LOOP_OFFSET, abs=1e-9)
    assert fitted["vref"] == pytest.approx(VREF)
    assert fitted["threshold_high"] == pytest.approx(0.21)
    assert fitted["threshold_low"] == pytest.approx(-0.19)
    assert fitted["noise_p2"] == pytest.approx(4e-4)
    assert fitted["tau_mx2"] == pytest.approx(1 / (2 * math.pi * run_model.FEEDBACK_MX2 * UNITY))
    assert len(residues) == len(run_model.RESIDUE_INPUTS)


def test_gain_table_keeps_every_level_in_order():
    rows, _ = run_model.parameters(logs())
    table = [value for name, value in rows if name == "ota_gain"]
    assert table[0] == "-0.8 100000" and table[-1] == "0.8 100000"
    assert len(table) == 9


# ---------------------------------------------------------- worst residue
def test_residue_error_takes_the_largest_difference_in_either_order():
    model = [0.1, -0.2, 0.78]
    transistors = [0.1004, -0.1990, 0.7799]
    assert run_model.residue_error_mv(model, transistors) == pytest.approx(1.0)
    assert run_model.residue_error_mv(list(reversed(model)),
                                      list(reversed(transistors))) == pytest.approx(1.0)
    assert run_model.residue_error_mv(transistors, model) == pytest.approx(1.0)


# ---------------------------------------------------------- failures
def test_missing_residue_sample_fails():
    with pytest.raises(run_model.RunError):
        run_model.parameters(logs(residue=residue_log(skip=3)))


def test_missing_figure_fails():
    with pytest.raises(run_model.RunError):
        run_model.parameters(logs(threshold="threshold_high = 0.21\n"))


def test_empty_gain_table_fails():
    with pytest.raises(run_model.RunError):
        run_model.parameters(logs(ota_gain="unity_hz = 7e7\n"))


def test_short_model_record_fails():
    with pytest.raises(run_model.RunError):
        run_model.residue_error_mv([0.1, 0.2], [0.1, 0.2, 0.3])
    with pytest.raises(run_model.RunError):
        run_model.residue_error_mv([], [])
