tran bench: supply ramp, first wake, tone at 2*IB/(2*pi*VT*C), code 3
.include fixture.inc
.param code=3 ramp=1 ftone=1meg
* The npn13G2 at zero bias stalls the step (timestep too small) as ok snaps during the
* dvdd ramp. A charge tolerance below the default and a step of at most 1/200 of the
* tone period let the run go through; 1/50 stalled at 7.36 to 7.60 us at tt, also with
* gmin at 1e-11 or trtol at 10.
.option chgtol=1e-16
Iref rsup iref dc 2u
* the upstream stage's common mode follows vdd
Bip sip 0 v = v(vdd) / 2 + 5m * sin(2 * pi * ftone * time)
Bin sin 0 v = v(vdd) / 2 - 5m * sin(2 * pi * ftone * time)
* pd follows dvdd up, then is released at 10 us
Vpd pds 0 dc 0 pwl(0 0 7.001u 0 7.5u {dvdd} 10u {dvdd} 10.001u 0)

.control
* tone frequency from this corner's IB, VT and C
op
let ib = 4 * 2u / 8
let vt = v(vt)
set ib_s = "$&ib"
set vt_s = "$&vt"
ac lin 1 1meg 1meg
let cval = mag(i(vcref)) / (2 * pi * 1meg)
let tone = 2 * $ib_s / (2 * pi * $vt_s * cval)
set tone = "$&tone"
destroy all

alterparam ftone = $tone
reset
let period = 1 / $tone
let tmax = period / 200
let tstop = 20u + 4 * period + 10n
tran $&tmax $&tstop 0 $&tmax
echo "tone_hz = $tone"

* largest collector-emitter voltage of any HBT, power-down included
let vce_max_v = 0
foreach side p n
  let vce = vecmax(v(xdut.xcore.xcc.x{$side}_col1) - v(xdut.xcore.xcc.x{$side}_emit1))
  let vce_max_v = (vce + vce_max_v + abs(vce - vce_max_v)) / 2
  let vce = vecmax(v(xdut.xcore.xcc.x{$side}_colc) - v(xdut.xcore.xcc.x{$side}_col1))
  let vce_max_v = (vce + vce_max_v + abs(vce - vce_max_v)) / 2
  let vce = vecmax(v(xdut.xcore.xcc.x{$side}_mid) - v(xdut.xcore.xcc.x{$side}_emit1))
  let vce_max_v = (vce + vce_max_v + abs(vce - vce_max_v)) / 2
  let vce = vecmax(v(xdut.xcore.xcc.x{$side}_top) - v(xdut.xcore.xcc.x{$side}_mid))
  let vce_max_v = (vce + vce_max_v + abs(vce - vce_max_v)) / 2
  let vce = vecmax(v(xdut.xcore.xcc.x{$side}_colq) - v(out{$side}))
  let vce_max_v = (vce + vce_max_v + abs(vce - vce_max_v)) / 2
end
print vce_max_v

* DC of vod over four whole tone cycles, 10 us after the first wake
let vod = v(outp) - v(outn)
let tdc = 20u + 4 * period
meas tran voddc avg vod from = 20u to = $&tdc
let vod_dc_mv = voddc * 1e3
print vod_dc_mv

* supply current while dvdd is still absent
let isupply = -(i(vvdd) + i(vdvdd))
meas tran inodvdd avg isupply from = 4u to = 6.5u
let idd_nodvdd_ua = inodvdd * 1e6
print idd_nodvdd_ua

* keep the waveforms for a look at the wake: outputs, summing nodes and the servo's integrator
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let vop = v(outp)
let von = v(outn)
let vsp = v(xdut.xcore.sump)
let vsn = v(xdut.xcore.sumn)
let vint = v(xdut.xcore.xsv.db)
linearize vid vod vop von vsp vsn vint
wrdata wave.txt vid vod vop von vsp vsn vint
.endc
.end
