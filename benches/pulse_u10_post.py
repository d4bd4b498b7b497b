"""Narrowest pulse leaving u10 over the unit delay, from one conversion of pulse_u10."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile  # noqa: E402
from dsar.converter import CORE, conversions, pulse_widths, unit_delay  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    waves = rawfile.read(folder / "pulse_u10.raw")
    records = conversions(waves, vdd)
    if len(records) != 1:
        raise SystemExit(f"{len(records)} conversions read, 1 expected")
    record = records[0]
    print(f"input {record['vin']:+.4f} V, code {record['code']}, {record['strobes']} strobes, "
          f"last bit {record['last_bit_ns']:.1f} ns")
    if record["strobes"] != 10:
        raise SystemExit(f"the comparator was strobed {record['strobes']} times, 10 expected")

    start, stop = record["window"]
    delay = unit_delay(waves, vdd, start, stop)
    widths = pulse_widths(waves, CORE + "u10", vdd, start, stop)
    if widths.size == 0:
        raise SystemExit("no pulse left u10")
    print(f"unit_delay_ns = {delay * 1e9:.3f}")
    print(f"pulse_u10_ns = {widths.min() * 1e9:.3f}")
    print(f"pulse_u10_over_d = {widths.min() / delay:.3f}")
    print(f"last_bit_ns = {record['last_bit_ns']:.2f}")


if __name__ == "__main__":
    main()
