"""Conversions read from a whole-converter waveform."""

import numpy as np

from . import rawfile
from .measure import MeasureError, code_from_levels, crossings, sample

LSB = 2.4 / 1024
CORE = "xadc.xcore.xclk."


def edges(waves, name, level, direction, start, stop):
    times = crossings(waves["time"], rawfile.signal(waves, name), level, direction)
    return times[(times > start) & (times < stop)]


def conversions(waves, vdd):
    """One record per sampling edge that has a full low phase of clks in the file."""
    time = waves["time"]
    clks = rawfile.signal(waves, "clks")
    falls = crossings(time, clks, vdd / 2, -1)
    rises = crossings(time, clks, vdd / 2, +1)
    if falls.size == 0:
        raise MeasureError("no sampling edge in the record")

    records = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            raise MeasureError(f"the record ends before the conversion at {fall * 1e9:.1f} ns is read")
        rise = later[0]
        done = edges(waves, "xadc.done", vdd / 2, +1, fall, rise)
        if done.size != 1:
            raise MeasureError(f"conversion at {fall * 1e9:.1f} ns: done rose {done.size} times")
        read_at = rise - 2e-9
        drdy = sample(time, rawfile.signal(waves, "drdy"), read_at)[0]
        if drdy < 0.8 * vdd:
            raise MeasureError(f"conversion at {fall * 1e9:.1f} ns: drdy is low when the code is read")
        levels = [sample(time, rawfile.signal(waves, f"d{bit}"), read_at)[0] for bit in range(10)]
        vin = (sample(time, rawfile.signal(waves, "vinpext"), fall)[0]
               - sample(time, rawfile.signal(waves, "vinnext"), fall)[0])
        strobes = edges(waves, "xadc.xcore.clkc", vdd / 2, +1, fall, rise)
        records.append({
            "sample_ns": fall * 1e9,
            "vin": vin,
            "code": code_from_levels(levels, vdd),
            "last_bit_ns": (done[0] - fall) * 1e9,
            "strobes": int(strobes.size),
            "first_strobe_ns": (strobes[0] - fall) * 1e9 if strobes.size else float("nan"),
            "window": (fall, rise),
        })
    return records


def unit_delay(waves, vdd, start, stop):
    """Median delay from u1's rising output to u2's."""
    first = edges(waves, CORE + "u1", vdd / 2, +1, start, stop)
    second = edges(waves, CORE + "u2", vdd / 2, +1, start, stop)
    delays = [s - f for f in first for s in second[second > f][:1]]
    if not delays:
        raise MeasureError("no pulse passed from u1 to u2")
    return float(np.median(delays))


def pulse_widths(waves, name, vdd, start, stop):
    up = edges(waves, name, vdd / 2, +1, start, stop)
    down = edges(waves, name, vdd / 2, -1, start, stop)
    widths = [d - u for u in up for d in down[down > u][:1]]
    return np.array(widths)


def cmp_hold(waves, vdd, start, stop):
    """Shortest time from a clkr rise to cmp leaving a high level that it held at that rise."""
    time = waves["time"]
    cmp = rawfile.signal(waves, "xadc.cmp")
    holds = []
    for clkr in edges(waves, "xadc.clkr", vdd / 2, +1, start, stop):
        if sample(time, cmp, clkr)[0] > vdd / 2:
            release = edges(waves, "xadc.cmp", vdd / 2, -1, clkr, stop)
            if release.size:
                holds.append(release[0] - clkr)
    return float(min(holds)) if holds else float("nan")


def capture_delay(waves, vdd, start, stop):
    """Time from the second clkr rise to dp7 or dn7 rising, the capture of decision 2."""
    clkr = edges(waves, "xadc.clkr", vdd / 2, +1, start, stop)
    if clkr.size < 2:
        raise MeasureError("fewer than two decisions")
    captured = np.concatenate([edges(waves, "xadc.dp7", vdd / 2, +1, clkr[1], stop),
                               edges(waves, "xadc.dn7", vdd / 2, +1, clkr[1], stop)])
    if captured.size == 0:
        raise MeasureError("decision 2 was captured by neither dp7 nor dn7")
    return float(captured.min() - clkr[1])
