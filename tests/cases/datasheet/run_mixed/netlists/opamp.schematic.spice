* opamp
.subckt opamp a b
.ends
