import pytest

from dsar import trim
from dsar.measure import MeasureError

STEP = 1.55e-3


def fake_comparator(monkeypatch, offset, shift_at_mode=None):
    """Decisions of a comparator with a given offset, trimmed by STEP a code; counts decks."""
    shift_at_mode = shift_at_mode or {}
    decks = []

    def decisions(env, name, cycles, reltol=1e-4):
        decks.append(name)
        results = []
        for vin, code, mode in cycles:
            threshold = offset + STEP * (code - trim.CENTRE) + shift_at_mode.get(mode, 0.0)
            results.append((vin > threshold, mode))
        return results

    monkeypatch.setattr(trim, "decisions", decisions)
    return decks


@pytest.mark.parametrize("offset", [18e-3, -7.3e-3, 0.4e-3])
def test_search_trims_to_within_one_step(monkeypatch, offset):
    fake_comparator(monkeypatch, offset)
    result = trim.search({})
    assert result["code"] == round(trim.CENTRE - offset / STEP)
    assert abs(result["before"] - offset) < 1.1e-3
    assert abs(result["after"]) < 0.8 * STEP


def test_threshold_outside_a_ramp_is_found_by_a_wider_one(monkeypatch):
    decks = fake_comparator(monkeypatch, 5e-3, {0.075: 11e-3, 0.01: -14e-3})
    result = trim.search({})
    modes = {mode: offset for mode, offset, _ in result["modes"]}
    assert modes[0.075] == pytest.approx(11e-3, abs=2.5e-3)
    assert modes[0.01] == pytest.approx(-14e-3, abs=2.5e-3)
    assert modes[0.3] == pytest.approx(0.0, abs=1.3e-3)
    assert any(name.endswith("_wide") for name in decks)


def test_threshold_far_outside_fails(monkeypatch):
    fake_comparator(monkeypatch, 0.0, {0.3: 0.2})
    with pytest.raises(MeasureError):
        trim.search({})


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
