servodrift bench: the servo's integrator after its operating point in input-short mode, code 3
.include fixture.inc
.param code=3 tmshort=1 atben=1 atbsel0=0 settled=1
Iref rsup iref dc 2u
.option reltol=2e-3
Vip sip 0 {vdd/2+5m}
Vin sin 0 {vdd/2-5m}
Vpd pds 0 0

.control
* the integrator stays where the operating point put it if that is the servo's settled state
tran 10n 2u 0 10n
let vint = v(xdut.xcore.xsv.db)
let servo_drift_mv_per_ms = abs(vint[length(time) - 1] - vint[0]) / 2u
print servo_drift_mv_per_ms
.endc
.end
