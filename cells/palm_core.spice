* palm_core all-pass core
.subckt palm_core inp inn outp outn aop aon svp svn trp trn ibp ibn ibs ibop ibsv pre preb pd pdb vdd vss

* conveyors, one a half
Xcp inp outp sump ibp trp pd pdb vdd vss cccii
Xcn inn outn sumn ibn trn pd pdb vdd vss cccii

* floating capacitors, 5 pF; bottom plate on the op-amp output side
XCp sump outn cap_cmim w=57.7u l=57.7u
XCn sumn outp cap_cmim w=57.7u l=57.7u
* Metal5 bottom plate to substrate, estimated until extraction
XWbp outn vss cparasitic c=40f
XWbn outp vss cparasitic c=40f

* amplifier; its CMFB senses the cell outputs past the stability break
Xop inp inn sump sumn aop aon outp outn ibop pd pdb vdd vss opamp

* offset servo
Xsv inp inn outp outn svp svn ibsv ibs pre preb pd pdb vdd vss dcservo

* wire loads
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
