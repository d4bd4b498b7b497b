# First conversion after power-up

## What failed

In the first run of convert_dc at ss_cold the first of the eight conversions (-1.12 V) came out 16.8 LSB above the line through the other seven, and at ff_hot it was 3 LSB below. The top plates held 30.6 mV more than the input at ss_cold, while every later conversion held within 3 mV.

## Cause

The bootstrap capacitors charge only while clks is low. A run starts with clks high, so in the first tracking phase the switch gates are not boosted and the switches do not settle the input onto the arrays. This is how the circuit behaves after power-up, so it is a property of the converter, not of the bench.

## Fix

Every whole-converter bench (convert_main, convert_dc, model_agree) and every trim ramp now runs one conversion at the first input ahead of the ones it reads. The datasheet states that the first conversion after power-up is not valid.
