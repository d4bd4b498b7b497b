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
