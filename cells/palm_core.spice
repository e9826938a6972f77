* palm_core all-pass core
.subckt palm_core inp inn outp outn aop aon svp svn trp trn ibp ibn ibs ibop ibsv pd pdb vdd vss

* conveyor pair, drawn as one cell
Xcc inp outp sump trp inn outn sumn trn ibp ibn pd pdb vdd vss cccii_pair

* floating capacitors, 5 pF a half, drawn as one matched cell; bottom plates on the outputs
Xc sump outn sumn outp vss cpair

* amplifier; its CMFB senses the cell outputs past the stability break
Xop inp inn sump sumn aop aon outp outn ibop pd pdb vdd vss opamp

* offset servo
Xsv inp inn outp outn svp svn ibsv ibs pd pdb vdd vss dcservo

* wire loads between the drawn cells, estimated
XWsp sump vss cparasitic c=20f
XWsn sumn vss cparasitic c=20f
XWop outp vss cparasitic c=30f
XWon outn vss cparasitic c=30f

* power-down holds: outputs and summing nodes at their own input pin
XMhop outp pd inp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhopp outp pdb inp vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhon outn pd inn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhonp outn pdb inn vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhsp sump pd inp vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMhspp sump pdb inp vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMhsn sumn pd inn vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMhsnp sumn pdb inn vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends palm_core
