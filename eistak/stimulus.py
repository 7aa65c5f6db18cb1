import argparse
import random
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# TIMING
EDGE = 50e-12              # clka and clkb rise and fall times at the source
# rst_n is held low from power-up until the start bias, with its 1.7 pF of
# decoupling fed by 0.5 uA, has settled (12.9 us at ff in the power-up deck).
RESET_RELEASE = 15.0e-6
# Every converter bench but the calibrate bench starts from the operating
# point with the supply at DC, where the start bias has already settled. Its
# trim reads 0 there and 1000 from the FSM's first clock pulse on, and vbn2
# is within 0.1 code of its value at 1000 within 0.9 us at every corner, so
# rst_n is released after 2 us. The frames and clock of those benches come
# OP_SHIFT earlier than those of the calibrate bench.
OP_RESET_RELEASE = 2.0e-6
OP_SHIFT = OP_RESET_RELEASE - RESET_RELEASE
CLK_PERIOD = 20e-9

# CALIBRATION
# The FSM skips the frame in progress at reset release, so the first frame
# starts after it and decides the top bit. Each later bit waits at least
# 900 ns after its trim move, which comes 110 ns to 150 ns into a frame, so
# at 550 ns frames one frame is discarded and the next decides 950 ns to
# 990 ns after the move. The search takes 7 frames, and one more is given as
# margin. The FSM clock runs until the spare frame has been sampled.
CAL_START = RESET_RELEASE + 0.1e-6
CAL_PERIOD = 550e-9
CAL_HIGH = 50e-9
CAL_DT_PS = 150.0
CAL_FRAMES = 8
CAL_END = CAL_START + CAL_FRAMES * CAL_PERIOD
CLK_START = RESET_RELEASE - 5 * CLK_PERIOD
CLK_STOP = CAL_END
WAKE_AT = 2e-9              # one clock pulse in reset, for d_cosim (clock_points)

# TEST FRAMES
# clka stays high 6 ns, which leaves 2 ns of margin over a conversion of 4 ns
# from clka rising to the capture strobe. The test frames start once done has
# risen and the stop-line bias has settled (calibrate bench). They come every
# 100 ns: each stage that fires kicks its line's bias, which on the drawn lines
# takes about 100 ns to recover, and at 12 ns a run of high codes slowed the
# start line by 2 ps a stage for the frames after it (failure note: Bias kick carried from frame to frame).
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
# The function staircase rises on a 10 ps grid, so every code of at least
# 10 ps holds a frame, and falls every 20 ps on the same grid. Each falling
# frame is compared with the rising frames one step either side of it. The
# fine placing of transitions is the convert bench's.
FUNCTION_STEP_PS = 10
FALLING_STEP_PS = 20
LINES_ENABLE_AHEAD = 1e-9   # en_stop rises ahead of start
LINES_READ = 0.3e-9        # after the stop edge has left P9

# FIXED-TRIM BENCHES
# The trim comes from DC sources at the code on which the FSM lands at each
# corner in the convert and landing benches without device bypass, with each
# bit decided at least 900 ns after the trim move before it (extracted lines,
# bias buses over the rails, start bias decoupled, nine base units on the stop
# line, stop gate enabled from ca6), so the bias is settled from the operating
# point on. Corners are told apart by the supply.
FIXED_START = 50e-9
LANDING_TRIM = {"tt": 4, "ss": 4, "ff": 4}
CORNER_VDD = {"tt": 1.8, "ss": 1.7, "ff": 1.9}
# Middle of codes 0 to 8 at the landing trim, from the transitions that those
# convert runs placed within 0.5 ps at that trim: code k halfway between
# transitions k and k + 1, code 0 half an LSB below transition 1 and code 8
# half an LSB above transition 8, each rounded to 0.5 ps. Every frame lies at
# least 10.5 ps inside its code.
CODE_MIDDLE_PS = {
    "tt": (-2.0, 24.5, 51.5, 76.5, 101.0, 126.0, 151.5, 177.0, 203.0),
    "ss": (-6.5, 22.5, 51.0, 77.5, 103.0, 129.0, 155.5, 182.0, 209.0),
    "ff": (4.0, 28.5, 53.0, 76.5, 99.5, 122.5, 146.0, 170.0, 194.5),
}
BELOW_ZERO_PS = -10.0
# Free frames for the maximum-step check: clkb lags by more than eight LSB, so
# both edges run the whole line. Three frames have the calibration's shape and
# four the test frames' shape, so both kinds of idle time are crossed.
STEP_DT_PS = 300.0
STEP_MAX_STEPS = ("1n", "5n", "10n")


@dataclass(frozen=True)
class Frame:
    start: float
    high: float
    dt_ps: float | dict | None      # None: no clkb edge; a dict gives it by corner
    kind: str
    clkb_width: float | None = None   # None: clkb stays high until clka falls
    code: int | None = None           # the code that the frame must read

    @property
    def read(self):
        return self.start + self.high + READ_DELAY


def calibration_frames():
    return [Frame(CAL_START + n * CAL_PERIOD, CAL_HIGH, CAL_DT_PS, "calibration") for n in range(CAL_FRAMES)]


def from_operating_point(frames):
    return [replace(frame, start=frame.start + OP_SHIFT) for frame in frames]


def search_frames():
    """The calibration frames of a bench that starts from the operating point."""
    return from_operating_point(calibration_frames())


def staircase(first_ps, last_ps, step_ps):
    count = int(round((last_ps - first_ps) / step_ps)) + 1
    return [first_ps + n * step_ps for n in range(count)]


def test_frames(intervals, start=TEST_START):
    return [Frame(start + n * TEST_PERIOD, TEST_HIGH, *interval) for n, interval in enumerate(intervals)]


def function_frames():
    # Each special frame reads a code other than the frame before it, so a
    # code held over from that frame cannot pass.
    rising = [(dt, "rising") for dt in staircase(-10, 250, FUNCTION_STEP_PS)]
    falling = [(dt, "falling") for dt in staircase(250, -10, -FALLING_STEP_PS)]
    special = [
        (None, "no_stop"),
        (100.0, "short_pulse", SHORT_PULSE),
        (TEST_HIGH * 1e12 - LATE_STOP * 1e12, "late_stop"),
    ]
    return from_operating_point(calibration_frames() + test_frames(rising + falling + special))


def code_intervals():
    """A frame without a stop edge, one below zero, then one in the middle of every code from 8 down.

    Every frame reads a code other than the frame before it, and code 0 comes
    after code 1, as on a staircase, rather than after a full-line kick."""
    middles = [{corner: CODE_MIDDLE_PS[corner][code] for corner in CORNER_VDD} for code in range(9)]
    return ([(None, "no_stop", None, 8), (BELOW_ZERO_PS, "below_zero", None, 0)]
            + [(middles[code], "code", None, code) for code in reversed(range(9))])


def codes_frames():
    return test_frames(code_intervals(), start=FIXED_START)


def main_frames():
    return from_operating_point(calibration_frames() + test_frames(code_intervals()))


def held_calibration_frames(count, dt_ps=CAL_DT_PS):
    """Frames of the calibration's shape from FIXED_START, for a bench that holds the trim."""
    return [Frame(FIXED_START + n * CAL_PERIOD, CAL_HIGH, dt_ps, "calibration") for n in range(count)]


def step_frames():
    calibration = held_calibration_frames(3, STEP_DT_PS)
    test = test_frames([(STEP_DT_PS, "free")] * 4, start=FIXED_START + 3 * CAL_PERIOD)
    return calibration + test


def power_frames():
    draw = random.Random(POWER_SEED)
    start = TEST_START
    frames = []
    for n in range(POWER_FRAMES):
        frames.append(Frame(start + n * POWER_PERIOD, POWER_HIGH, round(draw.uniform(0, 200), 1), "power"))
    return from_operating_point(calibration_frames() + frames)


BENCHES = {
    "function": function_frames,
    "calibrate": calibration_frames,
    "power": power_frames,
    "codes": codes_frames,
    "main": main_frames,
    "step": step_frames,
    "search": search_frames,
}
FIXED_TRIM_BENCHES = ("codes", "step")
OPERATING_POINT_BENCHES = ("function", "power", "main", "search")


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
    text = " ".join(f"{time if isinstance(time, str) else format(time, '.10e')} {level}" for time, level in points)
    return "pwl(" + text + ")"


def by_corner(values):
    """A brace expression that picks a corner's value by the supply of the run."""
    return f"(vdd < 1.75 ? {values['ss']:g} : vdd > 1.85 ? {values['ff']:g} : {values['tt']:g})"


def shifted(time, dt_ps):
    if isinstance(dt_ps, dict):
        return f"{{{time:.10e} + {by_corner(dt_ps)} * 1e-12}}"
    return time + dt_ps * 1e-12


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
        rise = shifted(frame.start, frame.dt_ps)
        after_rise = shifted(frame.start + EDGE, frame.dt_ps)
        if frame.clkb_width:
            fall = shifted(frame.start + frame.clkb_width, frame.dt_ps)
            after_fall = shifted(frame.start + frame.clkb_width + EDGE, frame.dt_ps)
        else:
            fall, after_fall = frame.start + frame.high, frame.start + frame.high + EDGE
        points += [(rise, "0"), (after_rise, "{vdd}"), (fall, "{vdd}"), (after_fall, "0")]
    return points


def clock_points(shift=0.0):
    # The calibration clock runs only around the search, as in the system. The
    # FSM needs no clock edge while rst_n holds it, but d_cosim evaluates the
    # FSM only on an input event, so its outputs would read 0 until the first
    # one. A single clock pulse shortly after power-up, while rst_n is low,
    # makes it evaluate the asynchronous reset, and trim reads 1000 from then
    # on as the RTL gives on silicon.
    cycles = int((CLK_STOP - CLK_START) / CLK_PERIOD)
    rises = [WAKE_AT] + [shift + CLK_START + n * CLK_PERIOD for n in range(cycles)]
    points = [(0.0, "0s")]
    for rise in rises:
        points += [(rise, "1s"), (rise + CLK_PERIOD / 2, "0s")]
    return points


def clock_text(shift=0.0):
    return "".join(f"{time:.6e} {state}\n" for time, state in clock_points(shift))


def clock_file(bench):
    return "clock_op.txt" if bench in OPERATING_POINT_BENCHES else "clock.txt"


def clk_source(bench):
    # A digital source drives the FSM's clock input directly, so its edges are
    # events of the FSM alone and no breakpoints of the analog solver.
    return ("aclk [cal_clk] tdc_cal_clock\n"
            f'.model tdc_cal_clock d_source(input_file="$ROOT/build/stim/{clock_file(bench)}")')


def include_text(bench):
    frames = frames_of(bench)
    lines = [
        f"* Written by eistak.stimulus for the {bench} bench; do not edit.",
        f".param tstop={end_time(bench, frames):.10e}",
        f"Vclka clka_source 0 {pwl(clka_points(frames))}",
        f"Vclkb clkb_source 0 {pwl(clkb_points(frames))}",
    ]
    if bench in FIXED_TRIM_BENCHES:
        lines.append(f".param trim_code={{{by_corner(LANDING_TRIM)}}}")
        for bit in range(4):
            lines.append(f"Vtrim{bit} trim{bit} 0 {{vdd * (floor(trim_code / {2 ** bit}) - 2 * floor(trim_code / {2 ** (bit + 1)}))}}")
    else:
        release = OP_RESET_RELEASE if bench in OPERATING_POINT_BENCHES else RESET_RELEASE
        lines.append(f"Vrst rst_n 0 pwl(0 0 {release:.4e} 0 {release + 1e-9:.4e} {{vdd}})")
        lines.append(clk_source(bench))
    if bench == "power":
        start, stop = power_window(frames)
        lines.append(f".param power_from={start:.7e} power_to={stop:.7e}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistak.stimulus")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (arguments.folder / f"{bench}.inc").write_text(include_text(bench))
    (arguments.folder / "clock.txt").write_text(clock_text())
    (arguments.folder / "clock_op.txt").write_text(clock_text(OP_SHIFT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
