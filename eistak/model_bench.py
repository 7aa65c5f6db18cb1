import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from eistak import convert_bench, measure, model, placement, stimulus
from eistak.frames import RecordError
from eistak.spice import SpiceError, bench_arguments, cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

# STAGE DECK
STAGE_CODES = (0, 3, 8, 15)
CLKA_AT = 1e-9
STAGE_CLKB_AT = 3e-9           # both edges run free
STAGE_STOP = 6e-9
SLEW_STAGE = 4

# SOFT-CLOSE DECK
SOFT_FRAMES = 8
SOFT_FIRST_DT_PS = 130.0       # five stages pass, so the eight frames give the fit its 20 points
SOFT_STOP = 7e-9

# NOISE DECK
# The band runs from the conversion rate, below which noise is a slow wander
# across conversions, to well above the output pole of a stage.
NOISE_FROM = 1e6
NOISE_TO = 1e11
NOISE_POINTS = 20
SWEEP_STEP = 0.002             # V, for the trip and slicing levels

# TRANSISTOR PLACEMENT
PLACEMENT_ORDER = (6, 7, 5, 4, 3, 2, 1)
PLACEMENT_SPREAD_PS = 2.0      # a transition against the line through those placed before it
PLACEMENT_LOW_PS = -40.0       # a model that lands low can put transition 1 near zero

MISMATCH_SIGMA_PS = 5.2        # one pair's LSB sigma, pair bench at tt over 20 samples
MISMATCH_SEEDS = 20

FAILED = -1


class BenchError(RuntimeError):
    pass


# DECKS
def deck_head(title, environment):
    pdk = environment.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([
        f"Eistak model bench, {title}",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {pdk}/{STANDARD_CELLS}",
    ]) + "\n"


def converter_lines(code):
    lines = [f".include {ROOT}/benches/converter.inc", f".include {ROOT}/benches/therm_load.inc",
             "vdd vdd 0 {vdd}"]
    lines += trim_sources(code)
    return lines


def trim_sources(code):
    return [f"Vtrim{bit} trim{bit} 0 dc {{vdd * {code >> bit & 1}}}" for bit in range(4)]


def alter_trim(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(4)]


def crossing(name, node, edge, level="$&half"):
    return [f"let {name} = {FAILED}",
            f"meas tran {name} when v({node})={level} {edge}=1"]


def inner_node(environment, stage):
    """qb of a stage inside tdc_lines: xs4.qb in the schematic, xs4_qb in the flat extraction."""
    try:
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    flat = f"{stage}_qb"
    return f"xtop.xlines.{flat}" if flat in netlist else f"xtop.xlines.{stage}.qb"


def stage_deck(environment, vdd):
    half = vdd / 2
    start_qb, stop_qb = inner_node(environment, f"xs{SLEW_STAGE}"), inner_node(environment, f"xp{SLEW_STAGE}")
    start_q, stop_q = f"xtop.s{SLEW_STAGE}", f"xtop.xlines.p{SLEW_STAGE}"
    lines = [deck_head("stage delays", environment)]
    lines += converter_lines(STAGE_CODES[0])
    lines += [f"Vclka clka_source 0 pwl(0 0 {CLKA_AT:.4e} 0 {CLKA_AT + stimulus.EDGE:.4e} {{vdd}})",
              f"Vclkb clkb_source 0 pwl(0 0 {STAGE_CLKB_AT:.4e} 0 {STAGE_CLKB_AT + stimulus.EDGE:.4e} {{vdd}})",
              ".control", "set num_threads=1",
              f"save v(xtop.s1) v(xtop.s7) v(xtop.xlines.p1) v(xtop.xlines.p7) v({start_qb}) v({stop_qb})"
              f" v({start_q}) v({stop_q})",
              f"let half = {half}"]
    for code in STAGE_CODES:
        lines += alter_trim(code, vdd)
        lines += [f"tran 1n {STAGE_STOP:.4e} 0 1n"]
        for name, first, last in (("tau1", "xtop.s1", "xtop.s7"), ("tau2", "xtop.xlines.p1", "xtop.xlines.p7")):
            lines += [f"let {name} = {FAILED}",
                      f"meas tran {name} trig v({first}) val=$&half rise=1 targ v({last}) val=$&half rise=1"]
        # ngspice's meas has no deriv, so the slew is taken between 40% and 60% of the supply
        for name, node, edge, first, last in (("slew1", start_qb, "fall", 0.6, 0.4), ("slew2", stop_qb, "fall", 0.6, 0.4),
                                              ("qslew1", start_q, "rise", 0.4, 0.6), ("qslew2", stop_q, "rise", 0.4, 0.6)):
            lines += [f"let {name} = {FAILED}",
                      f"meas tran {name} trig v({node}) val={first * vdd} {edge}=1 targ v({node}) val={last * vdd} {edge}=1",
                      f"let {name} = {0.2 * vdd} / {name}"]
        lines += [f"echo \"stage {code} $&tau1 $&tau2 $&slew1 $&slew2 $&qslew1 $&qslew2\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def soft_close_deck(environment, vdd, code, intervals_ps):
    half = vdd / 2
    nodes = (["xtop.xlines.start_d", "xtop.stop"] + [f"xtop.xlines.s{k}" if k == 0 else f"xtop.s{k}" for k in range(9)]
             + [f"xtop.xlines.p{k}" for k in range(9)] + [f"xtop.xlines.pn{k}" for k in range(9)])
    lines = [deck_head("soft close", environment)]
    lines += converter_lines(code)
    clkb_at = CLKA_AT + intervals_ps[0] * 1e-12
    lines += [f"Vclka clka_source 0 pulse(0 {{vdd}} {CLKA_AT:.4e} {stimulus.EDGE:.4e} {stimulus.EDGE:.4e} 5n 20n)",
              f"Vclkb clkb_source 0 pulse(0 {{vdd}} {clkb_at:.6e} {stimulus.EDGE:.4e} {stimulus.EDGE:.4e} 4n 20n)",
              ".control", "set num_threads=1",
              "save " + " ".join(f"v({node})" for node in nodes),
              f"let half = {half}"]
    for frame, dt in enumerate(intervals_ps):
        clkb_at = CLKA_AT + dt * 1e-12
        lines += [f"alter @vclkb[pulse] = [ 0 {vdd} {clkb_at:.6e} {stimulus.EDGE:.4e} {stimulus.EDGE:.4e} 4e-09 2e-08 ]",
                  f"tran 1n {SOFT_STOP:.4e} 0 1n"]
        names = []
        for index, node in enumerate(nodes):
            edge = "fall" if ".pn" in node else "rise"
            lines += crossing(f"t{index}", node, edge)
            names.append(f"$&t{index}")
        lines += [f"echo \"soft {frame} {dt:.3f} " + " ".join(names) + "\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def dac_deck(environment, vdd):
    """tdc_dac into the diodes of the idle lines, one operating point a trim code."""
    lines = [deck_head("DAC currents", environment), "vdd vdd 0 {vdd}", "Iref iref 0 1u"]
    lines += trim_sources(0)
    lines += ["xdac iref trim0 trim1 trim2 trim3 i1 i2 vdd 0 tdc_dac",
              "Vi1 i1 vbn1 0", "Vi2 i2 vbn2 0",
              "xlines 0 0 0 vbn1 vbn2 s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd 0 tdc_lines",
              ".control", "set num_threads=1"]
    for code in range(model.TRIM_CODES):
        lines += alter_trim(code, vdd)
        lines += ["op", "let current1 = i(vi1) * 1e6", "let current2 = i(vi2) * 1e6",
                  f"echo \"dac {code} $&current1 $&current2\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_results(output):
    """The DAC currents in uA; a code that is missing, repeated or not finite fails."""
    table = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "dac":
            continue
        try:
            code = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise BenchError(f"unparsed DAC line {line!r}") from None
        if len(values) != 2 or code in table:
            raise BenchError(f"unparsed or repeated DAC line {line!r}")
        table[code] = values
    return model.dac_currents(table)


def bias_noise_deck(environment, vdd, code):
    """vbn1 and vbn2 from the DAC and the diodes of the idle lines at code, their values and noise."""
    band = f"dec {NOISE_POINTS} {NOISE_FROM:.0e} {NOISE_TO:.0e}"
    lines = [deck_head("bias noise", environment), "vdd vdd 0 {vdd}", "Iref iref 0 1u ac 1"]
    lines += trim_sources(code)
    lines += ["xdac iref trim0 trim1 trim2 trim3 vbn1 vbn2 vdd 0 tdc_dac",
              "xlines 0 0 0 vbn1 vbn2 s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd 0 tdc_lines",
              ".control", "set num_threads=1", "op",
              "let bias1 = v(vbn1)", "let bias2 = v(vbn2)", "echo \"bias $&bias1 $&bias2\""]
    for line in (1, 2):
        lines += [f"noise v(vbn{line}) iref {band}",
                  "setplot previous", f"wrdata bias{line}.txt onoise_spectrum", "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_noise_deck(environment, vdd, biases):
    """One start and one stop stage on noiseless bias sources at the converter's vbn1 and vbn2.

    Each stage is taken at two operating points: qb held at the trip point
    of its q inverter with the input high (the stack and keeper current into
    qb, and the q inverter's noise at q), and qb held at half the supply with
    the input where the stack passes half its current (noise referred to the
    input)."""
    half = vdd / 2
    band = f"dec {NOISE_POINTS} {NOISE_FROM:.0e} {NOISE_TO:.0e}"
    lines = [deck_head("stage noise", environment), "vdd vdd 0 {vdd}"]
    for line in (1, 2):
        lines += [f"Vbias{line} bias{line} 0 dc {biases[line - 1]:.6f}",
                  f"Vin{line} in{line} 0 dc {{vdd}} ac 1",
                  f"xdut{line} in{line} vdd bias{line} q{line} qn{line} vdd 0 tdc_latch_n",
                  f"xnext{line} q{line} vdd bias{line} next{line} nextn{line} vdd 0 tdc_latch_n",
                  f"Vprobe{line} xdut{line}.qb 0 dc {{vdd / 2}} ac 1",
                  f"Hsense{line} sense{line} 0 Vprobe{line} 1",
                  f"Rsense{line} sense{line} 0 1e12"]
    # Values that must outlive the plot they came from are kept in variables.
    lines += [".control", "set num_threads=1"]
    for line in (1, 2):
        raised = biases[line - 1] + 1e-3
        lines += [
            f"dc vprobe{line} 0 {vdd} {SWEEP_STEP}",
            f"let trip = {FAILED}",
            f"meas dc trip when v(q{line})={half} fall=1",
            f"set trip{line} = $&trip",
            f"alter vprobe{line} dc = $trip{line}",
            "op",
            f"let current = -i(vprobe{line})",
            f"set current{line} = $&current",
            f"alter vbias{line} dc = {raised:.6f}",
            "op",
            f"let gm = (-i(vprobe{line}) - $current{line}) / 1m / $current{line}",
            f"set gm{line} = $&gm",
            f"alter vbias{line} dc = {biases[line - 1]:.6f}",
            f"noise v(sense{line}) vprobe{line} {band}",
            "setplot previous", f"wrdata discharge{line}.txt onoise_spectrum", "setplot const",
            f"noise v(q{line}) vprobe{line} {band}",
            "setplot previous", f"wrdata output{line}.txt onoise_spectrum", "setplot const",
            f"alter vprobe{line} dc = {half}",
            f"dc vin{line} 0 {vdd} {SWEEP_STEP}",
            f"let stack = -i(vprobe{line})",
            "let middle = stack[length(stack) - 1] / 2",
            f"let slice = {FAILED}",
            "meas dc slice when stack=$&middle rise=1",
            f"set slice{line} = $&slice",
            f"alter vin{line} dc = $slice{line}",
            f"noise v(sense{line}) vin{line} {band}",
            "setplot previous", f"wrdata input{line}.txt inoise_spectrum", "setplot const",
            f"alter vin{line} dc = {vdd}",
            f"echo \"noise {line} $trip{line} $current{line} $gm{line} $slice{line}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_spectrum(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the noise spectrum {path}: {error}") from None
    if table.shape[1] < 2 or len(table) < 10 or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise BenchError(f"{path}: no usable noise spectrum")
    return model.Spectrum(table[:, 0], table[:, 1] ** 2)


def bias_values(output):
    table = rows(output, "bias", 2)
    if len(table) != 1 or min(table[0]) <= 0:
        raise BenchError("the bias noise deck gave no vbn1 and vbn2")
    return table[0]


def noise_points(output):
    """trip, current, gm/I and slicing level of each line, from the stage noise deck's echo."""
    table = rows(output, "noise", 5)
    if [int(row[0]) for row in table] != [1, 2]:
        raise BenchError("the stage noise deck gave no operating point of both lines")
    for line, trip, current, gm, slice_ in table:
        if min(trip, current, gm, slice_) <= 0:
            raise BenchError(f"an operating point of the stage noise deck failed on line {int(line)}")
    return {int(row[0]): row[1:] for row in table}


def resistors(environment):
    """Resistor lines of the netlist under test, whose noise the noise deck would have to be trusted with."""
    try:
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    return [line for line in netlist.splitlines()
            if line[:1].lower() == "r" or "sky130_fd_pr__res" in line.lower()]


def rows(output, tag, fields):
    """Value rows that a deck echoed as 'tag n v1 v2 ...'."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise BenchError(f"unparsed line {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"unparsed line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"a value is not finite in {line!r}")
        found.append(values)
    return found


# STAGE DELAYS
def stage_results(output):
    """tau1 and tau2 in ps, and the slews of qb and q at SLEW_STAGE in V/ps, each a dict by code."""
    table = rows(output, "stage", 7)
    codes = [int(row[0]) for row in table]
    if codes != list(STAGE_CODES):
        raise BenchError(f"stage deck gave codes {codes}, expected {list(STAGE_CODES)}")
    results = tuple({} for _ in range(6))
    for code, *values in table:
        if min(values) <= 0:
            raise BenchError(f"a stage measure failed at code {int(code)}")
        for result, value, scale in zip(results, values, (1e12 / 6, 1e12 / 6, 1e-12, 1e-12, 1e-12, 1e-12)):
            result[int(code)] = value * scale
    return results


def interpolate(values, code):
    codes = sorted(values)
    return float(np.interp(code, codes, [values[c] for c in codes]))


# SOFT CLOSE
def soft_close_results(output, nodes, vdd):
    """Soft-close points, cut margins and the lags of the race from the soft-close deck."""
    table = rows(output, "soft", 2 + len(nodes))
    if len(table) != SOFT_FRAMES:
        raise BenchError(f"soft-close deck gave {len(table)} frames, expected {SOFT_FRAMES}")
    index = {node: n for n, node in enumerate(nodes)}
    clka = CLKA_AT + stimulus.EDGE / 2
    passed, cut, start_lag, stop_lag, close, front = [], [], [], [], [], []
    for row in table:
        dt = row[1]
        times = {node: row[2 + n] for node, n in index.items()}
        clkb = clka + dt * 1e-12
        start = [times[f"xtop.xlines.s{k}" if k == 0 else f"xtop.s{k}"] for k in range(9)]
        stop = [times[f"xtop.xlines.p{k}"] for k in range(9)]
        close_edge = [times[f"xtop.xlines.pn{k}"] for k in range(9)]
        if times["xtop.xlines.start_d"] <= 0 or times["xtop.stop"] <= 0 or min(stop) <= 0 or min(close_edge) <= 0:
            raise BenchError(f"an edge is missing in the soft-close frame at {dt:g} ps")
        start_lag.append(times["xtop.xlines.start_d"] - clka)
        stop_lag.append(stop[0] - clkb)
        close += [b - a for a, b in zip(stop, close_edge)]
        # S0 is driven by the sharp edge of the delay match and runs about 7 ps
        # faster than a stage driven by a stage, so it gives the front delay
        # and no point of the curve.
        if start[0] <= 0:
            continue
        front.append(start[0] - times["xtop.xlines.start_d"])
        for k in range(1, 9):
            margin = (close_edge[k] - start[k - 1]) * 1e12
            if start[k] <= 0:
                cut.append(margin)
                break
            passed.append((margin, (start[k] - start[k - 1]) * 1e12))
    if not front:
        raise BenchError("S0 was cut in every soft-close frame")
    return (passed, cut, float(np.mean(start_lag)) * 1e12, float(np.mean(stop_lag)) * 1e12,
            float(np.mean(close)) * 1e12, float(np.mean(front)) * 1e12)


# TRANSISTOR STAIRCASE
def slope_of(levels):
    """LSB and offset of the line through transitions 1 to 7, or through those above zero.

    A model that lands far too low can leave transition 1, or more, below a
    zero interval, where no conversion can place it, and the line then runs
    through the transitions that remain."""
    known = [(k, level) for k, level in enumerate(levels, start=1) if level is not None]
    if len(known) == len(levels):
        return measure.line_fit(levels)
    if len(known) < 4:
        raise BenchError(f"only transitions {[k for k, _ in known]} lie above a zero interval")
    print(f"transistor LSB from transitions {known[0][0]} to {known[-1][0]}: the rest lie below a zero interval")
    slope, offset = np.polyfit([k for k, _ in known], [level for _, level in known], 1)
    return float(slope), float(offset)


# RUNS
class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}
        (folder / ".spiceinit").write_text(SPICEINIT)

    def run(self, name, text, measures_may_fail=False):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        output = (self.folder / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice stopped with {result.returncode} on {name}.sp (see {name}.log)")
        for line in output.splitlines():
            lower = line.lower()
            # A stage that the stop edge cut never crosses, so its measure fails and keeps the -1 set before it.
            if measures_may_fail and lower.startswith("error: measure"):
                continue
            if lower.startswith("error") or "fatal" in lower or "timestep too small" in lower:
                raise BenchError(f"{name}.sp: {line.strip()}")
        return output


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    folder, vdd, environment = bench_arguments("python3 -m eistak.model_bench", argv)
    try:
        run(Runner(folder), environment, vdd)
    except (BenchError, RecordError, SpiceError, placement.PlacementError, convert_bench.BenchError,
            model.ModelError, measure.MeasurementError) as error:
        print(f"eistak.model_bench: {error}", file=sys.stderr)
        return 1
    return 0


def run(runner, environment, vdd):
    folder = runner.folder

    # DAC currents at this corner
    currents = dac_results(runner.run("dac", dac_deck(environment, vdd)))
    print(f"DAC deck, uA: I1 {currents.start_ua:.4f}, I2 by code  "
          + " ".join(f"{value:.4f}" for value in currents.stop_ua))

    # stage delays and the fit of t0 + K/I
    tau1, tau2, slew1, slew2, qslew1, qslew2 = stage_results(runner.run("stage", stage_deck(environment, vdd)))
    fit = model.fit_stage(tau1, tau2, currents)
    for code in STAGE_CODES:
        print(f"stage bench, code {code}: tau1 {tau1[code]:.2f} ps, tau2 {tau2[code]:.2f} ps, "
              f"t0 + K/I {fit.delay(currents.start_ua):.2f} ps and {fit.delay(currents.stop(code)):.2f} ps")

    # soft close at the code whose LSB is nearest 25 ps
    soft_code = min(range(16), key=lambda code: abs(fit.lsb(code) - model.TARGET_LSB_PS))
    step = fit.lsb(soft_code) / SOFT_FRAMES
    intervals = [SOFT_FIRST_DT_PS + n * step for n in range(SOFT_FRAMES)]
    text, nodes = soft_close_deck(environment, vdd, soft_code, intervals)
    passed, cut, start_lag, stop_lag, close, front = soft_close_results(
        runner.run("soft_close", text, measures_may_fail=True), nodes, vdd)
    # The excess is taken over the deck's own free delay, because its widest
    # margins come from S1, which S0's sharp edge makes about 2 ps faster
    # than the stage bench's tau1.
    soft_close, free = model.fit_soft_close(passed, cut)
    # P0 is driven by tdc_edge, not by a stage, so its own delay differs from
    # tau2. The lag is taken to P0's output and the fitted tau2 is taken off.
    stop_lag -= fit.stop_delay(soft_code)
    converter = model.Converter(fit, soft_close, start_lag, stop_lag, close, front)
    model.write_parameters(folder / "model_parameters.txt", converter)

    # trim search and the predicted curve
    landing, trials = model.search(converter)
    print("model trim search, code:ones  " + " ".join(f"{code}:{ones}" for code, ones in trials))
    predicted = converter.linearity(landing)
    levels = measure.transitions(converter.record(landing))

    # jitter estimate at the landing code
    found = resistors(environment)
    if found:
        raise BenchError(f"the netlist holds a resistor ({found[0].strip()!r}), and the noise deck has no "
                         "check that its model makes noise")
    output = runner.run("bias_noise", bias_noise_deck(environment, vdd, landing))
    stage_output = runner.run("stage_noise", stage_noise_deck(environment, vdd, bias_values(output)))
    if "KLU" in output or "KLU" in stage_output:
        raise BenchError("a noise deck ran with KLU, which breaks .noise")
    points = noise_points(stage_output)
    stages = model.STAGES + 1
    line_currents = {1: currents.start_ua, 2: currents.stop(landing)}
    line_delays = {1: fit.start_delay(), 2: fit.stop_delay(landing)}
    qb_slews = {1: interpolate(slew1, landing), 2: interpolate(slew2, landing)}
    q_slews = {1: interpolate(qslew1, landing), 2: interpolate(qslew2, landing)}
    stage_noise, bias_noise = {}, {}
    for line in (1, 2):
        trip, current, gm_over_i, _ = points[line]
        stage_noise[line] = model.StageNoise(
            noise_spectrum(folder / f"discharge{line}.txt"), noise_spectrum(folder / f"output{line}.txt"),
            noise_spectrum(folder / f"input{line}.txt"), current, trip, qb_slews[line], q_slews[line], vdd)
        sensitivity = model.bias_sensitivity(fit.k_ps_ua, line_currents[line], gm_over_i)
        bias_noise[line] = model.BiasNoise(noise_spectrum(folder / f"bias{line}.txt"), sensitivity, line_delays[line])
    jitter = model.jitter(stage_noise[1], stage_noise[2], bias_noise[1], bias_noise[2], stages)

    # transistors at the landing code
    # Transitions 1 to 7 are placed to 0.5 ps. The first is predicted from the
    # model's offset and LSB, each next one from the line through those placed
    # before it, which took fewer conversions than the model's own transitions
    # shifted by their mean error (bench cost note, Model bench placement).
    lsb = predicted.lsb_ps
    guess = placement.Guess(predicted.offset_ps, lsb, PLACEMENT_SPREAD_PS)
    start = cpu_seconds()
    placed, bubbles = convert_bench.place_at(folder / "placement", environment, vdd, landing, guess,
                                             order=PLACEMENT_ORDER, low_ps=PLACEMENT_LOW_PS, below_low=True)
    runner.cpu["converter"] = cpu_seconds() - start
    (folder / "converter_record.csv").write_text(
        "dt_ps,code\n" + "".join(f"{dt:.3f},{code}\n" for dt, code in placed.samples))
    print("transistor conversions, dt_ps:code  " + " ".join(f"{dt:.3f}:{code}" for dt, code in placed.samples))
    transistor_levels = placed.levels[:7]
    transistor_lsb, transistor_offset = slope_of(transistor_levels)

    # model under mismatch draws
    worst_inl = [converter.with_mismatch(MISMATCH_SIGMA_PS, seed).linearity(landing).worst_inl
                 for seed in range(1, MISMATCH_SEEDS + 1)]

    print("model transitions 1 to 8, ps  " + " ".join(f"{level:.2f}" for level in levels))
    print("transistor transitions 1 to 7, ps  " + " ".join("below zero" if level is None else f"{level:.2f}"
                                                       for level in transistor_levels))
    print(f"jitter is an ESTIMATE from .noise at fixed operating points (ngspice has no periodic noise "
          f"analysis and its devices are silent in a transient), {stages} stages of each line")
    for line, name in ((1, "start"), (2, "stop")):
        noise, bias = stage_noise[line], bias_noise[line]
        print(f"  {name} stage, random: discharge of qb {noise.discharge_ps:.3f} ps, q inverter "
              f"{noise.output_ps:.3f} ps, input slicing {noise.input_ps:.3f} ps, together {noise.sigma_ps:.3f} ps; "
              f"bias coherent over {stages} stages {bias.sigma_ps(stages):.3f} ps "
              f"({bias.sensitivity_ps_v:.1f} ps/V, vbn{line} {bias.spectrum.averaged(stages * bias.stage_ps * 1e-12) * 1e6:.1f} uV)")
    print(f"  random {jitter.random_ps:.3f} ps, bias {jitter.bias_ps:.3f} ps, total {jitter.total_ps:.3f} ps")
    cpu = " ".join(f"{name} {seconds:.0f} s" for name, seconds in runner.cpu.items())
    print(f"CPU time of the decks: {cpu}")

    figure("lsb_error_pct", abs(lsb - transistor_lsb) / abs(transistor_lsb) * 100)
    figure("jitter_lsb", jitter.total_ps / lsb)
    figure("jitter_ps", jitter.total_ps)
    figure("jitter_random_ps", jitter.random_ps)
    figure("jitter_bias_ps", jitter.bias_ps)
    figure("landing_code", landing)
    figure("model_lsb_ps", lsb)
    figure("transistor_lsb_ps", transistor_lsb)
    figure("model_offset_ps", predicted.offset_ps)
    figure("transistor_offset_ps", transistor_offset)
    figure("model_dnl_lsb", predicted.worst_dnl)
    figure("model_inl_lsb", predicted.worst_inl)
    figure("model_inl_mismatch_worst_lsb", max(worst_inl))
    figure("residual_lsb_error_ps", lsb - model.TARGET_LSB_PS)
    figure("t0_ps", fit.t0_ps)
    figure("k_ps_ua", fit.k_ps_ua)
    figure("fit_residual_ps", fit.residual_ps)
    figure("soft_close_threshold_ps", soft_close.threshold_ps)
    figure("soft_close_code", soft_code)
    figure("free_delay_ps", free)
    figure("front_delay_ps", front)
    figure("bubbles", bubbles)
    figure("cpu_s", sum(runner.cpu.values()))


if __name__ == "__main__":
    sys.exit(main())
