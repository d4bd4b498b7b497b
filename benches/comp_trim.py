"""Comparator offset before and after the trim search, and after trim at lower common modes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import spice  # noqa: E402
from dsar.trim import TRIM_STEP, search  # noqa: E402


def main():
    env = spice.environment()
    result = search(env)
    print(f"trim search at {env['corner']} seed {env['seed'] or 'none'}: code {result['code']}, "
          f"designed step {TRIM_STEP * 1e3:.2f} mV per code")
    print(f"offset_before_mv = {result['before'] * 1e3:.3f}")
    print(f"offset_after_mv = {result['after'] * 1e3:.3f}")
    print(f"trim_code = {result['code']}")
    for mode, offset, measured in result["modes"]:
        label = f"{mode:g}".replace(".", "p")
        print(f"offset_after_cm{label}_mv = {offset * 1e3:.3f}")
        print(f"common mode for that row {measured:.3f} V")


if __name__ == "__main__":
    main()
