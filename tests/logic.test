# Tests of the logic bench and flow figures
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases logic]
source [file join $root scripts logic.tcl]
source [file join $root flow run.tcl]

proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# logic bench

test bench-pass {a clean bench log gives failures 0} -body {
    set text [case bench_pass.log]
    check_finished $text
    bench_failures $text
} -result 0

test bench-two-failed {two FAIL lines and their figure give 2} -body {
    bench_failures [case bench_two_failed.log]
} -result 2

test bench-garbled {a figure that is no number fails} -body {
    bench_failures [case bench_garbled.log]
} -returnCodes error -match glob -result {failures: unreadable line*}

test bench-missing {a log without the figure fails} -body {
    bench_failures [case bench_missing.log]
} -returnCodes error -result {failures: no figure line}

test bench-twice {two figure lines fail, whatever their values} -body {
    bench_failures [case bench_twice.log]
} -returnCodes error -match glob -result {failures: 2 figure lines*}

test bench-mismatch {a FAIL line under a figure of 0 fails} -body {
    bench_failures [case bench_mismatch.log]
} -returnCodes error -match glob -result {*says 0, but 1 check lines failed}

test bench-no-checks {a figure without any check line fails} -body {
    bench_failures [case bench_no_checks.log]
} -returnCodes error -result {failures: no check ran}

test bench-timeout {a run stopped by its cycle limit fails} -body {
    check_finished [case bench_timeout.log]
} -returnCodes error -result {the simulation stopped early}

test bench-no-finish {a log cut short before $finish fails} -body {
    check_finished "PASS after reset: controls normal\nfailures = 0\n"
} -returnCodes error -result {the simulation did not reach $finish}

test bench-vvp-error {a run-time error of the simulator fails} -body {
    check_finished [case bench_vvp_error.log]
} -returnCodes error -match glob -result {the simulator reported an error: VVP ERROR*}

# reset test

test reset-pass {no unknown output gives 0} -body {
    set text [case reset_pass.log]
    check_finished $text
    read_figure $text x_outputs
} -result 0

test reset-two {two unknown bits give 2} -body {
    read_figure [case reset_two.log] x_outputs
} -result 2

test reset-garbled {an unknown figure fails} -body {
    read_figure [case reset_garbled.log] x_outputs
} -returnCodes error -match glob -result {x_outputs: unreadable line*}

test reset-other-name {a figure of another name is not taken} -body {
    read_figure "x_outputs_total = 0\n" x_outputs
} -returnCodes error -result {x_outputs: no figure line}

# flow routing DRC and antennas

test drc-clean {an empty DRC report has no marker} -body {
    drc_markers [case drc_clean.rpt]
} -result 0

test drc-two {two markers are counted} -body {
    drc_markers [case drc_two.rpt]
} -result 2

test drc-garbled {an unknown line in the DRC report fails} -body {
    drc_markers [case drc_garbled.rpt]
} -returnCodes error -match glob -result {DRC report: unreadable line*}

test metrics-clean {the clean route record gives 0 and 0} -body {
    set text [case route_clean.json]
    list [metric $text detailedroute__route__drc_errors] [metric $text detailedroute__antenna__violating__pins]
} -result {0 0}

test metrics-dirty {the final DRC count and the antenna pins are read, not the first iteration} -body {
    set text [case route_dirty.json]
    list [metric $text detailedroute__route__drc_errors] [metric $text detailedroute__antenna__violating__pins]
} -result {2 3}

test metrics-missing {a record without the antenna count fails} -body {
    metric [case route_no_antenna.json] detailedroute__antenna__violating__pins
} -returnCodes error -result {metrics: no detailedroute__antenna__violating__pins}

test metrics-garbled {a cut-off record fails} -body {
    metric [case route_garbled.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {metrics: not JSON*}

# flow slack

test slack-slow-worse {the worst of each check is taken from either corner} -body {
    worst_slacks [case sta_slow_worse.log]
} -result {setup 8.8057 hold 0.1118}

test slack-fast-worse {the same values in the other corners give the same worst} -body {
    worst_slacks [case sta_fast_worse.log]
} -result {setup 8.8057 hold -0.1118}

test slack-missing {a missing corner fails} -body {
    worst_slacks [case sta_missing.log]
} -returnCodes error -result {STA: 0 lines for hold slack at fast}

test slack-garbled {a slack that is no number fails} -body {
    worst_slacks [case sta_garbled.log]
} -returnCodes error -result {STA: setup slack at fast is 'INF'}

test slack-no-paths {the infinite slack of a group without paths fails} -body {
    worst_slacks [case sta_no_paths.log]
} -returnCodes error -result {STA: setup slack at slow is '1e+30'}

test slack-unconstrained {unconstrained endpoints fail} -body {
    worst_slacks [case sta_unconstrained.log]
} -returnCodes error -match glob -result {STA: Warning: There are 2 unconstrained*}

cleanupTests
