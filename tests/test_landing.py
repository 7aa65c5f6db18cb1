import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eistak.landing_bench import landing_faults  # noqa: E402


def test_landing_on_the_five_six_transition_has_no_fault():
    assert landing_faults(6, 5) == 0


def test_landing_one_code_low_is_a_fault():
    # The settled code above the landing still reads six ones.
    assert landing_faults(7, 6) == 1


def test_landing_one_code_high_is_a_fault():
    assert landing_faults(5, 4) == 1


def test_both_readings_wrong_are_two_faults():
    assert landing_faults(5, 6) == 2


def test_top_code_has_no_code_above():
    assert landing_faults(6, None) == 0
    assert landing_faults(5, None) == 1
