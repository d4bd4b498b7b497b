# Trim ramp cutting off a slow decision

## What failed

In the first CI run with the resized comparator, one ss_cold mismatch sample of comp_trim stopped with "the comparator never decided" in its coarse ramp. The other 59 samples trimmed to within 0.8 mV.

## Cause

The ramp decks drive eoc from the bench, and raised it 6 ns after the sampling edge to stop the unit chain after the first decision. At ss_cold the first strobe comes 3.4 ns after the edge (t_first), and the resized comparator needs up to 3 ns for an input a few millivolts from its threshold, so clkr came at 5.8 to 6.2 ns and one decision was cut off by the bench.

## Fix

Eoc now rises 15 ns after the sampling edge in the ramps at 0.6 V common mode, and 10 ns after the late strobe in the ramps at lower common modes. The failing sample's coarse ramp, run again with the later edge, decided on every cycle, with clkr 5.8 to 6.2 ns after the edge.
