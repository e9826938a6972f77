droop bench: offset servo's held state over a long power-down, code 3
.include fixture.inc
.param code=3 tpd=20u settled=1
Iref rsup iref dc 2u
Vip sip 0 {vdd/2}
Vin sin 0 {vdd/2}
* power-down from 2 us for tpd
Vpd pds 0 pwl(0 0 2u 0 2.001u {dvdd} {2u+tpd} {dvdd} {2.001u+tpd} 0)
* Time points every 5 ns through the first 3 us of the wake, when both outputs
* sit near vdd: with the 1 us step limit alone, the step grown over the
* power-down overshoots there and the P x follower stops the run (timestep too
* small at fast_hot). The source drives only its own resistor.
Vstep steps 0 pulse(0 1 {2u+tpd-50n} 5n 5n 5n 20n 153)
Rstep steps 0 1meg

.control
* run a short and a long power-down, each from the servo's settled operating point
* The short one holds the shift that the wake itself gives the integrator, so the
* difference of the two is the droop alone.
foreach t 20u 10m
  alterparam tpd = $t
  reset
  let tend = 2u + $t + 12u
  let twake = 2u + $t
  tran 10n $&tend 0 1u
  let vod = v(outp) - v(outn)
  meas tran vod_before avg vod from = 1u to = 2u
  let ta = twake + 10u
  let tb = twake + 12u
  meas tran vod_after avg vod from = $&ta to = $&tb
  let vint = v(xdut.xcore.xsv.db)
  let t1 = 2u + $t / 2
  meas tran vint1 find vint at = $&t1
  meas tran vint2 find vint at = $&twake
  let shift = vod_after - vod_before
  let slope = (vint2 - vint1) / (twake - t1)
  set shift_$t = "$&shift"
  set slope_$t = "$&slope"
  destroy all
end

let vod_shift_wake_mv = $shift_20u * 1e3
let vod_drift_mv_per_s = ($shift_10m - $shift_20u) / (10m - 20u) * 1e3
let integrator_slope_mv_per_s = $slope_10m * 1e3
print vod_shift_wake_mv
print vod_drift_mv_per_s
print integrator_slope_mv_per_s
.endc
.end
