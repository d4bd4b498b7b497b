# Clock generator bench: run time

## What failed

The first bench modelled the comparator's 0.8 ns decision time with an ideal transmission line from a copy of clkc. After 10 minutes it had covered 486 ns of the 1030 ns run and held almost 1 GB.

## Cause

The transmission line holds the time step near a fraction of its delay throughout the run, including the quiet sampling phase. The print step of 10 ps also set the default maximum step to 10 ps.

## Fix

The stand-in now delays its copy of clkc with an RC of 0.8 ns / ln 2 followed by a tanh threshold, the run is `tran 20p 640n 0 2n` with `option trtol=1`, and the energy is taken over the first conversion's period only. One corner runs in about 2 minutes.

## Later change

The stand-in is gone. The comparator itself now drives the bench, with inputs 0.5 LSB either way at 0.6 V common mode whose sign follows a fixed pattern, so the bench also runs through the latch's regeneration. It keeps `option trtol=1` and adds the step guard of doc/notes/benches-step-guard.md while the converter converts. At tt, with the guard alone, the windows came out 20 to 70 ps longer and the last bit 0.9 ns later than in a run with the step held at 10 ps. With trtol=1 as well they agree within 10 ps a window and 0.1 ns on the last bit. One corner takes 2 to 3.5 minutes (2 min 12 s at tt, 3 min 32 s at ss_cold and 2 min 13 s at ff_hot, elapsed).
