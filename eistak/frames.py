import argparse
import os
import sys
from pathlib import Path

import numpy as np

from eistak import measure, stimulus

THERM = [f"therm{k}" for k in range(8)]
TRIM = [f"trim{k}" for k in range(4)]
LINES = [f"s{k}" for k in range(1, 9)] + ["p9"]
STEP_PS = float(stimulus.FUNCTION_STEP_PS)
# A quarter of the smallest trim step of vbn2 (about 5 mV a step at tt).
BIAS_TOLERANCE = 1e-3


class RecordError(RuntimeError):
    pass


# WAVEFORM RECORD
def read_waves(path, required=tuple(THERM + TRIM + ["done"])):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise RecordError(f"{path}: no header line of vector names")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise RecordError(f"{path}: the table does not match its {len(names)} names")
    missing = [name for name in required if name not in names]
    if missing:
        raise RecordError(f"{path}: no vector {', '.join(missing)}")
    return {name: table[:, column] for column, name in enumerate(names)}


def logic_at(waves, name, time, vdd):
    if time > waves["time"][-1]:
        raise RecordError(f"the run ends at {waves['time'][-1]:.4e} s, before the read at {time:.4e} s")
    level = float(np.interp(time, waves["time"], waves[name]))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise RecordError(f"{name} is {level:.3f} V at {time:.4e} s, neither low nor high")
    return int(level > vdd / 2)


def read_codes(waves, frames, vdd):
    """The therm word of each frame, as the number of ones, and whether it is a true thermometer code."""
    codes, bubbles = [], []
    for frame in frames:
        bits = [logic_at(waves, name, frame.read, vdd) for name in THERM]
        ones = sum(bits)
        codes.append(ones)
        bubbles.append(bits != [1] * ones + [0] * (8 - ones))
    return codes, bubbles


def trim_after(waves, time, vdd):
    return sum(logic_at(waves, name, time, vdd) << k for k, name in enumerate(TRIM))


# FUNCTION FAULTS
def staircase_transitions(intervals, codes):
    samples = list(zip(intervals, codes))
    try:
        return measure.transitions(samples)
    except measure.MeasurementError:
        return None


def function_faults(frames, codes, bubbles):
    """Counts of each kind of wrong code. Every count must be zero."""
    faults = {"bubble": sum(bubbles)}
    rising = [(frame.dt_ps, code) for frame, code in zip(frames, codes) if frame.kind == "rising"]
    falling = [(frame.dt_ps, code) for frame, code in zip(frames, codes) if frame.kind == "falling"]

    rising_codes = [code for _, code in rising]
    faults["missing"] = len(set(range(9)) - set(rising_codes))
    faults["out_of_order"] = sum(later < earlier for earlier, later in zip(rising_codes, rising_codes[1:]))
    falling_codes = [code for _, code in falling]
    faults["out_of_order"] += sum(later > earlier for earlier, later in zip(falling_codes, falling_codes[1:]))
    faults["below_zero"] = sum(code != 0 for dt, code in rising + falling if dt <= -10)

    up = staircase_transitions(*zip(*rising))
    down = staircase_transitions(*zip(*falling))
    if up is None or down is None:
        faults["history"] = 8
    else:
        faults["history"] = sum(abs(a - b) > STEP_PS for a, b in zip(up, down))

    lookup = dict(rising)
    faults["short_pulse"] = 0
    faults["missing_stop"] = 0
    for frame, code in zip(frames, codes):
        if frame.kind == "short_pulse":
            near = [lookup[dt] for dt in (frame.dt_ps - STEP_PS, frame.dt_ps + STEP_PS) if dt in lookup]
            faults["short_pulse"] += not near or not min(near) <= code <= max(near)
        elif frame.kind in ("no_stop", "late_stop"):
            faults["missing_stop"] += code != 8
    return faults


# BENCH FIGURES
def function_figures(waves, vdd):
    frames = [frame for frame in stimulus.function_frames() if frame.kind != "calibration"]
    first = frames[0].start
    if logic_at(waves, "done", first, vdd) != 1:
        return {"code_faults": 99, "done": 0}
    codes, bubbles = read_codes(waves, frames, vdd)
    faults = function_faults(frames, codes, bubbles)
    rising = [(frame.dt_ps, code) for frame, code in zip(frames, codes) if frame.kind == "rising"]
    print("rising staircase, dt_ps:code  " + " ".join(f"{dt:g}:{code}" for dt, code in rising))
    figures = {"code_faults": sum(faults.values()), "done": 1, "trim": trim_after(waves, first, vdd)}
    try:
        figures["staircase_lsb_ps"] = measure.linearity(measure.transitions(rising)).lsb_ps
    except measure.MeasurementError:
        pass
    figures.update({f"faults_{name}": count for name, count in faults.items()})
    return figures


def convert_figures(waves, vdd, folder):
    frames = [frame for frame in stimulus.convert_frames() if frame.kind != "calibration"]
    first = frames[0].start
    if logic_at(waves, "done", first, vdd) != 1:
        raise RecordError("the calibration had not finished when the staircase began")
    codes, bubbles = read_codes(waves, frames, vdd)
    record = folder / "record.csv"
    record.write_text("dt_ps,code\n" + "".join(f"{frame.dt_ps:g},{code}\n" for frame, code in zip(frames, codes)))
    result = measure.linearity(measure.transitions(measure.read_record(record)))
    return {"lsb_ps": result.lsb_ps, "dnl_lsb": result.worst_dnl, "inl_lsb": result.worst_inl,
            "offset_ps": result.offset_ps, "trim": trim_after(waves, first, vdd), "bubbles": sum(bubbles)}


def calibrate_figures(waves, vdd):
    """Reset release to the last of done and a settled stop-line bias."""
    time, done = waves["time"], waves["done"]
    if "xtop.vbn2" not in waves:
        raise RecordError("no vector xtop.vbn2")
    rises = np.nonzero((done[1:] > vdd / 2) & (done[:-1] <= vdd / 2))[0]
    if len(rises) == 0:
        raise RecordError("done never rose")
    done_at = float(time[rises[0] + 1])

    # Idle samples only, between the line reset and the next clka edge, so
    # that the kick of a conversion in progress is not taken for settling.
    frames = stimulus.calibration_frames()
    idle = np.zeros(len(time), dtype=bool)
    for frame, following in zip(frames, frames[1:]):
        idle |= (time > frame.start + frame.high + 20e-9) & (time < following.start)
    idle |= time > frames[-1].start + frames[-1].high + 20e-9
    idle &= time > stimulus.RESET_RELEASE
    bias = waves["xtop.vbn2"]
    final = bias[idle][-1]
    outside = np.nonzero(idle & (np.abs(bias - final) > BIAS_TOLERANCE))[0]
    settled_at = float(time[outside[-1]]) if len(outside) else stimulus.RESET_RELEASE
    return {
        "settle_us": (max(done_at, settled_at) - stimulus.RESET_RELEASE) * 1e6,
        "done_us": (done_at - stimulus.RESET_RELEASE) * 1e6,
        "bias_settle_us": (settled_at - stimulus.RESET_RELEASE) * 1e6,
        "trim": trim_after(waves, time[-1], vdd),
    }


def window_transitions(frames, codes):
    """Transition k from the window of frames around it, by counting the frames below code k."""
    levels = []
    for k, (centre, half_width, _) in enumerate(stimulus.CHECK_WINDOWS_PS, start=1):
        window = [(frame.dt_ps, code) for frame, code in zip(frames, codes)
                  if abs(frame.dt_ps - centre) <= half_width + 1e-6]
        dt = [sample[0] for sample in window]
        below = sum(code < k for _, code in window)
        if any(not k - 1 <= code <= k for _, code in window):
            raise RecordError(f"a code outside {k - 1} and {k} in the window around {centre:g} ps")
        if below in (0, len(window)):
            raise RecordError(f"transition {k} is outside its window around {centre:g} ps")
        levels.append((dt[below - 1] + dt[below]) / 2)
    return levels


def check_figures(folder, vdd):
    """Largest shift of a transition between the options of the configuration and the reference options."""
    frames = stimulus.check_frames()
    levels = {}
    for name in ("waves.txt", "waves_reference.txt"):
        codes, bubbles = read_codes(read_waves(folder / name, THERM), frames, vdd)
        if any(bubbles):
            raise RecordError(f"{name}: {sum(bubbles)} frames read a code that is not a thermometer code")
        levels[name] = window_transitions(frames, codes)
    shifts = [a - b for a, b in zip(levels["waves.txt"], levels["waves_reference.txt"])]
    for k, (level, reference) in enumerate(zip(levels["waves.txt"], levels["waves_reference.txt"]), start=1):
        print(f"transition {k}: {level:.2f} ps, reference {reference:.2f} ps")
    return {"shift_ps": max(abs(shift) for shift in shifts)}


def lines_figures(waves, vdd, folder):
    """Codes of the lines alone, each read a fixed time after the stop edge has left P9.

    A start stage stopped part-way is counted as the hold latch would take it,
    high above half the supply."""
    time, p9 = waves["time"], waves["p9"]
    samples, bubbles = [], 0
    for frame in stimulus.lines_frames():
        if np.interp(frame.start, time, p9) > vdd / 2:
            raise RecordError(f"P9 had not reset when the frame at {frame.start:.4e} s began")
        high = np.nonzero((time > frame.start) & (time < frame.start + frame.high) & (p9 > vdd / 2))[0]
        if len(high) == 0:
            raise RecordError(f"the stop edge of the frame at {frame.start:.4e} s never left P9")
        n = high[0]
        passed = time[n - 1] + (vdd / 2 - p9[n - 1]) * (time[n] - time[n - 1]) / (p9[n] - p9[n - 1])
        read = passed + stimulus.LINES_READ
        if read > time[-1]:
            raise RecordError(f"the run ends at {time[-1]:.4e} s, before the read at {read:.4e} s")
        bits = [int(np.interp(read, time, waves[f"s{k}"]) > vdd / 2) for k in range(1, 9)]
        ones = sum(bits)
        bubbles += bits != [1] * ones + [0] * (8 - ones)
        samples.append((frame.dt_ps, ones))
    record = folder / "record.csv"
    record.write_text("dt_ps,code\n" + "".join(f"{dt:g},{code}\n" for dt, code in samples))
    print("staircase, dt_ps:code  " + " ".join(f"{dt:g}:{code}" for dt, code in samples))
    result = measure.linearity(measure.transitions(measure.read_record(record)))
    print("dnl of codes 1 to 7, LSB  " + " ".join(f"{value:.3f}" for value in result.dnl))
    return {"dnl_lsb": result.worst_dnl, "lsb_ps": result.lsb_ps, "offset_ps": result.offset_ps,
            "inl_lsb": result.worst_inl, "bubbles": bubbles}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistak.frames")
    parser.add_argument("bench", choices=["function", "convert", "calibrate", "check", "lines"])
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if arguments.folder is None or arguments.vdd is None:
        parser.error("needs --folder and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")

    try:
        if arguments.bench == "check":
            figures = check_figures(arguments.folder, arguments.vdd)
        elif arguments.bench == "lines":
            figures = lines_figures(read_waves(arguments.folder / "waves.txt", LINES), arguments.vdd, arguments.folder)
        elif arguments.bench == "function":
            figures = function_figures(read_waves(arguments.folder / "waves.txt"), arguments.vdd)
        elif arguments.bench == "calibrate":
            figures = calibrate_figures(read_waves(arguments.folder / "waves.txt"), arguments.vdd)
        else:
            figures = convert_figures(read_waves(arguments.folder / "waves.txt"), arguments.vdd, arguments.folder)
    except (RecordError, measure.MeasurementError) as error:
        print(f"eistak.frames: {arguments.bench}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
