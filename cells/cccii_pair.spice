* cccii_pair conveyor pair
.subckt cccii_pair yp xp zp trp yn xn zn trn ibp ibn pd pdb vdd vss
Xp yp xp zp ibp trp pd pdb vdd vss cccii
Xn yn xn zn ibn trn pd pdb vdd vss cccii
.ends cccii_pair
