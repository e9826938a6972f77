ibmon bench: bias-monitor current at the ATB pad against IB, top code
.include fixture.inc
.param code=7 atben=1 atbsel1=1 ratb=1
Iref rsup iref dc 2u
Vip sip 0 {vdd/2}
Vin sin 0 {vdd/2}
Vpd pds 0 0

.control
op
* the tester holds the pad at VDD/2 through 1 Ohm and reads the current it sinks
let imon = abs(i(vatb))
let ib = 8 * 2u / 8
let ibmon_err_pct = abs(imon / ib - 1) * 100
let ibmon_ua = imon * 1e6
let ib_ua = ib * 1e6
print ibmon_err_pct ibmon_ua ib_ua
.endc
.end
