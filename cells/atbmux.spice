* palm-phase ATB mux

.subckt atbmux outp outn ibmon atb sel0 sel1 en enb vdd vss

* select complements
* decode gates are minimum size, they drive only the pad switches
XPsel0 sel0_b sel0 vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNsel0 sel0_b sel0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XPsel1 sel1_b sel1 vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNsel1 sel1_b sel1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* outp decode, en and sel 00
XPdecp1 decp1 enb vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XPdecp2 decp2 sel1 decp1 vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XPdecp3 on_p sel0 decp2 vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XNdecp1 on_p enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNdecp2 on_p sel1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNdecp3 on_p sel0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XPinvp off_p on_p vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNinvp off_p on_p vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* outn decode, en and sel 01
XPdecn1 decn1 enb vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XPdecn2 decn2 sel1 decn1 vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XPdecn3 on_n sel0_b decn2 vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XNdecn1 on_n enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNdecn2 on_n sel1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNdecn3 on_n sel0_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XPinvn off_n on_n vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNinvn off_n on_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* ibmon decode, en and sel 10
XPdecm1 decm1 enb vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XPdecm2 decm2 sel1_b decm1 vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XPdecm3 on_m sel0 decm2 vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XNdecm1 on_m enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNdecm2 on_m sel1_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNdecm3 on_m sel0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XPinvm off_m on_m vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNinvm off_m on_m vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* pad switches
* 1/0.45u: about 1.3 fF on outp and outn when open. The tester reads
* them with a high-impedance meter, so the 4 to 8 kOhm on resistance is fine.
XNswp outp on_p atb vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XPswp outp off_p atb vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNswn outn on_n atb vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XPswn outn off_n atb vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNswm ibmon on_m atb vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XPswm ibmon off_m atb vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* wire loads
Xw1 atb vss cparasitic c=50f

.ends atbmux
