"""DAC residual at each strobe of two complementary conversions, against a replay with each state held."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile, spice  # noqa: E402
from dsar.converter import LSB, conversions, edges  # noqa: E402
from dsar.measure import sample, settling_residual  # noqa: E402

INPUT = 0.3513
HOLD = 24e-9
FIRST_HOLD = 3e-9


def differential(waves, prefix, at):
    time = waves["time"]
    return (sample(time, rawfile.signal(waves, prefix + "topp"), at)
            - sample(time, rawfile.signal(waves, prefix + "topn"), at))


def replay_body(env, inputs, states):
    """Switches, arrays, drivers and the core in reset; the drivers replay the states, each held."""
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
            for index, sequence in enumerate(states):
                fall = index * 500e-9 + 250e-9
                level = 0.0
                for step, state in enumerate(sequence):
                    at = fall + FIRST_HOLD + step * HOLD
                    new = vdd * state[side][bit]
                    if new != level:
                        points += [(at, level), (at + 0.2e-9, new)]
                        level = new
                if level:
                    points += [(fall + 245e-9, level), (fall + 245.2e-9, 0.0)]
            lines.append(f"v{side}{bit} {side}src{bit} 0 pwl("
                         + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")")
            lines.append(f"r{side}{bit} {side}src{bit} {side}{bit} 200")
    lines.append(spice.front_end("rstlow", "eoc"))
    return "\n".join(lines)


def main():
    env = spice.environment()
    vdd = env["vdd"]
    inputs = [INPUT, -INPUT]

    saves = spice.CONVERTER_SAVES + spice.DRIVE_SAVES
    waves = spice.run(env, "dac_convert", spice.converter_body(inputs, 16), saves, 1010, reltol=1e-4)
    records = conversions(waves, vdd)
    time = waves["time"]

    strobe_values, states = [], []
    for record in records:
        start, stop = record["window"]
        strobes = edges(waves, "xadc.xcore.clkc", vdd / 2, +1, start, stop)
        if strobes.size != 10:
            raise SystemExit(f"conversion at {start * 1e9:.0f} ns strobed {strobes.size} times")
        # strobes 2..10 follow a switching; record the driver state that each one sees
        sequence = []
        for at in strobes[1:]:
            state = {side: [int(sample(time, rawfile.signal(waves, f"xadc.{side}{bit}"), at)[0] > vdd / 2)
                            for bit in range(9)] for side in ("dp", "dn")}
            sequence.append(state)
        states.append(sequence)
        strobe_values.append(differential(waves, "xadc.", strobes[1:]))
        print(f"conversion at {start * 1e9:.0f} ns: input {record['vin']:+.4f} V, code {record['code']}")

    replay = spice.run(env, "dac_replay", replay_body(env, inputs, states),
                       ["v(topp)", "v(topn)", "v(clks)"], 1010, reltol=1e-4)
    worst, where = 0.0, None
    for index, values in enumerate(strobe_values):
        fall = index * 500e-9 + 250e-9
        settled_at = fall + FIRST_HOLD + (np.arange(9) + 1) * HOLD - 1e-9
        settled = differential(replay, "", settled_at)
        residual, bit = settling_residual(values, settled, LSB)
        for decision in range(9):
            print(f"conversion {index + 1} strobe {decision + 2}: residual "
                  f"{(values[decision] - settled[decision]) / LSB:+.3f} LSB")
        if abs(residual) > abs(worst):
            worst, where = residual, (index + 1, bit + 2)
    print(f"worst residual at conversion {where[0]}, strobe {where[1]}")
    print(f"residual_lsb = {abs(worst):.3f}")


if __name__ == "__main__":
    main()
