* Clock generator: decision latch, one-shot, delay units u1 to u10 and busy OR
.subckt clock_generator clks outp outn rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 eoc clkc cmp clkr done vdd vss

* late copy of clks, falls about 2 ns after clks (long-channel NMOS into a MIM capacitor, delay_nor2 fall tracks within 10% ff to tt at L 1)
xmp1 clks_b clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 clks_b clks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 clks_dly clks_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 clks_dly clks_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdly clks_dly vss sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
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

* cmp driver, 20 fF of sar_logic flops
xmp24 cmp cpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn24 cmp cpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* t_setup, four inverters, the last drives clkr (40 fF)
xmp25 setup1 valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn25 setup1 valid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp26 setup2 setup1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn26 setup2 setup1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp27 setup3 setup2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn27 setup3 setup2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp28 clkr setup3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn28 clkr setup3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* one-shot, width set by two unit copies so that w tracks 2 d
xmp29 shot1a_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp30 shot1a clkr shot1a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn29 shot1a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn30 shot1a clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn31 vss shot1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp31 vdd shot1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp32 shot2_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp33 shot2 shot1a shot2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn32 shot2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn33 shot2 shot1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp34 shot3a_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp35 shot3a shot2 shot3a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn34 shot3a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn35 shot3a shot2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn36 vss shot3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp36 vdd shot3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp37 shot4_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp38 shot4 shot3a shot4_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn37 shot4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn38 shot4 shot3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp39 shot_b shot4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp40 shot_b clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn39 shot_b shot4 shot_b_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn40 shot_b_n1 clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp41 pulse_b shot_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp42 pulse_b clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn41 pulse_b shot_b pulse_b_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn42 pulse_b_n1 clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp43 pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn43 pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch clear, one unit copy after the one-shot's delayed edge, falls as soon as clkr falls
xmp44 shot_late shot_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn44 shot_late shot_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp45 clear1a_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp46 clear1a shot_late clear1a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn45 clear1a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn46 clear1a shot_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn47 vss clear1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp47 vdd clear1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp48 clear2_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp49 clear2 clear1a clear2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn48 clear2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn49 clear2 clear1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clear_b = not(clks or (shot_late and clear2)), an AOI21
xmp50 clear_b_p clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp51 clear_b shot_late clear_b_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp52 clear_b clear2 clear_b_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn50 clear_b clks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn51 clear_b shot_late clear_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn52 clear_b_n clear2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u1, never reset
xmp53 u1a_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp54 u1a pulse u1a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn53 u1a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn54 u1a pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn55 vss u1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp55 vdd u1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp56 u1_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp57 u1 u1a u1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn56 u1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn57 u1 u1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u2
xmp58 u2a_p1 rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp59 u2a u1 u2a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn58 u2a rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn59 u2a u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn60 vss u2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp60 vdd u2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp61 u2_p1 rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp62 u2 u2a u2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn61 u2 rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn62 u2 u2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u3
xmp63 u3a_p1 rst3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp64 u3a u2 u3a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn63 u3a rst3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn64 u3a u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn65 vss u3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp65 vdd u3a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp66 u3_p1 rst3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp67 u3 u3a u3_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn66 u3 rst3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn67 u3 u3a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u4
xmp68 u4a_p1 rst4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp69 u4a u3 u4a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn68 u4a rst4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn69 u4a u3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn70 vss u4a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp70 vdd u4a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp71 u4_p1 rst4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp72 u4 u4a u4_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn71 u4 rst4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn72 u4 u4a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u5
xmp73 u5a_p1 rst5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp74 u5a u4 u5a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn73 u5a rst5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn74 u5a u4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn75 vss u5a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp75 vdd u5a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp76 u5_p1 rst5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp77 u5 u5a u5_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn76 u5 rst5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn77 u5 u5a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u6
xmp78 u6a_p1 rst6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp79 u6a u5 u6a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn78 u6a rst6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn79 u6a u5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn80 vss u6a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp80 vdd u6a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp81 u6_p1 rst6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp82 u6 u6a u6_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn81 u6 rst6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn82 u6 u6a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u7
xmp83 u7a_p1 rst7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp84 u7a u6 u7a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn83 u7a rst7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn84 u7a u6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn85 vss u7a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp85 vdd u7a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp86 u7_p1 rst7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp87 u7 u7a u7_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn86 u7 rst7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn87 u7 u7a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u8
xmp88 u8a_p1 rst8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp89 u8a u7 u8a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn88 u8a rst8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn89 u8a u7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn90 vss u8a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp90 vdd u8a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp91 u8_p1 rst8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp92 u8 u8a u8_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn91 u8 rst8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn92 u8 u8a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u9
xmp93 u9a_p1 rst9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp94 u9a u8 u9a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn93 u9a rst9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn94 u9a u8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn95 vss u9a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp95 vdd u9a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp96 u9_p1 rst9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp97 u9 u9a u9_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn96 u9 rst9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn97 u9 u9a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit u10
xmp98 u10a_p1 rst10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp99 u10a u9 u10a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn98 u10a rst10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn99 u10a u9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn100 vss u10a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp100 vdd u10a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp101 u10_p1 rst10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp102 u10 u10a u10_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn101 u10 rst10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn102 u10 u10a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stands in for the next unit's input, so u10 sees the load of the others
xmn103 vss u10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp103 vdd u10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* busy OR
xmp104 busy_a_p1 pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp105 busy_a_p2 u1 busy_a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp106 busy_a_p3 u2 busy_a_p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp107 busy_a u3 busy_a_p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn104 busy_a pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn105 busy_a u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn106 busy_a u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn107 busy_a u3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp108 busy_b_p1 u4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp109 busy_b_p2 u5 busy_b_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp110 busy_b_p3 u6 busy_b_p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp111 busy_b u7 busy_b_p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn108 busy_b u4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn109 busy_b u5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn110 busy_b u6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn111 busy_b u7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp112 busy_c_p1 u8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp113 busy_c_p2 u9 busy_c_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp114 busy_c u10 busy_c_p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn112 busy_c u8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn113 busy_c u9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn114 busy_c u10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp115 busy busy_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp116 busy busy_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp117 busy busy_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn115 busy busy_a busy_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn116 busy_n1 busy_b busy_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn117 busy_n2 busy_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clkc, 30 fF comparator clock
xmp118 clkc_pre_p1 eoc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp119 clkc_pre_p2 busy clkc_pre_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp120 clkc_pre clks_late clkc_pre_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn118 clkc_pre eoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn119 clkc_pre busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn120 clkc_pre clks_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp121 clkc_b clkc_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn121 clkc_b clkc_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp122 clkc clkc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn122 clkc clkc_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Valid is in done's OR as well, because eoc and busy both rise just after the tenth
* clkr and valid is already high then.
xmp123 eoc_b eoc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn123 eoc_b eoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp124 done_b_pre_p1 valid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp125 done_b_pre_p2 busy done_b_pre_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp126 done_b_pre eoc_b done_b_pre_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn124 done_b_pre valid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn125 done_b_pre busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn126 done_b_pre eoc_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp127 done_b done_b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn127 done_b done_b_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp128 done done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn128 done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends clock_generator
