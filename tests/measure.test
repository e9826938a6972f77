# Tests of the waveform measurements
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases post]
set pi [expr {acos(-1.0)}]

# rows {t vid vod} of a tone at freq: vid unit sine, vod with amplitude and phase from a proc of t
proc tone_rows {freq t_end step amplitude_of phase_of} {
    set rows {}
    for {set t 0.0} {$t <= $t_end + 1e-15} {set t [expr {$t + $step}]} {
        set w [expr {2.0 * acos(-1.0) * $freq * $t}]
        set a [$amplitude_of $t]
        set p [expr {[$phase_of $t] * acos(-1.0) / 180.0}]
        lappend rows [list $t [expr {sin($w)}] [expr {$a * sin($w + $p)}]]
    }
    return $rows
}

proc constant_02 {t} { return 0.02 }
proc lag_90 {t} { return -90.0 }
proc lead_90 {t} { return 90.0 }
proc lag_45 {t} { return -45.0 }

test iq-known {a 20 mV tone lagging 90 degrees reads 20 mV and -90 degrees} -body {
    set rows [tone_rows 5e6 1e-6 1e-10 constant_02 lag_90]
    lassign [measure::iq $rows 2 5e6 0.2e-6 1e-6] amplitude phase
    list [expr {abs($amplitude - 0.02) < 2e-5}] [expr {abs($phase + 90.0) < 0.2}]
} -result {1 1}

test phase-sign {a lead reads +90 and a lag -90} -body {
    set lag [measure::phase [tone_rows 5e6 1e-6 1e-10 constant_02 lag_90] 1 2 5e6 5 1e-6]
    set lead [measure::phase [tone_rows 5e6 1e-6 1e-10 constant_02 lead_90] 1 2 5e6 5 1e-6]
    list [expr {abs($lag + 90.0) < 0.2}] [expr {abs($lead - 90.0) < 0.2}]
} -result {1 1}

test phase-half {a 45 degree lag reads -45, not -90} -body {
    set lag [measure::phase [tone_rows 2.5e6 2e-6 2e-10 constant_02 lag_45] 1 2 2.5e6 5 2e-6]
    expr {abs($lag + 45.0) < 0.2}
} -result 1

# amplitude rising as 1 - exp(-(t - 1 us)/0.5 us) after a release at 1 us:
# within 0.5 dB after 0.5 us * ln(1/(1 - 10^(-0.5/20))) = 1.44 us
proc rising {t} {
    if {$t < 1e-6} { return 0.0 }
    expr {1.0 - exp(-($t - 1e-6) / 0.5e-6)}
}
proc still {t} { return 0.0 }

test settling-amplitude {an exponential envelope settles 1.44 us after release, within a cycle} -body {
    set rows [tone_rows 5e6 8e-6 1e-9 rising still]
    set wake [measure::settling $rows 2 5e6 1e-6 0.5 3.0 3]
    expr {abs($wake - 1.44e-6) < 0.2e-6}
} -result 1

# amplitude wrong until 2 us and phase wrong until 3 us after release, then the reverse
proc amp_until_2 {t} { expr {$t < 3e-6 ? 0.5 : 1.0} }
proc phase_until_3 {t} { expr {$t < 4e-6 ? 10.0 : 0.0} }
proc amp_until_3 {t} { expr {$t < 4e-6 ? 0.5 : 1.0} }
proc phase_until_2 {t} { expr {$t < 3e-6 ? 10.0 : 0.0} }

test settling-order {the later of the amplitude and phase misses counts, in both orders} -body {
    set first [measure::settling [tone_rows 5e6 8e-6 1e-9 amp_until_2 phase_until_3] 2 5e6 1e-6 0.5 3.0 3]
    set second [measure::settling [tone_rows 5e6 8e-6 1e-9 amp_until_3 phase_until_2] 2 5e6 1e-6 0.5 3.0 3]
    list [expr {abs($first - 3e-6) < 1e-9}] [expr {abs($second - 3e-6) < 1e-9}]
} -result {1 1}

test settling-short {a record with too few cycles fails} -body {
    measure::settling [tone_rows 5e6 1.5e-6 1e-9 rising still] 2 5e6 1e-6 0.5 3.0 3
} -returnCodes error -match glob -result {*whole cycles*}

test thd-read {the THD of vod is read from ngspice's fourier output} -body {
    set channel [open [file join $cases fourier_out.txt]]
    set text [read $channel]
    close $channel
    measure::fourier_thd $text vod
} -result 13.6104

test thd-garbled {a garbled THD figure fails} -body {
    set channel [open [file join $cases fourier_garbled.txt]]
    set text [read $channel]
    close $channel
    measure::fourier_thd $text vod
} -returnCodes error -match glob -result {*without a THD figure*}

test thd-missing {a log without the fourier heading fails} -body {
    set channel [open [file join $cases fourier_missing.txt]]
    set text [read $channel]
    close $channel
    measure::fourier_thd $text vod
} -returnCodes error -match glob -result {*no fourier analysis*}

test table-garbled {a waveform file with a bad number fails} -body {
    set path [makeFile "0 1 0 2\n1e-9 x 1e-9 2\n" garbled_wave.txt]
    measure::read_table $path
} -returnCodes error -match glob -result {*not a number*}

test table-missing {a missing waveform file fails} -body {
    measure::read_table [file join $cases absent_wave.txt]
} -returnCodes error -match glob -result {*cannot read*}

test logged-missing {a figure the log does not print fails} -body {
    measure::logged "tone_hz = 1e6\n" pd_fall_s
} -returnCodes error -match glob -result {*no number*}

test logged-nan {a figure logged as nan fails} -body {
    measure::logged "tone_hz = nan\n" tone_hz
} -returnCodes error -match glob -result {*no number*}

test table-inf {a waveform value of inf fails} -body {
    set path [makeFile "0 1 0 2\n1e-9 inf 1e-9 2\n" inf_wave.txt]
    measure::read_table $path
} -returnCodes error -match glob -result {*not a number*}

set failed $::tcltest::numTests(Failed)
# rows of a tone whose vod sits on an offset and a ramp, as after a forced start
proc drifting_rows {freq t_end step phase offset slope} {
    set rows {}
    for {set t 0.0} {$t <= $t_end + 1e-15} {set t [expr {$t + $step}]} {
        set w [expr {2.0 * acos(-1.0) * $freq * $t}]
        set p [expr {$phase * acos(-1.0) / 180.0}]
        lappend rows [list $t [expr {sin($w)}] [expr {0.01 * sin($w + $p) + $offset + $slope * $t}]]
    }
    return $rows
}

test phase-fit-drift {a -90.6 degree tone on 40 mV falling 0.55 mV/us reads -90.6, where the plain correlation does not} -body {
    set rows [drifting_rows 2.2e6 8e-6 2e-9 -90.6 0.04 -550.0]
    set t_end [lindex $rows end 0]
    set fitted [measure::phase_fit $rows 1 2 2.2e6 4 $t_end]
    set plain [measure::phase $rows 1 2 2.2e6 4 $t_end]
    list [expr {abs($fitted + 90.6) < 0.02}] [expr {abs($plain + 90.6) > 0.1}]
} -result {1 1}

test phase-fit-sign {a lead of 30 degrees reads +30 and a lag -30} -body {
    set lead [measure::phase_fit [drifting_rows 2.2e6 4e-6 2e-9 30.0 0.0 100.0] 1 2 2.2e6 4 4e-6]
    set lag [measure::phase_fit [drifting_rows 2.2e6 4e-6 2e-9 -30.0 0.0 100.0] 1 2 2.2e6 4 4e-6]
    list [expr {abs($lead - 30.0) < 0.02}] [expr {abs($lag + 30.0) < 0.02}]
} -result {1 1}

test phase-fit-short {a waveform shorter than the cycles asked for fails} -body {
    measure::phase_fit [drifting_rows 2.2e6 1e-6 2e-9 -90.0 0.0 0.0] 1 2 2.2e6 4 1e-6
} -returnCodes error -match glob -result {*shorter than 4 cycles*}

test phase-fit-empty {a window without enough samples fails} -body {
    measure::tone_fit [drifting_rows 2.2e6 4e-6 1e-6 -90.0 0.0 0.0] 2 2.2e6 1e-6 2e-6
} -returnCodes error -match glob -result {*samples between*}

test least-squares-line {y = 2 + 3x reads a = 2 and b = 3, not their swap} -body {
    set basis {}
    set values {}
    foreach x {0.0 1.0 2.0 5.0} {
        lappend basis [list 1.0 $x]
        lappend values [expr {2.0 + 3.0 * $x}]
    }
    lassign [measure::least_squares $basis $values] a b
    list [expr {abs($a - 2.0) < 1e-9}] [expr {abs($b - 3.0) < 1e-9}]
} -result {1 1}

test least-squares-noisy {a line with alternating +-0.1 errors fits through their mean} -body {
    set basis {}
    set values {}
    set sign 1.0
    foreach x {0.0 1.0 2.0 3.0 4.0 5.0} {
        lappend basis [list 1.0 $x]
        lappend values [expr {-1.0 + 0.5 * $x + 0.1 * $sign}]
        set sign [expr {-$sign}]
    }
    lassign [measure::least_squares $basis $values] a b
    list [expr {abs($a + 1.0) < 0.1}] [expr {abs($b - 0.5) < 0.05}]
} -result {1 1}

test least-squares-singular {two equal columns cannot be told apart} -body {
    measure::least_squares {{1.0 1.0} {2.0 2.0} {3.0 3.0}} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*singular*}

test least-squares-lengths {more values than rows is an error} -body {
    measure::least_squares {{1.0 0.0} {1.0 1.0}} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*2 rows and 3 values*}

# one figure out of a dict of figures
test figure-value {a figure is read as the number it holds} -body {
    measure::figure [dict create f0 2.5e6 g -3] g
} -result -3.0

test figure-missing {a figure the dict does not hold fails} -body {
    measure::figure [dict create f0 2.5e6] g
} -returnCodes error -result {figure g is missing}

test figure-garbled {a figure that is not a finite number fails} -body {
    measure::figure [dict create f0 nan] f0
} -returnCodes error -result {figure f0 is not a number: nan}

cleanupTests
exit [expr {$failed > 0}]
