dilator-sar whole converter, one conversion for the pulse leaving u10
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/blocks/sar_adc.spice"

* supplies and reference
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefsrc vrefext 0 {vref}
rref vrefext vrefbond 10
lref vrefbond vref 1n

* +0.25 V differential about 0.6 V
vinpsrc vinpext 0 0.725
vinnsrc vinnext 0 0.475
rinp vinpext vinp 500
rinn vinnext vinn 500

* 2 MHz sample clock, low in the operating point so that the bootstrap capacitors start charged
vclks clksext 0 pulse(0 {vdd} 0 0.2n 0.2n 249.8n 500n)
rclks clksext clks 50

* trim code 16
vtrimhi trimhi 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trimhi trim4 1k

xadc vdd 0 vref vinp vinn clks trim0 trim1 trim2 trim3 trim4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy sar_adc

* output loads
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f
cd8 d8 0 10f
cd9 d9 0 10f
cdrdy drdy 0 10f

.save v(vinpext) v(vinnext) v(clks) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(drdy)
+ v(xadc.done) v(xadc.xcore.clkc) v(xadc.xcore.xclk_u1) v(xadc.xcore.xclk_u2) v(xadc.xcore.xclk_u10)

* step guard over the whole conversion, from the sampling edge to done, at the 2.5 GHz of GUARD_HZ
bguard 0 guard i = (v(clks) < {vdd/2}) * (v(xadc.done) < {vdd/2}) * 1m * sin(1.5708e+10 * time)
cguard guard 0 1p
rguard guard 0 100k

.option klu reltol=3e-4
.tran 5n 510n
.control
set num_threads=1
run
write pulse_u10.raw
.endc
.end
