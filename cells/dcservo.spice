* dcservo offset servo
.subckt dcservo inp inn outp outn svp svn ibias ibs pd pdb vdd vss

* bias input
XMb1 ibias ibias vdd vdd sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.7u pd=10.7u
* ibias pin pulled to vdd in pd so the diode carries nothing
XMbs ibias pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1:25 copy, 20 nA: integrator gm about 0.17 uS, loop unity gain 2 to 3.4 kHz
XMb2 nb ibias vdd vdd sg13_hv_pmos w=0.4u l=10u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMb3 nb nb vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb4 nb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tails, 10 nA each
XMt1 ta nb vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2 tb nb vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pair on the outputs
* 20/10u: large area, since the servo's offset is the cell's
XMa1 da outp ta vss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XMa2 db outn ta vss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* pair on the inputs, crossed so the stage senses vod - vid
XMc1 db inp tb vss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XMc2 da inn tb vss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* mirror load, long for match
XMl1 da da vdd vdd sg13_hv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMl2 db da vdd vdd sg13_hv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* integrating capacitor, 10 pF; floats in pd and keeps its charge
XCi db vss cap_cmim w=81u l=81u

* input common-mode reference for the steering pair
XRr1 inp vcm vss rhigh w=0.5u l=360u
XRr2 inn vcm vss rhigh w=0.5u l=360u
XCr vcm vss cap_cmim w=20u l=20u

* preset the integrator to the steering balance in power-down
* pd is high while the supplies come up, so after a supply ramp the servo starts at its
* balance point and not at the rail where the ramp left it. db goes to inp, because vcm
* reaches the 10 pF integrator only through 0.5 MOhm (5 us).
XMpn db pd inp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpp db pdb inp vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering pair; its tail is an IB copy from the bias DAC, so the correction stays a fixed share of the stack current
* a rising vod - vid lifts db and draws more trim current from the N half
XMs1 svp vcm ibs vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2 svn db ibs vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dcservo
