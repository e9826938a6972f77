* palm_phase all-pass phase cell
.subckt palm_phase inp inn outp outn iref code0 code1 code2 pd tm_short atb_en atb_sel0 atb_sel1 atb dvdd vdd vss

* control level shifters, held safe while dvdd is absent
Xlpd pd pdl pdlb okb dvdd vdd vss lvlup
Xlc0 code0 c0 c0b okb dvdd vdd vss lvlup
Xlc1 code1 c1 c1b okb dvdd vdd vss lvlup
Xlc2 code2 c2 c2b okb dvdd vdd vss lvlup
Xlts tm_short ts tsb okb dvdd vdd vss lvlup
Xlae atb_en ae aeb okb dvdd vdd vss lvlup
Xls0 atb_sel0 s0 s0b okb dvdd vdd vss lvlup
Xls1 atb_sel1 s1 s1b okb dvdd vdd vss lvlup

* dvdd detector and power-down gate
Xok dvdd pdl pdi pdbi ok okb vdd vss dvddok

* bias
Xbias iref c0 c1 c2 ibp ibn ibs ibmon ibop ibsv pdi pdbi vdd vss biasdac

* input short for the offset test
Xshort inp inn inpi inni ts tsb vdd vss inshort

* core, every loop closed
Xcore inpi inni outp outn outp outn trp trn trp trn ibp ibn ibs ibop ibsv pdi pdbi vdd vss palm_core

* test bus
Xatb outp outn ibmon atb s0 s1 ae aeb vdd vss atbmux
.ends palm_phase
