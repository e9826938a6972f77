tune bench: f0 over 2*IB/(2*pi*VT*C) at each of the eight codes
.include fixture.inc
.param code=0
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0

.control
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  op
  let ib = ($c + 1) * 2u / 8
  let vt = v(vt)
  set ib_s = "$&ib"
  set vt_s = "$&vt"
  ac dec 100 10k 100meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let ph = 180 / pi * cph(h)
  meas ac f90 when ph = -90
  let cref = mag(i(vcref)) / (2 * pi * frequency)
  meas ac cval find cref at = 1meg
  let f0_ratio_code = f90 / (2 * $ib_s / (2 * pi * $vt_s * cval))
  echo "code $c"
  print f0_ratio_code
  destroy all
end
.endc
.end
