nodes bench: every node voltage of the whole cell at its operating point, code 3
.include fixture.inc
.param code=3
Iref rsup iref dc 2u
Vip sip 0 dc {vdd/2}
Vin sin 0 dc {vdd/2}
Vpd pds 0 0

.control
op
print all
.endc
.end
