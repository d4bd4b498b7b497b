gm/ID sweep of sky130_fd_pr__pfet_01v8, |VDS| = 0.9 V, tt 27 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

vd0 d0 0 0.9
xpfet0 d0 g vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd1 d1 0 0.9
xpfet1 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd2 d2 0 0.9
xpfet2 d2 g vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd3 d3 0 0.9
xpfet3 d3 g vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdd vdd 0 1.8
vg g 0 0
.save @m.xpfet0.msky130_fd_pr__pfet_01v8[gm] @m.xpfet0.msky130_fd_pr__pfet_01v8[id] @m.xpfet0.msky130_fd_pr__pfet_01v8[gds] @m.xpfet0.msky130_fd_pr__pfet_01v8[vdsat] @m.xpfet1.msky130_fd_pr__pfet_01v8[gm] @m.xpfet1.msky130_fd_pr__pfet_01v8[id] @m.xpfet1.msky130_fd_pr__pfet_01v8[gds] @m.xpfet1.msky130_fd_pr__pfet_01v8[vdsat] @m.xpfet2.msky130_fd_pr__pfet_01v8[gm] @m.xpfet2.msky130_fd_pr__pfet_01v8[id] @m.xpfet2.msky130_fd_pr__pfet_01v8[gds] @m.xpfet2.msky130_fd_pr__pfet_01v8[vdsat] @m.xpfet3.msky130_fd_pr__pfet_01v8[gm] @m.xpfet3.msky130_fd_pr__pfet_01v8[id] @m.xpfet3.msky130_fd_pr__pfet_01v8[gds] @m.xpfet3.msky130_fd_pr__pfet_01v8[vdsat]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 1.8 0.01
wrdata gmid_pfet.txt @m.xpfet0.msky130_fd_pr__pfet_01v8[gm] @m.xpfet0.msky130_fd_pr__pfet_01v8[id] @m.xpfet0.msky130_fd_pr__pfet_01v8[gds] @m.xpfet0.msky130_fd_pr__pfet_01v8[vdsat] @m.xpfet1.msky130_fd_pr__pfet_01v8[gm] @m.xpfet1.msky130_fd_pr__pfet_01v8[id] @m.xpfet1.msky130_fd_pr__pfet_01v8[gds] @m.xpfet1.msky130_fd_pr__pfet_01v8[vdsat] @m.xpfet2.msky130_fd_pr__pfet_01v8[gm] @m.xpfet2.msky130_fd_pr__pfet_01v8[id] @m.xpfet2.msky130_fd_pr__pfet_01v8[gds] @m.xpfet2.msky130_fd_pr__pfet_01v8[vdsat] @m.xpfet3.msky130_fd_pr__pfet_01v8[gm] @m.xpfet3.msky130_fd_pr__pfet_01v8[id] @m.xpfet3.msky130_fd_pr__pfet_01v8[gds] @m.xpfet3.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
