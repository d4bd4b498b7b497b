# Bootstrap switch: bottom plate and gate discharge

## What failed

The design review (Review of the first landing, findings L1 and L2) found two overstresses in the
first bootstrap switch. At every rising clks edge the boost capacitor's bottom plate was pulled
below ground, and xpgatedown saw 2.24 to 2.41 V between gate and source. At every sampling edge
xdischarge_top conducted with up to 2.23 V across it.

We wrote benches/switch_stress.py to measure this. It drives both switches onto their arrays from
power-up through full-scale and over-range inputs (each side from -0.05 to 1.25 V) and reports the
largest voltage across any two terminals of any device, bodies included. On the first switch it
found more than the review had listed:

| Figure (switch_stress, first switch) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest device voltage | 2.92 V, xfollow g-b | 2.85 V, xfollow g-b | 2.98 V, xfollow g-b |
| Largest without the bodies | 2.36 V, xpgatedown g-s | 2.26 V, xpgatedown g-s | 2.43 V, xpgateup d-s |
| Bottom plate after a rising edge | -0.56 V | -0.55 V | -0.56 V |
| Gate to discharge_mid (xdischarge_top) | 2.20 V | 2.26 V | 2.12 V |

## Cause

At the rising edge xchargebot turned off before xfollow conducted. The capacitor then floated
with only about 25 fF to ground, so the charge that xpass moved into the gate pulled both plates
down by half a volt until xfollow caught the bottom plate.

At the sampling edge xdischarge_bot took discharge_mid to ground in 25 ps while the gate was still
at vin + vdd, so the whole boost appeared across xdischarge_top.

The bodies of xswitch, xfollow and xdischarge_top sat on vss while their gate or drain rose to
vin + vdd. Note also that any device from vdd (or from clks while it is high) to a node that
follows the input sees vdd + 0.05 V at the lowest over-range input. That is 1.94 V at 1.89 V,
so xpgatedown and xpgateup were at the limit even in steady tracking.

## Fix

The switch is now a hand-written netlist with these changes:

- The switch, the follower and the devices that drive pgate sit in an isolated p-well on the
  bottom plate, and xdischarge_top in its own p-well on discharge_mid, so no body sees more than
  the boost.
- xchargebot is driven from hold_low, a copy of clks_bar that falls 1.4 to 2.2 ns into tracking.
  It holds the bottom plate while the gate charges, and hands it to xfollow only then. Its gate
  stops a threshold below vdd, so it never sees vdd above a plate at -0.05 V.
- pgate is driven inside the boosted domain. xpgatedown and xpgateup form an inverter between
  the plates with the gate as input, so pgate follows the bottom plate while tracking. Two small
  capacitors kick the latch that this makes with xpass, one from clks to the gate and one from
  clks_bar to pgate. No device joins pgate to vdd any more.
- At the sampling edge the gate falls to the bottom plate through xgatedown, inside the boosted
  domain, and the plate is grounded only after the switch is off. xdischarge_top is a wide
  low-threshold follower with a narrow lower device, so discharge_mid stays within about 0.4 V of
  vdd while the gate is above vdd.

## Results

From `signoff sim signoff/sar_adc.toml switch_stress --corner X` and the same for sampling, run
one corner at a time on the schematic of this change:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest device voltage (limit 1.95 V) | 1.84 V, xclkbarn d-s | 1.76 V, xclkbarn d-s | 1.92 V, xpgatedown d-s |
| Bottom plate within 5 ns of a rising edge | -0.054 V | -0.058 V | -0.051 V |
| Bottom plate at the sampling edge | -0.14 V | -0.16 V | -0.13 V |
| Gate to discharge_mid (xdischarge_top) | 1.00 V | 1.07 V | 0.87 V |
| sampling sndr_db (was 86.5, 86.8, 86.7 dB) | 108.8 dB | 96.0 dB | 88.3 dB |

The lowest plate voltage after a rising edge is the input itself, which sits at -0.05 V there.
With the input at or above ground the plate stays within 11 mV of ground at that edge. The
largest figure at ff_hot is set by clks_bar and pgate overshooting vdd by about 30 mV, so little
margin is left at 1.89 V.

At the sampling edge with the input at -0.05 V the gate kick pulls the plate to -0.16 V for about
0.2 ns before the latch flips. That forward-biases the drain of xchargebot by at most 0.16 V,
which conducts nothing measurable.

sim/tb_bootstrap_switch.sp runs the switch alone at the crossing ff, 1.89 V, -20 C, where the
review saw the plate dip to -0.53 V. There the largest device voltage is 1.92 V (pgate to the
bottom plate), the lowest plate voltage is -0.12 V, and the on-resistance is 49 to 57 ohm from 0
to 1.2 V.

The lower boost (about 0.75 vdd, against 0.9 vdd before, because of the gate kick capacitor)
costs some on-resistance. In copies of the same deck at tt and at ss, 1.71 V, -20 C it is 86 to
103 ohm and 89 to 113 ohm, where the first switch gave 79 to 94 ohm at tt in the previous version
of the deck. Behind 500 ohm onto 7.7 pF that is a 4.7 ns time constant, 53 of them in the 250 ns
of tracking. Tracking also starts 2.3 to 3.8 ns after the rising edge now, once the plate is
released. The deck's supply power rose from 0.22 to 0.89 uW for one switch at tt, mostly the
kick and delay capacitors.

The switch opens 0.1 to 0.35 ns after the sampling edge, later for low inputs, where the gate
has further to fall to the plate. A copy of the switch_stress deck at ff_hot that also saved the
comparator's clks_delayed put the trim move 0.75 ns after the edge, so the switch is open before
the trim plates move.
