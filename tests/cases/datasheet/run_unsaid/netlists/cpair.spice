* cpair, extracted by Magic
.subckt cpair a b
.ends
