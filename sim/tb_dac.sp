* tb_dac: bit-by-bit settling of one DAC side with its drivers and vref decoupling
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vsupply=1.8
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "blocks/cdac.spice"
.include "blocks/dac_driver.spice"
.include "blocks/vref_decap.spice"

* supplies
vsup vdd_src 0 {vsupply}
rsup vdd_src vdd 1
vref_src vref_bench 0 1.2
rref vref_bench vref_l 10
lref vref_l vref 1n
xdecap vref 0 vref_decap

* full-scale input, top plates sampled at 1.2 V and 0 V
vinp_src vinp_src 0 1.2
rinp vinp_src vinp 500
vinn_src vinn_src 0 0
rinn vinn_src vinn 500

* sampling phase, then conversion, then the next sampling phase
vclks clks_src 0 pwl(0 {vsupply} 20n {vsupply} 20.2n 0 250n 0 250.2n {vsupply})
rclks clks_src clks 50
vclksb clksb_src 0 pwl(0 0 20n 0 20.2n {vsupply} 250n {vsupply} 250.2n 0)
rclksb clksb_src clksb 50

* stand-in sampling switches, transmission gates
xsnp vinp clks topp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp vinp clksb topp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn vinn clks topn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn vinn clksb topn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator input pair, estimated as one 4 x 0.15 um pfet gate a side
xcompp vdd topp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcompn vdd topn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit stimuli, one every 20 ns from the MSB, all released at 250 ns
.param tbit=20n tfirst=30n
vs8 s8 0 pwl(0 0 {tfirst+0*tbit} 0 {tfirst+0*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
vs7 s7 0 pwl(0 0 {tfirst+1*tbit} 0 {tfirst+1*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
vs6 s6 0 pwl(0 0 {tfirst+2*tbit} 0 {tfirst+2*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
vs5 s5 0 pwl(0 0 {tfirst+3*tbit} 0 {tfirst+3*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
vs4 s4 0 pwl(0 0 {tfirst+4*tbit} 0 {tfirst+4*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
vs3 s3 0 pwl(0 0 {tfirst+5*tbit} 0 {tfirst+5*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
vs2 s2 0 pwl(0 0 {tfirst+6*tbit} 0 {tfirst+6*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
vs1 s1 0 pwl(0 0 {tfirst+7*tbit} 0 {tfirst+7*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
vs0 s0 0 pwl(0 0 {tfirst+8*tbit} 0 {tfirst+8*tbit+0.2n} {vsupply} 250n {vsupply} 250.2n 0)
rs8 s8 a8 50
rs7 s7 a7 50
rs6 s6 a6 50
rs5 s5 a5 50
rs4 s4 a4 50
rs3 s3 a3 50
rs2 s2 a2 50
rs1 s1 a1 50
rs0 s0 a0 50

* flop output stages, a buf_1 per bit; the meter on dp8 gives the driver's input charge
xq8 a8 0 0 vdd vdd q8 sky130_fd_sc_hd__buf_1
vmeter8 q8 dp8 0
xq7 a7 0 0 vdd vdd dp7 sky130_fd_sc_hd__buf_1
xq6 a6 0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_1
xq5 a5 0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_1
xq4 a4 0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_1
xq3 a3 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_1
xq2 a2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_1
xq1 a1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_1
xq0 a0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_1

* positive side switches, negative side holds every plate at vref
xdrvp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 dac_driver
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 cdac
rhold dhold 0 50
xdrvn dhold dhold dhold dhold dhold dhold dhold dhold dhold bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 dac_driver
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 cdac

.control
set num_threads=1
save v(topp) v(vref) v(vdd) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(dp8) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) i(vmeter8)
tran 10p 500n 0 50p

let lsb = 2.4/1024
let unit = 2*(2.6+0.15)*(2.6+0.15)*1e-15
let total = 0
let fails = 0
let k = 8
while k >= 0
  let tsw = 30n + (8-k)*20n
  let tpre = tsw - 1n
  let tpost = tsw + 19n
  let vpre = -99
  let vpost = -99
  let vpre_b = -99
  meas tran vpre find v(topp) at=$&tpre
  meas tran vpost find v(topp) at=$&tpost
  meas tran vpre_b find v(bp$&k) at=$&tpre
  if (vpre = -99) | (vpost = -99) | (vpre_b = -99)
    let fails = fails + 1
  end
  let step = vpre - vpost
  let total = total + step

  let tedge = -1
  meas tran tedge when v(dp$&k)=0.9 rise=1 td=$&tpre
  let lvl1 = vpre_b*exp(-1)
  let lvl3 = vpre_b*exp(-3)
  let t1 = -1
  let t3 = -1
  meas tran t1 when v(bp$&k)=$&lvl1 fall=1 td=$&tpre
  meas tran t3 when v(bp$&k)=$&lvl3 fall=1 td=$&tpre
  let outside = (time gt tedge) * (time lt tpost) * (abs(v(topp) - vpost) gt 0.5*lsb)
  let tlast = vecmax(time*outside)
  if (tedge < 0) | (t1 < 0) | (t3 < 0) | (tlast <= tedge)
    echo "meas_failed_b$&k = 1"
    let fails = fails + 1
  end
  let tau = (t3 - t1)/2
  let tsettle = tlast - tedge
  let taueff = tsettle/ln(step/(0.5*lsb))
  let tres = tedge + 2n
  let vres = -99
  meas tran vres find v(topp) at=$&tres
  if vres = -99
    let fails = fails + 1
  end
  let residual = (vres - vpost)/lsb
  echo "tau_b$&k = $&tau"
  echo "tau_eff_b$&k = $&taueff"
  let delay = t1 - tedge
  echo "edge_to_1tau_b$&k = $&delay"
  echo "settle_half_lsb_b$&k = $&tsettle"
  echo "residual_2ns_lsb_b$&k = $&residual"
  echo "step_b$&k = $&step"
  let k = k - 1
end

* C-ratio check against the summed steps; the dummy unit stays at vref
let ctop = 1.2*511/512/total
let share = ctop - 1
let fullscale = 1.2/ctop
echo "step_sum = $&total"
echo "top_parasitic_share = $&share"
echo "full_scale = $&fullscale"
let k = 8
let worst = 0
while k >= 0
  let tpre = 30n + (8-k)*20n - 1n
  let tpost = tpre + 20n
  let vpre = -99
  let vpost = -99
  meas tran vpre find v(topp) at=$&tpre
  meas tran vpost find v(topp) at=$&tpost
  if (vpre = -99) | (vpost = -99)
    let fails = fails + 1
  end
  let theory = 1.2*(2^k)*unit/(512*unit*ctop)
  let err = (vpre - vpost - theory)/lsb
  echo "step_theory_b$&k = $&theory"
  echo "step_error_lsb_b$&k = $&err"
  if abs(err) > worst
    let worst = abs(err)
  end
  let k = k - 1
end
echo "step_error_worst_lsb = $&worst"

* vref dip and driver input charge
let vref_start = -99
let vref_min = -99
let vdd_level = -99
let qin8 = -99
let vb8_end = -99
let vref_end = -99
meas tran vref_start find v(vref) at=29n
meas tran vref_min min v(vref) from=29n to=249n
let vref_dip = vref_start - vref_min
echo "vref_dip = $&vref_dip"
meas tran vdd_level find v(vdd) at=29n
meas tran qin8 integ i(vmeter8) from=29.5n to=34n
let cin_d8 = qin8/vdd_level
echo "cin_d8 = $&cin_d8"

* pull-up restore over the next sampling phase
meas tran vb8_end find v(bp8) at=499n
meas tran vref_end find v(vref) at=499n
let restore_err = vref_end - vb8_end
if (vref_start = -99) | (vref_min = -99) | (vdd_level = -99) | (qin8 = -99) | (vb8_end = -99) | (vref_end = -99)
  let fails = fails + 1
end
echo "restore_error_b8 = $&restore_err"
echo "meas_failures = $&fails"
.endc
.end
