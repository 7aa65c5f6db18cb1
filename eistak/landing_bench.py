import sys

from eistak import stimulus
from eistak.convert_bench import BenchError, open_converter
from eistak.frames import RecordError, print_figures
from eistak.spice import SpiceError, bench_arguments, cpu_seconds

KEEP_ONES = 6              # the FSM keeps a trial bit on six or more ones
TOP_CODE = 15
# The bias carries each conversion's kick into the next frame, so the reading
# that counts is the last of a few frames at the held code.
HELD_FRAMES = 3


# LANDING CHECK
def landing_faults(ones_at_landing, ones_above):
    """Readings of a settled 150 ps frame that disagree with the search's landing.

    ones_above is None where the landing is the top code and no code lies above it."""
    faults = int(ones_at_landing < KEEP_ONES)
    if ones_above is not None:
        faults += int(ones_above >= KEEP_ONES)
    return faults


def run(folder, environment, vdd):
    converter = open_converter(folder, environment, vdd)
    start = cpu_seconds()
    trim = converter.calibrate()
    print(f"calibration by the FSM: trim {trim}, {cpu_seconds() - start:.0f} s of CPU")

    frames = stimulus.held_calibration_frames(HELD_FRAMES)
    readings = {}
    for code in (trim, trim + 1):
        if code > TOP_CODE:
            continue
        readings[code] = converter.frames(code, frames)
        print(f"trim {code} held: ones of the {len(frames)} frames at {stimulus.CAL_DT_PS:g} ps  "
              + " ".join(str(ones) for ones in readings[code]))
    converter.session.close()

    at_landing = readings[trim][-1]
    above = readings[trim + 1][-1] if trim < TOP_CODE else None
    figures = {"trim": trim, "ones_at_landing": at_landing}
    if above is not None:
        figures["ones_above"] = above
    figures["faults"] = landing_faults(at_landing, above)
    figures["cpu_s"] = cpu_seconds()
    return figures


def main(argv=None):
    folder, vdd, environment = bench_arguments("python3 -m eistak.landing_bench", argv)
    try:
        figures = run(folder, environment, vdd)
    except (BenchError, SpiceError, RecordError) as error:
        print(f"eistak.landing_bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
