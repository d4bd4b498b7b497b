#!/usr/bin/env python3
"""Device and gate characterisation for dilator-sar: gm/ID tables and NOR2/inverter delay tables."""

import csv
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent
DECKS = ROOT / "decks"
TABLES = ROOT / "tables"
LIB = '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {section}'

GMID_LENGTHS = [0.15, 0.3, 0.5, 1.0]
GMID_WIDTH = 1.0
DELAY_LENGTHS = [0.15, 0.3, 0.5, 0.8, 1.0]
DELAY_LOADS = [1, 3, 10, 30]
MIN_WIDTH = 0.42
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.71, -20),
    "ff_hot": ("ff", 1.89, 105),
}
PERIOD_NS = 40.0
MAX_JOBS = 2


def junction(width):
    """Drain/source area and perimeter of a single-finger device, in um and um2."""
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def nfet(name, d, g, s, w, l):
    return f"x{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 w={w} l={l} {junction(w)}"


def pfet(name, d, g, s, w, l, body="vdd"):
    return f"x{name} {d} {g} {s} {body} sky130_fd_pr__pfet_01v8 w={w} l={l} {junction(w)}"


# gm/ID decks

def gmid_deck(kind):
    lines = [f"gm/ID sweep of sky130_fd_pr__{kind}_01v8, |VDS| = 0.9 V, tt 27 C", LIB.format(section="tt"), ""]
    saves = []
    for index, length in enumerate(GMID_LENGTHS):
        device = f"m.x{kind}{index}.msky130_fd_pr__{kind}_01v8"
        if kind == "nfet":
            lines.append(f"vd{index} d{index} 0 0.9")
            lines.append(f"x{kind}{index} d{index} g 0 0 sky130_fd_pr__nfet_01v8 w={GMID_WIDTH} l={length} {junction(GMID_WIDTH)}")
        else:
            lines.append(f"vd{index} d{index} 0 0.9")
            lines.append(f"x{kind}{index} d{index} g vdd vdd sky130_fd_pr__pfet_01v8 w={GMID_WIDTH} l={length} {junction(GMID_WIDTH)}")
        saves += [f"@{device}[{p}]" for p in ("gm", "id", "gds", "vdsat")]
    lines.append("vdd vdd 0 1.8")
    lines.append("vg g 0 0")
    lines.append(".save " + " ".join(saves))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc vg 0 1.8 0.01", f"wrdata gmid_{kind}.txt " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


# delay decks

def gate(kind, name, inp, out, supply, length):
    """Inverter or NOR2 (signal, rst) at minimum width; rst is tied to vss."""
    w = MIN_WIDTH
    if kind == "inv":
        return [pfet(f"{name}p", out, inp, supply, w, length, body=supply), nfet(f"{name}n", out, inp, "vss", w, length)]
    return [
        pfet(f"{name}pr", f"{name}_mid", "vss", supply, w, length, body=supply),
        pfet(f"{name}ps", out, inp, f"{name}_mid", w, length, body=supply),
        nfet(f"{name}ns", out, inp, "vss", w, length),
        nfet(f"{name}nr", out, "vss", "vss", w, length),
    ]


def delay_deck(kind, corner):
    section, vdd, temp = CORNERS[corner]
    label = "inverter" if kind == "inv" else "NOR2 (signal, rst low)"
    lines = [f"Delay and energy of a minimum-width {label}, {corner}", LIB.format(section=section),
             f".temp {temp}", f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vsrc src 0 pulse(0 {vdd} 2n 0.2n 0.2n {PERIOD_NS / 2 - 0.2}n {PERIOD_NS}n)", ""]
    measures = []
    for i, length in enumerate(DELAY_LENGTHS):
        for j, load in enumerate(DELAY_LOADS):
            tag = f"c{i}_{j}"
            lines.append(f"* L = {length} um, load {load} fF")
            lines.append(f"r{tag} src in{tag} 50")
            lines += gate(kind, f"drv{tag}", f"in{tag}", f"a{tag}", "vdd", length)
            lines.append(f"vdut{tag} vdut{tag} 0 {vdd}")
            lines += gate(kind, f"dut{tag}", f"a{tag}", f"y{tag}", f"vdut{tag}", length)
            lines.append(f"cl{tag} y{tag} vss {load}f")
            lines.append("")
            half = vdd / 2
            # a rises at the falling edge of src, so y falls there
            measures += [
                f"meas tran fall{tag} trig v(a{tag}) val={half} rise=1 targ v(y{tag}) val={half} fall=1",
                f"meas tran rise{tag} trig v(a{tag}) val={half} fall=1 targ v(y{tag}) val={half} rise=1",
                f"meas tran q{tag} integ i(vdut{tag}) from={PERIOD_NS}n to={2 * PERIOD_NS}n",
                f"echo \"row {length} {load} $&fall{tag} $&rise{tag} $&q{tag}\"",
            ]
    lines += [".control", "set num_threads=1", f"tran 5p {2 * PERIOD_NS + 1}n"] + measures + [".endc", ".end", ""]
    return "\n".join(lines)


# running

def run_decks(decks, workdir):
    """Run ngspice on each deck, at most MAX_JOBS at once; return stdout by deck name."""
    pending = list(decks)
    running = {}
    outputs = {}
    while pending or running:
        while pending and len(running) < MAX_JOBS:
            name = pending.pop(0)
            log = open(Path(workdir) / f"{name}.log", "w")
            proc = subprocess.Popen(["ngspice", "-b", str(DECKS / f"{name}.sp")], cwd=workdir,
                                    stdout=log, stderr=subprocess.STDOUT)
            running[name] = (proc, log)
        for name, (proc, log) in list(running.items()):
            if proc.poll() is not None:
                log.close()
                outputs[name] = (Path(workdir) / f"{name}.log").read_text()
                if proc.returncode != 0:
                    sys.exit(f"ngspice failed on {name}, see {workdir}/{name}.log")
                del running[name]
        if running:
            time.sleep(0.5)
    return outputs


def parse_rows(text, name):
    rows = []
    for line in text.splitlines():
        if line.startswith("row "):
            fields = line.split()[1:]
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                sys.exit(f"{name}: a measurement failed: {line}")
    expected = len(DELAY_LENGTHS) * len(DELAY_LOADS)
    if len(rows) != expected:
        sys.exit(f"{name}: {len(rows)} rows, expected {expected}")
    return rows


# tables and plots

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def gmid_table(kind, workdir):
    data = np.loadtxt(Path(workdir) / f"gmid_{kind}.txt", skiprows=1)
    vg = data[:, 0]
    vgs = vg if kind == "nfet" else 1.8 - vg
    rows = []
    fig, axes = plt.subplots(2, 2, figsize=(7, 5), dpi=80)
    for index, length in enumerate(GMID_LENGTHS):
        gm, ident, gds, vdsat = (np.abs(data[:, 1 + 4 * index + k]) for k in range(4))
        keep = ident > 1e-12
        gm_id = np.where(keep, gm / np.maximum(ident, 1e-30), np.nan)
        id_w = ident / GMID_WIDTH * 1e6
        gm_gds = gm / np.maximum(gds, 1e-30)
        for k in np.argsort(vgs):
            if vgs[k] < 0.2:
                continue
            rows.append([length, round(vgs[k], 3), f"{gm_id[k]:.4g}", f"{id_w[k]:.4g}", f"{gm_gds[k]:.4g}", f"{vdsat[k]:.4g}"])
        order = np.argsort(vgs)
        sel = order[vgs[order] >= 0.2]
        label = f"L = {length} um"
        axes[0, 0].plot(vgs[sel], gm_id[sel], label=label)
        axes[0, 1].semilogy(vgs[sel], id_w[sel], label=label)
        axes[1, 0].plot(gm_id[sel], gm_gds[sel], label=label)
        axes[1, 1].plot(vgs[sel], vdsat[sel], label=label)
    axes[0, 0].set(xlabel="|VGS| (V)", ylabel="gm/ID (1/V)")
    axes[0, 1].set(xlabel="|VGS| (V)", ylabel="ID/W (uA/um)")
    axes[1, 0].set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    axes[1, 1].set(xlabel="|VGS| (V)", ylabel="vdsat (V)")
    axes[0, 0].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    fig.suptitle(f"sky130_fd_pr__{kind}_01v8, W = {GMID_WIDTH} um, |VDS| = 0.9 V, tt 27 C", fontsize=9)
    fig.tight_layout()
    fig.savefig(TABLES / f"gmid_{kind}.png")
    plt.close(fig)
    write_csv(TABLES / f"gmid_{kind}.csv", ["l_um", "vgs_v", "gm_id_per_v", "id_w_ua_per_um", "gm_gds", "vdsat_v"], rows)


def delay_tables(outputs):
    delay_rows = {"inv": [], "nor2": []}
    energy_rows = []
    for name, text in sorted(outputs.items()):
        if not name.startswith("delay_"):
            continue
        _, kind, corner = name.split("_", 2)
        vdd = CORNERS[corner][1]
        for length, load, fall, rise, charge in parse_rows(text, name):
            delay_rows[kind].append([corner, length, load, f"{rise * 1e9:.4g}", f"{fall * 1e9:.4g}",
                                     f"{(rise + fall) * 0.5e9:.4g}"])
            if kind == "nor2":
                # integ of the supply current is negative (current flows out of the source)
                cycle = -charge * vdd
                energy_rows.append([corner, length, load, f"{cycle * 1e15:.4g}", f"{cycle * 0.5e15:.4g}"])
    header = ["corner", "l_um", "load_ff", "tp_rise_ns", "tp_fall_ns", "tp_mean_ns"]
    for kind, rows in delay_rows.items():
        write_csv(TABLES / f"delay_{kind}.csv", header, rows)
        plot_delay(kind, rows)
    write_csv(TABLES / "energy_nor2.csv", ["corner", "l_um", "load_ff", "energy_cycle_fj", "energy_transition_fj"], energy_rows)
    plot_energy(energy_rows)


def plot_delay(kind, rows):
    corners = [c for c in CORNERS if any(r[0] == c for r in rows)]
    fig, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners) + 1, 3.2), dpi=80, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for load in DELAY_LOADS:
            sel = [r for r in rows if r[0] == corner and r[2] == load]
            lengths = [r[1] for r in sel]
            axis.plot(lengths, [float(r[3]) for r in sel], "o-", label=f"rise {load} fF")
            axis.plot(lengths, [float(r[4]) for r in sel], "x--", label=f"fall {load} fF")
        axis.set(xlabel="L (um)", ylabel="delay (ns)", title=corner)
        axis.set_yscale("log")
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0][-1].legend(fontsize=6, ncol=2)
    title = "inverter" if kind == "inv" else "NOR2 (signal input, rst low)"
    fig.suptitle(f"Minimum-width {title}, W = {MIN_WIDTH} um", fontsize=9)
    fig.tight_layout()
    fig.savefig(TABLES / f"delay_{kind}.png")
    plt.close(fig)


def plot_energy(rows):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    for corner in CORNERS:
        for load in DELAY_LOADS:
            sel = [r for r in rows if r[0] == corner and r[2] == load]
            if sel:
                axis.plot([r[1] for r in sel], [float(r[4]) for r in sel], "o-", label=f"{corner} {load} fF")
    axis.set(xlabel="L (um)", ylabel="energy per transition (fJ)", title="Minimum-width NOR2 stage")
    axis.set_yscale("log")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=5, ncol=3)
    fig.tight_layout()
    fig.savefig(TABLES / "energy_nor2.png")
    plt.close(fig)


def main():
    DECKS.mkdir(exist_ok=True)
    TABLES.mkdir(exist_ok=True)
    decks = {}
    for kind in ("nfet", "pfet"):
        decks[f"gmid_{kind}"] = gmid_deck(kind)
    decks["delay_inv_tt"] = delay_deck("inv", "tt")
    for corner in CORNERS:
        decks[f"delay_nor2_{corner}"] = delay_deck("nor2", corner)
    for name, text in decks.items():
        (DECKS / f"{name}.sp").write_text(text)
    with tempfile.TemporaryDirectory(prefix="dsar_char_") as workdir:
        outputs = run_decks(list(decks), workdir)
        for kind in ("nfet", "pfet"):
            gmid_table(kind, workdir)
        delay_tables(outputs)
    print(f"tables written to {TABLES}")


if __name__ == "__main__":
    main()
