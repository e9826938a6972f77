* palm-phase bias DAC

.subckt biasdac iref code0 code1 code2 ibp ibn ibs ibmon ibop ibsv pd pdb vdd vss

* input branch
* The iref pin doubles as the cascode bias. The resistor lifts it about
* 0.25 V above the mirror gate, so every mirror drain sits at 0.24 to 0.38 V
* and ibs still holds its current with the pin at 0.5 V. The branch is never
* switched, because a constant reference with nowhere to go drives the pin up.
* rhigh 0.5/35u: about 110 kOhm, sets the drain level at 2 uA
XRlift iref mirror vss rhigh w=0.5u l=35u
* 8/0.5u in eight fingers: same density as every output cascode
XNinc mirror iref inx vss sg13_hv_nmos w=8u l=0.5u ng=8 as=4p ad=4p ps=17u pd=17u
* 16/12u in eight fingers: eight mirror units
XNin inx mirror vss vss sg13_hv_nmos w=16u l=12u ng=8 as=8p ad=8p ps=33u pd=33u

* code complements
* minimum inverters, they only drive the line pull-downs
XPinv0 code0_b code0 vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNinv0 code0_b code0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XPinv1 code1_b code1 vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNinv1 code1_b code1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XPinv2 code2_b code2 vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNinv2 code2_b code2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* cascode gate lines
* A line follows iref when its bit is set and pd is low, else it is held at
* vss. This cuts every copy on the line with no switch in the current path,
* and the mirror gate is never disturbed. The lines carry no DC current, so
* the switches are small.
XNpassu iref pdb cas_unit vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNpullu cas_unit pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

XNpass0a iref code0 mid0 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNpass0b mid0 pdb cas_bit0 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNpull0a cas_bit0 code0_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNpull0b cas_bit0 pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

XNpass1a iref code1 mid1 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNpass1b mid1 pdb cas_bit1 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNpull1a cas_bit1 code1_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNpull1b cas_bit1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

XNpass2a iref code2 mid2 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNpass2b mid2 pdb cas_bit2 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNpull2a cas_bit2 code2_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNpull2b cas_bit2 pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* ibp copy
* Mirror unit 2/12u (0.25 uA). Wider devices are drawn as 2u fingers,
* because 2u units copied 9% low from a plain 16u input. A longer unit
* matches better but loads the mirror gate and slows the wake.
* Cascode unit 1/0.5u keeps the gate lines light for the wake.
XNpu pu mirror vss vss sg13_hv_nmos w=2u l=12u as=1p ad=1p ps=5u pd=5u
XNpuc ibp cas_unit pu vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XNp0 p0 mirror vss vss sg13_hv_nmos w=2u l=12u as=1p ad=1p ps=5u pd=5u
XNp0c ibp cas_bit0 p0 vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XNp1 p1 mirror vss vss sg13_hv_nmos w=4u l=12u ng=2 as=2p ad=2p ps=9u pd=9u
XNp1c ibp cas_bit1 p1 vss sg13_hv_nmos w=2u l=0.5u ng=2 as=1p ad=1p ps=5u pd=5u
XNp2 p2 mirror vss vss sg13_hv_nmos w=8u l=12u ng=4 as=4p ad=4p ps=17u pd=17u
XNp2c ibp cas_bit2 p2 vss sg13_hv_nmos w=4u l=0.5u ng=4 as=2p ad=2p ps=9u pd=9u

* ibn copy
XNnu nu mirror vss vss sg13_hv_nmos w=2u l=12u as=1p ad=1p ps=5u pd=5u
XNnuc ibn cas_unit nu vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XNn0 n0 mirror vss vss sg13_hv_nmos w=2u l=12u as=1p ad=1p ps=5u pd=5u
XNn0c ibn cas_bit0 n0 vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XNn1 n1 mirror vss vss sg13_hv_nmos w=4u l=12u ng=2 as=2p ad=2p ps=9u pd=9u
XNn1c ibn cas_bit1 n1 vss sg13_hv_nmos w=2u l=0.5u ng=2 as=1p ad=1p ps=5u pd=5u
XNn2 n2 mirror vss vss sg13_hv_nmos w=8u l=12u ng=4 as=4p ad=4p ps=17u pd=17u
XNn2c ibn cas_bit2 n2 vss sg13_hv_nmos w=4u l=0.5u ng=4 as=2p ad=2p ps=9u pd=9u

* ibs copy
XNsu su mirror vss vss sg13_hv_nmos w=2u l=12u as=1p ad=1p ps=5u pd=5u
XNsuc ibs cas_unit su vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XNs0 s0 mirror vss vss sg13_hv_nmos w=2u l=12u as=1p ad=1p ps=5u pd=5u
XNs0c ibs cas_bit0 s0 vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XNs1 s1 mirror vss vss sg13_hv_nmos w=4u l=12u ng=2 as=2p ad=2p ps=9u pd=9u
XNs1c ibs cas_bit1 s1 vss sg13_hv_nmos w=2u l=0.5u ng=2 as=1p ad=1p ps=5u pd=5u
XNs2 s2 mirror vss vss sg13_hv_nmos w=8u l=12u ng=4 as=4p ad=4p ps=17u pd=17u
XNs2c ibs cas_bit2 s2 vss sg13_hv_nmos w=4u l=0.5u ng=4 as=2p ad=2p ps=9u pd=9u

* ibmon copy
XNmu mu mirror vss vss sg13_hv_nmos w=2u l=12u as=1p ad=1p ps=5u pd=5u
XNmuc ibmon cas_unit mu vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XNm0 m0 mirror vss vss sg13_hv_nmos w=2u l=12u as=1p ad=1p ps=5u pd=5u
XNm0c ibmon cas_bit0 m0 vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
XNm1 m1 mirror vss vss sg13_hv_nmos w=4u l=12u ng=2 as=2p ad=2p ps=9u pd=9u
XNm1c ibmon cas_bit1 m1 vss sg13_hv_nmos w=2u l=0.5u ng=2 as=1p ad=1p ps=5u pd=5u
XNm2 m2 mirror vss vss sg13_hv_nmos w=8u l=12u ng=4 as=4p ad=4p ps=17u pd=17u
XNm2c ibmon cas_bit2 m2 vss sg13_hv_nmos w=4u l=0.5u ng=4 as=2p ad=2p ps=9u pd=9u

* fixed op-amp and servo bias
* ibop 21.4/3u: short to keep the mirror gate light, so its ratio is set
* by width (9.7 to 10.4 uA over the corners); ibsv is two mirror units
XNop op mirror vss vss sg13_hv_nmos w=21.4u l=3u ng=10 as=10.7p ad=10.7p ps=43.8u pd=43.8u
XNopc ibop cas_unit op vss sg13_hv_nmos w=40u l=0.5u ng=40 as=20p ad=20p ps=81u pd=81u
XNsv sv mirror vss vss sg13_hv_nmos w=4u l=12u ng=2 as=2p ad=2p ps=9u pd=9u
XNsvc ibsv cas_unit sv vss sg13_hv_nmos w=2u l=0.5u ng=2 as=1p ad=1p ps=5u pd=5u

* wire loads
Xw1 mirror vss cparasitic c=60f
Xw2 iref vss cparasitic c=20f
Xw3 cas_unit vss cparasitic c=30f
Xw4 cas_bit0 vss cparasitic c=20f
Xw5 cas_bit1 vss cparasitic c=20f
Xw6 cas_bit2 vss cparasitic c=20f

.ends biasdac
