# Tests of the gain-error terms
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts errterms.tcl]
set cases [file join $root tests cases errterms]
source $script

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc terms_of {path} {
    set f [read_figures [list $path]]
    error_terms [figure $f cccii_alpha] [figure $f cccii_beta] [figure $f cccii_rx_ratio] \
        [figure $f cccii_rx_ohm] [figure $f cccii_rp_ohm] [expr {[figure $f cccii_cp_ff] * 1e-15}] \
        [expr {[figure $f c_pf] * 1e-12}]
}

# run the script as a command; returns {exit-code output}
proc run_script {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    list $code $output
}

test paper-example {the paper's Section 3 example gives err 0.035, LFG 0.950, HFG 1.0001} -body {
    set t [terms_of [file join $cases paper.txt]]
    list [near [dict get $t err] 0.0354 0.0005] [near [dict get $t lfg] 0.9499 0.0002] \
        [near [dict get $t hfg] 1.0001 0.00002]
} -result {1 1 1}

test alpha-beta-order {alpha 0.90 with beta 0.99 shifts f0 to 0.8955, not 0.9392 as when swapped} -body {
    set t [terms_of [file join $cases unequal.txt]]
    near [dict get $t shift] [expr {0.90 * sqrt(0.99)}] 0.0005
} -result 1

test rx-ratio-refers {R'x/Rx of 1.03 lowers the f0 ratio by that factor} -body {
    set t [terms_of [file join $cases measured.txt]]
    near [dict get $t f0_ratio] [expr {[dict get $t shift] / 1.03}] 1e-9
} -result 1

test measured-side {the measured dB gains are shown as ratios beside the prediction} -body {
    lassign [run_script [file join $cases measured.txt]] code output
    list $code [regexp {f0_ratio\s+\S+\s+0\.9300} $output] [regexp {hfg\s+\S+\s+1\.0233} $output]
} -result {0 1 1}

test missing-figure {a missing figure fails} -body {
    lassign [run_script [file join $cases missing.txt]] code output
    list $code [string match "*cccii_rp_ohm is missing*" $output]
} -result {1 1}

test garbled-figure {a garbled number fails} -body {
    lassign [run_script [file join $cases garbled.txt]] code output
    list $code [string match "*cccii_beta is not a number*" $output]
} -result {1 1}

test nan-figure {a nan fails} -body {
    lassign [run_script [file join $cases nan.txt]] code output
    list $code [string match "*not a number*" $output]
} -result {1 1}

test no-file {an unreadable file fails} -body {
    lassign [run_script [file join $cases absent.txt]] code output
    set code
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
