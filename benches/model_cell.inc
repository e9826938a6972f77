* model cell: -90 degree frequency of the whole cell at the eight codes
.include fixture.inc
.param code=0
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2} ac 0.5
Vin sin 0 dc {vdd/2} ac -0.5
Vpd pds 0 0

* At fast_hot, codes 1 and 2 find no operating point at 1e-3 from the starting
* guesses, which are fitted at codes 0, 3 and 7; at 2e-3 they solve, and the
* codes that solve both ways give the same f0 to the printed digit.
.option reltol=2e-3

.control
set noaskquit
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  op
  ac dec 100 10k 100meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let ph = 180 / pi * cph(h)
  meas ac f90 when ph = -90
  echo cell_f0_hz_$c = $&f90
  destroy all
end
.endc
