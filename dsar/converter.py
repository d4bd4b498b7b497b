"""Conversions read from a whole-converter waveform."""

import numpy as np

from . import rawfile
from .measure import MeasureError, code_from_levels, crossings, sample

LSB = 2.4 / 1024
# the clock generator's nets in the extracted core, which is flat (xclk/u1 is xclk_u1)
CORE = "xadc.xcore.xclk_"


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


def unit_delay(waves, vdd, start, stop, prefix=CORE):
    """Median delay from u1's rising output to u2's."""
    first = edges(waves, prefix + "u1", vdd / 2, +1, start, stop)
    second = edges(waves, prefix + "u2", vdd / 2, +1, start, stop)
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
    """Shortest time from a clkr rise to cmp leaving a high level that it held at that rise.

    A conversion whose decisions are all 0 holds nothing high and gives nan.
    """
    time = waves["time"]
    cmp = rawfile.signal(waves, "xadc.cmp")
    clkr = edges(waves, "xadc.clkr", vdd / 2, +1, start, stop)
    if clkr.size == 0:
        raise MeasureError(f"no clkr rise between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    holds = []
    for at in clkr:
        if sample(time, cmp, at)[0] > vdd / 2:
            release = edges(waves, "xadc.cmp", vdd / 2, -1, at, stop)
            if release.size == 0:
                raise MeasureError(f"cmp stays high after the clkr rise at {at * 1e9:.2f} ns")
            holds.append(release[0] - at)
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


def decisions(waves, vdd, start, stop):
    """Cmp at each clkr rise in the window, decision 1 first; exactly ten, each at a rail."""
    clkr = edges(waves, "xadc.clkr", vdd / 2, +1, start, stop)
    if clkr.size != 10:
        raise MeasureError(f"{clkr.size} clkr rises between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, 10 expected")
    levels = sample(waves["time"], rawfile.signal(waves, "xadc.cmp"), clkr)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasureError(f"cmp is between the rails at a clkr rise: {np.round(levels, 3)}")
    return [int(level > vdd / 2) for level in levels]


def driver_states(code):
    """Driver inputs that each of the ten strobes must see, from the code's decisions.

    Decision i sets dp(9-i) for a 1 and dn(9-i) for a 0, and its plate switches after it, so
    strobe 1 sees every plate at vref and strobe k sees decisions 1 to k-1.
    """
    if not 0 <= code < 1024 or code != int(code):
        raise MeasureError(f"code {code} is not a 10-bit code")
    bits = [(int(code) >> (9 - decision)) & 1 for decision in range(9)]
    states = []
    for strobe in range(10):
        state = {"dp": [0] * 9, "dn": [0] * 9}
        for decision in range(strobe):
            state["dp" if bits[decision] else "dn"][8 - decision] = 1
        states.append(state)
    return states
