# Trim plates still moving at the first strobe, fast and cold

## What failed

In `make crossings` on commit 188690a (extracted core), dac_settle missed dac_residual at ff, 1.89 V, -20 C with low R and C: 0.95 LSB at strobe 1 of both conversions, with every later strobe under 0.2 LSB. On the schematic the same crossing gave 0.112 LSB.

## Cause

The comparator moves its trim plates when the four-stage copy of clks inside it falls, and the first strobe waits for the clock generator's late clks, whose slow pull-down is a long NMOS into a 66 fF capacitor. Fast and cold the plates moved about 1.3 ns after the sampling edge and clkc rose at 1.9 ns. The plates' step reaches the top plates through the extracted wiring of the trim array and rings for about 1 ns, so strobe 1 read the top plates 2.2 mV off their settled difference. The replay of the same decisions showed the same ringing, settled by 2.75 ns.

## Fix

The slow pull-down is now L 2.2 um instead of 1.5 um, so the first strobe comes later at every corner. The unit chain and the windows are unchanged. At the same crossing dac_settle now gives 0.181 LSB, and 0.23 LSB at ff_hot (`signoff sim` of dac_settle, one corner each, on the files of the commit that made this change).
