Comparator testbench: decision time, trim, kickback, noise estimate, energy
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.param vsupply=1.8
.csparam vhalf={vsupply/2}
.csparam vhigh={vsupply}
.temp 27

* supplies
vsup vdd_src 0 {vsupply}
rsup vdd_src vdd 1 noisy=0
vvref vref_src 0 1.2
rvref vref_src vref_r 10 noisy=0
lvref vref_r vref 1n
cdecap vref 0 100p  $ stands in for the vref decoupling block

* clocks behind 50 ohm
vclks clks_src 0 pulse({vsupply} 0 2n 0.2n 0.2n 1u 2u)
rclks clks_src clks 50 noisy=0
vclk clk_src 0 pulse(0 {vsupply} 5n 0.2n 0.2n 3n 6n)
rclk clk_src clk 50 noisy=0

* DAC-like inputs, sampled through 500 ohm and held while clks is low
vcm cm 0 0.6
vhp src_p cm dc 0 ac 1
vhn src_n cm dc 0
rinp src_p sw_p 500 noisy=0
rinn src_n sw_n 500 noisy=0
ssamp_p sw_p inp clks 0 sample
ssamp_n sw_n inn clks 0 sample
rbypass_p sw_p inp 1e15 noisy=0  $ closed for .noise only
rbypass_n sw_n inn 1e15 noisy=0
.model sample sw vt=0.9 vh=0.05 ron=1 roff=1e13
* DAC top plates, 512 kit units of 2.6 um each (7.74 pF), so that the trim shift is the
* same capacitor ratio as in the converter at every corner
.subckt dac_eight top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
.ends dac_eight
.subckt dac_sixtyfour top bottom
xe0 top bottom dac_eight
xe1 top bottom dac_eight
xe2 top bottom dac_eight
xe3 top bottom dac_eight
xe4 top bottom dac_eight
xe5 top bottom dac_eight
xe6 top bottom dac_eight
xe7 top bottom dac_eight
.ends dac_sixtyfour
.subckt dac_side top bottom
xs0 top bottom dac_sixtyfour
xs1 top bottom dac_sixtyfour
xs2 top bottom dac_sixtyfour
xs3 top bottom dac_sixtyfour
xs4 top bottom dac_sixtyfour
xs5 top bottom dac_sixtyfour
xs6 top bottom dac_sixtyfour
xs7 top bottom dac_sixtyfour
.ends dac_side
xdac_p dac_top_p 0 dac_side
xdac_n dac_top_n 0 dac_side
rdac_p inp dac_top_p 1m noisy=0  $ opened for .noise only
rdac_n inn dac_top_n 1m noisy=0

* trim code behind 1 kohm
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

xdut clk clks inp inn trim0 trim1 trim2 trim3 trim4 outp outn vref vdd 0 comparator

* decision latch of the clock generator as the load
xlatch_p outp set_bar 0 0 vdd vdd set sky130_fd_sc_hd__nor2_1
xlatch_n outn set 0 0 vdd vdd set_bar sky130_fd_sc_hd__nor2_1
cload_p outp 0 17f  $ rest of the latch input and 60 um of route
cload_n outn 0 17f

* preamplifier bias for .noise only, open in transient
lbias_p xdut.intp bias_int 1
lbias_n xdut.intn bias_int 1
vbias bias_int 0 0

.include blocks/comparator.spice

.control
set num_threads=1
save v(clk) v(clks) v(inp) v(inn) v(outp) v(outn) v(xdut.strobe_bar) v(xdut.intp) v(xdut.intn) v(xdut.plate_p4) i(vsup) i(vvref)
let high = vhigh
let half = vhalf
set half = "$&half"
set high = "$&high"

* decision time and kickback at +-0.5 LSB, four common modes
set worst_td = 0
set worst_kick = 0
set worst_peak = 0
set worst_noise = 0
set tint_now = -1
set sign = pos
foreach cmmv 600 300 75 10
  alter vcm dc = $cmmv*1e-3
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
    tran 5p 14n
    let tclk = -1
    let tup = -1
    let tun = -1
    let tsb = -1
    let tint = -1
    meas tran tclk when v(clk)=$half rise=1
    meas tran tup when v(outp)=$half rise=1
    meas tran tun when v(outn)=$half rise=1
    meas tran tsb when v(xdut.strobe_bar)=$half fall=1
    meas tran tint when v(xdut.intp)=$half rise=1
    let vdiff = v(inp) - v(inn)
    let vd_before = 0
    let vd_after = 1
    let vd_max = 1
    let vd_min = -1
    meas tran vd_before find vdiff at=4.9n
    meas tran vd_after find vdiff at=10.9n
    meas tran vd_max max vdiff from=5n to=8.2n
    meas tran vd_min min vdiff from=5n to=8.2n
    if $polarity = 1
      let tdec = tup - tclk
      let good = (tclk gt 0) & (tup gt 0) & (tun lt 0) & (tsb gt 0) & (tint gt 0)
    else
      let tdec = tun - tclk
      let good = (tclk gt 0) & (tun gt 0) & (tup lt 0) & (tsb gt 0) & (tint gt 0)
    end
    if (vd_after gt 0.5) | (vd_max gt 0.5) | (vd_min lt -0.5)
      echo "kickback_read_failed_{$sign}_cm$cmmv = 1"
    end
    if good = 0
      echo "decision_wrong_{$sign}_cm$cmmv = 1"
      let tdec = 1
    end
    let tdec_ns = tdec*1e9
    let tint_ns = (tint - tsb)*1e9
    let kick = abs(vd_after - vd_before)*1e3
    let peak = max(abs(vd_max - vd_before), abs(vd_min - vd_before))*1e3
    echo "t_decision_ns_cm{$cmmv}_$sign = $&tdec_ns"
    echo "kickback_mv_cm{$cmmv}_$sign = $&kick"
    echo "kickback_peak_mv_cm{$cmmv}_$sign = $&peak"
    if $polarity = 1
      set tint_now = "$&tint_ns"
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
  * The preamplifier is held at its integrating point (strobe on, integrating nodes at
  * 0.45 V through 1 H, DAC load removed so that the source reaches the gates) and its
  * input noise density is weighted by sinc^2 of the integration time measured above.
  alter @vclks[pulse] = [ 0 0 1u 0.2n 0.2n 1u 2u ]
  alter @vclk[pulse] = [ $high $high 1u 0.2n 0.2n 1u 2u ]
  alter rbypass_p = 1
  alter rbypass_n = 1
  alter vbias dc = 0.45
  alter vhp dc = 0
  alter vhn dc = 0
  alter rdac_p = 1e12
  alter rdac_n = 1e12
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
  if length(f) lt 100
    echo "noise_analysis_failed_cm$cmmv = 1"
  end
  let white = inoise_spectrum[n-100]*1e9
  let tail_ua = 0
  echo "noise_integration_ns_cm$cmmv = $tint_now"
  echo "noise_density_nv_rthz_cm$cmmv = $&white"
  echo "noise_estimate_mv_rms_cm$cmmv = $&sigma_mv"
  if sigma_mv gt $worst_noise
    set worst_noise = "$&sigma_mv"
  end
  destroy all
  alter @vclks[pulse] = [ $high 0 2n 0.2n 0.2n 1u 2u ]
  alter @vclk[pulse] = [ 0 $high 5n 0.2n 0.2n 3n 6n ]
  alter rbypass_p = 1e15
  alter rbypass_n = 1e15
  alter vbias dc = 0
  alter rdac_p = 1m
  alter rdac_n = 1m
  save v(clk) v(clks) v(inp) v(inn) v(outp) v(outn) v(xdut.strobe_bar) v(xdut.intp) v(xdut.intn) v(xdut.plate_p4) i(vsup) i(vvref)
end
echo "t_decision_ns_worst = $worst_td"
echo "kickback_mv_worst = $worst_kick"
echo "kickback_peak_mv_worst = $worst_peak"
echo "noise_estimate_mv_rms_worst = $worst_noise"

* first decision, strobe at the sampling edge
alter vcm dc = 0.6
alter vhp dc = 0.585e-3
alter vhn dc = -0.585e-3
alter @vclk[pulse] = [ 0 $high 2n 0.2n 0.2n 3n 6n ]
tran 5p 10n
let tclks = -1
let tfirst = -1
meas tran tclks when v(clks)=$half fall=1
meas tran tfirst when v(outp)=$half rise=1
let tplate = -1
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
alter @vclk[pulse] = [ 0 $high 5n 0.2n 0.2n 3n 6n ]

* trim shift, threshold found by bisection at codes 0, 16 and 31
alter vcm dc = 0.6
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
    tran 5p 8n
    let vop = -10
    let von = -10
    meas tran vop find v(outp) at=7.5n
    meas tran von find v(outn) at=7.5n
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

* energy of one sample and ten decisions, then idle current
alter vcm dc = 0.3
alter vhp dc = 0.585e-3
alter vhn dc = -0.585e-3
alter @vclks[pulse] = [ $high 0 2n 0.2n 0.2n 51.5n 1u ]
alter @vclk[pulse] = [ 0 $high 5n 0.2n 0.2n 2.3n 5n ]
tran 10p 60n
let pvdd = -i(vsup)*$high
let pref = -i(vvref)*1.2
let evdd = -1
let eref = -1
let pidle = -1
meas tran evdd integ pvdd from=0 to=60n
meas tran eref integ pref from=0 to=60n
let e_conv = evdd + eref
if (evdd lt 0) | (eref lt -1e-12)
  echo "energy_measure_failed = 1"
end
set e_conv = "$&e_conv"
destroy all
alter @vclks[pulse] = [ $high $high 1u 0.2n 0.2n 1u 2u ]
alter @vclk[pulse] = [ 0 0 1u 0.2n 0.2n 1u 2u ]
tran 10p 20n
let pidle = -1
let pvdd = -i(vsup)*$high - i(vvref)*1.2
meas tran pidle avg pvdd from=10n to=20n
let e_decision_fj = $e_conv/10*1e15
let power_uw = ($e_conv*2e6 + pidle*(500n - 60n)*2e6)*1e6
let pidle_uw = pidle*1e6
let e_conv_fj = $e_conv*1e15
echo "energy_per_conversion_fj = $&e_conv_fj"
echo "energy_per_decision_fj = $&e_decision_fj"
echo "idle_power_uw = $&pidle_uw"
echo "power_2msps_uw = $&power_uw"
destroy all
alter @vclks[pulse] = [ $high 0 2n 0.2n 0.2n 1u 2u ]
alter @vclk[pulse] = [ 0 $high 5n 0.2n 0.2n 3n 6n ]

.endc
.end
