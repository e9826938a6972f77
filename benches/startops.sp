startops bench: operating points from summing-node guesses in both directions, code 3
.include fixture.inc
.param code=3
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0

.control
* list the guesses: plain, each summing node low, then each high
op
let vmid = v(vdd) / 2
let vhigh = v(vdd) - 0.2
set vmid_s = "$&vmid"
set vhigh_s = "$&vhigh"
destroy all
setplot const
compose guessp values $vmid_s 0.1 $vmid_s $vhigh_s $vmid_s
compose guessn values $vmid_s $vmid_s 0.1 $vmid_s $vhigh_s
set ncase = 5

let bad = 0
let fplain = 0
let k = 0
while k < $ncase
  setplot const
  let gp = guessp[k]
  let gn = guessn[k]
  set gp_s = "$&gp"
  set gn_s = "$&gn"
  alterparam nsp = $gp_s
  alterparam nsn = $gn_s
  reset
  op

  * normal state: summing nodes and outputs within 0.1 V of the input common mode
  let cm = (v(inp) + v(inn)) / 2
  let dev = abs(v(xdut.xcore.sump) - cm)
  let dev = (dev + abs(v(xdut.xcore.sumn) - cm) + abs(dev - abs(v(xdut.xcore.sumn) - cm))) / 2
  let dev = (dev + abs(v(outp) - cm) + abs(dev - abs(v(outp) - cm))) / 2
  let dev = (dev + abs(v(outn) - cm) + abs(dev - abs(v(outn) - cm))) / 2
  set dev_s = "$&dev"

  * f0 at code 3 against the plain start; no -90 degree point counts as bad
  setplot const
  let f90 = -1
  ac dec 100 500k 10meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let ph = 180 / pi * cph(h)
  meas ac f90 when ph = -90
  set f90_s = "$&f90"
  setplot const
  let dev = $dev_s
  let f90 = $f90_s
  if k = 0
    let fplain = f90
  end
  let ferr = abs(f90 / fplain - 1)
  echo "startops case $&k: guesses $gp_s $gn_s V, largest deviation $&dev V, f0 $&f90 Hz"
  if dev > 0.1
    let bad = bad + 1
  else
    if ferr > 0.01
      let bad = bad + 1
    end
  end
  let k = k + 1
end
let bad_starts = bad
print bad_starts
.endc
.end
