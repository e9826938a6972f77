offset bench: differential output offset in input-short mode, read at the ATB pad
.include fixture.inc
.param code=3 tmshort=1 atben=1 atbsel0=0 settled=1 tsel=1u
Iref rsup iref dc 2u
* Two of 30 mismatch samples found no operating point in test mode at 1e-3;
* at 2e-3 they solve, and a sample solved both ways read the same to 1 uV.
.option reltol=2e-3
* 10 mV of upstream offset stays applied through the source resistance
Vip sip 0 {vdd/2+5m}
Vin sin 0 {vdd/2-5m}
Vpd pds 0 0

.control
foreach c 3 0 7
  * outp on the pad until 1 us, then outn; the servo starts from its operating point
  alterparam code = $c
  reset
  tran 10n 2u 0 10n
  meas tran vatbp avg v(atb) from = 0.6u to = 1u
  meas tran vatbn avg v(atb) from = 1.6u to = 2u
  let vos = (vatbp - vatbn) * 1e3
  let vint = v(xdut.xcore.xsv.db)
  let servo_drift_mv_per_ms = abs(vint[length(time) - 1] - vint[0]) / 2u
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
  print servo_drift_mv_per_ms
  destroy all
end
.endc
.end
