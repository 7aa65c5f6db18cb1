import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER = ("dt_ps", "code")
TOP_CODE = 8
INTEGER = re.compile(r"[+-]?\d+")


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    lsb_ps: float
    offset_ps: float
    dnl: list  # codes 1 to 7, in LSB
    inl: list  # transitions 1 to 8, in LSB
    worst_dnl: float
    worst_inl: float


# RECORD
def read_record(source):
    """Samples (dt_ps, code) from a record file, or from record text when it contains a newline."""
    if isinstance(source, str) and "\n" in source:
        text = source
    else:
        try:
            text = Path(source).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise MeasurementError(f"cannot read record {os.fspath(source)!r}: {error}") from None

    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise MeasurementError("empty record")

    header = tuple(field.strip() for field in lines[0].split(","))
    if header != HEADER:
        raise MeasurementError(f"line 1: expected header {','.join(HEADER)}, found {lines[0]!r}")

    samples = []
    for number, line in enumerate(lines[1:], start=2):
        if line.strip():
            samples.append(_parse_sample(number, line))
    return samples


def _parse_sample(number, line):
    fields = line.split(",")
    if len(fields) != 2:
        raise MeasurementError(f"line {number}: expected two fields, found {line!r}")
    dt_text, code_text = (field.strip() for field in fields)

    try:
        dt = float(dt_text)
    except ValueError:
        raise MeasurementError(f"line {number}: interval {dt_text!r} is not a number") from None
    if not math.isfinite(dt):
        raise MeasurementError(f"line {number}: interval {dt_text!r} is not finite")

    if not INTEGER.fullmatch(code_text):
        raise MeasurementError(f"line {number}: code {code_text!r} is not an integer")
    code = int(code_text)
    if not 0 <= code <= TOP_CODE:
        raise MeasurementError(f"line {number}: code {code} is outside 0..{TOP_CODE}")

    return dt, code


# TRANSITIONS
def transitions(samples, codes=range(1, TOP_CODE + 1)):
    """Transition levels in ps (T1..T8 unless codes names fewer), placed by counting the samples below each code."""
    ordered = sorted(samples, key=lambda sample: sample[0])
    count = len(ordered)
    if count < len(codes) + 1:
        raise MeasurementError(f"too few samples ({count}, need at least {len(codes) + 1})")
    dt = [sample[0] for sample in ordered]
    read = [sample[1] for sample in ordered]

    if read[0] == read[-1]:
        raise MeasurementError(f"equal codes at both ends of the record ({read[0]}), no direction")
    rising = read[0] < read[-1]

    levels = []
    for k in codes:
        below = sum(code < k for code in read)
        if below == count:
            raise MeasurementError(f"record never reaches code {k}")
        if below == 0:
            raise MeasurementError(f"record has no sample below code {k}")
        # A falling record keeps its low codes at the high-dt end.
        edge = below if rising else count - below
        levels.append((dt[edge - 1] + dt[edge]) / 2)
    return levels


# LINEARITY
def line_fit(levels):
    """LSB and offset in ps of the least-squares line through transitions 1 to 7."""
    t = np.asarray(levels, dtype=float)
    if t.shape != (TOP_CODE - 1,):
        raise MeasurementError(f"expected {TOP_CODE - 1} transitions for the line, found {t.size}")
    k = np.arange(1, TOP_CODE)
    lsb = np.sum((k - k.mean()) * (t - t.mean())) / np.sum((k - k.mean()) ** 2)
    if lsb == 0:
        raise MeasurementError("transitions do not spread, fitted LSB is zero")
    return float(lsb), float(t.mean() - lsb * k.mean())


def linearity(levels):
    t = np.asarray(levels, dtype=float)
    if t.shape != (TOP_CODE,):
        raise MeasurementError(f"expected {TOP_CODE} transitions, found {t.size}")

    lsb, offset = line_fit(t[: TOP_CODE - 1])

    # DNL of codes 1..7
    width = np.diff(t)
    dnl = width / lsb - 1

    # endpoint INL of T1..T8
    k_all = np.arange(1, TOP_CODE + 1)
    lsb_endpoint = (t[-1] - t[0]) / (TOP_CODE - 1)
    if lsb_endpoint == 0:
        raise MeasurementError("first and last transitions coincide, endpoint LSB is zero")
    line = t[0] + lsb_endpoint * (k_all - 1)
    inl = (t - line) / lsb_endpoint

    return Linearity(
        lsb_ps=float(lsb),
        offset_ps=float(offset),
        dnl=dnl.tolist(),
        inl=inl.tolist(),
        worst_dnl=float(np.max(np.abs(dnl))),
        worst_inl=float(np.max(np.abs(inl))),
    )


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m eistak.measure",
        description="LSB, offset and worst DNL and INL of a converter record (dt_ps,code).",
    )
    parser.add_argument("record", help="CSV record with header dt_ps,code")
    arguments = parser.parse_args(argv)

    try:
        result = linearity(transitions(read_record(arguments.record)))
    except MeasurementError as error:
        print(f"eistak.measure: {arguments.record}: {error}", file=sys.stderr)
        return 1

    print(f"lsb_ps = {result.lsb_ps:.4f}")
    print(f"offset_ps = {result.offset_ps:.4f}")
    print(f"dnl_lsb = {result.worst_dnl:.4f}")
    print(f"inl_lsb = {result.worst_inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
