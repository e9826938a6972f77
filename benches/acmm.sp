acmm bench: magnitude error from f0/20 to 3*f0 at code 3, for the mismatch samples
.include fixture.inc
.param code=3
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0

.control
* f0 at code 3 reads 2.06 to 2.43 MHz over the corners, so 50 kHz to 20 MHz holds the band
op
ac dec 100 50k 20meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
let hdbabs = abs(db(h))
meas ac f90 when ph = -90
let flo = f90 / 20
let fhi = 3 * f90
meas ac mag_err_db max hdbabs from = $&flo to = $&fhi
print mag_err_db
.endc
.end
