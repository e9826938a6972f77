cccii block bench

.include cells/cccii.spice

.param vcm={vdd/2}

* drive the pins as the core does
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vy y 0 {vcm}
Vx x 0 {vcm}
Vz z 0 {vcm}
Iib ib 0 1u
Itr tr 0 0.5u

X1 y x z ib tr pd pdb vdd 0 cccii

* probe the run temperature
Rtemp tprobe 0 1k

.control
set noaskquit

* read temperature, supply and common mode
op
let tmp = @rtemp[temp]
set celsius = "$&tmp"
let tmp = v(vdd)
set vsupply = "$&tmp"
let tmp = v(y)
set vcm = "$&tmp"
echo cccii bench: temperature $celsius C, vdd $vsupply V
setplot const
let vt = 1.380649e-23*($celsius + 273.15)/1.602176634e-19
let vcm = $vcm

* list the cases: IB, and Itr as a share of IB
* Cases 0 to 2 are codes 3, 0 and 7 at Itr = IB/2, the rest sweep the trim.
compose caseib values 1u 0.25u 2u 1u 1u 1u 1u 0.25u 0.25u 2u 2u
compose casetr values 0.5 0.5 0.5 0 1 0.45 0.55 0 1 0 1
let ncase = length(caseib)
let vxsolved = vector(ncase)
let vcemax = 0
let vcemin = 10
let vtrmin = 10
let vxnow = vcm
let failures = 0

* Every vector that must outlive an analysis is kept in the const plot, and results cross over through variables.
let k = 0
while k < ncase
  setplot const
  let ibnow = caseib[k]
  let trnow = casetr[k]*ibnow
  alter iib dc = ibnow
  alter itr dc = trnow
  echo cccii bench: case $&k, IB $&ibnow A, Itr $&trnow A

  * solve x for zero z current
  * The follower current moves as exp(dVx/VT), so a log step converges in a few passes.
  let iter = 0
  let izrel = 1
  while iter < 40
    setplot const
    alter vx dc = vxnow
    op
    let tmp = i(vz)
    set iz = "$&tmp"
    setplot const
    let iz = $iz
    let isink = 2*ibnow
    let izrel = abs(iz)/isink
    if izrel < 1e-6
      break
    end
    if iz + isink > 0.05*isink
      let vxnow = vxnow + 1.02*vt*ln((iz + isink)/isink)
    else
      let vxnow = vxnow - 0.1
    end
    let iter = iter + 1
  end
  setplot const
  if izrel > 1e-4
    echo cccii bench: x solve failed in case $&k
    let failures = failures + 1
  end
  let vxsolved[k] = vxnow
  if izrel > 1e-4
    let vxnow = vcm
  end

  * record HBT Vce, tr voltage and follower current
  alter vx dc = vxsolved[k]
  op
  let tmp = v(x1.col1) - v(x1.emit1)
  set vce1 = "$&tmp"
  let tmp = v(x1.mid) - v(x1.emit1)
  set vce2 = "$&tmp"
  let tmp = v(x1.top) - v(x1.mid)
  set vce3 = "$&tmp"
  let tmp = v(x1.colq) - v(x)
  set vce4 = "$&tmp"
  let tmp = v(x1.colc) - v(x1.col1)
  set vce5 = "$&tmp"
  let tmp = v(tr)
  set vtr = "$&tmp"
  let tmp = @q.x1.xq4.qnpn13g2[ic]
  set icx = "$&tmp"
  setplot const
  compose vcenow values $vce1 $vce2 $vce3 $vce4 $vce5
  if k < 3
    if vecmax(vcenow) > vcemax
      let vcemax = vecmax(vcenow)
    end
    if vecmin(vcenow) < vcemin
      let vcemin = vecmin(vcenow)
    end
  end
  if $vtr < vtrmin
    let vtrmin = $vtr
  end

  if k < 3
    let icm = $icx/(2*ibnow)

    * drive x: alpha, R'x and the z copy pole
    alter vx acmag = 1
    alter vy acmag = 0
    alter vz acmag = 0
    ac dec 40 1k 10g
    let gain = i(vz)/i(vx)
    let tmp = real(gain[0])
    set alpha = "$&tmp"
    let tmp = -1/real(i(vx)[0])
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
    set fpole = "$&fpole"

    * drive y with x held: beta = R'x*Ix/Vy, and the loop pole
    setplot const
    alter vx acmag = 0
    alter vy acmag = 1
    ac dec 40 1k 10g
    let tmp = real(i(vx)[0])
    set gy = "$&tmp"
    let gmag = mag(i(vx))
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

    * drive z: Rp at 1 kHz, Cp at 10 MHz
    setplot const
    alter vy acmag = 0
    alter vz acmag = 1
    ac lin 1 1k 1k
    let tmp = -1/real(i(vz))
    set rp = "$&tmp"
    ac lin 1 10meg 10meg
    let tmp = -imag(i(vz))/(2*pi*10e6)
    set cp = "$&tmp"
    setplot const
    alter vz acmag = 0

    * print the case figures
    * cccii_f0_factor is alpha*Rx/R'x, the f0 shift this block alone causes.
    let alpha = $alpha
    let rx = $rx
    let beta = rx*$gy
    let rp = $rp
    let cpff = $cp*1e15
    let fpolemhz = $fpole/1e6
    let rxideal = vt/(2*ibnow)
    let f0 = 2*ibnow/(2*pi*vt*5e-12)
    let rxratio = rx/rxideal
    let f0factor = alpha/rxratio
    let poleratio = $fpole/f0
    let ypoleratio = $ypole/f0
    let vos = (vxnow - vcm)*1e3
    let vtrnow = $vtr
    set sfx = ""
    if k = 1
      set sfx = "_code0"
    end
    if k = 2
      set sfx = "_code7"
    end
    echo cccii_alpha$sfx = $&alpha
    echo cccii_beta$sfx = $&beta
    echo cccii_rx_ohm$sfx = $&rx
    echo cccii_rx_ratio$sfx = $&rxratio
    echo cccii_f0_factor$sfx = $&f0factor
    echo cccii_rp_ohm$sfx = $&rp
    echo cccii_cp_ff$sfx = $&cpff
    echo cccii_zpole_mhz$sfx = $&fpolemhz
    echo cccii_zpole_over_f0$sfx = $&poleratio
    echo cccii_ypole_over_f0$sfx = $&ypoleratio
    echo cccii_icm_ratio$sfx = $&icm
    echo cccii_vos_mv$sfx = $&vos
    echo cccii_vtr_v$sfx = $&vtrnow
  end

  let k = k + 1
end

* print the trim figures, Vx - Vy at Itr = 0 and Itr = IB
setplot const
let slope = (vxsolved[6] - vxsolved[5])*1e3/0.1
let trimlo = (vxsolved[3] - vcm)*1e3
let trimhi = (vxsolved[4] - vcm)*1e3
let lo0 = (vxsolved[7] - vcm)*1e3
let hi0 = (vxsolved[8] - vcm)*1e3
let lo7 = (vxsolved[9] - vcm)*1e3
let hi7 = (vxsolved[10] - vcm)*1e3
echo cccii_trim_mv_per_ua = $&slope
echo cccii_trim_range_mv_itr0 = $&trimlo
echo cccii_trim_range_mv_itrib = $&trimhi
echo cccii_trim_range_mv_itr0_code0 = $&lo0
echo cccii_trim_range_mv_itrib_code0 = $&hi0
echo cccii_trim_range_mv_itr0_code7 = $&lo7
echo cccii_trim_range_mv_itrib_code7 = $&hi7
echo vce_max_v = $&vcemax
echo vce_min_v = $&vcemin
echo cccii_vtr_min_v = $&vtrmin
echo cccii_solve_failures = $&failures

* measure the supply current at the top code
alter iib dc = 2u
alter itr dc = 1u
alter vx dc = vxsolved[2]
op
let idd = -i(vsup)*1e6
echo cccii_idd_ua_code7 = $&idd

* power down with the bias copies off, as the DAC and servo are
setplot const
alter vpd dc = $vsupply
alter vpdb dc = 0
alter iib dc = 0
alter itr dc = 0
alter vx dc = vcm
tran 20n 20u
meas tran ipdavg avg i(vsup) from=10u to=20u
let ipd = -ipdavg*1e9
echo cccii_ipd_na = $&ipd

* record HBT Vce through the power-down run
let vcepd = vector(5)
let vcepd[0] = vecmax(abs(v(x1.col1) - v(x1.emit1)))
let vcepd[1] = vecmax(abs(v(x1.mid) - v(x1.emit1)))
let vcepd[2] = vecmax(abs(v(x1.top) - v(x1.mid)))
let vcepd[3] = vecmax(abs(v(x1.colq) - v(x)))
let vcepd[4] = vecmax(abs(v(x1.colc) - v(x1.col1)))
let vcepdmax = vecmax(vcepd)
echo cccii_vce_max_pd = $&vcepdmax
.endc

.end
