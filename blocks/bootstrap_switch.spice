* Bootstrapped NMOS sampling switch
.subckt bootstrap_switch vin vout clks vdd vss

* The boosted devices (switch, follower, pgate pull-down, gate release) sit in one isolated
* p-well on the bottom plate, and the discharge follower in its own p-well on discharge_mid,
* both inside a deep n-well tied to vdd. No body then sees vin + vdd.

* hold phase clock
xclkbarn clks_bar clks vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 40 fF of load, 0.1 ns edges
xclkbarp clks_bar clks vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS for equal edges
xclkbarcapn vss clks_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the Miller overshoot of clks_bar near 30 mV at 1.89 V
xclkbarcapp vdd clks_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same near vdd, where the NMOS capacitor is weak

* late copies of the clock
* clks_late falls about 0.1 ns after clks_bar rises and rises over 1 to 2 ns, so hold stays
* high into the tracking phase and keeps the bottom plate grounded while the gate charges.
xlaten clks_late clks_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold rises 0.3 to 0.6 ns after the sampling edge
xlatep clks_late clks_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up sets the 1.4 to 2.2 ns window
xlatecapn vss clks_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 35 fF above threshold
xlatecapp vdd clks_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps clks_late from dipping below ground at the clks_bar edge
xholdn hold clks_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the 10 fF gate of xchargebot through xholdlimit
xholdp hold clks_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS
xholdlimit hold vdd hold_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold_low stops a threshold below vdd, so xchargebot never sees vdd + 0.05 V

* boost capacitor, 300 fF, upper plate on the boosted node
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ gate about 0.75 vdd above vin after sharing with about 100 fF on the gate
cplate bottom vss 6f  $ met3 plate to substrate, 150 um2 at about 0.04 fF/um2

* recharge in hold
xchargebot bottom hold_low vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ plate within 20 mV of ground while the gate charges, with 1.0 to 1.45 V of gate drive
xchargetop top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ refills the capacitor well within 250 ns

* boost in track
* xpgatedown and xpgateup form an inverter between the plates, so pgate is the bottom plate
* while the gate is high and the upper plate while it is low. With xpass they make a latch
* that the two kick capacitors set and clear at the clks edges.
xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate boosted 1 to 2 ns after the edge, weak enough for the gate kick to flip the latch
xfollow bottom gate vin bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate within 50 mV of vin 3.8 ns after the edge at ss_cold
xpgatedown pgate gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pgate follows the bottom plate as vin moves
xpgateup pgate gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the kicks overcome it at the rising edge
xpgatekick pgate clks_bar sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 9 fF, about twice the rest of pgate
xgatekick gate clks sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 53 fF, about half of the gate node

* gate discharge
* The gate falls to the bottom plate through xgatedown, and the plate is grounded only once
* the switch is off. The path to ground helps at the edge and holds the gate in hold.
xgatedown gate pgate bottom bottom sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ keeps the gate within about 0.1 V of the plate against xdischarge_bot
xdischarge_top gate vdd discharge_mid discharge_mid sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide low-threshold follower at 250 uA keeps its Vds under 1.1 V
xdischarge_bot discharge_mid clks_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ sets the 250 uA

* switch
xswitch vout gate vin bottom sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 85 to 115 ohm from 0 to 1.2 V at tt and ss_cold
cwire_gate gate vss 2f  $ 20 um met1

* well junctions, at about 0.38 fF/um2 and 0.37 fF/um of p-well to deep n-well
cwell_bottom bottom vdd 25f  $ 12 x 4 um p-well under the switch, follower and pgate devices
cwell_mid discharge_mid vdd 5f  $ 3 x 2.5 um p-well
cdeepwell vdd vss 60f  $ 20 x 8 um deep n-well to substrate

.ends bootstrap_switch
