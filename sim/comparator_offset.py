"""Comparator offset over mismatch seeds: a staircase of differential inputs, one strobe a step."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dsar import rawfile  # noqa: E402
from dsar.measure import sample  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CORNERS = {
    "tt": ("tt", "typical", 1.8, 27),
    "ss_cold": ("ss", "high", 1.71, -20),
    "ff_hot": ("ff", "low", 1.89, 105),
}
PERIOD = 6e-9


def header(corner, seed):
    process, passives, vdd, temp = CORNERS[corner]
    rescap = f"res_{passives}__cap_{passives}"
    combined = KIT / "libs.tech" / "combined"
    lines = [f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    passive = "nom" if passives == "typical" else passives
    for name in (f"parameters_fet_{process}", f"parameters_res_{passive}", f"parameters_cap_{passive}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {combined}/continuous/{name}.spice")
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice"]
    if seed:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines), vdd


def deck(corner, seed, netlist, common_mode, inputs):
    text, vdd = header(corner, seed)
    start = 20e-9
    # each level changes 3 ns after the strobe that reads the one before
    points = [(0.0, inputs[0])]
    for index, value in enumerate(inputs[1:], 1):
        at = start + (index - 1) * PERIOD + 3e-9
        points += [(at, inputs[index - 1]), (at + 0.1e-9, value)]
    pwl_p = " ".join(f"{t:.4e} {common_mode + v / 2:.6f}" for t, v in points)
    pwl_n = " ".join(f"{t:.4e} {common_mode - v / 2:.6f}" for t, v in points)
    stop = start + len(inputs) * PERIOD
    return f"""comparator offset, {corner} seed {seed}
{text}
.include "{KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "{netlist}"
vsup vdd 0 {vdd}
vref vref 0 1.2
vclks clks 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vclk clk 0 pulse(0 {vdd} {start:.4e} 0.1n 0.1n 2.5n {PERIOD:.4e})
* inputs on the array's 7.7 pF, through 50 ohm so that a level settles between strobes
vinp srcp 0 pwl({pwl_p})
vinn srcn 0 pwl({pwl_n})
rinp srcp inp 50
rinn srcn inn 50
cinp inp 0 7.7p
cinn inn 0 7.7p
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
xdut clk clks inp inn trim0 trim1 trim2 trim3 trim4 outp outn vref vdd 0 comparator
xlatch_p outp set_bar 0 0 vdd vdd set sky130_fd_sc_hd__nor2_1
xlatch_n outn set 0 0 vdd vdd set_bar sky130_fd_sc_hd__nor2_1
cload_p outp 0 17f
cload_n outn 0 17f
.option trtol=1 klu reltol=1e-4
.save v(outp) v(outn) v(clk)
.tran 0.1n {stop:.4e}
.control
set num_threads=1
run
write offset.raw
.endc
.end
"""


def offset(folder, corner, seed, netlist, common_mode, span, steps, read_after=2.4e-9):
    inputs = list(np.linspace(-span, span, steps))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offset.sp").write_text(deck(corner, seed, netlist, common_mode, inputs))
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "offset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"seed {seed}: ngspice failed, see {folder / 'offset.log'}")
    waves = rawfile.read(folder / "offset.raw")
    time = waves["time"]
    reads = 20e-9 + np.arange(len(inputs)) * PERIOD + read_after
    outp = sample(time, rawfile.signal(waves, "outp"), reads)
    outn = sample(time, rawfile.signal(waves, "outn"), reads)
    undecided = int(np.sum((outp > 0.9) == (outn > 0.9)))
    ones = int(np.sum(outp > 0.9))
    if ones in (0, len(inputs)):
        return None, undecided
    zeros = len(inputs) - ones
    return 0.5 * (inputs[zeros - 1] + inputs[zeros]), undecided


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--cm", type=float, default=0.6)
    parser.add_argument("--span", type=float, default=0.04, help="ramp from -span to +span (V)")
    parser.add_argument("--steps", type=int, default=41)
    parser.add_argument("--netlist", type=Path, default=ROOT / "blocks" / "comparator.spice")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "comparator_offset")
    args = parser.parse_args()

    seeds = list(range(args.first, args.first + args.seeds))

    def run(seed):
        folder = args.out / f"{args.corner}_seed{seed}"
        return seed, *offset(folder, args.corner, seed, args.netlist.resolve(), args.cm, args.span, args.steps)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, seeds))
    found = []
    for seed, value, undecided in results:
        text = "outside the ramp" if value is None else f"{value * 1e3:+.2f} mV"
        print(f"seed {seed}: offset {text}, {undecided} strobes undecided")
        if value is not None:
            found.append(value)
    outside = len(seeds) - len(found)
    print(f"{args.corner} cm {args.cm} V: sigma {np.std(found) * 1e3:.2f} mV, mean {np.mean(found) * 1e3:+.2f} mV "
          f"over {len(found)} seeds, {outside} outside +-{args.span * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
