Opamp block testbench

.include cells/opamp.spice

.param vcm={vdd/2} ib=2u cap_side=57.7u
.option method=gear reltol=1e-4
.save all

* supplies and controls
Vsupply vdd 0 {vdd}
Vpd pd 0 dc 0 pwl(0 0 3u 0 3.01u {vdd})
Vpdb pdb 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.01u 0)

* inputs through 1 kOhm
Vsrcp srcp 0 dc {vcm} ac 0.5
Vsrcn srcn 0 dc {vcm} ac 0.5 180
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k

* bias DAC sink, off in power-down
Bdac ibias 0 I = 10u*v(pdb)/{vdd}

* amplifier
Xamp inp inn fbp fbn aop aon outp outn ibias pd pdb vdd 0 opamp

* loop probes between the amplifier and its network
Vprobep outp aop dc 0 ac 0
Vproben outn aon dc 0 ac 0
Iprobep 0 aop dc 0 ac 0
Iproben 0 aon dc 0 ac 0

* feedback capacitors and load
XCp fbp outn cap_cmim w={cap_side} l={cap_side}
XCn fbn outp cap_cmim w={cap_side} l={cap_side}
Xwfp fbp 0 cparasitic c=100f
Xwfn fbn 0 cparasitic c=100f
Cloadp outp 0 1p
Cloadn outn 0 1p

* summing-node pin
* The summing nodes have no DC path. Inductors open above 1 kHz pin their
* common mode to the input for the operating point, which otherwise falls
* into the state with pair F cut off.
Lpinp fbp cmref 1e9
Lpinn fbn cmref 1e9
Vcmref cmref 0 {vcm}
.nodeset v(fbp)={vcm} v(fbn)={vcm} v(aop)={vcm} v(aon)={vcm} v(outp)={vcm} v(outn)={vcm}

* conveyor model, Rx = VT/(2*IB)
Bxp 0 outp I = v(pdb)/{vdd}*(2*{ib} + (v(inp)-v(outp))*2*{ib}/(8.617333e-5*(temper+273.15)))
Bzp 0 fbp  I = v(pdb)/{vdd}*((v(inp)-v(outp))*2*{ib}/(8.617333e-5*(temper+273.15)))
Bxn 0 outn I = v(pdb)/{vdd}*(2*{ib} + (v(inn)-v(outn))*2*{ib}/(8.617333e-5*(temper+273.15)))
Bzn 0 fbn  I = v(pdb)/{vdd}*((v(inn)-v(outn))*2*{ib}/(8.617333e-5*(temper+273.15)))

* power-down holds
Sholdp outp inp pd 0 hold
Sholdn outn inn pd 0 hold
Sholdfp fbp inp pd 0 hold
Sholdfn fbn inn pd 0 hold
.model hold sw vt={vdd/2} vh=0.1 ron=1k roff=1e12

* reference network with an ideal amplifier
Erefp refp 0 vol = '{vcm} + 5e4*(v(reffp)-v(reffn)-v(inp)+v(inn))'
Erefn refn 0 vol = '{vcm} - 5e4*(v(reffp)-v(reffn)-v(inp)+v(inn))'
XCrefp reffp refn cap_cmim w={cap_side} l={cap_side}
XCrefn reffn refp cap_cmim w={cap_side} l={cap_side}
Xwrefp reffp 0 cparasitic c=100f
Xwrefn reffn 0 cparasitic c=100f
Rrefp reffp cmref 1e12
Rrefn reffn cmref 1e12
Brxp 0 reffp I = (v(inp)-v(refp))*2*{ib}/(8.617333e-5*(temper+273.15))
Brxn 0 reffn I = (v(inn)-v(refn))*2*{ib}/(8.617333e-5*(temper+273.15))

.control
set noaskquit

* offset at the operating point
echo "running operating point"
op
let vos = 1000*((v(fbp)-v(fbn)) - (v(inp)-v(inn)))
echo "opamp_vos_mv = $&vos"

* all-pass phase against the reference network
echo "running closed-loop ac"
ac dec 40 1e5 1e9
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let href = (v(refp)-v(refn))/(v(inp)-v(inn))
let phase_error = 180/pi*ph(href/h)
meas ac lag find phase_error at=5.9e6
echo "opamp_lag_deg = $&lag"

* differential loop, voltage injection
echo "running differential loop gain"
alter vsrcp acmag=0
alter vsrcn acmag=0
alter vprobep acmag=0.5
alter vproben acmag=0.5
alter @vproben[acphase]=180
ac dec 40 1e5 1e10
let tv = -(v(aop)-v(aon))/(v(outp)-v(outn))

* differential loop, current injection
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=0.5
alter iproben acmag=0.5
alter @iproben[acphase]=180
ac dec 40 1e5 1e10
let iforward = -(i(vprobep)-i(vproben))
let ti = (1-iforward)/iforward

* combine by Middlebrook
let tdm = (ac2.tv*ti-1)/(ac2.tv+ti+2)
let tdm_db = db(tdm)
let tdm_phase = 180/pi*cph(tdm)
meas ac fdm when tdm_db=0 cross=last
meas ac phase_dm find tdm_phase at=fdm
let gbw = fdm/1e6
let pm_dm = 180+phase_dm
echo "opamp_gbw_mhz = $&gbw"
echo "opamp_pm_dm_deg = $&pm_dm"

* common-mode loop, voltage injection
echo "running common-mode loop gain"
alter iprobep acmag=0
alter iproben acmag=0
alter vprobep acmag=1
alter vproben acmag=1
alter @vproben[acphase]=0
ac dec 40 1e5 1e10
let tv = -(v(aop)+v(aon))/(v(outp)+v(outn))

* common-mode loop, current injection
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter @iproben[acphase]=0
ac dec 40 1e5 1e10
let iforward = -(i(vprobep)+i(vproben))/2
let ti = (1-iforward)/iforward
let tcm = (ac4.tv*ti-1)/(ac4.tv+ti+2)
let tcm_db = db(tcm)
let tcm_phase = 180/pi*cph(tcm)
meas ac fcm when tcm_db=0 cross=last
meas ac phase_cm find tcm_phase at=fcm
let pm_cm = 180+phase_cm
echo "opamp_pm_cm_deg = $&pm_cm"

* supply current, then power-down from 3 us
echo "running supply and power-down transient"
alter iprobep acmag=0
alter iproben acmag=0
tran 10n 12u
meas tran idd avg i(vsupply) from=2u to=2.9u
meas tran ipd avg i(vsupply) from=10u to=12u
let idd_ma = -1000*idd
let ipd_na = -1e9*ipd
echo "opamp_idd_ma = $&idd_ma"
echo "opamp_ipd_na = $&ipd_na"
.endc

.end
