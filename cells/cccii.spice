* cccii conveyor half
.subckt cccii y x z ib tr pd pdb vdd vss

* take IB in
* 8/20u: long and wide, so the z sink follows IB to 1% at code 0
XMib ib ib vdd vdd sg13_hv_pmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sink bias
* 8/20u: same as the input diode
XMnp casn ib vdd vdd sg13_hv_pmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1/1u: in the master's feed, off in power-down with it
XMnc casn casn nbias vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8/20u: sink master
XMnb nbias nbias vss vss sg13_hv_nmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bias the z output cascode
* 2/0.4u and 1/0.4u: mirror and cascode at half size and half current, so the output drain sits at the mirror voltage
XMpc1 casptop casptop vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpc2 casp casp casptop vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8/20u: IB from the sink master
XMpcn casp nbias vss vss sg13_hv_nmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* follow the input
* Self-heating is off on every HBT: at a few uA it is far below 0.1 K, and with it on
* the operating point failed at fast_hot on the model's NaN at zero current.
XQ1 col1 y emit1 vss npn13G2 Nx=1 selft=0
* The follower's collector is held one Vbe below the stack top by an HBT cascode, so its Vce is one
* Vbe at every corner. An NMOS cascode on the stack top left 0.26 V at fast_hot, and a shift of the
* gate by a fixed 0.3 V finds no headroom above the stack top at 3.0 V.
XQ5 colc top col1 vss npn13G2 Nx=1 selft=0
* 2/0.45u, gate on vdd: keeps the HBT cascode's collector one Vgs below vdd
XMf vdd vdd colc vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 16/10u: 4*IB, short enough to keep the emitter node near 20 fF
XMe emit1 nbias vss vss sg13_hv_nmos w=16u l=10u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* stack the diodes
XQ2 mid mid emit1 vss npn13G2 Nx=1 selft=0
XQ3 top top mid vss npn13G2 Nx=1 selft=0
* 5/10u: fixed 1.25*IB share of the stack current
XMs top ib vdd vdd sg13_hv_pmos w=4.5u l=10u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* steer the stack from tr
* 2/4u and 3/4u: Itr copied 1.5 times, so Itr = IB/2 brings the stack to 2*IB, and the full
* servo swing (Itr 0 to IB) moves it by 37.5%, about 35 mV of Vx - Vy
XMtd tr tr vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMto top tr vdd vdd sg13_hv_pmos w=3.5u l=4u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* follow onto x
XQ4 colq top x vss npn13G2 Nx=1 selft=0
* 1/0.45u, gate on vdd: caps the collector at vdd less one body-raised Vgs, about VDD/2 above x
* at every corner and through the first wake; small, because its drain adds to the z-copy pole.
XMxc colx vdd colq vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* copy the collector current to z
* The power-down switches sit in the sources, so the collector node carries no switch and its pole stays near 80*f0.
* 4/0.4u, two fingers: smallest node that still reaches gm*VT/Id of 0.27 at the top code
* The copy ratio matches to only about 5% sigma, but alpha carries most of the same error, so f0 moves by a third of it.
XMin colx colx srcin vdd sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMout zsrc colx srcout vdd sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 4/0.45u: about 3 kOhm, small against 1/gm of the mirror
XMsin srcin pd vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsout srcout pd vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2/0.4u: output cascode, Rp above 200 MOhm at the top code
XMoc z casp zsrc vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink 2*IB from z
* two copies of the 8/20u sink master, because f0 follows this current and a single 16u device runs 2% high
XMzs1 zsink nbias vss vss sg13_hv_nmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMzs2 zsink nbias vss vss sg13_hv_nmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2/1u: cascode, keeps the large sink drain off z; its gate on y puts the sink drain one Vgs below the input
XMzc z y zsink vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull the bias gates to their rails in power-down
* 0.5/0.45u: minimum switches, leakage only
XMoff1 ib pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff2 tr pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff3 casp pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff4 nbias pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff5 casn pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tie the x follower's collector and base to x in power-down
* The open-base npn13G2 breaks down near 1.35 V at 85 C, so its collector must never float.
* 0.5/0.45u: minimum switches, off in normal mode
XMtc colq pd x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtb top pd x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down: input follower and stack nodes tied to y
* With no current the stack nodes float between off junctions; tying them keeps every HBT at zero bias.
* 0.3/0.45u PMOS: minimum switches; NMOS ones here stalled the fast_hot wake in simulation
XMty1 col1 pdb y vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMty2 emit1 pdb y vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMty3 mid pdb y vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends cccii
