curve_wake bench: vod and the input tone through a release from 20 us of power-down, code 3
.include fixture.inc
.param code=3 ftone=1meg
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5 sin({vdd/2} 5m {ftone})
Vin sin 0 dc {vdd/2} ac -0.5 sin({vdd/2} -5m {ftone})
* power-down from 1 us to 21 us
Vpd pds 0 pwl(0 0 1u 0 1.001u {dvdd} 21u {dvdd} 21.001u 0)

.control
* find the tone at f0, as the wake bench does
op
ac dec 100 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
meas ac f90 when ph = -90
set tone = "$&f90"
destroy all

* run the wake with the wake bench's step
alterparam ftone = $tone
reset
let period = 1 / $tone
let tmax = period / 200
tran $&tmax 30u 0 $&tmax
echo "tone_hz = $tone"

* write vod, vid and pd on an even time grid
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let pd_v = v(pd)
linearize vod vid pd_v
wrdata wave.txt vod vid pd_v
.endc
.end
