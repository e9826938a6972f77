#!/usr/bin/env tclsh
# Datasheet curves

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config doc/curves.toml
    variable codes {0 1 2 3 4 5 6 7}
    variable corners {tt slow_cold fast_hot}
    variable png_width 640
    variable png_height 400
    variable png_bytes 61440
}

proc datasheet::fail {message} {
    error "datasheet: $message"
}

# read a wrdata file of the given vectors into rows {scale value ...}
# wrdata writes the scale in front of every vector. Each copy must equal the
# first, and the scale must rise, so that a file cut or pasted together fails.
proc datasheet::read_wrdata {path vectors min_rows} {
    if {[catch {measure::read_text $path} text]} {
        fail "cannot read $path"
    }
    set lines [split $text "\n"]

    set columns [expr {2 * $vectors}]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != $columns} {
            fail "$path line $number: [llength $words] columns, expected $columns"
        }
        foreach word $words {
            if {![measure::finite $word]} {
                fail "$path line $number: not a number: $word"
            }
        }
        set scale [lindex $words 0]
        set row [list $scale]
        foreach {copy value} $words {
            if {$copy != $scale} {
                fail "$path line $number: scale columns differ ($scale, $copy)"
            }
            lappend row $value
        }
        if {[llength $rows] > 0 && $scale <= [lindex $rows end 0]} {
            fail "$path line $number: scale does not rise ($scale after [lindex $rows end 0])"
        }
        lappend rows $row
    }
    if {[llength $rows] < $min_rows} {
        fail "$path holds [llength $rows] rows, expected at least $min_rows"
    }
    return $rows
}

# read the f0 table, one row a code with f0 and ideal in Hz
proc datasheet::read_f0_table {path} {
    variable codes
    set rows [read_wrdata $path 2 [llength $codes]]
    if {[llength $rows] != [llength $codes]} {
        fail "$path holds [llength $rows] rows, expected [llength $codes]"
    }
    foreach row $rows code $codes {
        lassign $row scale f0 ideal
        if {$scale != $code} {
            fail "$path: row of code $code has scale $scale"
        }
        if {$f0 <= 0 || $ideal <= 0} {
            fail "$path: code $code has f0 $f0 and ideal $ideal, expected both above 0"
        }
    }
    return $rows
}

# read the THD section of the model's records into its parameter file and rows {mV %}
proc datasheet::read_thd_record {path} {
    if {[catch {measure::read_text $path} text]} {
        fail "cannot read $path"
    }
    set lines [split $text "\n"]

    # find the section and its parameter file
    set start [lsearch -exact $lines "## THD against amplitude"]
    if {$start < 0} {
        fail "$path has no section \"THD against amplitude\""
    }
    set section {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "## *" $line]} break
        lappend section $line
    }
    set params ""
    foreach line $section {
        if {[regexp {^Parameter file: (\S+)} $line -> params]} break
    }
    if {$params eq ""} {
        fail "$path: the THD section names no parameter file"
    }

    # take the table whose header names the amplitude and THD columns
    set amplitude_column -1
    set thd_column -1
    set rows {}
    set number $start
    foreach line $section {
        incr number
        if {![string match "|*" $line]} {
            if {$amplitude_column >= 0} break
            continue
        }
        set cells [lmap cell [lrange [split $line "|"] 1 end-1] {string trim $cell}]
        if {$amplitude_column < 0} {
            set amplitude_column [lsearch -glob $cells "amplitude (mV peak*"]
            set thd_column [lsearch -exact $cells "THD (%)"]
            if {$amplitude_column < 0 || $thd_column < 0} {
                fail "$path line [expr {$number + 1}]: no amplitude and THD columns in the header"
            }
            continue
        }
        if {[regexp {^[-| ]+$} $line]} continue
        set amplitude [lindex $cells $amplitude_column]
        set thd [lindex $cells $thd_column]
        if {![measure::finite $amplitude] || ![measure::finite $thd]} {
            fail "$path line [expr {$number + 1}]: not a number: $line"
        }
        if {$amplitude <= 0 || $thd <= 0} {
            fail "$path line [expr {$number + 1}]: amplitude and THD must be above 0"
        }
        if {[llength $rows] > 0 && $amplitude <= [lindex $rows end 0]} {
            fail "$path line [expr {$number + 1}]: amplitude does not rise"
        }
        lappend rows [list $amplitude $thd]
    }
    if {[llength $rows] < 3} {
        fail "$path: the THD table holds [llength $rows] rows, expected at least 3"
    }
    return [list $params $rows]
}

# find the first time at which a column falls through a level
proc datasheet::fall_time {rows column level} {
    set previous {}
    foreach row $rows {
        set value [lindex $row $column]
        if {$previous ne "" && [lindex $previous 1] >= $level && $value < $level} {
            lassign $previous t0 v0
            set t1 [lindex $row 0]
            return [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $value)}]
        }
        set previous [list [lindex $row 0] $value]
    }
    fail "column $column never falls through $level"
}

# name the netlists of a run, the drawn core cells all extracted or all schematic
proc datasheet::netlist_of {run} {
    set kinds {}
    foreach cell {cccii_pair cpair opamp} {
        set extracted [file join $run netlists $cell.spice]
        set schematic [file join $run netlists $cell.schematic.spice]
        if {[file exists $extracted]} {
            set channel [open $extracted r]
            set title [gets $channel]
            close $channel
            if {![string match -nocase "*extracted*" $title]} {
                fail "$extracted does not say that it is extracted: $title"
            }
            lappend kinds extracted
        } elseif {[file exists $schematic]} {
            lappend kinds schematic
        } else {
            fail "no netlist of $cell in [file join $run netlists]"
        }
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        fail "$run mixes extracted and schematic core cells"
    }
    return "[lindex $kinds 0] core"
}

# write the line of small text under every picture
proc datasheet::caption {bench corners netlist} {
    variable config
    set word [expr {[llength $corners] > 1 ? "corners" : "corner"}]
    return "Generated by make datasheet: signoff sim $config, bench $bench, $word [join $corners {, }], $netlist"
}

# name the folders of one bench's run at one corner
proc datasheet::run_folder {out bench corner} {
    file join $out $bench.$corner
}

proc datasheet::log_folder {out bench corner} {
    file join [run_folder $out $bench $corner] spec $bench $corner
}

# run one curve bench at one corner, from an empty folder
proc datasheet::simulate {out bench corner} {
    variable config
    set folder [run_folder $out $bench $corner]
    set log $folder.log
    file delete -force $folder $log
    puts "== $bench at $corner"
    set start [clock milliseconds]
    set status [catch {exec -ignorestderr signoff sim $config $bench --corner $corner --out $folder >& $log} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        fail "signoff sim $config $bench --corner $corner failed after [format %.0f $seconds] s, see $log: $message"
    }
    puts [format "   %.0f s, log %s" $seconds $log]
}

# install gnuplot from Debian's gnuplot-nox when it is missing
proc datasheet::need_gnuplot {} {
    if {[auto_execok gnuplot] ne ""} return
    puts "gnuplot is missing; installing gnuplot-nox with apt-get"
    set ::env(DEBIAN_FRONTEND) noninteractive

    # try the package lists at hand first, then fresh ones
    if {[catch {exec apt-get install -y gnuplot-nox >@ stdout 2>@ stderr}]} {
        if {[catch {exec apt-get update >@ stdout 2>@ stderr} message]
            || [catch {exec apt-get install -y gnuplot-nox >@ stdout 2>@ stderr} message]} {
            fail "gnuplot is missing and apt-get could not install gnuplot-nox: $message"
        }
    }
    auto_reset
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is still missing after apt-get install gnuplot-nox"
    }
}

# build a gnuplot data block from rows
proc datasheet::block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] "\n"
    }
    append text "EOD\n"
}

# draw one picture and check that it is small
proc datasheet::draw {png script} {
    variable png_width
    variable png_height
    variable png_bytes
    file delete -force $png
    set head "set terminal png size $png_width,$png_height font \"sans,9\" noenhanced\n"
    append head "set output \"$png\"\n"
    if {[catch {exec gnuplot << "$head$script\nunset output\n" 2>@1} message]} {
        fail "gnuplot failed on $png: $message"
    }

    # fail on warnings too: a skipped data block still leaves a picture
    if {[string match -nocase "*warning*" $message]} {
        fail "gnuplot warned on $png: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    set size [file size $png]
    if {$size > $png_bytes} {
        fail "$png is $size bytes, more than $png_bytes"
    }
    puts [format "   %s, %.1f kB" $png [expr {$size / 1024.0}]]
}

# place the caption at the bottom left
proc datasheet::caption_label {text} {
    return "set label 99 \"$text\" at screen 0.01, screen 0.025 left font \",7\" textcolor rgb \"#555555\"\n"
}

# plot gain and phase at the eight codes, tt
proc datasheet::plot_ac {out doc} {
    variable codes
    set run [log_folder $out curve_ac tt]
    set text [caption curve_ac tt [netlist_of [run_folder $out curve_ac tt]]]

    set blocks ""
    foreach code $codes {
        set rows [read_wrdata [file join $run ac_code$code.txt] 2 400]
        append blocks [block code$code $rows]
    }

    # share the axes of both pictures
    set common "set logscale x\nset format x \"%.0s%c\"\nset xrange \[10e3:100e6\]\n"
    append common "set xlabel \"frequency (Hz)\"\nset grid\nset key outside right top title \"code\"\n"
    append common "set bmargin 5\n" [caption_label $text]

    set gain "$blocks$common"
    append gain "set ylabel \"|vod/vid| (dB)\"\nset yrange \[-1:1\]\nset ytics 0.25\n"
    append gain "set title \"Gain of vod/vid at the eight codes, tt\"\n"
    append gain "plot " [join [lmap code $codes {format {$code%d using 1:2 with lines lw 1.5 title "%d"} $code $code}] ", "] "\n"
    draw [file join $doc datasheet_gain.png] $gain

    set phase "$blocks$common"
    append phase "set ylabel \"phase of vod/vid (deg)\"\nset yrange \[-225:0\]\nset ytics 45\n"
    append phase "set title \"Phase of vod/vid at the eight codes, tt\"\n"
    append phase "plot " [join [lmap code $codes {format {$code%d using 1:3 with lines lw 1.5 title "%d"} $code $code}] ", "] "\n"
    draw [file join $doc datasheet_phase.png] $phase
}

# plot f0 against code at the three corners, beside the ideal
proc datasheet::plot_f0 {out doc} {
    variable corners
    set script ""
    set plots {}
    set colors {tt "#1f77b4" slow_cold "#2ca02c" fast_hot "#d62728"}
    set netlists {}
    foreach corner $corners {
        set rows [read_f0_table [file join [log_folder $out curve_ac $corner] f0.txt]]
        lappend netlists [netlist_of [run_folder $out curve_ac $corner]]
        append script [block $corner [lmap row $rows {
            lassign $row code f0 ideal
            list $code [expr {$f0 / 1e6}] [expr {$ideal / 1e6}]
        }]]
        set color [dict get $colors $corner]
        lappend plots [format {$%s using 1:2 with linespoints pt 7 ps 1.2 lw 2 lc rgb "%s" title "%s"} $corner $color $corner]
        lappend plots [format {$%s using 1:3 with linespoints pt 6 ps 1.5 lw 1 lc rgb "%s" title "ideal, %s"} $corner $color $corner]
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] != 1} {
        fail "the f0 runs used different netlists: $netlists"
    }

    append script "set xlabel \"code\"\nset ylabel \"f0 (MHz)\"\nset xrange \[-0.3:7.3\]\nset xtics 1\n"
    append script "set yrange \[0:*\]\nset grid\nset key left top maxrows 3\nset bmargin 5\n"
    append script "set title \"f0 (-90 degrees) against code, beside the ideal 2*IB/(2*pi*VT*C) (open circles)\"\n"
    append script [caption_label [caption curve_ac $corners [lindex $netlists 0]]]
    append script "plot " [join $plots ", "] "\n"
    draw [file join $doc datasheet_f0.png] $script
}

# plot THD against amplitude from the model's record
proc datasheet::plot_thd {record doc} {
    lassign [read_thd_record $record] params rows
    set script [block thd $rows]
    append script "set logscale xy\nset xlabel \"input amplitude (mV peak, differential)\"\nset ylabel \"THD (%)\"\n"
    append script "set xrange \[1:200\]\nset format y \"%g\"\nset grid\nset key left top\nset bmargin 5\n"
    append script "set title \"THD of vod against input amplitude, tone at f0 (model)\"\n"
    append script [caption_label "Generated by make datasheet from the THD record in $record, model, $params"]
    append script {plot $thd using 1:2 with linespoints pt 7 ps 1.2 lw 1.5 lc rgb "#1f77b4" title "model"} "\n"
    draw [file join $doc datasheet_thd.png] $script
}

# plot vod and the input tone through a wake, slow_cold
proc datasheet::plot_wake {out doc} {
    set run [log_folder $out curve_wake slow_cold]
    set rows [read_wrdata [file join $run wave.txt] 3 1000]
    if {[lindex $rows end 0] < 29e-6} {
        fail "[file join $run wave.txt] ends at [lindex $rows end 0] s, expected 30 us"
    }
    # mark the release where pd falls through half its high level
    set level [expr {[lindex [lsort -real -index 3 $rows] end 3] / 2.0}]
    set release [expr {[fall_time $rows 3 $level] * 1e6}]

    # keep 18 to 30 us in us and mV
    set shown {}
    foreach row $rows {
        lassign $row t vod vid
        if {$t < 18e-6} continue
        lappend shown [list [expr {$t * 1e6}] [expr {$vod * 1e3}] [expr {$vid * 1e3}]]
    }

    set script [block wave $shown]
    append script "set xlabel \"time (us)\"\nset ylabel \"mV\"\nset xrange \[18:30\]\nset grid\n"
    append script "set key right top\nset bmargin 5\n"
    append script [format "set arrow 1 from %.3f, graph 0 to %.3f, graph 1 nohead dt 3 lc rgb \"#555555\"\n" $release $release]
    append script [format "set label 1 \"pd released\" at %.3f, graph 0.95 right offset -0.5, 0\n" $release]
    append script "set title \"Wake at slow_cold (3.0 V, -20 C), code 3, tone at f0\"\n"
    append script [caption_label [caption curve_wake slow_cold [netlist_of [run_folder $out curve_wake slow_cold]]]]
    append script {plot $wave using 1:3 with lines lw 1 lc rgb "#999999" title "vid", }
    append script {$wave using 1:2 with lines lw 1.2 lc rgb "#1f77b4" title "vod"} "\n"
    draw [file join $doc datasheet_wake.png] $script
}

proc datasheet::main {argv} {
    variable root
    set out build/datasheet
    set simulate 1
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            -out {
                set argv [lassign $argv out]
                if {$out eq ""} {
                    fail "-out needs a folder"
                }
            }
            -plot-only { set simulate 0 }
            default {
                fail "usage: tclsh scripts/datasheet.tcl ?-out FOLDER? ?-plot-only?"
            }
        }
    }
    fconfigure stdout -buffering line
    cd $root
    file mkdir $out

    need_gnuplot

    # run the curve benches
    if {$simulate} {
        variable corners
        foreach corner $corners {
            simulate $out curve_ac $corner
        }
        simulate $out curve_wake slow_cold
    }

    # draw the pictures
    puts "== pictures"
    plot_ac $out doc
    plot_f0 $out doc
    plot_wake $out doc
    plot_thd doc/model_records.md doc
    puts "datasheet: done"
}

if {[info script] eq $::argv0} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
