dilator-sar whole converter, four DC inputs, trim code 16
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/blocks/sar_adc.spice"

* supplies and reference
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefsrc vrefext 0 {vref}
rref vrefext vrefbond 10
lref vrefbond vref 1n

* differential DC inputs about 0.6 V, one level per conversion, stepped during tracking
vinpsrc vinpext 0 pwl(0 0.0750 510n 0.0750 520n 0.4250 1010n 0.4250 1020n 0.7250 1510n 0.7250 1520n 1.0750)
vinnsrc vinnext 0 pwl(0 1.1250 510n 1.1250 520n 0.7750 1010n 0.7750 1020n 0.4750 1510n 0.4750 1520n 0.1250)
rinp vinpext vinp 500
rinn vinnext vinn 500

* 2 MHz sample clock, high while tracking
* It is low in the operating point, so the bootstrap capacitors start charged as after a running clock.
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

.save v(vinpext) v(vinnext) v(clks) v(vref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(drdy)
+ v(xadc.topp) v(xadc.topn) v(xadc.bp8) v(xadc.bp0) v(xadc.bn8) v(xadc.bn0)
+ v(xadc.cmp) v(xadc.clkr) v(xadc.done) v(xadc.eoc) v(xadc.dp7) v(xadc.dn7)
+ v(xadc.xcore.clkc) v(xadc.xcore.xclk_busy) v(xadc.xcore.xclk_u1) v(xadc.xcore.xclk_u2)
+ v(xadc.xcore.xclk_u9) v(xadc.xcore.xclk_u10) i(vsupply) i(vrefsrc)

* step guard: from each sampling edge, and while the comparator is strobed and undecided, a sine
* on a node of its own holds the time step near 40 ps, so that no step runs through a latch's
* regeneration (doc/notes/benches-step-guard.md; the frequency, trtol and reltol are GUARD_HZ,
* GUARD_TRTOL and RELTOL in dsar/spice.py)
vsampling sampling 0 pulse(0 1 249.5n 0.1n 0.1n 2n 500n)
bguard 0 guard i = (v(sampling) + min(max(4 * v(xadc.xcore.clkc) / {vdd} - 1.5, 0), 1) * (1 - min(max(4 * v(xadc.xcore.outp) / {vdd} - 1.5, 0), 1)) * (1 - min(max(4 * v(xadc.xcore.outn) / {vdd} - 1.5, 0), 1))) * 1m * sin(1.77715e+10 * time)
cguard guard 0 1p
rguard guard 0 100k

.option klu reltol=3e-4 trtol=14
.tran 5n 2010n
.control
set num_threads=1
run
rusage all
write convert_main.raw
.endc
.end
