nodes bench: every node voltage of the whole cell at its operating point, codes 0, 3 and 7
.include fixture.inc
.param code=3
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2}
Vin sin 0 dc {vdd/2}
Vpd pds 0 0

.control
foreach c 0 3 7
  alterparam code = $c
  reset
  op
  echo "nodes at code $c"
  print all
  destroy all
end
.endc
.end
