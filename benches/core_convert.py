"""Extracted core alone on the arrays' capacitance, its inputs a fraction of an LSB apart, the SAR register around it."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile, spice  # noqa: E402
from dsar.converter import LSB, edges, pulse_widths, unit_delay  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
INPUT_LSB = 0.25
COMMON_MODE = 0.6
STOP_NS = 495


def body():
    half = INPUT_LSB * LSB / 2
    bits = " ".join(f"{side}{bit}" for side in ("dp", "dn") for bit in range(8, -1, -1))
    resets = " ".join(f"rst{k}" for k in range(2, 11))
    lines = [
        f'.include "{ROOT / "blocks" / "cdac.spice"}"',
        f'.include "{ROOT / "build" / "sar_logic.spice"}"',
        spice.supplies(), spice.trim_pins(16), spice.converter_guard("xcore"),
        f"vinpsrc vinpext 0 {COMMON_MODE + half:.7f}",
        f"vinnsrc vinnext 0 {COMMON_MODE - half:.7f}",
        "rinp vinpext inp 500\nrinn vinnext inn 500",
        "",
        "* arrays with every bottom plate at vref, as at the MSB decision",
        "xdacp inp vref vref vref vref vref vref vref vref vref vref 0 cdac",
        "xdacn inn vref vref vref vref vref vref vref vref vref vref 0 cdac",
        "",
        "* the core's own supply currents",
        "vcorevdd vdd vddcore 0",
        "vcorevref vref vrefcore 0",
        f"xcore vddcore 0 vrefcore clks inp inn trim0 trim1 trim2 trim3 trim4 {resets} eoc cmp clkr done sar_core",
        f"xlogic clks clkr cmp done {bits} {resets} eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy vdd 0 sar_logic",
        "",
        "* wire loads between core and logic as in the top level, driver inputs and outputs",
        *[f"cw{net} {net} 0 4f" for net in ["cmp", "clkr", "done", "eoc"] + resets.split()],
        *[f"cdrive{net} {net} 0 10f" for net in bits.split()],
        *[f"cd{bit} d{bit} 0 10f" for bit in range(10)],
        "cdrdy drdy 0 10f",
    ]
    return "\n".join(lines)


def main():
    env = spice.environment()
    vdd = env["vdd"]
    chain = "xcore.xclk_"
    saves = ["v(clks)", "v(done)", "v(clkr)", "v(xcore.clkc)", "v(inp)", "v(inn)",
             *[f"v({chain}{unit})" for unit in ("u1", "u2", "u10")], "i(vcorevdd)", "i(vcorevref)"]
    waves = spice.run(env, "core_convert", body(), saves, STOP_NS)

    falls = edges(waves, "clks", vdd / 2, -1, 200e-9, STOP_NS * 1e-9)
    if falls.size != 1:
        sys.exit(f"{falls.size} sampling edges in the run, 1 expected")
    sampling = falls[0]
    done = edges(waves, "done", vdd / 2, +1, sampling, STOP_NS * 1e-9)
    if done.size == 0:
        sys.exit("done did not rise after the sampling edge")
    strobes = edges(waves, "xcore.clkc", vdd / 2, +1, sampling, done[0])
    captures = edges(waves, "clkr", vdd / 2, +1, sampling, done[0])
    late = edges(waves, "xcore.clkc", vdd / 2, +1, done[0], STOP_NS * 1e-9)
    print(f"strobes = {strobes.size}")
    print(f"clkr_rises = {captures.size}")
    print(f"strobes_after_done = {late.size}")
    print(f"sim_cpu_s = {waves['_cpu_s']:.1f}")
    if strobes.size != 10 or captures.size != 10 or late.size:
        sys.exit(f"done came after {strobes.size} strobes and {captures.size} captures, "
                 f"with {late.size} strobes after it; exactly 10 are needed")
    print(f"last_bit_ns = {(done[0] - sampling) * 1e9:.2f}")
    print(f"first_strobe_ns = {(strobes[0] - sampling) * 1e9:.2f}")

    # energy of one conversion, from just before the sampling edge to the end of the run
    start = sampling - 1e-9
    inside = waves["time"] >= start
    time = waves["time"][inside]
    for label, source, volts in (("vdd", "vcorevdd", vdd), ("vref", "vcorevref", env["vref"])):
        current = rawfile.signal(waves, f"i({source})")[inside]
        print(f"core_{label}_energy_pj = {np.trapezoid(current, time) * volts * 1e12:.3f}")

    delay = unit_delay(waves, vdd, sampling, done[0], prefix=chain)
    widths = pulse_widths(waves, chain + "u10", vdd, sampling, done[0])
    if widths.size == 0:
        sys.exit("no pulse left u10")
    print(f"unit_delay_ns = {delay * 1e9:.3f}")
    print(f"pulse_u10_over_d = {widths.min() / delay:.3f}")


if __name__ == "__main__":
    main()
