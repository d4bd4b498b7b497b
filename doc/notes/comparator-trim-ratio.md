# Comparator trim step across the capacitor corners

## What failed

With the DAC load in the testbench modelled as one large MIM plate, the trim step came out 1.43 mV at ff_hot (low capacitance) against 1.60 mV at tt, an 11% change. This broke the assumption that the trim shift is a pure capacitor ratio.

## Cause

The kit's MIM model adds a corner-dependent edge term to each side of a plate (0.15 um at typical, 0.055 um for low capacitance and 0.245 um for high). A 1.47 um trim unit changes much more with it than a 62 um plate does. In the converter the DAC is built from 2.6 um units, so the ratio moves far less, but a single plate in the testbench does not show that.

## Fix

The testbench now samples onto the arrays themselves (blocks/cdac.spice), which are built of 2.6 um kit units. The ratio of the unit trim capacitor to a DAC unit, (1.47 + e)² / (2.6 + e)² for edge term e, then moves by about ±5% over the capacitor corners, and the bench shows the same. We did not change the trim unit to the DAC unit size because that would triple the step.

| Corner | Trim step (mV), `ngspice -b sim/tb_comparator.sp` |
|---|---|
| tt | 1.57 |
| ss_cold (high capacitance) | 1.65 |
| ff_hot (low capacitance) | 1.49 |
