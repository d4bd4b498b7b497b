* comparator and clock generator, the drawn core
.include "comparator.spice"
.include "clock_generator.spice"

.subckt sar_core vdd vss vref clks inp inn trim0 trim1 trim2 trim3 trim4
+ rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 eoc cmp clkr done
xcmp clkc clks inp inn trim0 trim1 trim2 trim3 trim4 outp outn vref vdd vss comparator
xclk clks outp outn rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 eoc clkc cmp clkr done vdd vss
+ clock_generator
.ends sar_core
