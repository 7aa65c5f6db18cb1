import argparse
import os
import sys
from pathlib import Path

import numpy as np

from eistak import measure, stimulus

THERM = [f"therm{k}" for k in range(8)]
TRIM = [f"trim{k}" for k in range(4)]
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
def within_neighbours(lookup, dt, code):
    """Whether code lies between the rising codes one step either side of dt."""
    near = [lookup[at] for at in (dt - STEP_PS, dt, dt + STEP_PS) if at in lookup]
    return bool(near) and min(near) <= code <= max(near)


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

    # A falling frame may read what the rising staircase reads up to one step
    # away, so the up and down transitions agree within one step.
    lookup = dict(rising)
    faults["history"] = sum(not within_neighbours(lookup, dt, code) for dt, code in falling)

    faults["short_pulse"] = 0
    faults["missing_stop"] = 0
    for frame, code in zip(frames, codes):
        if frame.kind == "short_pulse":
            near = [lookup[dt] for dt in (frame.dt_ps - STEP_PS, frame.dt_ps + STEP_PS) if dt in lookup]
            faults["short_pulse"] += not near or not min(near) <= code <= max(near)
        elif frame.kind in ("no_stop", "late_stop"):
            faults["missing_stop"] += code != 8
    return faults


# CODES FAULTS
def codes_faults(frames, codes, bubbles):
    """Counts of each kind of wrong code on the frames of code_intervals. Every count must be zero."""
    faults = {"bubble": sum(bubbles), "missing": 0, "repeated": 0, "out_of_order": 0,
              "below_zero": 0, "missing_stop": 0}
    middle = [code for _, code in sorted((frame.code, code) for frame, code in zip(frames, codes) if frame.kind == "code")]
    if len(middle) != 9:
        raise RecordError(f"{len(middle)} frames in the middle of a code, not 9")
    faults["missing"] = len(set(range(9)) - set(middle))
    faults["repeated"] = len(middle) - len(set(middle))
    faults["out_of_order"] = sum(higher <= lower for lower, higher in zip(middle, middle[1:]))
    for frame, code in zip(frames, codes):
        if frame.kind == "below_zero":
            faults["below_zero"] += code != 0
        elif frame.kind == "no_stop":
            faults["missing_stop"] += code != 8
    return faults


def print_codes(frames, codes, bubbles):
    for frame, code, bubble in zip(frames, codes, bubbles):
        name = f"code {frame.code}" if frame.kind == "code" else frame.kind.replace("_", " ")
        print(f"{name:<12} reads {code}" + ("  (not a thermometer code)" if bubble else ""))


# BENCH FIGURES
def frame_code_figures(frames, waves, vdd):
    """Code faults of frames that each must read one code."""
    codes, bubbles = read_codes(waves, frames, vdd)
    print_codes(frames, codes, bubbles)
    faults = codes_faults(frames, codes, bubbles)
    figures = {"code_faults": sum(faults.values())}
    figures.update({f"faults_{name}": count for name, count in faults.items()})
    return figures


def codes_figures(waves, vdd):
    return frame_code_figures(stimulus.codes_frames(), waves, vdd)


def main_figures(waves, vdd):
    frames = [frame for frame in stimulus.main_frames() if frame.kind != "calibration"]
    first = frames[0].start
    if logic_at(waves, "done", first, vdd) != 1:
        raise RecordError("the calibration had not finished when the test frames began")
    trim = trim_after(waves, first, vdd)
    print(f"trim {trim} after calibration")
    return {**frame_code_figures(frames, waves, vdd), "trim": trim}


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


# MAXIMUM STEP CHECK
STAGES = [f"xtop.s{k}" for k in range(1, 9)] + [f"xtop.xlines.p{k}" for k in range(1, 9)] + ["xtop.p9"]


def edge_times(waves, frames, vdd):
    """Each stage's first rising crossing of half the supply in each frame, from clka's own crossing."""
    time = waves["time"]
    times = []
    for frame in frames:
        window = (time >= frame.start) & (time <= frame.start + frame.high)
        index = np.nonzero(window)[0]
        if len(index) < 2:
            raise RecordError(f"no samples in the frame at {frame.start:.4e} s")
        row = []
        for name in ["clka"] + STAGES:
            level = waves[name][index]
            up = np.nonzero((level[:-1] < vdd / 2) & (level[1:] >= vdd / 2))[0]
            if len(up) == 0:
                raise RecordError(f"{name} never rises in the frame at {frame.start:.4e} s")
            k = index[up[0]]
            row.append(time[k] + (vdd / 2 - waves[name][k]) * (time[k + 1] - time[k])
                       / (waves[name][k + 1] - waves[name][k]))
        times.append(np.array(row[1:]) - row[0])
    return np.array(times) * 1e12


def step_figures(folder, vdd):
    """Largest move of an edge, and of a start stage against its stop stage, from the 1 ns pass."""
    frames = stimulus.step_frames()
    required = ["clka"] + STAGES
    edges = {step: edge_times(read_waves(folder / f"waves_{step}.txt", required), frames, vdd)
             for step in stimulus.STEP_MAX_STEPS}
    reference = edges[stimulus.STEP_MAX_STEPS[0]]
    figures = {}
    for step in stimulus.STEP_MAX_STEPS[1:]:
        shift = edges[step] - reference
        pair = shift[:, :8] - shift[:, 8:16]
        figures[f"edge_shift_{step}_ps"] = float(np.abs(shift).max())
        figures[f"pair_shift_{step}_ps"] = float(np.abs(pair).max())
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistak.frames")
    parser.add_argument("bench", choices=["function", "calibrate", "codes", "main", "step"])
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if arguments.folder is None or arguments.vdd is None:
        parser.error("needs --folder and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")

    try:
        if arguments.bench == "function":
            figures = function_figures(read_waves(arguments.folder / "waves.txt"), arguments.vdd)
        elif arguments.bench == "codes":
            figures = codes_figures(read_waves(arguments.folder / "waves.txt", THERM), arguments.vdd)
        elif arguments.bench == "main":
            figures = main_figures(read_waves(arguments.folder / "waves.txt"), arguments.vdd)
        elif arguments.bench == "step":
            figures = step_figures(arguments.folder, arguments.vdd)
        else:
            figures = calibrate_figures(read_waves(arguments.folder / "waves.txt"), arguments.vdd)
    except (RecordError, measure.MeasurementError) as error:
        print(f"eistak.frames: {arguments.bench}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
