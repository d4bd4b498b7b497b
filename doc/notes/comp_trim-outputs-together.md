# Trim bench stopping before the latch had decided

## What failed

In `make crossings` on commit 188690a, comp_trim stopped at ff, 1.71 V, 105 C with "input 2.000 mV, code 16: both comparator outputs rose", while reading the offset at the lowest common modes.

## Cause

Each decision of the trim search ran until either comparator output crossed vdd/2. At that crossing, with top plates near 18 mV and an input within a few tenths of a millivolt of the threshold, the latch had not yet regenerated. Both outputs rose together through vdd/2 (0.875 and 0.855 V at the last point), and the run stopped on both at once.

## Fix

The bench now stops when the two outputs differ by more than vdd/2, through a behavioural source on a node of its own that reads their difference and loads nothing, and reads the decision from the outputs at that point. At the same crossing the search now finishes: code 15, -0.6 mV after trim, 0.15 mV at each lower common mode. At tt it gives the same trim code, and offsets that differ by at most one 0.5 mV step of the search (0.75 mV before trim, 1.0 mV after, against 0.75 and 0.5 mV before the change). How the decision latch handles both outputs crossing together in the converter has not been simulated. It needs an input within a few tenths of a millivolt of the threshold at the lowest common mode, where either decision costs under one LSB, provided that the latch settles to one of them.
