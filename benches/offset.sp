offset bench: differential output offset in input-short mode, read at the ATB pad
.include fixture.inc
.param code=3 tmshort=1 atben=1 atbsel0=0 settled=1
Iref rsup iref dc 2u
* 10 mV of upstream offset stays applied through the source resistance
Vip sip 0 {vdd/2+5m}
Vin sin 0 {vdd/2-5m}
Vpd pds 0 0

.control
foreach c 3 0 7
  * outp on the pad, then outn
  alterparam code = $c
  alterparam atbsel0 = 0
  reset
  op
  let vint0 = v(xdut.xcore.xsv.db)
  set vint0_s = "$&vint0"
  tran 20n 2u 0 20n
  meas tran vatbp avg v(atb) from = 1.5u to = 2u
  let drift = abs(v(xdut.xcore.xsv.db)[length(time) - 1] - $vint0_s) / 2u
  set vp_s = "$&vatbp"
  set drift_s = "$&drift"
  destroy all
  alterparam atbsel0 = 1
  reset
  op
  tran 20n 2u
  meas tran vatbn avg v(atb) from = 1.5u to = 2u
  let vos = ($vp_s - vatbn) * 1e3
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
  let servo_drift_mv_per_ms = $drift_s
  print servo_drift_mv_per_ms
  destroy all
end
.endc
.end
