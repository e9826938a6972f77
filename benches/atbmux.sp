atbmux block bench
.include cells/atbmux.spice
.option method=gear reltol=1e-4

* supplies
Vsupply supply 0 {vdd}
Vss vss 0 0

* cell outputs 0.3 V either side of VDD/2
Voutp outp_src 0 {vdd/2+0.3}
Routp outp_src outp 1k
Voutn outn_src 0 {vdd/2-0.3}
Routn outn_src outn 1k

* ibmon copy of 2 uA
Imonref supply monref 2u
XNmonref monref monref vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u
XNmon ibmon monref vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u

* pad and tester, forcing VDD/2 through 50 kOhm
Xpad atb vss cparasitic c=2p
Rtester atb tester 50k
Vtester tester 0 {vdd/2}

* select sequence, 1 us per state: off, 00, 01, 10, 11, off
Ven en 0 pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
Venb enb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Vsel0 sel0 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
Vsel1 sel1 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0)

Xmux outp outn ibmon atb sel0 sel1 en enb supply vss atbmux

* open copies for leakage and off load, pad at each rail
Vhalf half 0 dc {vdd/2} ac 1
Vhalfdc halfdc 0 {vdd/2}
Vpadhigh padhigh 0 {vdd}
Xopenhigh half halfdc halfdc padhigh vss vss vss supply supply vss atbmux
Vpadlow padlow 0 0
Xopenlow halfdc halfdc halfdc padlow vss vss vss supply supply vss atbmux

.control
echo "atbmux: select sequence transient"
tran 2n 6u 0 5n
let half_v = v(half)[0]
let offset = v(atb) - half_v
meas tran v_off find offset at=0.95u
meas tran v_p find offset at=1.95u
meas tran v_n find offset at=2.95u
meas tran v_m find offset at=3.95u
meas tran v_none find offset at=4.95u
meas tran v_off2 find offset at=5.95u
let drop = v(outp) - v(atb)
meas tran drop_p find drop at=1.95u
meas tran i_p find i(vtester) at=1.95u
meas tran leak_high avg i(vpadhigh) from=1u to=5.9u
meas tran leak_low avg i(vpadlow) from=1u to=5.9u

let select_ok = 0
if abs(v_off) < 0.02 & v_p > 0.2 & v_n < -0.2
  if v_m > -0.15 & v_m < -0.05 & abs(v_none) < 0.02 & abs(v_off2) < 0.02
    let select_ok = 1
  end
end
let ron_ohm = abs(drop_p/i_p)
let leak_na = abs(leak_high)*1e9
if abs(leak_low)*1e9 > leak_na
  let leak_na = abs(leak_low)*1e9
end
echo "atbmux_select_ok = $&select_ok"
echo "atbmux_ron_ohm = $&ron_ohm"
echo "atbmux_leak_na = $&leak_na"
echo "atbmux_v_outp = $&v_p"
echo "atbmux_v_outn = $&v_n"
echo "atbmux_v_ibmon = $&v_m"

echo "atbmux: off load on outp"
ac lin 1 1e6 1e6
let coff_ff = abs(imag(i(vhalf)))/(2*pi*1e6)*1e15
echo "atbmux_coff_ff = $&coff_ff"
.endc

.end
