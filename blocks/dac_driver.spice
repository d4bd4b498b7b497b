* bottom-plate drivers of one DAC side
.subckt dac_driver d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vss
* Pull-ups and pull-downs both get R = 0.4 ns / (bit cap + plate parasitic), because the pull-ups
* of the bits still at vref carry the array's return current whenever another bit switches.
* Triode resistance from our own sweep at tt: nfet 827 ohm um at L 0.15, pfet 7.46 kohm um at Vsg 1.2 V.
* The nfets of bits 4 to 6 sit 10 to 25% wider than that figure gives, to make up for the slewing start.

* bit 8, 4.13 pF
xn8 b8 d8 vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ 97 ohm into 4.13 pF
xp8_0 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 97 ohm into 4.13 pF, finger 1 of 8
xp8_1 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 97 ohm into 4.13 pF, finger 2 of 8
xp8_2 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 97 ohm into 4.13 pF, finger 3 of 8
xp8_3 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 97 ohm into 4.13 pF, finger 4 of 8
xp8_4 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 97 ohm into 4.13 pF, finger 5 of 8
xp8_5 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 97 ohm into 4.13 pF, finger 6 of 8
xp8_6 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 97 ohm into 4.13 pF, finger 7 of 8
xp8_7 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 97 ohm into 4.13 pF, finger 8 of 8

* bit 7, 2.07 pF
xn7 b7 d7 vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ 193 ohm into 2.07 pF
xp7_0 b7 d7 vref vref sky130_fd_pr__pfet_01v8 w=9.65 l=0.15 ad=2.7985 as=2.7985 pd=19.88 ps=19.88 $ 193 ohm into 2.07 pF, finger 1 of 4
xp7_1 b7 d7 vref vref sky130_fd_pr__pfet_01v8 w=9.65 l=0.15 ad=2.7985 as=2.7985 pd=19.88 ps=19.88 $ 193 ohm into 2.07 pF, finger 2 of 4
xp7_2 b7 d7 vref vref sky130_fd_pr__pfet_01v8 w=9.65 l=0.15 ad=2.7985 as=2.7985 pd=19.88 ps=19.88 $ 193 ohm into 2.07 pF, finger 3 of 4
xp7_3 b7 d7 vref vref sky130_fd_pr__pfet_01v8 w=9.65 l=0.15 ad=2.7985 as=2.7985 pd=19.88 ps=19.88 $ 193 ohm into 2.07 pF, finger 4 of 4

* bit 6, 1.04 pF
xn6 b6 d6 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 385 ohm into 1.04 pF
xp6_0 b6 d6 vref vref sky130_fd_pr__pfet_01v8 w=9.7 l=0.15 ad=2.813 as=2.813 pd=19.98 ps=19.98 $ 385 ohm into 1.04 pF, finger 1 of 2
xp6_1 b6 d6 vref vref sky130_fd_pr__pfet_01v8 w=9.7 l=0.15 ad=2.813 as=2.813 pd=19.98 ps=19.98 $ 385 ohm into 1.04 pF, finger 2 of 2

* bit 5, 524 fF
xn5 b5 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 763 ohm into 524 fF
xp5 b5 d5 vref vref sky130_fd_pr__pfet_01v8 w=9.8 l=0.15 ad=2.842 as=2.842 pd=20.18 ps=20.18 $ 763 ohm into 524 fF

* bit 4, 266 fF
xn4 b4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ 1.5 kohm into 266 fF
xp4 b4 d4 vref vref sky130_fd_pr__pfet_01v8 w=4.96 l=0.15 ad=1.4384 as=1.4384 pd=10.5 ps=10.5 $ 1.5 kohm into 266 fF

* bit 3, 137 fF
xn3 b3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near 2.9 kohm into 137 fF, minimum width so L sets it
xp3 b3 d3 vref vref sky130_fd_pr__pfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ 2.9 kohm into 137 fF

* bit 2, 73 fF
xn2 b2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near 5.5 kohm into 73 fF, minimum width so L sets it
xp2 b2 d2 vref vref sky130_fd_pr__pfet_01v8 w=1.36 l=0.15 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 $ 5.5 kohm into 73 fF

* bit 1, 41 fF
xn1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near 9.8 kohm into 41 fF, minimum width so L sets it
xp1 b1 d1 vref vref sky130_fd_pr__pfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 $ 9.8 kohm into 41 fF

* bit 0, 25 fF
xn0 b0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near 16 kohm into 25 fF, minimum width so L sets it
xp0 b0 d0 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device, 17.8 kohm into 25 fF
.ends dac_driver
