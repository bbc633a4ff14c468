# ------------------------------------------------------------------
# test_bench_times.py  run times from deck and log file times
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_times  # noqa: E402


def make_run(folder, start, end, files=("run.sp", "run.log")):
    folder.mkdir(parents=True)
    first, last = files
    (folder / first).write_text("deck\n")
    (folder / last).write_text("log\n")
    os.utime(folder / first, (start, start))
    os.utime(folder / last, (end, end))


@pytest.mark.parametrize("order", [(30.0, 75.0), (75.0, 30.0)])
def test_longest_and_total_in_both_orders(tmp_path, order):
    first, second = order
    make_run(tmp_path / "converter" / "tt_a", 1000.0, 1000.0 + first)
    make_run(tmp_path / "converter" / "tt_b", 2000.0, 2000.0 + second)
    make_run(tmp_path / "noise" / "tt", 500.0, 502.0)
    table = bench_times.bench_times(tmp_path)
    assert table["converter"] == (2, pytest.approx(75.0), pytest.approx(105.0))
    assert table["noise"] == (1, pytest.approx(2.0), pytest.approx(2.0))


def test_command_bench_from_its_command_files(tmp_path):
    make_run(tmp_path / "model" / "tt", 100.0, 160.0, ("command.log.cmd", "command.log"))
    table = bench_times.bench_times(tmp_path)
    assert table["model"] == (1, pytest.approx(60.0), pytest.approx(60.0))


def test_command_bench_without_its_log_fails(tmp_path):
    make_run(tmp_path / "model" / "tt", 100.0, 160.0, ("command.log.cmd", "command.log"))
    (tmp_path / "model" / "tt" / "command.log").unlink()
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_times(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path / "converter" / "tt", 0.0, 10.0)
    (tmp_path / "converter" / "tt" / "run.log").unlink()
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "converter" / "tt", 100.0, 50.0)
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_times(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_times(tmp_path)
    assert bench_times.main(["bench_times", str(tmp_path)]) == 1
