lvlup block bench
.include cells/lvlup.spice
.option method=gear reltol=1e-4

* supplies
* dvdd collapses at 41 us, with a following it, to check the forced state
Vsupply supply 0 {vdd}
Vidd supply vdd_cell 0
Vlogic dvdd 0 pwl(0 {dvdd} 41u {dvdd} 41.05u 0)
Vss vss 0 0

* input from dvdd logic
Vin a_src 0 pwl(0 0 200n 0 201n {dvdd} 20.2u {dvdd} 20.201u 0 40.2u 0 40.201u {dvdd} 41u {dvdd} 41.05u 0)
Rin a_src a 1k

* force released at 100 ns, asserted again at 42 us
Vforce force 0 pwl(0 {vdd} 100n {vdd} 101n 0 42u 0 42.001u {vdd})

Xshift a y yb force dvdd vdd_cell vss lvlup

* next-stage loads
Xwy y vss cparasitic c=30f
Xwyb yb vss cparasitic c=30f

.control
echo "lvlup: switching and forced-state transient"
tran 0.1n 80u 0 20n
let half_logic = v(dvdd)[0]/2
let half_supply = v(supply)[0]/2
meas tran rise_delay trig v(a) val=$&half_logic rise=1 td=150n targ v(y) val=$&half_supply rise=1 td=150n
meas tran fall_delay trig v(a) val=$&half_logic fall=1 td=150n targ v(y) val=$&half_supply fall=1 td=20u
meas tran rise_delay_b trig v(a) val=$&half_logic rise=1 td=150n targ v(yb) val=$&half_supply fall=1 td=150n
meas tran fall_delay_b trig v(a) val=$&half_logic fall=1 td=150n targ v(yb) val=$&half_supply rise=1 td=20u

* static current in each state, both supplies
* Each window ends 20 us after its edge, because the cut-off leg nodes settle slowly.
let isum = i(vidd) - i(vlogic)
meas tran i_high avg isum from=19u to=20u
meas tran i_low avg isum from=39u to=40u
meas tran i_forced avg isum from=79u to=80u
meas tran y_forced find v(y) at=80u
meas tran yb_forced find v(yb) at=80u

let rise_ns = rise_delay*1e9
let fall_ns = fall_delay*1e9
let rise_b_ns = rise_delay_b*1e9
let fall_b_ns = fall_delay_b*1e9
let delay_ns = rise_ns
if fall_ns > delay_ns
  let delay_ns = fall_ns
end
if rise_b_ns > delay_ns
  let delay_ns = rise_b_ns
end
if fall_b_ns > delay_ns
  let delay_ns = fall_b_ns
end
let ioff = abs(i_high)
if abs(i_low) > ioff
  let ioff = abs(i_low)
end
if abs(i_forced) > ioff
  let ioff = abs(i_forced)
end
let ioff_na = ioff*1e9
let forced = 0
if y_forced < 0.1*half_supply*2
  if yb_forced > 0.9*half_supply*2
    let forced = 1
  end
end
echo "lvlup_delay_rise_ns = $&rise_ns"
echo "lvlup_delay_fall_ns = $&fall_ns"
echo "lvlup_delay_rise_b_ns = $&rise_b_ns"
echo "lvlup_delay_fall_b_ns = $&fall_b_ns"
echo "lvlup_delay_ns = $&delay_ns"
echo "lvlup_ioff_na = $&ioff_na"
echo "lvlup_forced = $&forced"
.endc

.end
