# Tests of the real-number model, its f0 testbench and the records' measurements
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
set work [file join $root build tests model]
file mkdir $work
source [file join $root scripts model_records.tcl]
set records::work $work
set records::doc [file join $work model_records.md]

set pi [expr {acos(-1.0)}]
set vt [expr {1.380649e-23 * (27.0 + 273.15) / 1.602176634e-19}]

proc case {name} {
    file join $::cases $name
}

proc ideal_f0 {code {iref 2e-6} {temperature 27.0}} {
    set vt [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    expr {2.0 * ($code + 1) * $iref / 8.0 / (2.0 * $::pi * $vt * 5e-12)}
}

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# compile each testbench once; the tests below fail if this did not work
foreach bench {tb_f0 tb_tone tb_modes} {
    puts "compiling $bench"
    if {[catch {records::compile $bench.sv [file join $work $bench]} message]} {
        puts "compile of $bench failed: $message"
    }
}

# tb_f0 on one parameter file, as a dict code -> {f0 ideal}
proc f0_run {params codes args} {
    puts "tb_f0 [file tail $params] codes $codes $args"
    records::run_f0 [file join $::work tb_f0] $params $codes {*}$args
}

proc f0_of {params code args} {
    lindex [dict get [f0_run $params $code {*}$args] $code] 0
}

# exit status and output of a run that should fail
proc failing_run {binary args} {
    set code [catch {exec vvp -n [file join $::work $binary] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status none
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set status [lindex $error_code 2]
        }
    }
    list $code $status $output
}

# small-signal response, Eq. (8) of the reference paper with the z, y and lag
# poles, as {magnitude phase_deg}
proc response_of {f c alpha beta rx_prime rp cp zpole ypole lag_pole} {
    set w [expr {2.0 * $::pi * $f}]

    # Z = alpha/(R'x*(1 + s/wz)), Y = beta/(1 + s/wy)
    set zd_re 1.0
    set zd_im [expr {$f / $zpole}]
    set zd_mag [expr {$zd_re * $zd_re + $zd_im * $zd_im}]
    set z_re [expr {$alpha / $rx_prime * $zd_re / $zd_mag}]
    set z_im [expr {-$alpha / $rx_prime * $zd_im / $zd_mag}]
    set yd_im [expr {$f / $ypole}]
    set yd_mag [expr {1.0 + $yd_im * $yd_im}]
    set y_re [expr {$beta / $yd_mag}]
    set y_im [expr {-$beta * $yd_im / $yd_mag}]

    # numerator Z*Y - 1/Rp - s*(C + Cp), denominator s*C + Z
    set n_re [expr {$z_re * $y_re - $z_im * $y_im - 1.0 / $rp}]
    set n_im [expr {$z_re * $y_im + $z_im * $y_re - $w * ($c + $cp)}]
    set d_re $z_re
    set d_im [expr {$z_im + $w * $c}]
    set magnitude [expr {hypot($n_re, $n_im) / hypot($d_re, $d_im) / hypot(1.0, $f / $lag_pole)}]
    list $magnitude [expr {(atan2($n_im, $n_re) - atan2($d_im, $d_re) - atan($f / $lag_pole)) * 180.0 / $::pi}]
}

proc phase_of {args} {
    lindex [response_of {*}$args] 1
}

proc linear_f0 {code args} {
    set ib [expr {($code + 1) * 2e-6 / 8.0}]
    set figures [dict merge {alpha 1.0 beta 1.0 rx_ratio 1.0 rp 1e15 cp 0.0 zpole 1e15 ypole 1e15 lag 0.0} $args]
    dict with figures {}
    set rx_prime [expr {$rx_ratio * $::vt / (2.0 * $ib)}]
    set ideal [ideal_f0 $code]
    set lag_pole [expr {$lag == 0.0 ? 1e300 : $ideal / tan($lag * $::pi / 180.0)}]
    set low [expr {log(0.1 * $ideal)}]
    set high [expr {log(10.0 * $ideal)}]
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[phase_of [expr {exp($middle)}] 5e-12 $alpha $beta $rx_prime $rp $cp $zpole $ypole $lag_pole] > -90.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(0.5 * ($low + $high))}
}

# Eq. (15) of the reference paper: f0 over the ideal
proc eq15_ratio {code alpha beta rx_ratio rp cp} {
    set rx_prime [expr {$rx_ratio * $::vt / (2.0 * ($code + 1) * 2e-6 / 8.0)}]
    set lfg [expr {$beta - $rx_prime / ($alpha * $rp)}]
    set hfg [expr {1.0 + $cp / 5e-12}]
    expr {$alpha * sqrt($lfg / $hfg) / $rx_ratio}
}

# compilation
test compile-clean {the model and each testbench compile with -Wall and say nothing} -body {
    set said {}
    foreach bench {tb_f0 tb_tone tb_modes} {
        set output [file join $work $bench.wall]
        if {[catch {exec iverilog -g2012 -Wall -o $output [file join $root model palm_phase.sv] [file join $root model $bench.sv] 2>@1} message] || $message ne ""} {
            lappend said $bench $message
        }
    }
    set said
} -result {}

# f0 known answers
set ideal_run {}
test ideal-every-code {with no parameter file every code's f0 is 2*IB/(2*pi*VT*C) within 0.05%} -body {
    set ::ideal_run [f0_run "" {0 1 2 3 4 5 6 7}]
    set wrong {}
    dict for {code pair} $::ideal_run {
        lassign $pair f0 ideal
        if {![near $ideal [ideal_f0 $code] 1e-5] || ![near $f0 $ideal 5e-4]} {
            lappend wrong $code $f0 $ideal
        }
    }
    set wrong
} -result {}

test ideal-ends {codes 0 and 7 sit at 0.62 and 4.92 MHz} -body {
    list [near [lindex [dict get $::ideal_run 0] 0] 615331 3e-3] [near [lindex [dict get $::ideal_run 7] 0] 4.92265e6 3e-3]
} -result {1 1}

test ideal-file {a file restating the defaults, with comments and blank lines, gives the same f0} -body {
    set f0 [f0_of [case ideal.params] 0]
    near $f0 [lindex [dict get $::ideal_run 0] 0] 1e-6
} -result 1

test rx-ratio-halves {rx_ratio 2 at code 3 halves that code's f0 and leaves code 4 alone} -body {
    set run [f0_run [case rx_ratio.params] {3 4}]
    list [near [lindex [dict get $run 3] 0] [expr {0.5 * [ideal_f0 3]}] 5e-4] \
        [near [lindex [dict get $run 4] 0] [ideal_f0 4] 5e-4]
} -result {1 1}

test alpha-eq15 {alpha 0.9 at code 5 scales f0 by 0.9, as Eq. (15) gives} -body {
    set ratio [expr {[f0_of [case alpha.params] 5] / [ideal_f0 5]}]
    list [near $ratio [eq15_ratio 5 0.9 1.0 1.0 1e15 0.0] 5e-4] [near $ratio 0.9 1e-3]
} -result {1 1}

test every-term-eq15 {alpha, beta, R'x, Rp and Cp at code 2 give Eq. (15) of the paper} -body {
    set ratio [expr {[f0_of [case terms.params] 2] / [ideal_f0 2]}]
    set expected [eq15_ratio 2 0.95 0.97 1.1 2e6 0.5e-12]
    list [near $ratio $expected 5e-4] [format %.3f $expected]
} -result {1 0.807}

test gain-eq8 {at code 2 with every term, vod over vid follows Eq. (8) below and above f0} -body {
    set rx_prime [expr {1.1 * $::vt / (2.0 * 0.75e-6)}]
    set binary [file join $work tb_tone]
    set found {}
    foreach cycles {1 15} {
        set path [file join $work gain_$cycles.txt]
        puts "tb_tone terms.params code 2, $cycles cycles in 4096 points"
        exec vvp -n $binary +params=[case terms.params] +code=2 +amp=1e-3 +points=4096 +cycles=$cycles +settle=4 +out=$path
        lassign [records::read_samples $path] vid vod
        lassign [records::bin $vid $cycles] i_re i_im
        lassign [records::bin $vod $cycles] o_re o_im
        set magnitude [expr {hypot($o_re, $o_im) / hypot($i_re, $i_im)}]
        set phase [expr {(atan2($o_im, $o_re) - atan2($i_im, $i_re)) * 180.0 / $::pi}]
        if {$phase > 90.0} {
            set phase [expr {$phase - 360.0}]
        }
        set f [expr {$cycles / (4096 * 0.25e-9)}]
        lassign [response_of $f 5e-12 0.95 0.97 $rx_prime 2e6 0.5e-12 1e15 1e15 1e300] expected_magnitude expected_phase
        lappend found [near $magnitude $expected_magnitude 1e-3] [expr {abs($phase - $expected_phase) < 0.05}]
    }
    set found
} -result {1 1 1 1}

test lag-lowers {a lag of 2 degrees at code 4 lowers f0 to the point the lag predicts} -body {
    set f0 [f0_of [case lag.params] 4]
    set expected [linear_f0 4 lag 2.0]
    list [near $f0 $expected 5e-4] [expr {$f0 < 0.97 * [ideal_f0 4]}]
} -result {1 1}

test poles-transfer {z and y poles at code 6 place f0 where the transfer function puts it} -body {
    set f0 [f0_of [case poles.params] 6]
    set expected [linear_f0 6 zpole 40e6 ypole 60e6]
    list [near $f0 $expected 5e-4] [expr {$expected < 0.97 * [ideal_f0 6]}]
} -result {1 1}

test poles-scale-with-ib {with Iref doubled the poles move with IB, so f0 over the ideal stays} -body {
    set run [f0_run [case poles.params] 6 +iref_a=4e-6]
    lassign [dict get $run 6] f0 ideal
    set expected [expr {[linear_f0 6 zpole 40e6 ypole 60e6] / [ideal_f0 6]}]
    list [near $ideal [ideal_f0 6 4e-6] 1e-5] [near [expr {$f0 / $ideal}] $expected 5e-4]
} -result {1 1}

test temperature-scales {at 85 C and constant Iref f0 falls as 1/T, with a PTAT Iref it stays} -body {
    set hot [f0_of "" 1 +temp_c=85]
    set ptat [f0_of "" 1 +temp_c=85 +iref_a=[expr {2e-6 * 358.15 / 300.15}]]
    list [near $hot [expr {[ideal_f0 1] * 300.15 / 358.15}] 5e-4] [near $ptat [ideal_f0 1] 5e-4]
} -result {1 1}

test dac-error {ib_a_3 10% low lowers code 3's f0 and its ideal by 10%} -body {
    lassign [dict get [f0_run [case dac.params] 3] 3] f0 ideal
    list [near $ideal [expr {0.9 * [ideal_f0 3]}] 1e-5] [near $f0 [expr {0.9 * [ideal_f0 3]}] 5e-4]
} -result {1 1}

# f0 search failures
test bracket-low {an f0 a hundred times below the ideal fails to bracket, with a non-zero exit} -body {
    lassign [failing_run tb_f0 +params=[case far_low.params] +code=7] code status output
    list $code $status [string match "*no -90 degree crossing*" $output]
} -result {1 1 1}

test bracket-high {an f0 fifty times above the ideal fails to bracket, with a non-zero exit} -body {
    lassign [failing_run tb_f0 +params=[case far_high.params] +code=7] code status output
    list $code $status [string match "*no -90 degree crossing*" $output]
} -result {1 1 1}

# parameter file errors
foreach {name file message} {
    garbled garbled.params "*line 2: expected 'name value', got 'alpha_3 0.9x'*"
    unknown unknown.params "*line 2: unknown parameter 'gamma_3'*"
    extra extra.params "*line 1: expected 'name value'*"
    novalue novalue.params "*line 1: expected 'name value'*"
    twice twice.params "*line 2: parameter 'alpha_3' given twice*"
    negative negative.params "*code 2:*must be positive*"
    rx-below rx_below.params "*code 4: rx_ratio 0.9 is below 1*"
    missing no_such_file.params "*cannot read parameter file*"
} {
    test params-$name "the parameter file $file stops the run with a non-zero exit" -body {
        lassign [failing_run tb_f0 +params=[case $file] +code=0] code status output
        list $code $status [string match $message $output] [string match "*f0_hz_*" $output]
    } -result {1 1 1 0}
}

test plusarg-garbled {a temperature that is not a number stops the run} -body {
    lassign [failing_run tb_f0 +temp_c=warm +code=0] code status output
    list $code $status [string match "*+temp_c=warm is not a number*" $output]
} -result {1 1 1}

# power-down, wake, input short and test bus
test modes {tb_modes passes every check, with the file's vdd, offset, wake time and DAC error} -body {
    set binary [file join $work tb_modes]
    set output [exec vvp -n $binary +params=[case modes.params] 2>@1]
    puts $output
    set found {}
    foreach {name expected} {
        "short voutp" 1.502 "short voutn" 1.498 "sel 10 atb_i" 1.4e-06
        "vod - vid one tau after wake" 0.002528 "vod - vid ten tau after wake" 0.004
    } {
        if {![regexp "tb_modes: pass $name = (\\S+)" $output -> value] || ![near $value $expected 1e-3]} {
            lappend found $name
        }
    }
    list [regexp {tb_modes: (\d+) checks, 0 failed} $output -> count] $count $found
} -result {1 23 {}}

# measurements: DFT, THD, FFT and spectrum on synthetic tones
proc tone {points cycles components} {
    set values {}
    for {set n 0} {$n < $points} {incr n} {
        set value 0.0
        foreach {bin amplitude} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $bin * $n / $points + 0.3 * $bin)}]
        }
        lappend values $value
    }
    return $values
}

test thd-pure {a pure tone reads 0% THD within the floor} -body {
    set result [records::thd [tone 4096 5 {5 0.01}] 5]
    expr {[dict get $result thd] < 1e-9}
} -result 1

test thd-third {a tone with a 1% third harmonic reads 1% THD, in HD3} -body {
    set result [records::thd [tone 4096 5 {5 0.01 15 1e-4}] 5]
    list [format %.6f [dict get $result thd]] [format %.6f [dict get [dict get $result harmonics] 3]]
} -result {1.000000 1.000000}

test thd-sum {2% HD2 and 1% HD9 add as 2.236%, the ninth harmonic counted} -body {
    set result [records::thd [tone 4096 5 {5 1.0 10 0.02 45 0.01}] 5]
    format %.4f [dict get $result thd]
} -result 2.2361

test thd-tenth {a tenth harmonic is not in THD over 2 to 9} -body {
    set result [records::thd [tone 4096 5 {5 1.0 50 0.05}] 5]
    expr {[dict get $result thd] < 1e-9}
} -result 1

test thd-not-whole {a record of other than whole cycles fails} -body {
    set values {}
    for {set n 0} {$n < 4096} {incr n} {
        lappend values [expr {sin(2.0 * $::pi * 5.3 * $n / 4096)}]
    }
    records::thd $values 5
} -returnCodes error -match glob -result {*not 5 whole cycles*}

test thd-beyond-nyquist {harmonic 9 beyond half the points fails} -body {
    records::thd [tone 64 5 {5 1.0}] 5
} -returnCodes error -match glob -result {*beyond half*}

test samples-garbled {a sample file with a garbled line fails} -body {
    set path [file join $::work garbled_samples.txt]
    set channel [open $path w]
    puts $channel "# vid vod"
    for {set n 0} {$n < 20} {incr n} {
        puts $channel "0.0 [expr {sin($n)}]"
    }
    puts $channel "0.0 0.1x"
    close $channel
    records::read_samples $path
} -returnCodes error -match glob -result {*line 22: expected two numbers*}

test samples-missing {a missing sample file fails} -body {
    records::read_samples [file join $::work no_such_samples.txt]
} -returnCodes error -match glob -result {*cannot read*}

test fft-matches-dft {the FFT matches the direct DFT at several bins} -body {
    set values [tone 256 7 {7 1.0 21 0.1 40 0.01}]
    set bins [records::fft $values]
    set worst 0.0
    foreach b {0 7 21 40 100 128} {
        lassign [lindex $bins $b] re im
        lassign [records::bin $values $b] dre dim
        set worst [expr {max($worst, hypot($re - $dre, $im - $dim))}]
    }
    expr {$worst < 1e-9}
} -result 1

test fft-length {an FFT length that is not a power of two fails} -body {
    records::fft [lrepeat 100 0.0]
} -returnCodes error -match glob -result {*not a power of two*}

test spectrum-harmonic-spur {HD3 at -60 dBc above a -80 dBc spur sets the spurious-free range} -body {
    set result [records::spectrum [tone 1024 7 {7 1.0 21 1e-3 100 1e-4}] 7]
    list [format %.2f [dict get $result sfdr_db]] [dict get $result spur_order] [dict get $result spur_bin]
} -result {60.00 3 21}

test spectrum-other-spur {a -60 dBc spur above HD3 at -80 dBc sets it, and is no harmonic} -body {
    set result [records::spectrum [tone 1024 7 {7 1.0 21 1e-4 100 1e-3}] 7]
    list [format %.2f [dict get $result sfdr_db]] [dict get $result spur_order] [dict get $result spur_bin]
} -result {60.00 none 100}

test spectrum-floor {a pure tone's floor lies below -250 dBc, a -120 dBc comb lifts it} -body {
    set clean [records::spectrum [tone 1024 7 {7 1.0}] 7]
    set comb {7 1.0}
    for {set b 1} {$b < 512} {incr b} {
        if {$b % 7} {
            lappend comb $b 1e-6
        }
    }
    set lifted [records::spectrum [tone 1024 7 $comb] 7]
    list [expr {[dict get $clean floor_dbc] < -250.0}] [format %.1f [dict get $lifted floor_dbc]]
} -result {1 -120.0}

test largest-change {the largest change from the reference wins in either order} -body {
    list [format %.2f [records::largest_change {1.05 1.0 0.92} 1.0]] \
        [format %.2f [records::largest_change {0.92 1.0 1.05} 1.0]] \
        [format %.2f [records::largest_change {0.97 1.0 1.05} 1.0]]
} -result {-8.00 -8.00 5.00}

test record-failure {a record whose run fails is written into the doc as a failure} -body {
    file delete $records::doc
    set passed [records::run_record thd [case garbled.params]]
    set channel [open $records::doc r]
    set text [read $channel]
    close $channel
    list $passed [string match "*## THD against amplitude*The record failed:*expected 'name value'*" $text]
} -result {0 1}

cleanupTests
