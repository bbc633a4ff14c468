# ------------------------------------------------------------------
# test_netlist_rules.py  schematic rules on known good and bad cells
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_rules  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist_rules"


def problems(case):
    return netlist_rules.check_tree(CASES / case)


def test_good_tree_passes():
    assert problems("good") == []


@pytest.mark.parametrize(
    "case, expected",
    [
        ("ideal_source", "element E1 is not a kit device or block"),
        ("no_geometry", "XMP lacks as ps"),
        ("own_m", "X2 puts m= on the own cell inv"),
        ("unwired", "net M between blocks has no wire load"),
        ("no_threads", "pair.sp: does not set num_threads=1"),
        ("wrong_device", "uses nfet_g5v0d10v5"),
    ],
)
def test_each_planted_slip_is_reported_alone(case, expected):
    found = problems(case)
    assert len(found) == 1
    assert expected in found[0]


def test_setting_in_an_included_part_counts():
    assert problems("included") == []


def test_missing_included_part_cannot_be_checked(tmp_path):
    for folder in ("cells", "benches"):
        (tmp_path / folder).mkdir()
        for source in (CASES / "included" / folder).iterdir():
            if source.suffix != ".inc":
                (tmp_path / folder / source.name).write_text(source.read_text())
    assert netlist_rules.main(["netlist_rules", str(tmp_path)]) == 2


def test_drawn_cell_needs_no_wire_load():
    assert problems("drawn") == []


def test_unterminated_cell_cannot_be_checked():
    with pytest.raises(netlist_rules.RuleError):
        problems("no_ends")


def test_missing_tree_cannot_be_checked(tmp_path):
    with pytest.raises(netlist_rules.RuleError):
        netlist_rules.check_tree(tmp_path)


def test_exit_codes(capsys):
    assert netlist_rules.main(["netlist_rules", str(CASES / "good")]) == 0
    assert netlist_rules.main(["netlist_rules", str(CASES / "unwired")]) == 1
    assert netlist_rules.main(["netlist_rules", str(CASES / "no_ends")]) == 2


def test_project_cells_follow_the_rules():
    assert netlist_rules.check_tree(ROOT) == []
