#!/usr/bin/env tclsh
# tmctl reset test and logic bench in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# read the one line NAME = N of a log
proc read_figure {text name} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp "^$name\\s*=" $line]} {
            continue
        }
        if {![regexp "^$name\\s*=\\s*(\\d+)\$" $line -> value]} {
            error "$name: unreadable line '$line'"
        }
        lappend values [scan $value %d]
    }
    if {[llength $values] == 0} {
        error "$name: no figure line"
    }
    if {[llength $values] > 1} {
        error "$name: [llength $values] figure lines ([join $values {, }])"
    }
    lindex $values 0
}

# check that the run ended at its own $finish
proc check_finished {text} {
    if {[regexp -line {^\s*(VVP ERROR|internal error).*$} $text line]} {
        error "the simulator reported an error: [string trim $line]"
    }
    if {[regexp -line {^\S*FATAL} $text] || [regexp -line {^.*timeout:.*$} $text line]} {
        error "the simulation stopped early"
    }
    if {![regexp -line {\$finish called at \d+} $text]} {
        error "the simulation did not reach \$finish"
    }
}

# hold the PASS and FAIL lines against the bench's figure
proc bench_failures {text} {
    set failures [read_figure $text failures]
    set passed [regexp -all -line {^PASS \S} $text]
    set failed [regexp -all -line {^FAIL \S} $text]
    if {$passed + $failed == 0} {
        error "failures: no check ran"
    }
    if {$failed != $failures} {
        error "failures: the figure says $failures, but $failed check lines failed"
    }
    return $failures
}

# compile with iverilog -g2012
proc compile {folder name sources} {
    puts "compiling $name: [join [lmap path $sources {file tail $path}] { }]"
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.compile.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log}]} {
        puts [measure::read_text $log]
        error "iverilog failed (log $log)"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# run vvp, print the log and return it
proc simulate {folder name image args} {
    puts "running $name"
    set log [file join $folder $name.log]
    set failed [catch {exec vvp -n $image {*}$args >& $log}]
    set text [measure::read_text $log]
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![regexp {^\s*(failures|x_outputs)\s*=} $line]} {
            puts "  $line"
        }
    }
    if {$failed} {
        error "vvp failed (log $log)"
    }
    return $text
}


proc main {} {
    global root env

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build h1 logic]
    }
    file mkdir $folder

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            puts "logic: $tool is not installed"
            exit 1
        }
    }

    set rtl [file join $root rtl tmctl.sv]
    set model [file join $root model palm_phase.sv]
    set params [file join $root tests cases logic offset.params]
    set figures {}
    set errors {}

    # reset test
    if {[catch {
        set image [compile $folder reset [list [file join $root rtl tmctl_reset_tb.sv] $rtl]]
        set text [simulate $folder reset $image]
        check_finished $text
        dict set figures x_outputs [read_figure $text x_outputs]
    } message]} {
        lappend errors "reset test: $message"
    }

    # bench with the model
    # The bench files come first, so their timescale holds for the files after them.
    if {[catch {
        foreach path [list $model $params] {
            if {![file exists $path]} {
                error "no [file tail $path]"
            }
        }
        set image [compile $folder bench [list [file join $root rtl tmctl_tb.sv] $rtl $model]]
        set text [simulate $folder bench $image +params=$params]
        check_finished $text
        dict set figures failures [bench_failures $text]
    } message]} {
        lappend errors "bench: $message"
    }

    # print the figures, then what failed
    dict for {name value} $figures {
        puts "$name = $value"
    }
    foreach message $errors {
        puts "logic: $message"
    }
    exit [expr {[llength $errors] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
