# Bench CPU time and the step guard

## What failed

A whole conversion cost about 100 s of CPU at tt (convert_main, five conversions in 510 s on a
quiet machine), and a comparator trim sample about 3.5 minutes. At that rate model_agree's 16
conversions and convert_dc's eight cannot stay under 10 CPU-minutes a job, and CI ran for about
two hours. The decks ran at reltol 3e-4 and trtol 1, because looser settings gave wrong codes.

## What we measured

ngspice's `rusage all` on convert_main at tt: setup (netlist parsing and subcircuit expansion)
is about 4.5 s, and the rest is transient analysis, 74% of it device evaluation. The conversion
itself (about 66 ns of the 500 ns period) takes 90% of the time points. So the cost is the
number of Newton iterations, and the tolerances set it.

The same deck (five conversions at tt) under other settings, run in /tmp outside the project,
against a reference at reltol 1e-5 and trtol 1:

| Settings | Newton iterations | Codes |
|---|---|---|
| reltol 1e-5, trtol 1 (reference) | 298,643 | 47 357 622 932 |
| reltol 3e-4, trtol 1 (first landing) | 95,572 | 47 357 622 932 |
| reltol 2e-4, trtol 2 | 86,520 | 47 357 622 932 |
| reltol 3e-4, trtol 3 | 62,263 | 48 357 622 931 |
| reltol 1e-4, trtol 7 | 71,590 | 47 357 622 931 |
| reltol 3e-4, trtol 7 | 42,392 | 51 360 624 930 |
| reltol 1e-3, trtol 1 | 58,767 | 46 358 621 930 |
| ngspice's own (reltol 1e-3, trtol 7) | 25,904 | 27 303 543 807, strobes missing |
| ngspice's own, step guard at 2.5 GHz | 46,833 | 47 357 622 932 |
| reltol 3e-4, step guard at 2.5 GHz over the conversion | 69,263 | 47 357 622 932 |
| reltol 3e-4, step guard at the sampling edge and strobes (as now) | 46,552 | 47 357 622 932 |

The comparator alone (a deck in /tmp with ±0.25 to ±2 mV inputs at 0.6, 0.3, 0.075 and 0.01 V
common mode) showed why. At ngspice's own tolerances it decided even ±10 mV the wrong way about
half the time. The preamplifier's nodes were right, but the simulator took a 0.36 ns step through
the latch's regeneration, whose time constant is about 50 ps. An implicit method flips the sign
of a growing mode when the step is more than twice its time constant, and the error control did
not stop the step, because the latch nodes were still within its tolerance when the step began.
In the whole converter the same long steps ran through whole strobes of the clock generator, so
strobes were lost. Three other comparator topologies (a PMOS-input StrongARM latch, a latch
driven by NMOS from the integrating nodes, and a third integrating stage ahead of the latch)
failed the same way at ngspice's own tolerances, because each has a fast event after a slow one.

## Fix

At each sampling edge (from 0.5 ns before it to 1.5 ns after) and while the comparator is strobed,
the benches drive a sine current into a capacitor on a node of its own, connected to nothing
else, so the error control holds the step near 30 ps. Elsewhere the truncation tolerance is
ngspice's own. A current into a capacitor keeps the node continuous when the guard switches on;
a voltage source there stopped a run at reltol 1e-4 with "timestep too small" at the first
strobe. The guard draws nothing from the converter's supplies, so power is unchanged. The
comparator alone, with the guard at 2 GHz, decided ±0.25 mV correctly at every common mode at
tt, ss_cold and ff_hot, and failed at 1.5 GHz at ss_cold, so the benches use 2.5 GHz.

The step is not the only error. With a guard over the whole conversion at reltol 1e-3,
convert_dc at tt gave 135, 250 and 838 where reltol 3e-4 and trtol 1 gave 136, 249 and 839, for
inputs a few LSB from a transition, and its code error read 1.19 LSB instead of 0.40 LSB (CI run
of commit 65e8b86). At that reltol the floating top plates are solved only to about 0.3 mV. At
reltol 3e-4 the same deck gave the reference's eight codes, both with the guard over the whole
conversion and with the guard at the sampling edges and strobes alone, so the benches keep
reltol 3e-4 and the narrower guard. Without the sampling edge in it (strobes only, reltol 3e-4)
convert_main's codes moved by up to 2 LSB.

For the trim search, on two mismatch samples at tt, the search with this guard at reltol 3e-4
gave the same codes and offsets as the same search at reltol 1e-4 and trtol 1.
