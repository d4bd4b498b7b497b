"""Figures of convert_main from its waveform."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile  # noqa: E402
from dsar.converter import (CORE, LSB, capture_delay, cmp_hold, conversions,  # noqa: E402
                            pulse_widths, unit_delay)
from dsar.measure import code_error  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def cpu_seconds(folder):
    log = folder / "run.log"
    if not log.exists():
        return None
    # ngspice runs on one thread here, so its elapsed time stands for its CPU time
    match = re.search(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"))
    return float(match.group(1)) if match else None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    waves = rawfile.read(folder / "convert_main.raw")
    rawfile.require(waves, rawfile.saved_vectors(ROOT / "benches" / "convert_main.sp"))
    records = conversions(waves, vdd)
    if len(records) != 4:
        raise SystemExit(f"{len(records)} conversions read, 4 expected")

    for number, record in enumerate(records, 1):
        print(f"conversion {number}: input {record['vin']:+.4f} V, code {record['code']}, "
              f"last bit {record['last_bit_ns']:.1f} ns, {record['strobes']} strobes, "
              f"first strobe {record['first_strobe_ns']:.2f} ns after sampling")
    bad = [r for r in records if r["strobes"] != 10]
    if bad:
        print(f"warning: {len(bad)} conversions did not strobe the comparator exactly 10 times")

    worst, gain, offset, clamped = code_error([r["vin"] for r in records], [r["code"] for r in records], LSB)
    if clamped:
        print("note: the best-fit gain is held at its 5% bound, so the converter's gain is far off")
    print(f"code_error_lsb = {abs(worst):.3f}")
    print(f"fit_gain = {gain:.4f}")
    print(f"fit_offset_lsb = {offset - 512:.2f}")
    print(f"last_bit_ns = {max(r['last_bit_ns'] for r in records):.2f}")
    print(f"first_strobe_ns = {min(r['first_strobe_ns'] for r in records):.2f}")

    ratios, holds, captures, delays = [], [], [], []
    for record in records:
        start, stop = record["window"]
        delay = unit_delay(waves, vdd, start, stop)
        widths = pulse_widths(waves, CORE + "u10", vdd, start, stop)
        if widths.size == 0:
            raise SystemExit(f"no pulse left u10 in the conversion at {start * 1e9:.1f} ns")
        delays.append(delay)
        ratios.append(widths.min() / delay)
        holds.append(cmp_hold(waves, vdd, start, stop))
        captures.append(capture_delay(waves, vdd, start, stop))
    print(f"unit_delay_ns = {np.median(delays) * 1e9:.3f}")
    print(f"pulse_u10_over_d = {min(ratios):.3f}")
    hold = np.nanmin(holds) if not np.all(np.isnan(holds)) else float("nan")
    print(f"cmp_hold_ns = {hold * 1e9:.3f}")
    print(f"capture_ns = {max(captures) * 1e9:.3f}")
    print(f"hold_margin_ns = {(hold - max(captures)) * 1e9:.3f}")

    cpu = cpu_seconds(folder)
    if cpu is not None:
        print(f"sim_s_per_conversion = {cpu / len(records):.1f}")
    else:
        print("note: run.log has no CPU time, so sim_s_per_conversion is not printed")


if __name__ == "__main__":
    main()
