import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from eistak import measure, model, stimulus
from eistak.frames import THERM, RecordError, read_codes, read_waves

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

# CONVERTER DECK
# The staircase starts well below the model's transition 1, because the
# model's offset came out 7 ps to 8 ps high at tt and ss.
CONVERTER_FRAMES = 24
CONVERTER_START = 20e-9
CONVERTER_BELOW_LSB = 1.2
CONVERTER_MARGIN_LSB = 0.6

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
    lines = [deck_head("stage delays", environment)]
    lines += converter_lines(STAGE_CODES[0])
    lines += [f"Vclka clka_source 0 pwl(0 0 {CLKA_AT:.4e} 0 {CLKA_AT + stimulus.EDGE:.4e} {{vdd}})",
              f"Vclkb clkb_source 0 pwl(0 0 {STAGE_CLKB_AT:.4e} 0 {STAGE_CLKB_AT + stimulus.EDGE:.4e} {{vdd}})",
              ".control", "set num_threads=1",
              f"save v(xtop.s1) v(xtop.s7) v(xtop.xlines.p1) v(xtop.xlines.p7) v({start_qb}) v({stop_qb})",
              f"let half = {half}"]
    for code in STAGE_CODES:
        lines += alter_trim(code, vdd)
        lines += [f"tran 1n {STAGE_STOP:.4e} 0 1n"]
        for name, first, last in (("tau1", "xtop.s1", "xtop.s7"), ("tau2", "xtop.xlines.p1", "xtop.xlines.p7")):
            lines += [f"let {name} = {FAILED}",
                      f"meas tran {name} trig v({first}) val=$&half rise=1 targ v({last}) val=$&half rise=1"]
        # ngspice's meas has no deriv, so the slew is taken between 40% and 60% of the supply
        for name, node in (("slew1", start_qb), ("slew2", stop_qb)):
            lines += [f"let {name} = {FAILED}",
                      f"meas tran {name} trig v({node}) val={0.6 * vdd} fall=1 targ v({node}) val={0.4 * vdd} fall=1",
                      f"let {name} = {0.2 * vdd} / {name}"]
        lines += [f"echo \"stage {code} $&tau1 $&tau2 $&slew1 $&slew2\""]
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


def noise_deck(environment, vdd, code):
    """One start stage and one stop stage in evaluation, on the bias of the converter at code.

    Each stage's qb is held at half the supply by a probe source, so the noise
    of the current that discharges qb during an edge is read through it."""
    lines = [deck_head("stage noise", environment), "vdd vdd 0 {vdd}", "Iref iref 0 1u"]
    lines += trim_sources(code)
    lines += ["xdac iref trim0 trim1 trim2 trim3 vbn1 vbn2 vdd 0 tdc_dac",
              "xlines 0 0 0 vbn1 vbn2 s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd 0 tdc_lines"]
    for line, bias in ((1, "vbn1"), (2, "vbn2")):
        lines += [f"xdut{line} vdd vdd {bias} q{line} qn{line} vdd 0 tdc_latch_n",
                  f"xnext{line} q{line} vdd {bias} next{line} nextn{line} vdd 0 tdc_latch_n",
                  f"Vprobe{line} xdut{line}.qb 0 dc {{vdd / 2}} ac 1",
                  f"Hsense{line} sense{line} 0 Vprobe{line} 1",
                  f"Rsense{line} sense{line} 0 1e12"]
    lines += [".control", "set num_threads=1", "op",
              "let current1 = -i(vprobe1)", "let current2 = -i(vprobe2)",
              "echo \"current $&current1 $&current2\""]
    for line in (1, 2):
        lines += [f"noise v(sense{line}) vprobe{line} dec {NOISE_POINTS} {NOISE_FROM:.0e} {NOISE_TO:.0e}",
                  "setplot previous",
                  f"wrdata noise{line}.txt onoise_spectrum",
                  "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_spectrum(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the noise spectrum {path}: {error}") from None
    if table.shape[1] < 2 or len(table) < 10 or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise BenchError(f"{path}: no usable noise spectrum")
    return table[:, 0], table[:, 1] ** 2


def converter_frames(first_ps, last_ps):
    step = (last_ps - first_ps) / (CONVERTER_FRAMES - 1)
    return [stimulus.Frame(CONVERTER_START + n * stimulus.TEST_PERIOD, stimulus.TEST_HIGH,
                           round(first_ps + n * step, 3), "rising") for n in range(CONVERTER_FRAMES)]


def converter_deck(environment, code, frames):
    stop = frames[-1].read + 1e-9
    lines = [deck_head("converter at a fixed trim code", environment)]
    lines += converter_lines(code)
    lines += [f"Vclka clka_source 0 {stimulus.pwl(stimulus.clka_points(frames))}",
              f"Vclkb clkb_source 0 {stimulus.pwl(stimulus.clkb_points(frames))}",
              f".tran 1n {stop:.6e} 0 1n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({name})" for name in THERM),
              "run",
              "linearize " + " ".join(f"v({name})" for name in THERM),
              "wrdata converter_waves.txt " + " ".join(f"v({name})" for name in THERM),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    table = rows(output, "stage", 5)
    codes = [int(row[0]) for row in table]
    if codes != list(STAGE_CODES):
        raise BenchError(f"stage deck gave codes {codes}, expected {list(STAGE_CODES)}")
    tau1, tau2, slew1, slew2 = {}, {}, {}, {}
    for code, t1, t2, s1, s2 in table:
        if min(t1, t2, s1, s2) <= 0:
            raise BenchError(f"a stage measure failed at code {int(code)}")
        tau1[int(code)] = t1 / 6 * 1e12
        tau2[int(code)] = t2 / 6 * 1e12
        slew1[int(code)] = s1 * 1e-12
        slew2[int(code)] = s2 * 1e-12
    return tau1, tau2, slew1, slew2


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
def converter_results(folder, frames, vdd):
    waves = read_waves(folder / "converter_waves.txt", THERM)
    codes, bubbles = read_codes(waves, frames, vdd)
    samples = [(frame.dt_ps, code) for frame, code in zip(frames, codes)]
    (folder / "converter_record.csv").write_text(
        "dt_ps,code\n" + "".join(f"{dt:g},{code}\n" for dt, code in samples))
    print("transistor staircase, dt_ps:code  " + " ".join(f"{dt:g}:{code}" for dt, code in samples))
    levels = measure.transitions(samples, codes=range(1, 8))
    lsb, offset = measure.line_fit(levels)
    return lsb, offset, levels, sum(bubbles)


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistak.model_bench")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    environment = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if arguments.folder is None or arguments.vdd is None or missing:
        parser.error("needs SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    try:
        run(Runner(arguments.folder), environment, arguments.vdd)
    except (BenchError, RecordError, model.ModelError, measure.MeasurementError) as error:
        print(f"eistak.model_bench: {error}", file=sys.stderr)
        return 1
    return 0


def run(runner, environment, vdd):
    folder = runner.folder

    # stage delays and the fit of t0 + K/I
    tau1, tau2, slew1, slew2 = stage_results(runner.run("stage", stage_deck(environment, vdd)))
    fit = model.fit_stage(tau1, tau2)
    for code in STAGE_CODES:
        print(f"stage bench, code {code}: tau1 {tau1[code]:.2f} ps, tau2 {tau2[code]:.2f} ps, "
              f"t0 + K/I {fit.delay(model.start_current_ua()):.2f} ps and {fit.delay(model.stop_current_ua(code)):.2f} ps")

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
    output = runner.run("noise", noise_deck(environment, vdd, landing))
    if "KLU" in output:
        raise BenchError("the noise deck ran with KLU, which breaks .noise")
    currents = rows(output, "current", 2)
    if len(currents) != 1 or min(currents[0]) <= 0:
        raise BenchError("the noise deck gave no stage current")
    start_noise = model.StageNoise(*noise_spectrum(folder / "noise1.txt"), currents[0][0],
                                   interpolate(slew1, landing), vdd)
    stop_noise = model.StageNoise(*noise_spectrum(folder / "noise2.txt"), currents[0][1],
                                  interpolate(slew2, landing), vdd)
    jitter = model.jitter_ps(start_noise, stop_noise)

    # transistors at the landing code
    lsb = predicted.lsb_ps
    frames = converter_frames(levels[0] - CONVERTER_BELOW_LSB * lsb, levels[6] + CONVERTER_MARGIN_LSB * lsb)
    runner.run("converter", converter_deck(environment, landing, frames))
    transistor_lsb, transistor_offset, transistor_levels, bubbles = converter_results(folder, frames, vdd)

    # model under mismatch draws
    worst_inl = [converter.with_mismatch(MISMATCH_SIGMA_PS, seed).linearity(landing).worst_inl
                 for seed in range(1, MISMATCH_SEEDS + 1)]

    print("model transitions 1 to 8, ps  " + " ".join(f"{level:.2f}" for level in levels))
    print("transistor transitions 1 to 7, ps  " + " ".join(f"{level:.2f}" for level in transistor_levels))
    print(f"jitter is an ESTIMATE from .noise of one stage over its edge slew: start stage "
          f"{start_noise.sigma_ps:.3f} ps, stop stage {stop_noise.sigma_ps:.3f} ps, "
          f"{model.STAGES + 1} stages of each line")
    cpu = " ".join(f"{name} {seconds:.0f} s" for name, seconds in runner.cpu.items())
    print(f"CPU time of the decks: {cpu}")

    figure("lsb_error_pct", abs(lsb - transistor_lsb) / abs(transistor_lsb) * 100)
    figure("jitter_lsb", jitter / lsb)
    figure("jitter_ps", jitter)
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
