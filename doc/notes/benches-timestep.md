# Bench time step

The first trim ramp through the switches, DAC and core ran for over ten minutes on 28 clock
periods. The cause was `.tran 0.1n`, because ngspice caps its internal step at the print step,
so every quiet tracking phase was walked in 0.1 ns steps. With a 5 ns print step the simulator
still resolves every edge by its own error control, and one period of that deck fell from about
21 s to 2.5 s at tt. The remaining cost is the BSIM4 evaluation of about 540 transistors at
roughly 2 us each per Newton iteration, so the decks now save only the nodes that are measured
and stop the clock generator's chain right after the decision that a ramp needs.

The longer step then broke the comparator. With a 5 ns print step and ngspice's default
truncation tolerance (trtol 7), a 36 mV input was decided the wrong way round and about 3 ns
late, because the latch's regeneration was stepped over. Every bench deck now sets
`.option trtol=1`, which gives the same decisions as a 10 ps step at about the same cost
(822 time points for two periods).

After the comparator was resized for mismatch (larger input pair and latch), whole conversions at tt
gave 1.76 LSB of code error against 0.34 LSB before. Reading the decisions showed that inputs of
1.3 to 2.5 mV at decisions 9 and 10 were resolved the wrong way, while the comparator on its own
bench, with reltol 1e-4, resolved 0.25 mV correctly. At ngspice's own reltol (1e-3) the latch
nodes, 5 mV apart at 1.66 V when regeneration starts, are inside the error that each step allows.
The same two conversions at reltol 3e-4 and 1e-4 gave the same, correct decisions, so the
whole-converter benches now run at 3e-4 (91 s of analysis a conversion against 61 s at 1e-3 and
136 s at 1e-4). The trim ramps and the DAC residual stay at 1e-4.

The benches no longer set trtol 1. They run at reltol 3e-4 with a step guard at each sampling
edge and strobe (benches-step-guard.md).
