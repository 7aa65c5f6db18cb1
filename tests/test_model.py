import math
from dataclasses import replace
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from eistak import measure, model, model_bench  # noqa: E402

# HAND CASE
# t0 = 120 ps and K = 30 ps uA give tau1 = 120 + 30 / 0.5 = 180 ps, with the
# DAC's 1/18 uA units (start 9 units, stop 10 + code units). With no lags and
# no soft close, start stage k passes when dt + tau2 - k LSB >= threshold, so
# with a threshold of 150 ps transition k sits at 150 - tau2 + k LSB.
#   code 4: tau2 = 158.571, LSB = 21.429, T6 = 120.00 (six ones at 150 ps, kept)
#   code 5: tau2 = 156.000, LSB = 24.000, T6 = 138.00 (kept)
#   code 6: tau2 = 153.750, LSB = 26.250, T6 = 153.75 (five ones, dropped)
#   code 8: tau2 = 150.000, LSB = 30.000, T6 = 180.00 (dropped)
# The search tries 8, 4, 6 and 5 and lands on 5.
T0_PS = 120.0
K_PS_UA = 30.0
THRESHOLD_PS = 150.0
STEP_PS = 0.25


def hand_converter(**changes):
    curve = model.SoftClose((0.0, 500.0), (0.0, 0.0), THRESHOLD_PS)
    converter = model.Converter(model.StageFit(T0_PS, K_PS_UA, 0.0), curve, 0.0, 0.0, 0.0)
    return converter if not changes else replace(converter, **changes)


def hand_lsb(code):
    return K_PS_UA / model.start_current_ua() - K_PS_UA / model.stop_current_ua(code)


# STAGE DELAYS
def test_fit_recovers_t0_and_k():
    tau1 = {code: T0_PS + K_PS_UA / model.start_current_ua() for code in (0, 5, 10, 15)}
    tau2 = {code: T0_PS + K_PS_UA / model.stop_current_ua(code) for code in (0, 5, 10, 15)}
    fit = model.fit_stage(tau1, tau2)
    assert fit.t0_ps == pytest.approx(T0_PS, abs=1e-6)
    assert fit.k_ps_ua == pytest.approx(K_PS_UA, abs=1e-6)
    assert fit.residual_ps < 1e-6


def test_stop_delay_passes_through_measured_codes():
    # tau2 bends away from t0 + K/I, and the model must still read each
    # measured code exactly and follow 1/I between two of them.
    tau2 = {0: 173.8, 4: 158.5, 8: 150.9, 15: 143.9}
    fit = model.fit_stage({code: 180.0 for code in tau2}, tau2)
    for code, value in tau2.items():
        assert fit.stop_delay(code) == pytest.approx(value, abs=1e-9)
    k = (158.5 - 150.9) / (1 / model.stop_current_ua(4) - 1 / model.stop_current_ua(8))
    assert fit.stop_delay(6) == pytest.approx(150.9 + k * (1 / model.stop_current_ua(6) - 1 / model.stop_current_ua(8)), abs=1e-9)
    assert fit.lsb(6) == pytest.approx(180.0 - fit.stop_delay(6))
    assert fit.residual_ps > 0.3


def test_fit_rejects_delay_that_grows_with_current():
    with pytest.raises(model.ModelError):
        model.fit_stage({0: 150.0}, {0: 160.0, 15: 190.0})


def test_known_lsb_and_flat_dnl():
    result = hand_converter().linearity(5)
    assert result.lsb_ps == pytest.approx(hand_lsb(5), abs=0.1)
    assert result.offset_ps == pytest.approx(THRESHOLD_PS - (T0_PS + K_PS_UA / model.stop_current_ua(5)), abs=0.3)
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


# JITTER ESTIMATE
def test_white_noise_gives_known_sigma():
    # White density S over a window T gives a charge variance of S T / 2.
    density = 1e-23
    current = 30e-6
    slew = 0.018                    # V/ps, so the window is 0.9 / 0.018 = 50 ps
    frequency = np.logspace(6, 13, 4000)
    noise = model.StageNoise(frequency, np.full_like(frequency, density), current, slew, 1.8)
    expected = math.sqrt(density * 50e-12 / 2) / current * 1e12
    assert noise.sigma_ps == pytest.approx(expected, rel=0.03)
    total = model.jitter_ps(noise, noise)
    assert total == pytest.approx(math.sqrt(18) * expected, rel=0.03)


# PARAMETER FILES AND BENCH OUTPUT
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, hand_converter())
    again = model.read_parameters(path)
    assert again.linearity(5).lsb_ps == pytest.approx(hand_lsb(5), abs=0.1)


@pytest.mark.parametrize("name", ["model_missing.txt", "model_garbled.txt", "model_no_curve.txt", "no_such_file.txt"])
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
    tau1, tau2, slew1, slew2 = model_bench.stage_results((CASES / "stage_good.log").read_text())
    assert tau1[3] == pytest.approx(180.06, abs=0.01)
    assert tau2[15] == pytest.approx(141.0, abs=0.01)
    assert slew1[0] == pytest.approx(0.012)


def test_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_spectrum(tmp_path / "noise1.txt")


# DAC CONSTANTS
# The model's unit current and unit counts are written again from
# cells/tdc_dac.spice, and the lines bench's currents from both. This reads
# the netlist so that the copies cannot drift apart.
def test_dac_units_match_the_netlist():
    import re
    dac = (ROOT / "cells" / "tdc_dac.spice").read_text()

    def units(prefix):
        return len(re.findall(rf"^{prefix}\d+ ", dac, re.M))

    assert model.UNIT_UA == pytest.approx(1.0 / units("XMR"))
    assert model.START_UNITS == units("XMA")
    assert model.STOP_BASE_UNITS == units("XMB")
    for bit in range(4):
        assert units(f"XMT{bit}U") == 2 ** bit
    lines = (ROOT / "benches" / "lines.sp").read_text()
    found = re.search(r"^\.param ibias1=([0-9.]+)u ibias2=([0-9.]+)u", lines, re.M)
    assert found, "benches/lines.sp has no .param line of ibias1 and ibias2 in uA"
    assert float(found.group(1)) == pytest.approx(model.start_current_ua(), rel=0.01)
    assert float(found.group(2)) == pytest.approx(model.stop_current_ua(8), rel=0.01)
