* bottom-plate drivers of one DAC side
.subckt dac_driver d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vss

* bit 8
xn8 b8 d8 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ tau 0.4 ns into 2.22 pF
xp8 b8 d8 vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tau 15 ns into 4.13 pF

* bit 7
xn7 b7 d7 vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.1455 as=1.1455 pd=8.48 ps=8.48 $ tau 0.4 ns into 1.59 pF
xp7 b7 d7 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tau 15 ns into 2.07 pF

* bit 6
xn6 b6 d6 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ tau 0.4 ns into 920 fF
xp6 b6 d6 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tau 15 ns into 1.04 pF

* bit 5
xn5 b5 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ tau 0.4 ns into 494 fF
xp5 b5 d5 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* bit 4
xn4 b4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ tau 0.4 ns into 259 fF
xp4 b4 d4 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* bit 3
xn3 b3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tau 0.4 ns into 136 fF
xp3 b3 d3 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* bit 2
xn2 b2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tau 0.4 ns into 73 fF
xp2 b2 d2 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* bit 1
xn1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tau 0.4 ns into 41 fF
xp1 b1 d1 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* bit 0
xn0 b0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tau 0.4 ns into 25 fF
xp0 b0 d0 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
.ends dac_driver
