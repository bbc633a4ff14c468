# ------------------------------------------------------------------
# test_linearity.py  code density and SNDR on known records
# ------------------------------------------------------------------
import bisect
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import linearity  # noqa: E402

CASES  = ROOT / "tests" / "cases" / "linearity"
SCRIPT = ROOT / "measure" / "linearity.py"

VREF         = 0.8
SINE_SAMPLES = 8192
SINE_CYCLES  = 2731


# ------------------------------------------------------------------
# record makers
# ------------------------------------------------------------------
def cyclic_code(voltage, gain):
    """Ideal 1.5-bit-per-cycle converter with a doubling gain of gain."""
    total = 0
    for cycle in range(1, 11):
        if voltage > VREF / 4:
            decision = 1
        elif voltage < -VREF / 4:
            decision = -1
        else:
            decision = 0
        total += decision * 2 ** (10 - cycle)
        voltage = gain * voltage - decision * VREF
    return (total + 1024) >> 1


def cyclic_ramp(gain):
    # The two gains give near mirror-image records, and some lengths (16720
    # samples) round both to the same worst INL. This one keeps them apart.
    count = 16711
    return [cyclic_code(-0.808 + 1.616 * n / (count - 1), gain) for n in range(count)]


def cyclic_sine(gain):
    step = 2 * math.pi * SINE_CYCLES / SINE_SAMPLES
    return [cyclic_code(0.79 * math.sin(step * n), gain) for n in range(SINE_SAMPLES)]


def ramp_of_widths(widths, per_lsb=16, overdrive=40):
    """Ramp codes with code k hit per_lsb * widths[k] times."""
    codes = [0] * overdrive
    for code in range(1, 1023):
        codes += [code] * round(per_lsb * widths.get(code, 1.0))
    return codes + [1023] * overdrive


def quantised_sine(levels, samples, cycles, amplitude, offset):
    """Codes of a sine through a quantiser with code k starting at levels[k - 1]."""
    step = 2 * math.pi * cycles / samples
    return [bisect.bisect_right(levels, 512 + offset + amplitude * math.sin(step * n)) for n in range(samples)]


def write_record(path, kind, codes, cycles=None):
    header = f"# record kind={kind} samples={len(codes)}"
    if cycles is not None:
        header += f" cycles={cycles}"
    path.write_text("\n".join([header] + [str(code) for code in codes]) + "\n")
    return str(path)


def run(capsys, *arguments):
    status = linearity.main(["linearity.py", *arguments])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures, err


# ------------------------------------------------------------------
# code density, known answers
# ------------------------------------------------------------------
def test_wide_code_and_narrow_neighbour():
    result = linearity.code_density(ramp_of_widths({600: 1.5, 601: 0.5}), "ramp")
    assert result.dnl[600] == pytest.approx(0.5, abs=1e-6)
    assert result.dnl[601] == pytest.approx(-0.5, abs=1e-6)
    assert result.inl[601] == pytest.approx(0.5, abs=1e-6)
    others = [k for k in linearity.INNER if k not in (600, 601)]
    assert max(abs(result.dnl[k]) for k in others) < 1e-6
    assert max(abs(result.inl[k]) for k in linearity.INNER if k != 601) < 1e-6
    assert result.worst_dnl == pytest.approx(0.5, abs=1e-6)
    assert result.worst_inl == pytest.approx(0.5, abs=1e-6)
    assert result.missing == []
    assert set(result.dnl) == set(range(1, 1023))


def test_inl_sign_follows_the_late_transition():
    result = linearity.code_density(ramp_of_widths({600: 0.5, 601: 1.5}), "ramp")
    assert result.dnl[600] == pytest.approx(-0.5, abs=1e-6)
    assert result.inl[601] == pytest.approx(-0.5, abs=1e-6)
    assert result.worst_inl == pytest.approx(0.5, abs=1e-6)


def test_end_bins_carry_no_weight():
    plain = linearity.code_density(ramp_of_widths({}, overdrive=40), "ramp")
    long_ends = linearity.code_density(ramp_of_widths({}, overdrive=4000), "ramp")
    assert plain.worst_dnl < 1e-9 and long_ends.worst_dnl < 1e-9
    assert plain.worst_inl < 1e-9 and long_ends.worst_inl < 1e-9


def test_planted_missing_code_is_the_only_one():
    codes = [299 if code == 300 else code for code in ramp_of_widths({})]
    result = linearity.code_density(codes, "ramp")
    assert result.missing == [300]
    assert result.dnl[300] == pytest.approx(-1.0, abs=1e-6)
    assert result.dnl[299] == pytest.approx(1.0, abs=1e-6)


def test_sine_histogram_with_offset_and_a_wide_code():
    levels = [float(k) for k in range(1, 1024)]
    levels[600] = 601.5
    codes = quantised_sine(levels, 2**17, 40961, amplitude=520.0, offset=3.0)
    result = linearity.code_density(codes, "sine")
    assert result.amplitude == pytest.approx(520.0, abs=0.02)
    assert result.offset == pytest.approx(3.0, abs=0.02)
    assert result.dnl[600] == pytest.approx(0.5, abs=0.03)
    assert result.dnl[601] == pytest.approx(-0.5, abs=0.03)
    assert result.inl[601] == pytest.approx(0.5, abs=0.03)
    others = [k for k in linearity.INNER if k not in (600, 601)]
    assert max(abs(result.dnl[k]) for k in others) < 0.05
    assert result.missing == []

    # read as a ramp the arcsine density gives large errors near the ends
    assert linearity.code_density(codes, "ramp").worst_dnl > 1.0


# ------------------------------------------------------------------
# SNDR, known answers
# ------------------------------------------------------------------
def test_sndr_of_a_tone_and_its_third_harmonic():
    step = 2 * math.pi * 101 / 4096
    values = [5.0 + math.sin(step * n + 0.3) + 0.01 * math.sin(3 * step * n + 1.1) for n in range(4096)]
    assert linearity.sndr_db(values, 101) == pytest.approx(40.0, abs=1e-6)


def test_sndr_reads_the_given_bin():
    step = 2 * math.pi / 4096
    values = [2.0 + 0.01 * math.sin(101 * step * n) + math.sin(102 * step * n) for n in range(4096)]
    assert linearity.sndr_db(values, 101) == pytest.approx(-40.0, abs=1e-6)


def test_sndr_of_an_ideal_ten_bit_sine():
    step = 2 * math.pi * SINE_CYCLES / SINE_SAMPLES
    codes = [math.floor(512 + 511.9 * math.sin(step * n)) for n in range(SINE_SAMPLES)]
    assert linearity.sndr_db(codes, SINE_CYCLES) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


# ------------------------------------------------------------------
# worst of several records
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def gain_records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gains")
    records = {}
    for gain in (1.998, 2.002):
        ramp = write_record(folder / f"ramp_{gain}.txt", "ramp", cyclic_ramp(gain))
        sine = write_record(folder / f"sine_{gain}.txt", "sine", cyclic_sine(gain), SINE_CYCLES)
        records[gain] = (ramp, sine)
    return records


def test_gain_errors_of_opposite_sign():
    low = linearity.code_density(cyclic_ramp(1.998), "ramp")
    high = linearity.code_density(cyclic_ramp(2.002), "ramp")
    # first decision steps up at code 640, narrowed by a gain under two
    assert low.dnl[640] < -0.2 and high.dnl[640] > 0.2
    assert low.inl[320] > 0.2 and high.inl[320] < -0.2
    assert low.missing == [] and high.missing == []


@pytest.mark.parametrize("order", [(1.998, 2.002), (2.002, 1.998)])
def test_worst_density_in_both_orders(capsys, gain_records, order):
    singles = [run(capsys, "density", gain_records[gain][0])[1] for gain in order]
    status, figures, err = run(capsys, "density", *(gain_records[gain][0] for gain in order))
    assert status == 0 and err == ""
    for name in ("dnl_lsb", "inl_lsb"):
        values = [float(single[name]) for single in singles]
        assert values[0] != values[1]
        assert float(figures[name]) == max(values)


@pytest.mark.parametrize("order", [(1.998, 2.002), (2.002, 1.998)])
def test_worst_sndr_in_both_orders(capsys, gain_records, order):
    singles = [float(run(capsys, "sndr", gain_records[gain][1])[1]["sndr_db"]) for gain in order]
    status, figures, err = run(capsys, "sndr", *(gain_records[gain][1] for gain in order))
    assert status == 0 and err == ""
    assert singles[0] != singles[1]
    assert float(figures["sndr_db"]) == min(singles)


@pytest.mark.parametrize("order", ["missing_first", "missing_last"])
def test_most_missing_codes_in_both_orders(capsys, tmp_path, order):
    clean = write_record(tmp_path / "clean.txt", "ramp", ramp_of_widths({}))
    holed = [299 if code == 300 else code for code in ramp_of_widths({})]
    holed = write_record(tmp_path / "holed.txt", "ramp", holed)
    paths = [holed, clean] if order == "missing_first" else [clean, holed]
    status, figures, _ = run(capsys, "density", *paths)
    assert status == 0
    assert figures["missing_codes"] == "1"
    assert float(figures["dnl_lsb"]) == pytest.approx(1.0, abs=1e-4)


def test_sine_record_on_the_command_line(capsys, tmp_path):
    levels = [float(k) for k in range(1, 1024)]
    levels[600] = 601.5
    codes = quantised_sine(levels, 2**16, 21845, amplitude=530.0, offset=-4.0)
    path = write_record(tmp_path / "sine.txt", "sine", codes, 21845)
    status, figures, err = run(capsys, "density", path)
    assert status == 0 and err == ""
    assert float(figures["dnl_lsb"]) == pytest.approx(0.5, abs=0.06)
    assert float(figures["inl_lsb"]) == pytest.approx(0.5, abs=0.06)
    assert figures["missing_codes"] == "0"


def test_command_line_prints_the_three_figures(tmp_path):
    path = write_record(tmp_path / "wide.txt", "ramp", ramp_of_widths({600: 1.5, 601: 0.5}))
    done = subprocess.run([sys.executable, str(SCRIPT), "density", path], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["dnl_lsb = 0.5000", "inl_lsb = 0.5000", "missing_codes = 0"]


# ------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------
@pytest.mark.parametrize(
    "case, words",
    [
        ("truncated.txt", "truncated"),
        ("extra_lines.txt", "samples=3"),
        ("no_header.txt", "first line"),
        ("empty.txt", "empty"),
        ("wrong_kind.txt", "neither ramp nor sine"),
        ("sine_without_cycles.txt", "cycles"),
        ("non_integer.txt", "not an integer"),
        ("out_of_range.txt", "outside 0 to 1023"),
        ("short_ramp.txt", "too short"),
        ("absent.txt", "no such file"),
    ],
)
@pytest.mark.parametrize("measure", ["density", "sndr"])
def test_bad_record_fails_and_prints_nothing(capsys, case, words, measure):
    if measure == "sndr" and case == "short_ramp.txt":
        words = "sine"
    status, figures, err = run(capsys, measure, str(CASES / case))
    assert status == 1
    assert figures == {}
    assert case in err and words in err


def test_bad_record_after_a_good_one_prints_nothing(capsys, gain_records):
    status, figures, err = run(capsys, "density", gain_records[1.998][0], str(CASES / "truncated.txt"))
    assert status == 1 and figures == {}
    assert "truncated" in err


def test_truncated_record_fails_on_the_command_line():
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "density", str(CASES / "truncated.txt")], capture_output=True, text=True
    )
    assert done.returncode == 1
    assert done.stdout == ""
    assert "truncated, 5 of 12 codes" in done.stderr


def test_sine_that_misses_an_end_code_fails(capsys, gain_records):
    status, figures, err = run(capsys, "density", gain_records[2.002][1])
    assert status == 1 and figures == {}
    assert "does not reach both code 0 and code 1023" in err


def test_usage_errors(capsys):
    assert run(capsys, "density")[0] == 1
    status, figures, err = run(capsys, "spectrum", str(CASES / "truncated.txt"))
    assert status == 1 and figures == {} and "usage" in err
