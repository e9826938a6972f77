* model op-amp: phase lag of the all-pass at each code's f0 against an ideal amplifier
* scripts/model.tcl writes the control part, which sets ib to the DAC's IB at each code
.param vcm={vdd/2} ib=1u

* supplies and controls
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* inputs through the upstream source resistance
Vsrcp srcp 0 dc {vcm} ac 0.5
Vsrcn srcn 0 dc {vcm} ac 0.5 180
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k

* op-amp bias from the DAC's fixed output
Iop ibias 0 10u

* amplifier with its outputs joined, as in the cell
Xamp inp inn fbp fbn outp outn outp outn ibias pd pdb vdd 0 opamp

* capacitor pair and next-stage load
Xc fbp outn fbn outp 0 cpair
Cloadp outp 0 1p
Cloadn outn 0 1p

* summing-node pin
* The summing nodes have no DC path. Inductors open above 1 kHz pin their
* common mode to the input for the operating point.
Lpinp fbp cmref 1e9
Lpinn fbn cmref 1e9
Vcmref cmref 0 {vcm}
.nodeset v(fbp)={vcm} v(fbn)={vcm} v(outp)={vcm} v(outn)={vcm}

* ideal conveyors, Rx = VT/(2*IB)
Bxp 0 outp I = 2*{ib} + (v(inp)-v(outp))*2*{ib}/(8.617333e-5*(temper+273.15))
Bzp 0 fbp  I = (v(inp)-v(outp))*2*{ib}/(8.617333e-5*(temper+273.15))
Bxn 0 outn I = 2*{ib} + (v(inn)-v(outn))*2*{ib}/(8.617333e-5*(temper+273.15))
Bzn 0 fbn  I = (v(inn)-v(outn))*2*{ib}/(8.617333e-5*(temper+273.15))

* reference network: the same capacitors and conveyors around an ideal amplifier
Erefp refp 0 vol = '{vcm} + 5e4*(v(reffp)-v(reffn)-v(inp)+v(inn))'
Erefn refn 0 vol = '{vcm} - 5e4*(v(reffp)-v(reffn)-v(inp)+v(inn))'
Xcref reffp refn reffn refp 0 cpair
Rrefp reffp cmref 1e12
Rrefn reffn cmref 1e12
Brxp 0 reffp I = (v(inp)-v(refp))*2*{ib}/(8.617333e-5*(temper+273.15))
Brxn 0 reffn I = (v(inn)-v(refn))*2*{ib}/(8.617333e-5*(temper+273.15))
