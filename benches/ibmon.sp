ibmon bench: bias-monitor current at the ATB pad against IB, top code, through tmctl
.include fixture.inc
.include tmctl.inc
.param code=7 settled=1 ratb=1 cmda=3 cmdb=3 ta=0.1u tb=1
Iref rsup iref dc 2u
Vip sip 0 {vdd/2}
Vin sin 0 {vdd/2}
Vpd pds 0 0

.control
* key and 84 (bias monitor) from 0.1 us
tran 5n 5u 0 20n
* the tester holds the pad at VDD/2 through 1 Ohm and reads the current it sinks
meas tran imon avg i(vatb) from=4u to=5u
meas tran tmon when v(atb_sel1)=0.6 rise=1
let ib = 8 * 2u / 8
let ibmon_err_pct = abs(abs(imon) / ib - 1) * 100
let ibmon_ua = abs(imon) * 1e6
let ib_ua = ib * 1e6
let tmon_us = tmon * 1e6
print ibmon_err_pct ibmon_ua ib_ua tmon_us
.endc
.end
