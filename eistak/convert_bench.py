import sys
from pathlib import Path

import numpy as np

from eistak import measure, placement, stimulus
from eistak.frames import THERM, TRIM, RecordError, logic_at, print_figures
from eistak.spice import SpiceError, bench_arguments, cpu_seconds, open_deck

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# PLACEMENT RUNS
# Each conversion is a run of its own from the operating point at the landing
# trim: both lines reset, the bias at rest, clka rising at CLKA_AT. The
# capture strobe follows the stop edge out of P9 about 2.7 ns after clkb at tt
# and 3.6 ns at ss, so therm is read READ_AFTER past clkb, and the strobe
# must have risen STROBE_MARGIN before that.
CLKA_AT = 0.2e-9
READ_AFTER = 4.5e-9
STROBE_MARGIN = 0.5e-9
# The ends lie outside the transitions of every mismatch sample, and a
# mismatch sample can put transition 1 below zero (sample 1 at tt near
# -14 ps). A clkb that leads clka by more than that still reads 0, because the
# stop gate is enabled from ca6, two inverters ahead of the start.
LOW_PS = -40.0
HIGH_PS = 300.0
# Calibration puts transition 6 at or below 150 ps. At code 8 and tt it lay
# at 137 ps, with offsets of -5 ps to -15 ps over the corners, so transition
# k is expected near -8 ps + 25 ps * k. Transition 6 is placed first, and
# each next one is predicted from those placed before it.
GUESS = placement.Guess(offset_ps=-8.0, lsb_ps=25.0)
CAL_STOP_AHEAD = 10e-9     # before the spare calibration frame rises
ORDER = (6, 7, 5, 8, 4, 3, 2, 1)


class BenchError(RuntimeError):
    pass


# DECK
def deck_text(environment, root=ROOT):
    """The converter with the FSM, whose trim reaches tdc_top through a bench switch.

    After calibration the switch holds the landing code from DC sources, so
    the placement runs keep the circuit, and with it the mismatch draw, of
    the calibration."""
    pdk = environment.get("PDK_ROOT", "/opt/pdk")
    converter = (root / "benches/converter.inc").read_text()
    instance = [line for line in converter.splitlines() if line.lower().startswith("xtop ")]
    if len(instance) != 1 or " trim0 trim1 trim2 trim3 " not in instance[0]:
        raise BenchError("benches/converter.inc has no single xtop line with trim0 to trim3")
    converter = converter.replace(instance[0], instance[0].replace(
        " trim0 trim1 trim2 trim3 ", " dut_trim0 dut_trim1 dut_trim2 dut_trim3 "))
    fsm = (root / "benches/tdc_cal_cosim.inc").read_text().replace("$ROOT", str(root))
    lines = [
        "Eistak convert bench",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {pdk}/{STANDARD_CELLS}",
        converter,
        fsm,
        f".include {root}/benches/therm_load.inc",
        stimulus.include_text("search").replace("$ROOT", str(root)),
        "vdd vdd 0 {vdd}",
        "* TRIM SWITCH",
    ]
    for bit in range(4):
        lines += [f"Etrim{bit} dut_trim{bit} hold_trim{bit} trim{bit} 0 1",
                  f"Vhold{bit} hold_trim{bit} 0 dc 0"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


# CONVERTER RUNS
class Converter:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.bubbles = 0

    def calibrate(self):
        self.session.command("save " + " ".join(f"v({name})" for name in THERM + TRIM + ["done"]))
        # The search has decided its last bit once the frame before the spare
        # one is sampled, so the calibration stops before the spare frame.
        end = stimulus.search_frames()[-1].start - CAL_STOP_AHEAD
        # the maximum step of the benches that calibrate (bench cost note, Maximum step in idle time)
        # The search runs without device bypass, which moved its landing code
        # through the slow bias nodes (failure note: Device bypass moved the
        # calibration). The placement runs keep it.
        self.session.command("option bypass=0")
        self.session.command(f"tran 1n {end:.6e} 0 10n")
        self.session.command("option bypass=1")
        waves = self._waves(THERM + TRIM + ["done"])
        if logic_at(waves, "done", end, self.vdd) != 1:
            raise BenchError("done had not risen at the end of the calibration")
        return sum(logic_at(waves, name, end, self.vdd) << bit for bit, name in enumerate(TRIM))

    def hold(self, code):
        session = self.session
        for bit in range(4):
            session.command(f"alter etrim{bit} gain=0")
            session.command(f"alter vhold{bit} dc={self.vdd * (code >> bit & 1)}")
        session.command(f"alter @vclka[pwl] = [ 0 0 {CLKA_AT:.6e} 0 {CLKA_AT + stimulus.EDGE:.6e} {self.vdd} ]")
        session.command("save " + " ".join(f"v({name})" for name in THERM + ["xtop.strobe"]))

    def frames(self, code, frames):
        """Ones of each frame, run from the operating point with the trim held at code.

        Frames follow each other, so the slow bias nodes are simulated without
        device bypass, as in the search."""
        self.hold(code)
        points = {"clka": stimulus.clka_points(frames), "clkb": stimulus.clkb_points(frames)}
        for name, pairs in points.items():
            values = " ".join(f"{time:.6e} {self.vdd if level == '{vdd}' else 0}" for time, level in pairs)
            self.session.command(f"alter @v{name}[pwl] = [ {values} ]")
        self.session.command("save " + " ".join(f"v({name})" for name in THERM))
        self.session.command("option bypass=0")
        self.session.command(f"tran 1n {frames[-1].read + 1e-9:.6e} 0 10n")
        self.session.command("option bypass=1")
        waves = self._waves(THERM)
        return [sum(logic_at(waves, name, frame.read, self.vdd) for name in THERM) for frame in frames]

    def __call__(self, dt_ps):
        clkb = CLKA_AT + dt_ps * 1e-12
        read = clkb + READ_AFTER
        self.session.command(f"alter @vclkb[pwl] = [ 0 0 {clkb:.6e} 0 {clkb + stimulus.EDGE:.6e} {self.vdd} ]")
        self.session.command(f"tran 1n {read + 0.1e-9:.6e} 0 1n")
        waves = self._waves(THERM + ["xtop.strobe"])
        time, strobe = waves["time"], waves["xtop.strobe"]
        rises = np.nonzero((strobe[1:] > self.vdd / 2) & (strobe[:-1] <= self.vdd / 2))[0]
        if len(rises) == 0 or time[rises[-1] + 1] > read - STROBE_MARGIN:
            raise BenchError(f"the capture strobe did not rise {STROBE_MARGIN * 1e9:g} ns before the read "
                             f"in the conversion at {dt_ps:g} ps")
        bits = [logic_at(waves, name, read, self.vdd) for name in THERM]
        ones = sum(bits)
        self.bubbles += bits != [1] * ones + [0] * (8 - ones)
        return ones

    def _waves(self, names):
        waves = {"time": self.session.vector("time")}
        for name in names:
            waves[name] = self.session.vector(f"v({name})")
        return waves


def open_converter(folder, environment, vdd):
    """The convert deck loaded into an ngspice session in folder, ready to calibrate or hold a code."""
    session = open_deck(folder, "convert.sp", deck_text(environment), ROOT)
    return Converter(session, vdd)


def place_at(folder, environment, vdd, code, guess, order=ORDER, low_ps=LOW_PS, high_ps=HIGH_PS, below_low=False):
    """Transitions of the converter held at one trim code, without calibration."""
    folder.mkdir(parents=True, exist_ok=True)
    converter = open_converter(folder, environment, vdd)
    converter.hold(code)
    try:
        return (placement.place(converter, guess, low_ps, high_ps, order=order, below_low=below_low),
                converter.bubbles)
    finally:
        converter.session.close()


def run(folder, environment, vdd):
    converter = open_converter(folder, environment, vdd)
    session = converter.session

    start = cpu_seconds()
    trim = converter.calibrate()
    calibration_cpu = cpu_seconds() - start
    print(f"calibration by the FSM: trim {trim}, {calibration_cpu:.0f} s of CPU")

    converter.hold(trim)
    start = cpu_seconds()
    placed = placement.place(converter, GUESS, LOW_PS, HIGH_PS, order=ORDER)
    placement_cpu = cpu_seconds() - start
    session.close()

    record = folder / "record.csv"
    record.write_text("dt_ps,code\n" + "".join(f"{dt:.3f},{code}\n" for dt, code in placed.samples))
    print("conversions, dt_ps:code  " + " ".join(f"{dt:.3f}:{code}" for dt, code in placed.samples))
    print("transitions 1 to 8, ps  " + " ".join(f"{level:.2f}" for level in placed.levels))
    print(f"{placed.conversions} conversions in {placement_cpu:.0f} s of CPU, widest bracket {placed.widest_ps:.2f} ps")
    result = measure.linearity(measure.transitions(measure.read_record(record)))
    return {"lsb_ps": result.lsb_ps, "dnl_lsb": result.worst_dnl, "inl_lsb": result.worst_inl,
            "offset_ps": result.offset_ps, "trim": trim, "bubbles": converter.bubbles,
            "conversions": placed.conversions, "widest_bracket_ps": placed.widest_ps,
            "calibration_cpu_s": calibration_cpu, "placement_cpu_s": placement_cpu, "cpu_s": cpu_seconds()}


def main(argv=None):
    folder, vdd, environment = bench_arguments("python3 -m eistak.convert_bench", argv)
    try:
        figures = run(folder, environment, vdd)
    except (BenchError, SpiceError, RecordError, placement.PlacementError, measure.MeasurementError) as error:
        print(f"eistak.convert_bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
