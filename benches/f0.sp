f0 bench: -90 degree frequency at code 3 against 2*IB/(2*pi*VT*C)
.include fixture.inc
.param code=3
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0

.control
op
* IB as the code asks for it, (code+1)*Iref/8, so the ratio holds the bias DAC's own error too
let ib = 4 * 2u / 8
let vt = v(vt)
let ixf_p = @q.xdut.xcore.xcc.xp_xq4.qnpn13g2[ic] / (2 * ib)
let ixf_n = @q.xdut.xcore.xcc.xn_xq4.qnpn13g2[ic] / (2 * ib)
set ib_s = "$&ib"
set vt_s = "$&vt"
set ixf_p_s = "$&ixf_p"
set ixf_n_s = "$&ixf_n"

ac dec 200 10k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
meas ac f90 when ph = -90
let cref = mag(i(vcref)) / (2 * pi * frequency)
meas ac cval find cref at = 1meg

let f0_ideal = 2 * $ib_s / (2 * pi * $vt_s * cval)
let f0_ratio = f90 / f0_ideal
let f0_mhz = f90 / 1e6
let ib_ua = $ib_s * 1e6
let c_pf = cval * 1e12
let ixf_ratio = $ixf_p_s
print f0_ratio f0_mhz ib_ua c_pf
print ixf_ratio
let ixf_ratio = $ixf_n_s
print ixf_ratio
.endc
.end
