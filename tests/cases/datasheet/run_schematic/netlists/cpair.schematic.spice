* cpair
.subckt cpair a b
.ends
