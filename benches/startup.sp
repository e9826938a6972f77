startup bench: a plain start, starts from each summing node forced low and high, and a supply ramp, code 3
.include fixture.inc
.param code=3 ftone=1meg icp={vdd/2} icn={vdd/2}
Iref rsup iref dc 2u
Bip sipt 0 v = v(vdd) / 2 + 5m * sin(2 * pi * ftone * time)
Bin sint 0 v = v(vdd) / 2 - 5m * sin(2 * pi * ftone * time)
* small-signal drive for the tone frequency only
Vacp sip sipt dc 0 ac 0.5
Vacn sin sint dc 0 ac -0.5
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
let sump_op = v(xdut.xcore.sump)
let sumn_op = v(xdut.xcore.sumn)
set vmid_s = "$&vmid"
set vhigh_s = "$&vhigh"
set sump_s = "$&sump_op"
set sumn_s = "$&sumn_op"
ac dec 100 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
meas ac f90 when ph = -90
set tone = "$&f90"
echo "tone_hz = $tone"
destroy all
setplot const
* case 0 holds the summing nodes where the plain operating point has them, as the reference
compose forcep values $sump_s 0.1 $vmid_s $vhigh_s $vmid_s 0
compose forcen values $sumn_s $vmid_s 0.1 $vmid_s $vhigh_s 0
compose ramped values 0 0 0 0 0 1

* run each start, then record the end state and the waveform
let period = 1 / $tone
let ncase = length(forcep)
echo "start_cases = $&ncase"
let k = 0
while k < ncase
  setplot const
  set case = "$&k"
  let fp = forcep[k]
  let fn = forcen[k]
  let rp = ramped[k]
  let tstop = 6u + 4 * period
  let tmax = period / 100
  if rp > 0
    let tstop = 20u + 4 * period
    let tmax = period / 200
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
