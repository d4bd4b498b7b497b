# Core layout: wiring capacitance far above the schematic's estimates

## What failed

The first extracted core did not finish a conversion. In core_convert at tt the windows between strobes were 34 ns instead of about 6 ns, so ten strobes needed more than the 250 ns for which clks stays low. Each unit node carried 33 fF of wiring against the 1 fF that the schematic assumes, pulse 115 fF and clkc 102 fF.

## Cause

Every slice had the height of the tallest one, so that the rails lined up, and the comparator's trim logic needed 28 tracks. The delay unit's stubs therefore crossed an 18 um channel, and every unit reached its neighbour through the channel above the row. Each transistor had a diffusion, pins and stubs of its own, so the unit was 21 um wide. The tap inverter of pulse sat with the busy OR at the far end of the chain, so pulse crossed all ten units.

## Fix

The units now abut and meet on the lowest track of their slices. Each slice has its own height and exports vdd, and its tracks lie over the two tiers instead of in a channel between them. Transistors in series or in parallel share a diffusion, a net between two of them gets no contact, and NMOS and PMOS pins of one net may share a stub. The comparator from its clock inverter on is one slice, and the tap inverter of pulse stands beside the pulse driver in the netlist. A unit node now carries about 5 fF and clkc 74 fF.

The extracted core is still much slower than the schematic, because the unit delay is about twice the schematic's and each decision takes about 4.5 ns from strobe to clkr at tt. The figures are in the README.
