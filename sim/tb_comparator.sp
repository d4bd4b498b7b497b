Comparator testbench: sampled through the bootstrap switches onto the arrays
* Run from the repository root with ngspice -b sim/tb_comparator.sp. For another corner, change
* tt in the .lib line below to ss_cold or ff_hot; that section of sim/corners.lib sets the
* models, vsupply and the temperature.
.lib "sim/corners.lib" tt
.include "blocks/bootstrap_switch.spice"
.include "blocks/cdac.spice"
.include "blocks/dac_driver.spice"
.include "blocks/vref_decap.spice"
.include "blocks/comparator.spice"
.include "blocks/clock_generator.spice"
.csparam vhalf={vsupply/2}
.csparam vhigh={vsupply}
.csparam vquarter={vsupply/4}

* supply and reference
vsup vdd_src 0 {vsupply}
rsup vdd_src vdd 1 noisy=0
vvref vref_src 0 1.2
rvref vref_src vref_bond 10 noisy=0
lvref vref_bond vref 1n
xdecap vref 0 vref_decap

* current probes into the comparator's supply pins
vprobe_vdd vdd vdd_cmp 0
vprobe_ref vref vref_cmp 0

* sample clock behind 50 ohm, sampling edge at 40 ns
* It is low in the operating point, so the bootstrap capacitors start charged.
vclks clks_src 0 pwl(0 0 0.2n {vsupply} 40n {vsupply} 40.2n 0)
rclks clks_src clks 50 noisy=0
cwclks clks 0 20f  $ wire estimate of the top level

* comparator clock in place of clkc, behind 50 ohm
vclk clk_src 0 pwl(0 0 50n 0 50.2n {vsupply} 56.2n {vsupply} 56.4n 0)
rclk clk_src clk 50 noisy=0
cwclk clk 0 3f  $ wire estimate of sar_core

* differential input about vcm, each side behind 500 ohm
vcm cm 0 0.6
vhp src_p cm dc 0 ac 1
vhn src_n cm dc 0
rinp src_p vinp 500 noisy=0
rinn src_n vinn 500 noisy=0

* sampling switches, arrays and their drivers
xswp vinp topp clks vdd 0 bootstrap_switch
xswn vinn topn clks vdd 0 bootstrap_switch
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 cdac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 cdac
xdrvp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 dac_driver
xdrvn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 dac_driver

* driver inputs in place of sar_logic, behind 200 ohm
* Bits raised on both sides 1 ns after the sampling edge take the top plates to the lower
* common modes, as the conversion does.
vdrive8 drive8 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
vdrive7 drive7 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
vdrive6 drive6 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
vdrive5 drive5 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
vdrive4 drive4 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
vdrive3 drive3 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
vdrive2 drive2 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
vdrive1 drive1 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
vdrive0 drive0 0 pulse(0 0 41.2n 0.2n 0.2n 1u 2u)
rdp8 drive8 dp8 200 noisy=0
rdn8 drive8 dn8 200 noisy=0
rdp7 drive7 dp7 200 noisy=0
rdn7 drive7 dn7 200 noisy=0
rdp6 drive6 dp6 200 noisy=0
rdn6 drive6 dn6 200 noisy=0
rdp5 drive5 dp5 200 noisy=0
rdn5 drive5 dn5 200 noisy=0
rdp4 drive4 dp4 200 noisy=0
rdn4 drive4 dn4 200 noisy=0
rdp3 drive3 dp3 200 noisy=0
rdn3 drive3 dn3 200 noisy=0
rdp2 drive2 dp2 200 noisy=0
rdn2 drive2 dn2 200 noisy=0
rdp1 drive1 dp1 200 noisy=0
rdn1 drive1 dn1 200 noisy=0
rdp0 drive0 dp0 200 noisy=0
rdn0 drive0 dn0 200 noisy=0

* trim code behind 1 kohm, 16 unless the trim search below sets it
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vsupply}
rt0 t0 trim0 1k noisy=0
rt1 t1 trim1 1k noisy=0
rt2 t2 trim2 1k noisy=0
rt3 t3 trim3 1k noisy=0
rt4 t4 trim4 1k noisy=0

xdut clk clks topp topn trim0 trim1 trim2 trim3 trim4 outp outn vref_cmp vdd_cmp 0 comparator

* next stage, the clock generator with its chain in reset and eoc high, so clkc stays low
cwoutp outp 0 2.5f  $ wire estimates of sar_core
cwoutn outn 0 2.5f
xnext clks outp outn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd clkc_next cmp clkr done vdd 0 clock_generator
cclkc_next clkc_next 0 3f
ccmp cmp 0 20f
cclkr clkr 0 40f
cdone done 0 4f

* step guard
* While clks is low, a sine current into a node of its own holds the time step near 30 ps, so
* that no step runs through the latch's regeneration (doc/notes/benches-step-guard.md).
bguard 0 guard i = (v(clks) < {vsupply/2}) * 1m * sin(1.5708e+10 * time)
cguard guard 0 1p
rguard guard 0 100k

* for .noise only: the bypass holds the top plates at the source, and the 1 H chokes hold the
* integrating nodes at their bias while passing the noise. Both are as good as open in the
* transient.
rbypass_p src_p topp 1e15 noisy=0
rbypass_n src_n topn 1e15 noisy=0
lbias_p xdut.intp bias_int 1
lbias_n xdut.intn bias_int 1
vbias bias_int 0 0

.control
set num_threads=1
let high = vhigh
let half = vhalf
let quarter = vquarter
set half = "$&half"
set high = "$&high"
set quarter = "$&quarter"
set saves = ( v(clk) v(clks) v(topp) v(topn) v(outp) v(outn) v(xdut.strobe_bar) v(xdut.intp) v(xdut.latp) v(xdut.latn) v(xdut.plate_p4) i(vprobe_vdd) i(vprobe_ref) )
save $saves

* decision time and kickback at +-0.5 LSB, four common modes
set worst_td = 0
set worst_kick = 0
set worst_peak = 0
set worst_noise = 0
foreach cmmv 600 300 75 10
  foreach bit 2 3 4 5 6 7
    alter @vdrive{$bit}[pulse] = [ 0 0 41.2n 0.2n 0.2n 1u 2u ]
  end
  set grounded = ( none )
  if $cmmv = 300
    set grounded = ( 7 )
  end
  if $cmmv = 75
    set grounded = ( 7 6 5 )
  end
  if $cmmv = 10
    set grounded = ( 7 6 5 4 3 2 )
  end
  if $cmmv < 600
    foreach bit $grounded
      alter @vdrive{$bit}[pulse] = [ 0 $high 41.2n 0.2n 0.2n 1u 2u ]
    end
  end

  foreach polarity 1 -1
    if $polarity = 1
      set sign = pos
      alter vhp dc = 0.585e-3
      alter vhn dc = -0.585e-3
    else
      set sign = neg
      alter vhp dc = -0.585e-3
      alter vhn dc = 0.585e-3
    end
    tran 0.1n 60n
    let tclk = -1
    let tclkfall = -1
    let tup = -1
    let tun = -1
    let tsb = -1
    let tint = -1
    let tlatp = -1
    let tlatn = -1
    meas tran tclk when v(clk)=$half rise=1
    meas tran tclkfall when v(clk)=$half fall=1
    meas tran tup when v(outp)=$half rise=1
    meas tran tun when v(outn)=$half rise=1
    meas tran tsb when v(xdut.strobe_bar)=$half fall=1
    meas tran tint when v(xdut.intp)=$half rise=1
    meas tran tlatp when v(xdut.latp)=$half fall=1
    meas tran tlatn when v(xdut.latn)=$half fall=1
    let tbefore = tclk - 0.1n
    let tafter = tclkfall + 3n
    let vdiff = v(topp) - v(topn)
    let vmode = (v(topp) + v(topn))/2
    let vd_before = 1
    let vd_after = 1
    let vd_max = 1
    let vd_min = -1
    let mode = -1
    meas tran vd_before find vdiff at=$&tbefore
    meas tran mode find vmode at=$&tbefore
    meas tran vd_after find vdiff at=$&tafter
    meas tran vd_max max vdiff from=$&tbefore to=$&tafter
    meas tran vd_min min vdiff from=$&tbefore to=$&tafter
    if $polarity = 1
      let tdec = tup - tclk
      let tcommit = tlatn
      let good = (tclk gt 0) & (tclkfall gt 0) & (tup gt 0) & (tun lt 0) & (tsb gt 0) & (tint gt 0) & (tlatn gt 0) & (tlatp lt 0)
    else
      let tdec = tun - tclk
      let tcommit = tlatp
      let good = (tclk gt 0) & (tclkfall gt 0) & (tun gt 0) & (tup lt 0) & (tsb gt 0) & (tint gt 0) & (tlatp gt 0) & (tlatn lt 0)
    end
    if (abs(vd_before) gt 0.5) | (abs(vd_after) gt 0.5) | (vd_max gt 0.5) | (vd_min lt -0.5) | (mode lt 0)
      echo "kickback_read_failed_{$sign}_cm$cmmv = 1"
    end
    if good = 0
      echo "decision_wrong_{$sign}_cm$cmmv = 1"
      let tdec = 1
    end
    let tdec_ns = tdec*1e9
    let tcommit_ns = (tcommit - tsb)*1e9
    let tint_ns = (tint - tsb)*1e9
    let held_mv = vd_before*1e3
    let kick = abs(vd_after - vd_before)*1e3
    let peak = max(abs(vd_max - vd_before), abs(vd_min - vd_before))*1e3
    echo "input_held_mv_cm{$cmmv}_$sign = $&held_mv"
    echo "t_decision_ns_cm{$cmmv}_$sign = $&tdec_ns"
    echo "kickback_mv_cm{$cmmv}_$sign = $&kick"
    echo "kickback_peak_mv_cm{$cmmv}_$sign = $&peak"
    if $polarity = 1
      let tnoise_ns = tcommit_ns
      if tint_ns lt tcommit_ns
        let tnoise_ns = tint_ns
      end
      set tint_now = "$&tnoise_ns"
      set mode_now = "$&mode"
      echo "common_mode_v_cm$cmmv = $&mode"
      echo "latch_commit_ns_cm$cmmv = $&tcommit_ns"
      echo "preamp_half_swing_ns_cm$cmmv = $&tint_ns"
    end
    if tdec_ns gt $worst_td
      set worst_td = "$&tdec_ns"
    end
    if kick gt $worst_kick
      set worst_kick = "$&kick"
    end
    if peak gt $worst_peak
      set worst_peak = "$&peak"
    end
    destroy all
  end

  * input-referred noise, an estimate from .noise
  * The preamplifier is held at its integrating point: strobe on, integrating nodes at vsupply/4
  * through the chokes, top plates at this common mode through the bypass. Its input noise
  * density is weighted by sinc^2 of the integration time measured above. That is the time from
  * strobe_bar falling to the latch committing (a latch node through vsupply/2) or to intp
  * reaching vsupply/2, whichever comes first, so that the estimate errs high. The latch's own
  * noise is left out.
  alter @vclks[pwl] = [ 0 0 1u 0 ]
  alter @vclk[pwl] = [ 0 $high 1u $high ]
  alter rbypass_p = 1
  alter rbypass_n = 1
  alter vbias dc = $quarter
  alter vcm dc = $mode_now
  alter vhp dc = 0
  alter vhn dc = 0
  save all
  noise v(xdut.intp, xdut.intn) vhp dec 50 1e4 1e11
  setplot previous
  let f = frequency
  let tw = $tint_now*1e-9
  let x = pi*f*tw
  let weight = (sin(x)/x)^2
  let density = inoise_spectrum^2*weight
  let n = length(f)
  let segments = (density[1,n-1] + density[0,n-2])*(f[1,n-1] - f[0,n-2])/2
  let sigma_mv = sqrt(mean(segments)*length(segments))*1e3
  if (length(f) lt 351) | (tw le 0)
    echo "noise_analysis_failed_cm$cmmv = 1"
  end
  let white = inoise_spectrum[200]*1e9
  echo "noise_integration_ns_cm$cmmv = $tint_now"
  echo "noise_density_nv_rthz_100mhz_cm$cmmv = $&white"
  echo "noise_estimate_mv_rms_cm$cmmv = $&sigma_mv"
  if sigma_mv gt $worst_noise
    set worst_noise = "$&sigma_mv"
  end
  destroy all
  alter @vclks[pwl] = [ 0 0 0.2n $high 40n $high 40.2n 0 ]
  alter @vclk[pwl] = [ 0 0 50n 0 50.2n $high 56.2n $high 56.4n 0 ]
  alter rbypass_p = 1e15
  alter rbypass_n = 1e15
  alter vbias dc = 0
  alter vcm dc = 0.6
  save $saves
end
foreach bit 2 3 4 5 6 7
  alter @vdrive{$bit}[pulse] = [ 0 0 41.2n 0.2n 0.2n 1u 2u ]
end
echo "t_decision_ns_worst = $worst_td"
echo "kickback_mv_worst = $worst_kick"
echo "kickback_peak_mv_worst = $worst_peak"
echo "noise_estimate_mv_rms_worst = $worst_noise"

* first decision, clk raised at the sampling edge
alter vhp dc = 0.585e-3
alter vhn dc = -0.585e-3
alter @vclk[pwl] = [ 0 0 40n 0 40.2n $high 46.2n $high 46.4n 0 ]
tran 0.1n 48n
let tclks = -1
let tfirst = -1
let tplate = -1
meas tran tclks when v(clks)=$half fall=1
meas tran tfirst when v(outp)=$half rise=1
meas tran tplate when v(xdut.plate_p4)=0.6 fall=1
let tmsb = (tfirst - tclks)*1e9
let ttrim = (tplate - tclks)*1e9
if (tclks lt 0) | (tfirst lt 0) | (tplate lt 0)
  let tmsb = 99
  let ttrim = 99
end
echo "t_trim_plates_from_clks_ns = $&ttrim"
echo "t_first_decision_from_clks_ns = $&tmsb"
destroy all
alter @vclk[pwl] = [ 0 0 50n 0 50.2n $high 56.2n $high 56.4n 0 ]

* trim shift, threshold found by bisection at codes 0, 16 and 31
foreach code 0 16 31
  if $code = 0
    set bits = ( 0 0 0 0 0 )
  end
  if $code = 16
    set bits = ( 0 0 0 0 $high )
  end
  if $code = 31
    set bits = ( $high $high $high $high $high )
  end
  alter vt0 dc = $bits[1]
  alter vt1 dc = $bits[2]
  alter vt2 dc = $bits[3]
  alter vt3 dc = $bits[4]
  alter vt4 dc = $bits[5]
  set low_mv = -40
  set high_mv = 40
  set step = 0
  while $step < 15
    let mid = ($low_mv + $high_mv)/2
    alter vhp dc = mid*0.5e-3
    alter vhn dc = -mid*0.5e-3
    tran 0.1n 56n
    let vop = -10
    let von = -10
    meas tran vop find v(outp) at=55.5n
    meas tran von find v(outn) at=55.5n
    if (vop lt -5) | (von lt -5)
      echo "trim_bisection_failed_code$code = 1"
    end
    if vop gt von
      set high_mv = "$&mid"
    else
      set low_mv = "$&mid"
    end
    destroy all
    let step = $step + 1
    set step = "$&step"
  end
  let threshold = ($low_mv + $high_mv)/2
  echo "trim_threshold_mv_code$code = $&threshold"
  set threshold_$code = "$&threshold"
end
let trim_step = ($threshold_31 - $threshold_0)/31
let trim_range_low = $threshold_0 - $threshold_16
let trim_range_high = $threshold_31 - $threshold_16
echo "trim_step_mv = $&trim_step"
echo "trim_range_low_mv = $&trim_range_low"
echo "trim_range_high_mv = $&trim_range_high"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $high

* energy of one sample and ten decisions at 0.3 V common mode, then idle power
* Clks rises again at 96 ns and bit 7 is released with it, as the logic's reset does. The window
* from 30 to 150 ns takes in both clks edges and the top plates' return to the input, and the
* idle power is taken after it, with clks high and clk low.
alter vhp dc = 0.585e-3
alter vhn dc = -0.585e-3
alter @vdrive7[pulse] = [ 0 $high 41.2n 0.2n 0.2n 54.6n 1u ]
alter @vclks[pwl] = [ 0 0 0.2n $high 40n $high 40.2n 0 96n 0 96.2n $high ]
set points = ( 0 0 )
let k = 0
while k < 10
  let rise = 45e-9 + k*5e-9
  let top = rise + 0.2e-9
  let fall = rise + 2.5e-9
  let bottom = fall + 0.2e-9
  set points = ( $points $&rise 0 $&top $high $&fall $high $&bottom 0 )
  let k = k + 1
end
alter @vclk[pwl] = [ $points ]
tran 0.1n 200n
let pvdd = i(vprobe_vdd)*$high
let pref = i(vprobe_ref)*1.2
let evdd = -1
let eref = -1
let pidle = -1
meas tran evdd integ pvdd from=30n to=150n
meas tran eref integ pref from=30n to=150n
meas tran pidle avg pvdd from=150n to=200n
let pidle_ref = 0
meas tran pidle_ref avg pref from=150n to=200n
let tenth = -1
let eleventh = -1
meas tran tenth when v(outp)=$half rise=10
meas tran eleventh when v(outp)=$half rise=11
if (evdd le 0) | (eref lt -1e-12) | (pidle lt 0) | (tenth lt 0) | (eleventh gt 0)
  echo "energy_measure_failed = 1"
end
let e_conv = evdd + eref
let p_idle = pidle + pidle_ref
let e_decision_fj = e_conv/10*1e15
let power_uw = (e_conv + p_idle*(500n - 120n))*2e6*1e6
let p_idle_uw = p_idle*1e6
let e_conv_fj = e_conv*1e15
let e_ref_fj = eref*1e15
echo "energy_per_conversion_fj = $&e_conv_fj"
echo "energy_from_vref_fj = $&e_ref_fj"
echo "energy_per_decision_fj = $&e_decision_fj"
echo "idle_power_uw = $&p_idle_uw"
echo "power_2msps_uw = $&power_uw"
destroy all

.endc
.end
