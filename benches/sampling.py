"""Sampling error of a near-Nyquist sine, held on the arrays through both bootstrap switches."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile, spice  # noqa: E402
from dsar.measure import MeasureError, crossings, sample, sndr_db  # noqa: E402

# coherent: 15 cycles in 32 samples at 2 MS/s is 937.5 kHz, 0.94 of Nyquist
COUNT = 32
CYCLES = 15
SETTLE = 2
AMPLITUDE = 1.2 * 10 ** (-1 / 20)
PERIOD = 500e-9
# held value read after the switch has opened and the trim has moved, in the idle low phase
READ_AFTER = 20e-9


def body(env):
    frequency = CYCLES / (COUNT * PERIOD)
    # a starting phase of 100 degrees puts no sample on a zero crossing
    half = AMPLITUDE / 2
    lines = [spice.supplies(), spice.trim_pins(16)]
    lines.append(f"vinpsrc vinpext 0 sin(0.6 {half:.6f} {frequency:.1f} 0 0 100)")
    lines.append(f"vinnsrc vinnext 0 sin(0.6 {-half:.6f} {frequency:.1f} 0 0 100)")
    lines.append("rinp vinpext vinp 500\nrinn vinnext vinn 500")

    # every bottom plate held at vref, the chain held off by eoc
    lines.append("vdrive drive 0 0")
    for side in ("p", "n"):
        for bit in range(9):
            lines.append(f"rd{side}{bit} drive d{side}{bit} 200")
    lines.append("vhigh high 0 {vdd}")
    lines.append(spice.front_end("high", "high"))
    return "\n".join(lines)


def main():
    env = spice.environment()
    vdd = env["vdd"]
    periods = COUNT + SETTLE
    waves = spice.run(env, "sampling", body(env), ["v(clks)", "v(topp)", "v(topn)", "v(vinpext)", "v(vinnext)"],
                      periods * PERIOD * 1e9 + 30, step_ns=2, reltol=1e-5)
    time = waves["time"]
    falls = crossings(time, rawfile.signal(waves, "clks"), vdd / 2, -1)[SETTLE:]
    if falls.size != COUNT:
        raise MeasureError(f"{falls.size} sampling edges after the first {SETTLE}, {COUNT} expected")
    held = (sample(time, rawfile.signal(waves, "topp"), falls + READ_AFTER)
            - sample(time, rawfile.signal(waves, "topn"), falls + READ_AFTER))
    source = (sample(time, rawfile.signal(waves, "vinpext"), falls)
              - sample(time, rawfile.signal(waves, "vinnext"), falls))

    # best-fit sine at the input frequency; what is left is the sampling error
    phase = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(COUNT)])
    fit, *_ = np.linalg.lstsq(basis, held, rcond=None)
    error = held - basis @ fit
    amplitude = float(np.hypot(fit[0], fit[1]))
    source_amplitude = float(np.hypot(*np.linalg.lstsq(basis, source, rcond=None)[0][:2]))
    print("held - source (mV): " + " ".join(f"{(h - s) * 1e3:.2f}" for h, s in zip(held, source)))
    print(f"sndr_db = {sndr_db(held, CYCLES, exclude=0):.2f}")
    print(f"error_rms_mv = {np.sqrt(np.mean(error ** 2)) * 1e3:.4f}")
    print(f"held_amplitude_ratio = {amplitude / source_amplitude:.5f}")
    print(f"held_offset_mv = {fit[2] * 1e3:.3f}")


if __name__ == "__main__":
    main()
