cccii_pair conveyor pair bench

.include cells/cccii_pair.spice
.include cells/cccii.spice

.param vcm={vdd/2}

* drive both halves at code 3, as the core does
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vyp yp 0 {vcm}
Vyn yn 0 {vcm}
Vxp xp 0 {vcm}
Vxn xn 0 {vcm}
Vzp zp 0 {vcm}
Vzn zn 0 {vcm}
Iibp ibp 0 1u
Iibn ibn 0 1u
Itrp trp 0 0.5u
Itrn trn 0 0.5u

X1 yp xp zp trp yn xn zn trn ibp ibn pd pdb vdd 0 cccii_pair

* probe the run temperature
Rtemp tprobe 0 1k

.control
set noaskquit

* read temperature and common mode
op
let tmp = @rtemp[temp]
set celsius = "$&tmp"
let tmp = v(yp)
set vcm = "$&tmp"
echo cccii_pair bench: temperature $celsius C, common mode $vcm V
setplot const
let vt = 1.380649e-23*($celsius + 273.15)/1.602176634e-19
let ib = 1e-6
let isink = 2*ib
let vxpnow = $vcm
let vxnnow = $vcm
let failures = 0

* solve both x pins for zero z current
* The halves share only supplies and power-down lines, so one loop steps both.
let iter = 0
let worst = 1
while iter < 40
  setplot const
  alter vxp dc = vxpnow
  alter vxn dc = vxnnow
  op
  let tmp = i(vzp)
  set izp = "$&tmp"
  let tmp = i(vzn)
  set izn = "$&tmp"
  setplot const
  let izp = $izp
  let izn = $izn
  let worst = abs(izp)/isink
  if abs(izn)/isink > worst
    let worst = abs(izn)/isink
  end
  if worst < 1e-6
    break
  end
  if izp + isink > 0.05*isink
    let vxpnow = vxpnow + 1.02*vt*ln((izp + isink)/isink)
  else
    let vxpnow = vxpnow - 0.1
  end
  if izn + isink > 0.05*isink
    let vxnnow = vxnnow + 1.02*vt*ln((izn + isink)/isink)
  else
    let vxnnow = vxnnow - 0.1
  end
  let iter = iter + 1
end
setplot const
echo cccii_pair bench: x solved in $&iter steps, residue $&worst of the sink current
if worst > 1e-4
  echo cccii_pair bench: x solve failed
  let failures = 1
end
alter vxp dc = vxpnow
alter vxn dc = vxnnow

* drive xp, then xn: alpha and R'x of each half at 1 kHz
alter vxp acmag = 1
ac lin 1 1k 1k
let tmp = real(i(vzp)/i(vxp))
set alphap = "$&tmp"
let tmp = -1/real(i(vxp))
set rxp = "$&tmp"
setplot const
alter vxp acmag = 0
alter vxn acmag = 1
ac lin 1 1k 1k
let tmp = real(i(vzn)/i(vxn))
set alphan = "$&tmp"
let tmp = -1/real(i(vxn))
set rxn = "$&tmp"
setplot const

* print the figures; f0_factor is alpha*Rx/R'x, once for each half
let rxideal = vt/isink
let alphap = $alphap
let alphan = $alphan
let rxp = $rxp
let rxn = $rxn
let factorp = alphap*rxideal/rxp
let factorn = alphan*rxideal/rxn
let rxmatch = 100*(rxp - rxn)/((rxp + rxn)/2)
let vosp = (vxpnow - $vcm)*1e3
let vosn = (vxnnow - $vcm)*1e3
echo alpha_p = $&alphap
echo alpha_n = $&alphan
echo rx_p_ohm = $&rxp
echo rx_n_ohm = $&rxn
echo f0_factor_p = $&factorp
echo f0_factor_n = $&factorn
echo f0_factor = $&factorp
echo f0_factor = $&factorn
echo rx_mismatch_pct = $&rxmatch
echo vos_p_mv = $&vosp
echo vos_n_mv = $&vosn
echo solve_failures = $&failures
.endc

.end
