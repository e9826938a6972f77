startup bench: starts from each summing node forced low and high, and from a supply ramp, code 3
.include fixture.inc
.param code=3 ftone=1meg icp={vdd/2} icn={vdd/2}
Iref rsup iref dc 2u
Bip sip 0 v = v(vdd) / 2 + 5m * sin(2 * pi * ftone * time)
Bin sin 0 v = v(vdd) / 2 - 5m * sin(2 * pi * ftone * time)
* with ramp=1, pd follows dvdd up and is released at 10 us, as in the tran bench
Vpd pds 0 dc 0 pwl(0 0 {1n+7u*ramp} 0 {2n+7.5u*ramp} {dvdd*ramp} {3n+10u*ramp} {dvdd*ramp} {4n+10.001u*ramp} 0)
* forced start: the summing nodes are held at icp and icn for the initial solution only;
* the supply-ramp start holds them at 0 V, where the unpowered cell sits
.ic v(xdut.xcore.sump)={icp} v(xdut.xcore.sumn)={icn}
.option chgtol=1e-16

.control
* tone at the plain start's -90 degree point
op
let vmid = v(vdd) / 2
let vhigh = v(vdd) - 0.2
ac dec 100 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
meas ac f90 when ph = -90
set tone = "$&f90"
echo "tone_hz = $tone"
compose forcep values 0.1 $&vmid $&vhigh $&vmid 0
compose forcen values $&vmid 0.1 $&vmid $&vhigh 0
compose ramped values 0 0 0 0 1
destroy all

* run each start, then record the end state and the waveform
let period = 1 / $tone
let tmax = period / 200
let k = 0
while k < 5
  setplot const
  let fp = forcep[k]
  let fn = forcen[k]
  let rp = ramped[k]
  let tstop = 6u + 4 * period
  if rp > 0
    let tstop = 20u + 4 * period
  end
  alterparam icp = $&fp
  alterparam icn = $&fn
  alterparam ramp = $&rp
  alterparam ftone = $tone
  reset
  tran $&tmax $&tstop 0 $&tmax
  let n = length(time) - 1
  let cm = (v(inp)[n] + v(inn)[n]) / 2
  let dev = abs(v(xdut.xcore.sump)[n] - cm)
  let dev = (dev + abs(v(xdut.xcore.sumn)[n] - cm) + abs(dev - abs(v(xdut.xcore.sumn)[n] - cm))) / 2
  let dev = (dev + abs(v(outp)[n] - cm) + abs(dev - abs(v(outp)[n] - cm))) / 2
  let dev = (dev + abs(v(outn)[n] - cm) + abs(dev - abs(v(outn)[n] - cm))) / 2
  set case = "$&k"
  echo "start{$case}_dev_v = $&dev"
  let vid = v(inp) - v(inn)
  let vod = v(outp) - v(outn)
  linearize vid vod
  wrdata start{$case}.txt vid vod
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
