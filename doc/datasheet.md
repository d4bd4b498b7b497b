# dilator-sar datasheet

dilator-sar is a 10-bit asynchronous SAR ADC in SKY130 for on-die telemetry. It converts a
differential input of ±1.2 V × C/(C + Cp) full scale at 2 MS/s from a single 1.71 to 1.89 V supply
over -20 to 105 C. Its only clock is the 2 MHz sample clock clks, so the ten bit cycles of each
conversion time themselves inside the low phase of clks. The full scale is set by a 1.2 V
reference on vref, which also supplies the DAC's charge.

## How it works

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

While clks is high, two bootstrapped NMOS switches track vinp and vinn onto the top plates of two
binary capacitor arrays of 512 units of about 15 fF each, whose bottom plates all sit at vref. The
falling edge of clks is the sampling instant. The comparator then decides the MSB without any DAC
switching. After each decision the register grounds one bottom plate on the side that was higher
(downward monotonic switching), so both top plates only ever fall and their common mode goes from
0.6 V toward ground. The comparator has a PMOS-input preamplifier for that reason.

The bit cycles are timed by the clock generator. When a decision has resolved, a decision latch
holds it as cmp, and a fixed delay later clkr rises and the register takes the bit. Clkr also fires
a one-shot pulse of width w into a chain of ten delay units of delay d. The comparator stays reset
while the pulse is anywhere in the chain. After decision i the register resets units 12-i to 10,
so the DAC settles for w + (11 - i) d before the next strobe, one unit less for every later bit,
because each later bit needs one ln 2 less of settling. The tenth decision ends the conversion.

## Timing of one conversion

The table gives one conversion on the extracted core at each corner (convert_main and convert_dc,
CI run of commit 2d98fa2). A conversion at 2 MS/s has 250 ns of low phase to finish in.

| Event | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sampling edge (clks falls) to the first strobe | 4.05 ns | 5.65 ns | 3.45 ns |
| Unit delay d | 0.594 ns | 0.817 ns | 0.463 ns |
| Sampling edge to done and drdy (last bit) | 97.3 ns | 136.9 ns | 76.0 ns |
| d9..d0 loaded, before drdy rises | one u1 window (w + d), at least 1.0 ns | | |
| d9..d0 and drdy cleared | when clks rises | | |

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V supply and ground |
| vref | supply | 1.2 V reference for the DAC, the dummy units and the trim capacitors |
| vinp, vinn | analog in | differential input, common mode 0.6 V ± 30 mV |
| clks | in | 2 MHz sample clock, 50% duty; high tracks, the falling edge samples; the over-range figure holds with it driven from 50 ohm with 0.2 ns edges (see Over-range inputs) |
| trim0..trim4 | in | static comparator offset trim, offset binary, 16 is the centre |
| d0..d9 | out | offset-binary code, d9 is the MSB |
| drdy | out | high while d0..d9 hold the last conversion's code |

## Electrical characteristics

Every figure below is at the specification's corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-20 C, high R and C) and ff_hot (ff, 1.89 V, 105 C, low R and C), with vref at 1.2 V and clks at
2 MHz. Min, typical and max are taken over the three corners, and over the 20 mismatch samples of
each corner where the source says so. Typical is the tt figure (the tt mean over samples). The
source column says whether a figure comes from the model, from the whole converter on transistors
with the core extracted (the switches, arrays, drivers and decap from their schematics), or from a
block run. All of them come from the CI run of commit 2d98fa2 unless the row names another.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Resolution | | 10 | | bits | |
| Sample rate | | 2 | | MS/s | |
| Supply vdd | 1.71 | 1.8 | 1.89 | V | |
| Reference vref | | 1.2 | | V | |
| Input common mode | 0.57 | 0.6 | 0.63 | V | |
| Full scale, differential (±) | 1.148 | 1.152 | 1.155 | V | extracted, convert_dc |
| Gain error (full scale against ±1.2 V) | -4.3 | -4.0 | -3.8 | % | extracted, convert_dc |
| Offset after trim (best-fit line) | -1.21 | -1.21 | -0.85 | LSB | extracted, convert_dc |
| Code error after trim and best-fit gain and offset, eight DC inputs | | 0.32 | 0.54 | LSB | extracted, convert_dc |
| DNL, 20 samples a corner (typical is the tt mean) | | 0.60 | 1.94 | LSB | model, model_sndr |
| INL (typical on the nominal sample at tt, max over all samples) | | 0.31 | 1.88 | LSB | model, model_sndr |
| SNDR, -1 dBFS at 0.47 fs, 20 samples a corner | 60.4 | 60.8 | | dB | model, model_sndr |
| ENOB, from the SNDR | 9.73 | 9.80 | | bits | model, model_sndr |
| SNDR at 4 MS/s (stretch) | none at ss_cold | 60.7 | | dB | model, model_sndr |
| Last bit after the sampling edge | 76.0 | 97.3 ns | 136.9 | ns | extracted, convert_dc |
| DAC residual at any strobe | | 0.101 | 0.152 | LSB | extracted, dac_settle |
| Power at tt, from vdd and vref | | 97.0 | | uW | extracted, model_agree |
| of which from vdd, from vref | | 82.8, 14.1 | | uW | extracted, model_agree |
| Walden figure of merit, P / (2^ENOB fs) | | 54 | | fJ a conversion step | model ENOB and extracted power |
| Comparator offset after trim, at the MSB's common mode | -1.03 | | +1.04 | mV | extracted, comp_trim |
| Comparator offset sigma before trim | 6.18 | 6.66 | 8.48 | mV | extracted, comp_trim |
| Comparator offset after trim at the lower common modes (0.3 to 0.01 V) | -3.5 | | +3.5 | mV | extracted, comp_trim |
| Comparator input noise, rms, .noise estimate | 0.134 | 0.140 | 0.173 | mV | block run, model_sndr, nominal sample |
| Trim step, measured | 1.78 | 1.78 | 1.85 | mV a code | block run, model_sndr, nominal sample |
| Trim range, codes 0 to 31 | | -16 to +15 steps, about ±29 | | mV | |
| Input capacitance while tracking, each input (array, dummy and core) | 6.70 | 8.06 | 9.60 | pF | block run, model_sndr, nominal sample |
| Area of the drawn core (comparator, latch, clock generator) | | 28,609 | | um2 | layout, sar_core |

The power misses the specification's 65 uW. It is 82.8 uW from vdd and 14.1 uW from vref, because
the drawn core's wiring is charged about ten times a conversion. The arrays, switches and drivers
are not drawn yet, so their area is not given and their wiring is not in any figure.

The SNDR holds at 60.4 dB or more in every sample, but the DNL misses the 0.5 LSB of the
specification's stretch row in about half of the samples, up to 1.94 LSB at the major transitions,
because the comparator's offset after trim moves with the common mode of the later decisions. At
4 MS/s a conversion does not end within the 125 ns low phase at ss_cold.

![Power at tt](plots/power_split.png)

![Comparator offset before and after trim](plots/comp_offset.png)

![Model spectrum](plots/model_spectrum.png)

![Model DNL and INL](plots/model_linearity.png)

![One conversion at tt](plots/conversion_tt.png)

![Layout of the core](plots/sar_core_layout.png)

## Application notes

### Trim

The comparator's offset is trimmed by the code on trim0..trim4, which switches capacitors on the
comparator's inputs at the sampling edge. The shift is a capacitor ratio, but the offset that it
cancels moves with supply and temperature, so the offset after trim in the table holds for a code
found at the supply and temperature of use: comp_trim finds the code at each corner and measures
the offset there. No run of this project holds one code while the supply and temperature move, and
a code found at another supply or temperature can leave more offset than the table gives. Code 16
is the centre. With the code at 16, apply a slow differential ramp around 0 V (or bisect a DC
input) and find the input at which the MSB flips. That input is the offset before trim. The code is
then 16 minus the offset over the step, rounded. Check the offset at that code and move one code
while it is more than half a step from zero. dsar/trim.py does exactly this on the testbench,
reading every threshold to 0.5 mV. Note that the trim centres the MSB's decision only. Later
decisions see a lower common mode, where the offset after trim can be a few millivolts (the
lower-common-mode row above), which shows as DNL.

### The first conversion after power-up

The bootstrap capacitors charge while clks is low, so the first conversion after power-up is not
valid. Every output of the register is defined after the first high phase of clks: d9..d0 and
drdy are low until the first conversion ends.

### Power sequence

Apply vref only while vdd is up, and remove it before vdd. The PMOS devices of the comparator's
eleven trim-plate drivers have their sources on vref and their n-well on vdd, so with vdd at 0 V
vref forward-biases those source junctions, and the converter draws current from vref into the
unpowered vdd rail. No bench of this project powers the converter with vdd off.

### Reading the code

d9..d0 are loaded when the tenth decision is taken, and drdy rises at done, one u1 window
(w + d) later, so a consumer that takes the code on drdy's rising edge has at least 1.0 ns of
setup. The code and drdy stay until clks rises, when both are cleared. At 2 MS/s drdy is high for
at least 110 ns. If clks rises before a conversion has ended, that conversion gives no drdy and the
code stays cleared. At 4 MS/s (125 ns of low phase) this happens at ss_cold, where the last bit
takes 136.9 ns.

### Over-range inputs

An input beyond full scale converts to code 0 or 1023. With clks driven from 50 ohm with 0.2 ns
edges, as switch_stress drives it, inputs up to ±1.3 V differential put no more than 1.95 V across
any two terminals of any device of the sampling switches (1.918 V at worst, at ff_hot, in
switch_stress). A kit clock buffer on clks does not hold this: each switch's 53 fF gate-kick
capacitor, from its gate to clks, pushes the pin past the rails at every clks edge, and at ff_hot
the switches' clock devices then see more than 1.95 V. No bench of this project drives clks from
a cell.
