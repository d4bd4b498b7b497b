* Dynamic comparator with a PMOS-input integrating preamplifier and capacitive offset trim
.include "trim_bank.spice"

.subckt comparator clk clks inp inn trim0 trim1 trim2 trim3 trim4 outp outn vref vdd vss

* delayed sampling clock
* The trim plates must not move until the sampling switches are fully off, and the first
* strobe must wait for the trim, so clks is delayed here by six long-channel inverters.
xchain0n clks_d1 clks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 for 0.18 ns a stage at tt (delay_inv.csv)
xchain0p clks_d1 clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ p at twice n
xchain1n clks_d2 clks_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as chain0
xchain1p clks_d2 clks_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain2n clks_d3 clks_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as chain0
xchain2p clks_d3 clks_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain3n clks_delayed clks_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as chain0, tap for the trim plates
xchain3p clks_delayed clks_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain4n clks_d5 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as chain0
xchain4p clks_d5 clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain5n clks_late clks_d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as chain0, tap for the strobe
xchain5p clks_late clks_d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim code inverters
xtinv0n trim_bar0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the code is static
xtinv0p trim_bar0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ p at twice n
xtinv1n trim_bar1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as tinv0
xtinv1p trim_bar1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv2n trim_bar2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as tinv0
xtinv2p trim_bar2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv3n trim_bar3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as tinv0
xtinv3p trim_bar3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv4n trim_bar4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as tinv0
xtinv4p trim_bar4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* plate select
* pick_pi = not(clks_delayed or not trimi) and pick_ni = not(clks_delayed or trimi), so every
* pick is low while tracking and the code reaches the plates at the delayed sampling edge.
xpickp0na pick_p0 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, minimum, each drives one plate driver
xpickp0nb pick_p0 trim_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickp0pa pickp0_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series PMOS at twice n
xpickp0pb pick_p0 trim_bar0 pickp0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn0na pick_n0 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickn0nb pick_n0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickn0pa pickn0_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn0pb pick_n0 trim0 pickn0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickp1na pick_p1 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickp1nb pick_p1 trim_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickp1pa pickp1_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickp1pb pick_p1 trim_bar1 pickp1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn1na pick_n1 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickn1nb pick_n1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickn1pa pickn1_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn1pb pick_n1 trim1 pickn1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickp2na pick_p2 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickp2nb pick_p2 trim_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickp2pa pickp2_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickp2pb pick_p2 trim_bar2 pickp2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn2na pick_n2 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickn2nb pick_n2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickn2pa pickn2_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn2pb pick_n2 trim2 pickn2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickp3na pick_p3 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickp3nb pick_p3 trim_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickp3pa pickp3_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickp3pb pick_p3 trim_bar3 pickp3_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn3na pick_n3 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickn3nb pick_n3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickn3pa pickn3_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn3pb pick_n3 trim3 pickn3_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickp4na pick_p4 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickp4nb pick_p4 trim_bar4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickp4pa pickp4_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickp4pb pick_p4 trim_bar4 pickp4_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn4na pick_n4 clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as pickp0
xpickn4nb pick_n4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpickn4pa pickn4_mid clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickn4pb pick_n4 trim4 pickn4_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpickfixn pick_fixed clks_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the always-switching unit
xpickfixp pick_fixed clks_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ p at twice n

* trim plate drivers, vref to vss
xdrvp0n plate_p0 pick_p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum into one unit
xdrvp0p plate_p0 pick_p0 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ p at twice n, source on vref
xdrvp1n plate_p1 pick_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum into 2 units
xdrvp1p plate_p1 pick_p1 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrvp2n plate_p2 pick_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum into 4 units
xdrvp2p plate_p2 pick_p2 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrvp3n plate_p3 pick_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ tau under 0.1 ns into 8 units
xdrvp3p plate_p3 pick_p3 vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp4n plate_p4 pick_p4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tau under 0.1 ns into 16 units
xdrvp4p plate_p4 pick_p4 vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn0n plate_n0 pick_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as drvp0
xdrvn0p plate_n0 pick_n0 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrvn1n plate_n1 pick_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as drvp1
xdrvn1p plate_n1 pick_n1 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrvn2n plate_n2 pick_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as drvp2
xdrvn2p plate_n2 pick_n2 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrvn3n plate_n3 pick_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as drvp3
xdrvn3p plate_n3 pick_n3 vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvn4n plate_n4 pick_n4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as drvp4
xdrvn4p plate_n4 pick_n4 vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvfixn plate_fixed pick_fixed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum into one unit
xdrvfixp plate_fixed pick_fixed vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim capacitors, 32 units of 5.25 fF on each input
xtrim inp inn plate_p0 plate_p1 plate_p2 plate_p3 plate_p4 plate_n0 plate_n1 plate_n2 plate_n3 plate_n4
+ plate_fixed vref trim_bank

* strobe, held off until the trim has settled
xclkinvn clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one NOR2 input
xclkinvp clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ p at twice n
xstrobena strobe clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ near-minimum drivers to save clock energy
xstrobenb strobe clks_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstrobepa strobe_mid clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series PMOS at twice n
xstrobepb strobe clks_late strobe_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobeinvn strobe_bar strobe vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ preamp tail and resets, about 6 fF
xstrobeinvp strobe_bar strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ p at twice n
xstrobelaten strobe_late strobe_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 holds the latch tail off while the integrating nodes leave ground
xstrobelatep strobe_late strobe_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ p at twice n

* preamplifier
xtail tail strobe_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the current, 1.4 ns decision at 0.6 V common mode against gain and noise
xinp intp inp tail vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 12 fingers of 3 um sharing their strips, 3.5 mV pair sigma, 5 mV comparator sigma over seeds (sim/comparator_offset.py)
xinn intn inn tail vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ as xinp
xrstp intp strobe_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clears the integrating node within the reset
xrstn intn strobe_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch
xpup latp intp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ holds the latch up until the preamp has integrated, long for matching
xpun latn intn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xxpp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ latch devices at L 0.3, the preamp's gain is only about 5 when they commit
xxpn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxnp latp latn latch_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ at 1/0.15 its mismatch alone gave 20 mV of offset
xxnn latn latp latch_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltail latch_tail strobe_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weaker than the pull-ups, so the latch waits for the preamp

* output drivers
xoutpn outp latn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ edge near 0.1 ns into the 24 fF of drawn outp and its gates
xoutpp outp latn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ p at twice n
xoutnn outn latp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as outp
xoutnp outn latp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends comparator
