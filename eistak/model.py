import math
import random
from dataclasses import dataclass, replace

import numpy as np

from eistak import measure

STAGES = 8
CALIBRATION_DT_PS = 150.0
KEEP_ONES = 6
RESET_CODE = 0b1000
TARGET_LSB_PS = 25.0

TRIM_CODES = 16

# Sweep of the model's transfer curve
CURVE_FIRST_PS = -10.0
CURVE_LAST_PS = 260.0
CURVE_STEP_PS = 0.25


class ModelError(ValueError):
    pass


# DAC CURRENTS
@dataclass(frozen=True)
class DacCurrents:
    """I1 and I2 in uA, as the DAC deck measured them at one corner."""
    start_ua: float
    stop_ua: tuple              # I2 at codes 0..15

    def stop(self, code):
        if not 0 <= code < TRIM_CODES:
            raise ModelError(f"trim code {code} is outside 0..{TRIM_CODES - 1}")
        return self.stop_ua[code]


def dac_currents(table):
    """DacCurrents from a dict code: (I1, I2) in uA that must hold every code 0..15."""
    missing = [code for code in range(TRIM_CODES) if code not in table]
    if missing:
        raise ModelError(f"the DAC current table has no row for code {', '.join(map(str, missing))}")
    extra = sorted(set(table) - set(range(TRIM_CODES)))
    if extra:
        raise ModelError(f"the DAC current table has rows for codes {extra} outside 0..{TRIM_CODES - 1}")
    for code in range(TRIM_CODES):
        try:
            start, stop = (float(value) for value in table[code])
        except (TypeError, ValueError):
            raise ModelError(f"the DAC current row of code {code} is not two numbers: {table[code]!r}") from None
        if not (math.isfinite(start) and math.isfinite(stop)) or start <= 0 or stop <= 0:
            raise ModelError(f"the DAC current at code {code} is not a positive finite number "
                             f"(I1 {start}, I2 {stop} uA)")
    starts = [float(table[code][0]) for code in range(TRIM_CODES)]
    return DacCurrents(float(np.mean(starts)), tuple(float(table[code][1]) for code in range(TRIM_CODES)))


# STAGE DELAY
@dataclass(frozen=True)
class StageFit:
    """t0 + K / I, fitted over both lines, with the measured points that the model reads.

    I is the DAC current of the line at the code, as the DAC deck measured it.
    Where the points are given, tau1 is the measured one and tau2 follows
    t0 + K / I through the two measured codes on either side, because one t0
    and K for all sixteen codes missed tau2 by up to 1.8 ps (ff)."""
    t0_ps: float
    k_ps_ua: float              # K, in ps uA
    residual_ps: float          # worst |measured - fitted| over the points of the fit
    currents: DacCurrents
    tau1_ps: float | None = None
    stop_points: tuple = ()     # (code, tau2_ps), codes rising

    def delay(self, current_ua):
        return self.t0_ps + self.k_ps_ua / current_ua

    def start_delay(self):
        return self.tau1_ps if self.tau1_ps is not None else self.delay(self.currents.start_ua)

    def stop_delay(self, code):
        current = self.currents.stop
        if len(self.stop_points) < 2:
            return self.delay(current(code))
        codes = [point[0] for point in self.stop_points]
        upper = min(max(np.searchsorted(codes, code), 1), len(codes) - 1)
        (low, low_tau), (high, high_tau) = self.stop_points[upper - 1], self.stop_points[upper]
        inverse_low, inverse_high = 1 / current(low), 1 / current(high)
        if inverse_low == inverse_high:
            raise ModelError(f"the DAC gives the same I2 at codes {low} and {high}")
        k = (low_tau - high_tau) / (inverse_low - inverse_high)
        return high_tau + k * (1 / current(code) - inverse_high)

    def lsb(self, code):
        return self.start_delay() - self.stop_delay(code)


def fit_stage(tau1_ps, tau2_ps, currents):
    """t0 and K from tau1 (a dict code: ps, at the fixed start current) and tau2 (code: ps).

    Both lines are fitted together, so t0 is one number for the cell."""
    if not tau2_ps or len(tau2_ps) < 2:
        raise ModelError("the stage fit needs tau2 at two trim codes or more")
    amps, delays = [], []
    for code, value in sorted(tau1_ps.items()):
        amps.append(currents.start_ua)
        delays.append(value)
    for code, value in sorted(tau2_ps.items()):
        amps.append(currents.stop(code))
        delays.append(value)
    delays = np.asarray(delays, dtype=float)
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ModelError("a stage delay is missing, negative or not a number")
    inverse = 1 / np.asarray(amps)
    matrix = np.column_stack([np.ones_like(inverse), inverse])
    (t0, k), *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    if k <= 0:
        raise ModelError(f"fitted K is {k:.3g} ps uA, so the delay does not fall with current")
    residual = float(np.max(np.abs(matrix @ np.array([t0, k]) - delays)))
    points = tuple(sorted((int(code), float(value)) for code, value in tau2_ps.items()))
    if any(high[1] >= low[1] for low, high in zip(points, points[1:])):
        raise ModelError("tau2 does not fall from code to code")
    return StageFit(float(t0), float(k), residual, currents, float(np.mean(list(tau1_ps.values()))), points)


# SOFT CLOSE
@dataclass(frozen=True)
class SoftClose:
    """A start stage's delay against the margin by which its partner closes it.

    margin is the time from the stage's input rising to its partner's qn
    falling. Below threshold_ps the stage is cut and never passes the edge."""
    margin_ps: tuple
    excess_ps: tuple            # delay over the free delay
    threshold_ps: float

    def excess(self, margin):
        if margin >= self.margin_ps[-1]:
            return max(self.excess_ps[-1], 0.0)
        return float(np.interp(margin, self.margin_ps, self.excess_ps))


def fit_soft_close(passed, cut, free_points=10):
    """The curve from (margin, delay) of stages that passed and the margins of stages that were cut.

    The excess is taken over the free delay, which is the mean over the
    widest margins. Points with equal margins are averaged."""
    if len(passed) < 2 * free_points:
        raise ModelError(f"only {len(passed)} soft-close points, need {2 * free_points}")
    if not cut:
        raise ModelError("no stage was cut, so the soft-close threshold is unknown")
    points = sorted(passed)
    margin = np.array([m for m, _ in points])
    delay = np.array([d for _, d in points])
    free = float(delay[-free_points:].mean())
    lowest_passed = float(margin[0])
    highest_cut = max(cut)
    if highest_cut >= lowest_passed:
        # A cut stage above a passed one means the threshold lies inside the
        # overlap, so take its middle.
        overlap = [m for m in cut if m >= lowest_passed]
        threshold = (lowest_passed + max(overlap)) / 2
    else:
        threshold = (lowest_passed + highest_cut) / 2
    unique, index = np.unique(np.round(margin, 1), return_inverse=True)
    excess = np.array([delay[index == n].mean() for n in range(len(unique))]) - free
    return SoftClose(tuple(unique.tolist()), tuple(excess.tolist()), float(threshold)), free


# CONVERTER
@dataclass(frozen=True)
class Converter:
    """The race of one conversion, in ps from the clka and clkb edges at the source.

    start_lag_ps: clka to the input of the front start stage S0.
    stop_lag_ps: clkb to the output of the front stop stage P0, less tau2.
    close_ps: a stop stage's q rising to its qn falling."""
    fit: StageFit
    soft_close: SoftClose
    start_lag_ps: float
    stop_lag_ps: float
    close_ps: float
    front_ps: float | None = None                   # free delay of S0, which the delay match drives; None for tau1
    start_draw_ps: tuple = (0.0,) * (STAGES + 1)   # mismatch of S0..S8
    stop_draw_ps: tuple = (0.0,) * (STAGES + 1)    # mismatch of P0..P8

    def delays(self, code):
        tau1 = self.fit.start_delay()
        tau2 = self.fit.stop_delay(code)
        start = [tau1] * (STAGES + 1)
        if self.front_ps is not None:
            start[0] = self.front_ps
        return ([delay + draw for delay, draw in zip(start, self.start_draw_ps)],
                [tau2 + draw for draw in self.stop_draw_ps])

    def convert(self, dt_ps, code):
        """Number of start stages S1..S8 that the start edge passes."""
        start_delays, stop_delays = self.delays(code)
        arrival = self.start_lag_ps
        stop_out = dt_ps + self.stop_lag_ps
        passed = 0
        for stage in range(STAGES + 1):
            stop_out += stop_delays[stage]
            margin = stop_out + self.close_ps - arrival
            if margin < self.soft_close.threshold_ps:
                break
            arrival += start_delays[stage] + self.soft_close.excess(margin)
            if stage > 0:
                passed += 1
        return passed

    def record(self, code, first=CURVE_FIRST_PS, last=CURVE_LAST_PS, step=CURVE_STEP_PS):
        count = int(round((last - first) / step)) + 1
        intervals = [first + n * step for n in range(count)]
        return [(dt, self.convert(dt, code)) for dt in intervals]

    def linearity(self, code):
        samples = self.record(code)
        return measure.linearity(measure.transitions(samples))

    def with_mismatch(self, sigma_ps, seed):
        """A copy whose start stages carry seeded draws of one pair's delay sigma."""
        draw = random.Random(seed)
        return replace(self, start_draw_ps=tuple(draw.gauss(0.0, sigma_ps) for _ in range(STAGES + 1)))


# TRIM SEARCH
def search(converter, dt_ps=CALIBRATION_DT_PS):
    """The FSM's successive approximation, MSB first from 1000.

    A trial bit stays when the interval gives six or more ones. Returns the
    landing code and the ones counted at each trial."""
    code = 0
    trials = []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        ones = converter.convert(dt_ps, trial)
        trials.append((trial, ones))
        if ones >= KEEP_ONES:
            code = trial
    return code, trials


# JITTER ESTIMATE
# This is an ESTIMATE. ngspice has no periodic noise analysis and its devices
# are silent in a transient, so every part below comes from .noise at a fixed
# operating point that stands for one moment of the edge.
@dataclass(frozen=True)
class Spectrum:
    """One-sided noise density in V^2/Hz or A^2/Hz against frequency."""
    frequency_hz: np.ndarray
    density: np.ndarray

    def averaged(self, window_s):
        """rms of the noise averaged over window_s, which passes sinc^2(f T) of the density."""
        if not window_s > 0:
            raise ModelError(f"a noise window of {window_s} s")
        f = np.asarray(self.frequency_hz, dtype=float)
        return math.sqrt(np.trapezoid(np.asarray(self.density, dtype=float) * np.sinc(f * window_s) ** 2, f))


@dataclass(frozen=True)
class StageNoise:
    """Random timing noise of one stage on a noiseless bias, in three parts.

    discharge: current into qb (A^2/Hz) with qb held at the trip point of
    the q inverter and the input and enable high, which is the noise of the
    stack and the keeper. Its charge over the time qb takes from the supply
    to the trip point, divided by the current, is a time.
    output: voltage at q (V^2/Hz) with qb held at that trip point, which is
    the noise of MP2 and MN4, divided by the slew of q.
    input: referred to the input (V^2/Hz) with the input where the stack
    passes half its current, which is mostly MN1 slicing the edge of the
    stage before, divided by the slew of q."""
    discharge: Spectrum
    output: Spectrum
    input: Spectrum
    current_a: float
    trip_v: float
    qb_slew_v_per_ps: float
    q_slew_v_per_ps: float
    vdd: float

    def __post_init__(self):
        if min(self.current_a, self.qb_slew_v_per_ps, self.q_slew_v_per_ps) <= 0:
            raise ModelError("the stage current and the edge slews must be positive")
        if not 0 < self.trip_v < self.vdd:
            raise ModelError(f"the trip point of qb ({self.trip_v} V) is not between the rails")

    @property
    def discharge_ps(self):
        window = (self.vdd - self.trip_v) / self.qb_slew_v_per_ps * 1e-12
        return window * self.discharge.averaged(window) / self.current_a * 1e12

    @property
    def q_window_s(self):
        return self.vdd / 2 / self.q_slew_v_per_ps * 1e-12

    @property
    def output_ps(self):
        return self.output.averaged(self.q_window_s) / self.q_slew_v_per_ps

    @property
    def input_ps(self):
        return self.input.averaged(self.q_window_s) / self.q_slew_v_per_ps

    @property
    def sigma_ps(self):
        return math.sqrt(self.discharge_ps ** 2 + self.output_ps ** 2 + self.input_ps ** 2)


@dataclass(frozen=True)
class BiasNoise:
    """Voltage noise of one line's bias (V^2/Hz) and a stage's delay sensitivity to it.

    Every stage of the line sees the same vbn, so an edge through n stages
    takes the noise averaged over its passage n times over in amplitude."""
    spectrum: Spectrum
    sensitivity_ps_v: float     # d(delay)/d(vbn) of one stage
    stage_ps: float

    def sigma_ps(self, stages):
        window = stages * self.stage_ps * 1e-12
        return stages * abs(self.sensitivity_ps_v) * self.spectrum.averaged(window)


def bias_sensitivity(k_ps_ua, current_ua, gm_over_i):
    """d(delay)/d(vbn) in ps/V: -K/I of the fit times the stage current's gm/I to vbn."""
    return -k_ps_ua / current_ua * gm_over_i


@dataclass(frozen=True)
class Jitter:
    random_ps: float
    bias_ps: float

    @property
    def total_ps(self):
        return math.hypot(self.random_ps, self.bias_ps)


def jitter(start_noise, stop_noise, start_bias, stop_bias, stages=STAGES + 1):
    """rms timing noise of a conversion in which each edge passes the given number of stages.

    The random parts of the stages add in power. The stop stage that closes
    the deciding start stage adds its qn inverter once, taken equal to its q
    inverter's term because the two inverters have the same sizes. Each
    line's bias part adds coherently over its stages, and the two lines add in
    power, which ignores the part of the noise that vbn1 and vbn2 share
    through the DAC's reference and would cancel in the interval."""
    random_ps = math.sqrt(stages * (start_noise.sigma_ps ** 2 + stop_noise.sigma_ps ** 2)
                          + stop_noise.output_ps ** 2)
    bias_ps = math.hypot(start_bias.sigma_ps(stages), stop_bias.sigma_ps(stages))
    return Jitter(random_ps, bias_ps)


# PARAMETER FILE
PARAMETERS = ("t0_ps", "k_ps_ua", "start_lag_ps", "stop_lag_ps", "close_ps", "threshold_ps")


def read_parameters(path):
    """A converter from a parameter file of name = value lines and margin_ps,excess_ps rows."""
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read parameters {path}: {error}") from None
    values, curve = {}, []
    for number, line in enumerate(lines, start=1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        try:
            if "=" in text:
                name, value = (part.strip() for part in text.split("=", 1))
                values[name] = float(value)
            else:
                margin, excess = (float(part) for part in text.split(","))
                curve.append((margin, excess))
        except ValueError:
            raise ModelError(f"{path}, line {number}: unparsed line {line!r}") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    if any(not math.isfinite(value) for value in values.values()):
        raise ModelError(f"{path}: a value is not finite")
    if len(curve) < 2:
        raise ModelError(f"{path}: the soft-close curve needs two rows or more")
    curve.sort()
    soft_close = SoftClose(tuple(m for m, _ in curve), tuple(e for _, e in curve), values["threshold_ps"])
    points = tuple(sorted((int(name[len("tau2_code_"):-3]), value) for name, value in values.items()
                          if name.startswith("tau2_code_")))
    stop = {int(name[len("i2_code_"):-3]): value for name, value in values.items() if name.startswith("i2_code_")}
    if "i1_ua" not in values:
        raise ModelError(f"{path}: no value for i1_ua")
    try:
        currents = dac_currents({code: (values["i1_ua"], value) for code, value in stop.items()})
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    fit = StageFit(values["t0_ps"], values["k_ps_ua"], values.get("residual_ps", 0.0), currents,
                   values.get("tau1_ps"), points)
    return Converter(fit, soft_close, values["start_lag_ps"], values["stop_lag_ps"], values["close_ps"],
                     values.get("front_ps"))


def write_parameters(path, converter):
    lines = [f"t0_ps = {converter.fit.t0_ps:.4f}",
             f"k_ps_ua = {converter.fit.k_ps_ua:.4f}",
             f"residual_ps = {converter.fit.residual_ps:.4f}",
             *([f"tau1_ps = {converter.fit.tau1_ps:.4f}"] if converter.fit.tau1_ps is not None else []),
             *[f"tau2_code_{code}_ps = {value:.4f}" for code, value in converter.fit.stop_points],
             f"i1_ua = {converter.fit.currents.start_ua:.6f}",
             *[f"i2_code_{code}_ua = {value:.6f}" for code, value in enumerate(converter.fit.currents.stop_ua)],
             f"start_lag_ps = {converter.start_lag_ps:.4f}",
             f"stop_lag_ps = {converter.stop_lag_ps:.4f}",
             f"close_ps = {converter.close_ps:.4f}",
             f"threshold_ps = {converter.soft_close.threshold_ps:.4f}",
             *([f"front_ps = {converter.front_ps:.4f}"] if converter.front_ps is not None else []),
             "# soft close: margin_ps, excess_ps"]
    lines += [f"{m:.2f},{e:.3f}" for m, e in zip(converter.soft_close.margin_ps, converter.soft_close.excess_ps)]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
