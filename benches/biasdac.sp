biasdac block bench
.include cells/biasdac.spice
.option method=gear reltol=1e-4

* supplies
Vsupply supply 0 {vdd}
Vidd supply vdd_cell 0
Vss vss 0 0

* reference from the bench supply
Iref supply iref dc 2u

* control bits
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vpd pd 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
Vpdb pdb 0 pwl(0 0 3u 0 3.001u {vdd})

* conveyor diodes on ibp and ibn
XPloadp loadp loadp supply supply sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
Vibp loadp ibp 0
XPloadn loadn loadn supply supply sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
Vibn loadn ibn 0

* servo tail at its lowest pin voltage
Vibs tail ibs 0
Vtail tail 0 0.5

* tester force on ibmon, at VDD/2, 0.6 V and VDD - 0.3 V
Vibmon force ibmon 0
Vforce force 0 {vdd/2}

* op-amp and servo bias loads
Vibop opload ibop 0
Vopload opload 0 {vdd-1}
Vibsv svload ibsv 0
Vsvload svload 0 {vdd-1}

Xdac iref code0 code1 code2 ibp ibn ibs ibmon ibop ibsv pd pdb vdd_cell vss biasdac

.control
echo "biasdac: operating points over the eight codes"

* read the supply for the code levels
op
let supply_now = v(supply)
set supply_level = $&supply_now
setplot const
let supply_v = $supply_level
let half_v = supply_v/2
let top_v = supply_v - 0.3
let bit0 = vector(8)
let bit1 = vector(8)
let bit2 = vector(8)
let bit0 = bit0 - 2*floor(bit0/2)
let bit1 = floor(bit1/2) - 2*floor(bit1/4)
let bit2 = floor(bit2/4)
let ibp_all = vector(8)
let ibn_all = vector(8)
let ibs_all = vector(8)
let ibmon_half = vector(8)
let ibmon_low = vector(8)
let ibmon_high = vector(8)
let fixed = vector(3)

* release pd for the operating points
alter vpd dc = 0
alter vpdb dc = $&supply_v
let code = 0
while code < 8
  let level0 = bit0[code]*supply_v
  let level1 = bit1[code]*supply_v
  let level2 = bit2[code]*supply_v
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vforce dc = $&half_v
  op
  let const.ibp_all[const.code] = i(vibp)
  let const.ibn_all[const.code] = i(vibn)
  let const.ibs_all[const.code] = i(vibs)
  let const.ibmon_half[const.code] = i(vibmon)
  if const.code = 7
    let const.fixed[0] = i(vibop)
    let const.fixed[1] = i(vibsv)
    let const.fixed[2] = v(iref)
  end
  alter vforce dc = 0.6
  op
  let const.ibmon_low[const.code] = i(vibmon)
  alter vforce dc = $&const.top_v
  op
  let const.ibmon_high[const.code] = i(vibmon)
  setplot const
  let code = code + 1
end

* report the codes
let ideal = (vector(8) + 1)*0.25e-6
let code = 0
while code < 8
  let value_ua = ibp_all[code]*1e6
  echo "biasdac_ib_code{$&code}_ua = $&value_ua"
  let code = code + 1
end
let err_ideal = 100*abs(ibp_all - ideal)/ideal
let err_pn = 100*abs(ibp_all - ibn_all)/ibp_all
let err_s = 100*abs(ibs_all - ibp_all)/ibp_all
let err_mon = 100*abs(ibmon_half - ibp_all)/ibp_all
let err_mon_low = 100*abs(ibmon_low - ibp_all)/ibp_all
let err_mon_high = 100*abs(ibmon_high - ibp_all)/ibp_all
let worst_ideal = vecmax(err_ideal)
let worst_pn = vecmax(err_pn)
let worst_s = vecmax(err_s)
let worst_mon = vecmax(err_mon)
let worst_mon_low = vecmax(err_mon_low)
let worst_mon_high = vecmax(err_mon_high)
if worst_mon_low > worst_mon
  let worst_mon = worst_mon_low
end
if worst_mon_high > worst_mon
  let worst_mon = worst_mon_high
end
let ibop_ua = fixed[0]*1e6
let ibsv_ua = fixed[1]*1e6
let iref_on = fixed[2]
echo "biasdac_ib_err_pct = $&worst_ideal"
echo "biasdac_ibp_ibn_err_pct = $&worst_pn"
echo "biasdac_ibs_err_pct = $&worst_s"
echo "biasdac_ibmon_err_pct = $&worst_mon"
echo "biasdac_ibop_ua = $&ibop_ua"
echo "biasdac_ibsv_ua = $&ibsv_ua"
echo "biasdac_iref_v = $&iref_on"

* wake from pd at the top code
* The pd sources get their dc values back, because the transient starts
* from an operating point that uses them.
echo "biasdac: power-down and wake transient"
alter vcode0 dc = $&supply_v
alter vcode1 dc = $&supply_v
alter vcode2 dc = $&supply_v
alter vforce dc = $&half_v
alter vpd dc = $&supply_v
alter vpdb dc = 0
tran 2n 8u 0 5n
meas tran iref_pd_v avg v(iref) from=2u to=2.9u
meas tran idd_pd avg i(vidd) from=2u to=2.9u
let iout = i(vibp)+i(vibn)+i(vibs)+i(vibmon)+i(vibop)+i(vibsv)
meas tran iout_pd avg iout from=2u to=2.9u
meas tran ibp_final avg i(vibp) from=7.5u to=8u
let settle_err = abs(i(vibp)/ibp_final - 1)
meas tran settle_time when settle_err=0.01 fall=last
let wake_us = (settle_time - 3.001e-6)*1e6
let ipd_na = idd_pd*1e9
let ioff_na = iout_pd*1e9
echo "biasdac_iref_pd_v = $&iref_pd_v"
echo "biasdac_ipd_na = $&ipd_na"
echo "biasdac_ioff_na = $&ioff_na"
echo "biasdac_wake_us = $&wake_us"
.endc

.end
