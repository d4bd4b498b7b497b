# Clock generator: power above its budget

## What failed

The clock generator draws 9.08 pJ a conversion at tt, 18.2 uW at 2 MS/s, against a budget of about 10 uW. It is 15.6 uW at ss_cold and 25.9 uW at ff_hot. These figures are from `ngspice -b sim/tb_clock_generator.sp` at each corner, with the comparator driving the clock generator and loading clkc. They cover one full clks period and include the charge into the comparator's clock input and into the bench loads on clkr and cmp.

## Cause

A run with each group of devices on its own supply split the 9.75 pJ of a version with L 0.4 um units (otherwise the same circuit) at tt as follows. It was made in the earlier form of the testbench, with a comparator stand-in and 30 fF on clkc.

| Group | Energy (pJ) |
|---|---|
| Delay units u1 to u10 (55 passes, 50 fJ each) | 2.73 |
| t_setup chain and the clkr driver | 1.65 |
| clkc and done drivers | 1.48 |
| One-shot (two unit copies a decision) | 1.15 |
| Busy OR with its tap inverters | 1.13 |
| Decision latch, set detect and cmp driver | 1.09 |
| Latch clear and the late copy of clks | 0.52 |

The units come in at their budget of about 58 fJ a pass. The budget leaves out the next-stage loads, and charging clkr (about 40 fF with the ten thermometer clocks) ten times a conversion costs about 1.3 pJ, or 2.6 uW, by itself. The one-shot and the OR taps cost about as much again.

## Status

Open. The latch clear already takes u1's own tap instead of a third unit copy. Further savings would come from driving the one-shot's second delay from u1 (one unit copy a decision instead of two) and from dropping the tap replicas on the units, at some risk to the pulse width. The clkr and clkc loads are set by sar_logic and the comparator.
