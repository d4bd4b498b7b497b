* Bootstrapped NMOS sampling switch, typed out by scripts/gen_bootstrap_switch.py
.subckt bootstrap_switch vin vout clks vdd vss

* hold phase clock
xclkbarn clks_bar clks vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkbarp clks_bar clks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost capacitor, 300 fF, upper plate on the boosted node
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
cplate bottom vss 6f  $ met3 plate to substrate, 150 um2 at about 0.04 fF/um2

* recharge in hold
xchargebot bottom clks_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ refills the capacitor well within 250 ns
xchargetop top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost in track
xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate rise under 1 ns into about 30 fF
xfollow bottom gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgatedown pgate clks bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgateup pgate clks vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate discharge
* The device at the gate has its own gate at vdd, so that neither device of the stack
* sees more than vdd while the gate sits at vin + vdd.
xdischarge_top gate vdd discharge_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate falls in about 0.1 ns
xdischarge_bot discharge_mid clks_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch
xswitch vout gate vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 80 to 95 ohm over the input range, THD under -70 dBc
cwire_gate gate vss 2f  $ 20 um met1

.ends bootstrap_switch
