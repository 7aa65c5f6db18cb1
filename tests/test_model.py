import math
from dataclasses import replace
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from eistak import lines_bench, measure, model, model_bench  # noqa: E402

# HAND CASE
# t0 = 120 ps and K = 30 ps uA give tau1 = 120 + 30 / 0.5 = 180 ps, with DAC
# currents in units of 1/18 uA (start 9 units, stop 10 + code units). With no
# lags and no soft close, start stage k passes when dt + tau2 - k LSB >=
# threshold, so with a threshold of 150 ps transition k sits at 150 - tau2 + k LSB.
#   code 4: tau2 = 158.571, LSB = 21.429, T6 = 120.00 (six ones at 150 ps, kept)
#   code 5: tau2 = 156.000, LSB = 24.000, T6 = 138.00 (kept)
#   code 6: tau2 = 153.750, LSB = 26.250, T6 = 153.75 (five ones, dropped)
#   code 8: tau2 = 150.000, LSB = 30.000, T6 = 180.00 (dropped)
# The search tries 8, 4, 6 and 5 and lands on 5.
T0_PS = 120.0
K_PS_UA = 30.0
THRESHOLD_PS = 150.0
STEP_PS = 0.25
UNIT_UA = 1.0 / 18
CURRENTS = model.DacCurrents(9 * UNIT_UA, tuple((10 + code) * UNIT_UA for code in range(16)))


def hand_converter(currents=CURRENTS, **changes):
    curve = model.SoftClose((0.0, 500.0), (0.0, 0.0), THRESHOLD_PS)
    converter = model.Converter(model.StageFit(T0_PS, K_PS_UA, 0.0, currents), curve, 0.0, 0.0, 0.0)
    return converter if not changes else replace(converter, **changes)


def hand_lsb(code):
    return K_PS_UA / CURRENTS.start_ua - K_PS_UA / CURRENTS.stop(code)


def dac_log(rows):
    return "Circuit: eistak model bench, DAC currents\n" + "".join(f"dac {row}\n" for row in rows)


# STAGE DELAYS
def test_fit_recovers_t0_and_k():
    tau1 = {code: T0_PS + K_PS_UA / CURRENTS.start_ua for code in (0, 5, 10, 15)}
    tau2 = {code: T0_PS + K_PS_UA / CURRENTS.stop(code) for code in (0, 5, 10, 15)}
    fit = model.fit_stage(tau1, tau2, CURRENTS)
    assert fit.t0_ps == pytest.approx(T0_PS, abs=1e-6)
    assert fit.k_ps_ua == pytest.approx(K_PS_UA, abs=1e-6)
    assert fit.residual_ps < 1e-6


def test_stop_delay_passes_through_measured_codes():
    # tau2 bends away from t0 + K/I, and the model must still read each
    # measured code exactly and follow 1/I between two of them.
    tau2 = {0: 173.8, 4: 158.5, 8: 150.9, 15: 143.9}
    fit = model.fit_stage({code: 180.0 for code in tau2}, tau2, CURRENTS)
    for code, value in tau2.items():
        assert fit.stop_delay(code) == pytest.approx(value, abs=1e-9)
    k = (158.5 - 150.9) / (1 / CURRENTS.stop(4) - 1 / CURRENTS.stop(8))
    assert fit.stop_delay(6) == pytest.approx(150.9 + k * (1 / CURRENTS.stop(6) - 1 / CURRENTS.stop(8)), abs=1e-9)
    assert fit.lsb(6) == pytest.approx(180.0 - fit.stop_delay(6))
    assert fit.residual_ps > 0.3


def test_fit_rejects_delay_that_grows_with_current():
    with pytest.raises(model.ModelError):
        model.fit_stage({0: 150.0}, {0: 160.0, 15: 190.0}, CURRENTS)


def test_known_lsb_and_flat_dnl():
    result = hand_converter().linearity(5)
    assert result.lsb_ps == pytest.approx(hand_lsb(5), abs=0.1)
    assert result.offset_ps == pytest.approx(THRESHOLD_PS - (T0_PS + K_PS_UA / CURRENTS.stop(5)), abs=0.3)
    assert result.worst_dnl < 0.02


def test_slow_start_stage_widens_its_code():
    # S3 5 ps slow moves transitions 4 to 8 by 5 ps. The fitted slope gains
    # sum((k - 4) e_k) / 28 = 30 / 28 ps, so code 3 reads (LSB + 5) / (LSB + 30/28) - 1.
    draws = (0.0, 0.0, 0.0, 5.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    result = hand_converter(start_draw_ps=draws).linearity(5)
    fitted = hand_lsb(5) + 30 / 28
    assert result.lsb_ps == pytest.approx(fitted, abs=0.1)
    assert result.dnl[2] == pytest.approx((hand_lsb(5) + 5) / fitted - 1, abs=0.015)
    assert max(abs(value) for n, value in enumerate(result.dnl) if n != 2) < 0.06


def test_swapped_start_and_stop_flip_the_sign():
    # With start and stop swapped the converter sees the interval negated.
    record = [(-dt, code) for dt, code in hand_converter().record(5)]
    result = measure.linearity(measure.transitions(record))
    assert result.lsb_ps == pytest.approx(-hand_lsb(5), abs=0.1)


def test_soft_close_slows_only_the_stage_it_closes():
    # A stage closed at the threshold takes 40 ps longer, so the stage after
    # it gets that much less margin and every transition from 2 on moves later.
    curve = model.SoftClose((THRESHOLD_PS, THRESHOLD_PS + 10.0, 500.0), (40.0, 0.0, 0.0), THRESHOLD_PS)
    plain = measure.transitions(hand_converter().record(5))
    slow = measure.transitions(hand_converter(soft_close=curve).record(5))
    assert slow[0] == pytest.approx(plain[0], abs=STEP_PS)
    assert all(b >= a - STEP_PS for a, b in zip(plain, slow))


# TRIM SEARCH
def test_search_lands_on_hand_code():
    code, trials = model.search(hand_converter())
    assert [trial for trial, _ in trials] == [8, 4, 6, 5]
    assert [ones >= model.KEEP_ONES for _, ones in trials] == [False, True, False, True]
    assert code == 5


def test_search_keeps_on_six_not_five():
    # A threshold of 146 ps puts T6 at 149.75 ps at code 6 (six ones, kept) and
    # at 163.65 ps at code 7 (dropped), so the search lands on 6.
    curve = model.SoftClose((0.0, 500.0), (0.0, 0.0), THRESHOLD_PS - 4.0)
    code, trials = model.search(hand_converter(soft_close=curve))
    assert trials[2] == (6, 6)
    assert code == 6


# SOFT-CLOSE CURVE
def test_soft_close_threshold_between_cut_and_passed():
    passed = [(110.0 + n, 200.0 - n) for n in range(30)]
    curve, free = model.fit_soft_close(passed, cut=[104.0, 100.0])
    assert curve.threshold_ps == pytest.approx(107.0)
    assert free == pytest.approx(np.mean([200.0 - n for n in range(20, 30)]))


def test_soft_close_without_cut_stage_fails():
    with pytest.raises(model.ModelError):
        model.fit_soft_close([(110.0 + n, 180.0) for n in range(30)], cut=[])


# DAC CURRENTS
def test_measured_currents_set_the_landing():
    # With bit 2 at half weight, codes 4 to 7 carry 2 to 5 units over the
    # base and code 7 carries the 15 units of the hand case's code 5. The
    # search keeps 4 (eight ones), 6 (seven) and 7 (six, T6 = 138 ps) and
    # lands on 7, with the hand case's 24 ps LSB.
    units = [10 + (code & 0b1011) + 2 * (code >> 2 & 1) for code in range(16)]
    currents = model.DacCurrents(9 * UNIT_UA, tuple(unit * UNIT_UA for unit in units))
    converter = hand_converter(currents)
    code, trials = model.search(converter)
    assert [trial for trial, _ in trials] == [8, 4, 6, 7]
    assert code == 7
    assert converter.linearity(7).lsb_ps == pytest.approx(24.0, abs=0.1)


def test_dac_output_reads():
    rows = [f"{code} 0.5 {(10 + code) / 18:.6f}" for code in range(16)]
    currents = model_bench.dac_results(dac_log(rows))
    assert currents.start_ua == pytest.approx(0.5)
    assert currents.stop(15) == pytest.approx(25 / 18, abs=1e-6)


@pytest.mark.parametrize("change", ["missing", "garbled", "nan", "zero", "repeated"])
def test_bad_dac_output_fails(change):
    rows = [f"{code} 0.5 {(10 + code) / 18:.6f}" for code in range(16)]
    if change == "missing":
        del rows[11]
    elif change == "garbled":
        rows[11] = "11 0.5 0.8O3"
    elif change == "nan":
        rows[11] = "11 0.5 nan"
    elif change == "zero":
        rows[11] = "11 0.5 0"
    else:
        rows[12] = rows[11]
    with pytest.raises((model.ModelError, model_bench.BenchError)):
        model_bench.dac_results(dac_log(rows))


def test_current_table_without_every_code_fails():
    with pytest.raises(model.ModelError):
        model.dac_currents({code: (0.5, 0.6) for code in range(15)})
    with pytest.raises(model.ModelError):
        model.dac_currents({**{code: (0.5, 0.6) for code in range(16)}, 3: (0.5, float("inf"))})


# JITTER ESTIMATE
def white(density):
    frequency = np.logspace(6, 13, 4000)
    return model.Spectrum(frequency, np.full_like(frequency, density))


def test_white_noise_gives_known_sigma():
    # White density S averaged over a window T has a variance of S / (2 T).
    # The discharge part is a charge over T, so its variance is S T / 2.
    current = 30e-6
    slew = 0.018                    # V/ps, so qb takes (1.8 - 0.9) / 0.018 = 50 ps to the trip point
    q_slew = 0.009                  # V/ps, so the q window is 0.9 / 0.009 = 100 ps
    noise = model.StageNoise(white(1e-23), white(1e-16), white(4e-16), current, 0.9, slew, q_slew, 1.8)
    assert noise.discharge_ps == pytest.approx(math.sqrt(1e-23 * 50e-12 / 2) / current * 1e12, rel=0.03)
    assert noise.output_ps == pytest.approx(math.sqrt(1e-16 / (2 * 100e-12)) / q_slew, rel=0.03)
    assert noise.input_ps == pytest.approx(2 * noise.output_ps, rel=1e-6)
    assert noise.sigma_ps == pytest.approx(math.sqrt(noise.discharge_ps ** 2 + 5 * noise.output_ps ** 2), rel=1e-6)


def test_bias_noise_adds_in_amplitude():
    # A bias noise well below 1 / (9 x 200 ps) moves all nine stages alike,
    # so the line's part is nine times one stage's, where the random parts
    # grow as the square root of the stage count.
    frequency = np.logspace(6, 7, 200)
    bias = model.BiasNoise(model.Spectrum(frequency, np.full_like(frequency, 1e-16)), -100.0, 200.0)
    one = 100.0 * math.sqrt(1e-16 * (1e7 - 1e6))
    assert bias.sigma_ps(1) == pytest.approx(one, rel=0.01)
    assert bias.sigma_ps(9) == pytest.approx(9 * one, rel=0.01)
    noise = model.StageNoise(white(1e-23), white(1e-16), white(4e-16), 30e-6, 0.9, 0.018, 0.009, 1.8)
    total = model.jitter(noise, noise, bias, bias, 9)
    assert total.random_ps == pytest.approx(math.sqrt(18 * noise.sigma_ps ** 2 + noise.output_ps ** 2))
    assert total.bias_ps == pytest.approx(math.sqrt(2) * 9 * one, rel=0.01)
    assert total.total_ps == pytest.approx(math.hypot(total.random_ps, total.bias_ps))


def test_bias_sensitivity_from_the_fit():
    # K / I = 30 ps at 1 uA, and a stage current with gm/I = 4 per volt
    # moves 0.4% for 1 mV, so the stage is 0.12 ps slower for 1 mV lower.
    assert model.bias_sensitivity(30.0, 1.0, 4.0) * 1e-3 == pytest.approx(-0.12)


# PARAMETER FILES AND BENCH OUTPUT
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, hand_converter())
    again = model.read_parameters(path)
    assert again.linearity(5).lsb_ps == pytest.approx(hand_lsb(5), abs=0.1)


@pytest.mark.parametrize("name", ["model_missing.txt", "model_garbled.txt", "model_no_curve.txt", "model_no_current.txt",
                                  "model_nan_current.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / name)


def test_good_parameter_file_reads():
    converter = model.read_parameters(CASES / "model_good.txt")
    assert converter.fit.k_ps_ua == pytest.approx(21.0)
    assert converter.soft_close.threshold_ps == pytest.approx(108.0)


def test_garbled_bench_output_fails():
    text = (CASES / "stage_garbled.log").read_text()
    with pytest.raises(model_bench.BenchError):
        model_bench.stage_results(text)


def test_failed_stage_measure_fails():
    text = (CASES / "stage_failed.log").read_text()
    with pytest.raises(model_bench.BenchError):
        model_bench.stage_results(text)


def test_stage_output_reads():
    tau1, tau2, slew1, slew2, q_slew1, q_slew2 = model_bench.stage_results((CASES / "stage_good.log").read_text())
    assert tau1[3] == pytest.approx(180.06, abs=0.01)
    assert tau2[15] == pytest.approx(141.0, abs=0.01)
    assert slew1[0] == pytest.approx(0.012)
    assert q_slew2[8] == pytest.approx(0.0075)


def test_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_spectrum(tmp_path / "noise1.txt")


# LINES BENCH CURRENTS
# The lines bench drives the drawn array with fixed currents written as
# numbers, so they are checked against the units of the DAC netlist here.
def test_lines_bench_currents_match_the_dac_netlist():
    import re
    dac = (ROOT / "cells" / "tdc_dac.spice").read_text()

    def units(prefix):
        return len(re.findall(rf"^{prefix}\d+ ", dac, re.M))

    unit = 1.0 / units("XMR")
    assert lines_bench.START_CURRENT_UA == pytest.approx(units("XMA") * unit, rel=0.01)
    assert lines_bench.STOP_CURRENT_UA == pytest.approx((units("XMB") + 8) * unit, rel=0.01)
    for bit in range(4):
        assert units(f"XMT{bit}U") == 2 ** bit


def test_transistor_slope_without_transition_1():
    levels = [None] + [10.0 + 25.0 * k for k in range(2, 8)]
    lsb, offset = model_bench.slope_of(levels)
    assert lsb == pytest.approx(25.0)
    assert offset == pytest.approx(10.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.slope_of([None, None, None, None, 110.0, 135.0, 160.0])
