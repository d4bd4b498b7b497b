# Clock generator bench: run time

## What failed

The first bench modelled the comparator's 0.8 ns decision time with an ideal transmission line from a copy of clkc. After 10 minutes it had covered 486 ns of the 1030 ns run and held almost 1 GB.

## Cause

The transmission line holds the time step near a fraction of its delay throughout the run, including the quiet sampling phase. The print step of 10 ps also set the default maximum step to 10 ps.

## Fix

The stand-in now delays its copy of clkc with an RC of 0.8 ns / ln 2 followed by a tanh threshold, the run is `tran 20p 640n 0 2n` with `option trtol=1`, and the energy is taken over the first conversion's period only. One corner runs in about 2 minutes.
