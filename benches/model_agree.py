"""Conversions of a slow sine on transistors, with the power drawn from vdd and vref.

The 16 points of the sine are split over two benches, the even ones here and the odd ones in
model_agree_odd, so that neither job passes 10 minutes of CPU.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import spice  # noqa: E402
from dsar.converter import conversions  # noqa: E402
from dsar.power import supply_power  # noqa: E402

POINTS = 16
PERIOD = 500e-9
AMPLITUDE = 1.2 * 10 ** (-1 / 20)


def sine_inputs(half):
    """Every other point of a 16-point sine, starting at 0 (even) or 1 (odd)."""
    first = {"even": 0, "odd": 1}[half]
    return [AMPLITUDE * np.sin(2 * np.pi * (k + 0.5) / POINTS) for k in range(first, POINTS, 2)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--half", choices=["even", "odd"], default="even")
    args = parser.parse_args()
    env = spice.environment()
    inputs = sine_inputs(args.half)
    count = len(inputs)
    waves = spice.run(env, "model_agree", spice.converter_body(inputs, 16), spice.CONVERTER_SAVES,
                      count * 500 + 10)
    records = conversions(waves, env["vdd"])
    if len(records) != count:
        raise SystemExit(f"{len(records)} conversions read, {count} expected")
    print("codes " + " ".join(str(r["code"]) for r in records))

    # average over whole periods
    power = supply_power(waves, {"vdd": ("vsupply", env["vdd"]), "vref": ("vrefsrc", env["vref"])},
                         0.0, count * PERIOD, PERIOD)
    print(f"power_uw = {(power['vdd'] + power['vref']) * 1e6:.2f}")
    print(f"power_vdd_uw = {power['vdd'] * 1e6:.2f}")
    print(f"power_vref_uw = {power['vref'] * 1e6:.2f}")
    print(f"cpu_s_per_conversion = {waves['_cpu_s'] / count:.1f}")


if __name__ == "__main__":
    main()
