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
    test, codes = function_run(lambda dt: 2 if dt == 130 else ideal_code(dt))
    assert faults_of(test, codes)["out_of_order"] == 2


def falling_shifted_by(shift_ps):
    test, codes = function_run()
    return test, [ideal_code(frame.dt_ps - shift_ps) if frame.kind == "falling" else code
                  for frame, code in zip(test, codes)]


def test_history_counts_a_shift_of_three_steps_at_every_transition():
    assert faults_of(*falling_shifted_by(30))["history"] == 8
    assert faults_of(*falling_shifted_by(-30))["history"] == 8


def test_history_counts_a_shift_of_more_than_one_step_where_a_falling_frame_sees_it():
    assert faults_of(*falling_shifted_by(22))["history"] > 0


def test_history_allows_one_step_either_way():
    assert faults_of(*falling_shifted_by(10))["history"] == 0
    assert faults_of(*falling_shifted_by(-10))["history"] == 0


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


# CODES AND MAIN BENCHES
def codes_run(read=lambda frame: frame.code):
    test = stimulus.codes_frames()
    return test, [read(frame) for frame in test]


def test_codes_clean_converter_has_no_fault():
    test, codes = codes_run()
    assert sum(frames.codes_faults(test, codes, [False] * len(codes)).values()) == 0


def test_codes_frames_cover_every_code_once():
    test = stimulus.codes_frames()
    assert sorted(frame.code for frame in test if frame.kind == "code") == list(range(9))
    assert [frame.kind for frame in test[:2]] == ["no_stop", "below_zero"]
    assert all(frame.code != before.code for before, frame in zip(test, test[1:]))


def test_codes_swapped_hold_inputs_give_a_bubble():
    test, codes = codes_run()
    bubbles = [frame.code == 5 and frame.kind == "code" for frame in test]
    assert frames.codes_faults(test, codes, bubbles)["bubble"] == 1


def test_codes_repeated_and_missing_code():
    test, codes = codes_run(lambda frame: 4 if frame.code == 5 and frame.kind == "code" else frame.code)
    faults = frames.codes_faults(test, codes, [False] * len(codes))
    assert faults["missing"] == 1 and faults["repeated"] == 1 and faults["out_of_order"] == 1


def test_codes_below_zero_and_missing_stop():
    test, codes = codes_run(lambda frame: {"below_zero": 1, "no_stop": 7}.get(frame.kind, frame.code))
    faults = frames.codes_faults(test, codes, [False] * len(codes))
    assert faults["below_zero"] == 1 and faults["missing_stop"] == 1


def test_codes_frames_of_the_wrong_bench_fail():
    test = stimulus.function_frames()
    with pytest.raises(frames.RecordError):
        frames.codes_faults(test, [0] * len(test), [False] * len(test))


def waves_reading(frame_list, code_of, vdd=1.8, done=True, trim=8):
    """Logic levels that hold each frame's code from its start to the next frame."""
    time, columns = [], {name: [] for name in frames.THERM + frames.TRIM + ["done"]}
    for frame in frame_list:
        code = code_of(frame)
        for t in (frame.start, frame.start + 99e-9):
            time.append(t)
            for k, name in enumerate(frames.THERM):
                columns[name].append(vdd if k < code else 0.0)
            for k, name in enumerate(frames.TRIM):
                columns[name].append(vdd if trim >> k & 1 else 0.0)
            columns["done"].append(vdd if done else 0.0)
    return {"time": np.array(time), **{name: np.array(values) for name, values in columns.items()}}


def test_main_reads_trim_and_codes():
    test = [frame for frame in stimulus.main_frames() if frame.kind != "calibration"]
    figures = frames.main_figures(waves_reading(test, lambda frame: frame.code), 1.8)
    assert figures["code_faults"] == 0 and figures["trim"] == 8


def test_main_without_done_fails():
    test = [frame for frame in stimulus.main_frames() if frame.kind != "calibration"]
    with pytest.raises(frames.RecordError):
        frames.main_figures(waves_reading(test, lambda frame: frame.code, done=False), 1.8)


def test_codes_stopped_short_fails():
    test = stimulus.codes_frames()
    with pytest.raises(frames.RecordError):
        frames.codes_figures(waves_reading(test[:-1], lambda frame: frame.code), 1.8)


def test_codes_include_picks_each_corner():
    text = stimulus.include_text("codes")
    trim = stimulus.LANDING_TRIM
    assert f".param trim_code={{(vdd < 1.75 ? {trim['ss']} : vdd > 1.85 ? {trim['ff']} : {trim['tt']})}}" in text
    assert "Vrst" not in text


# CALIBRATION CLOCK
def test_clock_wakes_the_fsm_once_then_runs_through_the_search():
    points = stimulus.clock_points()
    states = [state for _, state in points]
    assert states == ["0s"] + ["1s", "0s"] * (len(points) // 2)
    rises = [time for time, state in points if state == "1s"]
    assert rises[0] == stimulus.WAKE_AT
    assert rises[1] == pytest.approx(stimulus.CLK_START)
    assert rises[-1] + stimulus.CLK_PERIOD == pytest.approx(stimulus.CLK_STOP)
    assert all(later > earlier for earlier, later in zip(points, points[1:]))


def test_clock_file_is_read_back():
    rows = [line.split() for line in stimulus.clock_text().splitlines()]
    points = stimulus.clock_points()
    assert len(rows) == len(points)
    for (time, state), (expected_time, expected_state) in zip(rows, points):
        assert float(time) == pytest.approx(expected_time, abs=1e-15) and state == expected_state


# MAXIMUM STEP CHECK
def write_step_waves(path, stop_late_ps=0.0, silent=None, vdd=1.8):
    """clka and every stage rising as 20 ps ramps at fixed times in each free frame."""
    names = ["clka"] + frames.STAGES
    rises = {"clka": 0.0}
    for k, name in enumerate(frames.STAGES):
        rises[name] = 300 + 20 * k + (stop_late_ps if "xlines.p" in name or name == "xtop.p9" else 0.0)
    corners = {name: [(0.0, 0.0)] for name in names}
    for frame in stimulus.step_frames():
        for name in names:
            if name == silent:
                continue
            rise = frame.start + (100 + rises[name]) * 1e-12
            fall = frame.start + frame.high
            corners[name] += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd), (fall, vdd), (fall + 10e-12, 0.0)]
    time = np.unique(np.concatenate([[t for t, _ in corners[name]] for name in names]))
    columns = [time] + [np.interp(time, *zip(*corners[name])) for name in names]
    header = "time " + " ".join(f"v({name})" for name in names)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    path.write_text(header + "\n" + rows + "\n")


def test_step_same_edges_give_no_shift(tmp_path):
    for step in stimulus.STEP_MAX_STEPS:
        write_step_waves(tmp_path / f"waves_{step}.txt")
    figures = frames.step_figures(tmp_path, 1.8)
    assert max(figures.values()) < 1e-3


def test_step_late_stop_line_gives_its_shift(tmp_path):
    write_step_waves(tmp_path / "waves_1n.txt")
    write_step_waves(tmp_path / "waves_5n.txt")
    write_step_waves(tmp_path / "waves_10n.txt", stop_late_ps=0.6)
    figures = frames.step_figures(tmp_path, 1.8)
    assert figures["pair_shift_10n_ps"] == pytest.approx(0.6, abs=0.01)
    assert figures["pair_shift_5n_ps"] < 1e-3


def test_step_missing_pass_fails(tmp_path):
    write_step_waves(tmp_path / "waves_1n.txt")
    write_step_waves(tmp_path / "waves_5n.txt")
    with pytest.raises(frames.RecordError):
        frames.step_figures(tmp_path, 1.8)


def test_step_stage_that_never_rises_fails(tmp_path):
    for step in stimulus.STEP_MAX_STEPS:
        write_step_waves(tmp_path / f"waves_{step}.txt", silent="xtop.s8" if step == "5n" else None)
    with pytest.raises(frames.RecordError):
        frames.step_figures(tmp_path, 1.8)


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


def test_command_line_reads_each_bench_name(tmp_path):
    for bench in ("function", "calibrate", "codes", "main", "step"):
        assert frames.main([bench, "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
