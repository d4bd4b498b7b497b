"""Average power drawn from the bench supplies."""

import numpy as np

from . import rawfile
from .measure import MeasureError


def supply_power(waves, supplies, start, stop, period):
    """Mean power delivered by each supply from start to stop, a whole number of periods.

    supplies maps a label to (voltage source name, its voltage). ngspice gives a source's
    current into its positive node, so a supply that delivers power reads negative.
    """
    time = waves["time"]
    periods = (stop - start) / period
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"window of {periods:.6g} periods; it must hold a whole number of them")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is outside the record")

    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    power = {}
    for label, (source, voltage) in supplies.items():
        current = np.interp(grid, time, rawfile.signal(waves, f"i({source})"))
        power[label] = -np.trapezoid(current, grid) / (stop - start) * voltage
    return power
