import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eistak import lines_bench, placement, spice, stimulus  # noqa: E402

VDD = 1.8
STOP_AT = 1.3e-9


def run_waves(code, p9_rise=3.0e-9, end=5.7e-9, late_stage=None):
    """One conversion: P9 ramps up over 100 ps from p9_rise, stages 1 to code are high
    from 1 ns, and late_stage (if any) rises 0.4 ns after P9 has crossed."""
    time = np.array([0.0, 1.0e-9, p9_rise, p9_rise + 100e-12, p9_rise + 0.45e-9, p9_rise + 0.55e-9, 20e-9])
    waves = {"p9": np.array([0.0, 0.0, 0.0, VDD, VDD, VDD, VDD])}
    for k in range(1, 9):
        level = VDD if k <= code else 0.0
        waves[f"s{k}"] = np.array([0.0] + [level] * 6)
    if late_stage:
        waves[f"s{late_stage}"] = np.array([0.0] * 5 + [VDD] * 2)

    # cut the run at its end
    kept = time < end
    cut = {name: np.append(values[kept], np.interp(end, time, values)) for name, values in waves.items()}
    return np.append(time[kept], end), cut


# P9 READ
def test_read_follows_the_p9_crossing():
    time, waves = run_waves(3)
    reading = lines_bench.read_code(time, waves, STOP_AT, VDD)
    assert reading.code == 3
    assert not reading.bubble
    assert reading.read_at == pytest.approx(3.05e-9 + stimulus.LINES_READ, abs=1e-15)


def test_stage_after_the_read_is_not_counted():
    time, waves = run_waves(3, late_stage=4)
    assert lines_bench.read_code(time, waves, STOP_AT, VDD).code == 3


def test_bubble_is_flagged():
    time, waves = run_waves(3)
    waves["s2"] = np.zeros(len(time))
    reading = lines_bench.read_code(time, waves, STOP_AT, VDD)
    assert reading.code == 2
    assert reading.bubble


def test_p9_that_never_rises_fails():
    time, waves = run_waves(8)
    waves["p9"] = np.zeros(len(time))
    with pytest.raises(lines_bench.BenchError, match="never left P9"):
        lines_bench.read_code(time, waves, STOP_AT, VDD)


def test_read_past_the_end_fails():
    time, waves = run_waves(5, p9_rise=3.0e-9, end=3.2e-9)
    with pytest.raises(lines_bench.BenchError, match="before the read"):
        lines_bench.read_code(time, waves, STOP_AT, VDD)


def test_p9_high_at_the_operating_point_fails():
    time, waves = run_waves(8)
    waves["p9"] = np.full(len(time), VDD)
    with pytest.raises(lines_bench.BenchError, match="operating point"):
        lines_bench.read_code(time, waves, STOP_AT, VDD)


# CONVERSION RUNS
class FakeSession:
    """Answers the bench's commands with the waves of a converter whose code steps every 25 ps from 10 ps."""

    def __init__(self, p9_rises=True):
        self.commands = []
        self.stop_at = None
        self.p9_rises = p9_rises

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter @vstop[pwl]"):
            self.stop_at = float(text.split()[6])
        return []

    def vector(self, name):
        dt_ps = (self.stop_at - lines_bench.START_AT) * 1e12
        code = max(0, min(8, int((dt_ps - 10.0) // 25.0) + 1))
        time, waves = run_waves(code, p9_rise=self.stop_at + 2.5e-9)
        if not self.p9_rises:
            waves["p9"] = np.zeros(len(time))
        return time if name == "time" else waves[name[2:-1]]


def test_conversions_place_every_transition():
    session = FakeSession()
    found = placement.place(lines_bench.Lines(session, VDD), lines_bench.GUESS, lines_bench.LOW_PS,
                            lines_bench.HIGH_PS, order=lines_bench.ORDER)
    for k, level in enumerate(found.levels, start=1):
        assert abs(level - (10.0 + 25.0 * (k - 1))) <= 0.5
    assert sum(text.startswith("tran ") for text in session.commands) == found.conversions


def test_conversion_without_p9_names_its_interval():
    with pytest.raises(lines_bench.BenchError, match="at 120 ps"):
        lines_bench.Lines(FakeSession(p9_rises=False), VDD)(120.0)


# DECK
def test_deck_holds_the_cells_and_the_code_8_currents():
    deck = lines_bench.deck_text({"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice"})
    lines = deck.splitlines()
    assert lines[0] == "Eistak lines bench"
    assert ".include /h/header.spice" in lines and ".include /h/cells.spice" in lines
    assert ".param ibias1=0.5u ibias2=0.9444u" in lines
    assert lines[-1] == ".end"
    assert "num_threads=1" in spice.SPICEINIT


def test_command_line_needs_the_signoff_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stopped:
        lines_bench.main(["--folder", str(tmp_path), "--vdd", "1.8"])
    assert stopped.value.code != 0
