# Tests of the crossing-corner judge
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
source [file join $root scripts crossings.tcl]

proc log_of {name} {
    crossings::figures [crossings::read_text [file join $::cases $name]]
}

proc statuses {results} {
    lmap result $results {dict get $result status}
}

proc misses {results} {
    lsearch -all -inline [statuses $results] miss
}

proc check_of {results check} {
    foreach result $results {
        if {[dict get $result check] eq $check} {
            return $result
        }
    }
    error "no check $check"
}

set passed [dict create exit 0 output "" start 0 end 5 command ""]

# one figure against its bound
test inside-two-sided {a figure inside a two-sided bound passes} -body {
    dict get [crossings::judge {x {0.955}} {x} 0.85 1.05] status
} -result pass

test outside-two-sided {a figure below a two-sided bound misses and names itself} -body {
    set result [crossings::judge {x {0.84}} {x} 0.85 1.05]
    list [dict get $result status] [dict get $result reason]
} -result {miss {x = 0.84}}

test above-at-most {a figure above an at-most bound misses} -body {
    list [dict get [crossings::judge {v {1.49}} {v} "" 1.5] status] \
        [dict get [crossings::judge {v {1.51}} {v} "" 1.5] status]
} -result {pass miss}

test below-at-least {a figure below an at-least bound misses, one on it passes} -body {
    list [dict get [crossings::judge {g {120}} {g} 120 ""] status] \
        [dict get [crossings::judge {g {119.9}} {g} 120 ""] status]
} -result {pass miss}

test flag {a flag bound of 1 passes 1 and misses 0} -body {
    list [dict get [crossings::judge {ok {1}} {ok} 1 1] status] \
        [dict get [crossings::judge {ok {0}} {ok} 1 1] status]
} -result {pass miss}

# worst of several figures
test worst-at-least-orders {the lowest of several figures is judged, in either order} -body {
    set first [crossings::judge {a {50} b {30}} {a b} 40 ""]
    set second [crossings::judge {a {30} b {50}} {a b} 40 ""]
    list [dict get $first status] [dict get $first worst] [dict get $second status] [dict get $second worst]
} -result {miss 30.0 miss 30.0}

test worst-at-most-orders {the highest of several figures is judged, in either order} -body {
    set first [crossings::judge {a {1.6} b {0.9}} {a b} "" 1.5]
    set second [crossings::judge {a {0.9} b {1.6}} {a b} "" 1.5]
    list [dict get $first worst] [dict get $second worst]
} -result {1.6 1.6}

test worst-code0 {an f0 factor out of bounds at code 0 alone misses and names code 0} -body {
    set results [crossings::judge_run cccii [file join $cases cccii_code0_worst.log] $passed]
    set factor [check_of $results "f0 factor, codes 3, 0 and 7"]
    set pole [check_of $results "z-mirror pole over f0, codes 3, 0 and 7"]
    list [dict get $factor status] [dict get $factor reason] [dict get $pole reason]
} -result {miss {cccii_f0_factor_code0 = 0.8213} {cccii_zpole_over_f0_code0 = 31.5}}

test worst-code7 {the same fault at code 7 misses and names code 7} -body {
    set results [crossings::judge_run cccii [file join $cases cccii_code7_worst.log] $passed]
    set factor [check_of $results "f0 factor, codes 3, 0 and 7"]
    set pole [check_of $results "z-mirror pole over f0, codes 3, 0 and 7"]
    list [dict get $factor status] [dict get $factor reason] [dict get $pole reason]
} -result {miss {cccii_f0_factor_code7 = 0.8213} {cccii_zpole_over_f0_code7 = 31.5}}

test range-shown {a two-sided check over three codes shows their range} -body {
    dict get [check_of [crossings::judge_run cccii [file join $cases cccii_pass.log] $passed] \
        "f0 factor, codes 3, 0 and 7"] shown
} -result {0.9507 to 0.9605}

# whole runs
test run-passes {a good cccii log passes every check} -body {
    statuses [crossings::judge_run cccii [file join $cases cccii_pass.log] $passed]
} -result {pass pass pass pass pass}

test garbled-log {a number with two points misses} -body {
    set result [check_of [crossings::judge_run cccii [file join $cases cccii_garbled.log] $passed] \
        "alpha, codes 3, 0 and 7"]
    list [dict get $result status] [dict get $result reason]
} -result {miss {figure cccii_alpha_code7 is not a number: 0.98.1}}

test nan-log {a nan figure misses} -body {
    dict get [check_of [crossings::judge_run cccii [file join $cases cccii_nan.log] $passed] \
        "largest HBT Vce, on and in power-down"] status
} -result miss

test missing-figure {a figure left out misses} -body {
    set result [check_of [crossings::judge_run cccii [file join $cases cccii_missing.log] $passed] \
        "z-mirror pole over f0, codes 3, 0 and 7"]
    list [dict get $result status] [dict get $result reason]
} -result {miss {figure cccii_zpole_over_f0_code7 is missing}}

test aborted-log {a log that stopped before its figures misses every check} -body {
    llength [misses [crossings::judge_run cccii [file join $cases cccii_aborted.log] $passed]]
} -result 5

test missing-log {a run log that does not exist misses every check} -body {
    set results [crossings::judge_run cccii [file join $cases absent.log] $passed]
    list [llength [misses $results]] [string match "no run log*" [dict get [lindex $results 0] reason]]
} -result {5 1}

test failed-run {a run that signoff reports as failed misses, even beside a good log} -body {
    set status [dict create exit 1 output "cccii fast_cold: ngspice: timestep too small" start 0 end 3 command ""]
    set results [crossings::judge_run cccii [file join $cases cccii_pass.log] $status]
    list [llength [misses $results]] [string match "*timestep too small*" [dict get [lindex $results 0] reason]]
} -result {5 1}

test not-run {a run that never happened misses} -body {
    misses [crossings::judge_run opamp [file join $cases absent.log] ""]
} -result {miss miss miss miss}

test unknown-bench {a bench without expectations is an error, not a pass} -body {
    crossings::judge_run tran [file join $cases cccii_pass.log] $passed
} -returnCodes error -match glob -result {*no expectation for bench tran*}

# status files
test status-read {a status file gives the exit code and signoff's line for the run} -setup {
    set saved [list $crossings::root $crossings::folder]
    set crossings::root $cases
    set crossings::folder runs
} -body {
    set good [crossings::read_status cccii slow_hot]
    set bad [crossings::read_status cccii fast_cold]
    list [dict get $good exit] [dict get $bad exit] [string match "*timestep too small*" [dict get $bad output]] \
        [crossings::read_status cccii ff_never]
} -cleanup {
    lassign $saved crossings::root crossings::folder
} -result {0 1 1 {}}

test status-garbled {a status file cut short reads as a failed run} -setup {
    set saved [list $crossings::root $crossings::folder]
    set crossings::root $cases
    set crossings::folder runs
} -body {
    set status [crossings::read_status cccii fast_hot_low]
    set results [crossings::judge_run cccii [file join $cases cccii_pass.log] $status]
    list [dict get $status exit] [llength [misses $results]]
} -cleanup {
    lassign $saved crossings::root crossings::folder
} -result {unreadable 5}

# configuration and report
test corners-dvdd {each crossing of signoff/crossings.toml has the dvdd of its vdd} -body {
    set corners [crossings::corner_table [crossings::read_text [file join $root signoff crossings.toml]]]
    set levels {3.0 1.08 3.3 1.2 3.6 1.32}
    lmap corner $crossings::crossings {
        expr {[dict get $levels [dict get $corners $corner vdd]] == [dict get $corners $corner dvdd]}
    }
} -result {1 1 1 1 1}

test bound-text {bounds read as words} -body {
    list [crossings::bound_text 0.85 1.05 ""] [crossings::bound_text 120 "" MHz] \
        [crossings::bound_text "" 1.5 V] [crossings::bound_text 1 1 ""]
} -result {{0.85 to 1.05} {at least 120 MHz} {at most 1.5 V} {= 1}}

test report-without-runs {a report with no runs misses every check and says so} -setup {
    set saved [list $crossings::root $crossings::folder]
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $temporary crossings-report-[pid]]
    file mkdir [file join $scratch signoff]
    file copy -force [file join $root signoff crossings.toml] [file join $scratch signoff]
    set crossings::root $scratch
} -body {
    set count [crossings::report]
    set text [crossings::read_text [file join $scratch doc crossings.md]]
    list [expr {$count == 5 * [llength $crossings::expectations] / 7}] \
        [string match "*Generated by scripts/crossings.tcl*" $text] [string match "*| not run |*" $text] \
        [string match "*- cccii at slow_bcs, all 5 checks: not run*" $text] [string match "*None: every block*" $text]
} -cleanup {
    lassign $saved crossings::root crossings::folder
    cd $root
    file delete -force $scratch
} -result {1 1 1 1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
