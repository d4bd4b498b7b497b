* tb_sar_logic: one conversion of the SAR register on hd cell transistors
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vsupply=1.8
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "build/sar_logic.spice"
.include "blocks/dac_driver.spice"
.include "blocks/cdac.spice"
.include "blocks/vref_decap.spice"

* supplies, the loads' cells on a supply of their own
vsup vdd_src 0 {vsupply}
rsup vdd_src vdd 1
vaux vaux_src 0 {vsupply}
raux vaux_src vaux 1
vref_src vref_bench 0 1.2
rref vref_bench vref_l 10
lref vref_l vref 1n
xdecap vref 0 vref_decap

* sampling phase until 5 ns and again from 255 ns
vclks clks_src 0 pwl(0 {vsupply} 5n {vsupply} 5.2n 0 255n 0 255.2n {vsupply} 505n {vsupply} 505.2n 0)
rclks clks_src clks 50

* ten clkr pulses, the bit cycle shrinking by 0.4 ns to 2.5 ns at the end
vclkr clkr_src 0 pwl(0 0 6.90n 0 7.10n {vsupply} 7.90n {vsupply} 8.10n 0 12.60n 0 12.80n {vsupply} 13.60n {vsupply} 13.80n 0
+ 17.90n 0 18.10n {vsupply} 18.90n {vsupply} 19.10n 0 22.80n 0 23.00n {vsupply} 23.80n {vsupply} 24.00n 0
+ 27.30n 0 27.50n {vsupply} 28.30n {vsupply} 28.50n 0 31.40n 0 31.60n {vsupply} 32.40n {vsupply} 32.60n 0
+ 35.10n 0 35.30n {vsupply} 36.10n {vsupply} 36.30n 0 38.40n 0 38.60n {vsupply} 39.40n {vsupply} 39.60n 0
+ 41.30n 0 41.50n {vsupply} 42.30n {vsupply} 42.50n 0 43.80n 0 44.00n {vsupply} 44.80n {vsupply} 45.00n 0)
rclkr clkr_src clkr 50

* decisions 1 0 1 1 0 0 1 1 0 1, each set 0.4 ns before its clkr and held 1.2 ns after it
vcmp cmp_src 0 pwl(0 0 6.50n 0 6.70n {vsupply} 8.10n {vsupply} 8.30n 0 17.50n 0 17.70n {vsupply} 19.10n {vsupply} 19.30n 0
+ 22.40n 0 22.60n {vsupply} 24.00n {vsupply} 24.20n 0 34.70n 0 34.90n {vsupply} 36.30n {vsupply} 36.50n 0
+ 38.00n 0 38.20n {vsupply} 39.60n {vsupply} 39.80n 0 43.40n 0 43.60n {vsupply} 45.00n {vsupply} 45.20n 0)
rcmp cmp_src cmp 50

* done at the end of the last window
vdone done_src 0 pwl(0 0 45.9n 0 46.1n {vsupply} 47.9n {vsupply} 48.1n 0)
rdone done_src done 50

xlogic clks clkr cmp done dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy vdd 0 sar_logic

* DAC drivers and arrays on both sides
xdrvp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 dac_driver
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 cdac
xdrvn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 dac_driver
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 cdac
rtopp topp 0 1g
rtopn topn 0 1g

* window resets into the unit chain's NOR2 inputs, eoc into the clock generator
xl2 rst2 0 0 0 vaux vaux l2 sky130_fd_sc_hd__nor2_1
xl3 rst3 0 0 0 vaux vaux l3 sky130_fd_sc_hd__nor2_1
xl4 rst4 0 0 0 vaux vaux l4 sky130_fd_sc_hd__nor2_1
xl5 rst5 0 0 0 vaux vaux l5 sky130_fd_sc_hd__nor2_1
xl6 rst6 0 0 0 vaux vaux l6 sky130_fd_sc_hd__nor2_1
xl7 rst7 0 0 0 vaux vaux l7 sky130_fd_sc_hd__nor2_1
xl8 rst8 0 0 0 vaux vaux l8 sky130_fd_sc_hd__nor2_1
xl9 rst9 0 0 0 vaux vaux l9 sky130_fd_sc_hd__nor2_1
xl10 rst10 0 0 0 vaux vaux l10 sky130_fd_sc_hd__nor2_1
xleoc eoc 0 0 vaux vaux leoc sky130_fd_sc_hd__inv_1

* output pins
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

.control
set num_threads=1
save v(clks) v(clkr) v(done) v(vdd_src) i(vsup) v(xlogic.t1) v(xlogic.last)
+ v(dp8) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0)
+ v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(rst2) v(rst3) v(rst4) v(rst5) v(rst6) v(rst7) v(rst8) v(rst9) v(rst10) v(eoc)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(drdy)
tran 20p 510n 0 50p

let vdd_level = -99
meas tran vdd_level find v(vdd_src) at=1n
let half = vdd_level/2
let failures = 0
if vdd_level = -99
  let failures = failures + 1
end
let pattern = vector(10)
let pattern[0] = 1
let pattern[1] = 0
let pattern[2] = 1
let pattern[3] = 1
let pattern[4] = 0
let pattern[5] = 0
let pattern[6] = 1
let pattern[7] = 1
let pattern[8] = 0
let pattern[9] = 1

* thermometer: t(i) rises after clkr i and before clkr i+1
let i = 1
let clkr_to_t_max = 0
let clkr_to_t_min = 1
foreach node xlogic.t1 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2
  let tclk = -1
  let tthermo = -1
  meas tran tclk when v(clkr)=$&half rise=$&i
  meas tran tthermo when v($node)=$&half rise=1
  let delay = tthermo - tclk
  if (tclk < 0) | (tthermo < 0) | (delay < 0) | (delay > 2n)
    echo "thermometer_fail_t$&i = 1"
    let failures = failures + 1
  end
  if delay > clkr_to_t_max
    let clkr_to_t_max = delay
  end
  if delay < clkr_to_t_min
    let clkr_to_t_min = delay
  end
  echo "clkr_to_t$&i = $&delay"
  let i = i + 1
end
let teoc = -1
let trst2 = -1
meas tran teoc when v(eoc)=$&half rise=1
meas tran trst2 when v(rst2)=$&half rise=1
if (teoc < 0) | (trst2 < 0)
  let failures = failures + 1
end
let eoc_skew = teoc - trst2
echo "eoc_minus_rst2 = $&eoc_skew"
echo "clkr_to_t_max = $&clkr_to_t_max"
echo "clkr_to_t_min = $&clkr_to_t_min"

* decision pairs: exactly one flop set, the right one, and its delay from t(i)
let i = 1
let t_to_pair_max = 0
let clkr_to_pair_max = 0
foreach node xlogic.t1 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3
  let bit = 9 - i
  let vp = -99
  let vn = -99
  meas tran vp find v(dp$&bit) at=50n
  meas tran vn find v(dn$&bit) at=50n
  if (vp = -99) | (vn = -99)
    let failures = failures + 1
  end
  let setp = vp gt half
  let setn = vn gt half
  if (setp + setn) <> 1
    echo "pair_fail_b$&bit = 1"
    let failures = failures + 1
  end
  if setp <> pattern[i-1]
    echo "decision_fail_b$&bit = 1"
    let failures = failures + 1
  end
  let tthermo = -1
  let tpair = -1
  meas tran tthermo when v($node)=$&half rise=1
  if setp
    meas tran tpair when v(dp$&bit)=$&half rise=1
  else
    meas tran tpair when v(dn$&bit)=$&half rise=1
  end
  let tclk = -1
  meas tran tclk when v(clkr)=$&half rise=$&i
  if (tthermo < 0) | (tpair < tthermo) | (tclk < 0)
    echo "pair_delay_fail_b$&bit = 1"
    let failures = failures + 1
  end
  let delay = tpair - tthermo
  let total = tpair - tclk
  if delay > t_to_pair_max
    let t_to_pair_max = delay
  end
  if total > clkr_to_pair_max
    let clkr_to_pair_max = total
  end
  echo "pair_b$&bit = $&setp $&setn"
  let i = i + 1
end
let vlast = -99
meas tran vlast find v(xlogic.last) at=50n
if vlast = -99
  let failures = failures + 1
end
if (vlast gt half) <> pattern[9]
  echo "decision_fail_10 = 1"
  let failures = failures + 1
end
echo "t_to_pair_max = $&t_to_pair_max"
echo "clkr_to_pair_max = $&clkr_to_pair_max"

* output code and drdy, after done and again inside the next sampling phase
let code = 0
let held = 0
let cleared = 0
let j = 0
while j < 10
  let vd = -99
  let vh = -99
  meas tran vd find v(d$&j) at=60n
  meas tran vh find v(d$&j) at=300n
  if (vd = -99) | (vh = -99)
    let failures = failures + 1
  end
  let code = code + (vd gt half)*(2^j)
  let held = held + (vh gt half)*(2^j)
  let j = j + 1
end
let j = 0
while j < 9
  let vp = -99
  let vn = -99
  meas tran vp find v(dp$&j) at=300n
  meas tran vn find v(dn$&j) at=300n
  if (vp = -99) | (vn = -99)
    let failures = failures + 1
  end
  let cleared = cleared + (vp gt half) + (vn gt half)
  let j = j + 1
end
let tdone = -1
let tdrdy = -1
let tclks = -1
let tdrdy_low = -1
let qcycle = 1
meas tran tdone when v(done)=$&half rise=1
meas tran tdrdy when v(drdy)=$&half rise=1
meas tran tclks when v(clks)=$&half rise=1
meas tran tdrdy_low when v(drdy)=$&half fall=1
let done_to_drdy = tdrdy - tdone
let clks_to_drdy_low = tdrdy_low - tclks
echo "code = $&code"
echo "code_expected = 717"
echo "code_held_in_sampling = $&held"
echo "pairs_set_in_sampling = $&cleared"
echo "done_to_drdy = $&done_to_drdy"
echo "clks_to_drdy_low = $&clks_to_drdy_low"
if (code <> 717) | (held <> 717) | (cleared <> 0) | (tdone < 0) | (tdrdy < 0) | (tclks < 0) | (tdrdy_low < 0) | (done_to_drdy < 0) | (clks_to_drdy_low < 0)
  let failures = failures + 1
end

* energy of one 500 ns conversion cycle from vdd
meas tran qcycle integ i(vsup) from=5n to=505n
let energy = -qcycle*vdd_level
if qcycle = 1
  let failures = failures + 1
end
let power = energy*2e6
echo "energy_per_conversion = $&energy"
echo "power_2msps = $&power"
echo "logic_failures = $&failures"
.endc
.end
