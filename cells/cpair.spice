* cpair matched capacitor pair
* vss reaches only the substrate tie ring of the layout
.subckt cpair sump outn sumn outp vss

* half P, top plate on sump, bottom plate on outn
* 28.81u: four units make 5.00 pF at tt (4.9985 pF by the kit's model)
XCp1 sump outn cap_cmim w=28.81u l=28.81u
* 28.81u: equal unit of half P
XCp2 sump outn cap_cmim w=28.81u l=28.81u
* 28.81u: equal unit of half P
XCp3 sump outn cap_cmim w=28.81u l=28.81u
* 28.81u: equal unit of half P
XCp4 sump outn cap_cmim w=28.81u l=28.81u

* half N, top plate on sumn, bottom plate on outp
* 28.81u: the same unit as half P, so the halves match
XCn1 sumn outp cap_cmim w=28.81u l=28.81u
* 28.81u: equal unit of half N
XCn2 sumn outp cap_cmim w=28.81u l=28.81u
* 28.81u: equal unit of half N
XCn3 sumn outp cap_cmim w=28.81u l=28.81u
* 28.81u: equal unit of half N
XCn4 sumn outp cap_cmim w=28.81u l=28.81u

.ends cpair
