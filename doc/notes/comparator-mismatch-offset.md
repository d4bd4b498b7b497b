# Comparator offset of hundreds of millivolts under mismatch

## What failed

The first comp_trim run with mismatch samples could not find the MSB threshold on any tt sample. Every decision came out 0 from -40 mV to +360 mV of input, although the nominal circuit (no mismatch) trimmed to within 0.4 mV. The comparator alone, run over mismatch seeds with sim/comparator_offset.py, showed the same thing: four seeds out of four had their threshold outside ±400 mV at tt.

## Cause

The latch committed before the preamplifier had any gain. With a 12/0.15 input pair and a 1/0.3 tail switched fully on, the pair runs in strong inversion (gm/ID near 4), so the integrating nodes separate by only about three times the input before the latch moves. The latch devices were 1/0.15, and at that size their mismatch is 20 to 35 mV of threshold each (a diode pair of 1/0.15 PMOS gives 25 mV sigma in the same seeds, against 3.5 mV for 36/0.3). Referred to the input through a gain of about 3, the latch alone gave tens of millivolts. In the first variant the latch tail also pulled both latch nodes to about 1.4 V while the pull-ups were still fully on, so the latch decided on its own mismatch and the input hardly mattered.

Narrowing the latch tail alone made it worse, and widening the pull-ups helped only a little. Sweeping the pair and the latch sizes one at a time showed that the input pair and the cross-coupled NMOS pair carried most of the offset.

## Fix

The input pair is 36/0.3 in 12 fingers, the tail 2/0.3, the pull-ups 6/0.3, and all four latch devices 2/0.3. Over 20 seeds of sim/comparator_offset.py at 0.6 V common mode the offset sigma is now 4.9 mV at tt, 5.9 mV at ss_cold and 4.6 mV at ff_hot, with no seed outside ±40 mV. At 0.3 V and 0.01 V common mode (eight seeds, tt) the offsets move by 1 mV at most. The trim range of about ±25 mV covers four sigma at ss_cold.

The cost is speed and energy. The first cut decided at 0.5 LSB in 0.79 ns at tt and 0.6 V common mode and drew 8.2 uW at 2 MS/s, both in the comparator testbench of the time, which sampled through ideal switches. Sampled through the bootstrap switches onto the arrays (`ngspice -b sim/tb_comparator.sp` at tt), the comparator as it is now decides in 1.45 ns, draws 14.0 uW and has a noise estimate of 0.16 mV. The pair adds about 60 fF of gate capacitance to each top plate.

| Version | Offset sigma, tt (20 seeds) | Decision at 0.5 LSB, tt | Power, tt |
|---|---|---|---|
| First cut (earlier testbench) | beyond ±400 mV on 4 of 4 seeds | 0.79 ns | 8.2 uW |
| As released | 4.9 mV | 1.45 ns | 14.0 uW |
