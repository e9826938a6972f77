#!/usr/bin/env tclsh
# Post-processing of the wake, tran and thd benches

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc read_file {path} {
    if {[catch {measure::read_text $path} text]} {
        error "post: cannot read $path"
    }
    return $text
}

proc post {bench folder} {
    set log [read_file [file join $folder run.log]]
    switch -- $bench {
        wake {
            set rows [measure::read_table [file join $folder wave.txt]]
            set tone [measure::logged $log tone_hz]
            set release [measure::logged $log pd_fall_s]
            set wake [measure::settling $rows 1 $tone $release 0.5 3.0 3]
            puts [format "wake_us = %.4f" [expr {$wake * 1e6}]]
        }
        tran {
            set rows [measure::read_table [file join $folder wave.txt]]
            set tone [measure::logged $log tone_hz]
            set t_end [lindex $rows end 0]
            puts [format "phase_deg = %.3f" [measure::phase $rows 1 2 $tone 5 $t_end]]
        }
        startup {
            set tone [measure::logged $log tone_hz]
            set cases [measure::logged $log start_cases]
            if {$cases != round($cases) || $cases < 1} {
                error "post: start_cases is $cases"
            }
            set bad 0
            for {set case 0} {$case < round($cases)} {incr case} {
                set deviation [measure::logged $log start${case}_dev_v]
                set rows [measure::read_table [file join $folder start$case.txt]]
                set t_end [lindex $rows end 0]
                set phase [measure::phase_fit $rows 1 2 $tone 4 $t_end]
                if {$case == 0} {
                    set reference $phase
                }

                # 1% of f0 is 0.57 degrees of phase at f0
                set normal [expr {$deviation <= 0.1 && abs($phase - $reference) <= 0.57}]
                puts [format "start %d: deviation %.4f V, phase %.3f deg, %s" $case $deviation $phase \
                    [expr {$normal ? "normal" : "bad"}]]
                incr bad [expr {!$normal}]
            }
            puts "bad_starts = $bad"
        }
        thd {
            puts [format "thd_pct = %.5f" [measure::fourier_thd $log vod]]
        }
        default {
            error "post: unknown bench $bench"
        }
    }
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 1 || ![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "usage: SIGNOFF_DIR=FOLDER tclsh scripts/post.tcl wake|tran|thd|startup"
        exit 2
    }
    if {[catch {post [lindex $::argv 0] $::env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
