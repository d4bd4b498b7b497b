"""Sixteen conversions of a slow sine on transistors, with the power drawn from vdd and vref."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile, spice  # noqa: E402
from dsar.converter import conversions  # noqa: E402

COUNT = 16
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
    time = waves["time"]
    keep = (time >= 0) & (time <= COUNT * 500e-9)
    span = time[keep][-1] - time[keep][0]
    supply = -np.trapezoid(rawfile.signal(waves, "i(vsupply)")[keep], time[keep]) / span * env["vdd"]
    reference = -np.trapezoid(rawfile.signal(waves, "i(vrefsrc)")[keep], time[keep]) / span * env["vref"]
    print(f"power_uw = {(supply + reference) * 1e6:.2f}")
    print(f"power_vdd_uw = {supply * 1e6:.2f}")
    print(f"power_vref_uw = {reference * 1e6:.2f}")
    print(f"cpu_s_per_conversion = {waves['_cpu_s'] / COUNT:.1f}")


if __name__ == "__main__":
    main()
