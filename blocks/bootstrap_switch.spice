* Bootstrapped NMOS sampling switch
.subckt bootstrap_switch vin vout clks vdd vss

* The boosted devices (switch, follower, pgate pull-down, gate release) sit in one isolated
* p-well on the bottom plate, the discharge follower in its own p-well on discharge_mid and the
* set cascode in one on set_mid, all inside a deep n-well tied to vdd. No body then sees vin + vdd.

* hold phase clock
xclkbarn clks_bar clks vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 40 fF of load, 0.1 ns edges
xclkbarp clks_bar clks vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS for equal edges
xclkbarcapn vss clks_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the Miller overshoot of clks_bar near 30 mV at 1.89 V
xclkbarcapp vdd clks_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same near vdd, where the NMOS capacitor is weak

* tracking clock for the set path
* The set path takes its clock from clks_bar rather than from the pin, so that it is off before
* hold rises at the sampling edge however slowly clks falls.
xclkbufn clks_buf clks_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives only xsetclock, falls 0.07 to 0.14 ns after clks_bar rises and 0.2 to 0.35 ns before hold
xclkbufp clks_buf clks_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
xclkbufcap vss clks_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 8 fF, holds the Miller overshoot of clks_buf near 20 mV at 1.89 V

* late copies of the clock
* clks_late falls about 0.1 ns after clks_bar rises and rises over 1.5 to 2.5 ns, so hold stays
* high into the tracking phase, keeps the bottom plate grounded while the gate charges and
* enables the set path.
xlaten clks_late clks_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold rises 0.3 to 0.6 ns after the sampling edge
xlatep clks_late clks_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, hold falls 1.7 to 2.6 ns after clks rises; at l=0.5 the set ran out of time at fs, 1.71 V, -20 C with 5 ns edges and 60 fF more on the gate
xlatecapn vss clks_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 35 fF above threshold
xlatecapp vdd clks_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps clks_late from dipping below ground at the clks_bar edge
xholdn hold clks_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the 10 fF gate of xchargebot through xholdlimit
xholdp hold clks_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS
xholdlimit hold vdd hold_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold_low stops a threshold below vdd, so xchargebot never sees vdd + 0.05 V

* boost capacitor, 346 fF, upper plate on the boosted node
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=13 l=13  $ up from 12.1 um so that the wire and set-path loads cost no on-resistance
cplate bottom vss 7f  $ met3 plate to substrate, 170 um2 at about 0.04 fF/um2

* recharge in hold
xchargebot bottom hold_low vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ plate within 20 mV of ground while the gate charges, with 1.0 to 1.45 V of gate drive
xchargetop top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ refills the capacitor within 250 ns; at 105 C its leakage also tops up the gate at low inputs, and w=2 keeps that with the larger capacitor

* boost in track
* xpgatedown and xpgateup form an inverter between the plates, so pgate is the bottom plate
* while the gate is high and the upper plate while it is low. With xpass they make a latch.
* The set path below sets it at every rising edge and the discharge path clears it in hold,
* both statically. The kick capacitors only speed up the edges.
xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate at 1.56 V when hold falls at ss_cold; wider would hold the gate up longer at the sampling edge
xfollow bottom gate vin bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate within 50 mV of vin 4 ns after the edge at ss_cold
xpgatedown pgate gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pgate follows the bottom plate as vin moves
xpgateup pgate gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the set path overcomes it at the rising edge
xpgatekick pgate clks_bar sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 9 fF; at 14 fF pgate overshoots to 2.07 V above the plate at sf, 1.89 V, -20 C
xgatekick gate clks sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 53 fF, starts the gate down at the pin's edge, before clks_bar flips the latch
cwire_pgate pgate vss 2.5f  $ 25 um of met1 at 0.1 fF/um to the n-well devices, xgatedown, the set cascode and the kick capacitor

* static set
* While hold is still high early in tracking, clks_buf and hold together pull pgate to ground,
* where xchargebot holds the bottom plate, so the latch is set whatever the clks edge and the
* kicks. The cascode's gate sits at about 1.1 V. pgate follows the upper plate (up to 2.7 V) at
* the sampling edge and the input (down to -0.05 V) in tracking, so vdd on that gate would see
* 1.94 V and ground 2.7 V.
xsetcascode pgate set_bias set_mid set_mid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ with the two below, pgate under 0.1 V 0.4 to 0.7 ns after clks rises; at w=0.42 it failed at ss_cold with 3 ns edges and the extra loads
xsethold set_mid hold set_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the cascode
xsetclock set_low clks_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the cascode
xbiastop vdd vdd set_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ three equal diodes, set_bias 1.04 V at ss_cold to 1.15 V at ff_hot; long for 0.5 to 63 nA
xbiasmid set_bias set_bias bias_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xbiastop
xbiasbot bias_mid bias_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xbiastop
xbiascap vss set_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 16 fF, holds set_bias within 50 mV as pgate jumps

* gate discharge
* The gate falls to the bottom plate through xgatedown, and the plate is grounded only once
* the switch is off. The path to ground helps at the edge and holds the gate in hold.
xgatedown gate pgate bottom bottom sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ keeps the gate within about 0.1 V of the plate against xdischarge_bot
xdischarge_top gate vdd discharge_mid discharge_mid sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide low-threshold follower at 250 uA keeps its Vds under 1.1 V
xdischarge_bot discharge_mid clks_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ sets the 250 uA

* switch
xswitch vout gate vin bottom sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 85 to 106 ohm from 0 to 1.2 V at tt and ss_cold
cwire_gate gate vss 5f  $ 50 um of met1 and met2 at 0.1 fF/um across the p-well to the n-well devices, xdischarge_top and the kick capacitor

* well junctions, at about 0.38 fF/um2 and 0.37 fF/um of p-well to deep n-well
cwell_bottom bottom vdd 25f  $ 12 x 4 um p-well under the switch, follower and pgate devices
cwell_mid discharge_mid vdd 5f  $ 3 x 2.5 um p-well
cwell_set set_mid vdd 5f  $ 2.5 x 2 um p-well
cdeepwell vdd vss 67f  $ 22 x 8 um deep n-well to substrate

.ends bootstrap_switch
