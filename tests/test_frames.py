import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eistak import frames, stimulus  # noqa: E402

LSB = 21.0
OFFSET = -2.0


def ideal_code(dt_ps):
    return max(0, min(8, int((dt_ps - OFFSET) // LSB)))


def function_run(code_of=ideal_code):
    test = [frame for frame in stimulus.function_frames() if frame.kind != "calibration"]
    codes = []
    for frame in test:
        if frame.kind in ("no_stop", "late_stop"):
            codes.append(8)
        else:
            codes.append(code_of(frame.dt_ps))
    return test, codes


def faults_of(test, codes, bubbles=None):
    return frames.function_faults(test, codes, bubbles or [False] * len(codes))


# CLEAN CONVERTER
def test_ideal_converter_has_no_fault():
    test, codes = function_run()
    assert sum(faults_of(test, codes).values()) == 0


# EACH KIND OF FAULT
def test_code_below_zero_is_counted():
    test, codes = function_run(lambda dt: 1 if dt <= -10 else ideal_code(dt))
    assert faults_of(test, codes)["below_zero"] == 2


def test_missing_code_is_counted():
    test, codes = function_run(lambda dt: 5 if ideal_code(dt) == 4 else ideal_code(dt))
    faults = faults_of(test, codes)
    assert faults["missing"] == 1


def test_out_of_order_code_is_counted_in_both_staircases():
    test, codes = function_run(lambda dt: 2 if dt == 120 else ideal_code(dt))
    assert faults_of(test, codes)["out_of_order"] == 2


def test_history_counts_a_shift_of_more_than_one_step():
    test, codes = function_run()
    shifted = [ideal_code(frame.dt_ps - 22) if frame.kind == "falling" else code for frame, code in zip(test, codes)]
    assert faults_of(test, shifted)["history"] == 8


def test_history_allows_one_step():
    test, codes = function_run()
    shifted = [ideal_code(frame.dt_ps - 10) if frame.kind == "falling" else code for frame, code in zip(test, codes)]
    assert faults_of(test, shifted)["history"] == 0


def test_missing_stop_must_read_eight():
    test, codes = function_run()
    wrong = [0 if frame.kind == "no_stop" else code for frame, code in zip(test, codes)]
    assert faults_of(test, wrong)["missing_stop"] == 1
    wrong = [7 if frame.kind == "late_stop" else code for frame, code in zip(test, codes)]
    assert faults_of(test, wrong)["missing_stop"] == 1


def test_short_pulse_must_match_the_staircase():
    test, codes = function_run()
    wrong = [8 if frame.kind == "short_pulse" else code for frame, code in zip(test, codes)]
    assert faults_of(test, wrong)["short_pulse"] == 1


def test_bubble_is_counted():
    test, codes = function_run()
    bubbles = [False] * len(codes)
    bubbles[10] = True
    assert faults_of(test, codes, bubbles)["bubble"] == 1


# RECORD ERRORS
def test_truncated_waveform_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(therm0)\n0 0\n1e-9 0\n")
    with pytest.raises(frames.RecordError):
        frames.read_waves(tmp_path / "waves.txt")


def test_garbled_waveform_fails(tmp_path):
    names = " ".join(["time"] + [f"v({name})" for name in frames.THERM + frames.TRIM + ["done"]])
    (tmp_path / "waves.txt").write_text(names + "\n" + " ".join(["0"] * 14) + "\n" + "x " * 14 + "\n")
    with pytest.raises(frames.RecordError):
        frames.read_waves(tmp_path / "waves.txt")


def test_mid_rail_level_fails():
    waves = {"time": [0.0, 1e-6], "therm0": [0.9, 0.9]}
    with pytest.raises(frames.RecordError):
        frames.logic_at(waves, "therm0", 0.5e-6, 1.8)


# LINES BENCH
def lines_waves(width_of=lambda code: 24.0, stop_reaches_p9=True):
    """Waveforms of the lines alone: P9 rises 2 ns after each frame starts, and the
    start stages passed follow transitions spaced by width_of(code)."""
    edges = [0.0]
    for code in range(1, 8):
        edges.append(edges[-1] + width_of(code))
    edges = [5.0 + edge for edge in edges]
    time, columns = [0.0], {name: [0.0] for name in frames.LINES}
    for frame in stimulus.lines_frames():
        code = sum(frame.dt_ps >= edge for edge in edges)
        rise = frame.start + 2e-9
        for t, high in ((rise - 1e-12, False), (rise + 1e-12, True), (frame.start + frame.high, True),
                        (frame.start + frame.high + 1e-12, False)):
            time.append(t)
            columns["p9"].append(1.8 if high and stop_reaches_p9 else 0.0)
            for k in range(1, 9):
                columns[f"s{k}"].append(1.8 if high and k <= code else 0.0)
    return {"time": np.array(time), **{name: np.array(values) for name, values in columns.items()}}


def test_lines_even_codes_give_no_dnl(tmp_path):
    figures = frames.lines_figures(lines_waves(), 1.8, tmp_path)
    assert figures["lsb_ps"] == pytest.approx(24.0, abs=0.5)
    assert figures["dnl_lsb"] < 0.05


def test_lines_wide_code_gives_its_dnl(tmp_path):
    figures = frames.lines_figures(lines_waves(lambda code: 36.0 if code == 4 else 24.0), 1.8, tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(0.45, abs=0.15)


def test_lines_without_stop_edge_fails(tmp_path):
    with pytest.raises(frames.RecordError):
        frames.lines_figures(lines_waves(stop_reaches_p9=False), 1.8, tmp_path)


def test_command_line_reads_each_bench_name(tmp_path):
    for bench in ("function", "convert", "calibrate", "check", "lines"):
        assert frames.main([bench, "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
