#!/usr/bin/env tclsh
# tmctl through the stock OpenROAD flow

package require json

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# count the markers of the detailed router's DRC report
proc drc_markers {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s*(srcs:|bbox|comment:)} $line]} {
            error "DRC report: unreadable line '[string trim $line]'"
        }
    }
    return $count
}

# read a whole-number metric of a stage
proc metric {text name} {
    if {[catch {json::json2dict $text} record]} {
        error "metrics: not JSON ($record)"
    }
    if {![dict exists $record $name]} {
        error "metrics: no $name"
    }
    set value [dict get $record $name]
    if {![string is integer -strict $value] || $value < 0} {
        error "metrics: $name is '$value'"
    }
    return $value
}

# take the worst setup and hold slack of both corners
proc worst_slacks {text} {
    foreach check {setup hold} {
        foreach corner {slow fast} {
            set pattern "^slack $check $corner (\\S+)\$"
            set found [regexp -all -line -inline $pattern $text]
            if {[llength $found] != 2} {
                error "STA: [expr {[llength $found] / 2}] lines for $check slack at $corner"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value] || abs($value) > 1e6} {
                error "STA: $check slack at $corner is '$value'"
            }
            dict lappend slacks $check $value
        }
    }
    if {[regexp -nocase -line {^.*unconstrained.*$} $text line]} {
        error "STA: $line"
    }
    dict map {check values} $slacks {tcl::mathfunc::min {*}$values}
}

proc read_file {path} {
    if {![file exists $path]} {
        error "no [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# run a command into a log, printing the lines that match show
proc run_logged {log show command} {
    set output [open $log w]
    set pipe [open "|$command 2>@1" r]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp $show $line]} {
            puts "  $line"
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        error "[lindex $command 0] failed (log $log)"
    }
}

proc main {} {
    global root here env

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build h1 flow]
    }

    # tools and kit
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            puts "flow: $tool is not installed"
            exit 1
        }
    }
    if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) platforms ihp-sg13g2 config.mk]]} {
        puts "flow: FLOW_HOME does not hold the ihp-sg13g2 platform"
        exit 1
    }

    # start from an empty work folder
    file mkdir $folder
    foreach stale {logs objects reports results} {
        file delete -force [file join $folder $stale]
    }

    set start [clock seconds]
    set code [catch {
        puts "flow: placing and routing tmctl in $folder"
        run_logged [file join $folder flow.log] {^Running \S+\.tcl} [list make -C $env(FLOW_HOME) \
            DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$folder finish]

        set reports [file join $folder reports ihp-sg13g2 tmctl base]
        set results [file join $folder results ihp-sg13g2 tmctl base]
        set logs [file join $folder logs ihp-sg13g2 tmctl base]
        foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef] \
                          [file join $results 6_final.gds] [file join $reports drt_antennas.log]] {
            if {![file exists $path]} {
                error "the flow wrote no [file tail $path]"
            }
        }

        # routing DRC and antennas
        set markers [drc_markers [read_file [file join $reports 5_route_drc.rpt]]]
        set route [read_file [file join $logs 5_2_route.json]]
        set drc [metric $route detailedroute__route__drc_errors]
        if {$drc != $markers} {
            error "the DRC report holds $markers markers, the metrics $drc"
        }
        set antenna [metric $route detailedroute__antenna__violating__pins]
        puts "flow: $drc routing DRC markers, $antenna antenna violations"

        # slack at both corners
        puts "flow: timing the routed block at slow and fast"
        set env(TMCTL_RESULTS) $results
        set env(TMCTL_SDC) [file join $here constraint.sdc]
        set sta [file join $folder sta.log]
        run_logged $sta {^slack } [list openroad -no_init -exit [file join $here sta.tcl]]
        set slacks [worst_slacks [read_file $sta]]

        puts "violations = [expr {$drc + $antenna}]"
        puts [format "setup_slack_ns = %.4f" [dict get $slacks setup]]
        puts [format "hold_slack_ns = %.4f" [dict get $slacks hold]]
    } message]
    puts "flow: [expr {[clock seconds] - $start}] s"
    if {$code} {
        puts "flow: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
