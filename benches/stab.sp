stab bench: loop gains of palm_core by double injection, codes 0 and 7
.param code=0 vcm={vdd/2}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param dmv=0 cmv=0 dmi=0 cmi=0 svv=0 svi=0

Vvdd vdd 0 {vdd}
Vrsup rsup 0 {vdd}
Iref rsup iref dc 2u

* inputs at the common mode through the source resistance
Vip sip 0 {vcm}
Vin sin 0 {vcm}
Rsp sip inp 1k
Rsn sin inn 1k

* controls, vdd level, normal mode
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vc0 c0 0 {vdd*bit0}
Vc1 c1 0 {vdd*bit1}
Vc2 c2 0 {vdd*bit2}

Xbias iref c0 c1 c2 ibp ibn ibs ibmon ibop ibsv pd pdb vdd 0 biasdac
Vmon ibmon 0 {vdd/2}
.include cells/palm_core.spice
Xcore inp inn outp outn aop aon svp svn trp trn ibp ibn ibs ibop ibsv pd pdb vdd 0 palm_core
Clp outp 0 1p
Cln outn 0 1p

* starting guesses and tolerance for the operating point, as in the cell fixture
.nodeset v(iref)=1 v(xbias.mirror)=0.75 v(xcore.sump)={vcm} v(xcore.sumn)={vcm}
.nodeset v(outp)={vcm} v(outn)={vcm} v(xcore.xsv.db)={vcm} v(xcore.xop.cms)={vcm}
.option reltol=1e-3 noopiter

* break between the amplifier outputs and the cell outputs
Vap aop jp 0
Van aon jn 0
Vxp jp xp dc 0 ac {dmv+cmv}
Vxn jn xn dc 0 ac {cmv-dmv}
Ixp 0 jp dc 0 ac {dmi+cmi}
Ixn 0 jn dc 0 ac {cmi-dmi}
Vbp xp outp 0
Vbn xn outn 0

* break between the servo outputs and the trim inputs
Vsap svp ksp 0
Vsan svn ksn 0
Vsxp ksp kxp dc 0 ac {svv}
Vsxn ksn kxn dc 0 ac {-svv}
Isxp 0 ksp dc 0 ac {svi}
Isxn 0 ksn dc 0 ac {-svi}
Vsbp kxp trp 0
Vsbn kxn trn 0

.control
set pm_dm = 1000
set pm_cm = 1000
set pm_sv = 1000
foreach c 0 7
  alterparam code = $c

  * differential loop
  alterparam dmv = 1
  alterparam dmi = 0
  reset
  ac dec 40 100 2g
  let tv = -(v(jp) - v(jn)) / (v(xp) - v(xn))
  set first = $curplot
  alterparam dmv = 0
  alterparam dmi = 1
  reset
  ac dec 40 100 2g
  let ti = -(i(vap) - i(van)) / (i(vbp) - i(vbn))
  let tt = ({$first}.tv * ti - 1) / ({$first}.tv + ti + 2)
  let tdb = db(tt)
  let tph = 180 / pi * cph(tt)
  meas ac ugf_dm when tdb = 0 fall = last
  meas ac ph_dm find tph at = ugf_dm
  let pm = 180 + ph_dm
  print ugf_dm pm
  if pm < $pm_dm
    set pm_dm = "$&pm"
  end
  destroy all
  alterparam dmi = 0

  * common-mode loop
  alterparam cmv = 1
  reset
  ac dec 40 100 2g
  let tv = -(v(jp) + v(jn)) / (v(xp) + v(xn))
  set first = $curplot
  alterparam cmv = 0
  alterparam cmi = 1
  reset
  ac dec 40 100 2g
  let ti = -(i(vap) + i(van)) / (i(vbp) + i(vbn))
  let tt = ({$first}.tv * ti - 1) / ({$first}.tv + ti + 2)
  let tdb = db(tt)
  let tph = 180 / pi * cph(tt)
  meas ac ugf_cm when tdb = 0 fall = last
  meas ac ph_cm find tph at = ugf_cm
  let pm = 180 + ph_cm
  print ugf_cm pm
  if pm < $pm_cm
    set pm_cm = "$&pm"
  end
  destroy all
  alterparam cmi = 0

  * servo loop
  alterparam svv = 1
  reset
  ac dec 40 1 10meg
  let tv = -(v(ksp) - v(ksn)) / (v(kxp) - v(kxn))
  set first = $curplot
  alterparam svv = 0
  alterparam svi = 1
  reset
  ac dec 40 1 10meg
  let ti = -(i(vsap) - i(vsan)) / (i(vsbp) - i(vsbn))
  let tt = ({$first}.tv * ti - 1) / ({$first}.tv + ti + 2)
  let tdb = db(tt)
  let tph = 180 / pi * cph(tt)
  meas ac ugf_servo when tdb = 0 fall = last
  meas ac ph_sv find tph at = ugf_servo
  let pm = 180 + ph_sv
  print ugf_servo pm
  if pm < $pm_sv
    set pm_sv = "$&pm"
  end
  destroy all
  alterparam svi = 0
end
echo "pm_dm_deg = $pm_dm"
echo "pm_cm_deg = $pm_cm"
echo "pm_servo_deg = $pm_sv"
.endc
.end
