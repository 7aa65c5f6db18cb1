import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eistak import settle  # noqa: E402

BASE = 0.9
STEP = 0.02     # V a code


def record(tau_up=200e-9, tau_down=200e-9, codes=settle.CODES, sample=2e-9, tau_of=None):
    """vbn2 as a first-order response to the trim sequence, with its own time constant each way."""
    time = np.arange(0.0, settle.stop_time(codes) + sample / 2, sample)
    level = np.full(len(time), BASE + STEP * codes[0])
    start_level = level[0]
    for start, before, after in settle.schedule(codes):
        tau = tau_up if after > before else tau_down
        if tau_of:
            tau = tau_of(before, after, tau)
        target = BASE + STEP * after
        later = time >= start
        level[later] = target + (start_level - target) * np.exp(-(time[later] - start) / tau)
        start_level = target + (start_level - target) * math.exp(-settle.HOLD / tau)
    return time, level


def expected_residual(size, tau):
    """Residual at the decision time against the value at the end of the hold, as the bench reads it."""
    left = math.exp(-settle.HOLD / tau)
    return size * (math.exp(-settle.DECISION / tau) - left) / (1 - left)


def write_record(path, time, level):
    lines = [" time              v(xtop.vbn2)     "]
    lines += [f" {t:.10e}  {v:.10e} " for t, v in zip(time, level)]
    path.write_text("\n".join(lines) + "\n")


# FIGURES
def test_figures_of_a_known_exponential():
    tau = 200e-9
    figures = settle.settle_figures(*record(tau, tau))
    assert figures["residual_4_codes"] == pytest.approx(expected_residual(4, tau), rel=0.01)
    assert figures["residual_2_codes"] == pytest.approx(expected_residual(2, tau), rel=0.01)
    assert figures["residual_1_code"] == pytest.approx(expected_residual(1, tau), rel=0.01)
    assert figures["tau_ns"] == pytest.approx(200, rel=0.01)
    assert figures["reset_settle_us"] == pytest.approx(tau * math.log(8 / 0.1) * 1e6, rel=0.01)


def test_moves_outside_the_search_set_no_residual():
    # 4 to 0 is a four-code move that the search never makes.
    slow_outside = lambda before, after, tau: tau if (before, after) in settle.SAR_MOVES else 1.5 * tau
    figures = settle.settle_figures(*record(tau_of=slow_outside))
    assert figures["residual_4_codes"] == pytest.approx(expected_residual(4, 200e-9), rel=0.01)


def test_search_moves_are_the_fourteen_trials():
    assert len(settle.SAR_MOVES) == 14
    assert {(8, 12), (8, 4), (12, 14), (2, 1), (14, 15)} <= settle.SAR_MOVES
    assert (4, 0) not in settle.SAR_MOVES


@pytest.mark.parametrize("tau_up, tau_down", [(150e-9, 300e-9), (300e-9, 150e-9)])
def test_slower_direction_sets_the_figures(tau_up, tau_down):
    figures = settle.settle_figures(*record(tau_up, tau_down))
    slow = max(tau_up, tau_down)
    assert figures["residual_4_codes"] == pytest.approx(expected_residual(4, slow), rel=0.01)
    assert figures["residual_1_code"] == pytest.approx(expected_residual(1, slow), rel=0.01)
    assert figures["tau_ns"] == pytest.approx(slow * 1e9, rel=0.01)


def test_move_up_and_down_read_the_same():
    time, level = record(250e-9, 250e-9)
    moves = settle.measure_moves(time, level)
    up = next(move for move in moves if (move.before, move.after) == (8, 12))
    down = next(move for move in moves if (move.before, move.after) == (8, 4))
    assert settle.residual(time, level, up) == pytest.approx(expected_residual(4, 250e-9), rel=0.01)
    assert settle.residual(time, level, down) == pytest.approx(expected_residual(4, 250e-9), rel=0.01)
    assert up.code_step == pytest.approx(STEP, rel=1e-3)
    assert down.code_step == pytest.approx(STEP, rel=1e-3)


def test_reset_settle_time_is_that_of_the_longer_reset():
    # 15 to 8 moves down, 0 to 8 moves up
    time, level = record(tau_up=150e-9, tau_down=250e-9)
    assert settle.settle_figures(time, level)["reset_settle_us"] == pytest.approx(
        250e-9 * math.log(7 / 0.1) * 1e6, rel=0.01)


# BAD RECORDS
def test_missing_record_fails(tmp_path):
    with pytest.raises(settle.RecordError, match="cannot read"):
        settle.read_record(tmp_path / settle.RECORD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / settle.RECORD
    time, level = record()
    write_record(path, time, level)
    lines = path.read_text().splitlines()
    lines[100] = " 1.98e-07  nan?"
    path.write_text("\n".join(lines))
    with pytest.raises(settle.RecordError, match="unparsed"):
        settle.read_record(path)

    path.write_text(" time  v(xtop.vbn1)\n 0 1\n 1e-9 1\n")
    with pytest.raises(settle.RecordError, match="no vector xtop.vbn2"):
        settle.read_record(path)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / settle.RECORD
    time, level = record()
    kept = time < 30e-6
    write_record(path, time[kept], level[kept])
    with pytest.raises(settle.RecordError, match="short of"):
        settle.measure_moves(*settle.read_record(path))


def test_unsettled_hold_fails():
    with pytest.raises(settle.RecordError, match="not settled"):
        settle.measure_moves(*record(600e-9, 600e-9))


def test_record_of_another_sequence_fails():
    other = list(settle.CODES)
    other[other.index(9)] = 11
    with pytest.raises(settle.RecordError, match="same way"):
        settle.measure_moves(*record(codes=other))


# DECK AND COMMAND
def test_deck_holds_the_sequence():
    settle.check_deck((ROOT / "benches" / "settle.sp").read_text())
    other = list(settle.CODES)
    other[1] = 4
    with pytest.raises(settle.RecordError, match="differ"):
        settle.check_deck("\n".join(settle.trim_sources(other)))


def test_command_prints_figures_and_fails_without_a_record(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("\n".join(settle.trim_sources()) + "\n")
    write_record(tmp_path / settle.RECORD, *record())
    assert settle.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"residual_4_codes", "residual_2_codes", "residual_1_code", "reset_settle_us", "tau_ns"}
    assert float(printed["tau_ns"]) == pytest.approx(200, rel=0.01)

    (tmp_path / settle.RECORD).unlink()
    assert settle.main(["--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
