gm/ID sweep of sky130_fd_pr__nfet_01v8, |VDS| = 0.9 V, tt 27 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

vd0 d0 0 0.9
xnfet0 d0 g 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd1 d1 0 0.9
xnfet1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd2 d2 0 0.9
xnfet2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd3 d3 0 0.9
xnfet3 d3 g 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdd vdd 0 1.8
vg g 0 0
.save @m.xnfet0.msky130_fd_pr__nfet_01v8[gm] @m.xnfet0.msky130_fd_pr__nfet_01v8[id] @m.xnfet0.msky130_fd_pr__nfet_01v8[gds] @m.xnfet0.msky130_fd_pr__nfet_01v8[vdsat] @m.xnfet1.msky130_fd_pr__nfet_01v8[gm] @m.xnfet1.msky130_fd_pr__nfet_01v8[id] @m.xnfet1.msky130_fd_pr__nfet_01v8[gds] @m.xnfet1.msky130_fd_pr__nfet_01v8[vdsat] @m.xnfet2.msky130_fd_pr__nfet_01v8[gm] @m.xnfet2.msky130_fd_pr__nfet_01v8[id] @m.xnfet2.msky130_fd_pr__nfet_01v8[gds] @m.xnfet2.msky130_fd_pr__nfet_01v8[vdsat] @m.xnfet3.msky130_fd_pr__nfet_01v8[gm] @m.xnfet3.msky130_fd_pr__nfet_01v8[id] @m.xnfet3.msky130_fd_pr__nfet_01v8[gds] @m.xnfet3.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 1.8 0.01
wrdata gmid_nfet.txt @m.xnfet0.msky130_fd_pr__nfet_01v8[gm] @m.xnfet0.msky130_fd_pr__nfet_01v8[id] @m.xnfet0.msky130_fd_pr__nfet_01v8[gds] @m.xnfet0.msky130_fd_pr__nfet_01v8[vdsat] @m.xnfet1.msky130_fd_pr__nfet_01v8[gm] @m.xnfet1.msky130_fd_pr__nfet_01v8[id] @m.xnfet1.msky130_fd_pr__nfet_01v8[gds] @m.xnfet1.msky130_fd_pr__nfet_01v8[vdsat] @m.xnfet2.msky130_fd_pr__nfet_01v8[gm] @m.xnfet2.msky130_fd_pr__nfet_01v8[id] @m.xnfet2.msky130_fd_pr__nfet_01v8[gds] @m.xnfet2.msky130_fd_pr__nfet_01v8[vdsat] @m.xnfet3.msky130_fd_pr__nfet_01v8[gm] @m.xnfet3.msky130_fd_pr__nfet_01v8[id] @m.xnfet3.msky130_fd_pr__nfet_01v8[gds] @m.xnfet3.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
