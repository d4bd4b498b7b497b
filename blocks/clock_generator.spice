* Clock generator of the asynchronous SAR core, typed out by scripts/gen_clock_generator.py
.subckt clock_generator clks outp outn rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 eoc clkc cmp clkr done vdd vss
* Logic devices are n 0.42 and p 0.84 at L 0.15 (minimum, p at twice n) unless noted.

* late copy of clks
* Only the falling edge is slow, so clkc stays low until the sampling switch has opened.
* The L 1.5 NMOS discharges the MIM capacitor, and an NMOS fall moves least over
* the corners in the NOR2 delay table, so t_first stays above 1.5 ns at ff_hot.
xmp1 clks_b clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 clks_b clks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slow pull-down, L 1.5, into about 66 fF
xmp2 clks_dly clks_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 clks_dly clks_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdly clks_dly vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xmp3 clks_late_b_p1 clks_dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp4 clks_late_b clks clks_late_b_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3 clks_late_b clks_dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 clks_late_b clks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5 clks_late clks_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn5 clks_late clks_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* resolved-output detect
xmp6 outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn6 outp_b outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp7 outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn7 outn_b outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8 setp_b cnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp9 setp_b outn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp10 setp_b outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn8 setp_b cnb setp_b_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn9 setp_b_n1 outn_b setp_b_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn10 setp_b_n2 outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp11 setn_b cpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp12 setn_b outp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp13 setn_b outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn11 setn_b cpb setn_b_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn12 setn_b_n1 outp_b setn_b_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn13 setn_b_n2 outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision latch
xmp14 cp setp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp15 cp cpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn14 cp setp_b cp_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn15 cp_n1 cpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp16 cpb cp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp17 cpb clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn16 cpb cp cpb_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn17 cpb_n1 clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp18 cn setn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp19 cn cnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn18 cn setn_b cn_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn19 cn_n1 cnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp20 cnb cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp21 cnb clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn20 cnb cn cnb_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn21 cnb_n1 clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp22 valid cpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp23 valid cnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn22 valid cpb valid_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn23 valid_n1 cnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cmp driver, double width for about 20 fF of flop inputs
xmp24 cmp cpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn24 cmp cpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* t_setup, four inverters, the last at double width for the 40 fF clkr net
xmp25 setup1 valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn25 setup1 valid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp26 setup2 setup1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn26 setup2 setup1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp27 setup3 setup2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn27 setup3 setup2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp28 clkr setup3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn28 clkr setup3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* one-shot
* The width comes from two copies of a unit, so w tracks 2 d at every corner. Their
* dummy gates are a little wider than a tap inverter to keep w above 2 d. Wire is 1 fF
* a node, as in the units.
xmp29 shot1a_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp30 shot1a clkr shot1a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn29 shot1a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn30 shot1a clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn31 vss shot1a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp31 vdd shot1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cshot1a shot1a vss 1f
xmp32 shot2_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp33 shot2 shot1a shot2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn32 shot2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn33 shot2 shot1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn34 vss shot2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp34 vdd shot2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cshot2 shot2 vss 1f
xmp35 shot3a_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp36 shot3a shot2 shot3a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn35 shot3a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn36 shot3a shot2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn37 vss shot3a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp37 vdd shot3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cshot3a shot3a vss 1f
xmp38 shot4_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp39 shot4 shot3a shot4_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn38 shot4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn39 shot4 shot3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn40 vss shot4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp40 vdd shot4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cshot4 shot4 vss 1f
xmp41 shot_b shot4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp42 shot_b clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn41 shot_b shot4 shot_b_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn42 shot_b_n1 clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp43 pulse_b shot_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp44 pulse_b clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn43 pulse_b shot_b pulse_b_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn44 pulse_b_n1 clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp45 pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn45 pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch clear
* The latch clears when the one-shot has ended and u1 has fallen again, that is when the
* trailing edge leaves u1, so cmp is held w + d past clkr. Clks holds it clear too.
xmp46 shot_late shot_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn46 shot_late shot_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AOI21
xmp47 clear_b_p clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp48 clear_b shot_late clear_b_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp49 clear_b u1_tap clear_b_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn47 clear_b clks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn48 clear_b shot_late clear_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn49 clear_b_n u1_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay units
* NOR2 stages at W 0.42 L 0.36 both devices, about 0.29 ns a stage into 5 fF at tt
* (NOR2 delay table), so d is about 0.6 ns. The first stage of each unit carries a
* replica of the tap inverter and its load, so that both stages see the same load.
* Every unit node has 1 fF of wire (10 um of met1 at 0.1 fF/um).

* unit u1, never reset
xmp50 u1a_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp51 u1a pulse u1a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn50 u1a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn51 u1a pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp52 u1a_tap u1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn52 u1a_tap u1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn53 vss u1a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp53 vdd u1a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu1a u1a vss 1f
xmp54 u1_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp55 u1 u1a u1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn54 u1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn55 u1 u1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu1 u1 vss 1f

* unit u2
xmp56 u2a_p1 rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp57 u2a u1 u2a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn56 u2a rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn57 u2a u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp58 u2a_tap u2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn58 u2a_tap u2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn59 vss u2a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp59 vdd u2a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu2a u2a vss 1f
xmp60 u2_p1 rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp61 u2 u2a u2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn60 u2 rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn61 u2 u2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu2 u2 vss 1f

* unit u3
xmp62 u3a_p1 rst3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp63 u3a u2 u3a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn62 u3a rst3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn63 u3a u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp64 u3a_tap u3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn64 u3a_tap u3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn65 vss u3a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp65 vdd u3a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu3a u3a vss 1f
xmp66 u3_p1 rst3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp67 u3 u3a u3_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn66 u3 rst3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn67 u3 u3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu3 u3 vss 1f

* unit u4
xmp68 u4a_p1 rst4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp69 u4a u3 u4a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn68 u4a rst4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn69 u4a u3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp70 u4a_tap u4a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn70 u4a_tap u4a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn71 vss u4a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp71 vdd u4a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu4a u4a vss 1f
xmp72 u4_p1 rst4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp73 u4 u4a u4_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn72 u4 rst4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn73 u4 u4a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu4 u4 vss 1f

* unit u5
xmp74 u5a_p1 rst5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp75 u5a u4 u5a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn74 u5a rst5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn75 u5a u4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp76 u5a_tap u5a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn76 u5a_tap u5a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn77 vss u5a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp77 vdd u5a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu5a u5a vss 1f
xmp78 u5_p1 rst5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp79 u5 u5a u5_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn78 u5 rst5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn79 u5 u5a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu5 u5 vss 1f

* unit u6
xmp80 u6a_p1 rst6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp81 u6a u5 u6a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn80 u6a rst6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn81 u6a u5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp82 u6a_tap u6a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn82 u6a_tap u6a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn83 vss u6a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp83 vdd u6a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu6a u6a vss 1f
xmp84 u6_p1 rst6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp85 u6 u6a u6_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn84 u6 rst6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn85 u6 u6a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu6 u6 vss 1f

* unit u7
xmp86 u7a_p1 rst7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp87 u7a u6 u7a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn86 u7a rst7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn87 u7a u6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp88 u7a_tap u7a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn88 u7a_tap u7a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn89 vss u7a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp89 vdd u7a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu7a u7a vss 1f
xmp90 u7_p1 rst7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp91 u7 u7a u7_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn90 u7 rst7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn91 u7 u7a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu7 u7 vss 1f

* unit u8
xmp92 u8a_p1 rst8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp93 u8a u7 u8a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn92 u8a rst8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn93 u8a u7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp94 u8a_tap u8a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn94 u8a_tap u8a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn95 vss u8a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp95 vdd u8a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu8a u8a vss 1f
xmp96 u8_p1 rst8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp97 u8 u8a u8_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn96 u8 rst8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn97 u8 u8a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu8 u8 vss 1f

* unit u9
xmp98 u9a_p1 rst9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp99 u9a u8 u9a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn98 u9a rst9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn99 u9a u8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp100 u9a_tap u9a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn100 u9a_tap u9a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn101 vss u9a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp101 vdd u9a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu9a u9a vss 1f
xmp102 u9_p1 rst9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp103 u9 u9a u9_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn102 u9 rst9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn103 u9 u9a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu9 u9 vss 1f

* unit u10
xmp104 u10a_p1 rst10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp105 u10a u9 u10a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn104 u10a rst10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn105 u10a u9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp106 u10a_tap u10a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn106 u10a_tap u10a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn107 vss u10a_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp107 vdd u10a_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu10a u10a vss 1f
xmp108 u10_p1 rst10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp109 u10 u10a u10_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn108 u10 rst10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn109 u10 u10a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cu10 u10 vss 1f
* next-unit dummy, so u10 sees the load of the others
xmn110 vss u10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp110 vdd u10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* busy OR
* Each unit output reaches the OR through a small tap inverter, whose input load does
* not depend on which other OR inputs are high.
xmp111 pulse_tap pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn111 pulse_tap pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp112 u1_tap u1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn112 u1_tap u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp113 u2_tap u2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn113 u2_tap u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp114 u3_tap u3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn114 u3_tap u3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp115 u4_tap u4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn115 u4_tap u4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp116 u5_tap u5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn116 u5_tap u5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp117 u6_tap u6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn117 u6_tap u6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp118 u7_tap u7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn118 u7_tap u7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp119 u8_tap u8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn119 u8_tap u8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp120 u9_tap u9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn120 u9_tap u9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp121 u10_tap u10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn121 u10_tap u10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* taps and NANDs at n 0.42 p 0.42, so each unit sees a small load
xmp122 busy_first pulse_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp123 busy_first u1_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp124 busy_first u2_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp125 busy_first u3_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn122 busy_first pulse_tap busy_first_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn123 busy_first_n1 u1_tap busy_first_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn124 busy_first_n2 u2_tap busy_first_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn125 busy_first_n3 u3_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp126 busy_second u4_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp127 busy_second u5_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp128 busy_second u6_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp129 busy_second u7_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn126 busy_second u4_tap busy_second_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn127 busy_second_n1 u5_tap busy_second_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn128 busy_second_n2 u6_tap busy_second_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn129 busy_second_n3 u7_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp130 busy_third u8_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp131 busy_third u9_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp132 busy_third u10_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn130 busy_third u8_tap busy_third_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn131 busy_third_n1 u9_tap busy_third_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn132 busy_third_n2 u10_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three PMOS in series at p 1.26
xmp133 idle_p1 busy_first vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp134 idle_p2 busy_second idle_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp135 idle busy_third idle_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn133 idle busy_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn134 idle busy_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn135 idle busy_third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp136 busy idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn136 busy idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clkc, last inverter at double width for the comparator clock
* three PMOS in series at p 1.26
xmp137 clkc_pre_p1 eoc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp138 clkc_pre_p2 busy clkc_pre_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp139 clkc_pre clks_late clkc_pre_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn137 clkc_pre eoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn138 clkc_pre busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn139 clkc_pre clks_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp140 clkc_b clkc_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn140 clkc_b clkc_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp141 clkc clkc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn141 clkc clkc_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* done
* Valid is in done's NOR as well, because eoc and busy both rise just after the tenth
* clkr and valid is high before either of them.
xmp142 eoc_b eoc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn142 eoc_b eoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp143 done_pre_p1 valid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp144 done_pre_p2 busy done_pre_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp145 done_pre eoc_b done_pre_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn143 done_pre valid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn144 done_pre busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn145 done_pre eoc_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp146 done_b done_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn146 done_b done_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp147 done done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn147 done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends clock_generator
