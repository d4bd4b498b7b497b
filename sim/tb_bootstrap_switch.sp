Bootstrapped switch testbench: sampled sine, on-resistance, hold droop, energy, device voltages, tracking
* Run from the repository root with ngspice -b sim/tb_bootstrap_switch.sp. For another corner, change
* ff_cold in the .lib line below to tt, ss_cold, ff_hot or ss_hot; that section of sim/corners.lib
* sets the models, vsupply and the temperature.
.lib "sim/corners.lib" ff_cold
.csparam vhigh={vsupply}

* supplies, one for the switch under test, one for the over-range switch and one for the side benches
vsup vdd_src 0 {vsupply}
rsup vdd_src vdd 1
vover_sup over_sup_src 0 {vsupply}
rover_sup over_sup_src vdd_over 1
vside side_src 0 {vsupply}
rside side_src vdd_side 1

* 2 MHz sampling clock behind 50 ohm, falling edges at 350.1 ns + k*500 ns. xdut and xover share
* it as the two switches of the converter do, and the side benches have their own copy.
vclks clks_src 0 pulse(0 {vsupply} 100n 0.2n 0.2n 249.8n 500n)
rclks clks_src clks 50
vclks_side clks_side_src 0 pulse(0 {vsupply} 100n 0.2n 0.2n 249.8n 500n)
rclks_side clks_side_src clks_side 50

* -1 dBFS sine at 31/64 of the sampling rate behind 500 ohm
vsine sine 0 sin(0.6 0.5345 0.96875meg 0 0 0)
rsine sine vin 500
xdut vin vout clks vdd 0 bootstrap_switch
cdac vout 0 7.9p  $ DAC top plate with comparator input and trim capacitors, estimate

* full-scale and over-range levels, one a clks period, changing 10 ns into tracking
vover over_src 0 pwl(0 0.6 110n 0.6 120n 1.2 610n 1.2 620n 0 1110n 0 1120n 1.25 1610n 1.25 1620n -0.05
+ 2110n -0.05 2120n 1.25 2610n 1.25 2620n 1.2 3110n 1.2 3120n -0.05 3610n -0.05 3620n 0.6
+ 4110n 0.6 4120n -0.05 4610n -0.05 4620n 1.25 5110n 1.25 5120n 0)
rover over_src over_in 500
vgnd gnd_dut 0 0
xover over_in over_out clks vdd_over gnd_dut bootstrap_switch
cover over_out 0 7.9p

* on-resistance at vin of 0, 0.6 and 1.2 V, 10 uA drawn through each switch
vr0 r0_in 0 0
vr1 r1_in 0 0.6
vr2 r2_in 0 1.2
xron0 r0_in r0_out clks_side vdd_side 0 bootstrap_switch
xron1 r1_in r1_out clks_side vdd_side 0 bootstrap_switch
xron2 r2_in r2_out clks_side vdd_side 0 bootstrap_switch
cr0 r0_out 0 7.9p
cr1 r1_out 0 7.9p
cr2 r2_out 0 7.9p
ir0 r0_out 0 10u
ir1 r1_out 0 10u
ir2 r2_out 0 10u
rr0 r0_out 0 1g
rr1 r1_out 0 1g
rr2 r2_out 0 1g

* hold droop: sample at one level, then move the input 5 ns after the edge
vl0 l0_src 0 pwl(0 0.6 355n 0.6 356n 0)
vl1 l1_src 0 pwl(0 0.6 355n 0.6 356n 1.2)
vl2 l2_src 0 pwl(0 0.01 355n 0.01 356n 1.2)
rl0 l0_src l0_in 500
rl1 l1_src l1_in 500
rl2 l2_src l2_in 500
xleak0 l0_in l0_out clks_side vdd_side 0 bootstrap_switch
xleak1 l1_in l1_out clks_side vdd_side 0 bootstrap_switch
xleak2 l2_in l2_out clks_side vdd_side 0 bootstrap_switch
cl0 l0_out 0 7.9p
cl1 l1_out 0 7.9p
cl2 l2_out 0 7.9p

* tracking with slow clks edges and extra loads
* Each switch takes the over-range levels through its own 500 ohm. The clocks have both edges of
* the given length (0 to 100%) behind 50 ohm, falling from 350 ns + k*500 ns. The extra loads are
* at least half of each node's capacitance: pgate has about 15 fF (9.2 fF kick capacitor, 3.2 fF
* of devices at tt, 2.5 fF of wire) and the gate about 75 fF (53 fF kick capacitor, 17 fF of
* devices, 5 fF of wire).
vclk0p5 clk0p5_src 0 pulse(0 {vsupply} 100n 0.5n 0.5n 249.5n 500n)
vclk1 clk1_src 0 pulse(0 {vsupply} 100n 1n 1n 249n 500n)
vclk2 clk2_src 0 pulse(0 {vsupply} 100n 2n 2n 248n 500n)
vclk3 clk3_src 0 pulse(0 {vsupply} 100n 3n 3n 247n 500n)
rclk0p5 clk0p5_src clk0p5 50
rclk1 clk1_src clk1 50
rclk2 clk2_src clk2 50
rclk3 clk3_src clk3 50
redge0p5 over_src edge0p5_in 500
redge1 over_src edge1_in 500
redge2 over_src edge2_in 500
redge3 over_src edge3_in 500
rpgload over_src pgload_in 500
rgateload over_src gateload_in 500
rbothload over_src bothload_in 500
xedge0p5 edge0p5_in edge0p5_out clk0p5 vdd_side 0 bootstrap_switch
xedge1 edge1_in edge1_out clk1 vdd_side 0 bootstrap_switch
xedge2 edge2_in edge2_out clk2 vdd_side 0 bootstrap_switch
xedge3 edge3_in edge3_out clk3 vdd_side 0 bootstrap_switch
xpgload pgload_in pgload_out clks_side vdd_side 0 bootstrap_switch
xgateload gateload_in gateload_out clks_side vdd_side 0 bootstrap_switch
xbothload bothload_in bothload_out clk2 vdd_side 0 bootstrap_switch
cedge0p5 edge0p5_out 0 7.9p
cedge1 edge1_out 0 7.9p
cedge2 edge2_out 0 7.9p
cedge3 edge3_out 0 7.9p
cpgload pgload_out 0 7.9p
cgateload gateload_out 0 7.9p
cbothload bothload_out 0 7.9p
cpgload_extra xpgload.pgate 0 8f
cgateload_extra xgateload.gate 0 40f
cbothload_pgate xbothload.pgate 0 8f
cbothload_gate xbothload.gate 0 40f

.include blocks/bootstrap_switch.spice

* At ngspice's own reltol the trapezoidal steps ring on hold_low by 70 mV, which reads as device voltage.
.option reltol=1e-4

.control
set num_threads=1
save v(vout) v(vin) v(clks) xdut.gate i(vsup) v(r0_out) v(r1_out) v(r2_out) v(l0_out) v(l1_out) v(l2_out)
save v(over_in) v(over_out) v(vdd_over) v(gnd_dut) xover.clks_bar xover.clks_late xover.hold xover.hold_low
save xover.top xover.bottom xover.gate xover.pgate xover.discharge_mid
save xover.clks_buf xover.set_bias xover.bias_mid xover.set_mid xover.set_low v(over_src)
save v(edge0p5_out) v(edge1_out) v(edge2_out) v(edge3_out) v(pgload_out) v(gateload_out) v(bothload_out)
let high = vhigh
set high = "$&high"
let half = vhigh/2
set half = "$&half"
tran 0.2n 32.9u 0 2n

* turn-off, clks at half supply to the switch gate within 0.3 V of the input
let gate_drive = v(xdut.gate) - v(vin)
let t_clks = -1
let t_off = -1
meas tran t_clks when v(clks)=$half fall=1 td=5u
meas tran t_off when gate_drive=0.3 fall=1 td=5u
let off_delay_ns = (t_off - t_clks)*1e9
if (t_clks lt 0) | (t_off lt 0)
  let off_delay_ns = 99
end
echo "switch_off_delay_ns = $&off_delay_ns"

* device voltages of xover over the whole run, one line for each pair of nets that a device joins
let stress_bottom_gate = vecmax(abs(v(xover.bottom) - v(xover.gate)))
let stress_bottom_hold_low = vecmax(abs(v(xover.bottom) - v(xover.hold_low)))
let stress_bottom_pgate = vecmax(abs(v(xover.bottom) - v(xover.pgate)))
let stress_bottom_top = vecmax(abs(v(xover.bottom) - v(xover.top)))
let stress_bottom_vin = vecmax(abs(v(xover.bottom) - v(over_in)))
let stress_bottom_vout = vecmax(abs(v(xover.bottom) - v(over_out)))
let stress_bottom_vss = vecmax(abs(v(xover.bottom) - v(gnd_dut)))
let stress_bias_mid_set_bias = vecmax(abs(v(xover.bias_mid) - v(xover.set_bias)))
let stress_bias_mid_vss = vecmax(abs(v(xover.bias_mid) - v(gnd_dut)))
let stress_clks_clks_bar = vecmax(abs(v(clks) - v(xover.clks_bar)))
let stress_clks_gate = vecmax(abs(v(clks) - v(xover.gate)))
let stress_clks_vdd = vecmax(abs(v(clks) - v(vdd_over)))
let stress_clks_vss = vecmax(abs(v(clks) - v(gnd_dut)))
let stress_clks_bar_clks_buf = vecmax(abs(v(xover.clks_bar) - v(xover.clks_buf)))
let stress_clks_bar_clks_late = vecmax(abs(v(xover.clks_bar) - v(xover.clks_late)))
let stress_clks_bar_discharge_mid = vecmax(abs(v(xover.clks_bar) - v(xover.discharge_mid)))
let stress_clks_bar_pgate = vecmax(abs(v(xover.clks_bar) - v(xover.pgate)))
let stress_clks_bar_vdd = vecmax(abs(v(xover.clks_bar) - v(vdd_over)))
let stress_clks_bar_vss = vecmax(abs(v(xover.clks_bar) - v(gnd_dut)))
let stress_clks_buf_set_low = vecmax(abs(v(xover.clks_buf) - v(xover.set_low)))
let stress_clks_buf_vdd = vecmax(abs(v(xover.clks_buf) - v(vdd_over)))
let stress_clks_buf_vss = vecmax(abs(v(xover.clks_buf) - v(gnd_dut)))
let stress_clks_late_hold = vecmax(abs(v(xover.clks_late) - v(xover.hold)))
let stress_clks_late_vdd = vecmax(abs(v(xover.clks_late) - v(vdd_over)))
let stress_clks_late_vss = vecmax(abs(v(xover.clks_late) - v(gnd_dut)))
let stress_discharge_mid_gate = vecmax(abs(v(xover.discharge_mid) - v(xover.gate)))
let stress_discharge_mid_vdd = vecmax(abs(v(xover.discharge_mid) - v(vdd_over)))
let stress_discharge_mid_vss = vecmax(abs(v(xover.discharge_mid) - v(gnd_dut)))
let stress_gate_pgate = vecmax(abs(v(xover.gate) - v(xover.pgate)))
let stress_gate_top = vecmax(abs(v(xover.gate) - v(xover.top)))
let stress_gate_vdd = vecmax(abs(v(xover.gate) - v(vdd_over)))
let stress_gate_vin = vecmax(abs(v(xover.gate) - v(over_in)))
let stress_gate_vout = vecmax(abs(v(xover.gate) - v(over_out)))
let stress_hold_hold_low = vecmax(abs(v(xover.hold) - v(xover.hold_low)))
let stress_hold_set_low = vecmax(abs(v(xover.hold) - v(xover.set_low)))
let stress_hold_set_mid = vecmax(abs(v(xover.hold) - v(xover.set_mid)))
let stress_hold_vdd = vecmax(abs(v(xover.hold) - v(vdd_over)))
let stress_hold_vss = vecmax(abs(v(xover.hold) - v(gnd_dut)))
let stress_hold_low_vdd = vecmax(abs(v(xover.hold_low) - v(vdd_over)))
let stress_hold_low_vss = vecmax(abs(v(xover.hold_low) - v(gnd_dut)))
let stress_pgate_set_bias = vecmax(abs(v(xover.pgate) - v(xover.set_bias)))
let stress_pgate_set_mid = vecmax(abs(v(xover.pgate) - v(xover.set_mid)))
let stress_pgate_top = vecmax(abs(v(xover.pgate) - v(xover.top)))
let stress_set_bias_set_mid = vecmax(abs(v(xover.set_bias) - v(xover.set_mid)))
let stress_set_bias_vdd = vecmax(abs(v(xover.set_bias) - v(vdd_over)))
let stress_set_bias_vss = vecmax(abs(v(xover.set_bias) - v(gnd_dut)))
let stress_set_low_set_mid = vecmax(abs(v(xover.set_low) - v(xover.set_mid)))
let stress_set_low_vss = vecmax(abs(v(xover.set_low) - v(gnd_dut)))
let stress_set_mid_vss = vecmax(abs(v(xover.set_mid) - v(gnd_dut)))
let stress_top_vdd = vecmax(abs(v(xover.top) - v(vdd_over)))
let stress_vdd_vss = vecmax(abs(v(vdd_over) - v(gnd_dut)))
let stress_vin_vout = vecmax(abs(v(over_in) - v(over_out)))
let max_device_voltage = 0
foreach pair bottom_gate bottom_hold_low bottom_pgate bottom_top bottom_vin bottom_vout bottom_vss
+ bias_mid_set_bias bias_mid_vss clks_clks_bar clks_gate clks_vdd clks_vss clks_bar_clks_buf
+ clks_bar_clks_late clks_bar_discharge_mid clks_bar_pgate clks_bar_vdd clks_bar_vss clks_buf_set_low
+ clks_buf_vdd clks_buf_vss clks_late_hold clks_late_vdd clks_late_vss discharge_mid_gate
+ discharge_mid_vdd discharge_mid_vss gate_pgate gate_top gate_vdd gate_vin gate_vout hold_hold_low
+ hold_set_low hold_set_mid hold_vdd hold_vss hold_low_vdd hold_low_vss pgate_set_bias pgate_set_mid
+ pgate_top set_bias_set_mid set_bias_vdd set_bias_vss set_low_set_mid set_low_vss set_mid_vss
+ top_vdd vdd_vss vin_vout
  let value = stress_{$pair}
  echo "stress_{$pair}_v = $&value"
  let max_device_voltage = max(max_device_voltage, value)
end
echo "max_device_voltage_v = $&max_device_voltage"
let bottom_min = vecmin(v(xover.bottom))
echo "bottom_min_v = $&bottom_min"

* tracking: held level 20 ns after each sampling edge against the level at the edge
let worst_track = 0
foreach case over edge0p5 edge1 edge2 edge3 pgload gateload bothload
  let worst_case = 0
  let k = 0
  while k <= 9
    let t_edge = 350.1e-9 + k*500e-9
    let t_read = t_edge + 20e-9
    let level = -10
    let held = -10
    meas tran level find v(over_src) at=$&t_edge
    meas tran held find v({$case}_out) at=$&t_read
    let worst_case = max(worst_case, abs(held - level))
    let k = k + 1
  end
  let worst_case_mv = worst_case*1e3
  echo "track_error_mv_{$case} = $&worst_case_mv"
  let worst_track = max(worst_track, worst_case)
end
let worst_track_mv = worst_track*1e3
echo "track_error_mv_max = $&worst_track_mv"

* sampled sequence against the ideal sample
set samples = 64
let re = vector(10)*0
let im = vector(10)*0
let harmonic = vector(10)
let worst_raw = 0
let k = 1
while k <= $samples
  let t_edge = 350.1e-9 + k*500e-9
  let t_read = t_edge + 20e-9
  let held = -10
  meas tran held find v(vout) at=$&t_read
  if held lt -5
    echo "sample_read_failed = $&k"
  end
  let ideal = 0.6 + 0.5345*sin(2*pi*0.96875e6*t_edge)
  let worst_raw = max(worst_raw, abs(held - ideal))
  let phase = 2*pi*31*k/64
  let re = re + held*cos(harmonic*phase)
  let im = im + held*sin(harmonic*phase)
  let k = k + 1
end
let magnitude = sqrt(re^2 + im^2)*2/$samples
let fundamental = magnitude[1]
let distortion = sqrt(mean(magnitude[2,9]^2)*8)
let thd_db = 20*log10(distortion/fundamental)
let worst_raw_mv = worst_raw*1e3
echo "sampled_amplitude_v = $&fundamental"
echo "thd_db = $&thd_db"
echo "sample_error_vs_ideal_mv_max = $&worst_raw_mv"

* residual after the best-fit sine (offset, amplitude, phase)
let offset = re[0]/$samples
let a1 = re[1]*2/$samples
let b1 = im[1]*2/$samples
let worst_fit = 0
let sum_sq = 0
let k = 1
while k <= $samples
  let t_read = 350.1e-9 + k*500e-9 + 20e-9
  let held = -10
  meas tran held find v(vout) at=$&t_read
  let phase = 2*pi*31*k/64
  let residual = held - offset - a1*cos(phase) - b1*sin(phase)
  let worst_fit = max(worst_fit, abs(residual))
  let sum_sq = sum_sq + residual^2
  let k = k + 1
end
let worst_fit_mv = worst_fit*1e3
let rms_fit_mv = sqrt(sum_sq/$samples)*1e3
echo "sample_error_vs_fit_mv_max = $&worst_fit_mv"
echo "sample_error_vs_fit_mv_rms = $&rms_fit_mv"

* on-resistance near the end of a track phase
let ron_0 = -10
let ron_1 = -10
let ron_2 = -10
meas tran ron_0 find v(r0_out) at=10.3u
meas tran ron_1 find v(r1_out) at=10.3u
meas tran ron_2 find v(r2_out) at=10.3u
if (ron_0 lt -5) | (ron_1 lt -5) | (ron_2 lt -5)
  echo "ron_read_failed = 1"
end
let ron_0 = -(ron_0 - 0)/10u
let ron_1 = -(ron_1 - 0.6)/10u
let ron_2 = -(ron_2 - 1.2)/10u
echo "ron_ohm_vin0 = $&ron_0"
echo "ron_ohm_vin0p6 = $&ron_1"
echo "ron_ohm_vin1p2 = $&ron_2"

* hold droop over the first hold phase, after the input step has coupled in
let worst_droop = 0
foreach case 0 1 2
  let early = -10
  let late = -10
  meas tran early find v(l{$case}_out) at=370n
  meas tran late find v(l{$case}_out) at=590n
  if (early lt -5) | (late lt -5)
    echo "droop_read_failed_case$case = 1"
  end
  let droop = (late - early)*1e3
  echo "hold_level_v_case$case = $&early"
  echo "hold_droop_mv_case$case = $&droop"
  let worst_droop = max(worst_droop, abs(droop))
end
echo "hold_droop_mv_worst = $&worst_droop"

* supply energy of one clock period in steady state
let psup = -i(vsup)*$high
let energy = -1
meas tran energy integ psup from=20.1u to=20.6u
if energy lt 0
  echo "energy_measure_failed = 1"
end
let energy_pj = energy*1e12
let power_uw = energy*2e6*1e6
echo "energy_per_cycle_pj = $&energy_pj"
echo "power_2msps_uw = $&power_uw"
.endc
.end
