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

* preset the integrator to the steering balance in power-down and for about 4 us after it
* Each wake lifts both outputs to near vdd for 2 to 3 us, and the output pair then conducts
* backwards into db, so a held state is lost at every wake anyway. The switch goes to inp,
* not to vcm, because vcm reaches the 10 pF integrator only through 0.5 MOhm (5 us).
* 1.9 MOhm rhigh (w=0.5u l=600u) and 3.2 pF cap_cmim (46/46u): 0.69*RC near 4 us at tt
XRpd pd pdr vss rhigh w=0.5u l=600u
XCpd pdr vss cap_cmim w=46u l=46u
* 0.3/2u: slow input, little crowbar while pdr crosses
XMpi1 prb pdr vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMni1 prb pdr vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMpi2 pre prb vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMni2 pre prb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpn db pre inp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpp db prb inp vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering pair; its tail is an IB copy from the bias DAC, so the correction stays a fixed share of the stack current
* a rising vod - vid lifts db and draws more trim current from the N half
XMs1 svp vcm ibs vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2 svn db ibs vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dcservo
