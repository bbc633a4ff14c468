# ------------------------------------------------------------------
# test_merge_fingers.py  finger merging on small extracted netlists
# ------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge_fingers"


def devices(text):
    found = {}
    for line in text.splitlines():
        mos = merge_fingers.parse_mos(line)
        if mos:
            found[mos[0]] = mos
    return found


def test_fingers_merge_with_summed_geometry():
    text, count_in, count_out = merge_fingers.merge((CASES / "three_fingers.spice").read_text())
    assert (count_in, count_out) == (4, 2)

    merged = devices(text)
    name, drain, gate, source, bulk, model, params = merged["X0"]
    assert (drain, gate, source, bulk) == ("A", "G", "S", "VSS")
    assert params["w"] == 6 and params["nf"] == 3 and params["l"] == 0.5
    assert abs(params["ad"] - 1.16) < 1e-9 and abs(params["as"] - 1.16) < 1e-9
    assert abs(params["pd"] - 9.16) < 1e-9 and abs(params["ps"] - 9.16) < 1e-9

    # another gate net is another device
    assert merged["X3"][6]["w"] == 2 and merged["X3"][6]["nf"] == 1


def test_other_lines_pass_unchanged():
    text, _, _ = merge_fingers.merge((CASES / "three_fingers.spice").read_text())
    assert "X4 A B sky130_fd_pr__cap_mim_m3_1 l=11 w=11" in text
    assert "C0 A VSS 1.5f" in text
    assert "X1 " not in text and "X2 " not in text


def test_garbled_width_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out.spice"
    status = merge_fingers.main(["merge_fingers.py", str(CASES / "garbled_width.spice"), str(out)])
    assert status == 1
    assert not out.exists()


def test_open_subcircuit_fails(tmp_path):
    out = tmp_path / "out.spice"
    status = merge_fingers.main(["merge_fingers.py", str(CASES / "open_subckt.spice"), str(out)])
    assert status == 1
    assert not out.exists()


def test_missing_input_fails(tmp_path):
    out = tmp_path / "out.spice"
    status = merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(out)])
    assert status == 1
    assert not out.exists()
