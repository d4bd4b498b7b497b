# First conversion after power-up

## What failed

In the first run of convert_dc at ss_cold the first of the eight conversions (-1.12 V) came out 16.8 LSB above the line through the other seven, and at ff_hot it was 3 LSB below. The top plates held 30.6 mV more than the input at ss_cold, while every later conversion held within 3 mV.

## Cause

The bootstrap capacitors charge only while clks is low. A run starts with clks high, so in the first tracking phase the switch gates are not boosted and the switches do not settle the input onto the arrays. This is how the circuit behaves after power-up, so it is a property of the converter, not of the bench.

## Fix

The benches first ran one conversion at the first input ahead of the ones they read, which cost a
whole conversion in every deck. They now start with clks low in the operating point, so the
bootstrap capacitors start charged, as they are at the end of the low phase of a running clock,
and clks rises at the start of the run. The first sampling edge is at 250 ns as before. At
ss_cold, where the first conversion was worst, convert_main gave the same codes (48, 357, 622
and 931), first strobe, unit delay and narrowest pulse at u10 both ways (signoff sim at
ss_cold, reltol 3e-4 and trtol 1, the warm-up deck run by hand in /tmp). The datasheet states
that the first conversion after power-up is not valid.
