#!/usr/bin/env tclsh
# Long records of the real-number model

# usage: tclsh scripts/model_records.tcl thd|temp|spectrum|all PARAMS
# Each record writes its data file in build/h2 and its section of
# doc/model_records.md; a record that fails is written there as a failure.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build h2]
    variable doc [file join $root doc model_records.md]
    variable pi [expr {acos(-1.0)}]
    variable harmonic_limit 50
}

proc records::fail {message} {
    error "model_records: $message"
}

# samples {vid vod} from a tb_tone file
proc records::read_samples {path} {
    if {[catch {measure::read_text $path} text]} {
        fail "cannot read $path"
    }
    set vid {}
    set vod {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![measure::finite [lindex $words 0]] || ![measure::finite [lindex $words 1]]} {
            fail "$path line $number: expected two numbers, got '$line'"
        }
        lappend vid [expr {double([lindex $words 0])}]
        lappend vod [expr {double([lindex $words 1])}]
    }
    if {[llength $vod] < 16} {
        fail "$path holds [llength $vod] samples, too few for a spectrum"
    }
    return [list $vid $vod]
}

# one DFT bin, sum of x(n)*exp(-j*2*pi*bin*n/N), as {re im}
proc records::bin {values bin} {
    variable pi
    set count [llength $values]
    set re 0.0
    set im 0.0
    set n 0
    foreach value $values {
        set angle [expr {2.0 * $pi * (($bin * $n) % $count) / $count}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
        incr n
    }
    return [list $re $im]
}

proc records::magnitude {pair} {
    lassign $pair re im
    expr {hypot($re, $im)}
}

# check the record holds exactly cycles periods of its tone
# Leakage into the bins beside the tone shows a record of other than
# whole cycles, which would smear every harmonic.
proc records::check_whole {values cycles} {
    set count [llength $values]
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        fail "cycles $cycles does not fit a record of $count points"
    }
    set carrier [magnitude [bin $values $cycles]]
    if {$carrier <= 0.0} {
        fail "no tone in bin $cycles"
    }
    foreach side [list [expr {$cycles - 1}] [expr {$cycles + 1}]] {
        if {[magnitude [bin $values $side]] > 1e-5 * $carrier} {
            fail "the record is not $cycles whole cycles: bin $side holds [format %.2e [expr {[magnitude [bin $values $side]] / $carrier}]] of the tone"
        }
    }
    return $carrier
}

# THD over harmonics 2 to last, with each harmonic, in percent of the tone
proc records::thd {values cycles {last 9}} {
    set count [llength $values]
    if {$last * $cycles >= $count / 2} {
        fail "harmonic $last of $cycles cycles lies beyond half of $count points"
    }
    set carrier [check_whole $values $cycles]
    set sum 0.0
    set levels {}
    for {set order 2} {$order <= $last} {incr order} {
        set level [expr {[magnitude [bin $values [expr {$order * $cycles}]]] / $carrier}]
        lappend levels $order [expr {100.0 * $level}]
        set sum [expr {$sum + $level * $level}]
    }
    return [dict create thd [expr {100.0 * sqrt($sum)}] harmonics $levels]
}

# radix-2 FFT of real values, as a list of {re im}
proc records::fft {values} {
    variable pi
    set count [llength $values]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 2 || (1 << $bits) != $count} {
        fail "FFT length $count is not a power of two"
    }

    # place the values in bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($n >> $b) & 1)}]
        }
        lset re $reversed [lindex $values $n]
    }

    # butterflies, with twiddles from one table
    set half [expr {$count / 2}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $half} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $count)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $count)}]
    }
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set span [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $span} {incr k} {
                set w [expr {$k * $stride}]
                set wr [lindex $cosines $w]
                set wi [lindex $sines $w]
                set top [expr {$start + $k}]
                set bottom [expr {$top + $span}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    set result {}
    foreach r $re i $im {
        lappend result [list $r $i]
    }
    return $result
}

# bin of a harmonic, folded into the first Nyquist zone
proc records::harmonic_bin {order cycles count} {
    set b [expr {($order * $cycles) % $count}]
    expr {$b > $count / 2 ? $count - $b : $b}
}

proc records::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        fail "no values for a median"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    expr {0.5 * ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]])}
}

# levels of every bin up to half the points in dB below the tone, the largest
# spur, and the floor of the bins that hold no harmonic up to harmonic_limit
proc records::spectrum {values cycles} {
    variable harmonic_limit
    check_whole $values $cycles
    set count [llength $values]
    set half [expr {$count / 2}]
    set bins [fft $values]
    set carrier [expr {pow([magnitude [lindex $bins $cycles]], 2)}]

    # mark DC, the tone and the harmonics
    set kind [dict create 0 dc $cycles tone]
    for {set order 2} {$order <= $harmonic_limit} {incr order} {
        set b [harmonic_bin $order $cycles $count]
        if {![dict exists $kind $b]} {
            dict set kind $b $order
        }
    }

    set levels {}
    set floor {}
    set noise 0.0
    set spur_bin -1
    set spur_power -1.0
    for {set b 0} {$b <= $half} {incr b} {
        set power [expr {pow([magnitude [lindex $bins $b]], 2)}]
        set ratio [expr {$power / $carrier}]
        lappend levels [expr {$ratio > 1e-40 ? 10.0 * log10($ratio) : -400.0}]
        if {$b != 0 && $b != $cycles && $power > $spur_power} {
            set spur_bin $b
            set spur_power $power
        }
        if {![dict exists $kind $b]} {
            lappend floor $ratio
            set noise [expr {$noise + $ratio}]
        }
    }
    set spur_order [expr {[dict exists $kind $spur_bin] ? [dict get $kind $spur_bin] : "none"}]
    set floor_ratio [median $floor]
    return [dict create levels $levels \
        sfdr_db [expr {10.0 * log10($carrier / $spur_power)}] \
        spur_bin $spur_bin spur_order $spur_order \
        floor_dbc [expr {$floor_ratio > 1e-40 ? 10.0 * log10($floor_ratio) : -400.0}] \
        noise_dbc [expr {$noise > 1e-40 ? 10.0 * log10($noise) : -400.0}] \
        floor_bins [llength $floor]]
}

# largest change from the reference among values, in percent, with its sign
proc records::largest_change {values reference} {
    if {$reference == 0.0} {
        fail "reference is zero"
    }
    set largest 0.0
    foreach value $values {
        set change [expr {100.0 * ($value - $reference) / $reference}]
        if {abs($change) > abs($largest)} {
            set largest $change
        }
    }
    return $largest
}

# compile a testbench with the model
proc records::compile {testbench output args} {
    variable root
    file mkdir [file dirname $output]
    set sources [list [file join $root model palm_phase.sv] [file join $root model $testbench]]
    if {[catch {exec iverilog -g2012 {*}$args -o $output {*}$sources 2>@1} message]} {
        fail "iverilog on $testbench failed: $message"
    }
    if {$message ne ""} {
        puts $message
    }
    return $output
}

# run tb_f0, return a dict code -> {f0 ideal}; no params runs the defaults
proc records::run_f0 {binary params codes args} {
    if {[llength $codes] == 1} {
        lappend args +code=[lindex $codes 0]
    }
    if {$params ne ""} {
        lappend args +params=$params
    }
    if {[catch {exec vvp -n $binary {*}$args 2>@1} output]} {
        fail "tb_f0 failed: [string trim $output]"
    }
    set result [dict create]
    foreach code $codes {
        if {![regexp -line "^f0_hz_$code = (\\S+)\\s*$" $output -> f0] || ![measure::finite $f0]} {
            fail "tb_f0 gave no f0_hz_$code"
        }
        if {![regexp -line "^f0_ideal_hz_$code = (\\S+)\\s*$" $output -> ideal] || ![measure::finite $ideal]} {
            fail "tb_f0 gave no f0_ideal_hz_$code"
        }
        dict set result $code [list [expr {double($f0)}] [expr {double($ideal)}]]
    }
    return $result
}

# coherent step for cycles of f0 in points, near 0.25 ns; returns {cycles step}
proc records::coherent {f0 points} {
    set cycles [expr {int(round(0.25e-9 * $points * $f0))}]
    if {$cycles % 2 == 0} {
        incr cycles [expr {0.25e-9 * $points * $f0 > $cycles ? 1 : -1}]
    }
    if {$cycles < 1} {
        set cycles 1
    }
    set step [expr {$cycles / ($points * $f0)}]
    if {$step > 0.5e-9} {
        fail "step [format %.3e $step] s for $cycles cycles is above 0.5 ns"
    }
    return [list $cycles $step]
}

# run tb_tone once, return its samples
proc records::run_tone {binary params code amplitude points cycles path} {
    set command [list vvp -n $binary +params=$params +code=$code +amp=$amplitude \
        +points=$points +cycles=$cycles +settle=2 +out=$path]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "tb_tone failed: [string trim $output]"
    }
    read_samples $path
}

# measured f0 of the top code, with a compiled tb_f0
proc records::top_f0 {params} {
    variable work
    set binary [compile tb_f0.sv [file join $work records tb_f0]]
    lindex [dict get [run_f0 $binary $params 7] 7] 0
}

proc records::relative {path} {
    variable root
    set path [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# THD against amplitude at f0, top code
proc records::record_thd {params} {
    variable work
    set points 4096
    set f0 [top_f0 $params]
    lassign [coherent $f0 $points] cycles step
    set binary [compile tb_tone.sv [file join $work records tb_tone_thd] -Ptb_tone.time_step=$step]
    set tone [expr {$cycles / ($points * $step)}]
    set rows {}
    foreach millivolts {2 5 10 20 50 100} {
        puts "thd: $millivolts mV peak at [format %.4f [expr {$tone / 1e6}]] MHz"
        set samples [run_tone $binary $params 7 [expr {$millivolts * 1e-3}] $points $cycles \
            [file join $work records tone_${millivolts}mv.txt]]
        set result [thd [lindex $samples 1] $cycles]
        set levels [dict get $result harmonics]
        lappend rows [list $millivolts [dict get $result thd] {*}[lmap {order level} $levels {set level}]]
        puts "thd: [format %.4f [dict get $result thd]] %"
    }

    set data [file join $work model_thd.dat]
    set channel [open $data w]
    puts $channel "# generated by scripts/model_records.tcl thd [relative $params]"
    puts $channel "amplitude_mv thd_percent hd2_percent hd3_percent hd4_percent hd5_percent hd6_percent hd7_percent hd8_percent hd9_percent"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel

    set text "The tone is at the model's own -90 degree point of code 7, [format %.4f [expr {$f0 / 1e6}]] MHz from tb_f0, placed at [format %.4f [expr {$tone / 1e6}]] MHz so that $cycles whole cycles fill $points points at a step of [format %.4f [expr {$step * 1e9}]] ns. Each record follows two settling records of the same length. THD is taken over harmonics 2 to 9 of vod. The data are in [relative $data].\n\n"
    append text "| amplitude (mV peak, differential) | THD (%) | HD2 (%) | HD3 (%) | HD5 (%) |\n|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row millivolts total hd2 hd3 hd4 hd5
        append text "| $millivolts | [format %.4f $total] | [format %.2e $hd2] | [format %.4f $hd3] | [format %.5f $hd5] |\n"
    }
    return $text
}

# f0 against code and temperature, constant and PTAT reference
proc records::record_temp {params} {
    variable work
    set binary [compile tb_f0.sv [file join $work records tb_f0]]
    set iref [parameter_value $params iref_a 2e-6]
    set temperatures {-20 27 85}
    set codes {0 1 2 3 4 5 6 7}
    set table [dict create]
    foreach mode {constant ptat} {
        foreach temperature $temperatures {
            set current $iref
            if {$mode eq "ptat"} {
                set current [expr {$iref * ($temperature + 273.15) / (27.0 + 273.15)}]
            }
            puts "temp: $temperature C, Iref [format %.4e $current] A ($mode)"
            set result [run_f0 $binary $params $codes +temp_c=$temperature +iref_a=$current]
            foreach code $codes {
                dict set table $mode $temperature $code [dict get $result $code]
            }
        }
    }

    set data [file join $work model_f0_temp.dat]
    set channel [open $data w]
    puts $channel "# generated by scripts/model_records.tcl temp [relative $params]"
    puts $channel "iref_mode temp_c code f0_hz f0_ideal_hz f0_ratio"
    dict for {mode temperatures_of} $table {
        dict for {temperature codes_of} $temperatures_of {
            dict for {code pair} $codes_of {
                lassign $pair f0 ideal
                puts $channel [format "%s %g %d %.6e %.6e %.6f" $mode $temperature $code $f0 $ideal [expr {$f0 / $ideal}]]
            }
        }
    }
    close $channel

    set text "f0 is the model's -90 degree point from tb_f0 at each code and temperature. With the constant reference Iref stays at the file's [format %.3g $iref] A. With the PTAT reference Iref is the file's value at 27 C, scaled by absolute temperature. The change is the largest departure from 27 C, beside that of 2*IB/(2*pi*VT*C). The poles and the lag scale with IB but not with VT, so they lag more where f0 sits closer to them. The data are in [relative $data].\n\n"
    foreach mode {constant ptat} title {"Constant reference" "PTAT reference"} {
        append text "$title:\n\n| code | f0 at -20 C (MHz) | f0 at 27 C (MHz) | f0 at 85 C (MHz) | change (%) | change of the ideal f0 (%) |\n|---|---|---|---|---|---|\n"
        foreach code $codes {
            set values [lmap temperature $temperatures {lindex [dict get $table $mode $temperature $code] 0}]
            set ideals [lmap temperature $temperatures {lindex [dict get $table $mode $temperature $code] 1}]
            set change [largest_change $values [lindex $values 1]]
            set ideal_change [largest_change $ideals [lindex $ideals 1]]
            append text "| $code | [join [lmap value $values {format %.4f [expr {$value / 1e6}]}] { | }] | [format %+.2f $change] | [format %+.2f $ideal_change] |\n"
        }
        append text "\n"
    }
    return [string trimright $text]\n
}

# a value from a parameter file, or the fallback
proc records::parameter_value {params name fallback} {
    if {[catch {measure::read_text $params} text]} {
        fail "cannot read $params"
    }
    set value $fallback
    foreach line [split $text "\n"] {
        regsub {#.*} $line {} line
        if {[llength $line] == 2 && [lindex $line 0] eq $name} {
            set value [lindex $line 1]
        }
    }
    if {![measure::finite $value]} {
        fail "$name in $params is not a number: $value"
    }
    return $value
}

# long spectrum of a 10 mV tone at f0, top code
proc records::record_spectrum {params} {
    variable work
    variable harmonic_limit
    set points 16384
    set f0 [top_f0 $params]
    lassign [coherent $f0 $points] cycles step
    set binary [compile tb_tone.sv [file join $work records tb_tone_spectrum] -Ptb_tone.time_step=$step]
    set tone [expr {$cycles / ($points * $step)}]
    puts "spectrum: 10 mV peak at [format %.4f [expr {$tone / 1e6}]] MHz, $points points"
    set samples [run_tone $binary $params 7 10e-3 $points $cycles [file join $work records tone_spectrum.txt]]
    set result [spectrum [lindex $samples 1] $cycles]

    set data [file join $work model_spectrum.dat]
    set channel [open $data w]
    puts $channel "# generated by scripts/model_records.tcl spectrum [relative $params]"
    puts $channel "bin frequency_hz level_dbc"
    set b 0
    foreach level [dict get $result levels] {
        puts $channel [format "%d %.6e %.3f" $b [expr {$b / ($points * $step)}] $level]
        incr b
    }
    close $channel

    set spur [dict get $result spur_order]
    set spur_name [expr {$spur eq "none" ? "no harmonic" : "harmonic $spur"}]
    puts "spectrum: spurious-free range [format %.1f [dict get $result sfdr_db]] dB, floor [format %.1f [dict get $result floor_dbc]] dBc"
    set text "A 10 mV peak differential tone at the model's -90 degree point of code 7 ([format %.4f [expr {$f0 / 1e6}]] MHz from tb_f0) is placed at [format %.4f [expr {$tone / 1e6}]] MHz, $cycles whole cycles in $points points at a step of [format %.4f [expr {$step * 1e9}]] ns, after two settling records. The floor is the median of the bins that hold neither DC, the tone nor a harmonic up to $harmonic_limit, and shows the model's arithmetic. The data are in [relative $data].\n\n"
    append text "| figure | value |\n|---|---|\n"
    append text "| spurious-free range | [format %.1f [dict get $result sfdr_db]] dB |\n"
    append text "| largest spur | bin [dict get $result spur_bin], $spur_name |\n"
    append text "| floor, median bin | [format %.1f [dict get $result floor_dbc]] dBc |\n"
    append text "| floor, sum of [dict get $result floor_bins] bins | [format %.1f [dict get $result noise_dbc]] dBc |\n"
    return $text
}

# the first comment line of a parameter file, in parentheses
proc records::parameter_title {params} {
    if {[catch {measure::read_text $params} text]} {
        return ""
    }
    set title ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*#\s*(.*\S)} $line -> title]} {
            break
        }
    }
    expr {$title eq "" ? "" : " ($title)"}
}

# replace or append one section of the doc
proc records::write_section {title params text} {
    variable doc
    set header "# Model records\n\nThis file is generated by scripts/model_records.tcl, which runs the real-number model (model/palm_phase.sv) in Icarus Verilog. Each section is rewritten when you run its record again and names the parameter file it was run with. Run a record with `tclsh scripts/model_records.tcl RECORD PARAMS`, where RECORD is thd, temp, spectrum or all.\n"
    set old ""
    if {[file exists $doc]} {
        set old [measure::read_text $doc]
    }
    set sections [dict create]
    set order {}
    foreach chunk [lrange [split [string map [list "\n## " "\x01"] $old] "\x01"] 1 end] {
        set name [lindex [split $chunk "\n"] 0]
        lappend order $name
        dict set sections $name "## [string trimright $chunk]\n"
    }
    if {![dict exists $sections $title]} {
        lappend order $title
    }
    dict set sections $title "## $title\n\nParameter file: [relative $params][parameter_title $params].\n\n[string trimright $text]\n"
    set channel [open $doc w]
    puts -nonewline $channel $header
    foreach name $order {
        puts -nonewline $channel "\n[dict get $sections $name]"
    }
    close $channel
}

# run one record, writing a failure into the doc when it fails
proc records::run_record {record params} {
    set titles {thd "THD against amplitude" temp "f0 against code and temperature" spectrum "Long spectrum"}
    set title [dict get $titles $record]
    puts "== $record, $params"
    if {[catch {record_$record $params} text]} {
        puts "$record failed: $text"
        write_section $title $params "The record failed: $text\n"
        return 0
    }
    write_section $title $params $text
    puts "$record: written to doc/model_records.md"
    return 1
}

proc records::main {arguments} {
    variable work
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {thd temp spectrum all}} {
        puts stderr "usage: tclsh scripts/model_records.tcl thd|temp|spectrum|all PARAMS"
        exit 2
    }
    lassign $arguments record params
    if {![file readable $params]} {
        puts stderr "model_records: cannot read parameter file $params"
        exit 2
    }
    file mkdir [file join $work records]
    set records [expr {$record eq "all" ? {thd temp spectrum} : [list $record]}]
    set passed 1
    foreach name $records {
        if {![run_record $name $params]} {
            set passed 0
        }
    }
    exit [expr {!$passed}]
}

if {[info script] eq $::argv0} {
    records::main $::argv
}
