Clock generator testbench: two conversions driven by the comparator, with a thermometer of hd flops
* Run from the repository root with ngspice -b sim/tb_clock_generator.sp. For another corner,
* change tt in the .lib line below to ss_cold or ff_hot; that section of sim/corners.lib sets the
* models, vsupply and the temperature.
.lib "sim/corners.lib" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "blocks/clock_generator.spice"
.include "blocks/comparator.spice"
.include "blocks/vref_decap.spice"
.param vdd={vsupply}

* supplies, the comparator on its own so that the clock generator's energy can be read
vsupply supply 0 {vdd}
rsupply supply vdd 1
vcomparator comparator_supply 0 {vdd}
rcomparator comparator_supply vdd_cmp 1
vlogic vddl 0 {vdd}
vground vss 0 0
vrefsrc vref_src 0 1.2
rref vref_src vref_bond 10
lref vref_bond vref 1n
xdecap vref vss vref_decap

* sample clock, 2 MHz, first sampling edge at 30 ns
vclks clks_src 0 pulse({vdd} 0 30n 0.2n 0.2n 249.8n 500n)
rclks clks_src clks 50
xclks_inv clks vss vss vddl vddl clks_b sky130_fd_sc_hd__inv_1

* device under test
x1 clks outp outn rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 eoc clkc cmp clkr done vdd vss clock_generator

* comparator, trim code 16 behind 1 kohm, wired as in sar_core
xcmp clkc clks inp inn trim0 trim1 trim2 trim3 trim4 outp outn vref vdd_cmp vss comparator
vtrimhigh trimhigh 0 {vdd}
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vss 1k
rtrim4 trimhigh trim4 1k
cwclkc clkc vss 3f  $ wire estimates of sar_core
cwoutp outp vss 2.5f
cwoutn outn vss 2.5f

* next-stage loads, estimates
* clkr: ten thermometer flops below plus sar_logic's clock wire, 200 um of met1
cclkr clkr vss 20f
* cmp: ten capture flops below plus 50 um of met1
ccmp cmp vss 5f
* sar_logic's output register, ten clock pins at about 1 fF
cdone done vss 10f

* comparator inputs, 0.5 LSB either way at 0.6 V common mode, in place of the top plates
* The sign of each decision follows the pattern below, and it changes when the thermometer
* advances after clkr, as the DAC would. Each side is about 7.9 pF (array, trim and wiring)
* behind 10 ohm, so it settles within 0.1 ns.
binp inp_src 0 v=0.6 + 0.585e-3*(2*v(bit) - 1)
binn inn_src 0 v=0.6 - 0.585e-3*(2*v(bit) - 1)
rinp inp_src inp 10
rinn inn_src inn 10
cinp inp vss 7.9p
cinn inn vss 7.9p

* decision number from the thermometer, and the pattern 1011001010 in the first conversion,
* its complement in the second
bindex index 0 v=u(v(t1)-0.9)+u(v(t2)-0.9)+u(v(t3)-0.9)+u(v(t4)-0.9)+u(v(t5)-0.9)+u(v(t6)-0.9)+u(v(t7)-0.9)+u(v(t8)-0.9)+u(v(t9)-0.9)+u(v(t10)-0.9)
bpattern pattern 0 v=(v(index)<0.5)?1:((v(index)<1.5)?0:((v(index)<2.5)?1:((v(index)<3.5)?1:((v(index)<4.5)?0:((v(index)<5.5)?0:((v(index)<6.5)?1:((v(index)<7.5)?0:((v(index)<8.5)?1:0))))))))
vsecond second 0 pwl(0 0 300n 0 300.1n 1)
bbit bit 0 v=(v(second)>0.5)?(1-v(pattern)):v(pattern)

* step guard
* While the converter converts, a sine current into a node of its own holds the time step near
* 30 ps, so that no step runs through the comparator's latch or a unit edge
* (doc/notes/benches-step-guard.md).
bguard 0 guard i = (v(clks) < {vdd/2}) * (v(done) < {vdd/2}) * 1m * sin(1.5708e+10 * time)
cguard guard 0 1p
rguard guard 0 100k

* sar_logic thermometer, reset while clks is high
xt1 clkr vddl clks_b vss vss vddl vddl t1 sky130_fd_sc_hd__dfrtp_1
xt2 clkr t1 clks_b vss vss vddl vddl t2 sky130_fd_sc_hd__dfrtp_1
xt3 clkr t2 clks_b vss vss vddl vddl t3 sky130_fd_sc_hd__dfrtp_1
xt4 clkr t3 clks_b vss vss vddl vddl t4 sky130_fd_sc_hd__dfrtp_1
xt5 clkr t4 clks_b vss vss vddl vddl t5 sky130_fd_sc_hd__dfrtp_1
xt6 clkr t5 clks_b vss vss vddl vddl t6 sky130_fd_sc_hd__dfrtp_1
xt7 clkr t6 clks_b vss vss vddl vddl t7 sky130_fd_sc_hd__dfrtp_1
xt8 clkr t7 clks_b vss vss vddl vddl t8 sky130_fd_sc_hd__dfrtp_1
xt9 clkr t8 clks_b vss vss vddl vddl t9 sky130_fd_sc_hd__dfrtp_1
xt10 clkr t9 clks_b vss vss vddl vddl t10 sky130_fd_sc_hd__dfrtp_1
vrst2 rst2 t10 0
vrst3 rst3 t9 0
vrst4 rst4 t8 0
vrst5 rst5 t7 0
vrst6 rst6 t6 0
vrst7 rst7 t5 0
vrst8 rst8 t4 0
vrst9 rst9 t3 0
vrst10 rst10 t2 0
veoc eoc t10 0

* capture flops, one per decision, clocked by its thermometer stage
xq1 t1 cmp clks_b vss vss vddl vddl q1 sky130_fd_sc_hd__dfrtp_1
xq2 t2 cmp clks_b vss vss vddl vddl q2 sky130_fd_sc_hd__dfrtp_1
xq3 t3 cmp clks_b vss vss vddl vddl q3 sky130_fd_sc_hd__dfrtp_1
xq4 t4 cmp clks_b vss vss vddl vddl q4 sky130_fd_sc_hd__dfrtp_1
xq5 t5 cmp clks_b vss vss vddl vddl q5 sky130_fd_sc_hd__dfrtp_1
xq6 t6 cmp clks_b vss vss vddl vddl q6 sky130_fd_sc_hd__dfrtp_1
xq7 t7 cmp clks_b vss vss vddl vddl q7 sky130_fd_sc_hd__dfrtp_1
xq8 t8 cmp clks_b vss vss vddl vddl q8 sky130_fd_sc_hd__dfrtp_1
xq9 t9 cmp clks_b vss vss vddl vddl q9 sky130_fd_sc_hd__dfrtp_1
xq10 t10 cmp clks_b vss vss vddl vddl q10 sky130_fd_sc_hd__dfrtp_1

.save v(clks) v(clkc) v(clkr) v(cmp) v(done) v(vddl) i(vsupply)
.save v(x1.clks_late) v(x1.valid) v(x1.pulse) v(x1.busy) v(x1.clear_b)
.save v(x1.u1) v(x1.u2) v(x1.u3) v(x1.u4) v(x1.u5) v(x1.u6) v(x1.u7) v(x1.u8) v(x1.u9) v(x1.u10)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)

.control
set num_threads=1
option trtol=1
tran 20p 640n 0 2n

let supply_level = -1
meas tran supply_level find v(vddl) at=1n
let half = supply_level / 2
let failed = 0
if supply_level < 0
  let failed = 1
end
let t_setup_min = 1
let d_min = 1
let w_min = 1
let ratio_u10 = 100
let ratio_last = 100
let t_first_min = 1
let hold_min = 1
let setup_min = 1
let last_bit_max = 0
let valid_max = 0
let energy_conversion = 0
let clkr_time = vector(10)
let capture_errors = 0
let rises_bad = 0

let pattern1 = vector(10)
compose pattern1 values 1 0 1 1 0 0 1 0 1 0

let conversion = 0
while conversion < 2
  let start = 30n + conversion * 500n
  let stop = start + 249n

  * sampling edge and first strobe
  let tf = -1
  meas tran tf when v(clks)=$&half fall=1 from=$&start
  let clkc1 = -1
  meas tran clkc1 when v(clkc)=$&half rise=1 from=$&start
  if tf < 0 or clkc1 < 0
    let failed = failed + 1
  end
  let t_first = clkc1 - tf
  if t_first < t_first_min
    let t_first_min = t_first
  end

  * exactly ten strobes
  let strobe10 = -1
  let strobe11 = -1
  meas tran strobe10 when v(clkc)=$&half rise=10 from=$&start to=$&stop
  meas tran strobe11 when v(clkc)=$&half rise=11 from=$&start to=$&stop
  if strobe10 < 0 or strobe11 > 0
    let rises_bad = rises_bad + 1
  end

  * unit delay and one-shot width, first decision
  let ta = -1
  let tb = -1
  meas tran ta when v(x1.u2)=$&half rise=1 from=$&start
  meas tran tb when v(x1.u9)=$&half rise=1 from=$&start
  let d = (tb - ta) / 7
  if ta < 0 or tb < 0
    let failed = failed + 1
  end
  if d < d_min
    let d_min = d
  end
  let w = -1
  meas tran w trig v(x1.pulse) val=$&half rise=1 from=$&start targ v(x1.pulse) val=$&half fall=1 from=$&start
  if w < 0
    let failed = failed + 1
  end
  if w < w_min
    let w_min = w
  end
  let wu10 = -1
  meas tran wu10 trig v(x1.u10) val=$&half rise=1 from=$&start targ v(x1.u10) val=$&half fall=1 from=$&start
  if wu10 < 0
    let failed = failed + 1
  end
  if wu10 / d < ratio_u10
    let ratio_u10 = wu10 / d
  end

  * every decision
  let i = 1
  while i <= 10
    let tr = -1
    meas tran tr when v(clkr)=$&half rise=$&i from=$&start
    let tc = -1
    meas tran tc when v(x1.clear_b)=$&half fall=$&i from=$&start
    if tr < 0 or tc < 0
      let failed = failed + 1
    end
    let clkr_time[i - 1] = tr
    let tv = -1
    meas tran tv when v(x1.valid)=$&half rise=$&i from=$&start
    let tk = -1
    meas tran tk when v(clkc)=$&half rise=$&i from=$&start
    if tv < 0 or tk < 0
      let failed = failed + 1
    end
    if tv - tk > valid_max
      let valid_max = tv - tk
    end
    if tr - tv < t_setup_min
      let t_setup_min = tr - tv
    end
    let hold = tc - tr
    if hold < hold_min
      let hold_min = hold
    end

    * pulse leaving the last active unit, u(11-i), on its i-th pass
    let last = 11 - i
    let wl = -1
    meas tran wl trig v(x1.u$&last) val=$&half rise=$&i from=$&start targ v(x1.u$&last) val=$&half fall=$&i from=$&start
    if wl < 0
      let failed = failed + 1
    end
    if wl / d < ratio_last
      let ratio_last = wl / d
    end

    * window from this clkr to the next strobe, or to done
    let tn = -1
    if i < 10
      let j = i + 1
      meas tran tn when v(clkc)=$&half rise=$&j from=$&start
    else
      meas tran tn when v(done)=$&half rise=1 from=$&start
    end
    if tn < 0
      let failed = failed + 1
    end
    if conversion = 0
      let window_ns = (tn - tr) * 1e9
      echo "window_ns_$&i = $&window_ns"
    end
    let i = i + 1
  end

  * cmp ahead of clkr, on every decision of 1
  let i = 1
  let k = 0
  while i <= 10
    let bit = pattern1[i - 1]
    if conversion = 1
      let bit = 1 - bit
    end
    if bit > 0.5
      let k = k + 1
      let tcmp = -1
      meas tran tcmp when v(cmp)=$&half rise=$&k from=$&start
      let setup = clkr_time[i - 1] - tcmp
      if tcmp < 0
        let failed = failed + 1
      end
      if setup < setup_min
        let setup_min = setup
      end
    end
    let i = i + 1
  end

  * last bit and energy
  let tdone = -1
  meas tran tdone when v(done)=$&half rise=1 from=$&start
  if tdone < 0
    let failed = failed + 1
  end
  if tdone - tf > last_bit_max
    let last_bit_max = tdone - tf
  end
  let charge = 0
  if conversion = 0
    let period_end = start + 500n
    meas tran charge integ i(vsupply) from=$&start to=$&period_end
  end
  let energy = -charge * supply_level
  if conversion = 0
    let energy_conversion = energy
  end

  * captured code against the pattern
  let capture_time = tdone + 5n
  let i = 1
  while i <= 10
    let q = -1
    meas tran q find v(q$&i) at=$&capture_time
    let bit = pattern1[i - 1]
    if conversion = 1
      let bit = 1 - bit
    end
    if q < -0.5 or abs(q / supply_level - bit) > 0.5
      let capture_errors = capture_errors + 1
    end
    let i = i + 1
  end

  let conversion = conversion + 1
end

* clkc while clks is high, second sampling phase
let clkc_sampling = -1
meas tran clkc_sampling max v(clkc) from=281n to=529n

* figures
let d_ns = d_min * 1e9
let w_ns = w_min * 1e9
let t_first_ns = t_first_min * 1e9
let hold_margin_ns = hold_min * 1e9
let setup_ns = setup_min * 1e9
let t_setup_ns = t_setup_min * 1e9
let last_bit_ns = last_bit_max * 1e9
let energy_pj = energy_conversion * 1e12
let power_uw = energy_conversion * 2e6 * 1e6
echo "d_ns = $&d_ns"
echo "w_ns = $&w_ns"
let w_over_d = w_min / d_min
echo "w_over_d = $&w_over_d"
echo "pulse_u10_over_d = $&ratio_u10"
echo "pulse_last_unit_over_d = $&ratio_last"
echo "t_first_ns = $&t_first_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "t_setup_ns = $&t_setup_ns"
let valid_ns = valid_max * 1e9
echo "clkc_to_valid_ns_max = $&valid_ns"
echo "cmp_setup_to_clkr_ns = $&setup_ns"
echo "last_bit_ns = $&last_bit_ns"
echo "energy_per_conversion_pj = $&energy_pj"
echo "power_uw = $&power_uw"
echo "clkc_rise_count_errors = $&rises_bad"
echo "clkc_max_while_sampling_v = $&clkc_sampling"
echo "capture_errors = $&capture_errors"
echo "failed_measures = $&failed"
.endc
.end
