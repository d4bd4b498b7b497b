"""Comparator threshold from bench ramps through the sampling switches, and the trim search."""

import numpy as np

from . import rawfile, spice
from .measure import MeasureError, crossings, sample

# bits grounded on both sides to move the top-plate common mode down before the strobe
COMMON_MODE_BITS = {0.6: [], 0.3: [7], 0.075: [7, 6, 5], 0.01: [7, 6, 5, 4, 3, 2]}
STROBE_DELAY_NS = 20.0
PERIOD = 500e-9


def ramp_body(env, cycles):
    """Deck body for a list of cycles, each (differential input in V, trim code, common mode)."""
    vdd = env["vdd"]
    inputs = [cycle[0] for cycle in cycles]
    codes = [cycle[1] for cycle in cycles]
    modes = [cycle[2] for cycle in cycles]
    lines = [spice.supplies()]

    # inputs about 0.6 V behind 500 ohm
    lines.append(f"vinpsrc vinpext 0 pwl({spice.staircase([0.6 + x / 2 for x in inputs])})")
    lines.append(f"vinnsrc vinnext 0 pwl({spice.staircase([0.6 - x / 2 for x in inputs])})")
    lines.append("rinp vinpext vinp 500\nrinn vinnext vinn 500")

    # trim code per cycle, changed during tracking
    for bit in range(5):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        lines.append(f"vtrim{bit} trimsrc{bit} 0 pwl({spice.staircase(levels)})")
        lines.append(f"rtrim{bit} trimsrc{bit} trim{bit} 1k")

    # eoc from the bench: the MSB strobe at 0.6 V comes at the normal time, the others after
    # the common mode has been moved; eoc rises again after the first decision to stop the chain
    eoc_points = []
    for index, mode in enumerate(modes):
        fall = index * PERIOD + 250e-9
        release = index * PERIOD + 5e-9 if mode == 0.6 else fall + STROBE_DELAY_NS * 1e-9
        # late enough for a slow decision at ss_cold (t_first 3.4 ns, then up to 3 ns near threshold)
        stop = fall + 15e-9 if mode == 0.6 else release + 10e-9
        eoc_points += [(index * PERIOD, vdd), (release, vdd), (release + 0.2e-9, 0.0),
                       (stop, 0.0), (stop + 0.2e-9, vdd)]
    lines.append("veoc eocsrc 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in eoc_points) + ")")
    lines.append("reoc eocsrc eoc 200")

    # bottom plates grounded on both sides after sampling to set the common mode
    for bit in range(9):
        points = [(0.0, 0.0)]
        for index, mode in enumerate(modes):
            if bit in COMMON_MODE_BITS[mode]:
                fall = index * PERIOD + 250e-9
                points += [(fall + 1e-9, 0.0), (fall + 1.2e-9, vdd), (fall + 240e-9, vdd), (fall + 240.2e-9, 0.0)]
        lines.append("vdrive%d drive%d 0 pwl(%s)" % (bit, bit, " ".join(f"{t:.6e} {v:.4f}" for t, v in points)))
        lines.append(f"rdp{bit} drive{bit} dp{bit} 200\nrdn{bit} drive{bit} dn{bit} 200")
    # units 2 to 10 held in reset, so only u1 and the one-shot run after the decision
    lines.append("vrsthigh rsthigh 0 {vdd}")

    lines.append(spice.front_end("rsthigh", "eoc"))
    return "\n".join(lines)


SAVES = ["v(clks)", "v(cmp)", "v(clkr)", "v(topp)", "v(topn)", "v(xcore.clkc)"]


def decisions(env, name, cycles, reltol=1e-4):
    """Run the cycles; return the first decision of each and the common mode it was taken at."""
    # a first cycle at the first level charges the bootstrap capacitors and is not read
    cycles = [cycles[0]] + list(cycles)
    waves = spice.run(env, name, ramp_body(env, cycles), SAVES, len(cycles) * PERIOD * 1e9, reltol=reltol)
    vdd = env["vdd"]
    time = waves["time"]
    clks = rawfile.signal(waves, "clks")
    falls = crossings(time, clks, vdd / 2, -1)
    clkr = crossings(time, rawfile.signal(waves, "clkr"), vdd / 2, +1)
    results = []
    for index in range(1, len(cycles)):
        fall = [f for f in falls if index * PERIOD < f < (index + 1) * PERIOD]
        if len(fall) != 1:
            raise MeasureError(f"{name}: cycle {index} has no single sampling edge")
        first = clkr[(clkr > fall[0]) & (clkr < fall[0] + 40e-9)]
        if first.size == 0:
            raise MeasureError(f"{name}: cycle {index}: the comparator never decided")
        decision = sample(time, rawfile.signal(waves, "cmp"), first[0] + 0.3e-9)[0] > vdd / 2
        strobe = first[0] - 1e-9
        mode = 0.5 * (sample(time, rawfile.signal(waves, "topp"), strobe)[0]
                      + sample(time, rawfile.signal(waves, "topn"), strobe)[0])
        results.append((bool(decision), float(mode)))
    return results


def threshold(inputs, decided):
    """Input where the decision flips from 0 to 1 along a rising ramp, midway between the two steps.

    Anything but zeros then ones fails, because a falling or scrambled pattern means the comparator
    or the bench is broken, not that the threshold lies somewhere in the ramp.
    """
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided)
    if inputs.ndim != 1 or decided.shape != inputs.shape:
        raise MeasureError(f"{decided.size} decisions for {inputs.size} ramp steps")
    if inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise MeasureError("ramp must rise")
    if not np.all((decided == 0) | (decided == 1)):
        raise MeasureError(f"decisions must be 0 or 1: {decided.tolist()}")
    pattern = "".join(str(int(value)) for value in decided)
    if "0" not in pattern or "1" not in pattern:
        raise MeasureError(f"threshold outside the ramp {inputs[0] * 1e3:.2f} to {inputs[-1] * 1e3:.2f} mV")
    zeros = pattern.count("0")
    if pattern != "0" * zeros + "1" * (len(pattern) - zeros):
        raise MeasureError(f"decisions along the rising ramp are not zeros then ones: {pattern}")
    return 0.5 * (inputs[zeros - 1] + inputs[zeros])


def ramp(centre, span, steps):
    return list(np.linspace(centre - span / 2, centre + span / 2, steps))


CENTRE = 16
# designed trim step, a capacitor ratio; the pick below is checked by a fine ramp at the chosen code
TRIM_STEP = 1.6e-3


def ramps(env, name, plan, reltol=1e-4):
    """plan: list of (code, mode, inputs); one deck runs them all, one ramp after another.

    A ramp whose threshold lies outside it is run once more, four times as wide and moved to
    that side, in a second deck.
    """
    found, missed = _run_plan(env, name, plan, reltol)
    if missed:
        wider = []
        for index in missed:
            code, mode, inputs = plan[index]
            span = 4 * (inputs[-1] - inputs[0])
            side = found[index]
            edge = inputs[0] if side < 0 else inputs[-1]
            wider.append((code, mode, ramp(edge + side * span / 2, span, len(inputs) + 2)))
        again, still = _run_plan(env, name + "_wide", wider, reltol)
        if still:
            raise MeasureError(f"{name}: a threshold lies outside even the widened ramp")
        for index, result in zip(missed, again):
            found[index] = result
    return found


def _run_plan(env, name, plan, reltol):
    cycles = [(x, code, mode) for code, mode, inputs in plan for x in inputs]
    results = decisions(env, name, cycles, reltol)
    found, missed, index = [], [], 0
    for number, (code, mode, inputs) in enumerate(plan):
        chunk = results[index:index + len(inputs)]
        index += len(inputs)
        decided = [c[0] for c in chunk]
        if not any(decided) or all(decided):
            # all ones: the threshold is below the ramp; all zeros: above it
            found.append(-1 if all(decided) else 1)
            missed.append(number)
            continue
        found.append((threshold(inputs, decided), sum(c[1] for c in chunk) / len(chunk)))
    return found, missed


def search(env):
    """Pick the trim code from bench ramps; returns the figures of one sample."""
    # 11 mV steps need no tight reltol
    coarse = ramps(env, "trim_coarse", [(CENTRE, 0.6, ramp(0.0, 0.080, 8))], reltol=None)[0][0]
    before = ramps(env, "trim_fine", [(CENTRE, 0.6, ramp(coarse, 0.014, 8))])[0][0]
    code = min(31, max(0, round(CENTRE - before / TRIM_STEP)))

    # the chosen code at the MSB's common mode, and at the lower ones of later decisions
    modes = list(COMMON_MODE_BITS)[1:]
    for attempt in range(3):
        predicted = before + TRIM_STEP * (code - CENTRE)
        plan = [(code, 0.6, ramp(predicted, 0.005, 8))]
        plan += [(code, mode, ramp(predicted, 0.012, 6)) for mode in modes]
        found = ramps(env, f"trim_check{attempt + 1}", plan)
        after = found[0][0]
        if abs(after) <= 0.6 * TRIM_STEP or not 0 < code < 31:
            break
        code += -1 if after > 0 else 1
    return {
        "code": code, "before": before, "after": after,
        "modes": [(mode, found[k + 1][0], found[k + 1][1]) for k, mode in enumerate(modes)],
    }
