import pytest

from eistak import measure, placement

GUESS = placement.Guess(offset_ps=0.0, lsb_ps=25.0)
# Unequal codes: code 3 is 8 ps wide, code 6 40 ps wide.
LEVELS = [21.3, 47.9, 73.1, 81.1, 104.6, 147.2, 187.2, 211.0]


def converter(levels, swapped=False):
    """A converter whose code steps at the given levels; swapped start and stop mirror the interval."""
    def convert(dt):
        x = -dt if swapped else dt
        return sum(x >= level for level in levels)
    return convert


def test_known_transitions_within_half_a_picosecond():
    found = placement.place(converter(LEVELS), GUESS, -10, 250)
    assert len(found.levels) == 8
    for level, true in zip(found.levels, LEVELS):
        assert abs(level - true) <= 0.5
    assert found.widest_ps <= 1.0
    assert found.conversions <= 60


def test_swapped_start_and_stop_flips_the_sign():
    found = placement.place(converter(LEVELS, swapped=True), GUESS, -250, 10)
    for level, true in zip(found.levels, LEVELS):
        assert abs(level + true) <= 0.5
    rising = measure.linearity(placement.place(converter(LEVELS), GUESS, -10, 250).levels)
    falling = measure.linearity(found.levels)
    assert rising.lsb_ps > 20
    assert falling.lsb_ps == pytest.approx(-rising.lsb_ps, abs=0.2)


@pytest.mark.parametrize("wide", [1, 7])
def test_worst_dnl_found_whichever_code_is_wide(wide):
    widths = [25.0] * 7
    widths[wide - 1] = 37.5
    levels = [20.0]
    for width in widths:
        levels.append(levels[-1] + width)
    result = measure.linearity(placement.place(converter(levels), GUESS, -10, 300).levels)
    assert result.dnl[wide - 1] == pytest.approx(result.worst_dnl)
    assert result.worst_dnl == pytest.approx(37.5 / result.lsb_ps - 1, abs=0.05)


def test_prediction_far_off_still_places():
    shifted = [level + 60 for level in LEVELS[:6]] + [LEVELS[6] + 40, LEVELS[7] + 30]
    found = placement.place(converter(shifted), GUESS, -10, 300)
    for level, true in zip(found.levels, shifted):
        assert abs(level - true) <= 0.5


@pytest.mark.parametrize("reading", [9, -1, None, "4", 4.0, True])
def test_garbled_conversion_fails(reading):
    with pytest.raises(placement.PlacementError):
        placement.place(lambda dt: reading, GUESS, -10, 250)


def test_record_that_never_reaches_the_top_code_fails():
    with pytest.raises(placement.PlacementError):
        placement.place(converter(LEVELS[:7] + [400.0]), GUESS, -10, 250)


def test_ends_with_one_code_fail():
    with pytest.raises(placement.PlacementError):
        placement.place(lambda dt: 3, GUESS, -10, 250)


def test_conversion_limit_fails():
    with pytest.raises(placement.PlacementError):
        placement.place(converter(LEVELS), GUESS, -10, 250, limit=12)


def test_brackets_of_a_record_that_is_not_monotonic():
    samples = [(-10, 0), (250, 8), (20, 1), (22, 0), (24, 1)]
    below, above = placement.brackets(samples)[0]
    assert (below, above) == (22, 20)
    assert measure.transitions(samples, codes=[1])[0] == pytest.approx(21)


def test_model_levels_as_the_guess():
    model = [level + 2.0 for level in LEVELS]
    guess = placement.Guess(offset_ps=0.0, lsb_ps=25.0, spread_ps=1.0, levels=tuple(model))
    found = placement.place(converter(LEVELS), guess, -10, 250)
    for level, true in zip(found.levels, LEVELS):
        assert abs(level - true) <= 0.5
    assert found.conversions < placement.place(converter(LEVELS), GUESS, -10, 250).conversions


def test_transitions_below_the_low_end_left_out_only_when_allowed():
    shifted = [level - 60 for level in LEVELS]
    with pytest.raises(placement.PlacementError):
        placement.place(converter(shifted), GUESS, -10, 250)
    found = placement.place(converter(shifted), GUESS, -10, 250, below_low=True)
    assert found.levels[:2] == [None, None]
    for level, true in zip(found.levels[2:], shifted[2:]):
        assert abs(level - true) <= 0.5
