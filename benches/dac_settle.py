"""DAC residual at every strobe of two complementary conversions, against a replay of their decisions with each state held."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile, spice  # noqa: E402
from dsar.converter import LSB, conversions, decisions, driver_states, edges  # noqa: E402
from dsar.measure import crossings, sample, settling_residual  # noqa: E402

INPUT = 0.3513
PERIOD = 500e-9
HOLD = 24e-9
# the replay's drivers go back to vref before clks rises, as the logic's reset does
RELEASE = 245e-9


def differential(waves, prefix, at):
    time = waves["time"]
    return (sample(time, rawfile.signal(waves, prefix + "topp"), at)
            - sample(time, rawfile.signal(waves, prefix + "topn"), at))


def replay_body(env, inputs, sequences):
    """Switches, arrays, drivers and the core with clkc held low; the drivers step through
    each conversion's states, one every HOLD from the sampling edge."""
    vdd = env["vdd"]
    vinp = [0.6 + x / 2 for x in inputs]
    vinn = [0.6 - x / 2 for x in inputs]
    lines = [spice.supplies(), spice.trim_pins(16),
             f"vinpsrc vinpext 0 pwl({spice.staircase(vinp)})",
             f"vinnsrc vinnext 0 pwl({spice.staircase(vinn)})",
             "rinp vinpext vinp 500\nrinn vinnext vinn 500",
             "veoc eoc 0 {vdd}\nvrstlow rstlow 0 0"]
    for side in ("dp", "dn"):
        for bit in range(9):
            points = [(0.0, 0.0)]
            for index, states in enumerate(sequences):
                fall = index * PERIOD + PERIOD / 2
                level = 0.0
                for step, state in enumerate(states):
                    at = fall + step * HOLD
                    new = vdd * state[side][bit]
                    if new != level:
                        points += [(at, level), (at + 0.2e-9, new)]
                        level = new
                if level:
                    points += [(fall + RELEASE, level), (fall + RELEASE + 0.2e-9, 0.0)]
            lines.append(f"v{side}{bit} {side}src{bit} 0 pwl("
                         + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")")
            lines.append(f"r{side}{bit} {side}src{bit} {side}{bit} 200")
    lines.append(spice.front_end("rstlow", "eoc"))
    return "\n".join(lines)


def main():
    env = spice.environment()
    vdd = env["vdd"]
    inputs = [INPUT, -INPUT]
    stop_ns = len(inputs) * PERIOD * 1e9 + 10

    # conversions
    waves = spice.run(env, "dac_convert", spice.converter_body(inputs, 16), spice.CONVERTER_SAVES,
                      stop_ns, reltol=1e-4)
    records = conversions(waves, vdd)
    if len(records) != len(inputs):
        raise SystemExit(f"{len(records)} conversions read, {len(inputs)} expected")
    if (records[0]["code"] >> 9) == (records[1]["code"] >> 9):
        raise SystemExit(f"codes {records[0]['code']} and {records[1]['code']} share their MSB, "
                         "so one side's MSB driver is not exercised")

    # intended driver states from each conversion's decisions
    strobe_values, sequences = [], []
    for record in records:
        start, stop = record["window"]
        strobes = edges(waves, "xadc.xcore.clkc", vdd / 2, +1, start, stop)
        if strobes.size != 10:
            raise SystemExit(f"conversion at {start * 1e9:.0f} ns strobed {strobes.size} times")
        taken = decisions(waves, vdd, start, stop)
        read = [(record["code"] >> (9 - decision)) & 1 for decision in range(10)]
        if taken != read:
            raise SystemExit(f"conversion at {start * 1e9:.0f} ns: cmp at clkr gives "
                             f"{''.join(map(str, taken))}, the code {''.join(map(str, read))}")
        sequences.append(driver_states(record["code"]))
        strobe_values.append(differential(waves, "xadc.", strobes))
        print(f"conversion at {start * 1e9:.0f} ns: input {record['vin']:+.4f} V, code {record['code']}")

    # replay, each state held until the DAC has settled
    replay = spice.run(env, "dac_replay", replay_body(env, inputs, sequences),
                       ["v(topp)", "v(topn)", "v(clks)"], stop_ns, reltol=1e-4)
    falls = crossings(replay["time"], rawfile.signal(replay, "clks"), vdd / 2, -1)
    if falls.size != len(inputs):
        raise SystemExit(f"the replay has {falls.size} sampling edges, {len(inputs)} expected")

    worst, where = 0.0, None
    for index, values in enumerate(strobe_values):
        settled = differential(replay, "", falls[index] + (np.arange(10) + 1) * HOLD - 1e-9)
        residual, strobe = settling_residual(values, settled, LSB)
        for number in range(10):
            print(f"conversion {index + 1} strobe {number + 1}: residual "
                  f"{(values[number] - settled[number]) / LSB:+.3f} LSB")
        if where is None or abs(residual) > abs(worst):
            worst, where = residual, (index + 1, strobe + 1)
    print(f"worst residual at conversion {where[0]}, strobe {where[1]}")
    print(f"residual_lsb = {abs(worst):.3f}")


if __name__ == "__main__":
    main()
