# Block benches at the crossing corners

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/crossings.toml
    variable folder build/crossings
    variable document doc/crossings.md
    variable crossings {slow_hot fast_cold fast_hot_low fast_wcs slow_bcs}

    # Longest first, so that two runs at a time end together.
    variable benches {dvddok cccii biasdac opamp atbmux lvlup inshort}

    # bench, check, figures, min, max, unit, why
    # Where a check names several figures, every one must hold and the worst is shown.
    variable expectations {
        cccii "x solved" {cccii_solve_failures} 0 0 "" \
            "The bench finds the x voltage for zero z current in each of its eleven cases; a case that does not converge leaves its figures without meaning."
        cccii "f0 factor, codes 3, 0 and 7" {cccii_f0_factor cccii_f0_factor_code0 cccii_f0_factor_code7} 0.85 1.05 "" \
            "alpha*Rx/R'x moves f0 one for one. The rest of the cell takes about 4% at tt (0.915 against 0.955; palm-phase, Results), so 0.85 keeps the whole cell above the f0 row's 0.80."
        cccii "alpha, codes 3, 0 and 7" {cccii_alpha cccii_alpha_code0 cccii_alpha_code7} 0.95 1.02 "" \
            "The x-to-z current gain enters f0 and the low-frequency gain; below 0.95 the follower or the z mirror is losing current."
        cccii "z-mirror pole over f0, codes 3, 0 and 7" {cccii_zpole_over_f0 cccii_zpole_over_f0_code0 cccii_zpole_over_f0_code7} 40 "" "" \
            "At 21 times f0 this pole alone took 1.12 dB of the 1 dB magnitude row (design review, finding R4)."
        cccii "largest HBT Vce, on and in power-down" {vce_max_v cccii_vce_max_pd} "" 1.5 V \
            "The cell's HBT Vce row."
        opamp "GBW" {opamp_gbw_mhz} 120 "" MHz \
            "Each degree of lag at f0 costs 1.75% of f0, and 120 MHz keeps the lag near 3 degrees (design review, finding R9)."
        opamp "differential phase margin" {opamp_pm_dm_deg} 55 "" deg \
            "The cell's differential loop row."
        opamp "common-mode phase margin" {opamp_pm_cm_deg} 45 "" deg \
            "The cell's common-mode loop row."
        opamp "all-pass lag at 5.9 MHz" {opamp_lag_deg} -5 5 deg \
            "Phase error against the same network with an ideal amplifier. Each degree costs 1.75% of f0 (design review, finding R9), and the f0 ratio of 0.915 at tt can lose about 12% before it meets the row's 0.80."
        biasdac "IB error, eight codes" {biasdac_ib_err_pct} "" 5 % \
            "The f0 row counts IB as the code asks for it, so the DAC's error moves the f0 ratio one for one; 5% takes 0.915 at tt to 0.87."
        biasdac "ibp against ibn" {biasdac_ibp_ibn_err_pct} "" 1 % \
            "The two conveyor halves must share one f0."
        biasdac "ibmon against ibp" {biasdac_ibmon_err_pct} "" 3 % \
            "The bias-monitor row allows 3% at the pad."
        biasdac "amplifier bias ibop" {biasdac_ibop_ua} 9 11 uA \
            "The amplifier's 10 uA within 10%; its GBW and margins rest on it."
        biasdac "wake after power-down" {biasdac_wake_us} "" 1 us \
            "The bias must leave most of the 5 us wake row to the core; 1.7 us was too much (design notes, Bias and control blocks)."
        lvlup "safe state without dvdd" {lvlup_forced} 1 1 "" \
            "With dvdd gone and force high, y must sit low and yb high."
        lvlup "slowest edge" {lvlup_delay_ns} "" 50 ns \
            "dvddok holds pd for about 150 ns after okb falls so that the shifters settle first (design notes, Whole cell); they must take a third of that at most."
        lvlup "static current" {lvlup_ioff_na} "" 20 nA \
            "Eight shifters then take at most 0.16 uA of the 0.3 uA power-down row."
        dvddok "ok through the vdd ramp" {dvddok_ramp_ok} 1 1 "" \
            "ok stays low while vdd ramps without dvdd, and is high once dvdd has arrived."
        dvddok "pd and pdb in each state" {dvddok_pd_ok} 1 1 "" \
            "pd is high without dvdd and with pdin high, and low otherwise."
        dvddok "no ok on a floating dvdd" {dvddok_float_ok} 1 1 "" \
            "A dvdd pin left floating must not read as present."
        dvddok "dvdd at which ok rises" {dvddok_threshold_v} 0.6 1.0 V \
            "Below the lowest dvdd of 1.08 V with 80 mV to spare, and above 0.6 V, so that ok does not rise on a dvdd that the logic cannot use yet."
        dvddok "ok release after dvdd loss" {dvddok_loss_us} "" 20 us \
            "The cell powers down within 20 us of losing dvdd; the bench prints 1000 when ok stays up."
        dvddok "static current, worst state" {dvddok_i_na} "" 30 nA \
            "The detector stays on in power-down: a tenth of the 0.3 uA row."
        inshort "residual of a 10 mV upstream offset" {inshort_short_uv} "" 100 uV \
            "The short must hold the inputs together to 1% of the upstream offset."
        inshort "on resistance of the short" {inshort_ron_ohm} "" 5000 Ohm \
            "The shorted inputs feed only bases and gates, so this checks that the switches still turn on rather than a limit of the cell."
        inshort "input pole in normal mode" {inshort_pole_mhz} 200 "" MHz \
            "The series gates and the 200 fF of inputs then lag the top f0 of 4.9 MHz by at most 1.4 degrees."
        atbmux "select sequence" {atbmux_select_ok} 1 1 "" \
            "Off, outp, outn, ibmon and off again each reach the pad."
        atbmux "on resistance" {atbmux_ron_ohm} "" 10000 Ohm \
            "With the pad's 2 pF, 10 kOhm keeps the pad pole at 8 MHz, above the top f0 of 4.9 MHz."
    }
}

proc crossings::fail {message} {
    error "crossings: $message"
}

proc crossings::read_text {path} {
    if {[catch {measure::read_text $path} text]} {
        fail "cannot read $path"
    }
    return $text
}

proc crossings::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# every "name = word" line, names in lower case, each with all its words
proc crossings::figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name word]} {
            dict lappend found [string tolower $name] $word
        }
    }
    return $found
}

# [[corner]] entries of the configuration, as name -> {key value ...}
proc crossings::corner_table {text} {
    set corners [dict create]
    set current ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set current [expr {$line eq {[[corner]]} ? "new" : ""}]
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        if {$key eq "params" && [regexp {dvdd\s*=\s*([0-9.]+)} $value -> dvdd]} {
            set key dvdd
            set value $dvdd
        }
        if {$key eq "name"} {
            set current $value
            dict set corners $current {}
        } elseif {$current ne "new"} {
            dict set corners $current $key $value
        }
    }
    return $corners
}

proc crossings::bound_text {min max unit} {
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    if {$min ne "" && $max ne ""} {
        if {$min == $max} {
            return "= $min$suffix"
        }
        return "$min to $max$suffix"
    }
    if {$min ne ""} {
        return "at least $min$suffix"
    }
    return "at most $max$suffix"
}

proc crossings::number {value} {
    format %.4g $value
}

# judge one check: status pass or miss, the figure shown, and why it missed
proc crossings::judge {figures names min max} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            return [dict create status miss shown missing reason "figure $name is missing"]
        }
        foreach word [dict get $figures $name] {
            if {![measure::finite $word]} {
                return [dict create status miss shown garbled reason "figure $name is not a number: $word"]
            }
            lappend values [list [expr {double($word)}] $name]
        }
    }
    set sorted [lsort -real -index 0 $values]
    lassign [lindex $sorted 0] low low_name
    lassign [lindex $sorted end] high high_name

    # pick the worst
    if {$min ne "" && $max ne ""} {
        set shown [expr {$low == $high ? [number $low] : "[number $low] to [number $high]"}]
        if {$low < $min} {
            set worst [list $low $low_name]
        } else {
            set worst [list $high $high_name]
        }
    } elseif {$min ne ""} {
        set worst [list $low $low_name]
        set shown [number $low]
    } else {
        set worst [list $high $high_name]
        set shown [number $high]
    }

    set inside [expr {($min eq "" || $low >= $min) && ($max eq "" || $high <= $max)}]
    if {$inside} {
        return [dict create status pass shown $shown worst [lindex $worst 0] reason ""]
    }
    lassign $worst value name
    dict create status miss shown $shown worst $value reason "$name = [number $value]"
}

# judge every check of a bench from its run log and its run status
# status is a dict with exit and output, or empty where the run did not happen
proc crossings::judge_run {bench log status} {
    variable expectations
    set fault ""
    if {$status eq ""} {
        set fault "not run"
    } elseif {[dict get $status exit] != 0} {
        set fault "signoff sim exited [dict get $status exit]: [dict get $status output]"
    } elseif {[catch {read_text $log} text]} {
        set fault "no run log $log"
    }
    set figures [expr {$fault eq "" ? [figures $text] : {}}]
    set results {}
    foreach {name check names min max unit why} $expectations {
        if {$name ne $bench} continue
        if {$fault ne ""} {
            lappend results [dict create check $check status miss shown "-" reason $fault]
        } else {
            lappend results [dict create check $check {*}[judge $figures $names $min $max]]
        }
    }
    if {[llength $results] == 0} {
        fail "no expectation for bench $bench"
    }
    return $results
}

# status of one run: exit code, signoff's verdict line, times and command
proc crossings::read_status {bench corner} {
    variable root
    variable folder
    set path [file join $root $folder $bench.$corner.status]
    if {![file exists $path]} {
        return ""
    }
    set status [read_text $path]
    foreach key {exit start end command} {
        if {[catch {dict get $status $key} value] || ($key ne "command" && ![string is integer -strict $value])} {
            return [dict create exit "unreadable" output "status file $path is garbled" start 0 end 0 command ""]
        }
    }

    # keep signoff's line for this run, else its last line
    set lines {}
    catch {
        set lines [lsearch -all -inline -not [split [read_text [file join $root $folder $bench.$corner.out]] "\n"] ""]
    }
    set index [lsearch -glob $lines "$bench $corner*"]
    set output [lindex $lines [expr {$index >= 0 ? $index : "end"}]]
    dict set status output [string range [string trim $output] 0 300]
    return $status
}

proc crossings::command {bench corner} {
    variable config
    variable folder
    return "signoff sim -j 1 $config $bench --corner $corner --out $folder/$bench.$corner"
}

proc crossings::run {bench corner} {
    variable root
    variable folder
    variable benches
    variable crossings
    if {$bench ni $benches || $corner ni $crossings} {
        fail "no bench $bench or crossing $corner"
    }
    cd $root
    set command [command $bench $corner]
    set base [file join $folder $bench.$corner]
    file mkdir $folder
    file delete -force $base.status $base.out
    puts "crossings: running $bench at $corner"

    # run it, keeping signoff's output and exit code
    set start [clock seconds]
    set exit 0
    if {[catch {exec {*}$command >$base.out 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set exit [lindex $code 2]
        } else {
            set exit 127
            write_text $base.out "$bench $corner: $message\n"
        }
    }
    set end [clock seconds]
    write_text $base.status [list exit $exit start $start end $end command $command]\n
    puts "crossings: $bench at $corner exited $exit after [expr {$end - $start}] s"
}

proc crossings::cell {result} {
    set shown [dict get $result shown]
    expr {[dict get $result status] eq "pass" ? $shown : "$shown **miss**"}
}

proc crossings::report {} {
    variable root
    variable config
    variable folder
    variable document
    variable crossings
    variable benches
    variable expectations
    cd $root

    # read the corners
    set corners [corner_table [read_text $config]]
    foreach corner $crossings {
        if {![dict exists $corners $corner]} {
            fail "$config has no corner $corner"
        }
    }

    # judge each run
    set misses {}
    set count 0
    set runs_missed 0
    set runs {}
    set table [dict create]
    set first ""
    set last ""
    foreach bench $benches {
        foreach corner $crossings {
            set status [read_status $bench $corner]
            set log [file join $folder $bench.$corner spec $bench $corner run.log]
            set results [judge_run $bench $log $status]
            dict set table $bench $corner $results
            set missed {}
            set shown {}
            foreach result $results {
                if {[dict get $result status] eq "miss"} {
                    lappend missed $result
                    lappend shown [dict get $result shown]
                }
            }
            puts "crossings: $bench at $corner, [llength $results] checks, [llength $missed] missed"
            incr count [llength $missed]
            if {[llength $missed] > 0} {
                incr runs_missed
            }

            # list a run without figures once, else each missed check
            if {[llength $missed] > 0 && [lsearch -exact -not $shown -] < 0} {
                lappend misses "$bench at $corner, all [llength $missed] checks: [dict get [lindex $missed 0] reason]"
            } else {
                foreach result $missed {
                    lappend misses "$bench at $corner, [dict get $result check]: [dict get $result reason]"
                }
            }
            if {$status eq ""} {
                lappend runs [list $bench $corner [command $bench $corner] "not run" -]
                continue
            }
            set seconds [expr {[dict get $status end] - [dict get $status start]}]
            lappend runs [list $bench $corner [dict get $status command] [dict get $status exit] $seconds]
            if {[dict get $status start] > 0} {
                if {$first eq "" || [dict get $status start] < $first} {
                    set first [dict get $status start]
                }
                if {$last eq "" || [dict get $status end] > $last} {
                    set last [dict get $status end]
                }
            }
        }
    }

    # describe the corners
    set out {}
    lappend out "# Crossing corners" ""
    lappend out "Generated by scripts/crossings.tcl through `make crossings`. Edit the script or the benches, not this file."
    lappend out ""
    lappend out "The standard corners move everything together: slow_cold is slow MOS at 3.0 V and -20 C with wcs passives and HBT, and fast_hot is fast MOS at 3.6 V and 85 C with bcs passives and HBT. A block can pass both and still stop working where its MOS speed, supply and temperature pull the other way, or where its passives and transistors sit at opposite ends. The crossing corners below split those pairs. Each block bench of signoff/palm_phase.toml runs alone at each crossing, with the same decks and ngspice options, from signoff/crossings.toml."
    lappend out ""
    lappend out "The two passive crossings run at 3.3 V and 27 C, so that only the split between MOS and passives moves. dvdd takes the value that the limits file gives with the same vdd."
    lappend out ""
    lappend out "| crossing | MOS | vdd | dvdd | temperature | resistors, capacitors, HBT |"
    lappend out "|---|---|---|---|---|---|"
    foreach corner $crossings {
        set entry [dict get $corners $corner]
        set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typical"}]
        lappend out "| $corner | [dict get $entry process] | [dict get $entry vdd] V | [dict get $entry dvdd] V | [dict get $entry temp] C | $passives |"
    }
    lappend out ""

    # state the expectations
    lappend out "## What still working means" ""
    lappend out "Each block is judged on a few figures that its bench prints, against bounds taken from what the whole cell needs of it. A figure that is missing or not a number, and a run that signoff reports as failed, is a miss."
    lappend out ""
    lappend out "| block | check | figures | bound | reason |"
    lappend out "|---|---|---|---|---|"
    foreach {bench check names min max unit why} $expectations {
        lappend out "| $bench | $check | [join $names {, }] | [bound_text $min $max $unit] | $why |"
    }
    lappend out ""

    # tabulate the results
    lappend out "## Results" ""
    lappend out "Where a check has several figures, the cell shows the worst, or the range for a two-sided bound."
    lappend out ""
    lappend out "| block | check | bound | [join $crossings { | }] |"
    lappend out "|---|---|---|[string repeat ---| [llength $crossings]]"
    foreach bench $benches {
        set index 0
        foreach {name check names min max unit why} $expectations {
            if {$name ne $bench} continue
            set cells {}
            foreach corner $crossings {
                lappend cells [cell [lindex [dict get $table $bench $corner] $index]]
            }
            lappend out "| $bench | $check | [bound_text $min $max $unit] | [join $cells { | }] |"
            incr index
        }
    }
    lappend out ""

    # list the misses
    lappend out "## Misses" ""
    if {$count == 0} {
        lappend out "None: every block met every check at every crossing."
    } else {
        lappend out "$count checks missed in $runs_missed runs. Each miss stays open until the block is mended, with the case kept as a project row, or is listed in signoff/pending."
        lappend out ""
        foreach miss $misses {
            lappend out "- $miss"
        }
    }
    lappend out ""

    # list the runs
    lappend out "## Runs" ""
    lappend out "Each column of a block above comes from one run. You repeat one with its command from the project's root; `make crossings` runs them all, two at a time, and then this script."
    if {$first ne ""} {
        lappend out ""
        lappend out "The simulations took [expr {$last - $first}] s of wall time from the first start to the last end."
    }
    lappend out ""
    lappend out "| block | crossing | command | exit | seconds |"
    lappend out "|---|---|---|---|---|"
    foreach run $runs {
        lassign $run bench corner command exit seconds
        lappend out "| $bench | $corner | `$command` | $exit | $seconds |"
    }
    lappend out ""

    # name what was left out
    lappend out "## Not run here" ""
    lappend out "- The tt corner of signoff/crossings.toml, which signoff requires in every analog configuration; the standard corners are the sign-off's."
    lappend out "- The whole-cell benches, which the sign-off runs at the standard corners."
    lappend out "- The drawn cells' own configurations (cpair, cccii_pair, opamp). The capacitor pair is passive, and its wcs and bcs corners are already in its configuration."

    write_text $document "[join $out \n]\n"
    puts "crossings: wrote $document, $count checks missed"
    return $count
}

proc crossings::main {arguments} {
    variable benches
    variable crossings
    switch -- [lindex $arguments 0] {
        list {
            foreach bench $benches {
                foreach corner $crossings {
                    puts "$bench $corner"
                }
            }
        }
        run {
            if {[llength $arguments] != 3} {
                fail "usage: crossings.tcl run BENCH CROSSING"
            }
            run [lindex $arguments 1] [lindex $arguments 2]
        }
        report {
            if {[report] > 0} {
                exit 1
            }
        }
        default {
            fail "usage: crossings.tcl list | run BENCH CROSSING | report"
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr $message
        exit 2
    }
}
