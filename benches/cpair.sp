cpair capacitor pair bench

.include cells/cpair.spice

* hold every pin at AC ground but the driven bottom plate
Vsump sump 0 dc 0 ac 0
Voutn outn 0 dc 0 ac 1
Vsumn sumn 0 dc 0 ac 0
Voutp outp 0 dc 0 ac 0

X1 sump outn sumn outp 0 cpair

.control
set num_threads=1
echo "cpair: plate-to-plate capacitance at 1 MHz"

* drive outn, so sump carries the current of half P
ac lin 1 1meg 1meg
set half_p = $curplot

* drive outp, so sumn carries the current of half N
alter @voutn[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 1meg 1meg

* report both halves and their mismatch
let c_p = mean(mag({$half_p}.vsump#branch)) / (2 * pi * 1e6)
let c_n = mean(mag(vsumn#branch)) / (2 * pi * 1e6)
let c_p_pf = c_p * 1e12
let c_n_pf = c_n * 1e12
let c_mismatch_pct = 100 * (c_p - c_n) / ((c_p + c_n) / 2)
echo "c_p_pf = $&c_p_pf"
echo "c_n_pf = $&c_n_pf"
echo "c_mismatch_pct = $&c_mismatch_pct"
.endc

.end
