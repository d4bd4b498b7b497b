# Trim plates still moving at the first strobe, fast and cold

## What failed

In `make crossings` on commit 188690a (extracted core), dac_settle missed dac_residual at the three cold crossings, each time at strobe 1 of both conversions with every later strobe under 0.2 LSB: 0.95 LSB at ff, 1.89 V, -20 C, 1.23 LSB at sf, 1.89 V, -20 C and 0.556 LSB at ss, 1.71 V, -20 C with low R and C. On the schematic the same crossings gave 0.112, 0.077 and 0.074 LSB.

## Cause

The comparator moves its trim plates when the four-stage copy of clks inside it falls, and the first strobe waits for the clock generator's late clks, whose slow pull-down is a long NMOS into a 66 fF capacitor. Fast and cold the plates moved about 1.3 ns after the sampling edge and clkc rose at 1.9 ns. The plates' step reaches the top plates through the extracted wiring of the trim array and rings for about 1 ns, so strobe 1 read the top plates 2.2 mV off their settled difference. In the replay of the same decisions, with clkc held low, the difference came within 0.5 mV of its settled value 2.24 ns after the edge at ff, 3.64 ns at sf and 3.86 ns at ss with low R and C, where clkc rose at 1.91, 2.34 and 3.47 ns.

## Fix

The slow pull-down is now L 2.2 um instead of 1.5 um, so the first strobe comes later at every corner. The unit chain and the windows are unchanged. dac_settle now gives 0.181, 0.345 and 0.131 LSB at the three crossings, and 0.12 LSB at ss_cold and 0.23 LSB at ff_hot (`signoff sim` of dac_settle, one corner each, on commit d13558f). convert_main at tt on the same commit gives the first strobe 3.98 ns after the edge, the last bit at 88.0 ns and a code error of 0.138 LSB.
