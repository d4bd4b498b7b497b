import numpy as np
import pytest

from dsar.converter import (CORE, capture_delay, cmp_hold, conversions, decisions, driver_states,
                            pulse_widths, unit_delay)
from dsar.measure import MeasureError
from dsar.rawfile import RawError

VDD = 1.8
PERIOD = 500e-9
EDGE = 0.2e-9


def trace(initial, steps):
    """PWL points of a logic-like signal; each step (time, level) crosses halfway at its time."""
    points = [(0.0, initial)]
    level = initial
    for at, new in sorted(steps):
        points += [(at - EDGE / 2, level), (at + EDGE / 2, new)]
        level = new
    return points


def pulses(starts, widths):
    steps = []
    for start, width in zip(starts, widths):
        steps += [(start, VDD), (start + width, 0.0)]
    return trace(0.0, steps)


def record(signals, stop):
    """Waveform dict as the raw-file reader gives it, on one time base that holds every corner."""
    corners = [t for points in signals.values() for t, _ in points if t <= stop]
    time = np.unique(np.concatenate([corners, np.linspace(0.0, stop, 2001)]))
    waves = {"time": time}
    for name, points in signals.items():
        times, values = zip(*points)
        waves[f"v({name})"] = np.interp(time, times, values)
    return waves


def converter_signals(codes, last_bit, inputs, invert_clks=False, first_strobe=2.4e-9):
    falls = [PERIOD / 2 + index * PERIOD for index in range(len(codes))]
    rises = [fall + PERIOD / 2 for fall in falls]

    # sample clock, high while tracking
    high, low = (0.0, VDD) if invert_clks else (VDD, 0.0)
    clks = trace(high, [(fall, low) for fall in falls] + [(rise, high) for rise in rises])

    # ten strobes 6 ns apart, then done, the code and drdy
    signals = {"clks": clks}
    strobes = [fall + first_strobe + step * 6e-9 for fall in falls for step in range(10)]
    signals["xadc.xcore.clkc"] = pulses(strobes, [1e-9] * len(strobes))
    ends = [fall + delay for fall, delay in zip(falls, last_bit)]
    signals["xadc.done"] = trace(0.0, [(end, VDD) for end in ends] + [(rise + 1e-9, 0.0) for rise in rises])
    signals["drdy"] = trace(0.0, [(end + 0.3e-9, VDD) for end in ends] + [(rise + 0.5e-9, 0.0) for rise in rises])
    for bit in range(10):
        signals[f"d{bit}"] = trace(0.0, [(end + 0.1e-9, VDD * ((code >> bit) & 1))
                                         for end, code in zip(ends, codes)])

    # inputs behind the bench's staircase, changed early in each tracking phase
    for name, sign in (("vinpext", 1), ("vinnext", -1)):
        levels = [0.6 + sign * x / 2 for x in inputs]
        signals[name] = trace(levels[0], [(index * PERIOD + 15e-9, level)
                                          for index, level in enumerate(levels) if index])
    return signals


CODES = [665, 358]
LAST_BIT = [63.25e-9, 71.5e-9]
INPUTS = [0.3125, -0.3125]


def test_conversions_read_code_and_last_bit():
    waves = record(converter_signals(CODES, LAST_BIT, INPUTS), 1010e-9)
    records = conversions(waves, VDD)
    assert [r["code"] for r in records] == CODES
    assert [r["last_bit_ns"] for r in records] == pytest.approx([63.25, 71.5], abs=1e-6)
    assert [r["sample_ns"] for r in records] == pytest.approx([250.0, 750.0], abs=1e-6)
    assert [r["vin"] for r in records] == pytest.approx(INPUTS, abs=1e-9)
    assert [r["strobes"] for r in records] == [10, 10]
    assert [r["first_strobe_ns"] for r in records] == pytest.approx([2.4, 2.4], abs=1e-6)
    assert records[1]["window"] == pytest.approx((750e-9, 1000e-9), abs=1e-15)


def test_inverted_clks_fails():
    waves = record(converter_signals(CODES, LAST_BIT, INPUTS, invert_clks=True), 1010e-9)
    with pytest.raises(MeasureError):
        conversions(waves, VDD)


@pytest.mark.parametrize("stop", [790e-9, 950e-9])
def test_record_ending_mid_conversion_fails(stop):
    # before done, and after done but before clks rises to end the conversion
    waves = record(converter_signals(CODES, LAST_BIT, INPUTS), stop)
    with pytest.raises(MeasureError, match="ends before"):
        conversions(waves, VDD)


def test_missing_signal_fails():
    signals = converter_signals(CODES, LAST_BIT, INPUTS)
    del signals["d3"]
    with pytest.raises(RawError):
        conversions(record(signals, 1010e-9), VDD)


def test_done_twice_fails():
    signals = converter_signals(CODES, LAST_BIT, INPUTS)
    signals["xadc.done"] = trace(0.0, [(300e-9, VDD), (302e-9, 0.0), (313.25e-9, VDD), (501e-9, 0.0),
                                       (821.5e-9, VDD), (1001e-9, 0.0)])
    with pytest.raises(MeasureError, match="done rose 2 times"):
        conversions(record(signals, 1010e-9), VDD)


def test_drdy_low_fails():
    signals = converter_signals(CODES, LAST_BIT, INPUTS)
    signals["drdy"] = trace(0.0, [])
    with pytest.raises(MeasureError, match="drdy"):
        conversions(record(signals, 1010e-9), VDD)


def test_bit_between_rails_fails():
    signals = converter_signals(CODES, LAST_BIT, INPUTS)
    signals["d5"] = trace(0.0, [(400e-9, VDD / 2)])
    with pytest.raises(MeasureError, match="between the rails"):
        conversions(record(signals, 1010e-9), VDD)


def test_unit_delay_is_the_median_rise_to_rise():
    # u1 to u2 rises 0.58 ns apart but one, falls 0.7 ns apart
    starts = np.array([10, 20, 30, 40, 50]) * 1e-9
    delays = np.array([0.58, 0.58, 0.95, 0.58, 0.58]) * 1e-9
    signals = {CORE + "u1": pulses(starts, [1.2e-9] * 5),
               CORE + "u2": pulses(starts + delays, 1.2e-9 + 0.7e-9 - delays)}
    waves = record(signals, 60e-9)
    assert unit_delay(waves, VDD, 0.0, 60e-9) == pytest.approx(0.58e-9, abs=1e-15)


def test_unit_delay_without_pulse_fails():
    waves = record({CORE + "u1": pulses([10e-9], [1.2e-9]), CORE + "u2": trace(0.0, [])}, 60e-9)
    with pytest.raises(MeasureError):
        unit_delay(waves, VDD, 0.0, 60e-9)


def test_pulse_widths_rise_to_fall():
    # gaps of 8.7 and 7.4 ns between widths of 1.3, 2.6 and 1.95 ns
    waves = record({"pulse": pulses([10e-9, 20e-9, 30e-9], [1.3e-9, 2.6e-9, 1.95e-9])}, 40e-9)
    widths = pulse_widths(waves, "pulse", VDD, 0.0, 40e-9)
    assert widths == pytest.approx([1.3e-9, 2.6e-9, 1.95e-9], abs=1e-15)
    assert pulse_widths(waves, "pulse", VDD, 15e-9, 40e-9) == pytest.approx([2.6e-9, 1.95e-9], abs=1e-15)


def decision_signals(values, holds, clkr_width=1.0e-9):
    """Ten clkr rises 6 ns apart; cmp is set 0.5 ns ahead of each rise and cleared hold after it."""
    clkr = [10e-9 + step * 6e-9 for step in range(len(values))]
    steps = []
    for at, value, hold in zip(clkr, values, holds):
        if value:
            steps += [(at - 0.5e-9, VDD), (at + hold, 0.0)]
    return {"xadc.clkr": pulses(clkr, [clkr_width] * len(clkr)), "xadc.cmp": trace(0.0, steps)}, clkr


@pytest.mark.parametrize("holds", [[2.3e-9, 0, 1.9e-9, 2.1e-9], [1.9e-9, 0, 2.3e-9, 2.1e-9]])
def test_cmp_hold_is_the_shortest(holds):
    signals, _ = decision_signals([1, 0, 1, 1], holds)
    waves = record(signals, 40e-9)
    assert cmp_hold(waves, VDD, 0.0, 40e-9) == pytest.approx(1.9e-9, abs=1e-15)


def test_cmp_hold_without_a_high_decision_is_nan():
    signals, _ = decision_signals([0, 0, 0], [0, 0, 0])
    assert np.isnan(cmp_hold(record(signals, 40e-9), VDD, 0.0, 40e-9))


def test_cmp_hold_fails_on_stuck_cmp_or_no_clkr():
    signals, _ = decision_signals([1, 0, 1], [2.0e-9, 0, 2.0e-9])
    signals["xadc.cmp"] = trace(0.0, [(9.5e-9, VDD)])
    with pytest.raises(MeasureError, match="stays high"):
        cmp_hold(record(signals, 40e-9), VDD, 0.0, 40e-9)
    signals["xadc.clkr"] = trace(0.0, [])
    with pytest.raises(MeasureError, match="no clkr"):
        cmp_hold(record(signals, 40e-9), VDD, 0.0, 40e-9)


@pytest.mark.parametrize("side", ["dp7", "dn7"])
def test_capture_delay_from_the_second_clkr(side):
    # dp8 takes decision 1 at the first clkr, which must not count
    signals, clkr = decision_signals([1, 0, 1], [2.0e-9] * 3)
    signals["xadc.dp8"] = trace(0.0, [(clkr[0] + 0.5e-9, VDD)])
    signals["xadc.dp7"] = signals["xadc.dn7"] = trace(0.0, [])
    signals[f"xadc.{side}"] = trace(0.0, [(clkr[1] + 0.68e-9, VDD)])
    waves = record(signals, 40e-9)
    assert capture_delay(waves, VDD, 0.0, 40e-9) == pytest.approx(0.68e-9, abs=1e-15)


def test_capture_delay_fails_without_capture_or_second_decision():
    signals, _ = decision_signals([1, 0, 1], [2.0e-9] * 3)
    signals["xadc.dp7"] = trace(0.0, [])
    signals["xadc.dn7"] = trace(0.0, [])
    with pytest.raises(MeasureError, match="neither"):
        capture_delay(record(signals, 40e-9), VDD, 0.0, 40e-9)
    with pytest.raises(MeasureError, match="fewer than two"):
        capture_delay(record(signals, 40e-9), VDD, 0.0, 14e-9)


def test_decisions_follow_cmp_at_clkr():
    values = [1, 0, 1, 0, 0, 1, 1, 0, 0, 1]
    signals, _ = decision_signals(values, [2.0e-9] * 10)
    waves = record(signals, 80e-9)
    assert decisions(waves, VDD, 0.0, 80e-9) == values


def test_decisions_fail_on_missing_strobe_or_unresolved_cmp():
    values = [1, 0, 1, 0, 0, 1, 1, 0, 0, 1]
    signals, clkr = decision_signals(values, [2.0e-9] * 10)
    with pytest.raises(MeasureError, match="9 clkr"):
        decisions(record(signals, 80e-9), VDD, 0.0, clkr[9] - 1e-9)
    signals["xadc.cmp"] = trace(0.0, [(clkr[3] - 0.5e-9, VDD / 2), (clkr[3] + 1e-9, 0.0)])
    with pytest.raises(MeasureError, match="between the rails"):
        decisions(record(signals, 80e-9), VDD, 0.0, 80e-9)


def test_driver_states_of_a_known_code():
    # decisions 1 to 9 of 665 (1010011001) are 1 0 1 0 0 1 1 0 0
    states = driver_states(665)
    assert len(states) == 10
    assert states[0] == {"dp": [0] * 9, "dn": [0] * 9}
    assert states[1] == {"dp": [0] * 8 + [1], "dn": [0] * 9}
    assert states[2] == {"dp": [0] * 8 + [1], "dn": [0] * 7 + [1, 0]}
    assert states[9] == {"dp": [0, 0, 1, 1, 0, 0, 1, 0, 1], "dn": [1, 1, 0, 0, 1, 1, 0, 1, 0]}


@pytest.mark.parametrize("code", [0, 358, 665, 1023])
def test_driver_states_set_one_side_a_decision(code):
    for strobe, state in enumerate(driver_states(code)):
        pairs = [state["dp"][bit] + state["dn"][bit] for bit in range(9)]
        assert pairs == [0] * (9 - strobe) + [1] * strobe


@pytest.mark.parametrize("code", [-1, 1024, 12.5])
def test_driver_states_reject_a_bad_code(code):
    with pytest.raises(MeasureError):
        driver_states(code)
