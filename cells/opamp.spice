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
XMN_tails tails vbn vss vss sg13_hv_nmos w=648u l=6u ng=54 as=128.52p ad=124.92p ps=705.96u pd=681.36u $ 540 uA, 6u long so the input common mode barely moves it
XMN_sp foldp inp tails vss sg13_hv_nmos w=72u l=0.45u ng=12 as=15.96p ad=14.16p ps=94.52u pd=80.72u $ 270 uA each, same as pair F; GBW near 330 MHz
XMN_sn foldn inn tails vss sg13_hv_nmos w=72u l=0.45u ng=12 as=15.96p ad=14.16p ps=94.52u pd=80.72u

* input pair F
XMN_tailf tailf vbn vss vss sg13_hv_nmos w=648u l=6u ng=54 as=128.52p ad=124.92p ps=705.96u pd=681.36u $ matched to the S tail
XMN_fp foldn fbp tailf vss sg13_hv_nmos w=72u l=0.45u ng=12 as=15.96p ad=14.16p ps=94.52u pd=80.72u $ 72u, a compromise of gm against summing-node load
XMN_fn foldp fbn tailf vss sg13_hv_nmos w=72u l=0.45u ng=12 as=15.96p ad=14.16p ps=94.52u pd=80.72u
* spare pair on the F tail, gate about 0.45 V below the input common mode
* If both summing nodes fall below vsp it keeps the fold currents balanced, so the CMFB keeps control.
XMN_ap foldp vsp tailf vss sg13_hv_nmos w=24u l=0.45u ng=4 as=5.04p ad=5.04p ps=30.5u pd=30.5u
XMN_an foldn vsp tailf vss sg13_hv_nmos w=24u l=0.45u ng=4 as=5.04p ad=5.04p ps=30.5u pd=30.5u

* input-referred levels for the spare pair and the lift
* A PMOS follower on the S tail sits about 0.2 V below the input common mode, and a divider
* down to the S tail taps vref (about 0.28 V below) and vsp (about 0.45 V below).
XMP_lvb lvtop ibias vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.2 uA, feeds divider and follower
XMP_lvf vss tails lvtop lvtop sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ own well, no body effect
XR_lv1 lvtop vref vss rhigh w=0.5u l=62u $ 200 kOhm
XR_lv2 vref vsp vss rhigh w=0.5u l=58u $ 190 kOhm
XR_lv3 vsp tails vss rhigh w=0.5u l=188u $ 610 kOhm, 0.7 uA into the S tail

* summing-node lift
* A summing node that falls below vref draws current from vdd through its lift device, a copy of
* the replica; in normal operation it sits 0.2 V or more above vref and the leak stays under 1 nA.
XMP_lrb vlift ibias vdd vdd sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.16 uA replica current
XMN_lr vlift vlift vref vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_lp vdd vlift fbp vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_ln vdd vlift fbn vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* folding sources
* The fold current is balanced against tails, sinks and half the CMFB tail
* to within a few uA, because only the summing-node (G) path of the CMFB
* can absorb a DC error once the outputs are held at the input by the
* conveyors.
XMP_fold_p foldp ibias vdd vdd sg13_hv_pmos w=308u l=1u ng=77 as=59.36p ad=59.36p ps=343.4u pd=343.4u $ 77 units: 270+270 pairs, 62 sense, 150 cascode
XMP_fold_n foldn ibias vdd vdd sg13_hv_pmos w=308u l=1u ng=77 as=59.36p ad=59.36p ps=343.4u pd=343.4u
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
XMN_cms_p cmsd_p cms tailc vss sg13_hv_nmos w=40u l=0.45u ng=20 as=8.4p ad=7.8p ps=52.4u pd=47.8u $ 2u fingers throughout; wide for gm against fold-current mismatch
XMN_cms_n cmsd_n cms tailc vss sg13_hv_nmos w=40u l=0.45u ng=20 as=8.4p ad=7.8p ps=52.4u pd=47.8u
* The summing nodes settle at the CMFB offset over G from the input common mode. At G = 0.3
* one of 30 samples sat 0.27 V low at slow_cold, where the lift turned on and took 2 dB of gain.
XMN_ref_inp refd inp tailc vss sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=27.6u pd=23u $ 0.25 of the sense width
XMN_ref_inn refd inn tailc vss sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=27.6u pd=23u
XMN_ref_fbp refd fbp tailc vss sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=27.6u pd=23u $ 0.25 of the sense width, G = 0.5
XMN_ref_fbn refd fbn tailc vss sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=27.6u pd=23u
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
XMN_off_lf vlift pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends opamp
