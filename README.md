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
register on the kit's cell transistors). None is from an extracted layout yet, and none from
the model, which is not written yet.

RESULTS_TABLE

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

The project needs ngspice, Yosys (with read_slang built in), Python 3 with NumPy, pytest and
matplotlib, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending,
the best a run can end in is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | builds the logic netlist, checks the generated netlists against their scripts, runs pytest, runs `signoff run signoff/sar_adc.toml` and prints signoff/pending |
| `make convert` | runs the whole converter at tt on four DC inputs and prints the codes and figures |
| `make decision2` | bisects the whole converter at tt to within 1 uV of the decision-2 threshold and prints dp7, dn7 and the code (about 15 minutes) |
| `make logic` | synthesises sar_logic and types it out as SPICE of kit cells (build/) |

The block testbenches in sim/ run from the repository root with `ngspice -b sim/tb_NAME.sp`.
`python3 sim/comparator_offset.py --corner ss_cold` gives the comparator's offset over 20
mismatch seeds.
The sizing tables in char/ come from `python3 char/sweep.py`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file, and the top level sar_adc.spice |
| rtl/ | sar_logic in SystemVerilog |
| scripts/ | the scripts that type out the cdac, comparator, bootstrap switch and clock generator netlists, logic synthesis, the Verilog-to-SPICE step and the waveform plot |
| benches/ | sign-off benches (decks and their Python) |
| dsar/ | measurement code (raw-file reader, code error, settling residual, SNDR, trim search) |
| char/ | gm/ID and delay sweeps and their tables |
| sim/ | block testbenches |
| tests/ | pytest tests and their cases |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | the design review table and notes on design failures |
