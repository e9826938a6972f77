offset bench: differential output offset in input-short mode, read at the ATB pad
.include fixture.inc
.param code=3 tmshort=1 atben=1 atbsel0=0 settled=1
Iref rsup iref dc 2u
* Two of 30 mismatch samples found no operating point in test mode at 1e-3;
* at 2e-3 they solve, and a sample solved both ways read the same to 1 uV.
.option reltol=2e-3
* 10 mV of upstream offset stays applied through the source resistance
Vip sip 0 {vdd/2+5m}
Vin sin 0 {vdd/2-5m}
Vpd pds 0 0

.control
* outp on the pad, then outn, each from its own operating point
* A transient that flipped the mux at 1 us stalled (timestep too small at the x follower)
* in up to 12 of 30 samples, whichever edge it had.
foreach c 3 0 7
  alterparam code = $c
  alterparam atbsel0 = 0
  reset
  op
  let vatbp = v(atb)
  set vatbp_s = "$&vatbp"
  alterparam atbsel0 = 1
  reset
  op
  let vos = ($vatbp_s - v(atb)) * 1e3
  if $c = 3
    let vos_mv = vos
    print vos_mv
  end
  if $c = 0
    let vos_code0_mv = vos
    print vos_code0_mv
  end
  if $c = 7
    let vos_code7_mv = vos
    print vos_code7_mv
  end
  destroy all
end

* the servo's integrator stays where the operating point put it, at code 3
alterparam code = 3
alterparam atbsel0 = 0
reset
tran 10n 2u 0 10n
let vint = v(xdut.xcore.xsv.db)
let servo_drift_mv_per_ms = abs(vint[length(time) - 1] - vint[0]) / 2u
print servo_drift_mv_per_ms
.endc
.end
