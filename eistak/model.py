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

# The trim DAC in units of 1 uA / 18 (55.6 nA): nine for the start line, a
# base of ten and one a code for the stop line (tdc_dac).
UNIT_UA = 1.0 / 18
START_UNITS = 9
STOP_BASE_UNITS = 10

# Sweep of the model's transfer curve
CURVE_FIRST_PS = -10.0
CURVE_LAST_PS = 260.0
CURVE_STEP_PS = 0.25


class ModelError(ValueError):
    pass


def start_current_ua():
    return START_UNITS * UNIT_UA


def stop_current_ua(code):
    if not 0 <= code <= 15:
        raise ModelError(f"trim code {code} is outside 0..15")
    return (STOP_BASE_UNITS + code) * UNIT_UA


# STAGE DELAY
@dataclass(frozen=True)
class StageFit:
    """t0 + K / I, fitted over both lines, with the measured points that the model reads.

    Where the points are given, tau1 is the measured one and tau2 follows
    t0 + K / I through the two measured codes on either side, because one t0
    and K for all sixteen codes missed tau2 by up to 1.8 ps (ff)."""
    t0_ps: float
    k_ps_ua: float              # K, in ps uA
    residual_ps: float          # worst |measured - fitted| over the points of the fit
    tau1_ps: float | None = None
    stop_points: tuple = ()     # (code, tau2_ps), codes rising

    def delay(self, current_ua):
        return self.t0_ps + self.k_ps_ua / current_ua

    def start_delay(self):
        return self.tau1_ps if self.tau1_ps is not None else self.delay(start_current_ua())

    def stop_delay(self, code):
        if len(self.stop_points) < 2:
            return self.delay(stop_current_ua(code))
        codes = [point[0] for point in self.stop_points]
        upper = min(max(np.searchsorted(codes, code), 1), len(codes) - 1)
        (low, low_tau), (high, high_tau) = self.stop_points[upper - 1], self.stop_points[upper]
        inverse_low, inverse_high = 1 / stop_current_ua(low), 1 / stop_current_ua(high)
        k = (low_tau - high_tau) / (inverse_low - inverse_high)
        return high_tau + k * (1 / stop_current_ua(code) - inverse_high)

    def lsb(self, code):
        return self.start_delay() - self.stop_delay(code)


def fit_stage(tau1_ps, tau2_ps):
    """t0 and K from tau1 (a dict code: ps, at the fixed start current) and tau2 (code: ps).

    Both lines are fitted together, so t0 is one number for the cell."""
    if not tau2_ps or len(tau2_ps) < 2:
        raise ModelError("the stage fit needs tau2 at two trim codes or more")
    currents, delays = [], []
    for code, value in sorted(tau1_ps.items()):
        currents.append(start_current_ua())
        delays.append(value)
    for code, value in sorted(tau2_ps.items()):
        currents.append(stop_current_ua(code))
        delays.append(value)
    delays = np.asarray(delays, dtype=float)
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ModelError("a stage delay is missing, negative or not a number")
    inverse = 1 / np.asarray(currents)
    matrix = np.column_stack([np.ones_like(inverse), inverse])
    (t0, k), *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    if k <= 0:
        raise ModelError(f"fitted K is {k:.3g} ps uA, so the delay does not fall with current")
    residual = float(np.max(np.abs(matrix @ np.array([t0, k]) - delays)))
    points = tuple(sorted((int(code), float(value)) for code, value in tau2_ps.items()))
    if any(high[1] >= low[1] for low, high in zip(points, points[1:])):
        raise ModelError("tau2 does not fall from code to code")
    return StageFit(float(t0), float(k), residual, float(np.mean(list(tau1_ps.values()))), points)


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
@dataclass(frozen=True)
class StageNoise:
    """Noise of the current that discharges qb, from .noise with qb held at half the supply.

    During an edge that current discharges qb from the supply to half of it
    in edge_s = (vdd / 2) / slew. The noise charge over that window, divided
    by qb's capacitance, is the output noise at the switching point, and
    divided by the slew it is the timing noise. The capacitance cancels, so
    sigma = noise charge / current."""
    frequency_hz: np.ndarray
    density_a2_hz: np.ndarray   # one-sided current noise density
    current_a: float
    slew_v_per_ps: float
    vdd: float

    @property
    def edge_s(self):
        if self.slew_v_per_ps <= 0 or self.current_a <= 0:
            raise ModelError("the edge slew and the stage current must be positive")
        return self.vdd / 2 / self.slew_v_per_ps * 1e-12

    @property
    def charge_c(self):
        # A window of length T passes |sin(pi f T) / (pi f)|^2 of the density.
        f = np.asarray(self.frequency_hz, dtype=float)
        window = (np.sin(np.pi * f * self.edge_s) / (np.pi * f)) ** 2
        return math.sqrt(np.trapezoid(np.asarray(self.density_a2_hz) * window, f))

    @property
    def sigma_ps(self):
        return self.charge_c / self.current_a * 1e12


def jitter_ps(start_noise, stop_noise, stages=STAGES + 1):
    """rms timing noise of a conversion, summed in power over every stage that the two edges pass.

    This is an estimate: ngspice has no periodic noise analysis and its
    devices are silent in a transient, so each stage's noise is taken from a
    .noise run at a fixed operating point."""
    return math.sqrt(stages * start_noise.sigma_ps ** 2 + stages * stop_noise.sigma_ps ** 2)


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
    fit = StageFit(values["t0_ps"], values["k_ps_ua"], values.get("residual_ps", 0.0), values.get("tau1_ps"), points)
    return Converter(fit, soft_close, values["start_lag_ps"], values["stop_lag_ps"], values["close_ps"],
                     values.get("front_ps"))


def write_parameters(path, converter):
    lines = [f"t0_ps = {converter.fit.t0_ps:.4f}",
             f"k_ps_ua = {converter.fit.k_ps_ua:.4f}",
             f"residual_ps = {converter.fit.residual_ps:.4f}",
             *([f"tau1_ps = {converter.fit.tau1_ps:.4f}"] if converter.fit.tau1_ps is not None else []),
             *[f"tau2_code_{code}_ps = {value:.4f}" for code, value in converter.fit.stop_points],
             f"start_lag_ps = {converter.start_lag_ps:.4f}",
             f"stop_lag_ps = {converter.stop_lag_ps:.4f}",
             f"close_ps = {converter.close_ps:.4f}",
             f"threshold_ps = {converter.soft_close.threshold_ps:.4f}",
             *([f"front_ps = {converter.front_ps:.4f}"] if converter.front_ps is not None else []),
             "# soft close: margin_ps, excess_ps"]
    lines += [f"{m:.2f},{e:.3f}" for m, e in zip(converter.soft_close.margin_ps, converter.soft_close.excess_ps)]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
