# Comparator latch resolving ahead of the preamplifier

## What failed

At ss_cold (ss, 1.71 V, -20 C) and 0.6 V input common mode the comparator gave the wrong sign for a -0.5 LSB input (-1.17 mV), and the trim bisection at the same common mode never crossed. Typical and fast corners, and the lower common modes, were correct.

It first showed up after the latch pull-ups (the PMOS devices gated by the integrating nodes intp and intn) were narrowed to 0.42 um to cut the crowbar current at the strobe. It came back with 1 um pull-ups once the preamplifier tail was made longer (L = 0.3 um) for noise.

## Cause

The latch tail turned on with the strobe, while both pull-ups were still fully on. At ss_cold the two latch nodes dropped to about 1.4 V at once and the cross-coupled NMOS pair had loop gain while the integrating nodes were only a few mV apart. From then on the latch followed the gate-drain coupling of the pull-ups (the faster integrating node lifts its own latch node) rather than the pull-up currents, which is the opposite sign. A larger input only made the wrong decision faster, which is how we told it from an offset.

## Fix

The pull-ups are 1 um and the latch tail 0.5 um, so the latch nodes stay close to vdd while the preamplifier integrates. The latch tail gate is strobe_late, one long-channel inverter (L = 0.5 um) after strobe_bar, so the tail turns on only after the integrating nodes have left ground. The decision then comes from the pull-ups switching off, as intended.

| Corner | Common mode | Before the fix | After |
|---|---|---|---|
| ss_cold | 0.6 V | wrong sign at -1.17 mV | correct, 1.04 ns |
| ss_cold | 0.01 V | correct, 0.90 ns | correct, 0.90 ns |
| tt | 0.6 V | correct, 0.78 ns | correct, 0.79 ns |

The extra inverter costs about 10 ps at tt (0.78 to 0.79 ns), because the latch cannot resolve before the pull-ups turn off anyway. These figures are from the comparator testbench of the time, which sampled through ideal switches, on the comparator before it was resized for mismatch.
