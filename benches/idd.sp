idd bench: supply current at the top code
.include fixture.inc
.param code=7
Iref rsup iref dc 2u
Vip sip 0 {vdd/2}
Vin sin 0 {vdd/2}
Vpd pds 0 0

.control
tran 2n 3u
let isupply = -(i(vvdd) + i(vdvdd))
meas tran isum avg isupply from = 2u to = 3u
let idd_ma = isum * 1e3
print idd_ma
.endc
.end
