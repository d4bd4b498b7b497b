# Clock generator: first strobe too early

## What failed

The late copy of clks, whose falling edge holds off the first clkc after the sampling edge, gave t_first = 1.13 ns at tt in the first cut, against about 2 ns. A later version with t_first = 1.77 ns at ff_hot gave 1.35 ns at ff 1.89 V -20 C, the fast and cold crossing, so the 1.5 ns floor did not hold over the whole range.

## Cause

In the first cut the slow pull-down was an NMOS of L 1.0 um into a 4 um by 4 um MIM capacitor (about 33 fF), which discharged to the NOR threshold in about 0.7 ns. The gates after it add the rest. An NMOS fall at long L moves little between tt and ff_hot (ff_hot is 0.91 of tt at L 1.0 um in the NOR2 delay table), because the fast process and the heat cancel, but at -20 C the fast process is no longer offset.

## Fix

The NMOS is now L 1.5 um and the capacitor 5.6 um by 5.6 um (about 66 fF). T_first is now 2.47 ns at tt, 3.40 ns at ss_cold, 2.07 ns at ff_hot and 1.58 ns at ff 1.89 V -20 C.

## Later: the trim plates before the first strobe

On the extracted core the first strobe also has to wait for the comparator's trim plates, which move about 1.3 ns after the sampling edge fast and cold and ring for about 1 ns on their drawn wiring. The slow pull-down is now L 2.2 um (doc/notes/comparator-trim-before-first-strobe.md). In the CI run of commit 5b9687b, convert_main gives t_first of 3.98 ns at tt, 5.49 ns at ss_cold and 3.37 ns at ff_hot. The trim move and the first strobe still come from two separate delays, a long-L NMOS into a capacitor here and four long-channel inverters in the comparator, so the fix is margin, not tracking.

