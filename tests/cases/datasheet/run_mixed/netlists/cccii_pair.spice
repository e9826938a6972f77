* cccii_pair, extracted by Magic
.subckt cccii_pair a b
.ends
