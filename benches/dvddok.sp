dvddok block bench
.include cells/dvddok.spice
.option method=gear reltol=1e-4 abstol=1e-13

* supplies
* vdd ramps over 2 us, dvdd follows 5 us later and is removed at 200 us
Vsupply supply 0 pwl(0 0 2u {vdd})
Vidd supply vdd_cell 0
Vlogic dvdd 0 pwl(0 0 7u 0 8u {dvdd} 200u {dvdd} 201u 0)
Vss vss 0 0

* pd bit from its level shifter, driven directly
* Through 1 kOhm into 10 fF the node's 10 ps time constant stalled the fast_cold crossing
* (timestep too small at pdin, 2.7 us) with nothing switching.
Vpdin pdin 0 pwl(0 0 160u 0 160.001u {vdd} 199u {vdd} 199.001u 0)

Xdetect dvdd pdin pd pdb ok okb vdd_cell vss dvddok

* second copy on a floating dvdd of 0.1 pF
Cfloat float_dvdd vss 0.1p
Rfloat float_dvdd vss 10meg
Xfloat float_dvdd pdin float_pd float_pdb float_ok float_okb supply vss dvddok
Xwfloatok float_ok vss cparasitic c=30f
Xwfloatokb float_okb vss cparasitic c=100f

* next-stage loads
Xwok ok vss cparasitic c=30f
Xwokb okb vss cparasitic c=100f

.control
echo "dvddok: supply ramp, pd and dvdd loss transient"
tran 5n 300u 0 20n
let supply_v = v(supply)[length(v(supply)) - 1]
let high = 0.9*supply_v
let low = 0.1*supply_v

* ok through the vdd ramp
meas tran ok_ramp_max max v(ok) from=0 to=7u
meas tran ok_up find v(ok) at=10u
meas tran ok_rise when v(ok)=$&high rise=1
meas tran dvdd_at_rise find v(dvdd) when v(ok)=$&high rise=1
let ramp_ok = 0
if ok_ramp_max < low
  if ok_up > high
    let ramp_ok = 1
  end
end

* ok on the floating copy
meas tran float_ok_max max v(float_ok)
meas tran float_dvdd_max max v(float_dvdd)
let float_ok = 0
if float_ok_max < low
  let float_ok = 1
end

* pd and pdb in each state
meas tran pd_absent find v(pd) at=6.9u
meas tran pdb_absent find v(pdb) at=6.9u
meas tran pd_normal find v(pd) at=159u
meas tran pdb_normal find v(pdb) at=159u
meas tran pd_asserted find v(pd) at=198u
meas tran pdb_asserted find v(pdb) at=198u
let pd_ok = 0
if pd_absent > high & pdb_absent < low & pd_normal < low & pdb_normal > high
  if pd_asserted > high & pdb_asserted < low
    let pd_ok = 1
  end
end

* static current from both supplies
let isum = i(vidd) - i(vlogic)
meas tran i_absent avg isum from=5u to=6.9u
meas tran i_present avg isum from=150u to=159u
meas tran i_present_pd avg isum from=190u to=198u
meas tran i_lost avg isum from=290u to=299u
let i_absent_na = abs(i_absent)*1e9
let i_present_na = abs(i_present)*1e9
let i_worst = i_absent_na
if abs(i_present_pd)*1e9 > i_worst
  let i_worst = abs(i_present_pd)*1e9
end
if i_present_na > i_worst
  let i_worst = i_present_na
end
if abs(i_lost)*1e9 > i_worst
  let i_worst = abs(i_lost)*1e9
end

* ok release after dvdd is removed
meas tran ok_fall when v(ok)=$&low fall=last
let loss_us = (ok_fall - 201e-6)*1e6
meas tran ok_end find v(ok) at=300u
if ok_end > low
  let loss_us = 1e3
end

echo "dvddok_ramp_ok = $&ramp_ok"
echo "dvddok_ok_ramp_max_v = $&ok_ramp_max"
echo "dvddok_threshold_v = $&dvdd_at_rise"
echo "dvddok_float_ok = $&float_ok"
echo "dvddok_float_dvdd_v = $&float_dvdd_max"
echo "dvddok_pd_ok = $&pd_ok"
echo "dvddok_i_absent_na = $&i_absent_na"
echo "dvddok_i_present_na = $&i_present_na"
echo "dvddok_i_na = $&i_worst"
echo "dvddok_loss_us = $&loss_us"
.endc

.end
