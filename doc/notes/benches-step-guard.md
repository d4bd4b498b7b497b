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
number of Newton iterations, and that is set by the tolerances.

The same deck (five conversions at tt, codes 47, 357, 622 and 932 with a reference run at
reltol 1e-5 and trtol 1) under other settings, run in /tmp outside the project:

| Settings | Newton iterations | Codes |
|---|---|---|
| reltol 1e-5, trtol 1 (reference) | 298,643 | 47 357 622 932 |
| reltol 3e-4, trtol 1 (as landed) | 95,572 | 47 357 622 932 |
| reltol 2e-4, trtol 2 | 86,520 | 47 357 622 932 |
| reltol 3e-4, trtol 3 | 62,263 | 48 357 622 931 |
| reltol 1e-4, trtol 7 | 71,590 | 47 357 622 931 |
| reltol 3e-4, trtol 7 | 42,392 | 51 360 624 930 |
| reltol 1e-3, trtol 1 | 58,767 | 46 358 621 930 |
| ngspice's own (reltol 1e-3, trtol 7) | 25,904 | 27 303 543 807, strobes missing |
| ngspice's own, step guard at 2 GHz | 41,874 | 47 357 622 932 |
| ngspice's own, step guard at 3 GHz | 54,014 | 47 357 622 932 |

The comparator alone (sim/tb_comparator-style deck with ±0.25 to ±2 mV inputs at 0.6, 0.3,
0.075 and 0.01 V common mode) showed why. At ngspice's own tolerances it decided even ±10 mV
the wrong way about half the time. The preamplifier's nodes were right, but the simulator
took a 0.36 ns step through the latch's regeneration, whose time constant is about 50 ps. An
implicit method flips the sign of a growing mode when the step is more than twice its time
constant, and the error control did not stop the step, because the latch nodes were still
within its tolerance when the step began. In the whole converter the same long steps ran
through whole strobes of the clock generator, so strobes were lost. Three other comparator
topologies (a PMOS-input StrongARM latch, a latch driven by NMOS from the integrating nodes,
and a third integrating stage ahead of the latch) failed the same way at ngspice's own
tolerances, because each has a fast event after a slow one.

## Fix

While the converter converts (clks low and done low), the benches drive a sine current into a
capacitor on a node of its own, connected to nothing else, so the error control holds the step
near 30 ps. The rest of the period runs at ngspice's own tolerances. The comparator trim bench
uses the same guard while the comparator's clock is high. A current into a capacitor keeps
the node continuous when the guard switches on; a voltage source there stopped a run at
reltol 1e-4 with "timestep too small" at the first strobe. The guard draws nothing from the
converter's supplies, so power is unchanged.

The comparator alone, with the guard at 2 GHz, decided ±0.25 mV correctly at every common mode
at tt, ss_cold and ff_hot, and failed at 1.5 GHz at ss_cold, so the benches use 2.5 GHz.
