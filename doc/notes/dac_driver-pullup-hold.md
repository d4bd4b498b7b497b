# DAC driver pull-ups hold the array during conversion

## What failed

The first driver had pull-downs sized for a 0.4 ns time constant and minimum pull-ups, on the idea that the pull-up only restores the bottom plates during the 250 ns sampling phase. In tb_dac at tt the MSB step came out at 0.72 V instead of 0.59 V 19 ns after the switch, and no bit reached 0.5 LSB inside its 20 ns slot.

## Cause

When one bit's bottom plate is pulled to ground, the top plate falls and the charge for the other capacitors comes through the pull-ups of every bit still at vref. A pull-up of a few kilohms lets those bottom plates follow the top plate down. The top plate first overshoots and then recovers with the pull-ups' own time constant (about 15 ns for the MSB), so the pull-up is part of every switching event, not only of the reset.

## Fix

Both devices of each bit are now sized to the same resistance, 0.4 ns over the bit's capacitance plus its lower-plate parasitic. With every node's RC equal, the array settles as a single pole at that time constant whichever bits are switched. In tb_dac at tt the bit time constants are now 0.36 to 0.41 ns and the steps match the capacitor ratios within 0.02 LSB.

The price is an MSB pull-up of 77 um (eight fingers of 9.6 um), which raises the input capacitance on d8 to 80 fF at tt (76 fF at ss_cold, 87 fF at ff_hot). With a dfrtp_1 behind it, clkr to dp8 took 1.06 ns at tt and 1.02 ns at ff_hot, more than the 0.8 ns one-shot width at ff_hot. The synthesis script therefore maps the flops of the two MSB pairs to dfrtp_4, which brings clkr to dp8 down to 0.67 ns at tt and 0.58 ns at ff_hot (tb_sar_logic). Restoring the plates during sampling is no longer a concern, since the error at the end of the sampling phase is below 1 uV.
