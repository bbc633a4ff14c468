#!/usr/bin/env python3
# ------------------------------------------------------------------
# linearity.py  code-density linearity and SNDR of code records
# ------------------------------------------------------------------
"""Code-density DNL, INL and missing codes, and SNDR, of 10-bit records.

Codes run from 0 to 1023. The end codes 0 and 1023 are open bins, so they
enter only through the first inner transition T(1) and the last T(1023),
and DNL and INL are given for the inner codes 1 to 1022. T(k) is the input
level at which code k begins.

The transition levels come from the cumulative histogram. A ramp has a
uniform density, so T(k) grows in proportion to the hits below code k. A
sine has the arcsine density, so T(k) = C - A cos(pi CH(k-1) / S), where
CH(k-1) is the number of hits below code k and S the record length. Its
amplitude A and offset C are fitted from the record's hits in the two end
codes.

Both are scaled by endpoint correction, which places T(1) at 1 LSB and
T(1023) at 1023 LSB. The LSB is therefore the mean width of the inner codes,
and the straight line through the first and last inner transitions is the
ideal transfer. DNL(k) = T(k+1) - T(k) - 1 and INL(k) = T(k) - k, both in
LSB. INL is positive where a code begins above the line. An inner code with
no hit is missing. The sine's fitted amplitude and offset are kept in the
same LSB, the offset taken from T(512).

A record must reach both end codes, or its first or last inner transition
is unknown, and must hold at least 8 hits per inner code on average.

SNDR is taken from the unwindowed DFT of a coherent sine record. The signal
is the bin at the record's cycle count with its mirror, DC is left out, and
every other bin is noise and distortion. The noise and distortion power is
the record's AC power less the signal bins (Parseval), so no full transform
is needed.

usage: linearity.py density RECORD [RECORD ...]
       linearity.py sndr RECORD [RECORD ...]
"""
import math
import re
import sys
from dataclasses import dataclass

CODES    = 1024
LAST     = CODES - 1
INNER    = range(1, LAST)
MIN_HITS = 8
KEYS     = {"ramp": {"kind", "samples"}, "sine": {"kind", "samples", "cycles"}}


class RecordError(Exception):
    pass


@dataclass
class Record:
    kind: str
    samples: int
    cycles: int
    codes: list


@dataclass
class Density:
    dnl: dict
    inl: dict
    missing: list
    amplitude: float = None
    offset: float = None

    @property
    def worst_dnl(self):
        return max(abs(value) for value in self.dnl.values())

    @property
    def worst_inl(self):
        return max(abs(value) for value in self.inl.values())


# ------------------------------------------------------------------
# record files
# ------------------------------------------------------------------
def parse_header(line):
    fields = line.split()
    if fields[:2] != ["#", "record"]:
        raise RecordError("first line is not '# record kind=... samples=N'")

    values = {}
    for item in fields[2:]:
        key, sep, value = item.partition("=")
        if not sep or not value:
            raise RecordError(f"header field '{item}' is not key=value")
        if key in values:
            raise RecordError(f"header gives '{key}' twice")
        values[key] = value

    kind = values.get("kind")
    if kind not in KEYS:
        raise RecordError(f"header kind '{kind}' is neither ramp nor sine")
    if set(values) != KEYS[kind]:
        wanted = " ".join(sorted(KEYS[kind]))
        raise RecordError(f"a {kind} header holds exactly the fields {wanted}")

    numbers = {}
    for key in KEYS[kind] - {"kind"}:
        if not values[key].isdigit():
            raise RecordError(f"header {key}={values[key]} is not a whole number")
        numbers[key] = int(values[key])
    samples = numbers["samples"]
    cycles = numbers.get("cycles", 0)
    if samples < 1:
        raise RecordError("header samples=0")
    if kind == "sine" and not 0 < 2 * cycles < samples:
        raise RecordError(f"cycles={cycles} is not between 0 and samples/2 ({samples / 2:g})")
    return kind, samples, cycles


def read_record(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RecordError("no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot be read ({error})") from None
    if not lines:
        raise RecordError("empty file")

    kind, samples, cycles = parse_header(lines[0])

    body = lines[1:]
    if len(body) < samples:
        raise RecordError(f"truncated, {len(body)} of {samples} codes")
    if len(body) > samples:
        raise RecordError(f"{len(body)} code lines, but the header gives samples={samples}")

    codes = []
    for number, text in enumerate(body, start=2):
        text = text.strip()
        if not re.fullmatch(r"-?[0-9]+", text):
            raise RecordError(f"line {number} '{text}' is not an integer code")
        code = int(text)
        if not 0 <= code <= LAST:
            raise RecordError(f"line {number} code {code} is outside 0 to {LAST}")
        codes.append(code)
    return Record(kind, samples, cycles, codes)


# ------------------------------------------------------------------
# code density
# ------------------------------------------------------------------
def code_density(codes, kind):
    """DNL, INL and missing codes of a ramp or sine record."""
    if kind not in KEYS:
        raise RecordError(f"kind '{kind}' is neither ramp nor sine")
    hits = [0] * CODES
    for code in codes:
        if not 0 <= code <= LAST:
            raise RecordError(f"code {code} is outside 0 to {LAST}")
        hits[code] += 1

    # record coverage
    if hits[0] == 0 or hits[LAST] == 0:
        raise RecordError(f"the {kind} does not reach both code 0 and code {LAST}")
    total = len(codes)
    inner_hits = total - hits[0] - hits[LAST]
    if inner_hits < MIN_HITS * len(INNER):
        raise RecordError(
            f"too short, {inner_hits / len(INNER):.2f} hits per inner code on average, "
            f"at least {MIN_HITS} needed"
        )

    # cumulative hits below each code
    below = [0] * (CODES + 1)
    for code in range(CODES):
        below[code + 1] = below[code] + hits[code]

    # transition levels in LSB, endpoint scaled
    amplitude = offset = None
    if kind == "ramp":
        scale = (LAST - 1) / inner_hits
        levels = {k: 1 + (below[k] - hits[0]) * scale for k in range(1, CODES)}
    else:
        low = math.cos(math.pi * hits[0] / total)
        high = math.cos(math.pi * hits[LAST] / total)
        amplitude = (LAST - 1) / (low + high)
        centre = 1 + amplitude * low
        levels = {k: centre - amplitude * math.cos(math.pi * below[k] / total) for k in range(1, CODES)}
        offset = centre - CODES / 2

    dnl = {k: levels[k + 1] - levels[k] - 1 for k in INNER}
    inl = {k: levels[k] - k for k in INNER}
    missing = [k for k in INNER if hits[k] == 0]
    return Density(dnl, inl, missing, amplitude, offset)


# ------------------------------------------------------------------
# spectrum
# ------------------------------------------------------------------
def sndr_db(values, cycles):
    """SNDR in dB of a coherent sine with the given cycle count."""
    count = len(values)
    if not 0 < 2 * cycles < count:
        raise RecordError(f"cycles={cycles} is not between 0 and {count / 2:g}")
    mean = math.fsum(values) / count
    ac = [value - mean for value in values]

    # signal bin of the unwindowed DFT
    step = 2 * math.pi / count
    phases = [step * (cycles * n % count) for n in range(count)]
    real = math.fsum(x * math.cos(p) for x, p in zip(ac, phases))
    imaginary = math.fsum(x * math.sin(p) for x, p in zip(ac, phases))

    # powers as sums of |X(k)|^2 over the bins
    signal = 2 * (real * real + imaginary * imaginary)
    noise = count * math.fsum(x * x for x in ac) - signal
    if signal <= 0:
        raise RecordError(f"no signal in bin {cycles}")
    if noise <= signal * 1e-15:
        raise RecordError("no noise or distortion above rounding, so no SNDR")
    return 10 * math.log10(signal / noise)


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
def density_figures(record):
    result = code_density(record.codes, record.kind)
    return result.worst_dnl, result.worst_inl, len(result.missing)


def density_report(figures):
    return [
        ("dnl_lsb", f"{max(dnl for dnl, _, _ in figures):.4f}"),
        ("inl_lsb", f"{max(inl for _, inl, _ in figures):.4f}"),
        ("missing_codes", str(max(missing for _, _, missing in figures))),
    ]


def sndr_figures(record):
    if record.kind != "sine":
        raise RecordError("SNDR needs a sine record")
    return sndr_db(record.codes, record.cycles)


def sndr_report(figures):
    return [("sndr_db", f"{min(figures):.2f}")]


MEASURES = {"density": (density_figures, density_report), "sndr": (sndr_figures, sndr_report)}
USAGE = "usage: linearity.py density|sndr RECORD [RECORD ...]"


def main(argv):
    if len(argv) < 3 or argv[1] not in MEASURES:
        print(USAGE, file=sys.stderr)
        return 1
    measure, report = MEASURES[argv[1]]

    # Every record is read and measured before any figure is printed, so a
    # bad record leaves no partial result on stdout.
    figures = []
    for path in argv[2:]:
        try:
            figures.append(measure(read_record(path)))
        except RecordError as error:
            print(f"linearity: {path}: {error}", file=sys.stderr)
            return 1

    for name, value in report(figures):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
