"""Largest voltage across any two terminals of the bootstrap switches, from power-up through over-range inputs."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dsar import rawfile, spice  # noqa: E402
from dsar.measure import MeasureError, crossings, sample  # noqa: E402

PERIOD = 500e-9
RAMP = 200e-9
INSTANCES = ("xswp", "xswn")
PORTS = {"xswp": ("vinp", "topp", "clks", "vdd", "0"), "xswn": ("vinn", "topn", "clks", "vdd", "0")}

# differential input a period: full scale, then the over-range levels, with every large
# step in both directions, so that each side swings between -0.05 and 1.25 V
LEVELS = [0.0, 1.2, -1.2, 1.3, -1.3, 1.3, 1.2, -1.3, 0.0, -1.3, 1.3, -1.2]
COMMON_MODE = 0.6

TERMINALS = {"fet": ("d", "g", "s", "b"), "cap": ("c0", "c1")}


class StressError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def switch_devices(netlist):
    """Kit MOSFETs and capacitors of bootstrap_switch as (name, kind, nodes) from the netlist.

    Plain capacitors are wire and junction estimates and are left out. Any other element fails.
    """
    body = None
    for line in logical_lines(Path(netlist).read_text()):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "bootstrap_switch":
            ports = words[2:]
            body = []
        elif body is not None and words[0] == ".ends":
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise StressError(f"{netlist}: no subcircuit bootstrap_switch")
    if ports != ["vin", "vout", "clks", "vdd", "vss"]:
        raise StressError(f"bootstrap_switch ports are {ports}")

    devices = []
    for words in body:
        if words[0].startswith("c"):
            continue
        if not words[0].startswith("x"):
            raise StressError(f"bootstrap_switch: no terminal list for {words[0]}")
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise StressError(f"bootstrap_switch: unrecognised instance {' '.join(words)}")
        count = words.index(model) - 1
        if re.match(r"sky130_fd_pr__[np]fet_01v8", model) and count == 4:
            kind = "fet"
        elif model.startswith("sky130_fd_pr__cap_mim") and count == 2:
            kind = "cap"
        else:
            raise StressError(f"bootstrap_switch: no terminal list for {words[0]} ({model})")
        devices.append((words[0], kind, words[1:1 + count]))
    if not any(kind == "fet" for _, kind, _ in devices):
        raise StressError("bootstrap_switch: no MOSFET found")
    return ports, devices


def node_vector(waves, instance, ports, node):
    if node in ports:
        net = PORTS[instance][ports.index(node)]
    else:
        net = f"{instance}.{node}"
    if net == "0":
        return np.zeros_like(waves["time"])
    try:
        return rawfile.signal(waves, net)
    except rawfile.RawError as error:
        raise StressError(f"node {net} is missing from the waveform") from error


def device_voltages(waves, ports, devices):
    """Largest voltage across any two terminals of each device of both switches.

    Returns (instance.device, volts, terminal pair, time) for every device.
    """
    time = waves["time"]
    rows = []
    for instance in INSTANCES:
        for name, kind, terminals in devices:
            labels = TERMINALS[kind]
            vectors = [node_vector(waves, instance, ports, node) for node in terminals]
            best = (-1.0, "", 0.0)
            for first in range(len(vectors)):
                for second in range(first + 1, len(vectors)):
                    difference = np.abs(vectors[first] - vectors[second])
                    index = int(np.argmax(difference))
                    if difference[index] > best[0]:
                        best = (float(difference[index]), f"{labels[first]}-{labels[second]}", float(time[index]))
            rows.append((f"{instance}.{name}", *best))
    return rows


def saved_nodes(ports, devices):
    nodes = set()
    for instance in INSTANCES:
        for _, _, terminals in devices:
            for node in terminals:
                net = PORTS[instance][ports.index(node)] if node in ports else f"{instance}.{node}"
                if net != "0":
                    nodes.add(f"v({net})")
    return sorted(nodes)


def clock_points(vdd, periods):
    # clks is high from power-up, rising with vdd, then runs at 2 MHz with 0.2 ns edges
    points = [(0.0, 0.0), (RAMP, vdd)]
    for period in range(periods):
        start = period * PERIOD
        if period:
            points += [(start, 0.0), (start + 0.2e-9, vdd)]
        points += [(start + 250e-9, vdd), (start + 250.2e-9, 0.0)]
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def input_points(levels, sign):
    # inputs come up with the supply, then change 10 ns into each tracking phase
    sides = [COMMON_MODE + sign * level / 2 for level in levels]
    points = [(0.0, 0.0), (RAMP, sides[0])]
    for period in range(1, len(sides)):
        at = period * PERIOD + 10e-9
        points += [(at, sides[period - 1]), (at + 10e-9, sides[period])]
    return " ".join(f"{time:.6e} {value:.5f}" for time, value in points)


def body(env):
    vdd = env["vdd"]
    lines = [
        f"vsupply vddsrc 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "rsupply vddsrc vdd 1",
        f"vrefsrc vrefext 0 pwl(0 0 {RAMP:.3e} {{vref}})",
        "rref vrefext vrefbond 10",
        "lref vrefbond vref 1n",
        f"vclks clksext 0 pwl({clock_points(vdd, len(LEVELS))})",
        "rclks clksext clks 50",
        spice.trim_pins(16),
        f"vinpsrc vinpext 0 pwl({input_points(LEVELS, 1)})",
        f"vinnsrc vinnext 0 pwl({input_points(LEVELS, -1)})",
        "rinp vinpext vinp 500",
        "rinn vinnext vinn 500",
    ]

    # every bottom plate held at vref, the chain held off by eoc
    lines.append("vdrive drive 0 0")
    for side in ("p", "n"):
        for bit in range(9):
            lines.append(f"rd{side}{bit} drive d{side}{bit} 200")
    lines.append(f"vhigh high 0 pwl(0 0 {RAMP:.3e} {{vdd}})")
    lines.append(spice.front_end("high", "high"))
    return "\n".join(lines)


def tracking_errors(waves, vdd):
    """Held minus source difference of the two sides at every sampling edge after the first, in volts.

    The held level is read 20 ns after clks falls, the source at the edge. The first edge follows
    power-up with clks already high, before the boost capacitors have charged, and is left out.
    """
    time = waves["time"]
    falls = crossings(time, rawfile.signal(waves, "clks"), vdd / 2, -1)
    if falls.size != len(LEVELS):
        raise MeasureError(f"{falls.size} sampling edges, {len(LEVELS)} expected")
    held = (sample(time, rawfile.signal(waves, "topp"), falls + 20e-9)
            - sample(time, rawfile.signal(waves, "topn"), falls + 20e-9))
    source = (sample(time, rawfile.signal(waves, "vinpext"), falls)
              - sample(time, rawfile.signal(waves, "vinnext"), falls))
    errors = (held - source)[1:]
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a held or source level is not a number")
    return errors


def main():
    env = spice.environment()
    ports, devices = switch_devices(env["netlist"])
    saves = saved_nodes(ports, devices) + ["v(vinpext)", "v(vinnext)"]
    stop_ns = len(LEVELS) * PERIOD * 1e9
    waves = spice.run(env, "switch_stress", body(env), saves, stop_ns, step_ns=1)

    per_device = device_voltages(waves, ports, devices)
    for name, value, pair, _ in per_device:
        print(f"{name:26s} {pair:6s} {value:.3f} V")

    # internal node ranges, both switches together
    internal = sorted({node for _, _, terminals in devices for node in terminals if node not in ports})
    for node in internal:
        values = np.concatenate([node_vector(waves, instance, ports, node) for instance in INSTANCES])
        print(f"node {node:16s} {values.min():7.3f} to {values.max():6.3f} V")

    device, value, pair, at = max(per_device, key=lambda row: row[1])
    print(f"largest: {device} {pair} at {at * 1e9:.2f} ns")
    print(f"max_device_v = {value:.4f}")

    # tracking
    errors = tracking_errors(waves, env["vdd"])
    print("held - source (mV): " + " ".join(f"{error * 1e3:.2f}" for error in errors))
    print(f"track_error_mv = {np.max(np.abs(errors)) * 1e3:.3f}")
    print(f"ngspice cpu {waves['_cpu_s']:.1f} s")


if __name__ == "__main__":
    main()
