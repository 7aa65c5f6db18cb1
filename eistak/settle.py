import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eistak import frames

# TRIM SEQUENCE
# Every SAR trial move appears at least once (8 to 12 or 4, then 2 codes,
# then 1 code, each way), 4-code moves also at both ends of the range, and
# the two reset moves 15 to 8 and 0 to 8. benches/settle.sp holds the sources
# that trim_sources() writes from it.
CODES = (8, 12, 10, 11, 10, 9, 10, 12, 14, 13, 14, 15, 11, 15, 8,
         4, 0, 4, 6, 7, 6, 5, 6, 4, 2, 3, 2, 1, 2, 0, 8)
FIRST_MOVE = 200e-9
EDGE = 1e-9
# Each hold is 2 us rather than just past the decision time, because its end
# value is the reference of every residual. At a 310 ns time constant (ss,
# 85 C, 1.7 V) the residual at 900 ns still reads 3 % low.
HOLD = 2e-6
SIZES = (4, 2, 1)
RESETS = ((15, 8), (0, 8))


def sar_moves():
    """Every move from one trial code to the next: 4 codes from 8, then 2, then 1."""
    moves = set()
    trials = [8]
    for step in (4, 2, 1):
        reached = {(trial, trial + sign * step) for trial in trials for sign in (1, -1)}
        moves |= reached
        trials = sorted(after for _, after in reached)
    return moves


SAR_MOVES = sar_moves()

# MEASUREMENT
DECISION = 900e-9          # earliest decision after a trim move
FIT_EARLY = 300e-9
FIT_LATE = 800e-9
# Residuals under 0.1 mV are near the simulator's tolerance (reltol 1e-4 of
# about 1 V), so moves left with less at FIT_LATE are not fitted.
FIT_FLOOR = 0.1e-3
RESET_BAND = 0.1           # codes
SETTLED_WINDOW = 200e-9
SETTLED_SWING = 0.5e-3     # V
RECORD = "vbn2.txt"
VECTOR = "xtop.vbn2"


RecordError = frames.RecordError


@dataclass(frozen=True)
class Move:
    start: float
    before: int
    after: int
    v_start: float
    v_end: float

    @property
    def size(self):
        return abs(self.after - self.before)

    @property
    def end(self):
        return self.start + HOLD

    @property
    def code_step(self):
        return abs(self.v_end - self.v_start) / self.size


# SCHEDULE
def schedule(codes=CODES):
    """(time, code before, code after) of every trim move."""
    return [(FIRST_MOVE + k * HOLD, before, after) for k, (before, after) in enumerate(zip(codes, codes[1:]))]


def stop_time(codes=CODES):
    return FIRST_MOVE + (len(codes) - 1) * HOLD


def nanoseconds(time):
    return f"{round(time * 1e9)}n"


def bit_level(code, bit):
    return "{vdd}" if code >> bit & 1 else "0"


def trim_sources(codes=CODES):
    """The .param line and the four PWL trim sources of benches/settle.sp."""
    lines = [f".param tstop={nanoseconds(stop_time(codes))}"]
    for bit in range(4):
        points = [("0", bit_level(codes[0], bit))]
        for time, before, after in schedule(codes):
            if (before ^ after) >> bit & 1:
                points.append((nanoseconds(time), bit_level(before, bit)))
                points.append((nanoseconds(time + EDGE), bit_level(after, bit)))
        text = " ".join(f"{time} {level}" for time, level in points)
        lines.append(f"Vtrim{bit} trim{bit} 0 pwl({text})")
    return lines


def check_deck(text, codes=CODES):
    """The deck must hold the sources of this sequence, or every figure would be read at the wrong times."""
    deck = {" ".join(line.split()).lower() for line in text.splitlines()}
    missing = [line for line in trim_sources(codes) if " ".join(line.split()).lower() not in deck]
    if missing:
        raise RecordError("the deck's trim sources differ from the sequence in eistak/settle.py "
                          f"(first differing: {missing[0].split()[0]}); "
                          "paste in the output of python3 -m eistak.settle --pwl")


# RECORD
def read_record(path):
    """Time and vbn2 from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    waves = frames.read_waves(path, required=(VECTOR,))
    time, level = waves["time"], waves[VECTOR]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level))):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, level


def level_at(time, level, when):
    return float(np.interp(when, time, level))


def swing(time, level, begin, finish):
    inside = level[(time > begin) & (time < finish)]
    values = np.concatenate([inside, [level_at(time, level, begin), level_at(time, level, finish)]])
    return float(values.max() - values.min())


def measure_moves(time, level, codes=CODES):
    """Every move with vbn2 at its start and at the end of its hold, once each hold is known to be settled."""
    stop = stop_time(codes)
    if time[0] > 0 or time[-1] < stop - EDGE:
        raise RecordError(f"the record runs from {time[0] * 1e6:.4g} us to {time[-1] * 1e6:.4g} us, "
                          f"short of the sequence's 0 us to {stop * 1e6:.4g} us")

    # held codes settled
    ends = [start for start, _, _ in schedule(codes)] + [stop]
    for code, finish in zip(codes, ends):
        moved = swing(time, level, finish - SETTLED_WINDOW, finish)
        if moved > SETTLED_SWING:
            raise RecordError(f"the hold at code {code} ending at {finish * 1e6:.4g} us is not settled "
                              f"(vbn2 moves {moved * 1e3:.3f} mV in its last {SETTLED_WINDOW * 1e9:.0f} ns)")

    moves = [Move(start, before, after, level_at(time, level, start), level_at(time, level, finish))
             for (start, before, after), finish in zip(schedule(codes), ends[1:])]

    # vbn2 follows the code
    signs = {np.sign((move.v_end - move.v_start) * (move.after - move.before)) for move in moves}
    if len(signs) != 1 or 0 in signs:
        raise RecordError("vbn2 does not move the same way as the trim code at every move")
    return moves


# FIGURES
def residual(time, level, move, delay=DECISION):
    """Distance from the end value, in local code steps, delay after the move."""
    return abs(level_at(time, level, move.start + delay) - move.v_end) / move.code_step


def settle_time(time, level, move, band=RESET_BAND):
    """Time from the move until vbn2 comes within band codes of its end value and stays there."""
    inside = (time >= move.start) & (time <= move.end)
    moment = time[inside]
    error = np.abs(level[inside] - move.v_end) / move.code_step
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(moment) - 1:
        raise RecordError(f"vbn2 is not within {band} code at the end of the move {move.before} to {move.after}")
    crossing = moment[k] + (error[k] - band) * (moment[k + 1] - moment[k]) / (error[k] - error[k + 1])
    return float(crossing - move.start)


def time_constant(time, level, move, early=FIT_EARLY, late=FIT_LATE):
    """Exponential time constant from the residuals at early and late, or None when too little is left to fit."""
    first = abs(level_at(time, level, move.start + early) - move.v_end)
    second = abs(level_at(time, level, move.start + late) - move.v_end)
    if second < FIT_FLOOR:
        return None
    if first <= second:
        raise RecordError(f"vbn2 does not decay towards its end value after the move {move.before} to {move.after}")
    return (late - early) / math.log(first / second)


def residual_name(size):
    return "residual_1_code" if size == 1 else f"residual_{size}_codes"


def settle_figures(time, level, codes=CODES):
    moves = measure_moves(time, level, codes)
    figures = {}
    trial = {(move.before, move.after) for move in moves} & SAR_MOVES
    if trial != SAR_MOVES:
        raise RecordError(f"the sequence lacks the trial moves {sorted(SAR_MOVES - trial)}")
    for size in SIZES:
        chosen = [move for move in moves if move.size == size and (move.before, move.after) in SAR_MOVES]
        figures[residual_name(size)] = max(residual(time, level, move) for move in chosen)

    resets = [move for move in moves if (move.before, move.after) in RESETS]
    if {(move.before, move.after) for move in resets} != set(RESETS):
        raise RecordError("the sequence lacks a reset move")
    figures["reset_settle_us"] = max(settle_time(time, level, move) for move in resets) * 1e6

    fitted = [tau for tau in (time_constant(time, level, move) for move in moves) if tau is not None]
    if not fitted:
        raise RecordError(f"no move leaves {FIT_FLOOR * 1e3} mV at {FIT_LATE * 1e9:.0f} ns to fit")
    figures["tau_ns"] = max(fitted) * 1e9
    return figures


def print_moves(time, level, moves):
    for move in moves:
        tau = time_constant(time, level, move)
        fit = f"{tau * 1e9:5.0f} ns" if tau is not None else "   (none)"
        print(f"move {move.before:2d} to {move.after:2d}  step {move.code_step * 1e3:5.2f} mV/code  "
              f"at 900 ns {residual(time, level, move):6.4f} codes  tau {fit}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistak.settle")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--pwl", action="store_true", help="print the trim sources of the deck and stop")
    arguments = parser.parse_args(argv)
    if arguments.pwl:
        print("\n".join(trim_sources()))
        return 0
    if arguments.folder is None:
        parser.error("needs --folder or SIGNOFF_DIR")

    try:
        deck = arguments.folder / "run.sp"
        try:
            check_deck(deck.read_text())
        except OSError as error:
            raise RecordError(f"cannot read {deck}: {error}") from None
        time, level = read_record(arguments.folder / RECORD)
        figures = settle_figures(time, level)
        print_moves(time, level, measure_moves(time, level))
    except RecordError as error:
        print(f"eistak.settle: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
