# Tests of the model agreement bench's own measurements
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases modelbench]
source [file join $root scripts model.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test figures-known {a block log gives its figures by name} -body {
    set figures [model::figures [read_case blocks.log]]
    list [near [model::figure $figures ib_a_3] 1.00107e-6 1e-12] \
        [near [model::figure $figures alpha_3] 0.982475 1e-9] \
        [near [model::figure $figures c_f] 5.00722e-12 1e-18]
} -result {1 1 1}

test figure-missing {a missing figure is an error} -body {
    model::figure [model::figures [read_case blocks.log]] rx_ratio_3
} -returnCodes error -result {figure rx_ratio_3 is missing}

test figure-garbled {a figure that is not a number is an error} -body {
    model::figure [model::figures [read_case garbled.log]] alpha_3
} -returnCodes error -result {figure alpha_3 is not a number: nan}

test log-clean {a clean log has no error line} -body {
    model::log_errors [read_case blocks.log]
} -result {}

test log-failed-measure {a failed measure voids the run} -body {
    llength [model::log_errors [read_case failed.log]]
} -result 2

test log-stall {a stalled transient voids the run} -body {
    expr {[llength [model::log_errors [read_case stalled.log]]] > 0}
} -result 1

test log-recovered {an operating point that gmin stepping recovers does not void the run} -body {
    model::log_errors [read_case recovered.log]
} -result {}

test f0-ideal {2*IB/(2*pi*VT*C) at 1 uA, 27 C and 5 pF is 2.4617 MHz} -body {
    near [model::f0_ideal 1e-6 27.0 5e-12] 2.4617e6 1e3
} -result 1

test f0-ideal-scales {twice the current gives twice f0, twice C half} -body {
    set base [model::f0_ideal 1e-6 27.0 5e-12]
    list [near [expr {[model::f0_ideal 2e-6 27.0 5e-12] / $base}] 2.0 1e-9] \
        [near [expr {[model::f0_ideal 1e-6 27.0 10e-12] / $base}] 0.5 1e-9]
} -result {1 1}

test f0-ideal-bad {a zero current is an error} -body {
    model::f0_ideal 0 27.0 5e-12
} -returnCodes error -result {IB and C must be positive}

test agreement-sign {a model 2% high reads +2%} -body {
    lassign [model::agreement {1.02e6} {1e6}] errors worst
    list [near [lindex $errors 0] 2.0 1e-9] [near $worst 2.0 1e-9]
} -result {1 1}

test agreement-low {a model 2% low reads -2%, and its size is the worst} -body {
    lassign [model::agreement {0.98e6} {1e6}] errors worst
    list [near [lindex $errors 0] -2.0 1e-9] [near $worst 2.0 1e-9]
} -result {1 1}

test agreement-worst-first {the worst code is found when it comes first} -body {
    lassign [model::agreement {1.05e6 2.01e6} {1e6 2e6}] errors worst
    near $worst 5.0 1e-9
} -result 1

test agreement-worst-last {the worst code is found when it comes last} -body {
    lassign [model::agreement {1.01e6 1.9e6} {1e6 2e6}] errors worst
    near $worst 5.0 1e-9
} -result 1

test agreement-count {a code missing on one side is an error} -body {
    model::agreement {1e6 2e6} {1e6}
} -returnCodes error -result {model and cell give 2 and 1 codes}

test agreement-zero {a zero f0 is an error} -body {
    model::agreement {1e6} {0}
} -returnCodes error -match glob -result {f0 must be positive*}

test no-environment {run outside signoff, the bench fails} -body {
    set code [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST tclsh [file join $::root scripts model.tcl] 2>@1} output]
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests
