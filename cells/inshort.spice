* palm-phase input short

.subckt inshort pinp pinn inp inn en enb vdd vss

* series gates, closed while en is low
* 5/0.45u pairs: under 1.2 kOhm at VDD/2 on the slow corners, so the pole
* with the 200 fF input load stays above 300 MHz
XNseriesp pinp enb inp vss sg13_hv_nmos w=5u l=0.45u as=2.5p ad=2.5p ps=11u pd=11u
XPseriesp pinp en inp vdd sg13_hv_pmos w=5u l=0.45u as=2.5p ad=2.5p ps=11u pd=11u
XNseriesn pinn enb inn vss sg13_hv_nmos w=5u l=0.45u as=2.5p ad=2.5p ps=11u pd=11u
XPseriesn pinn en inn vdd sg13_hv_pmos w=5u l=0.45u as=2.5p ad=2.5p ps=11u pd=11u

* mid-supply divider, on only in test mode
* rhigh 0.5/46u: about 150 kOhm each, 7 to 18 uA while shorted
XPtop top enb vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XRtop top mid vss rhigh w=0.5u l=46u
XRbottom mid bottom vss rhigh w=0.5u l=46u
XNbottom bottom en vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* shunt gates to mid
* 1/0.45u: small against the divider impedance
XNshuntp inp en mid vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XPshuntp inp enb mid vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNshuntn inn en mid vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XPshuntn inn enb mid vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* wire loads
Xw1 mid vss cparasitic c=10f

.ends inshort
