offset bench: differential output offset in input-short mode, read at the ATB pad through tmctl
.include fixture.inc
.include tmctl.inc
.param code=3 settled=1 cmda=1 cmdb=2 ta=0.1u tb=2m
Iref rsup iref dc 2u
* 10 mV of upstream offset stays applied through the source resistance
Vip sip 0 {vdd/2+5m}
Vin sin 0 {vdd/2-5m}
Vpd pds 0 0

* pad and meter capacitance
Catb atb 0 2p

* One of 30 mismatch samples stalled (timestep too small at the N x follower)
* when the mux turned from outp to outn; with this charge tolerance it runs
* through.
.option chgtol=1e-16

.control
* key and 81 (outp on the pad) from 0.1 us, 82 (outn) from 2 ms
* The short moves the input common mode by about 25 mV, and the servo takes
* some 0.6 ms to null what that does to the loop offset, so outp is read at
* 1.99 ms and outn at 2.008 ms.
tran 1u 2.01m 0 20u
meas tran vp find v(atb) at=1.99m
meas tran vn find v(atb) at=2.008m
meas tran tshort when v(tm_short)=0.6 rise=1
meas tran tsel when v(atb_sel0)=0.6 rise=1
let vos_mv = (vp - vn) * 1e3
let tshort_us = tshort * 1e6
let tsel_us = tsel * 1e6
print vos_mv tshort_us tsel_us
.endc
.end
