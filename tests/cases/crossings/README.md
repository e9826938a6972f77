# Cases of the crossing-corner tests

`cccii_pass.log` is written by hand in the form of a cccii bench run log: ngspice's own lines, the bench's progress line, a measure line and the figures that scripts/crossings.tcl judges, with values near those of the bench at tt. The other logs are the same with one change each, made by a one-line sed: one code's f0 factor and z-mirror pole out of bounds at code 0 (`cccii_code0_worst.log`) or at code 7 (`cccii_code7_worst.log`), a number cut into two points (`cccii_garbled.log`), the code 7 pole left out (`cccii_missing.log`) and a nan HBT Vce (`cccii_nan.log`). `cccii_aborted.log` is a run that stopped at an ngspice error before printing any figure.

`runs/` holds the status and output files that `crossings.tcl run` writes, by hand: a passing run at slow_hot, a run that signoff reports as failed at fast_cold, and a status file cut short at fast_hot_low.
