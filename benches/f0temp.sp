f0temp bench: f0 at code 3 with a PTAT reference, against the 27 C ideal
.include fixture.inc
.param code=3
Biref rsup iref i = 2u * (temper + 273.15) / 300.15
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0

* At 85 C on the typical process, with the default DC iteration limit of 100,
* the operating point failed gmin and source stepping and the transient start;
* with 1000, true gmin stepping completes on the state that a temperature sweep
* from 27 C reaches (design notes, Model).
.option itl1=1000

.control
op
* IB that the PTAT reference asks for at this temperature
let ib = 1u * v(vt) / (300.15 * 1.380649e-23 / 1.602176634e-19)
let vt = v(vt)
* IB and VT as they would be at 27 C; both are PTAT here
let scale = 300.15 * 1.380649e-23 / 1.602176634e-19 / vt
set ib27_s = "$&ib"
set scale_s = "$&scale"
ac dec 200 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
meas ac f90 when ph = -90
let cref = mag(i(vcref)) / (2 * pi * frequency)
meas ac cval find cref at = 1meg
let vt27 = 300.15 * 1.380649e-23 / 1.602176634e-19
let f0_ideal27 = 2 * $ib27_s * $scale_s / (2 * pi * vt27 * cval)
let f0_temp_err_pct = abs(f90 / f0_ideal27 - 1) * 100
print f0_temp_err_pct
.endc
.end
