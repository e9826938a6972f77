tran bench: supply ramp, first wake, tone at 2*IB/(2*pi*VT*C), code 3
.include fixture.inc
.param code=3 ramp=1 ftone=1meg
Iref rsup iref dc 2u
* the upstream stage's common mode follows vdd
Bip sip 0 v = v(vdd) / 2 + 5m * sin(2 * pi * ftone * time)
Bin sin 0 v = v(vdd) / 2 - 5m * sin(2 * pi * ftone * time)
* pd follows dvdd up, then is released at 10 us
Vpd pds 0 dc 0 pwl(0 0 7.001u 0 7.5u {dvdd} 10u {dvdd} 10.001u 0)

.control
* tone frequency from this corner's IB, VT and C
op
let ib = (abs(@n.xdut.xcore.xcp.xmib.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xcn.xmib.nsg13_hv_pmos[ids])) / 2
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
let tmax = period / 50
tran $&tmax 20u 0 $&tmax
echo "tone_hz = $tone"

* largest collector-emitter voltage of any HBT, power-down included
let vce_max_v = vecmax(v(xdut.xcore.xcp.col1) - v(xdut.xcore.xcp.emit1))
let vce_next = vecmax(v(xdut.xcore.xcp.mid) - v(xdut.xcore.xcp.emit1))
if vce_next > vce_max_v
  let vce_max_v = vce_next
end
let vce_next = vecmax(v(xdut.xcore.xcp.top) - v(xdut.xcore.xcp.mid))
if vce_next > vce_max_v
  let vce_max_v = vce_next
end
let vce_next = vecmax(v(xdut.xcore.xcp.colx) - v(outp))
if vce_next > vce_max_v
  let vce_max_v = vce_next
end
let vce_next = vecmax(v(xdut.xcore.xcn.col1) - v(xdut.xcore.xcn.emit1))
if vce_next > vce_max_v
  let vce_max_v = vce_next
end
let vce_next = vecmax(v(xdut.xcore.xcn.mid) - v(xdut.xcore.xcn.emit1))
if vce_next > vce_max_v
  let vce_max_v = vce_next
end
let vce_next = vecmax(v(xdut.xcore.xcn.top) - v(xdut.xcore.xcn.mid))
if vce_next > vce_max_v
  let vce_max_v = vce_next
end
let vce_next = vecmax(v(xdut.xcore.xcn.colx) - v(outn))
if vce_next > vce_max_v
  let vce_max_v = vce_next
end
print vce_max_v

* supply current while dvdd is still absent
let isupply = -(i(vvdd) + i(vdvdd))
meas tran inodvdd avg isupply from = 4u to = 6.5u
let idd_nodvdd_ua = inodvdd * 1e6
print idd_nodvdd_ua

let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
linearize vid vod
wrdata wave.txt vid vod
.endc
.end
