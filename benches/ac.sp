ac bench: magnitude of the all-pass from f0/20 to 3*f0 at codes 3, 0 and 7
.include fixture.inc
.param code=3
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0

.control
foreach c 3 0 7
  alterparam code = $c
  reset
  op
  ac dec 200 1k 200meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let ph = 180 / pi * cph(h)
  let hdb = db(h)
  let hdbabs = abs(hdb)
  meas ac f90 when ph = -90
  let flo = f90 / 20
  let fhi = 3 * f90
  meas ac errmax max hdbabs from = $&flo to = $&fhi
  meas ac gain_lf find hdb at = $&flo
  meas ac gain_hf find hdb at = $&fhi
  let f0 = f90 / 1e6

  * name the figures by code; code 3 carries the row's names
  if $c = 3
    set sfx = ""
  else
    set sfx = _code$c
  end
  echo "mag_err{$sfx}_db = $&errmax"
  echo "gain_lf{$sfx}_db = $&gain_lf"
  echo "gain_hf{$sfx}_db = $&gain_hf"
  echo "f0{$sfx}_mhz = $&f0"
  destroy all
end
.endc
.end
