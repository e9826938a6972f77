inshort block bench
.include cells/inshort.spice
.option method=gear reltol=1e-4

* supplies
Vsupply supply 0 {vdd}
Vidd supply vdd_cell 0
Vss vss 0 0

* upstream stage with 10 mV of differential offset
Vsourcep sourcep 0 dc {vdd/2+0.005} ac 0.5
Vsourcen sourcen 0 dc {vdd/2-0.005} ac -0.5
Rsourcep sourcep pinp 1k
Rsourcen sourcen pinn 1k

* test mode from 2 us
Ven en 0 pwl(0 0 2u 0 2.001u {vdd})
Venb enb 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

Xshort pinp pinn inp inn en enb vdd_cell vss inshort

* conveyor, op-amp and servo inputs
Xloadp inp vss cparasitic c=200f
Xloadn inn vss cparasitic c=200f

* on resistance copy, closed, pins at VDD/2 and 1 uA drawn from inp
Vhalf half 0 {vdd/2}
Vclosed closed 0 {vdd}
Xron half half ron_inp ron_inn vss closed supply vss inshort
Iron ron_inp 0 1u

.control
echo "inshort: normal and test mode transient"
tran 2n 4u 0 5n
meas tran idd_normal avg i(vidd) from=1u to=1.9u
meas tran idd_test avg i(vidd) from=3.5u to=3.9u
let residual = v(inp) - v(inn)
meas tran short_v avg residual from=3.5u to=3.9u
meas tran cm_test avg v(inp) from=3.5u to=3.9u
meas tran pin_leak avg i(vsourcep) from=3.5u to=3.9u
let drop = v(half) - v(ron_inp)
meas tran ron_drop find drop at=1u
let ioff_na = abs(idd_normal)*1e9
let itest_ua = abs(idd_test)*1e6
let short_uv = abs(short_v)*1e6
let leak_na = abs(pin_leak)*1e9
let ron_ohm = ron_drop/1e-6
echo "inshort_ron_ohm = $&ron_ohm"
echo "inshort_short_uv = $&short_uv"
echo "inshort_cm_test_v = $&cm_test"
echo "inshort_pin_leak_na = $&leak_na"
echo "inshort_ioff_na = $&ioff_na"
echo "inshort_itest_ua = $&itest_ua"

echo "inshort: normal mode bandwidth"
ac dec 40 1e5 1e10
let gain = db((v(inp) - v(inn))/(v(sourcep) - v(sourcen)))
let dc_gain = gain[0]
let corner_db = dc_gain - 3
meas ac pole when gain=$&corner_db fall=1
let pole_mhz = pole/1e6

echo "inshort_pole_mhz = $&pole_mhz"
.endc

.end
