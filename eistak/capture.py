import argparse
import os
import sys
from pathlib import Path

import numpy as np

from eistak import measure
from eistak.frames import THERM, RecordError, print_figures, read_codes, read_waves

# FRAMES
# The same numbers as the .param line and the clock sources of benches/capture.sp.
FIRST_START = 2e-6
PERIOD = 12e-9
HIGH = 6e-9
FIRST_DT_PS = 100.0
STEP_PS = 2.0
FRAMES = 70
READ_DELAY = 4e-9

STAGES = (5, 6, 7, 8)
FREE_POINTS = 10


class Frame:
    def __init__(self, index):
        self.start = FIRST_START + index * PERIOD
        self.dt_ps = FIRST_DT_PS + index * STEP_PS
        self.read = self.start + HIGH + READ_DELAY


def rise_time(time, level, threshold, start, stop):
    """First upward crossing of threshold in [start, stop], or None."""
    window = (time >= start) & (time <= stop)
    index = np.nonzero(window)[0]
    if len(index) < 2:
        raise RecordError(f"no samples between {start:.4e} s and {stop:.4e} s")
    v = level[index]
    up = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    if len(up) == 0:
        return None
    k = index[up[0]]
    return float(time[k] + (threshold - level[k]) * (time[k + 1] - time[k]) / (level[k + 1] - level[k]))


def fall_time(time, level, threshold, start, stop):
    crossing = rise_time(time, -level, -threshold, start, stop)
    return crossing


# SOFT CLOSE
def soft_close_points(waves, frames, vdd):
    """(margin_ps, delay_ps) of start stages 5 to 8: the time from a stage's input
    rising to its partner's qn falling, against the stage's own delay."""
    time = waves["time"]
    half = vdd / 2
    points = []
    for frame in frames:
        stop = frame.start + HIGH
        for k in STAGES:
            into = rise_time(time, waves[f"xtop.s{k - 1}"], half, frame.start, stop)
            out = rise_time(time, waves[f"xtop.s{k}"], half, frame.start, stop)
            close = fall_time(time, waves[f"xtop.xlines.pn{k}"], half, frame.start, stop)
            if into is None or out is None or close is None:
                continue
            points.append(((close - into) * 1e12, (out - into) * 1e12))
    return points


def capture_figures(waves, vdd, folder):
    frames = [Frame(index) for index in range(FRAMES)]
    codes, bubbles = read_codes(waves, frames, vdd)
    samples = [(frame.dt_ps, code) for frame, code in zip(frames, codes)]
    levels = measure.transitions(samples, codes=range(5, 9))
    lsb = (levels[-1] - levels[0]) / 3
    width = [(high - low) / lsb for low, high in zip(levels, levels[1:])]   # codes 5, 6, 7 in LSB

    # strobe against S8, in the first frame that reads 8
    time = waves["time"]
    over = next((frame for frame, code in zip(frames, codes) if code == 8), None)
    if over is None:
        raise RecordError("no frame reads 8")
    s8 = rise_time(time, waves["xtop.s8"], vdd / 2, over.start, over.start + HIGH)
    strobe = rise_time(time, waves["xtop.strobe"], vdd / 2, over.start, over.start + HIGH)
    if s8 is None or strobe is None:
        raise RecordError("s8 or the strobe does not rise in the first frame that reads 8")

    points = soft_close_points(waves, frames, vdd)
    if not points:
        raise RecordError("no stage both passed and was closed in any frame")
    with open(folder / "softclose.csv", "w") as table:
        table.write("margin_ps,delay_ps\n")
        table.writelines(f"{margin:.2f},{delay:.2f}\n" for margin, delay in sorted(points))
    margin = np.array([m for m, _ in points])
    delay = np.array([d for _, d in points])
    if len(points) < 2 * FREE_POINTS:
        raise RecordError(f"only {len(points)} stages both passed and were closed")
    free = delay[np.argsort(margin)[-FREE_POINTS:]]
    for low, high in ((100, 110), (110, 120), (120, 140), (140, 170), (170, 250)):
        chosen = delay[(margin >= low) & (margin < high)]
        if len(chosen):
            print(f"soft close, margin {low} to {high} ps: delay {chosen.mean():.1f} ps over {len(chosen)} points")

    return {
        "lsb_ps": lsb,
        "soft_close_margin_ps": float(margin[delay > 1.1 * free.mean()].max()),
        "width5_lsb": width[0],
        "width6_lsb": width[1],
        "width7_lsb": width[2],
        "code7_shift_lsb": abs(width[2] - (width[0] + width[1]) / 2),
        "strobe_after_s8_ps": (strobe - s8) * 1e12,
        "free_delay_ps": float(free.mean()),
        "bubbles": sum(bubbles),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistak.capture")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if arguments.folder is None or arguments.vdd is None:
        parser.error("needs --folder and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")
    required = THERM + ["xtop.s4", "xtop.s5", "xtop.s6", "xtop.s7", "xtop.s8", "xtop.strobe"] + [
        f"xtop.xlines.pn{k}" for k in STAGES]
    try:
        waves = read_waves(arguments.folder / "waves.txt", required)
        figures = capture_figures(waves, arguments.vdd, arguments.folder)
    except (RecordError, measure.MeasurementError) as error:
        print(f"eistak.capture: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
