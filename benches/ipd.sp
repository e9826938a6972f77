ipd bench: supply current in power-down with iref on
.include fixture.inc
.param code=7
Iref rsup iref dc 2u
Vip sip 0 {vdd/2}
Vin sin 0 {vdd/2}
Vpd pds 0 pwl(0 0 10n 0 11n {dvdd})

.control
tran 10n 20u
let isupply = -(i(vvdd) + i(vdvdd))
meas tran isum avg isupply from = 18u to = 20u
let ipd_ua = isum * 1e6
print ipd_ua
meas tran iref_v avg v(iref) from = 18u to = 20u
.endc
.end
