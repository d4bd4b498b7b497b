* dilator-sar top level
.subckt sar_adc vdd vss vref vinp vinn clks trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy

* sampling
xswp vinp topp clks vdd vss bootstrap_switch
xswn vinn topn clks vdd vss bootstrap_switch

* capacitor arrays and their drivers
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vss cdac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vss cdac
xdrvp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vss dac_driver
xdrvn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vss dac_driver

* comparator, decision latch and clock generator
xcore vdd vss vref clks topp topn trim0 trim1 trim2 trim3 trim4
+ rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 eoc cmp clkr done sar_core

* SAR register on kit cells
xlogic clks clkr cmp done dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy vdd vss
+ sar_logic

xdecap vref vss vref_decap

* wire loads between blocks, estimated from a floorplan with the logic beside the arrays
* logic to drivers, about 60 um of met2 at 0.1 fF/um each
cwdp8 dp8 vss 6f
cwdp7 dp7 vss 6f
cwdp6 dp6 vss 6f
cwdp5 dp5 vss 6f
cwdp4 dp4 vss 6f
cwdp3 dp3 vss 6f
cwdp2 dp2 vss 6f
cwdp1 dp1 vss 6f
cwdp0 dp0 vss 6f
cwdn8 dn8 vss 6f
cwdn7 dn7 vss 6f
cwdn6 dn6 vss 6f
cwdn5 dn5 vss 6f
cwdn4 dn4 vss 6f
cwdn3 dn3 vss 6f
cwdn2 dn2 vss 6f
cwdn1 dn1 vss 6f
cwdn0 dn0 vss 6f
* core to logic, about 40 um of met2
cwcmp cmp vss 4f
cwclkr clkr vss 4f
cwdone done vss 4f
cweoc eoc vss 4f
cwrst2 rst2 vss 4f
cwrst3 rst3 vss 4f
cwrst4 rst4 vss 4f
cwrst5 rst5 vss 4f
cwrst6 rst6 vss 4f
cwrst7 rst7 vss 4f
cwrst8 rst8 vss 4f
cwrst9 rst9 vss 4f
cwrst10 rst10 vss 4f
* clks spans the switches, core and logic, about 200 um of met2
cwclks clks vss 20f
.ends sar_adc
