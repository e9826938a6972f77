* common test fixture of the whole cell
* A bench includes this, then sets its own .param values after it (the last
* definition wins), and drives sip, sin (input sources), pds (power-down,
* dvdd level) and iref.
.param code=3 ramp=0 tmshort=0 atben=0 atbsel0=0 atbsel1=0 ratb=1g settled=0 tsel=1 rtest=100
.param nsp={vdd/2} nsn={vdd/2}

* supplies; with ramp=1 vdd rises in 2 us and dvdd, in 0.5 us, 5 us after it
Vvdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 2u {vdd})
Vdvdd dvdd 0 dc {dvdd} pwl(0 {dvdd*(1-ramp)} {1n+7u*ramp} {dvdd*(1-ramp)} {0.5u+7u*ramp} {dvdd})

* reference from its own supply
Vrsup rsup 0 {vdd}

* source resistance of the upstream stage
Rsp sip inp 1k
Rsn sin inn 1k

* next-stage load
Clp outp 0 1p
Cln outn 0 1p

* control bits through 100 Ohm; a transient starts them at 0 and sets them at
* 10 ns with 1 ns edges (with settled=1 it starts at the set value), op and ac
* take the dc value
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
Vc0 c0s 0 dc {dvdd*bit0} pwl(0 {dvdd*bit0*settled} 10n {dvdd*bit0*settled} 11n {dvdd*bit0})
Vc1 c1s 0 dc {dvdd*bit1} pwl(0 {dvdd*bit1*settled} 10n {dvdd*bit1*settled} 11n {dvdd*bit1})
Vc2 c2s 0 dc {dvdd*bit2} pwl(0 {dvdd*bit2*settled} 10n {dvdd*bit2*settled} 11n {dvdd*bit2})
Rc0 c0s code0 100
Rc1 c1s code1 100
Rc2 c2s code2 100
Rpd pds pd 100

* test controls; a bench that drives them from tmctl opens these (rtest)
Vts tss 0 dc {dvdd*tmshort} pwl(0 {dvdd*tmshort*settled} 10n {dvdd*tmshort*settled} 11n {dvdd*tmshort})
Vae aes 0 dc {dvdd*atben} pwl(0 {dvdd*atben*settled} 10n {dvdd*atben*settled} 11n {dvdd*atben})
* atb_sel0 flips at tsel, which lies past any run unless a bench moves it
Vs0 s0s 0 dc {dvdd*atbsel0} pwl(0 {dvdd*atbsel0*settled} 10n {dvdd*atbsel0*settled} 11n {dvdd*atbsel0} {tsel} {dvdd*atbsel0} {tsel+1n} {dvdd*(1-atbsel0)})
Vs1 s1s 0 dc {dvdd*atbsel1} pwl(0 {dvdd*atbsel1*settled} 10n {dvdd*atbsel1*settled} 11n {dvdd*atbsel1})
Rts tss tm_short {rtest}
Rae aes atb_en {rtest}
Rs0 s0s atb_sel0 {rtest}
Rs1 s1s atb_sel1 {rtest}

* ATB pad: a high-impedance meter unless a bench forces it
Vatb atbs 0 {vdd/2}
Ratb atbs atb {ratb}

.include cells/palm_core.spice
.include cells/palm_phase.spice
Xdut inp inn outp outn iref code0 code1 code2 pd tm_short atb_en atb_sel0 atb_sel1 atb dvdd vdd 0 palm_phase

* cap_cmim of the same size as C, to measure C at the corner
XCref cref 0 cap_cmim w=57.7u l=57.7u
Vcref cref 0 dc 0 ac 1

* starting guesses for the operating point
* The summing nodes, the servo integrator and the iref pin are fed only by
* small currents, so Newton needs a start near the real state; the tolerance
* is eased from 1e-4 for the same reason. On an earlier netlist, seven of the
* eight codes at tt were solved again at 1e-4 from that start and matched in
* every printed digit.
.nodeset v(iref)=1 v(xdut.xbias.mirror)=0.75 v(xdut.xcore.sump)={nsp} v(xdut.xcore.sumn)={nsn}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xcore.xsv.db)={vdd/2} v(xdut.xcore.xop.cms)={vdd/2}
.nodeset v(xdut.xok.sense)=0 v(xdut.ok)={vdd} v(xdut.okb)=0 v(xdut.pdi)=0 v(xdut.pdbi)={vdd}
.nodeset v(xdut.xok.okd_rc)=0 v(xdut.xok.okd_b)={vdd} v(xdut.xok.okd)=0
.include nodesets.inc
.option reltol=1e-3

* Gear integration stalled at the dvdd ramp (timestep too small at the input
* follower); trapezoidal integration runs the tran bench through at tt and
* slow_cold, while fast_hot still stalls there.
.option method=trap

* thermal voltage at the run's temperature
Bvt vt 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19
