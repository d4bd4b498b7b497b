"""Sixteen conversions of a slow sine on transistors, with the power drawn from vdd and vref."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import spice  # noqa: E402
from dsar.converter import conversions  # noqa: E402
from dsar.power import supply_power  # noqa: E402

COUNT = 16
PERIOD = 500e-9
AMPLITUDE = 1.2 * 10 ** (-1 / 20)


def main():
    env = spice.environment()
    inputs = [AMPLITUDE * np.sin(2 * np.pi * (k + 0.5) / COUNT) for k in range(COUNT)]
    waves = spice.run(env, "model_agree", spice.converter_body(inputs, 16), spice.CONVERTER_SAVES,
                      COUNT * 500 + 10)
    records = conversions(waves, env["vdd"])
    if len(records) != COUNT:
        raise SystemExit(f"{len(records)} conversions read, {COUNT} expected")
    print("codes " + " ".join(str(r["code"]) for r in records))

    # average over the sine's whole periods
    power = supply_power(waves, {"vdd": ("vsupply", env["vdd"]), "vref": ("vrefsrc", env["vref"])},
                         0.0, COUNT * PERIOD, PERIOD)
    print(f"power_uw = {(power['vdd'] + power['vref']) * 1e6:.2f}")
    print(f"power_vdd_uw = {power['vdd'] * 1e6:.2f}")
    print(f"power_vref_uw = {power['vref'] * 1e6:.2f}")
    print(f"cpu_s_per_conversion = {waves['_cpu_s'] / COUNT:.1f}")


if __name__ == "__main__":
    main()
