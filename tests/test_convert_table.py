# ------------------------------------------------------------------
# test_convert_table.py  table of make convert
# ------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import convert_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "convert_table"


def make_run(tmp_path, corner, text):
    folder = tmp_path / "spec" / "converter" / f"{corner}_vin_0.1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_rows(tmp_path, capsys):
    make_run(tmp_path, "tt", "noise line\nvin_v = 0.1\ncode = 576\nideal_code = 576\n")
    make_run(tmp_path, "ss_cold", "vin_v = 0.1\ncode = 577\nideal_code = 576\n")
    assert convert_table.collect(str(tmp_path)) == [("ss_cold", 0.1, 577, 576), ("tt", 0.1, 576, 576)]
    assert convert_table.main(["convert_table", str(tmp_path)]) == 0
    assert "577" in capsys.readouterr().out


def test_missing_input_fails(capsys):
    assert convert_table.main(["convert_table", str(CASES)]) == 1
    assert "no vin_v" in capsys.readouterr().out


def test_no_runs_fails(tmp_path):
    assert convert_table.main(["convert_table", str(tmp_path)]) == 1


def test_garbled_number_fails(tmp_path):
    make_run(tmp_path, "tt", "vin_v = 0.1\ncode = five\nideal_code = 576\n")
    assert convert_table.main(["convert_table", str(tmp_path)]) == 1
