# ------------------------------------------------------------------
# test_offset_drift.py  offset drift table from mx2_gain runs
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import offset_drift  # noqa: E402

CORNERS = {"tt_cold": -40, "tt": 27, "tt_hot": 125}


def make_run(bench, corner, sample, offset_mv, gain_pct, temp=None):
    folder = bench / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    temp = CORNERS[corner] if temp is None else temp
    (folder / "run.sp").write_text(f"* run at tt, 1.8 V, {temp} C\n.temp {temp}\n.param vdd=1.8\n")
    (folder / "run.log").write_text(
        f"gain_error_pct = {gain_pct}\nsh_offset_mv = 0.1\ninput_offset_mv = {offset_mv}\n"
        "input_offset_lsb = 0.2\n")


def make_seeds(tmp_path, offsets, gains):
    bench = tmp_path / "spec" / "mx2_gain"
    for sample, by_corner in offsets.items():
        for corner, value in by_corner.items():
            make_run(bench, corner, sample, value, gains[sample][corner])
    return bench


def test_known_answer(tmp_path):
    bench = make_seeds(
        tmp_path,
        {1: {"tt_cold": 0.3125, "tt": 0.0, "tt_hot": -0.15625}},
        {1: {"tt_cold": 0.018, "tt": 0.017, "tt_hot": 0.0215}})
    temps, table = offset_drift.collect(bench)
    assert temps == [-40, 27, 125]
    [(sample, offsets, drift, gains, change)] = offset_drift.drift(temps, table)
    assert sample == 1
    assert offsets == pytest.approx([0.2, 0.0, -0.1])
    assert drift == pytest.approx(0.3)
    assert gains == pytest.approx([0.018, 0.017, 0.0215])
    assert change == pytest.approx(0.0045)
    assert offset_drift.main(["offset_drift", str(tmp_path)]) == 0


@pytest.mark.parametrize("first_larger", [True, False])
def test_worst_seed_in_both_orders(tmp_path, first_larger):
    small = {"tt_cold": 0.1, "tt": 0.2, "tt_hot": 0.3}
    large = {"tt_cold": 1.25, "tt": 0.0, "tt_hot": -0.3125}
    gains = {"tt_cold": 0.02, "tt": 0.02, "tt_hot": 0.02}
    offsets = {1: large, 2: small} if first_larger else {1: small, 2: large}
    bench = make_seeds(tmp_path, offsets, {1: gains, 2: gains})
    temps, table = offset_drift.collect(bench)
    sample, _, drift, _, _ = offset_drift.worst(offset_drift.drift(temps, table))
    assert sample == (1 if first_larger else 2)
    assert drift == pytest.approx(1.0)
    assert offset_drift.main(["offset_drift", str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    bench = make_seeds(tmp_path, {1: {"tt_cold": 0.1, "tt": 0.2}},
                       {1: {"tt_cold": 0.02, "tt": 0.02}})
    (bench / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(offset_drift.DriftError):
        offset_drift.collect(bench)
    assert offset_drift.main(["offset_drift", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["0.2x", "nan", ""])
def test_garbled_figure_fails(tmp_path, text):
    bench = make_seeds(tmp_path, {1: {"tt_cold": 0.1, "tt": 0.2}},
                       {1: {"tt_cold": 0.02, "tt": 0.02}})
    log = bench / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("input_offset_mv = 0.2", f"input_offset_mv = {text}"))
    with pytest.raises(offset_drift.DriftError):
        offset_drift.collect(bench)


def test_sample_missing_at_one_temperature_fails(tmp_path):
    bench = make_seeds(
        tmp_path,
        {1: {"tt_cold": 0.1, "tt": 0.2}, 2: {"tt_cold": 0.1}},
        {1: {"tt_cold": 0.02, "tt": 0.02}, 2: {"tt_cold": 0.02}})
    with pytest.raises(offset_drift.DriftError):
        offset_drift.collect(bench)


def test_one_temperature_fails(tmp_path):
    bench = make_seeds(tmp_path, {1: {"tt": 0.1}}, {1: {"tt": 0.02}})
    with pytest.raises(offset_drift.DriftError):
        offset_drift.collect(bench)


def test_empty_folder_fails(tmp_path):
    assert offset_drift.main(["offset_drift", str(tmp_path)]) == 1
