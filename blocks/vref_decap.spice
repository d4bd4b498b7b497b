* vref decoupling, nfet gate capacitance
.subckt vref_decap vref vss
* 28 gates of 100 x 5 um make 108 pF at 1.2 V. The 5 um length keeps each channel's own RC near 0.1 ns.
xcap0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap5 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap6 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap7 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap8 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap9 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap10 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap11 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap12 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap13 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap14 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap15 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap16 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap17 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap18 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap19 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap20 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap21 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap22 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap23 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap24 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap25 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap26 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
xcap27 vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58 $ 3.87 pF at 1.2 V, AC sweep at tt
.ends vref_decap
