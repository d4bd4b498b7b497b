# Clock generator: pulse width through the unit chain

## What failed

The first full run of the clock generator bench at tt showed the pulse width changing from unit to unit by up to 0.45 ns, in no fixed direction. The pulse left u10 at 0.44 ns, which is 0.87 d, below the 1.1 d that busy needs to stay free of gaps.

## Cause

Most of it was numerical. The bench ran with a maximum step of 2 ns and the default truncation-error tolerance (trtol = 7), and the slow edges of the long-channel NOR2 stages were crossed in steps that were too coarse for a 0.9 V crossing to be interpolated. A rerun with a 10 ps maximum step gave widths that fall smoothly by about 7 ps a unit.

While looking for a circuit cause we also found that the units drove the busy OR straight into NOR4 gates. The gate load of an input of a series PMOS stack depends on whether the other inputs are high, so a unit's rising and falling edges saw different loads.

## Fix

The bench sets `option trtol=1`, which gives the same widths as the 10 ps run within about 10 ps, in a quarter of the run time. Each unit output now reaches the OR through a minimum tap inverter, and the busy OR is NAND4, NAND4 and NAND3 into a NOR3. The first stage of every unit carries a replica of the tap inverter and its NAND-input load. The widths that the bench gives now are in doc/notes/clock_generator-one-shot.md.
