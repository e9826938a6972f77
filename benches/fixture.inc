* common test fixture of the whole cell
* Expects .param code (0 to 7) and the nodes sip, sin (input sources), pds (power-down
* source, dvdd level), iref fed by the bench. Test controls are held off.

Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference from its own supply
Vrsup rsup 0 {vdd}

* source resistance of the upstream stage
Rsp sip inp 1k
Rsn sin inn 1k

* next-stage load
Clp outp 0 1p
Cln outn 0 1p

* control bits through 100 Ohm
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
* a transient starts from 0 and sets them at 10 ns; op and ac take the dc value
Vc0 c0s 0 dc {dvdd*bit0} pwl(0 0 10n 0 11n {dvdd*bit0})
Vc1 c1s 0 dc {dvdd*bit1} pwl(0 0 10n 0 11n {dvdd*bit1})
Vc2 c2s 0 dc {dvdd*bit2} pwl(0 0 10n 0 11n {dvdd*bit2})
Rc0 c0s code0 100
Rc1 c1s code1 100
Rc2 c2s code2 100
Rpd pds pd 100

* test controls off
Vtm tms 0 0
Rts tms tm_short 100
Rae tms atb_en 100
Rs0 tms atb_sel0 100
Rs1 tms atb_sel1 100

* ATB pad, idle
Vatb atbs 0 {vdd/2}
Ratb atbs atb 10meg

Xdut inp inn outp outn iref code0 code1 code2 pd tm_short atb_en atb_sel0 atb_sel1 atb dvdd vdd 0 palm_phase

* cap_cmim of the same size as C, to measure C at the corner
XCref cref 0 cap_cmim w=57.7u l=57.7u
Vcref cref 0 dc 0 ac 1

* thermal voltage at the run's temperature
Bvt vt 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19
