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

The datasheet (doc/datasheet.md) gives the design, its ports and its electrical characteristics
over the corners for a user of the IP. This file is the project's own record: what was run, with
which figures, and what is still open.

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

The figures below are from the CI run of commit 2d98fa2 (`.ci/run` on a clean clone,
2026-12-25), in which every whole-converter bench simulates the extracted core: the comparator,
decision latch and clock generator drawn by layout/sar_core.py, with the wiring capacitance that
Magic extracts, and the switches, arrays, drivers and decap from their schematics with estimated
wire loads. The SAR register runs on the kit's cell transistors, as the stock OpenROAD flow routed
it. The rows on SNDR and DNL come from the model, with its parameters from block runs on the same
corner and sample (section Model below). The corners are those of the specification: tt (1.8 V, 27 C), ss_cold
(ss, 1.71 V, -20 C, high R and C) and ff_hot (ff, 1.89 V, 105 C, low R and C).

| Row of the specification | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Code error, four DC inputs (main_tt, main_corners) | at most 2 LSB | 0.14 LSB | 0.30 LSB | 0.18 LSB | convert_main |
| Code error, eight DC inputs after trim (dc_linearity) | at most 2 LSB | 0.32 LSB | 0.54 LSB | 0.39 LSB | convert_dc |
| Last bit after the sampling edge (last_bit) | at most 250 ns | 97.3 ns | 136.9 ns | 76.0 ns | convert_dc |
| DAC residual at every strobe (dac_residual) | at most 0.5 LSB | 0.101 LSB | 0.062 LSB | 0.152 LSB | dac_settle |
| Offset after trim, 20 samples (comp_offset) | within ±1.5 mV | -1.00 to +0.60 mV | -1.03 to +1.04 mV | -1.00 to +0.80 mV | comp_trim |
| Offset sigma before trim, 20 samples (comp_sigma, reported) | none | 6.66 mV | 8.48 mV | 6.18 mV | comp_trim |
| Power from vdd and vref (power) | at most 65 uW | **97.0 uW, missed** | | | model_agree |
| Model against transistors, points 1 to 4 of the slow sine (model_agree) | at most 1 LSB | 1 LSB | | | model_agree |
| SNDR, -1 dBFS near Nyquist, 20 samples (sndr, model) | at least 55 dB | 60.64 to 60.85 dB | 60.64 to 60.88 dB | 60.36 to 60.78 dB | model_sndr |
| SNDR at 4 MS/s, 20 samples (sndr_4msps, stretch, model) | at least 55 dB | 60.63 to 60.83 dB | **no code: every conversion cut short** | 60.43 to 60.80 dB | model_sndr |
| DNL, 20 samples (dnl, stretch, model) | at most 0.5 LSB | **0.19 to 1.19 LSB** | **0.19 to 1.00 LSB** | **0.25 to 1.94 LSB** | model_sndr |
| Logic bench failures (logic_bench) and unknown outputs after reset (logic_reset) | 0 | 0 and 0 over 1,338 conversions | | | sar_bench |
| Flow violations (flow_violations), worst setup and hold slack at the slow and fast Liberty corners with 5% derate (flow_setup, flow_hold) | 0, at least 0 ns | 0, 0.190 ns, 0.253 ns | | | sar_flow |

The project's own rows in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Sampling SNDR, -1 dBFS at 0.94 of Nyquist through both switches onto the arrays (sampling_sndr) | at least 70 dB | 106.2 dB | 96.4 dB | 87.5 dB | sampling |
| Model against transistors, points 5 to 8, 9 to 12 and 13 to 16 of the slow sine | at most 1 LSB | 1, 0 and 0 LSB | | | model_agree_1 to model_agree_3 |
| SNDR on the nominal sample, the row that the model fault aims at (sndr_nominal) | at least 55 dB | 60.75 dB | 60.68 dB | 60.68 dB | model_sndr |
| Largest voltage across two terminals of any device of either switch, from power-up, over-range input included, clks from 50 ohm with 0.2 ns edges (switch_voltage) | at most 1.95 V | 1.834 V | 1.761 V | 1.918 V | switch_stress |
| Held minus source at every sampling edge through both switches (switch_tracking) | at most 2.34 mV | 0.86 mV | 0.84 mV | 0.50 mV | switch_stress |

The 70 dB is the sampling distortion that the SNDR budget allows. The switch sets its pgate
latch through a cascoded path while hold is high, so slow clks edges and extra load on pgate or
the gate no longer leave it open (doc/design_review.rst, S1). The first switch gave 86.5, 86.8
and 86.7 dB and put 2.92, 2.85 and 2.98 V across its devices.

Power misses on the extracted core. It is 82.8 uW from vdd and 14.1 uW from vref, against 55.8 uW
in the schematic's CI run (commit 65e8b86), because the core's drawn wiring is charged about ten
times a conversion. Three attempts at it are recorded in
doc/notes/sar_core-layout-parasitics.md: a two-row floorplan (no gain), the clock generator's
drivers and taps brought back to what the extracted loads allow, and the busy OR split along the
chain so that no tap crosses it. The last two are in the design and took the converter from
99.1 uW (CI run of commit 5b9687b) to 92.3 uW (CI run of commit 774ffb2) with the synthesised
register. The register as the stock flow routes it costs 4.7 uW more, after its largest buffers
were left out (doc/notes/sar_logic-flow.md). The rest of the excess is in nets such as busy,
clear_b, clkc and valid that a one-row floorplan must run back over the loop, so the row stays on
the pending list with its best figure.

The offset sigma before trim is above the schematic's 3.89, 4.67 and 3.66 mV. The trim range
still covers every sample (codes 8 to 27). In the CI run of commit 5b9687b it was 8.1, 10.1 and
7.5 mV. That run tracked for 100 ns before each trim decision, this one for 60 ns, and the layout
changed between them, so the two runs do not separate the causes. A trial on tt sample 1 showed
that the comparator's offset depends on the charge that the preamplifier's tail node keeps through
reset (doc/notes/comp_trim-cpu.md): with the top plates preset to 0.6 V in the operating point the
offset moved by 1 mV. We have not found how much of the sigma that history explains, and this is
open.

The comparator's offset after trim is also read at the lower common modes of later decisions, to
0.5 mV, by model_sndr on the same samples, whose model takes it as one offset per decision. Over
the 20 samples of each corner it stays within -3.0 to +2.5 mV at tt, -0.8 to +2.0 mV at
ss_cold and -3.5 to +3.5 mV at ff_hot, against at most 2.6 mV in the schematic's run. Since the trim
centres only the MSB's decision, these offsets show in the model as DNL at the major transitions.

Figures that the benches print for the design review's findings, from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Narrowest pulse leaving u10, over the unit delay d | 2.70 | 2.91 | 2.53 | convert_main |
| Unit delay d | 0.594 ns | 0.817 ns | 0.463 ns | convert_main |
| First strobe after the sampling edge (t_first) | 4.05 ns | 5.65 ns | 3.45 ns | convert_main |
| Cmp hold after clkr, capture delay, hold margin | 3.41, 1.13, 2.28 ns | 4.84, 1.57, 3.27 ns | 2.60, 0.98, 1.61 ns | convert_main |
| Measured full scale (±) | 1.152 V | 1.155 V | 1.148 V | convert_dc |
| Offset of the best-fit line | -1.21 LSB | -1.17 LSB | -0.85 LSB | convert_dc |

In the schematic's CI run (commit 65e8b86) d was 0.581, 0.797 and 0.442 ns and the last bit 67.6,
92.6 and 52.8 ns.

At decision 2, `make decision2` (run at tt on commit d8da770, on the schematic of that commit)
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

The figures below are from `make crossings` on commit 188690a (extracted core, nominal sample),
which took about 45 minutes of wall time at two jobs. They have not been run again since the clock
generator's and the core layout's power attempts (commits a6759a4 to 1acf282), the trim
search's shorter tracking (commit 140bf49) and the register as the stock flow routes it (commits
b2d2e41 to 2d98fa2). u10_pulse, u10_pulse_mismatch, hold_margin
and switch_tracking are the project's own rows. Three rows were missed and one bench failed, and
the table marks each. The fixes follow the table.

| Figure (row) | Limit | ss_hot | ff_hot_low_vdd | ff_cold | sf_cold | ss_cold_rc_low | ff_hot_rc_high | Bench |
|---|---|---|---|---|---|---|---|---|
| Code error, four DC inputs (main_corners) | at most 2 LSB | 0.296 LSB | 0.525 LSB | 0.138 LSB | 0.138 LSB | 0.138 LSB | 0.296 LSB | convert_main |
| Last bit after the sampling edge | | 119.6 ns | 79.0 ns | 65.0 ns | 87.7 ns | 120.0 ns | 68.6 ns | convert_main |
| First strobe after the sampling edge | | 4.85 ns | 2.76 ns | 1.90 ns | 2.35 ns | 3.50 ns | 2.94 ns | convert_main |
| Unit delay d | | 0.833 ns | 0.535 ns | 0.439 ns | 0.643 ns | 0.836 ns | 0.464 ns | convert_main |
| Narrowest pulse leaving u10, over d (u10_pulse) | at least 1.1 | 2.90 | 2.82 | 3.02 | 3.12 | 3.17 | 2.80 | convert_main |
| Hold margin of cmp after clkr (hold_margin) | at least 0 | 3.60 ns | 2.29 ns | 1.92 ns | 2.71 ns | 3.69 ns | 1.98 ns | convert_main |
| DAC residual at every strobe (dac_residual) | at most 0.5 LSB | 0.175 LSB | 0.197 LSB | **0.95 LSB, missed** | **1.23 LSB, missed** | **0.556 LSB, missed** | 0.242 LSB | dac_settle |
| Largest voltage across two terminals of a switch device (switch_voltage) | at most 1.95 V | 1.746 V | 1.744 V | 1.922 V | 1.922 V | 1.761 V | 1.928 V | switch_stress |
| Held minus source at every sampling edge (switch_tracking) | at most 2.34 mV | 0.88 mV | 0.62 mV | 0.80 mV | 0.76 mV | 1.24 mV | 0.48 mV | switch_stress |
| Comparator offset before trim, nominal sample | | 0.75 mV | **bench failed** | 0.25 mV | -0.25 mV | 0.25 mV | 1.25 mV | comp_trim |
| Offset after trim (code) | within ±1.5 mV | 1.0 mV (16) | **bench failed** | 0.5 mV (16) | 0.0 mV (16) | 0.5 mV (16) | -0.6 mV (15) | comp_trim |
| Offset after trim at 0.3, 0.075 and 0.01 V | | 1.75, 2.25, 2.25 mV | **bench failed** | 1.25, 1.75, 1.75 mV | 1.25, 1.25, 1.25 mV | 1.25, 1.25, 1.25 mV | 0.15, 0.15, 0.65 mV | comp_trim |

The three misses of dac_residual were all at strobe 1, at the three cold crossings. The trim
plates moved before the first strobe but had not settled when it came, since the clock
generator's late clks was fast in the cold. Its slow pull-down is now L 2.2 um instead of 1.5 um
(doc/notes/comparator-trim-before-first-strobe.md). comp_trim failed at ff_hot_low_vdd because
both comparator outputs crossed vdd/2 together near the threshold at the lowest common mode, and
the bench stopped there. It now stops on the outputs' difference
(doc/notes/comp_trim-outputs-together.md). The narrowest pulse over mismatch samples did not run,
because pulse_u10's deck still saved the clock generator's taps by their schematic names.

Run again after the fixes, one bench at one crossing (`signoff sim signoff/closure.toml BENCH
--corner C --samples 0`, commit d13558f):

| Figure (row) | Limit | ff_hot_low_vdd | ff_cold | sf_cold | ss_cold_rc_low | Bench |
|---|---|---|---|---|---|---|
| DAC residual at every strobe (dac_residual) | at most 0.5 LSB | | 0.181 LSB | 0.345 LSB | 0.131 LSB | dac_settle |
| Offset before trim, after trim (code) | within ±1.5 mV after | 1.25 mV, -0.6 mV (15) | | | | comp_trim |
| Offset after trim at 0.3, 0.075 and 0.01 V | | 0.15, 0.15, 0.15 mV | | | | comp_trim |

The other benches and crossings were not run again after the fixes, which moved the first strobe
about 0.9 ns later at tt and changed only how the trim bench stops.

The narrowest pulse leaving u10 over 20 mismatch samples at tt (pulse_u10, one conversion of
+0.25 V a sample at trim code 16, seeds 1 to 20, `signoff sim signoff/closure.toml pulse_u10
--corner tt --samples 20` on commit 6737aae, extracted core) is 2.79 d at its narrowest (sample
13) and 3.27 d at its widest, with a sigma of 0.12 d, against the 1.1 d of u10_pulse_mismatch.
The unit delay over the samples is 0.576 to 0.622 ns and the last bit 86.3 to 88.5 ns.

### Trim extremes

`make trim-extremes` plants a comparator offset at each end of the trim range and checks that the
trim search meets it. For each patch it copies the project to build/trim_extremes/, applies the
patch with `patch -p1`, draws the patched core again, and runs convert_dc on the copy at tt. That
is the trim search of dsar/trim.py, then eight DC conversions at the code that it picks, held to
dc_linearity and last_bit. The target fails unless the picked code is within one of the patch's
code and both rows are met. tests/cases/trim_code_0.patch narrows the inn input device from 36 to
18 um, and tests/cases/trim_code_31.patch widens it to 68 um. The widths come from runs of
comp_trim on patched copies at tt, which are not kept. A narrowed inp cannot be drawn, because
its gate pad then meets a trim unit under the script's placement.

Run on commit 39478a5 (extracted core, nominal sample, about 25 CPU-minutes for both):

| Patch | Offset before trim | Code picked | Offset after trim | Code error, eight DC inputs (dc_linearity) | Last bit (last_bit) |
|---|---|---|---|---|---|
| trim_code_0 | +30.94 mV | 0 | +2.15 mV | 1.58 LSB | 87.7 ns |
| trim_code_31 | -26.81 mV | 31 | 0.00 mV | **2.71 LSB, missed** | 89.5 ns |

The search picks both ends of the range. The code-0 plant sits 2.15 mV past the end of the range,
since the finger width moves in steps and 18.5 um gave code 1. The code-31 case misses the 2 LSB
of dc_linearity with its offset trimmed to zero. A pair whose widths differ by two to one has an
offset that moves with the common mode. On the trim bench at code 31 the offset after trim was
0.0 mV at 0.6 V but +3.2, +5.4 and +5.8 mV at 0.3, 0.075 and 0.01 V, so the later decisions are
off by up to 2.5 LSB, and the worst code error (fitted offset -4.17 LSB) sits at the midscale
transition. The miss is on the pending list. A planted offset that does not move with the common
mode would need a threshold shift of one input device, which the kit's device subcircuits take
only through their mismatch parameters. On the schematic (commit 10b6d9f) the two plants gave
codes 0 and 31, with code errors of 0.29 and 0.50 LSB.

### Simulation time

The benches run at reltol 3e-4 with ngspice's own truncation tolerance, and a step guard holds
the time step near 30 ps at each sampling edge and while the comparator is strobed
(doc/notes/benches-step-guard.md). The first landing ran at reltol 3e-4 and trtol 1 throughout.
On the same four conversions at tt, ss_cold and ff_hot the guard gives the same codes as that
setting and as a reference at reltol 1e-5, in about half the Newton iterations. A run starts
with clks low, so the bootstrap capacitors start charged and no conversion is spent on warming up
(doc/notes/bootstrap-first-conversion.md). The trim search runs in one ngspice process, one short
transient for each decision, and skips ngspice's direct Newton attempt at each operating point,
which always failed there. It tracks for 60 ns before each strobe and spends 16 to 39 decisions a
sample (16 or 17 in half of them), where it spent 33 to 46 (doc/notes/comp_trim-cpu.md). Three cheaper settings of the error
control cut 15 to 25% of the iterations but each lost one decision of convert_dc at ss_cold, so
none was taken (doc/notes/benches-step-guard.md). Two thirds of the transistors in a
whole-converter deck are the register's kit cells, and ngspice evaluates every one at every
iteration.

Measured in the CI run of commit 2d98fa2 on eight cores, with the core extracted and the register
as the flow routed it, and in the CI run of commit 774ffb2, before the model, the flow's register
and comp_trim's reading of the MSB's common mode only:

| Figure | tt | ss_cold | ff_hot | Aim |
|---|---|---|---|---|
| CPU per whole conversion (convert_dc, deck setup included), 2d98fa2 | 85.5 s | 103.6 s | 87.1 s | 50 s at tt |
| The same, 774ffb2 | 57.1 s | 68.4 s | 49.3 s | |
| CPU per comp_trim sample, mean of 20 (least to most), 2d98fa2 | 33.6 s (22 to 67 s) | 42.5 s (25 to 79 s) | 24.9 s (18 to 45 s) | 60 s |
| CPU per model_sndr sample, mean of 20 (least to most), 2d98fa2 | 61.5 s (50 to 97 s) | 72.0 s (53 to 105 s) | 59.6 s (47 to 86 s) | 45 s |
| CPU of convert_dc, trim search and eight conversions, 2d98fa2 | 11.7 min | 14.2 min | 12.0 min | 10 min a job |
| CPU of core_convert, 2d98fa2 | 108 s | 107 s | 82 s | 1 min |

CI took 43.7 minutes of wall time and 249 CPU-minutes (user and system time of `.ci/run`) on
commit 2d98fa2, against the aim of 30 minutes and 200 CPU-minutes, and 21.5 minutes and 114
CPU-minutes on commit 774ffb2. The model's 60 samples, its fault and the three further model_agree
quarters account for about 100 CPU-minutes of the difference. The rest is the whole-converter decks,
whose conversions cost about half as much again with the routed register as with the
synthesised one; we have not found why, since the routed netlist has only 6% more transistors.
These misses are on the pending list. The CI run of commit 5b9687b took 31.9 minutes and 206
CPU-minutes, the schematic's CI run of commit 65e8b86 42 minutes and 188 CPU-minutes, and the
first landing's 114 minutes.

![One conversion at tt](doc/plots/conversion_tt.png)

The plot (scripts/plot_conversion.py, from convert_main.raw of the CI run of commit 2d98fa2 at tt,
extracted core) shows the conversion of +0.25 V to code 622. The first strobe comes 4 ns after the
sampling edge. After the MSB the 256-unit bottom plate bp8 falls with a time constant of about
0.4 ns, and vref droops by 11 mV and recovers within a few nanoseconds. Busy has no gap between
strobes, u10 fires only in the first window, and the ten strobes end about 92 ns after the edge.

## Model

The rows that transistors cannot carry in CI (SNDR near Nyquist over 20 mismatch samples at every
corner, DNL, 4 MS/s) are judged on model/sar_adc_model.sv, a real-number SystemVerilog model of the
converter that Icarus runs around the RTL of the register itself. At each sampling edge it splits
the held input onto the two top plates, and at each strobe it compares their difference, plus a
seeded Gaussian noise draw, with a threshold that follows the common mode of that decision and the
trim code. After each clkr the register grounds one bottom plate, and the top plate settles toward
its new value with that bit's own time constant while the window runs, so a residual shows at the
next strobe. The windows are w + (11 - i) d as in the clock generator, and a conversion that is
still running when clks rises gives no drdy and no code. dsar/model.py writes the parameters, runs
Icarus and reads the codes; its header gives the equations and what the model leaves out.

Every parameter comes from short block runs on the same corner and sample, which model_sndr and
model_agree make through signoff's header and netlist (dsar/blocks.py,
doc/notes/model-block-runs.md):

| Parameter | Block run |
|---|---|
| Threshold at four common modes, trim code and step, decision-delay law | the trim session of comp_trim, on the switches, arrays, drivers and extracted core |
| Capacitance of each bit of both arrays, dummy, top-plate parasitic | one AC point on both arrays with the core on their top plates |
| Time constant of each bit | one transient of a driver and an array |
| Comparator noise | `.noise` on the extracted core at its integrating point, an estimate, since ngspice has no periodic noise analysis |
| t_first, t_setup, d, the window's fixed part, t_done | two short transients of the core on the arrays |
| Sampling gain, offset, delay and distortion | seven periods of a near-Nyquist sine through both switches onto the arrays |

In the CI run of commit 2d98fa2 the model gives 60.4 to 60.9 dB of SNDR over the 20 samples of
every corner, against 55 dB, so the converter's dynamic range is set by its quantization and not by
the comparator's 0.13 to 0.17 mV of estimated noise. The DNL stretch row misses in 28 of the 60
samples, worst 1.94 LSB at ff_hot sample 7, at the midscale and quarter-scale transitions where
the decisions after the MSB see a lower common mode and an offset after trim of up to 3.5 mV.
At 4 MS/s the low phase is 125 ns, and at ss_cold no conversion ends in it, either in the model
(153 ns) or on transistors (137 ns), so that stretch row has no figure there. The model's
comparator delay law makes its conversions 8 to 25% longer than the transistors' (pending row
model_decision_time).

model_agree converts the 16 points of a slow sine on transistors at tt, four in each of four jobs,
and runs the model on the same inputs with parameters from its own block runs at trim code 16.
The worst difference is 1 LSB (codes 603, 775, 906 and 977 on transistors against 603, 774, 905
and 976 in the model for the first four points), at the limit of 1 LSB.

The fault msb_units_left_off leaves eight of the MSB's 256 units out of both arrays. It was worked
out on paper to give about 39 dB, and sndr_nominal reads 39.36, 39.36 and 39.35 dB at tt, ss_cold
and ff_hot, so it is caught. The fault aimed at dac_residual, the MSB pull-down at bit 7's size
(msb_pulldown_at_bit7_size), stays a listed miss.

![Model spectrum at the worst sample](doc/plots/model_spectrum.png)

![Model DNL and INL at the worst sample](doc/plots/model_linearity.png)

Both plots come from scripts/plot_datasheet.py on the parameters that model_sndr kept for ff_hot
sample 7 in the CI run of commit 2d98fa2. The DNL plot takes 32 hits a code, where the bench
takes 16.

## Core layout

The comparator, the decision latch and the clock generator are drawn as one cell, sar_core, by
layout/sar_core.py with gdstk. `make layout` writes build/layout/sar_core.gds, which is not
committed. The script reads blocks/sar_core.spice and the netlists that it includes, so a new size
or finger count in the comparator's netlist moves the layout with it.

Each block is drawn as a slice: NMOS along the vss rail at the bottom, PMOS in an n-well under the
vdd rail at the top, and met3 tracks over both, which met2 stubs from the devices reach. The vss
rail's psdm, li and met1 run from slice to slice, but its tap stops 0.135 um short of each slice's
sides, so that the slice's own psdm encloses it and the taps of two slices side by side stay
0.27 um apart.
Transistors in series or in parallel share a diffusion, and a net that only joins two of them gets
no contact. A net that leaves its slice climbs to the top edge in a free column within its own
reach, and two pins of one net less than 0.14 um apart share a stub. The slices stand in one row,
and a channel of tracks at 1 um pitch above them joins their ports, the trim capacitors and the
delay capacitor of the late clks copy. The matching is drawn where the core needs it:

- The input pair has 12 fingers of 3 um a side in common-centroid order (ABBA, two fingers around
  each drain), with a dummy transistor at each end. Both gate nets have a poly bar, a pad at their
  own end of the pair and a met1 riser, the pads 15.1 um apart and mirrored about the pair's
  centre, and the right dummy is the left one mirrored.
- The latch pairs are interdigitated.
- The 64 trim capacitors form an array of 16 columns and 4 rows, the inn half the mirror image of
  the inp half with its wiring mirrored too, the smallest bits at the centre of each half and a
  ring of dummy units tied to vss. The array stands centred over the input pair, with the inp
  and inn tabs right above the two gate pads, so that inp and inn each climb on one straight
  met2 stub and use no track.
- In the comparator's slice the tracks of intp and intn, latp and latn, and outp and outn have
  equal lengths and are stacked as outp, intp, latp, latn, intn and outn, with an empty track
  either side of each output. In the channel outp and outn run at equal length between the vdd
  and vss tracks and a vdd shield.
- The delay unit is drawn once and placed twelve times (u1 to u10 and the one-shot) in one
  orientation. Neighbouring units meet on an edge track at their common side.

LVS compares the layout with blocks/sar_core.spice and the netlists that it includes. Now that the
core is drawn, those schematics carry no estimated wire loads, and signoff/sar_adc.toml simulates
the extracted core in every whole-converter row.

| Check (`signoff run signoff/sar_core.toml --only lock,drc,lvs,pex,faults`) | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 453 devices and 24 ports match |
| Area (sar_core.area_um2) | 28,609 um2, 459 um by 66 um |
| Wiring capacitance extracted | 1,373 fF |
| Planted fault input_pair_halves_crossed | caught by LVS |

The check figures are from `signoff run signoff/sar_core.toml --only lock,drc,lvs,pex,faults` on a
clean clone of commit ea416e5, which gave the same figures as the CI run of commit 774ffb2.

The kit's KLayout deck holds no rule on the implant enclosure of diffusion and tap (nsd.5a and
psd.5a in the SKY130 periphery rules, 0.125 um), so the project checks them itself:
tests/test_layout.py runs tests/implant_enclosure.drc on the core, where it finds no violation
(pytest on a clean clone of commit ea416e5), and on a copy drawn with
tests/cases/row_end_tap_at_edge.patch, a deliberate test bug that runs the vss rail's tap to each
slice's sides, which leaves it unenclosed at the two ends of the row; there it must find those two
ends.

On the extracted core inp and inn carry 40.2 fF each, intp and intn 14.3 and 14.6 fF, latp and latn
14.0 and 13.9 fF, and outp and outn 20.3 and 21.6 fF. Before, inp carried 47.4 fF against 42.7 fF
on inn, and the offset after trim moved by up to 5.8 mV at the lower common modes. The note "Core
layout: wiring capacitance far above the schematic's estimates" (section "Unequal pair nets") has
the cause and the fix. comp_trim on the nominal sample (`signoff sim signoff/sar_adc.toml comp_trim
--corner C --samples 0`, commit 4fd9c5a) now gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Offset before trim | 0.75 mV | 0.75 mV | 0.75 mV |
| Trim code | 16 | 16 | 16 |
| Offset after trim at 0.6 V common mode | 0.5 mV | 0.5 mV | 1.0 mV |
| Offset after trim at 0.3, 0.075 and 0.01 V | 1.25, 1.75, 1.75 mV | 1.25, 1.25, 1.25 mV | 1.75, 2.25, 2.25 mV |

With the trim bench stopping on the outputs' difference (commit d13558f) the tt run gave 0.75 mV
before trim, code 16, 1.0 mV after and the same figures at the lower common modes. Over the 20
mismatch samples of the CI run the lower common modes spread much wider (results above).

The bench core_convert simulates the extracted core alone, under the same options and step guard
as the other benches. Its inputs are 0.25 LSB apart at a common mode of 0.6 V on both capacitor
arrays, with every bottom plate at vref, and sar_logic's kit cells complete the loop. It fails
unless done follows exactly ten strobes.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Last bit after the sampling edge (core_last_bit) | 104.4 ns | 151.5 ns | 79.7 ns | at most 250 ns |
| First strobe after the sampling edge | 4.05 ns | 5.64 ns | 3.43 ns | |
| Unit delay d (u1 to u2) | 0.593 ns | 0.816 ns | 0.462 ns | |
| Narrowest pulse leaving u10, over d | 2.74 | 2.95 | 2.58 | |
| Core's energy from vdd over the conversion | 29.5 pJ | 27.3 pJ | 36.0 pJ | |

These figures are from the CI run of commit 774ffb2. In the CI run of commit 5b9687b, before
the power attempts below, the last bit came at 94.7, 136.9 and 72.5 ns and the core took 32.9,
30.1 and 41.0 pJ. Before the pair nets were drawn alike
(layout of commit acd6d92, `signoff sim` one corner at a time) the last bit came at 91.6, 131.8
and 69.9 ns. The comparator's own nodes now carry 0.9 to 1.7 fF more wiring each, on tracks of
equal length, and the first strobe waits about 0.9 ns longer at tt for the trim plates to settle
(doc/notes/comparator-trim-before-first-strobe.md).

The blocks were first sized for the schematic's wire estimates, and on the drawn core d was
0.94 ns at tt and the last bit 127 ns in convert_main. They are now sized for the extracted
wiring (doc/notes/sar_core-layout-parasitics.md), so d is again at least the schematic's 0.581,
0.797 and 0.442 ns, which the DAC's settling was checked with. The whole converter's figures on
the extracted core are those of the results above. The last bit is still about 30% later than
the schematic's 67.6, 92.6 and 52.8 ns, mostly in the comparator's decision, in the path from
the last unit through the busy OR to clkc, and in the later first strobe. The drawn wiring also
costs power: 92.3 uW at tt against the specification's 65 uW and the schematic's 55.8 uW, so the
power row misses and stands in signoff/pending.

core_convert reads the core's own supply current from 1 ns before the sampling edge to the end of
its one conversion (vref adds 0.08 pJ). At tt the 32.9 pJ would be 66 uW at 2 MS/s. On the layout
before the pair nets were drawn alike (`signoff run signoff/sar_core.toml -j 2` on commit 261f92c,
32.9 pJ), about 19 pJ of it was wiring that the loop's nets charge about ten times a conversion:
the taps, the latch and its clear, clkr, busy, clkc, outp and the comparator's own nodes. A
floorplan in two rows with a shared channel between them (commit f8ce79b, reverted) was DRC clean
and matched in LVS at 24,521 um2, but it saved only 0.2 pJ of that wiring, because every net
between the rows climbs through a channel of 43 tracks. Two more attempts are in the design. The clock generator's drivers, gates and taps went back
to what the extracted loads allow and the units lost their dummy OR gates (commits a6759a4 and
173c073, 30.5 pJ at tt). Then the busy OR's second and third gates moved into the chain, beside
the units whose taps they take, so that no tap crosses the chain (commits 5a3fc54 and 1acf282,
29.5 pJ). Each cost the last bit about 9 ns and 1 ns at tt. doc/notes/sar_core-layout-parasitics.md
has the breakdowns and what a layout that cuts the rest needs.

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
| d0..d9 | out | offset-binary code, d9 is the MSB, loaded at the tenth decision, one u1 window before drdy rises, and cleared when clks rises |
| drdy | out | high while d0..d9 hold a new code, cleared when clks rises |

The bootstrap capacitors charge while clks is low, so the first conversion after power-up is not
valid. The trim code is found by the ramp procedure in dsar/trim.py, at the supply and temperature
of use (datasheet, Application notes, Trim).

## Building and testing

The project needs ngspice, Yosys (with read_slang built in), Icarus Verilog, OpenROAD-flow-scripts under
`$FLOW_HOME`, Magic, netgen and KLayout, Python 3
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
| `make logic` | runs sar_logic through the stock OpenROAD flow (build/flow/, about 75 s of CPU) and types its routed netlist out as SPICE of kit cells (build/) |
| `make layout` | draws the core (build/layout/sar_core.gds) |
| `python3 scripts/plot_datasheet.py PLOT SOURCE OUT` | draws a datasheet plot (offsets, power, spectrum or linearity) from a signoff folder of a run, or from the params.json that model_sndr keeps beside each run |

The routed netlist has 52 cells and 1,288 transistors, against 44 and 1,158 before the flow. Only
the inputs are buffered, and every output comes straight from its flop. The simulated netlist
leaves out the flow's tap, fill and decap cells, which carry no logic. `signoff sim
signoff/sar_adc.toml sar_flow` on commit 94e6c17 gives no violation, 0.189 ns of setup slack and
0.050 ns of hold slack. The flow's own `make lvs` fails as installed, which is a known fault of
the flow, so nothing here relies on it.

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
| model/ | the real-number SystemVerilog model of the converter |
| layout/ | the gdstk script that draws the core, and its plot |
| scripts/ | the scripts that type out the cdac and trim bank netlists, sar_logic's OpenROAD flow and its constraints (scripts/flow/), the Verilog-to-SPICE step, and the plots of the README and the datasheet |
| benches/ | sign-off benches (decks and their Python) |
| dsar/ | measurement code (raw-file reader, conversion reader, code error, settling residual, SNDR, code density, supply power, trim search), the model's block runs and the model's runner |
| char/ | gm/ID and delay sweeps and their tables |
| sim/ | block testbenches |
| tests/ | pytest tests and their cases |
| signoff/ | the sign-off configuration, the corner-closure configuration of `make crossings`, the copy of the locked limits, and the pending list |
| doc/ | the datasheet, the design review table, notes on design failures, and the plots |
