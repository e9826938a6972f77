thd bench: 10 mV peak differential tone at the top code's f0
.include fixture.inc
.param code=7 ftone=1meg
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5 sin({vdd/2} 5m {ftone})
Vin sin 0 dc {vdd/2} ac -0.5 sin({vdd/2} -5m {ftone})
Vpd pds 0 0

.control
* find this corner's f0 at the top code
op
ac dec 100 100k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
meas ac f90 when ph = -90
set tone = "$&f90"
destroy all

* tone at f0; settle 3 us, then whole cycles
alterparam ftone = $tone
reset
let period = 1 / $tone
let tstop = 3u + 4 * period
let tmax = period / 200
tran $&tmax $&tstop 0 $&tmax
let vod = v(outp) - v(outn)
echo "tone_hz = $tone"
fourier $tone vod
.endc
.end
