import numpy as np
import pytest

from dsar.measure import MeasureError
from dsar.power import supply_power
from dsar.rawfile import RawError

PERIOD = 500e-9
SUPPLIES = {"vdd": ("vsupply", 1.8), "vref": ("vrefsrc", 1.2)}


def waves():
    """20 uA from vdd throughout, and 30 uA from vref for the first 150 ns of every period."""
    edges = [start + offset for start in np.arange(11) * PERIOD for offset in (-0.05e-9, 0.05e-9, 149.95e-9, 150.05e-9)]
    levels = [0.0, -30e-6, -30e-6, 0.0] * 11
    time = np.unique(np.concatenate([np.linspace(0.0, 5e-6, 5001), np.clip(edges, 0.0, 5e-6)]))
    return {"time": time,
            "i(vsupply)": np.full(time.size, -20e-6),
            "i(vrefsrc)": np.interp(time, edges, levels)}


@pytest.mark.parametrize("start, stop", [(500e-9, 4500e-9), (620e-9, 3120e-9), (0.0, 5e-6)])
def test_known_average_over_whole_periods(start, stop):
    # 36 uW from 1.8 V, and 9 uA on average from 1.2 V, 10.8 uW
    power = supply_power(waves(), SUPPLIES, start, stop, PERIOD)
    assert power["vdd"] == pytest.approx(36e-6, rel=1e-9)
    assert power["vref"] == pytest.approx(10.8e-6, rel=1e-9)


def test_supplies_keep_their_own_voltage():
    swapped = {"vdd": ("vrefsrc", 1.8), "vref": ("vsupply", 1.2)}
    power = supply_power(waves(), swapped, 500e-9, 4500e-9, PERIOD)
    assert power["vdd"] == pytest.approx(16.2e-6, rel=1e-9)
    assert power["vref"] == pytest.approx(24e-6, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(500e-9, 4250e-9), (500e-9, 500e-9), (500e-9, 700e-9)])
def test_window_of_part_periods_fails(start, stop):
    with pytest.raises(MeasureError, match="whole number"):
        supply_power(waves(), SUPPLIES, start, stop, PERIOD)


def test_window_outside_the_record_fails():
    with pytest.raises(MeasureError, match="outside"):
        supply_power(waves(), SUPPLIES, 1000e-9, 5500e-9, PERIOD)


def test_missing_current_fails():
    record = waves()
    del record["i(vrefsrc)"]
    with pytest.raises(RawError):
        supply_power(record, SUPPLIES, 500e-9, 4500e-9, PERIOD)
