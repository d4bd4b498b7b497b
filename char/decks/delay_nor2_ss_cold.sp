Delay and energy of a minimum-width NOR2 (signal, rst low), ss_cold
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp -20
vdd vdd 0 1.71
vss vss 0 0
vsrc src 0 pulse(0 1.71 2n 0.2n 0.2n 19.8n 40.0n)

* L = 0.15 um, load 1 fF
rc0_0 src inc0_0 50
xdrvc0_0pr drvc0_0_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_0ps ac0_0 inc0_0 drvc0_0_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_0ns ac0_0 inc0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_0nr ac0_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc0_0 vdutc0_0 0 1.71
xdutc0_0pr dutc0_0_mid vss vdutc0_0 vdutc0_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_0ps yc0_0 ac0_0 dutc0_0_mid vdutc0_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_0ns yc0_0 ac0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_0nr yc0_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc0_0 yc0_0 vss 1f

* L = 0.15 um, load 3 fF
rc0_1 src inc0_1 50
xdrvc0_1pr drvc0_1_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_1ps ac0_1 inc0_1 drvc0_1_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_1ns ac0_1 inc0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_1nr ac0_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc0_1 vdutc0_1 0 1.71
xdutc0_1pr dutc0_1_mid vss vdutc0_1 vdutc0_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_1ps yc0_1 ac0_1 dutc0_1_mid vdutc0_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_1ns yc0_1 ac0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_1nr yc0_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc0_1 yc0_1 vss 3f

* L = 0.15 um, load 10 fF
rc0_2 src inc0_2 50
xdrvc0_2pr drvc0_2_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_2ps ac0_2 inc0_2 drvc0_2_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_2ns ac0_2 inc0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_2nr ac0_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc0_2 vdutc0_2 0 1.71
xdutc0_2pr dutc0_2_mid vss vdutc0_2 vdutc0_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_2ps yc0_2 ac0_2 dutc0_2_mid vdutc0_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_2ns yc0_2 ac0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_2nr yc0_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc0_2 yc0_2 vss 10f

* L = 0.15 um, load 30 fF
rc0_3 src inc0_3 50
xdrvc0_3pr drvc0_3_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_3ps ac0_3 inc0_3 drvc0_3_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_3ns ac0_3 inc0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc0_3nr ac0_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc0_3 vdutc0_3 0 1.71
xdutc0_3pr dutc0_3_mid vss vdutc0_3 vdutc0_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_3ps yc0_3 ac0_3 dutc0_3_mid vdutc0_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_3ns yc0_3 ac0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc0_3nr yc0_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc0_3 yc0_3 vss 30f

* L = 0.3 um, load 1 fF
rc1_0 src inc1_0 50
xdrvc1_0pr drvc1_0_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_0ps ac1_0 inc1_0 drvc1_0_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_0ns ac1_0 inc1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_0nr ac1_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc1_0 vdutc1_0 0 1.71
xdutc1_0pr dutc1_0_mid vss vdutc1_0 vdutc1_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_0ps yc1_0 ac1_0 dutc1_0_mid vdutc1_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_0ns yc1_0 ac1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_0nr yc1_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc1_0 yc1_0 vss 1f

* L = 0.3 um, load 3 fF
rc1_1 src inc1_1 50
xdrvc1_1pr drvc1_1_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_1ps ac1_1 inc1_1 drvc1_1_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_1ns ac1_1 inc1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_1nr ac1_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc1_1 vdutc1_1 0 1.71
xdutc1_1pr dutc1_1_mid vss vdutc1_1 vdutc1_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_1ps yc1_1 ac1_1 dutc1_1_mid vdutc1_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_1ns yc1_1 ac1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_1nr yc1_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc1_1 yc1_1 vss 3f

* L = 0.3 um, load 10 fF
rc1_2 src inc1_2 50
xdrvc1_2pr drvc1_2_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_2ps ac1_2 inc1_2 drvc1_2_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_2ns ac1_2 inc1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_2nr ac1_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc1_2 vdutc1_2 0 1.71
xdutc1_2pr dutc1_2_mid vss vdutc1_2 vdutc1_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_2ps yc1_2 ac1_2 dutc1_2_mid vdutc1_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_2ns yc1_2 ac1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_2nr yc1_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc1_2 yc1_2 vss 10f

* L = 0.3 um, load 30 fF
rc1_3 src inc1_3 50
xdrvc1_3pr drvc1_3_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_3ps ac1_3 inc1_3 drvc1_3_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_3ns ac1_3 inc1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc1_3nr ac1_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc1_3 vdutc1_3 0 1.71
xdutc1_3pr dutc1_3_mid vss vdutc1_3 vdutc1_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_3ps yc1_3 ac1_3 dutc1_3_mid vdutc1_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_3ns yc1_3 ac1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc1_3nr yc1_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc1_3 yc1_3 vss 30f

* L = 0.5 um, load 1 fF
rc2_0 src inc2_0 50
xdrvc2_0pr drvc2_0_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_0ps ac2_0 inc2_0 drvc2_0_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_0ns ac2_0 inc2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_0nr ac2_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc2_0 vdutc2_0 0 1.71
xdutc2_0pr dutc2_0_mid vss vdutc2_0 vdutc2_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_0ps yc2_0 ac2_0 dutc2_0_mid vdutc2_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_0ns yc2_0 ac2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_0nr yc2_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc2_0 yc2_0 vss 1f

* L = 0.5 um, load 3 fF
rc2_1 src inc2_1 50
xdrvc2_1pr drvc2_1_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_1ps ac2_1 inc2_1 drvc2_1_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_1ns ac2_1 inc2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_1nr ac2_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc2_1 vdutc2_1 0 1.71
xdutc2_1pr dutc2_1_mid vss vdutc2_1 vdutc2_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_1ps yc2_1 ac2_1 dutc2_1_mid vdutc2_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_1ns yc2_1 ac2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_1nr yc2_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc2_1 yc2_1 vss 3f

* L = 0.5 um, load 10 fF
rc2_2 src inc2_2 50
xdrvc2_2pr drvc2_2_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_2ps ac2_2 inc2_2 drvc2_2_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_2ns ac2_2 inc2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_2nr ac2_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc2_2 vdutc2_2 0 1.71
xdutc2_2pr dutc2_2_mid vss vdutc2_2 vdutc2_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_2ps yc2_2 ac2_2 dutc2_2_mid vdutc2_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_2ns yc2_2 ac2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_2nr yc2_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc2_2 yc2_2 vss 10f

* L = 0.5 um, load 30 fF
rc2_3 src inc2_3 50
xdrvc2_3pr drvc2_3_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_3ps ac2_3 inc2_3 drvc2_3_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_3ns ac2_3 inc2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc2_3nr ac2_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc2_3 vdutc2_3 0 1.71
xdutc2_3pr dutc2_3_mid vss vdutc2_3 vdutc2_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_3ps yc2_3 ac2_3 dutc2_3_mid vdutc2_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_3ns yc2_3 ac2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc2_3nr yc2_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc2_3 yc2_3 vss 30f

* L = 0.8 um, load 1 fF
rc3_0 src inc3_0 50
xdrvc3_0pr drvc3_0_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_0ps ac3_0 inc3_0 drvc3_0_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_0ns ac3_0 inc3_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_0nr ac3_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc3_0 vdutc3_0 0 1.71
xdutc3_0pr dutc3_0_mid vss vdutc3_0 vdutc3_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_0ps yc3_0 ac3_0 dutc3_0_mid vdutc3_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_0ns yc3_0 ac3_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_0nr yc3_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc3_0 yc3_0 vss 1f

* L = 0.8 um, load 3 fF
rc3_1 src inc3_1 50
xdrvc3_1pr drvc3_1_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_1ps ac3_1 inc3_1 drvc3_1_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_1ns ac3_1 inc3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_1nr ac3_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc3_1 vdutc3_1 0 1.71
xdutc3_1pr dutc3_1_mid vss vdutc3_1 vdutc3_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_1ps yc3_1 ac3_1 dutc3_1_mid vdutc3_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_1ns yc3_1 ac3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_1nr yc3_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc3_1 yc3_1 vss 3f

* L = 0.8 um, load 10 fF
rc3_2 src inc3_2 50
xdrvc3_2pr drvc3_2_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_2ps ac3_2 inc3_2 drvc3_2_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_2ns ac3_2 inc3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_2nr ac3_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc3_2 vdutc3_2 0 1.71
xdutc3_2pr dutc3_2_mid vss vdutc3_2 vdutc3_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_2ps yc3_2 ac3_2 dutc3_2_mid vdutc3_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_2ns yc3_2 ac3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_2nr yc3_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc3_2 yc3_2 vss 10f

* L = 0.8 um, load 30 fF
rc3_3 src inc3_3 50
xdrvc3_3pr drvc3_3_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_3ps ac3_3 inc3_3 drvc3_3_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_3ns ac3_3 inc3_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc3_3nr ac3_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc3_3 vdutc3_3 0 1.71
xdutc3_3pr dutc3_3_mid vss vdutc3_3 vdutc3_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_3ps yc3_3 ac3_3 dutc3_3_mid vdutc3_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_3ns yc3_3 ac3_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc3_3nr yc3_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc3_3 yc3_3 vss 30f

* L = 1.0 um, load 1 fF
rc4_0 src inc4_0 50
xdrvc4_0pr drvc4_0_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_0ps ac4_0 inc4_0 drvc4_0_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_0ns ac4_0 inc4_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_0nr ac4_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc4_0 vdutc4_0 0 1.71
xdutc4_0pr dutc4_0_mid vss vdutc4_0 vdutc4_0 sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_0ps yc4_0 ac4_0 dutc4_0_mid vdutc4_0 sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_0ns yc4_0 ac4_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_0nr yc4_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc4_0 yc4_0 vss 1f

* L = 1.0 um, load 3 fF
rc4_1 src inc4_1 50
xdrvc4_1pr drvc4_1_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_1ps ac4_1 inc4_1 drvc4_1_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_1ns ac4_1 inc4_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_1nr ac4_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc4_1 vdutc4_1 0 1.71
xdutc4_1pr dutc4_1_mid vss vdutc4_1 vdutc4_1 sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_1ps yc4_1 ac4_1 dutc4_1_mid vdutc4_1 sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_1ns yc4_1 ac4_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_1nr yc4_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc4_1 yc4_1 vss 3f

* L = 1.0 um, load 10 fF
rc4_2 src inc4_2 50
xdrvc4_2pr drvc4_2_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_2ps ac4_2 inc4_2 drvc4_2_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_2ns ac4_2 inc4_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_2nr ac4_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc4_2 vdutc4_2 0 1.71
xdutc4_2pr dutc4_2_mid vss vdutc4_2 vdutc4_2 sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_2ps yc4_2 ac4_2 dutc4_2_mid vdutc4_2 sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_2ns yc4_2 ac4_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_2nr yc4_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc4_2 yc4_2 vss 10f

* L = 1.0 um, load 30 fF
rc4_3 src inc4_3 50
xdrvc4_3pr drvc4_3_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_3ps ac4_3 inc4_3 drvc4_3_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_3ns ac4_3 inc4_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvc4_3nr ac4_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdutc4_3 vdutc4_3 0 1.71
xdutc4_3pr dutc4_3_mid vss vdutc4_3 vdutc4_3 sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_3ps yc4_3 ac4_3 dutc4_3_mid vdutc4_3 sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_3ns yc4_3 ac4_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdutc4_3nr yc4_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
clc4_3 yc4_3 vss 30f

.control
set num_threads=1
tran 5p 81.0n
meas tran fallc0_0 trig v(ac0_0) val=0.855 rise=1 targ v(yc0_0) val=0.855 fall=1
meas tran risec0_0 trig v(ac0_0) val=0.855 fall=1 targ v(yc0_0) val=0.855 rise=1
meas tran qc0_0 integ i(vdutc0_0) from=40.0n to=80.0n
echo "row 0.15 1 $&fallc0_0 $&risec0_0 $&qc0_0"
meas tran fallc0_1 trig v(ac0_1) val=0.855 rise=1 targ v(yc0_1) val=0.855 fall=1
meas tran risec0_1 trig v(ac0_1) val=0.855 fall=1 targ v(yc0_1) val=0.855 rise=1
meas tran qc0_1 integ i(vdutc0_1) from=40.0n to=80.0n
echo "row 0.15 3 $&fallc0_1 $&risec0_1 $&qc0_1"
meas tran fallc0_2 trig v(ac0_2) val=0.855 rise=1 targ v(yc0_2) val=0.855 fall=1
meas tran risec0_2 trig v(ac0_2) val=0.855 fall=1 targ v(yc0_2) val=0.855 rise=1
meas tran qc0_2 integ i(vdutc0_2) from=40.0n to=80.0n
echo "row 0.15 10 $&fallc0_2 $&risec0_2 $&qc0_2"
meas tran fallc0_3 trig v(ac0_3) val=0.855 rise=1 targ v(yc0_3) val=0.855 fall=1
meas tran risec0_3 trig v(ac0_3) val=0.855 fall=1 targ v(yc0_3) val=0.855 rise=1
meas tran qc0_3 integ i(vdutc0_3) from=40.0n to=80.0n
echo "row 0.15 30 $&fallc0_3 $&risec0_3 $&qc0_3"
meas tran fallc1_0 trig v(ac1_0) val=0.855 rise=1 targ v(yc1_0) val=0.855 fall=1
meas tran risec1_0 trig v(ac1_0) val=0.855 fall=1 targ v(yc1_0) val=0.855 rise=1
meas tran qc1_0 integ i(vdutc1_0) from=40.0n to=80.0n
echo "row 0.3 1 $&fallc1_0 $&risec1_0 $&qc1_0"
meas tran fallc1_1 trig v(ac1_1) val=0.855 rise=1 targ v(yc1_1) val=0.855 fall=1
meas tran risec1_1 trig v(ac1_1) val=0.855 fall=1 targ v(yc1_1) val=0.855 rise=1
meas tran qc1_1 integ i(vdutc1_1) from=40.0n to=80.0n
echo "row 0.3 3 $&fallc1_1 $&risec1_1 $&qc1_1"
meas tran fallc1_2 trig v(ac1_2) val=0.855 rise=1 targ v(yc1_2) val=0.855 fall=1
meas tran risec1_2 trig v(ac1_2) val=0.855 fall=1 targ v(yc1_2) val=0.855 rise=1
meas tran qc1_2 integ i(vdutc1_2) from=40.0n to=80.0n
echo "row 0.3 10 $&fallc1_2 $&risec1_2 $&qc1_2"
meas tran fallc1_3 trig v(ac1_3) val=0.855 rise=1 targ v(yc1_3) val=0.855 fall=1
meas tran risec1_3 trig v(ac1_3) val=0.855 fall=1 targ v(yc1_3) val=0.855 rise=1
meas tran qc1_3 integ i(vdutc1_3) from=40.0n to=80.0n
echo "row 0.3 30 $&fallc1_3 $&risec1_3 $&qc1_3"
meas tran fallc2_0 trig v(ac2_0) val=0.855 rise=1 targ v(yc2_0) val=0.855 fall=1
meas tran risec2_0 trig v(ac2_0) val=0.855 fall=1 targ v(yc2_0) val=0.855 rise=1
meas tran qc2_0 integ i(vdutc2_0) from=40.0n to=80.0n
echo "row 0.5 1 $&fallc2_0 $&risec2_0 $&qc2_0"
meas tran fallc2_1 trig v(ac2_1) val=0.855 rise=1 targ v(yc2_1) val=0.855 fall=1
meas tran risec2_1 trig v(ac2_1) val=0.855 fall=1 targ v(yc2_1) val=0.855 rise=1
meas tran qc2_1 integ i(vdutc2_1) from=40.0n to=80.0n
echo "row 0.5 3 $&fallc2_1 $&risec2_1 $&qc2_1"
meas tran fallc2_2 trig v(ac2_2) val=0.855 rise=1 targ v(yc2_2) val=0.855 fall=1
meas tran risec2_2 trig v(ac2_2) val=0.855 fall=1 targ v(yc2_2) val=0.855 rise=1
meas tran qc2_2 integ i(vdutc2_2) from=40.0n to=80.0n
echo "row 0.5 10 $&fallc2_2 $&risec2_2 $&qc2_2"
meas tran fallc2_3 trig v(ac2_3) val=0.855 rise=1 targ v(yc2_3) val=0.855 fall=1
meas tran risec2_3 trig v(ac2_3) val=0.855 fall=1 targ v(yc2_3) val=0.855 rise=1
meas tran qc2_3 integ i(vdutc2_3) from=40.0n to=80.0n
echo "row 0.5 30 $&fallc2_3 $&risec2_3 $&qc2_3"
meas tran fallc3_0 trig v(ac3_0) val=0.855 rise=1 targ v(yc3_0) val=0.855 fall=1
meas tran risec3_0 trig v(ac3_0) val=0.855 fall=1 targ v(yc3_0) val=0.855 rise=1
meas tran qc3_0 integ i(vdutc3_0) from=40.0n to=80.0n
echo "row 0.8 1 $&fallc3_0 $&risec3_0 $&qc3_0"
meas tran fallc3_1 trig v(ac3_1) val=0.855 rise=1 targ v(yc3_1) val=0.855 fall=1
meas tran risec3_1 trig v(ac3_1) val=0.855 fall=1 targ v(yc3_1) val=0.855 rise=1
meas tran qc3_1 integ i(vdutc3_1) from=40.0n to=80.0n
echo "row 0.8 3 $&fallc3_1 $&risec3_1 $&qc3_1"
meas tran fallc3_2 trig v(ac3_2) val=0.855 rise=1 targ v(yc3_2) val=0.855 fall=1
meas tran risec3_2 trig v(ac3_2) val=0.855 fall=1 targ v(yc3_2) val=0.855 rise=1
meas tran qc3_2 integ i(vdutc3_2) from=40.0n to=80.0n
echo "row 0.8 10 $&fallc3_2 $&risec3_2 $&qc3_2"
meas tran fallc3_3 trig v(ac3_3) val=0.855 rise=1 targ v(yc3_3) val=0.855 fall=1
meas tran risec3_3 trig v(ac3_3) val=0.855 fall=1 targ v(yc3_3) val=0.855 rise=1
meas tran qc3_3 integ i(vdutc3_3) from=40.0n to=80.0n
echo "row 0.8 30 $&fallc3_3 $&risec3_3 $&qc3_3"
meas tran fallc4_0 trig v(ac4_0) val=0.855 rise=1 targ v(yc4_0) val=0.855 fall=1
meas tran risec4_0 trig v(ac4_0) val=0.855 fall=1 targ v(yc4_0) val=0.855 rise=1
meas tran qc4_0 integ i(vdutc4_0) from=40.0n to=80.0n
echo "row 1.0 1 $&fallc4_0 $&risec4_0 $&qc4_0"
meas tran fallc4_1 trig v(ac4_1) val=0.855 rise=1 targ v(yc4_1) val=0.855 fall=1
meas tran risec4_1 trig v(ac4_1) val=0.855 fall=1 targ v(yc4_1) val=0.855 rise=1
meas tran qc4_1 integ i(vdutc4_1) from=40.0n to=80.0n
echo "row 1.0 3 $&fallc4_1 $&risec4_1 $&qc4_1"
meas tran fallc4_2 trig v(ac4_2) val=0.855 rise=1 targ v(yc4_2) val=0.855 fall=1
meas tran risec4_2 trig v(ac4_2) val=0.855 fall=1 targ v(yc4_2) val=0.855 rise=1
meas tran qc4_2 integ i(vdutc4_2) from=40.0n to=80.0n
echo "row 1.0 10 $&fallc4_2 $&risec4_2 $&qc4_2"
meas tran fallc4_3 trig v(ac4_3) val=0.855 rise=1 targ v(yc4_3) val=0.855 fall=1
meas tran risec4_3 trig v(ac4_3) val=0.855 fall=1 targ v(yc4_3) val=0.855 rise=1
meas tran qc4_3 integ i(vdutc4_3) from=40.0n to=80.0n
echo "row 1.0 30 $&fallc4_3 $&risec4_3 $&qc4_3"
.endc
.end
