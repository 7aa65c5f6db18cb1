import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eistak import measure, placement, stimulus
from eistak.frames import print_figures
from eistak.spice import SpiceError, bench_arguments, cpu_seconds, open_deck

ROOT = Path(__file__).resolve().parent.parent

START_CURRENT_UA = 0.5     # nominal start and stop currents of trim code 8
STOP_CURRENT_UA = 0.9444
STAGES = [f"s{k}" for k in range(1, 9)]

# CONVERSION RUNS
# Each conversion is a run of its own from the operating point, with both
# lines reset and the bias at rest. en_stop rises LINES_ENABLE_AHEAD before
# start, stop follows start by dt, and the stop edge must leave P9 before the
# run ends at START_AT + RUN_LENGTH.
START_AT = 1.2e-9
RUN_LENGTH = 4.5e-9
# Transition 1 lies at -5 ps at ss, so the low end sits well below it.
LOW_PS = -40.0
HIGH_PS = 280.0
# The drawn lines give an LSB of 24 ps to 26 ps at code 8 and an offset of
# -1 ps to -26 ps over the corners. Transitions 2 and 7 are placed first, and
# the rest are predicted from the line through them.
GUESS = placement.Guess(offset_ps=-13.0, lsb_ps=25.0)
ORDER = (2, 7, 3, 4, 5, 6, 1, 8)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    code: int
    bubble: bool
    read_at: float


# CODE READING
def read_code(time, waves, stop_at, vdd):
    """The code a fixed time after the stop edge has left P9.

    A start stage stopped part-way is counted as the hold latch would take it,
    high above half the supply."""
    time = np.asarray(time, dtype=float)
    p9 = np.asarray(waves["p9"], dtype=float)
    if len(time) < 2 or len(p9) != len(time):
        raise BenchError("the run holds fewer than two points of P9")
    if p9[0] > vdd / 2:
        raise BenchError("P9 is high at the operating point, so the stop line was not reset")

    rising = np.nonzero((time[1:] > stop_at) & (p9[1:] > vdd / 2) & (p9[:-1] <= vdd / 2))[0]
    if len(rising) == 0:
        raise BenchError(f"the stop edge never left P9 before the run ended at {time[-1]:.4e} s")
    n = rising[0] + 1
    passed = time[n - 1] + (vdd / 2 - p9[n - 1]) * (time[n] - time[n - 1]) / (p9[n] - p9[n - 1])
    read = passed + stimulus.LINES_READ
    if read > time[-1]:
        raise BenchError(f"the run ends at {time[-1]:.4e} s, before the read at {read:.4e} s")

    bits = [int(np.interp(read, time, waves[name]) > vdd / 2) for name in STAGES]
    ones = sum(bits)
    return Reading(ones, bits != [1] * ones + [0] * (8 - ones), float(read))


# DECK
def deck_text(environment):
    lines = [
        "Eistak lines bench",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".param ibias1={START_CURRENT_UA}u ibias2={STOP_CURRENT_UA}u",
        "",
        ".subckt lines_driver in out vdd vss",
        "XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        ".ends lines_driver",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* EDGES",
        f"Vstart start_source 0 {edge_source(START_AT)}",
        f"Vstop stop_source 0 {edge_source(START_AT + LOW_PS * 1e-12)}",
        f"Venable enable_source 0 {edge_source(START_AT - stimulus.LINES_ENABLE_AHEAD)}",
    ]
    for name, net in (("start", "start"), ("stop", "stop"), ("enable", "en_stop")):
        lines += [f"R{name} {name}_source {name}_in 500", f"C{name} {name}_in 0 5f",
                  f"x{name} {name}_in {net} vdd 0 lines_driver"]
    lines += [
        "",
        "* BIAS",
        "Ibias1 vdd vbn1 {ibias1}",
        "Ibias2 vdd vbn2 {ibias2}",
        "",
        "xlines start stop en_stop vbn1 vbn2 s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd 0 tdc_lines",
        "",
        "* NEXT STAGES",
        "* s1 to s8 drive hold-latch inputs and p9 the strobe input of the edge detector.",
    ]
    for k in range(1, 9):
        lines += [f"XH{k}N 0 s{k} 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f"XH{k}P vdd s{k} vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"]
    lines += ["XP9N 0 p9 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "XP9P vdd p9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
              ".end"]
    return "\n".join(lines) + "\n"


def edge_source(at):
    return f"pwl(0 0 {at:.6e} 0 {at + stimulus.EDGE:.6e} {{vdd}})"


# CONVERTER RUNS
class Lines:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.bubbles = 0
        self.latest_read = 0.0
        session.command("save " + " ".join(f"v({name})" for name in STAGES + ["p9"]))

    def __call__(self, dt_ps):
        stop_at = START_AT + dt_ps * 1e-12
        self.session.command(f"alter @vstop[pwl] = [ 0 0 {stop_at:.6e} 0 {stop_at + stimulus.EDGE:.6e} {self.vdd} ]")
        self.session.command(f"tran 1n {START_AT + RUN_LENGTH:.6e} 0 1n")
        waves = {name: self.session.vector(f"v({name})") for name in STAGES + ["p9"]}
        try:
            reading = read_code(self.session.vector("time"), waves, stop_at, self.vdd)
        except BenchError as error:
            raise BenchError(f"the conversion at {dt_ps:g} ps: {error}") from None
        self.bubbles += reading.bubble
        self.latest_read = max(self.latest_read, reading.read_at - START_AT)
        return reading.code


def run(folder, environment, vdd):
    session = open_deck(folder, "lines.sp", deck_text(environment), ROOT)
    lines = Lines(session, vdd)

    start = cpu_seconds()
    samples = []

    def convert(dt_ps):
        code = lines(dt_ps)
        samples.append((dt_ps, code))
        return code

    try:
        placed = placement.place(convert, GUESS, LOW_PS, HIGH_PS, order=ORDER)
    finally:
        placement_cpu = cpu_seconds() - start
        session.close()
        record = folder / "record.csv"
        record.write_text("dt_ps,code\n" + "".join(f"{dt:.3f},{code}\n" for dt, code in samples))
        print("conversions, dt_ps:code  " + " ".join(f"{dt:.3f}:{code}" for dt, code in samples))
        print(f"{len(samples)} conversions in {placement_cpu:.0f} s of CPU, the latest read "
              f"{lines.latest_read * 1e9:.2f} ns after start in runs of {RUN_LENGTH * 1e9:.2f} ns")

    print("transitions 1 to 8, ps  " + " ".join(f"{level:.2f}" for level in placed.levels))
    result = measure.linearity(measure.transitions(measure.read_record(record)))
    print("dnl of codes 1 to 7, LSB  " + " ".join(f"{value:.3f}" for value in result.dnl))
    return {"dnl_lsb": result.worst_dnl, "lsb_ps": result.lsb_ps, "offset_ps": result.offset_ps,
            "inl_lsb": result.worst_inl, "bubbles": lines.bubbles, "conversions": placed.conversions,
            "widest_bracket_ps": placed.widest_ps, "placement_cpu_s": placement_cpu, "cpu_s": cpu_seconds()}


def main(argv=None):
    folder, vdd, environment = bench_arguments("python3 -m eistak.lines_bench", argv)
    try:
        figures = run(folder, environment, vdd)
    except (BenchError, SpiceError, placement.PlacementError, measure.MeasurementError) as error:
        print(f"eistak.lines_bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
