# Tests of the datasheet readers
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases datasheet]

proc case {name} {
    file join $::cases $name
}

test wrdata-known {a two-vector file reads as scale, gain and phase} -body {
    datasheet::read_wrdata [case known.txt] 2 3
} -result {{1.0000000000e+04 -1.0000000000e-03 -5.0000000000e-01} {1.0000000000e+05 -2.0000000000e-02 -5.0000000000e+00} {1.0000000000e+06 3.5000000000e-01 -9.0000000000e+01}}

test wrdata-values {the values read are the numbers written, in their columns} -body {
    set rows [datasheet::read_wrdata [case known.txt] 2 3]
    list [expr {[lindex $rows 2 0] == 1e6}] [expr {[lindex $rows 2 1] == 0.35}] [expr {[lindex $rows 1 2] == -5.0}]
} -result {1 1 1}

test wrdata-missing {a missing file fails} -body {
    datasheet::read_wrdata [case absent.txt] 2 3
} -returnCodes error -match glob -result {datasheet: cannot read *absent.txt}

test wrdata-empty {an empty file fails} -body {
    datasheet::read_wrdata [case empty.txt] 2 1
} -returnCodes error -match glob -result {datasheet: *empty.txt holds 0 rows, expected at least 1}

test wrdata-short {a file with fewer rows than expected fails} -body {
    datasheet::read_wrdata [case known.txt] 2 4
} -returnCodes error -match glob -result {*known.txt holds 3 rows, expected at least 4}

test wrdata-vectors {a file read for three vectors that holds two fails} -body {
    datasheet::read_wrdata [case known.txt] 3 3
} -returnCodes error -match glob -result {*known.txt line 1: 4 columns, expected 6}

test wrdata-ragged {a line with a column missing fails} -body {
    datasheet::read_wrdata [case ragged.txt] 2 3
} -returnCodes error -match glob -result {*ragged.txt line 2: 3 columns, expected 4}

test wrdata-garbled {a nan fails} -body {
    datasheet::read_wrdata [case garbled.txt] 2 3
} -returnCodes error -match glob -result {*garbled.txt line 2: not a number: nan}

test wrdata-scales {scale columns that differ fail} -body {
    datasheet::read_wrdata [case scales.txt] 2 3
} -returnCodes error -match glob -result {*scales.txt line 2: scale columns differ*}

test wrdata-order {a scale that falls fails} -body {
    datasheet::read_wrdata [case order.txt] 2 3
} -returnCodes error -match glob -result {*order.txt line 3: scale does not rise*}

test f0-known {the f0 table reads code 3 at 2.2353 MHz against 2.4598 MHz} -body {
    set rows [datasheet::read_f0_table [case f0_known.txt]]
    lassign [lindex $rows 3] code f0 ideal
    list [llength $rows] [expr {$code == 3}] [expr {$f0 == 2.23531e6}] [expr {$ideal == 2.45977e6}]
} -result {8 1 1 1}

test f0-seven {a table of seven codes fails} -body {
    datasheet::read_f0_table [case f0_seven.txt]
} -returnCodes error -match glob -result {*f0_seven.txt holds 7 rows, expected at least 8}

test f0-codes {a table whose scale is not the code fails} -body {
    datasheet::read_f0_table [case f0_codes.txt]
} -returnCodes error -match glob -result {*f0_codes.txt: row of code 4 has scale 4.5*}

test f0-zero {a code without f0 fails} -body {
    datasheet::read_f0_table [case f0_zero.txt]
} -returnCodes error -match glob -result {*f0_zero.txt: code 5 has f0 0*}

test thd-known {the THD record reads its parameter file and amplitude, THD pairs} -body {
    datasheet::read_thd_record [case records_known.md]
} -result {tests/cases/model/known.params {{2 0.0046} {10 0.1128} {100 5.1680}}}

test thd-swapped {columns are found by their header in either order} -body {
    lindex [datasheet::read_thd_record [case records_swapped.md]] 1
} -result {{2 0.0046} {10 0.1128} {100 5.1680}}

test thd-missing {a missing record fails} -body {
    datasheet::read_thd_record [case absent.md]
} -returnCodes error -match glob -result {datasheet: cannot read *absent.md}

test thd-nosection {a record without the THD section fails} -body {
    datasheet::read_thd_record [case records_nothd.md]
} -returnCodes error -match glob -result {*has no section "THD against amplitude"}

test thd-failed {a THD section without its table fails} -body {
    datasheet::read_thd_record [case records_failed.md]
} -returnCodes error -match glob -result {*the THD table holds 0 rows, expected at least 3}

test thd-short {a THD table of two rows fails} -body {
    datasheet::read_thd_record [case records_short.md]
} -returnCodes error -match glob -result {*the THD table holds 2 rows, expected at least 3}

test thd-garbled {a nan in the THD table fails} -body {
    datasheet::read_thd_record [case records_garbled.md]
} -returnCodes error -match glob -result {*records_garbled.md line 10: not a number*}

test thd-noparams {a THD section that names no parameter file fails} -body {
    datasheet::read_thd_record [case records_noparams.md]
} -returnCodes error -match glob -result {*names no parameter file}

test fall-known {pd falling from 1 at 2 s to 0 at 4 s crosses 0.5 at 3 s and 0.25 at 3.5 s} -body {
    set rows [datasheet::read_wrdata [case wave_pd.txt] 3 5]
    list [datasheet::fall_time $rows 3 0.5] [datasheet::fall_time $rows 3 0.25]
} -result {3.0 3.5}

test fall-rising {a rising edge is not a fall} -body {
    datasheet::fall_time [datasheet::read_wrdata [case wave_pd_rising.txt] 3 3] 3 0.5
} -returnCodes error -result {datasheet: column 3 never falls through 0.5}

test netlist-extracted {a run on the extracted core says so} -body {
    datasheet::netlist_of [case run_extracted]
} -result {extracted core}

test netlist-schematic {a run on the schematic core says so} -body {
    datasheet::netlist_of [case run_schematic]
} -result {schematic core}

test netlist-mixed {a run that mixes them fails} -body {
    datasheet::netlist_of [case run_mixed]
} -returnCodes error -match glob -result {*mixes extracted and schematic core cells}

test netlist-missing {a run without the op-amp netlist fails} -body {
    datasheet::netlist_of [case run_missing]
} -returnCodes error -match glob -result {datasheet: no netlist of opamp in *}

test netlist-unsaid {an op-amp netlist that does not say it is extracted fails} -body {
    datasheet::netlist_of [case run_unsaid]
} -returnCodes error -match glob -result {*opamp.spice does not say that it is extracted*}

cleanupTests
