* palm-phase level shifter

.subckt lvlup a y yb force dvdd vdd vss

* input complement on dvdd
* 0.3/0.13u: thin-oxide gate leakage sets the idle current, so keep the area small
XPa a_b a dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XNa a_b a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* force complement
XPforce force_b force vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XNforce force_b force vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* pull-down legs
* 6/0.45u: the legs see only dvdd on their gates and must overpower the
* cross-coupled loads at ss, 1.08 V, -20 C
XNset set_leg a vss vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u
XNsetcut latch_b force_b set_leg vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u
XNreset reset_leg a_b vss vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u
XNresetcut latch force_b reset_leg vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u

* cross-coupled loads
* 0.5/1u: weak, so the legs win the fight
XPload latch_b latch vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
XPloadb latch latch_b vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u

* safe state
* Force cuts both legs and pulls latch low, so the state is defined even
* when dvdd is absent and a floats.
XNsafe latch force vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* output buffers
XPy y latch_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XNy y latch_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XPyb yb latch vdd vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XNyb yb latch vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* wire loads
Xw1 latch vss cparasitic c=5f
Xw2 latch_b vss cparasitic c=5f

.ends lvlup
