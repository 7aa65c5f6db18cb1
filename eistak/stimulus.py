import argparse
import random
import sys
from dataclasses import dataclass
from pathlib import Path

# TIMING
EDGE = 50e-12              # clka and clkb rise and fall times at the source
RESET_RELEASE = 1.0e-6     # rst_n held low from power-up
CLK_PERIOD = 20e-9

# CALIBRATION
# The FSM skips the frame in progress at reset release, so the first frame
# starts after it. The search decides one bit every two frames after a first
# discarded frame (DISCARD_FRAMES = 1), which is 9 frames, and one more is
# given as margin. The FSM clock runs until the spare frame has been sampled.
CAL_START = RESET_RELEASE + 0.2e-6
CAL_PERIOD = 250e-9
CAL_HIGH = 100e-9
CAL_DT_PS = 150.0
CAL_FRAMES = 10
CAL_END = CAL_START + CAL_FRAMES * CAL_PERIOD
CLK_START = RESET_RELEASE - 5 * CLK_PERIOD
CLK_STOP = CAL_END
WAKE_AT = 2e-9              # one clock pulse in reset, for d_cosim (clk_source)

# TEST FRAMES
# clka stays high 6 ns, which leaves 2 ns of margin over a conversion of 4 ns
# from clka rising to the capture strobe. The test frames start once done has
# risen and the stop-line bias has settled (calibrate bench). They come every
# 100 ns: each stage that fires kicks its line's bias, which on the drawn lines
# takes about 100 ns to recover, and at 12 ns a run of high codes slowed the
# start line by 2 ps a stage for the frames after it (doc/failures/bias-kick-history.md).
TEST_START = CAL_END + 0.1e-6
TEST_PERIOD = 100e-9
TEST_HIGH = 6e-9
READ_DELAY = 4e-9          # after clka falls, long after the capture strobe
POWER_PERIOD = 1e-6
POWER_HIGH = 500e-9
POWER_FRAMES = 10
POWER_SEED = 7
SHORT_PULSE = 2e-9
LATE_STOP = 200e-12        # clkb ahead of the clka fall in the late-stop frame
# The function staircase runs both ways on one 10 ps grid. Every code of at
# least 20 ps holds a frame each way, and the fine placing of transitions is
# the convert bench's.
FUNCTION_STEP_PS = 10
# 5 ps rather than 1 ps keeps the 23 runs of the convert bench inside CI's time,
# because every frame costs 8 to 11 s. Each transition is placed within 2.5 ps
# (0.1 LSB). Calibration puts transition 6 at 150 ps, so transition 8 lies
# below 230 ps for any LSB up to 40 ps.
CONVERT_STEP_PS = 5
CONVERT_LAST_PS = 230
LINES_START = 10e-9
LINES_PERIOD = 100e-9      # the bias recovers from each frame's kick, as in the converter benches
LINES_HIGH = 4.5e-9
LINES_ENABLE_AHEAD = 1e-9   # en_stop rises ahead of start
LINES_READ = 0.3e-9        # after the stop edge has left P9
LINES_STEP_PS = 4          # 0.16 LSB of the drawn lines' 25 ps at the code-8 currents
LINES_LAST_PS = 280

# OPTION CHECK AT A FIXED TRIM CODE
# Fine windows (centre, half width, step, in ps) around transitions 1 to 8 of
# the converter at trim code 6 and tt. A transition moves by up to 0.5 ps with
# the codes of the frames before it, so the windows are 1 ps wide on each side
# of the places found so far. A transition that leaves its window fails the
# check, and the windows must then be placed again.
CHECK_TRIM = 6
CHECK_START = 50e-9
CHECK_WINDOWS_PS = (
    (20.5, 1.0, 0.1),
    (48.6, 1.0, 0.1),
    (72.2, 1.0, 0.1),
    (96.6, 1.0, 0.1),
    (123.0, 1.0, 0.1),
    (149.0, 1.0, 0.1),
    (175.1, 1.0, 0.1),
    (202.1, 1.0, 0.1),
)


@dataclass(frozen=True)
class Frame:
    start: float
    high: float
    dt_ps: float | None        # None: no clkb edge in this frame
    kind: str
    clkb_width: float | None = None   # None: clkb stays high until clka falls

    @property
    def read(self):
        return self.start + self.high + READ_DELAY


def calibration_frames():
    return [Frame(CAL_START + n * CAL_PERIOD, CAL_HIGH, CAL_DT_PS, "calibration") for n in range(CAL_FRAMES)]


def staircase(first_ps, last_ps, step_ps):
    count = int(round((last_ps - first_ps) / step_ps)) + 1
    return [first_ps + n * step_ps for n in range(count)]


def test_frames(intervals):
    frames = []
    for dt_ps, kind, width in intervals:
        frames.append(Frame(TEST_START + len(frames) * TEST_PERIOD, TEST_HIGH, dt_ps, kind, width))
    return frames


def function_frames():
    rising = [(dt, "rising", None) for dt in staircase(-10, 250, FUNCTION_STEP_PS)]
    falling = [(dt, "falling", None) for dt in staircase(250, -10, -FUNCTION_STEP_PS)]
    special = [
        (100.0, "short_pulse", SHORT_PULSE),
        (-10.0, "clear", None),
        (None, "no_stop", None),
        (-10.0, "clear", None),
        (TEST_HIGH * 1e12 - LATE_STOP * 1e12, "late_stop", None),
    ]
    return calibration_frames() + test_frames(rising + falling + special)


def convert_frames():
    return calibration_frames() + test_frames([(dt, "rising", None) for dt in staircase(-10, CONVERT_LAST_PS, CONVERT_STEP_PS)])


def check_frames():
    frames = []
    for centre, half_width, step in CHECK_WINDOWS_PS:
        for dt in staircase(centre - half_width, centre + half_width, step):
            start = CHECK_START + len(frames) * TEST_PERIOD
            frames.append(Frame(start, TEST_HIGH, round(dt, 3), "check"))
    return frames


def power_frames():
    draw = random.Random(POWER_SEED)
    start = TEST_START
    frames = []
    for n in range(POWER_FRAMES):
        frames.append(Frame(start + n * POWER_PERIOD, POWER_HIGH, round(draw.uniform(0, 200), 1), "power"))
    return calibration_frames() + frames


def lines_frames():
    intervals = staircase(-10, LINES_LAST_PS, LINES_STEP_PS)
    return [Frame(LINES_START + n * LINES_PERIOD, LINES_HIGH, dt, "rising") for n, dt in enumerate(intervals)]


BENCHES = {
    "function": function_frames,
    "convert": convert_frames,
    "calibrate": calibration_frames,
    "power": power_frames,
    "check": check_frames,
}


def frames_of(bench):
    try:
        return BENCHES[bench]()
    except KeyError:
        raise SystemExit(f"eistak.stimulus: no bench {bench!r}") from None


def end_time(bench, frames):
    if bench == "power":
        return frames[-1].start + POWER_PERIOD
    if bench == "calibrate":
        return TEST_START
    return frames[-1].read + 1e-9


def power_window(frames):
    measured = [frame for frame in frames if frame.kind == "power"]
    return measured[0].start, measured[-1].start + POWER_PERIOD


# PIECEWISE-LINEAR SOURCES
def pwl(points):
    text = " ".join(f"{time:.10e} {level}" for time, level in points)
    return "pwl(" + text + ")"


def clka_points(frames):
    points = [(0.0, "0")]
    for frame in frames:
        points += [(frame.start, "0"), (frame.start + EDGE, "{vdd}"),
                   (frame.start + frame.high, "{vdd}"), (frame.start + frame.high + EDGE, "0")]
    return points


def clkb_points(frames):
    points = [(0.0, "0")]
    for frame in frames:
        if frame.dt_ps is None:
            continue
        rise = frame.start + frame.dt_ps * 1e-12
        fall = rise + frame.clkb_width if frame.clkb_width else frame.start + frame.high
        points += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    return points


def clk_source(bench, frames):
    # The calibration clock runs only around the search, as in the system. The
    # FSM needs no clock edge while rst_n holds it, but d_cosim evaluates the
    # FSM only on an input event, so its outputs would read 0 until the first
    # one. A single clock pulse shortly after power-up, while rst_n is low,
    # makes it evaluate the asynchronous reset, and trim reads 1000 from then
    # on as the RTL gives on silicon. The two sources add and never overlap.
    cycles = int((CLK_STOP - CLK_START) / CLK_PERIOD)
    return (f"Vclk clk clk_wake pulse(0 {{vdd}} {CLK_START:.4e} 100p 100p {CLK_PERIOD / 2 - 100e-12:.4e} "
            f"{CLK_PERIOD:.4e} {cycles})\n"
            f"Vclk_wake clk_wake 0 pulse(0 {{vdd}} {WAKE_AT:.4e} 100p 100p {CLK_PERIOD / 2 - 100e-12:.4e} "
            f"{CLK_PERIOD:.4e} 1)")


def include_text(bench):
    frames = frames_of(bench)
    lines = [
        f"* Written by eistak.stimulus for the {bench} bench; do not edit.",
        f".param tstop={end_time(bench, frames):.10e}",
        f"Vclka clka_source 0 {pwl(clka_points(frames))}",
        f"Vclkb clkb_source 0 {pwl(clkb_points(frames))}",
    ]
    if bench == "check":
        for bit in range(4):
            level = "{vdd}" if CHECK_TRIM >> bit & 1 else "0"
            lines.append(f"Vtrim{bit} trim{bit} 0 {level}")
    else:
        lines.append(f"Vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 1e-9:.4e} {{vdd}})")
        lines.append(clk_source(bench, frames))
    if bench == "power":
        start, stop = power_window(frames)
        lines.append(f".param power_from={start:.7e} power_to={stop:.7e}")
    return "\n".join(lines) + "\n"


def enable_points(frames):
    points = [(0.0, "0")]
    for frame in frames:
        rise = frame.start - LINES_ENABLE_AHEAD
        fall = frame.start + frame.high
        points += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    return points


def lines_include_text():
    frames = lines_frames()
    lines = [
        "* Written by eistak.stimulus for the lines bench; do not edit.",
        f".param tstop={frames[-1].start + LINES_PERIOD:.10e}",
        f"Vstart start_source 0 {pwl(clka_points(frames))}",
        f"Vstop stop_source 0 {pwl(clkb_points(frames))}",
        f"Venable enable_source 0 {pwl(enable_points(frames))}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistak.stimulus")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (arguments.folder / f"{bench}.inc").write_text(include_text(bench))
    (arguments.folder / "lines.inc").write_text(lines_include_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
