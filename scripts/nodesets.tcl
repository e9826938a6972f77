#!/usr/bin/env tclsh
# Starting guesses from operating points at several supplies

# usage: tclsh scripts/nodesets.tcl OUT FIXTURE LOG...
# Each LOG is a run.log of the nodes bench, which prints "nodes at code N" and then
# "name = value" for every node and for vdd, at several codes. Each node's voltage is
# fitted as a + b*vdd + c*ln(code+1) over every point and written as a .nodeset; the bias
# voltages follow the log of IB closely enough. Nodes that FIXTURE already guesses are
# left out, and so are nodes that the fit misses by more than 50 mV, which are set by
# leakage alone (off switch stacks).
# Only named nets of the project's own subcircuits are kept: nodes inside a kit device,
# inside a device of an extracted cell, or named by position in the extraction do not
# exist in every netlist.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "nodesets: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {measure::read_text $path} text]} {
        fail $text
    }
    return $text
}

# read the operating points of one log: a list of code and node-to-voltage pairs
proc read_points {path} {
    set points {}
    set code ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*nodes at code (\d+)\s*$} $line -> next]} {
            if {$code ne ""} {
                lappend points [check_point $path $code $point]
            }
            set code $next
            set point [dict create]
            continue
        }
        if {$code eq "" || ![regexp {^\s*([A-Za-z0-9_.#()]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        regexp {^v\((.*)\)$} $name -> name
        if {[string match *#branch $name] || [string match @* $name]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$path: $name is not a number: $value"
        }
        dict set point $name $value
    }
    if {$code eq ""} {
        fail "$path: no operating point"
    }
    lappend points [check_point $path $code $point]
    return $points
}

proc check_point {path code point} {
    if {![dict exists $point vdd]} {
        fail "$path: no vdd at code $code"
    }
    if {[dict size $point] < 50} {
        fail "$path: only [dict size $point] nodes at code $code"
    }
    return [list $code $point]
}

# fit y = a + b*x + c*z by least squares; a column that does not vary is left out
proc fit {xs zs ys} {
    set n [llength $xs]
    set columns [list [lrepeat $n 1.0] $xs $zs]
    set used {}
    foreach column $columns {
        if {[llength $used] == 0 || [tcl::mathfunc::max {*}$column] - [tcl::mathfunc::min {*}$column] > 1e-9} {
            lappend used 1
        } else {
            lappend used 0
        }
    }
    set keep {}
    foreach column $columns flag $used {
        if {$flag} {
            lappend keep $column
        }
    }
    set basis {}
    for {set r 0} {$r < $n} {incr r} {
        set row {}
        foreach column $keep {
            lappend row [lindex $column $r]
        }
        lappend basis $row
    }
    if {[catch {measure::least_squares $basis $ys} solved]} {
        fail $solved
    }
    set result {}
    set index 0
    foreach flag $used {
        if {$flag} {
            lappend result [lindex $solved $index]
            incr index
        } else {
            lappend result 0.0
        }
    }
    return $result
}

if {[llength $argv] < 4} {
    puts stderr "usage: tclsh scripts/nodesets.tcl OUT FIXTURE LOG LOG..."
    exit 2
}
lassign $argv out fixture
set logs [lrange $argv 2 end]

# nodes that the fixture guesses itself
set own {}
foreach {- name} [regexp -all -inline {v\(([^)]+)\)\s*=} [read_text $fixture]] {
    lappend own [string tolower $name]
}

# instance names of the project's own subcircuits, from cells/*.spice
set subckts {}
set lines {}
foreach path [glob -nocomplain cells/*.spice] {
    foreach line [split [read_text $path] "\n"] {
        lappend lines $line
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend subckts [string tolower $name]
        }
    }
}
if {[llength $subckts] == 0} {
    fail "no subcircuits in cells/*.spice; run from the project's root"
}
set instances {xdut}
foreach line $lines {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {![string match x* [lindex $words 0]]} {
        continue
    }
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set last $word
    }
    if {$last in $subckts} {
        lappend instances [lindex $words 0]
    }
}

set points {}
set codes {}
foreach path $logs {
    puts "nodesets: reading $path"
    foreach pair [read_points $path] {
        lassign $pair code point
        lappend codes $code
        lappend points $point
    }
}

# keep nodes inside the cell that every point has
set names {}
foreach name [lsort [dict keys [lindex $points 0]]] {
    if {![string match xdut.* $name] || $name in $own} {
        continue
    }
    # nets that the extraction names by position exist only in that netlist
    if {[string match net_* [lindex [split $name .] end]]} {
        continue
    }
    set inside 1
    foreach part [lrange [split $name .] 0 end-1] {
        if {$part ni $instances} {
            set inside 0
        }
    }
    if {!$inside} {
        continue
    }
    set everywhere 1
    foreach point $points {
        if {![dict exists $point $name]} {
            set everywhere 0
        }
    }
    if {$everywhere} {
        lappend names $name
    }
}

set lines [list "* Generated by make nodesets (scripts/nodesets.tcl) from the nodes bench at [llength $logs] corners; do not edit."]
lappend lines "* Each guess is a + b*vdd + c*ln(code+1), fitted over [llength $points] operating points."
set worst 0.0
set skipped {}
foreach name $names {
    set xs {}
    set zs {}
    set ys {}
    foreach point $points code $codes {
        lappend xs [dict get $point vdd]
        lappend zs [expr {log($code + 1.0)}]
        lappend ys [dict get $point $name]
    }
    lassign [fit $xs $zs $ys] a b c
    set residual 0.0
    foreach x $xs z $zs y $ys {
        set residual [expr {max($residual, abs($a + $b * $x + $c * $z - $y))}]
    }
    if {$residual > 0.05} {
        lappend skipped $name
        continue
    }
    set worst [expr {max($worst, $residual)}]
    lappend lines [format ".nodeset v(%s)={%.4f%+.4f*vdd%+.4f*ln(code+1)}" $name $a $b $c]
}
if {[llength $skipped] > 0} {
    puts "nodesets: left out, set by leakage: [join $skipped {, }]"
}
set channel [open $out w]
puts $channel [join $lines "\n"]
close $channel
puts [format "nodesets: wrote %d guesses to %s, largest fit residual %.3f V" [expr {[llength $names] - [llength $skipped]}] $out $worst]
