import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Put the project root on the path so that a bare pytest run finds the package without installing it.
sys.path.insert(0, str(ROOT))

from eistak.measure import MeasurementError, linearity, read_record, transitions  # noqa: E402

TOLERANCE = 1e-9

# KNOWN STEP
# Code k starts at dt = 3 + 25k on a 1 ps grid, so the last sample below it is 2 + 25k and
# every transition sits half a sample early at 2.5 + 25k. The fitted line is then exactly
# LSB 25 ps, offset 2.5 ps, with zero DNL and INL.
KNOWN_TRANSITIONS = [27.5, 52.5, 77.5, 102.5, 127.5, 152.5, 177.5, 202.5]

# UNEVEN STEPS
# Shifts e_k (ps) are added to the known-step transitions. With e_1 = e_8 = 0 and
# sum((k - 4) e_k) = 0 over k = 1..7, both the fitted and the endpoint LSB stay 25 ps, so
# DNL_k = (e_k+1 - e_k) / 25, INL_k = e_k / 25 and offset = 2.5 + sum(e_1..e_7) / 7.
UNEVEN = {
    "dnl_positive_first": dict(
        transitions=[27.5, 52.5, 75.5, 97.5, 129.5, 150.5, 177.5, 202.5],
        offset=1.5,
        dnl=[0.0, -0.08, -0.12, 0.28, -0.16, 0.08, 0.0],
        inl=[0.0, 0.0, -0.08, -0.20, 0.08, -0.08, 0.0, 0.0],
        worst_dnl=0.28,
        worst_inl=0.20,
    ),
    "dnl_negative_first": dict(
        transitions=[27.5, 52.5, 79.5, 107.5, 125.5, 154.5, 177.5, 202.5],
        offset=3.5,
        dnl=[0.0, 0.08, 0.12, -0.28, 0.16, -0.08, 0.0],
        inl=[0.0, 0.0, 0.08, 0.20, -0.08, 0.08, 0.0, 0.0],
        worst_dnl=0.28,
        worst_inl=0.20,
    ),
    "dnl_positive_last": dict(
        transitions=[27.5, 54.5, 74.5, 95.5, 128.5, 152.5, 177.5, 202.5],
        offset=1.5,
        dnl=[0.08, -0.20, -0.16, 0.32, -0.04, 0.0, 0.0],
        inl=[0.0, 0.08, -0.12, -0.28, 0.04, 0.0, 0.0, 0.0],
        worst_dnl=0.32,
        worst_inl=0.28,
    ),
    "dnl_negative_last": dict(
        transitions=[27.5, 50.5, 80.5, 109.5, 126.5, 152.5, 177.5, 202.5],
        offset=3.5,
        dnl=[-0.08, 0.20, 0.16, -0.32, 0.04, 0.0, 0.0],
        inl=[0.0, -0.08, 0.12, 0.28, -0.04, 0.0, 0.0, 0.0],
        worst_dnl=0.32,
        worst_inl=0.28,
    ),
}


def measure(name):
    samples = read_record(CASES / f"{name}.csv")
    levels = transitions(samples)
    return levels, linearity(levels)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "eistak.measure", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def known_step_text():
    return (CASES / "known_step.csv").read_text()


# CASE FILES
def test_cases_match_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.write_cases(tmp_path)

    generated = sorted(path.name for path in tmp_path.glob("*.csv"))
    committed = sorted(path.name for path in CASES.glob("*.csv"))
    assert generated == committed
    for name in generated:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# KNOWN STEP
def test_known_step():
    levels, result = measure("known_step")

    assert levels == pytest.approx(KNOWN_TRANSITIONS, abs=TOLERANCE)
    assert result.lsb_ps == pytest.approx(25.0, abs=TOLERANCE)
    assert result.offset_ps == pytest.approx(2.5, abs=TOLERANCE)
    assert result.dnl == pytest.approx([0.0] * 7, abs=TOLERANCE)
    assert result.inl == pytest.approx([0.0] * 8, abs=TOLERANCE)
    assert result.worst_dnl == pytest.approx(0.0, abs=TOLERANCE)
    assert result.worst_inl == pytest.approx(0.0, abs=TOLERANCE)


def test_known_step_swapped():
    levels, result = measure("known_step_swapped")

    assert levels == pytest.approx([-t for t in KNOWN_TRANSITIONS], abs=TOLERANCE)
    assert result.lsb_ps == pytest.approx(-25.0, abs=TOLERANCE)
    assert result.offset_ps == pytest.approx(-2.5, abs=TOLERANCE)
    assert result.dnl == pytest.approx([0.0] * 7, abs=TOLERANCE)
    assert result.inl == pytest.approx([0.0] * 8, abs=TOLERANCE)


def test_cli_known_step():
    completed = run_cli("tests/cases/known_step.csv")

    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == [
        "lsb_ps = 25.0000",
        "offset_ps = 2.5000",
        "dnl_lsb = 0.0000",
        "inl_lsb = 0.0000",
    ]
    assert completed.stderr == ""


# SPURIOUS CODE
def test_spurious_high_code_moves_one_sample():
    # Code 6 at dt = 10 ps leaves one fewer sample below codes 1..6, so T1..T6 move down by
    # exactly one 1 ps sample and T7, T8 stay put.
    levels, _ = measure("spurious_high")

    assert levels == pytest.approx(
        [26.5, 51.5, 76.5, 101.5, 126.5, 151.5, 177.5, 202.5], abs=TOLERANCE
    )
    for level, clean in zip(levels, KNOWN_TRANSITIONS):
        assert abs(level - clean) <= 1.0 + TOLERANCE


# UNEVEN STEPS
@pytest.mark.parametrize("name", sorted(UNEVEN))
def test_uneven_steps(name):
    expected = UNEVEN[name]
    levels, result = measure(name)

    assert levels == pytest.approx(expected["transitions"], abs=TOLERANCE)
    assert result.lsb_ps == pytest.approx(25.0, abs=TOLERANCE)
    assert result.offset_ps == pytest.approx(expected["offset"], abs=TOLERANCE)
    assert result.dnl == pytest.approx(expected["dnl"], abs=TOLERANCE)
    assert result.inl == pytest.approx(expected["inl"], abs=TOLERANCE)
    assert result.worst_dnl == pytest.approx(expected["worst_dnl"], abs=TOLERANCE)
    assert result.worst_inl == pytest.approx(expected["worst_inl"], abs=TOLERANCE)


def test_uneven_swapped_record():
    expected = UNEVEN["dnl_positive_last"]
    levels, result = measure("dnl_positive_last_swapped")

    assert levels == pytest.approx([-t for t in expected["transitions"]], abs=TOLERANCE)
    assert result.lsb_ps == pytest.approx(-25.0, abs=TOLERANCE)
    assert result.offset_ps == pytest.approx(-expected["offset"], abs=TOLERANCE)
    assert result.dnl == pytest.approx(expected["dnl"], abs=TOLERANCE)
    assert result.inl == pytest.approx(expected["inl"], abs=TOLERANCE)
    assert result.worst_dnl == pytest.approx(expected["worst_dnl"], abs=TOLERANCE)
    assert result.worst_inl == pytest.approx(expected["worst_inl"], abs=TOLERANCE)


@pytest.mark.parametrize("name", sorted(UNEVEN))
def test_uneven_steps_negated_in_memory(name):
    expected = UNEVEN[name]
    samples = [(-dt, code) for dt, code in read_record(CASES / f"{name}.csv")]
    result = linearity(transitions(samples))

    assert result.lsb_ps == pytest.approx(-25.0, abs=TOLERANCE)
    assert result.dnl == pytest.approx(expected["dnl"], abs=TOLERANCE)
    assert result.inl == pytest.approx(expected["inl"], abs=TOLERANCE)
    assert result.worst_dnl == pytest.approx(expected["worst_dnl"], abs=TOLERANCE)
    assert result.worst_inl == pytest.approx(expected["worst_inl"], abs=TOLERANCE)


def test_cli_uneven_step():
    completed = run_cli("tests/cases/dnl_negative_last.csv")

    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == [
        "lsb_ps = 25.0000",
        "offset_ps = 3.5000",
        "dnl_lsb = 0.3200",
        "inl_lsb = 0.2800",
    ]


def test_last_code_wide():
    # T8 moved 5 ps late leaves the fitted line alone, so DNL_7 = 5/25. The endpoint LSB
    # becomes 180/7 ps and INL_k = (25 (k-1) - (k-1) 180/7) / (180/7) = -(k-1)/36, except
    # INL_8, which is zero on the endpoint line.
    levels = KNOWN_TRANSITIONS[:7] + [207.5]
    result = linearity(levels)

    assert result.lsb_ps == pytest.approx(25.0, abs=TOLERANCE)
    assert result.offset_ps == pytest.approx(2.5, abs=TOLERANCE)
    assert result.dnl == pytest.approx([0.0] * 6 + [0.2], abs=TOLERANCE)
    assert result.inl == pytest.approx([-(k - 1) / 36 for k in range(1, 8)] + [0.0], abs=TOLERANCE)
    assert result.worst_dnl == pytest.approx(0.2, abs=TOLERANCE)
    assert result.worst_inl == pytest.approx(1 / 6, abs=TOLERANCE)


# RECORD SOURCES
def test_read_record_sources():
    path = CASES / "known_step.csv"
    from_path = read_record(path)

    assert read_record(str(path)) == from_path
    assert read_record(known_step_text()) == from_path
    assert len(from_path) == 271
    assert from_path[0] == (-10.0, 0)
    assert from_path[-1] == (260.0, 8)


# FAILING RECORDS
@pytest.mark.parametrize(
    "name, message",
    [
        ("truncated", "never reaches code 8"),
        ("garbled", "line 112"),
    ],
)
def test_failing_case_files(name, message):
    with pytest.raises(MeasurementError, match=message):
        transitions(read_record(CASES / f"{name}.csv"))

    completed = run_cli(f"tests/cases/{name}.csv")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("100.0,3\n", "100.0,4.5\n", "not an integer"),
        ("100.0,3\n", "100.0,9\n", "outside 0..8"),
        ("100.0,3\n", "100.0,-1\n", "outside 0..8"),
        ("100.0,3\n", "100.0,\n", "not an integer"),
        ("100.0,3\n", "nan,3\n", "not finite"),
        ("100.0,3\n", "100.0\n", "two fields"),
        ("100.0,3\n", "100.0,3,1\n", "two fields"),
        ("100.0,3\n", "dt_ps,code\n", "not a number"),
        ("dt_ps,code\n", "", "expected header"),
    ],
)
def test_garbled_lines(old, new, message):
    text = known_step_text()
    assert old in text
    with pytest.raises(MeasurementError, match=message):
        read_record(text.replace(old, new, 1))


def test_empty_record(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")

    with pytest.raises(MeasurementError, match="empty record"):
        read_record(path)
    completed = run_cli(str(path))
    assert completed.returncode != 0
    assert "empty record" in completed.stderr


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_record(tmp_path / "absent.csv")
    assert run_cli(str(tmp_path / "absent.csv")).returncode != 0


def test_too_few_samples():
    samples = read_record("dt_ps,code\n0.0,0\n1.0,4\n2.0,8\n")
    with pytest.raises(MeasurementError, match="too few samples"):
        transitions(samples)


def test_equal_ends():
    samples = [(float(dt), code) for dt, code in enumerate([0, 1, 2, 3, 4, 5, 6, 7, 8, 4, 0])]
    with pytest.raises(MeasurementError, match="equal codes"):
        transitions(samples)


def test_no_sample_below_code_one():
    samples = [(float(dt), code) for dt, code in enumerate([1, 2, 3, 4, 5, 6, 7, 8, 8, 8])]
    with pytest.raises(MeasurementError, match="no sample below code 1"):
        transitions(samples)


def test_coincident_transitions():
    # A jump from code 0 straight to code 8 puts every transition at the same interval.
    samples = [(float(dt), 0 if dt < 10 else 8) for dt in range(20)]
    levels = transitions(samples)
    assert levels == [9.5] * 8
    with pytest.raises(MeasurementError, match="LSB is zero"):
        linearity(levels)


def test_wrong_transition_count():
    with pytest.raises(MeasurementError, match="expected 8 transitions"):
        linearity(KNOWN_TRANSITIONS[:7])


def test_transitions_of_part_of_the_range():
    samples = [(dt, min(8, max(0, int((dt + 3.0) // 25)))) for dt in range(100, 220, 2)]
    levels = transitions(samples, codes=range(5, 9))
    assert levels == pytest.approx([121.0, 147.0, 171.0, 197.0])


def test_transitions_of_part_of_the_range_need_both_sides():
    samples = [(dt, 6) for dt in range(100, 120)] + [(dt, 8) for dt in range(120, 140)]
    with pytest.raises(MeasurementError):
        transitions(samples, codes=range(5, 9))
