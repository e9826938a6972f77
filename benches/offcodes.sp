offcodes bench: offset in input-short mode at the bottom and top codes, test pins driven by the fixture
.include fixture.inc
.param code=3 tmshort=1 atben=1 atbsel0=0 settled=1
Iref rsup iref dc 2u
* Two of 30 mismatch samples found no operating point in test mode at 1e-3;
* at 2e-3 they solve, and a sample solved both ways read the same to 1 uV.
.option reltol=2e-3
* 10 mV of upstream offset stays applied through the source resistance
Vip sip 0 {vdd/2+5m}
Vin sin 0 {vdd/2-5m}
Vpd pds 0 0

.control
* outp on the pad, then outn, as two points of a sweep of atb_sel0
* The offset bench enters the test mode through tmctl at code 3; here the test
* pins are set directly, so that the servo's settled state comes from one
* operating point and not from a 2 ms transient per code.
* The second point starts from the first. A transient that flipped the mux stalled in up
* to 12 of 30 samples, and a second operating point from the guesses failed in one.
foreach c 0 7
  alterparam code = $c
  reset
  let high = @vdvdd[dc]
  dc vs0 0 $&high $&high
  let vos = (v(atb)[0] - v(atb)[1]) * 1e3
  if $c = 0
    let vos_code0_mv = vos
    print vos_code0_mv
  end
  if $c = 7
    let vos_code7_mv = vos
    print vos_code7_mv
  end
  destroy all
end
.endc
.end
