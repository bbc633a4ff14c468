# ------------------------------------------------------------------
# test_datasheet_plots.py  offset and gain error of a model ramp
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402

LSB = 1.6 / 1024
sys.path.insert(0, str(ROOT / "model"))
from run_model import HITS_PER_CODE, RAMP_HIGH, RAMP_LOW  # noqa: E402

SAMPLES = round(HITS_PER_CODE * (RAMP_HIGH - RAMP_LOW) / LSB)


def ramp_codes(gain=1.0, offset_lsb=0.0, samples=SAMPLES):
    """Codes of a converter with the ideal mapping, a gain and an offset,
    on the model bench's ramp."""
    low, high = datasheet_plots.RAMP_LOW, datasheet_plots.RAMP_HIGH
    codes = []
    for k in range(samples):
        vin = low + (high - low) * (k + 0.5) / samples
        seen = gain * vin + offset_lsb * LSB
        code = math.floor((seen + 0.8) / LSB + 0.25)
        codes.append(min(max(code, 0), 1023))
    return codes


def test_ideal_ramp_has_no_error():
    offset, gain = datasheet_plots.transfer_errors(ramp_codes())
    assert abs(offset) < 0.1 and abs(gain) < 0.01


@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_offset_sign_and_size(shift):
    # a converter that reads high begins each code at a lower input
    offset, gain = datasheet_plots.transfer_errors(ramp_codes(offset_lsb=shift))
    assert offset == pytest.approx(-shift, abs=0.1)
    assert abs(gain) < 0.01


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_gain_sign_and_size(factor):
    # a converter with more gain spans full scale with less input
    offset, gain = datasheet_plots.transfer_errors(ramp_codes(gain=factor))
    assert gain == pytest.approx((1 / factor - 1) * 100, abs=0.01)


def test_ramp_short_of_an_end_fails():
    codes = [code for code in ramp_codes() if code < 1023]
    with pytest.raises(datasheet_plots.linearity.RecordError):
        datasheet_plots.transfer_errors(codes)
