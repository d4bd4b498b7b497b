"""Whole conversion with the input within 1 uV of the decision-2 threshold."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile, spice  # noqa: E402
from dsar.converter import conversions  # noqa: E402
from dsar.measure import MeasureError  # noqa: E402

SAVES = ["v(clks)", "v(xadc.dp8)", "v(xadc.dn8)", "v(xadc.dp7)", "v(xadc.dn7)"]
# sampling at 250 ns, decision 2 captured about 12 ns later
PARTIAL_NS = 280


def levels(waves, vdd):
    return {name: rawfile.signal(waves, f"xadc.{name}")[-1] > vdd / 2 for name in ("dp8", "dn8", "dp7", "dn7")}


def decision2(env, vin, step):
    waves = spice.run(env, f"bisect{step:02d}", spice.converter_body([vin], 16), SAVES, PARTIAL_NS)
    state = levels(waves, env["vdd"])
    if not state["dp8"] or state["dn8"]:
        raise MeasureError(f"input {vin:.7f} V: the MSB did not resolve to 1")
    if state["dp7"] == state["dn7"]:
        raise MeasureError(f"input {vin:.7f} V: dp7 and dn7 are both {int(state['dp7'])} after decision 2")
    return state["dp7"]


def main():
    env = spice.environment()
    vdd = env["vdd"]

    # bisect on the whole converter, stopped after decision 2, until the bracket is under 1 uV
    low, high = 0.570, 0.590
    if decision2(env, low, 0) or not decision2(env, high, 1):
        raise SystemExit("the decision-2 threshold is not between 0.570 and 0.590 V")
    step = 2
    while high - low > 1e-6:
        middle = 0.5 * (low + high)
        if decision2(env, middle, step):
            high = middle
        else:
            low = middle
        step += 1
    vin = 0.5 * (low + high)
    print(f"decision-2 threshold bracketed between {low:.7f} and {high:.7f} V after {step} runs")

    # the full conversion at that input
    waves = spice.run(env, "decision2", spice.converter_body([vin], 16),
                      spice.CONVERTER_SAVES + ["v(xadc.dn8)", "v(xadc.dp8)"], 510)
    record = conversions(waves, vdd)[0]
    # the pairs are cleared when clks rises at 500 ns, so read them before that
    time = waves["time"]
    before = time < 499e-9
    dp7 = rawfile.signal(waves, "xadc.dp7")[before][-1] > vdd / 2
    dn7 = rawfile.signal(waves, "xadc.dn7")[before][-1] > vdd / 2
    print(f"input {vin:.7f} V, code {record['code']}, dp7 {int(dp7)}, dn7 {int(dn7)}, "
          f"{record['strobes']} strobes, last bit {record['last_bit_ns']:.1f} ns")
    print(f"decision2_pairs_set = {int(dp7) + int(dn7)}")
    print(f"decision2_input_from_threshold_uv = {0.5 * (high - low) * 1e6:.3f}")
    # the ideal code steps from 767 to 768 at this threshold
    print(f"decision2_code_from_transition_lsb = {max(0.0, abs(record['code'] - 767.5) - 0.5):.1f}")


if __name__ == "__main__":
    main()
