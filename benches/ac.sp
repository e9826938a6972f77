ac bench: magnitude of the all-pass from f0/20 to 3*f0 at code 3
.include fixture.inc
.param code=3
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0

.control
op
ac dec 200 1k 200meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
let hdb = db(h)
let hdbabs = abs(hdb)
meas ac f90 when ph = -90
let flo = f90 / 20
let fhi = 3 * f90
meas ac mag_err_db max hdbabs from = $&flo to = $&fhi
meas ac gain_lf_db find hdb at = $&flo
meas ac gain_hf_db find hdb at = $&fhi
let f0_mhz = f90 / 1e6
print f0_mhz
.endc
.end
