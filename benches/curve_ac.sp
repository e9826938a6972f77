curve_ac bench: gain and phase of vod/vid at the eight codes, with f0 beside its ideal
.include fixture.inc
.param code=0
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0
* At fast_hot, code 2 found no operating point at 1e-3 from the guesses, which are
* fitted at codes 0, 3 and 7. At 2e-3 every code solves at every corner, and where
* both solve, gain and phase agree within 1e-6 dB and 1e-5 degrees.
.option reltol=2e-3

.control
let f0_list = vector(8)
let ideal_list = vector(8)
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  op
  let ib = ($c + 1) * 2u / 8
  let vt = v(vt)
  set ib_s = "$&ib"
  set vt_s = "$&vt"
  ac dec 100 10k 200meg

  * write gain and phase of this code
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_db = db(h)
  let phase_deg = 180 / pi * cph(h)
  wrdata ac_code{$c}.txt gain_db phase_deg

  * keep f0 and its ideal with the corner's VT and C
  meas ac f90 when phase_deg = -90
  let cref = mag(i(vcref)) / (2 * pi * frequency)
  meas ac cval find cref at = 1meg
  let ideal = 2 * $ib_s / (2 * pi * $vt_s * cval)
  let const.f0_list[$c] = f90
  let const.ideal_list[$c] = ideal
  echo "code $c: f0 $&f90 Hz, ideal $&ideal Hz"
  destroy all
end

* write the f0 table with the code as its scale
* Names differ from the lists in const: a let of a name that const holds
* writes to const and leaves the new plot without it.
setplot new
let code = vector(8)
let f0_hz = const.f0_list
let ideal_hz = const.ideal_list
setscale code
wrdata f0.txt f0_hz ideal_hz
.endc
.end
