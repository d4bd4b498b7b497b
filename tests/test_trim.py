import pytest

from dsar import trim
from dsar.measure import MeasureError

STEP = 1.55e-3


def comparator(offset, shift_at_mode=None, flip_at=None):
    """One decision of a comparator with a given offset, trimmed by STEP a code; logs every call."""
    shift_at_mode = shift_at_mode or {}
    calls = []

    def decide(vin, code, mode):
        threshold = offset + STEP * (code - trim.CENTRE) + shift_at_mode.get(mode, 0.0)
        calls.append((vin, code, mode))
        decided = vin > threshold
        return not decided if flip_at is not None and len(calls) == flip_at else decided

    return decide, calls


@pytest.mark.parametrize("offset", [18e-3, -7.3e-3, 0.4e-3, -23e-3])
def test_search_trims_to_within_one_step(offset):
    decide, calls = comparator(offset)
    result = trim.search(decide)
    assert abs(result["code"] - (trim.CENTRE - offset / STEP)) < 1
    assert result["before"] == pytest.approx(offset, abs=0.5e-3)
    assert abs(result["after"]) < 0.8 * STEP
    # the MSB's offset is searched at code 16, the rest at the chosen code
    assert calls[0][1] == trim.CENTRE and calls[-1][1] == result["code"]
    assert len(calls) < 45


@pytest.mark.parametrize("shifts", [{0.3: 2.4e-3, 0.075: -3.1e-3, 0.01: 1.2e-3},
                                    {0.3: -1.2e-3, 0.075: 3.1e-3, 0.01: -2.4e-3}])
def test_offsets_at_lower_common_modes(shifts):
    decide, _ = comparator(5e-3, shifts)
    result = trim.search(decide)
    after = result["after"]
    for mode, offset in result["modes"]:
        assert offset - after == pytest.approx(shifts[mode], abs=0.8e-3)


def test_threshold_outside_the_first_bracket_is_found():
    decide, calls = comparator(-3e-3, {0.075: 11e-3, 0.01: -14e-3})
    modes = dict(trim.search(decide)["modes"])
    assert modes[0.075] - modes[0.3] == pytest.approx(11e-3, abs=1e-3)
    assert modes[0.01] - modes[0.3] == pytest.approx(-14e-3, abs=1e-3)


def test_threshold_far_outside_fails():
    decide, _ = comparator(0.0, {0.3: 0.3})
    with pytest.raises(MeasureError):
        trim.search(decide)


def test_a_comparator_that_decides_backwards_fails():
    decide, _ = comparator(2e-3)
    with pytest.raises(MeasureError):
        trim.search(lambda vin, code, mode: not decide(vin, code, mode))


def test_a_stray_decision_in_the_ramp_fails():
    # the ramp across the last bracket must read zeros then ones
    for flip in range(8, 14):
        decide, calls = comparator(1.3e-3, flip_at=flip)
        try:
            trim.search(decide)
        except MeasureError:
            return
    pytest.fail("no stray decision in the ramps was caught")


RAMP = [-3.5e-3, -1.75e-3, 0.0, 1.75e-3, 3.5e-3, 5.25e-3]


@pytest.mark.parametrize("decided, expected", [([0, 0, 0, 1, 1, 1], 0.875e-3),
                                               ([0, 1, 1, 1, 1, 1], -2.625e-3),
                                               ([False] * 5 + [True], 4.375e-3)])
def test_threshold_between_the_last_zero_and_the_first_one(decided, expected):
    assert trim.threshold(RAMP, decided) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("decided", [[1, 1, 1, 0, 0, 0], [0, 1, 0, 1, 1, 1], [0, 0, 1, 1, 0, 1],
                                     [1, 0, 0, 0, 0, 1]])
def test_threshold_rejects_a_falling_or_scrambled_pattern(decided):
    with pytest.raises(MeasureError, match="not zeros then ones"):
        trim.threshold(RAMP, decided)


@pytest.mark.parametrize("decided", [[0] * 6, [1] * 6])
def test_threshold_outside_the_ramp_fails(decided):
    with pytest.raises(MeasureError, match="outside the ramp"):
        trim.threshold(RAMP, decided)


@pytest.mark.parametrize("inputs, decided", [(RAMP, [0, 0, 1, 1, 1]), (RAMP[::-1], [0, 0, 0, 1, 1, 1]),
                                             (RAMP, [0, 0, 0, 0.5, 1, 1]), (RAMP, [0, 0, None, 1, 1, 1])])
def test_threshold_rejects_garbled_input(inputs, decided):
    with pytest.raises(MeasureError):
        trim.threshold(inputs, decided)
