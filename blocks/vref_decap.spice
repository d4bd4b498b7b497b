* vref decoupling, nfet gate capacitance
.subckt vref_decap vref vss
* 28 gates of 100 x 5 um, 3.87 pF each at 1.2 V; L = 5 um keeps the channel's own RC near 0.1 ns
xcap0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap5 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap6 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap7 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap8 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap9 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap10 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap11 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap12 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap13 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap14 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap15 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap16 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap17 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap18 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap19 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap20 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap21 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap22 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap23 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap24 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap25 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap26 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xcap27 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
.ends vref_decap
