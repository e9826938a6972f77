* palm-phase dvdd detector

.subckt dvddok dvdd pdin pd pdb ok okb vdd vss

* weak pull-up stack
* Twelve 0.15/60u devices with their gates on dvdd. The stack is the only
* static path while dvdd is up (under 10 nA), and it alone releases ok when
* dvdd is lost, so its length trades idle current against that delay.
XPup1 up1 dvdd vdd vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup2 up2 dvdd up1 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup3 up3 dvdd up2 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup4 up4 dvdd up3 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup5 up5 dvdd up4 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup6 up6 dvdd up5 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup7 up7 dvdd up6 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup8 up8 dvdd up7 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup9 up9 dvdd up8 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup10 up10 dvdd up9 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup11 up11 dvdd up10 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u
XPup12 sense dvdd up11 vdd sg13_hv_pmos w=0.15u l=60u as=0.08p ad=0.08p ps=1.3u pd=1.3u

* dvdd sense device
* 2/1u against the hold device puts the threshold near 0.8 V
XNsense sense dvdd vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u

* absent-state hold
* While ok is low this device holds sense at vdd, because the stack charges
* its own channel too slowly after a supply ramp. 0.3/10u is weak enough
* for the sense device to win only once dvdd is up.
XPhold sense ok vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* floating dvdd clamp
* The stack gates couple a floating dvdd up with vdd, far enough to read
* as present, so dvdd is pulled to vss while okb is high. Minimum-width
* stack devices keep that coupling small enough for the clamp to win.
XNclamp dvdd okb vss vss sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
* A second clamp follows sense, which rises with vdd from the start of the ramp, while okb
* is still too low to hold the clamp above. At 85 C the coupled dvdd (0.64 V) otherwise
* turned the sense device on early, and ok latched. 2/1u: 4/1u stalled the fast_cold crossing.
XNclamps dvdd sense vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u

* ramp coupling
* Sense is coupled to vdd and ok to vss, so that ok starts low whatever
* loads it while the supply is still below a threshold. 5/5u is about
* 37 fF, several times the nodes' own capacitance.
XCramp vdd sense cap_cmim w=5u l=5u
XCok ok vss cap_cmim w=5u l=5u

* ok and okb
* 0.3/2u input stage limits the crowbar while sense crosses over
XPok ok sense vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XNok ok sense vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XPokb okb ok vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNokb okb ok vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* okb held for 150 ns after it falls
* The shifters take their inputs only once okb releases them, so pd must stay
* up a little longer or the cell wakes for a moment while dvdd still ramps.
* 37/0.5u rhigh is about 100 kOhm; 38/38u cap_cmim about 2.2 pF.
XRdel okb okd_rc vss rhigh w=0.5u l=37u
XCdel okd_rc vss cap_cmim w=38u l=38u
XPdl1 okd_b okd_rc vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNdl1 okd_b okd_rc vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XPdl2 okd okd_b vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNdl2 okd okd_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* pd is pdin or okb or its held copy
XPnor1 nor_mid pdin vdd vdd sg13_hv_pmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u
XPnor2 nor_mid2 okb nor_mid vdd sg13_hv_pmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u
XPnor3 pdb okd nor_mid2 vdd sg13_hv_pmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u
XNnor1 pdb pdin vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNnor2 pdb okb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNnor3 pdb okd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XPpd pd pdb vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XNpd pd pdb vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* wire loads
Xw1 sense vss cparasitic c=5f
Xw2 pd vss cparasitic c=20f
Xw3 pdb vss cparasitic c=20f

.ends dvddok
