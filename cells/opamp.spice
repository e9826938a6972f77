* Folded-cascode difference amplifier

.subckt opamp inp inn fbp fbn outp outn senp senn ibias pd pdb vdd vss

* reference mirror
* The bias DAC sinks 10 uA from ibias. Each copy is cascoded by vcp, so its
* Vsd matches the fold sources.
XMP_ref  ref_mid ibias vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/1u unit, 10 uA, copies set every current
XMP_refc ibias vcp ref_mid vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches the fold source Vsd

* tail bias
XMP_nb  nb_mid ibias vdd vdd sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 4 units to charge the large tail gates quickly
XMP_nbc vbn vcp nb_mid vdd sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMN_nb  vbn vbn vss vss sg13_hv_nmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ same L as the tails

* sink bias
XMP_sb  sb_mid ibias vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_sbc vbs vcp sb_mid vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_sbc vbs vcn sb_low vss sg13_hv_nmos w=1.4u l=0.45u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ 7 uA/um, same density as the sink cascodes
XMN_sb  sb_low vbs vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide-swing reference, Vds matches the sinks

* cascode bias
XMN_cp  vcp vcn vss vss sg13_hv_nmos w=1u l=2.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fed from vcn, so the cascode bias starts without vbn
XMP_cp  vcp vcp vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vcp about 1.4 V below vdd
XMP_cn  vcn ibias vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_cn  vcn vcn vss vss sg13_hv_nmos w=1u l=2.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vcn about 1.3 V at tt

* input pair S
XMN_tails tails vbn vss vss sg13_hv_nmos w=432u l=6u ng=36 as=85.68p ad=82.08p ps=470.3u pd=445.7u $ 360 uA, 6u long so the input common mode barely moves it
XMN_sp foldp inp tails vss sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ 180 uA each, same as pair F
XMN_sn foldn inn tails vss sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* input pair F
XMN_tailf tailf vbn vss vss sg13_hv_nmos w=432u l=6u ng=36 as=85.68p ad=82.08p ps=470.3u pd=445.7u $ matched to the S tail
XMN_fp foldn fbp tailf vss sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ 48u limits the summing-node load
XMN_fn foldp fbn tailf vss sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
* spare pair on the F tail, held off by vcn while the summing nodes sit near the input; if they fall below vcn it
* keeps the fold currents balanced, so the CMFB keeps control and the cell cannot latch with pair F cut off
XMN_ap foldp vcn tailf vss sg13_hv_nmos w=24u l=0.45u ng=4 as=5.04p ad=5.04p ps=30.5u pd=30.5u
XMN_an foldn vcn tailf vss sg13_hv_nmos w=24u l=0.45u ng=4 as=5.04p ad=5.04p ps=30.5u pd=30.5u

* folding sources
* The fold current is balanced against tails, sinks and half the CMFB tail
* to within a few uA, because only the summing-node (G) path of the CMFB
* can absorb a DC error once the outputs are held at the input by the
* conveyors.
XMP_fold_p foldp ibias vdd vdd sg13_hv_pmos w=236u l=1u ng=59 as=45.44p ad=45.44p ps=262.7u pd=262.7u $ 59 units: 180+180 pairs, 62 sense, 150 cascode
XMP_fold_n foldn ibias vdd vdd sg13_hv_pmos w=236u l=1u ng=59 as=45.44p ad=45.44p ps=262.7u pd=262.7u
XMP_casc_p outp vcp foldp vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ short for a high fold pole
XMP_casc_n outn vcp foldn vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* output sinks
XMN_casc_p outp vcn sinkp vss sg13_hv_nmos w=21u l=0.45u ng=3 as=5.04p ad=5.04p ps=29.44u pd=29.44u $ 7 uA/um
XMN_casc_n outn vcn sinkn vss sg13_hv_nmos w=21u l=0.45u ng=3 as=5.04p ad=5.04p ps=29.44u pd=29.44u
XMN_sink_p sinkp vbs vss vss sg13_hv_nmos w=60u l=2u ng=15 as=12p ad=12p ps=70u pd=70u $ 15 units, 150 uA
XMN_sink_n sinkn vbs vss vss sg13_hv_nmos w=60u l=2u ng=15 as=12p ad=12p ps=70u pd=70u
XMN_trim_p sinkp vbs vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 uA, centres the CMFB with 2*IB sunk
XMN_trim_n sinkn vbs vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* common-mode sense
XR_senp senp cms vss rhigh w=1u l=14u $ 20 kOhm, low enough for a fast sense node
XR_senn senn cms vss rhigh w=1u l=14u

* common-mode amplifier
XMN_tailc tailc vbn vss vss sg13_hv_nmos w=396u l=6u ng=33 as=77.04p ad=77.04p ps=420.8u pd=420.8u $ 33 units, 330 uA, sets the G-path range
XMN_cms_p cmsd_p cms tailc vss sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 2u fingers throughout the CMFB pair
XMN_cms_n cmsd_n cms tailc vss sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMN_ref_inp refd inp tailc vss sg13_hv_nmos w=16u l=0.45u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 0.4 of the sense width
XMN_ref_inn refd inn tailc vss sg13_hv_nmos w=16u l=0.45u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMN_ref_fbp refd fbp tailc vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 0.1 of the sense width, G = 0.2
XMN_ref_fbn refd fbn tailc vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN_cmsc_p foldp vdd cmsd_p vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ cascodes hold sense and reference drains equal
XMN_cmsc_n foldn vdd cmsd_n vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN_refc vdd vdd refd vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ twice the sense cascode, same Vgs

* power-down
* Bias gates go to their rails, so every branch is off. The outputs float.
XMP_off_bp ibias pdb vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_off_cp vcp pdb vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_off_bn vbn pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_off_bs vbs pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_off_cn vcn pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends opamp
