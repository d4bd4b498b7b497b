# Core layout: wiring capacitance far above the schematic's estimates

## What failed

The first extracted core did not finish a conversion. In core_convert at tt the windows between strobes were 34 ns instead of about 6 ns, so ten strobes needed more than the 250 ns for which clks stays low. Each unit node carried 33 fF of wiring against the 1 fF that the schematic assumes, pulse 115 fF and clkc 102 fF.

## Cause

Every slice had the height of the tallest one, so that the rails lined up, and the comparator's trim logic needed 28 tracks. The delay unit's stubs therefore crossed an 18 um channel, and every unit reached its neighbour through the channel above the row. Each transistor had a diffusion, pins and stubs of its own, so the unit was 21 um wide. Every net that left a slice ran to a column at the slice's far end, which stretched its track across the slice. The tap inverter of pulse sat with the busy OR at the far end of the chain, so pulse crossed all ten units, and clkc crossed the whole row from the OR to the comparator.

## Fix

The units now abut and meet on an edge track at one height in every slice of the chain. Each slice has its own height and exports vdd, and its tracks lie over the two tiers instead of in a channel between them. Transistors in series or in parallel share a diffusion, a net between two of them gets no contact, and NMOS and PMOS pins of one net may share a stub. A net that leaves a slice climbs to the top edge in a free column within its own reach. The comparator from its clock inverter on is one slice. In the clock generator's netlist the tap inverter of pulse stands beside the pulse driver, and the clkc and done gates stand ahead of the decision latch, so the layout puts them beside the comparator and busy is the one net that crosses the chain.

After these changes a unit node carries about 3.7 fF of wiring, pulse 6 fF, clkc 19 fF, outp and outn 24 fF, busy 56 fF and the taps 11 to 31 fF. The unit delay is still well above the schematic's, so the extracted core converts about twice as slowly as the schematic. The figures are in the README.
