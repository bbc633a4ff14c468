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
FEEDBACK = {"feedback_sh": 0.777, "feedback_p2": 0.4219, "feedback_p4": 0.4212}
WINDOWS = {"phase_hold": 119.2e-9, "phase_p2": 117.9e-9, "phase_p4": 118.6e-9}


def residue_log(skip=None, windows=WINDOWS):
    sh_gain = 1 / (1 + 1 / (OPEN_LOOP * FEEDBACK["feedback_sh"]))
    lines = []
    for k, (v, d) in enumerate(run_model.RESIDUE_INPUTS):
        if k == skip:
            continue
        y1 = sh_gain * v + SH_OFFSET
        y2 = DOUBLING_GAIN * (2 * y1 - d * VREF) + LOOP_OFFSET
        lines.append("input %d vin = %.9f y1_p1 = %.9f y1_p3 = %.9f y2 = %.9f"
                     % (k, v, y1 + 3e-4, y1, y2))
    lines += ["slew_rate = 3.8e7", "vref = %g" % VREF]
    lines += ["%s = %g" % item for item in windows.items()]
    lines.append("residue: done")
    return "\n".join(lines) + "\n"


def feedback_log(factors=FEEDBACK):
    return "".join("%s = %g\n" % item for item in factors.items()) + "feedback: done\n"


def logs(**replace):
    table = "\n".join("gain_point %g %g" % (level / 10, OPEN_LOOP) for level in range(-8, 9, 2))
    result = {
        "residue": residue_log(),
        "ota_gain": table + "\nunity_hz = %g\nota_gain: done\n" % UNITY,
        "threshold": "threshold_high = 0.21\nthreshold_low = -0.19\nthreshold: done\n",
        "noise": "".join("noise_%s = %g\n" % (term, 1e-4 * (i + 1))
                         for i, term in enumerate(["track", "p1", "p3", "p2", "p4"])),
        "feedback": feedback_log(),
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
    assert len(residues) == len(run_model.RESIDUE_INPUTS)


def test_settling_takes_the_smaller_doubler_factor_and_the_shortest_window():
    fitted = values(run_model.parameters(logs())[0])
    assert fitted["feedback_sh"] == pytest.approx(0.777)
    assert fitted["feedback_mx2"] == pytest.approx(0.4212)
    assert fitted["phase_time"] == pytest.approx(117.9e-9)
    assert fitted["tau_mx2"] == pytest.approx(1 / (2 * math.pi * 0.4212 * UNITY))
    assert fitted["tau_sh"] == pytest.approx(1 / (2 * math.pi * 0.777 * UNITY))


def test_phase_scale_shortens_the_phase_time_only():
    normal = values(run_model.parameters(logs())[0])
    halved = values(run_model.parameters(logs(), scale=0.5)[0])
    assert halved["phase_time"] == pytest.approx(0.5 * normal["phase_time"])
    for name in normal:
        if name != "phase_time":
            assert halved[name] == normal[name]


def test_phase_scale_from_the_environment(monkeypatch):
    monkeypatch.delenv(run_model.PHASE_SCALE_VARIABLE, raising=False)
    assert run_model.phase_scale() == 1.0
    monkeypatch.setenv(run_model.PHASE_SCALE_VARIABLE, "0.5")
    assert run_model.phase_scale() == 0.5
    for text in ["half", "0", "-0.5", "1.5", "nan"]:
        monkeypatch.setenv(run_model.PHASE_SCALE_VARIABLE, text)
        with pytest.raises(run_model.RunError):
            run_model.phase_scale()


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


@pytest.mark.parametrize("name", sorted(FEEDBACK))
def test_missing_feedback_factor_fails(name):
    factors = {key: value for key, value in FEEDBACK.items() if key != name}
    with pytest.raises(run_model.RunError, match=name):
        run_model.parameters(logs(feedback=feedback_log(factors)))


@pytest.mark.parametrize("name", sorted(WINDOWS))
def test_missing_phase_window_fails(name):
    windows = {key: value for key, value in WINDOWS.items() if key != name}
    with pytest.raises(run_model.RunError, match=name):
        run_model.parameters(logs(residue=residue_log(windows=windows)))


@pytest.mark.parametrize("text", ["nan", "1.2", "0", "-0.4"])
def test_feedback_factor_out_of_range_fails(text):
    log = feedback_log().replace("feedback_p4 = 0.4212", "feedback_p4 = " + text)
    with pytest.raises(run_model.RunError, match="feedback_p4"):
        run_model.parameters(logs(feedback=log))


@pytest.mark.parametrize("value", [-2e-9, 0.0, 130e-9])
def test_phase_window_outside_a_phase_fails(value):
    windows = dict(WINDOWS, phase_p2=value)
    with pytest.raises(run_model.RunError, match="phase_p2"):
        run_model.parameters(logs(residue=residue_log(windows=windows)))


def test_empty_gain_table_fails():
    with pytest.raises(run_model.RunError):
        run_model.parameters(logs(ota_gain="unity_hz = 7e7\n"))


def test_short_model_record_fails():
    with pytest.raises(run_model.RunError):
        run_model.residue_error_mv([0.1, 0.2], [0.1, 0.2, 0.3])
    with pytest.raises(run_model.RunError):
        run_model.residue_error_mv([], [])
