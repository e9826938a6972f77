* opamp, extracted by Magic
.subckt opamp a b
.ends
