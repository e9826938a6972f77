* cccii_pair
.subckt cccii_pair a b
.ends
