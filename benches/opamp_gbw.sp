Op-amp differential loop gain

.include cells/opamp.spice

.param vcm={vdd/2} ib=2u cap_side=57.7u
.option method=gear reltol=1e-4

* supplies, powered up
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Idac ibias 0 10u

* inputs at the common mode through 1 kOhm
Vsrcp srcp 0 {vcm}
Vsrcn srcn 0 {vcm}
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k

* amplifier, sense pins past the loop probes
Xamp inp inn fbp fbn aop aon outp outn ibias pd pdb vdd 0 opamp
Vprobep outp aop dc 0 ac 0
Vproben outn aon dc 0 ac 0
Iprobep 0 aop dc 0 ac 0
Iproben 0 aon dc 0 ac 0

* feedback capacitors, summing-node wiring and load
XCp fbp outn cap_cmim w={cap_side} l={cap_side}
XCn fbn outp cap_cmim w={cap_side} l={cap_side}
Cwfp fbp 0 100f
Cwfn fbn 0 100f
Cloadp outp 0 1p
Cloadn outn 0 1p

* pin the summing-node common mode at DC only
Lpinp fbp cmref 1e9
Lpinn fbn cmref 1e9
Vcmref cmref 0 {vcm}
.nodeset v(fbp)={vcm} v(fbn)={vcm} v(aop)={vcm} v(aon)={vcm} v(outp)={vcm} v(outn)={vcm}

* conveyors, Rx = VT/(2*IB)
Bxp 0 outp I = 2*{ib} + (v(inp)-v(outp))*2*{ib}/(8.617333e-5*(temper+273.15))
Bzp 0 fbp  I = (v(inp)-v(outp))*2*{ib}/(8.617333e-5*(temper+273.15))
Bxn 0 outn I = 2*{ib} + (v(inn)-v(outn))*2*{ib}/(8.617333e-5*(temper+273.15))
Bzn 0 fbn  I = (v(inn)-v(outn))*2*{ib}/(8.617333e-5*(temper+273.15))

.control
set noaskquit

* inject a differential voltage, then a differential current
echo "opamp_gbw: differential loop gain, voltage injection"
alter vprobep acmag=0.5
alter vproben acmag=0.5
alter @vproben[acphase]=180
ac dec 40 1e5 1e10
let tv = -(v(aop)-v(aon))/(v(outp)-v(outn))
set voltage_plot = $curplot

echo "opamp_gbw: differential loop gain, current injection"
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=0.5
alter iproben acmag=0.5
alter @iproben[acphase]=180
ac dec 40 1e5 1e10
let iforward = -(i(vprobep)-i(vproben))
let ti = (1-iforward)/iforward

* combine both by Middlebrook and read the crossover
let tdm = ({$voltage_plot}.tv*ti-1)/({$voltage_plot}.tv+ti+2)
let tdm_db = db(tdm)
let tdm_phase = 180/pi*cph(tdm)
meas ac fdm when tdm_db=0 cross=last
meas ac phase_dm find tdm_phase at=fdm
let gbw = fdm/1e6
let pm = 180+phase_dm
echo "opamp_gbw_mhz = $&gbw"
echo "opamp_pm_deg = $&pm"
.endc

.end
