# dilator-sar

dilator-sar is a 10-bit, 2 MS/s asynchronous SAR ADC in SKY130 for the on-die telemetry of a
many-core processor. It runs from one 1.71 to 1.89 V supply over -20 to 105 C and takes its
full scale from a 1.2 V bench reference (±1.2 V differential, 2.34 mV LSB). It is clocked only by
the 2 MHz sample clock, so the bits time themselves.

After each decision a variable delay holds the comparator off while the DAC settles. The delay is
a chain of ten resettable units (two identical NOR2 stages each) feeding an OR, and the SAR
register resets one more unit from the chain's end after every decision. Each later bit's
settling window is therefore one unit shorter, because a binary DAC with one time constant needs
one ln 2 less settling for each later bit.

## Block diagram

```
 vinp -[bootstrap_switch]-+- topp ------------------+          +---------------- sar_core ----------------+
                          | cdac (512 units)        +- inp --->| comparator (trim caps on its inputs)     |
                          +- bp8..bp0 <- dac_driver <- dp8..0  |   | outp, outn          ^ clkc           |
 vinn -[bootstrap_switch]-+- topn ------------------+- inn --->| decision latch ---> clock_generator       |
                          | cdac (512 units)                   | (cmp, valid)   one-shot, u1..u10, OR     |
                          +- bn8..bn0 <- dac_driver <- dn8..0  +- cmp clkr done ^ rst2..rst10 eoc --------+
 clks --> bootstrap switches, sar_core, sar_logic                   |            |
 trim4..0 --> comparator                                        sar_logic (kit cells) --> d9..d0, drdy
 vref --> dac_driver sources, cdac dummy, trim capacitors, vref_decap
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads, the SAR
register on the kit's cell transistors), and none from the model, which is not written yet.
signoff/sar_adc.toml now simulates the extracted core instead, and the figures of the whole
converter on it that have been run so far are in the core layout section below. Unless a row says otherwise, the figures are from the CI
run of commit 65e8b86 (`.ci/run` on a clean clone, `signoff run signoff/sar_adc.toml`,
2026-12-25), at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C,
high R and C) and ff_hot (ff, 1.89 V, 105 C, low R and C).

| Row of the specification | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Code error, four DC inputs (main_tt, main_corners) | at most 2 LSB | 0.23 LSB | 0.05 LSB | 0.30 LSB | convert_main |
| Code error, eight DC inputs after trim (dc_linearity) | at most 2 LSB | 1.19 LSB | 0.42 LSB | 0.60 LSB | convert_dc |
| Last bit after the sampling edge (last_bit) | at most 250 ns | 67.6 ns | 92.6 ns | 52.8 ns | convert_dc |
| DAC residual at every strobe (dac_residual) | at most 0.5 LSB | 0.083 LSB | 0.052 LSB | 0.150 LSB | dac_settle |
| Offset after trim, 20 samples (comp_offset) | within ±1.5 mV | -0.75 to +0.95 mV | -0.55 to +0.89 mV | -0.91 to +0.95 mV | comp_trim |
| Offset sigma before trim, 20 samples (comp_sigma, reported) | none | 3.89 mV | 4.67 mV | 3.66 mV | comp_trim |
| Power from vdd and vref (power) | at most 65 uW | 55.8 uW | | | model_agree |
| Model against transistors (model_agree) | at most 1 LSB | not built | | | model_agree |
| SNDR near Nyquist (sndr, and the stretch rows) | at least 55 dB | not built | | | model_sndr |
| Logic bench, reset test, flow | | not built | | | sar_bench, sar_flow |

The project's own rows in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Sampling SNDR, -1 dBFS at 0.94 of Nyquist through both switches onto the arrays (sampling_sndr) | at least 70 dB | 108.3 dB | 96.1 dB | 88.3 dB | sampling |
| Largest voltage across two terminals of any device of either switch, from power-up, over-range input included (switch_voltage) | at most 1.95 V | 1.84 V | 1.78 V | 1.92 V | switch_stress |

The 70 dB is the sampling distortion that the SNDR budget allows. The switch is the hand-written
one of doc/notes/bootstrap_switch-plate-and-discharge.md. The first switch gave 86.5, 86.8 and
86.7 dB and put 2.92, 2.85 and 2.98 V across its devices.

The comparator's trim is found within about 0.4 mV (the last ramp's step is 0.75 mV), and its
offset is also read at the lower common modes of later decisions, where the step is 1.7 mV.
Over the 20 samples of each corner the worst offset there is 2.2 mV at tt, 1.9 mV at ss_cold
and 2.6 mV at ff_hot, and none moves from the MSB's offset by more than one such step.

Figures that the benches print for the design review's findings, from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Narrowest pulse leaving u10, over the unit delay d | 2.36 | 2.49 | 2.34 | convert_main |
| Unit delay d | 0.581 ns | 0.797 ns | 0.442 ns | convert_main |
| First strobe after the sampling edge (t_first) | 2.40 ns | 3.34 ns | 2.02 ns | convert_main |
| Cmp hold after clkr, capture delay, hold margin | 2.36, 0.70, 1.66 ns | 3.28, 0.98, 2.30 ns | 1.81, 0.58, 1.23 ns | convert_main |
| Measured full scale (±) | 1.158 V | 1.160 V | 1.155 V | convert_dc |
| Power shares, vdd and vref | 43.0 and 12.8 uW | | | model_agree |

At decision 2, `make decision2` (run at tt on commit d8da770, with the comparator as it is now)
bracketed the threshold to within 0.3 uV at 0.5777255 V. Exactly one of dp7 and dn7 was set
(dn7), and the code was 767, on the transition between 767 and 768.

### Crossings

Before the corners count as closed, each block's shortest bench runs once at the crossings of
process, supply, temperature and passives that the specification's ranges allow. `make crossings`
runs them through signoff/closure.toml, which takes the cells, benches and rows of
signoff/sar_adc.toml and adds the crossings as corners. In the first four, ss is paired with high
R and C and ff and sf with low, as in the specification's own corners. The last two put the
passives against the transistors. The target is not part of CI.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 105 C | high |
| ff_hot_low_vdd | ff | 1.71 V | 105 C | low |
| ff_cold | ff | 1.89 V | -20 C | low |
| sf_cold | sf | 1.89 V | -20 C | low |
| ss_cold_rc_low | ss | 1.71 V | -20 C | low |
| ff_hot_rc_high | ff | 1.89 V | 105 C | high |

The figures below are from `make crossings` on commit 10b6d9f (schematic, nominal sample), which
took 56 minutes of wall time and 109 CPU-minutes. One row was missed: the bootstrap switch puts
1.957 V across two devices at ff_hot_rc_high, against the 1.95 V of switch_voltage. Every other
row held at every crossing. u10_pulse, u10_pulse_mismatch and hold_margin are the project's own
rows in signoff/closure.toml.

| Figure (row) | Limit | ss_hot | ff_hot_low_vdd | ff_cold | sf_cold | ss_cold_rc_low | ff_hot_rc_high | Bench |
|---|---|---|---|---|---|---|---|---|
| Code error, four DC inputs (main_corners) | at most 2 LSB | 0.05 LSB | 0.30 LSB | 0.62 LSB | 0.23 LSB | 0.23 LSB | 0.05 LSB | convert_main |
| Last bit after the sampling edge | | 88.6 ns | 61.6 ns | 51.7 ns | 63.9 ns | 91.0 ns | 52.7 ns | convert_main |
| First strobe after the sampling edge (t_first) | | 4.09 ns | 2.26 ns | 1.50 ns | 1.83 ns | 2.72 ns | 2.53 ns | convert_main |
| Unit delay d | | 0.744 ns | 0.529 ns | 0.453 ns | 0.579 ns | 0.797 ns | 0.441 ns | convert_main |
| Narrowest pulse leaving u10, over d (u10_pulse) | at least 1.1 | 2.46 | 2.39 | 2.33 | 2.27 | 2.48 | 2.36 | convert_main |
| Hold margin of cmp after clkr (hold_margin) | at least 0 | 2.12 ns | 1.50 ns | 1.30 ns | 1.65 ns | 2.31 ns | 1.25 ns | convert_main |
| DAC residual at every strobe (dac_residual) | at most 0.5 LSB | 0.071 LSB | 0.103 LSB | 0.112 LSB | 0.077 LSB | 0.074 LSB | 0.167 LSB | dac_settle |
| Largest voltage across two terminals of a switch device (switch_voltage) | at most 1.95 V | 1.75 V | 1.74 V | 1.92 V | 1.93 V | 1.76 V | **1.957 V, missed** | switch_stress |
| Comparator offset before trim, nominal sample | | -0.38 mV | +0.38 mV | +0.38 mV | +0.38 mV | +0.38 mV | +0.38 mV | comp_trim |
| Comparator offset after trim, nominal sample (code) | within ±1.5 mV | 0.0 mV (16) | 0.0 mV (16) | 0.0 mV (16) | 0.0 mV (16) | 0.0 mV (16) | 0.0 mV (16) | comp_trim |

At ff_hot_rc_high the bootstrapped gate reaches 2.71 V at the over-range input, and 0.6 ns after
the sampling edge xpgatedown (drain to source) and xgatedown (gate to source) of both switches
see 1.957 V. At ff_hot, whose capacitance is low, the largest is 1.92 V (CI run above). The
switch is not changed yet, and the miss is on the pending list. The offsets are read on the last
ramp of the trim search, whose step is 0.75 mV, so ±0.38 mV before trim and 0.0 mV after mean
within half a step of those values. The first strobe at ff_cold, 1.50 ns, sits on the 1.5 ns
floor that the clock generator's late clks was sized for (doc/notes/clock_generator-t-first.md).
The last bit is printed by convert_main here, and the last_bit row, which convert_dc holds, was
not run at the crossings.

The same run gave the narrowest pulse leaving u10 over 20 mismatch samples at tt (pulse_u10, one
conversion of +0.25 V a sample at trim code 16, seeds 1 to 20). It is 2.13 d at its narrowest
(seed 12) and 2.69 d at its widest, with a sigma of 0.12 d, against the 1.1 d of
u10_pulse_mismatch. The unit delay over the samples is 0.562 to 0.596 ns.

### Trim extremes

`make trim-extremes` plants a comparator offset at each end of the trim range and checks that the
trim search meets it. For each patch it copies the project to build/trim_extremes/, applies the
patch with `patch -p1`, and runs convert_dc on the copy at tt. That is the trim search of
dsar/trim.py, then eight DC conversions at the code that it picks, held to dc_linearity and
last_bit. The target fails unless the picked code is within one of the patch's code.
tests/cases/trim_code_0.patch narrows the inn input device from 36 to 19.5 um, and
tests/cases/trim_code_31.patch narrows inp to 20 um. The widths were chosen from a few short
runs of the trim bench's comparator at code 16, which are not kept. The patches edit the
comparator's schematic, so they reach the simulation only while sar_adc.toml simulates the core
from it. Against an extracted core the search would stay near code 16 and the target would fail.

Run on the files of commit 10b6d9f (schematic, nominal sample, 30 CPU-minutes for both):

| Patch | Offset before trim | Code picked | Offset after trim | Code error, eight DC inputs (dc_linearity) | Last bit (last_bit) |
|---|---|---|---|---|---|
| trim_code_0 | +25.22 mV | 0 | -0.01 mV | 0.29 LSB | 66.5 ns |
| trim_code_31 | -24.09 mV | 31 | -0.47 mV | 0.50 LSB | 66.6 ns |

So code 0 moves the threshold by -25.2 mV and code 31 by +23.6 mV at tt, 1.58 mV a code on both
sides. The range is not symmetric about code 16, because code 31 is only 15 codes from it.

### Simulation time

The benches run at reltol 3e-4 and trtol 14, with a step guard that holds the time step near
40 ps at each sampling edge and while the comparator decides (doc/notes/benches-step-guard.md).
The first landing ran at reltol 3e-4 and trtol 1. On the same four conversions at tt, ss_cold and
ff_hot, the guard's first version (2.5 GHz at trtol 7, over whole strobes) gave the same codes as
that setting and as a reference at reltol 1e-5, in about half the Newton iterations. On the
circuits of commit 01bb9bb, the present guard gives the same codes as the first version on
convert_main at all three corners, in a quarter to a third fewer iterations again, and on
convert_dc at tt. At ss_cold one of convert_dc's eight codes moved by one LSB (378 to 377), away
from a reference at reltol 1e-4 and trtol 1. A run starts with clks low, so the bootstrap
capacitors start charged and no conversion is spent on warming up
(doc/notes/bootstrap-first-conversion.md). The trim search runs in one ngspice process, one short
transient for each decision.

Measured in the CI run above, in which the eight cores were shared with two other designers'
simulations for most of the run:

| Figure | tt | ss_cold | ff_hot | Aim |
|---|---|---|---|---|
| CPU per whole conversion (convert_dc) | 69 s | 89 s | 59 s | 50 s at tt |
| CPU per comp_trim sample, mean of 20 (least to most) | 76 s | 92 s | 77 s | 60 s |
| CPU of convert_dc, trim and eight conversions | 9.8 min | 12.4 min | 8.3 min | 10 min a job |

CI took 42 minutes of wall time and 188 CPU-minutes (user and system time of `.ci/run`), against
an aim of 30 minutes and 150 CPU-minutes. The first landing's CI took 114 minutes. The misses
are on the pending list.

![One conversion at tt](doc/plots/conversion_tt.png)

The plot (scripts/plot_conversion.py, from convert_main at tt on commit d8da770) shows the
conversion of +0.25 V to code 622. The first strobe comes 2.4 ns after the sampling edge. After
the MSB the 256-unit bottom plate bp8 falls with a time constant of about 0.4 ns and vref droops
by 11 mV and recovers within 3 ns. Busy has no gap between strobes, u10 fires only in the first
window, and the ten strobes end about 63 ns after the edge.

## Core layout

The comparator, the decision latch and the clock generator are drawn as one cell, sar_core, by
layout/sar_core.py with gdstk. `make layout` writes build/layout/sar_core.gds, which is not
committed. The script reads blocks/sar_core.spice and the netlists that it includes, so a new size
or finger count in the comparator's netlist moves the layout with it.

Each block is drawn as a slice: NMOS along the vss rail at the bottom, PMOS in an n-well under the
vdd rail at the top, and met3 tracks over both, which met2 stubs from the devices reach.
Transistors in series or in parallel share a diffusion, and a net that only joins two of them gets
no contact. A net that leaves its slice climbs to the top edge in a free column within its own
reach, and two pins of one net less than 0.14 um apart share a stub. The slices stand in one row,
and a channel of tracks at 1 um pitch above them joins their ports, the trim capacitors and the
delay capacitor of the late clks copy. The matching is drawn where the core needs it:

- The input pair has 12 fingers of 3 um a side in common-centroid order (ABBA, two fingers around
  each drain), with a dummy transistor at each end.
- The latch pairs are interdigitated.
- The 64 trim capacitors form an array of 16 columns and 4 rows, the inn half the mirror image of
  the inp half with its wiring mirrored too, the smallest bits at the centre of each half and a
  ring of dummy units tied to vss.
- The delay unit is drawn once and placed twelve times (u1 to u10 and the one-shot) in one
  orientation. Neighbouring units meet on an edge track at their common side.

LVS compares the layout with blocks/sar_core.spice and the netlists that it includes. Now that the
core is drawn, those schematics carry no estimated wire loads, and signoff/sar_adc.toml simulates
the extracted core in every whole-converter row.

| Check (`signoff run signoff/sar_core.toml --only lock,drc,lvs,pex,faults`) | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 477 devices and 24 ports match |
| Area (sar_core.area_um2) | 28,465 um2, 452 um by 67 um |
| Wiring capacitance extracted | 1,398 fF |
| Planted fault input_pair_halves_crossed | caught by LVS |

The bench core_convert simulates the extracted core alone, under the same options and step guard
as the other benches. Its inputs are 0.25 LSB apart at a common mode of 0.6 V on both capacitor
arrays, with every bottom plate at vref, and sar_logic's kit cells complete the loop. It fails
unless done follows exactly ten strobes.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Last bit after the sampling edge (core_last_bit) | 91.6 ns | 131.8 ns | 69.9 ns | at most 250 ns |
| First strobe after the sampling edge | 3.06 ns | 4.25 ns | 2.56 ns | |
| Unit delay d (u1 to u2) | 0.600 ns | 0.834 ns | 0.462 ns | |
| Narrowest pulse leaving u10, over d | 3.01 | 3.20 | 2.80 | |
| Core's energy from vdd over the conversion | 32.9 pJ | 29.4 pJ | 40.7 pJ | |
| CPU time of one run | 123 s | 117 s | 74 s | |

The whole converter on the extracted core, from convert_main:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Codes of -1.05, -0.35, +0.25 and +0.95 V | 46, 357, 624, 935 | 47, 357, 623, 934 | 45, 357, 625, 937 |
| Code error (main_tt, main_corners) | 0.138 LSB | 0.296 LSB | 0.183 LSB |
| Last bit after the sampling edge | 85.5 ns | 118.3 ns | 66.8 ns |
| Unit delay d | 0.600 ns | 0.834 ns | 0.463 ns |
| Narrowest pulse leaving u10, over d | 3.00 | 3.20 | 2.80 |
| Cmp hold after clkr, capture delay, hold margin | 3.34, 0.73, 2.61 ns | 4.72, 1.04, 3.68 ns | 2.56, 0.60, 1.97 ns |
| ngspice time per conversion (one thread, shared cores) | 103 s | 123 s | 69 s |

All these figures come from `signoff sim signoff/sar_core.toml core_convert` and `signoff sim
signoff/sar_adc.toml convert_main`, one corner at a time, on the layout of commit acd6d92. The
blocks were first sized for the schematic's wire estimates, and on the drawn core d was 0.94 ns at
tt and the last bit 127 ns in convert_main. They are now sized for the extracted wiring
(doc/notes/sar_core-layout-parasitics.md), so d is again at least the schematic's 0.581, 0.797 and
0.442 ns, which the DAC's settling was checked with. The last bit is still 25 to 30% later than
the schematic's 67.6, 92.6 and 52.8 ns, mostly in the comparator's decision and in the path from
the last unit through the busy OR to clkc. The drawn wiring also costs power. `signoff sim
signoff/sar_adc.toml model_agree --corner tt` on the same commit gives 93.6 uW (81.9 uW from vdd
and 11.7 uW from vref) against the specification's 65 uW and the schematic's 55.8 uW, so the power
row now misses and stands in signoff/pending.

The core's energy row comes from `signoff run signoff/sar_core.toml -j 2` on commit 261f92c, in
which core_convert reads the core's own supply current from 1 ns before the sampling edge to the
end of its one conversion (vref adds 0.07 pJ). At tt the 32.9 pJ would be 66 uW at 2 MS/s. About
19 pJ of it is wiring that the loop's nets charge about ten times a conversion: the taps, the
latch and its clear, clkr, busy, clkc, outp and the comparator's own nodes. A floorplan in two rows
with a shared channel between them (commit f8ce79b, reverted) was DRC clean and matched in LVS at
24,521 um2, but it saved only 0.2 pJ of that wiring, because every net between the rows climbs
through a channel of 43 tracks. doc/notes/sar_core-layout-parasitics.md has the breakdown and
what a layout that cuts it needs.

![Layout of sar_core](doc/plots/sar_core_layout.png)

The plot is drawn by layout/plot_sar_core.py from the layout of this commit.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V supply and ground |
| vref | supply | 1.2 V reference, the DAC and trim capacitors' bottom-plate level |
| vinp, vinn | analog in | differential input, common mode 0.6 V ± 30 mV, ±1.2 V × C/(C + Cp) full scale |
| clks | in | 2 MHz sample clock, high = track, falling edge = sampling instant |
| trim0..trim4 | in | static comparator offset trim, code 16 is the centre, about 1.6 mV a code |
| d0..d9 | out | offset-binary code, d9 is the MSB, loaded when the conversion ends |
| drdy | out | high while d0..d9 hold a new code, cleared when clks rises |

The bootstrap capacitors charge while clks is low, so the first conversion after power-up is not
valid. The trim code is found once per die by the ramp procedure in dsar/trim.py.

## Building and testing

The project needs ngspice, Yosys (with read_slang built in), Magic, netgen and KLayout, Python 3
with NumPy, pytest, matplotlib and gdstk, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command.
Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending,
the best a run can end in is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | builds the logic netlist and the core's layout, checks the generated netlists against their scripts, runs pytest, runs `signoff run` on signoff/sar_adc.toml and on signoff/sar_core.toml, and prints signoff/pending |
| `make convert` | runs the whole converter at tt on four DC inputs and prints the codes and figures |
| `make decision2` | bisects the whole converter at tt to within 1 uV of the decision-2 threshold and prints dp7, dn7 and the code (about 15 minutes) |
| `make crossings` | runs the blocks' shortest benches at six crossings and the pulse leaving u10 over 20 mismatch samples at tt, outside CI (about an hour, logs in build/crossings/) |
| `make trim-extremes` | plants a comparator offset for trim code 0 and for 31 on copies of the project, then runs the trim search and eight DC conversions on each (about 30 minutes) |
| `make logic` | synthesises sar_logic and types it out as SPICE of kit cells (build/) |
| `make layout` | draws the core (build/layout/sar_core.gds) |

The block testbenches in sim/ run from the repository root with `ngspice -b sim/tb_NAME.sp`.
The comparator and clock generator testbenches run at tt, and their `.lib` line takes ss_cold or
ff_hot instead (sim/corners.lib sets the models, supply and temperature of each corner).
`python3 sim/comparator_offset.py --corner ss_cold` gives the comparator's offset over 20
mismatch seeds.
The sizing tables in char/ come from `python3 char/sweep.py`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file, and the top level sar_adc.spice |
| rtl/ | sar_logic in SystemVerilog |
| layout/ | the gdstk script that draws the core, and its plot |
| scripts/ | the scripts that type out the cdac and trim bank netlists, logic synthesis, the Verilog-to-SPICE step and the waveform plot |
| benches/ | sign-off benches (decks and their Python) |
| dsar/ | measurement code (raw-file reader, conversion reader, code error, settling residual, SNDR, supply power, trim search) |
| char/ | gm/ID and delay sweeps and their tables |
| sim/ | block testbenches |
| tests/ | pytest tests and their cases |
| signoff/ | the sign-off configuration, the corner-closure configuration of `make crossings`, the copy of the locked limits, and the pending list |
| doc/ | the design review table and notes on design failures |
