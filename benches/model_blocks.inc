* model blocks: bias DAC, conveyor pair and capacitor pair at the eight codes
.param vcm={vdd/2}

* supplies and controls
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0

* bias DAC from the bench reference
Iref vdd iref dc 2u
Xdac iref code0 code1 code2 ibpd ibnd ibs ibmon ibop ibsv pd pdb vdd 0 biasdac

* DAC loads as the cell presents them
Vibs tail ibs 0
Vtail tail 0 0.5
Vibmon monload ibmon 0
Vmonload monload 0 {vdd/2}
Vibop opload ibop 0
Vopload opload 0 {vdd-1}
Vibsv svload ibsv 0
Vsvload svload 0 {vdd-1}

* conveyor pair fed by the DAC, pins driven as the core holds them
Vibp ibpd ibp 0
Vibn ibnd ibn 0
Vyp yp 0 dc {vcm} ac 0
Vyn yn 0 {vcm}
Vxp xp 0 dc {vcm} ac 0
Vxn xn 0 {vcm}
Vzp zp 0 dc {vcm} ac 0
Vzn zn 0 {vcm}
Itrp trp 0 0.5u
Itrn trn 0 0.5u
Xcc yp xp zp trp yn xn zn trn ibp ibn pd pdb vdd 0 cccii_pair

* capacitor pair: top plate of half P driven, bottom plate held or driven with it
Vtop ctop 0 dc {vcm} ac 1
Vbot cbot 0 dc {vcm} ac 0
Vtopn ctopn 0 {vcm}
Vbotn cbotn 0 {vcm}
Xc ctop cbot ctopn cbotn 0 cpair

* estimated wire load of a summing node, as in the core
Vwire wire 0 dc {vcm} ac 0
Xwire wire 0 cparasitic c=20f

* probe the run temperature
Rtemp tprobe 0 1k

.control
set noaskquit
op
let tmp = @rtemp[temp]
set celsius = "$&tmp"
let tmp = v(vdd)
set vsupply = "$&tmp"
let tmp = v(yp)
set vcm = "$&tmp"
echo model blocks: temperature $celsius C, vdd $vsupply V
echo temp_c = $celsius
echo vdd_v = $vsupply
setplot const
let vt = 1.380649e-23*($celsius + 273.15)/1.602176634e-19

* measure C and the top plate's capacitance to the substrate at 1 MHz
ac lin 1 1meg 1meg
let tmp = mag(i(vtop))/(2*pi*1e6)
set ctotal = "$&tmp"
let tmp = mag(i(vwire))/(2*pi*1e6)
set cwire = "$&tmp"
setplot const
alter vbot acmag = 1
ac lin 1 1meg 1meg
let tmp = mag(i(vtop))/(2*pi*1e6)
set ctop = "$&tmp"
setplot const
alter vbot acmag = 0
alter vtop acmag = 0
let ctop = $ctop
let cmain = $ctotal - ctop
let cwire = $cwire
echo c_f = $&cmain
echo ctop_f = $&ctop
echo cwire_f = $&cwire

let failures = 0
let xpnow = $vcm
let xnnow = $vcm
foreach code 0 1 2 3 4 5 6 7
  setplot const
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alter vcode0 dc = bit0*$vsupply
  alter vcode1 dc = bit1*$vsupply
  alter vcode2 dc = bit2*$vsupply

  * read IB and balance the trim at IB/2, as the servo does
  op
  let tmp = abs(i(vibp))
  set ibnow = "$&tmp"
  setplot const
  let ibnow = $ibnow
  let isink = 2*ibnow
  alter itrp dc = ibnow/2
  alter itrn dc = ibnow/2

  * solve both x pins for zero z current
  * The follower current moves as exp(dVx/VT), so a log step converges in a few passes.
  let iter = 0
  let worst = 1
  while iter < 40
    setplot const
    alter vxp dc = xpnow
    alter vxn dc = xnnow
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
      let xpnow = xpnow + 1.02*vt*ln((izp + isink)/isink)
    else
      let xpnow = xpnow - 0.1
    end
    if izn + isink > 0.05*isink
      let xnnow = xnnow + 1.02*vt*ln((izn + isink)/isink)
    else
      let xnnow = xnnow - 0.1
    end
    let iter = iter + 1
  end
  setplot const
  if worst > 1e-4
    echo model blocks: x solve failed at code $code
    let failures = failures + 1
  end
  alter vxp dc = xpnow
  alter vxn dc = xnnow

  * drive xp: alpha, R'x and the z copy pole
  alter vxp acmag = 1
  ac dec 40 1k 10g
  let gain = i(vzp)/i(vxp)
  let tmp = real(gain[0])
  set alpha = "$&tmp"
  let tmp = -1/real(i(vxp)[0])
  set rx = "$&tmp"
  let gmag = mag(gain)
  let target = gmag[0]/sqrt(2)
  let fpole = 0
  let j = 1
  while j < length(gmag)
    if gmag[j] < target
      let f1 = real(frequency[j-1])
      let f2 = real(frequency[j])
      let fpole = exp(ln(f1) + ln(f2/f1)*(gmag[j-1] - target)/(gmag[j-1] - gmag[j]))
      break
    end
    let j = j + 1
  end
  set zpole = "$&fpole"

  * drive yp with x held: beta = R'x*Ix/Vy, and the y to x pole
  setplot const
  alter vxp acmag = 0
  alter vyp acmag = 1
  ac dec 40 1k 10g
  let tmp = real(i(vxp)[0])
  set gy = "$&tmp"
  let gmag = mag(i(vxp))
  let target = gmag[0]/sqrt(2)
  let fpole = 0
  let j = 1
  while j < length(gmag)
    if gmag[j] < target
      let f1 = real(frequency[j-1])
      let f2 = real(frequency[j])
      let fpole = exp(ln(f1) + ln(f2/f1)*(gmag[j-1] - target)/(gmag[j-1] - gmag[j]))
      break
    end
    let j = j + 1
  end
  set ypole = "$&fpole"

  * drive zp: Rp at 1 kHz, Cp at 10 MHz
  setplot const
  alter vyp acmag = 0
  alter vzp acmag = 1
  ac lin 1 1k 1k
  let tmp = -1/real(i(vzp))
  set rp = "$&tmp"
  ac lin 1 10meg 10meg
  let tmp = -imag(i(vzp))/(2*pi*10e6)
  set cp = "$&tmp"
  setplot const
  alter vzp acmag = 0

  * print the code's figures
  * cp_f is the whole summing node less the op-amp: conveyor, top plate and wire
  let alpha = $alpha
  let rx = $rx
  let beta = rx*$gy
  let rxratio = rx/(vt/isink)
  let cpall = $cp + ctop + cwire
  echo ib_a_$code = $&ibnow
  echo alpha_$code = $&alpha
  echo beta_$code = $&beta
  echo rx_ratio_$code = $&rxratio
  echo rp_ohm_$code = $rp
  echo cp_f_$code = $&cpall
  echo zpole_hz_$code = $zpole
  echo ypole_hz_$code = $ypole
end
setplot const
echo block_failures = $&failures
.endc
