# Waveform measurements for the benches' post scripts

namespace eval measure {}

proc measure::fail {message} {
    error "measure: $message"
}

# a finite real number: Tcl's string is double also takes nan and inf
proc measure::finite {word} {
    expr {[string is double -strict $word] && ![string match -nocase *nan* $word] && ![string match -nocase *inf* $word]}
}

proc measure::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# the number a dict of figures holds under name; an error if it is missing or not a finite number
proc measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set value [dict get $figures $name]
    if {![finite $value]} {
        error "figure $name is not a number: $value"
    }
    return [expr {double($value)}]
}

# least squares: the coefficients of the columns of basis (one row a sample) that fit values
proc measure::least_squares {basis values} {
    set n [llength $basis]
    if {$n == 0 || $n != [llength $values]} {
        fail "least squares over [llength $basis] rows and [llength $values] values"
    }
    set k [llength [lindex $basis 0]]
    for {set i 0} {$i < $k} {incr i} {
        for {set j 0} {$j <= $k} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $basis value $values {
        if {[llength $row] != $k} {
            fail "least squares: a row of [llength $row] columns among rows of $k"
        }
        for {set i 0} {$i < $k} {incr i} {
            set ci [lindex $row $i]
            for {set j 0} {$j < $k} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $ci * [lindex $row $j]}]
            }
            set m($i,$k) [expr {$m($i,$k) + $ci * $value}]
        }
    }

    # solve the normal equations by Gauss-Jordan elimination with pivoting
    for {set col 0} {$col < $k} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $k} {incr row} {
            if {abs($m($row,$col)) > abs($m($pivot,$col))} {
                set pivot $row
            }
        }
        if {abs($m($pivot,$col)) < 1e-30} {
            fail "least squares: the normal equations are singular"
        }
        for {set j 0} {$j <= $k} {incr j} {
            set swap $m($col,$j)
            set m($col,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set row 0} {$row < $k} {incr row} {
            if {$row == $col} continue
            set factor [expr {$m($row,$col) / $m($col,$col)}]
            for {set j $col} {$j <= $k} {incr j} {
                set m($row,$j) [expr {$m($row,$j) - $factor * $m($col,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $k} {incr i} {
        lappend result [expr {$m($i,$k) / $m($i,$i)}]
    }
    return $result
}

# read a wrdata file: columns "t v1 t v2 ...", keep time and each value column
proc measure::read_table {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set rows {}
    set width -1
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        foreach word $words {
            if {![finite $word]} {
                close $channel
                fail "$path: not a number: $word"
            }
        }
        if {$width < 0} {
            set width [llength $words]
        } elseif {[llength $words] != $width} {
            close $channel
            fail "$path: ragged line: $line"
        }
        set row [list [lindex $words 0]]
        foreach {time value} $words {
            lappend row $value
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 2} {
        fail "$path holds no waveform"
    }
    return $rows
}

# integrate v*cos and v*sin over [t1, t2] by the trapezoid rule; returns {amplitude phase_deg}
proc measure::iq {rows column freq t1 t2} {
    set twopi [expr {2.0 * acos(-1.0)}]
    set sum_i 0.0
    set sum_q 0.0
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $t1 || $t > $t2} continue
        set v [lindex $row $column]
        set ci [expr {$v * cos($twopi * $freq * $t)}]
        set cq [expr {$v * sin($twopi * $freq * $t)}]
        if {$previous ne ""} {
            lassign $previous tp ip qp
            set sum_i [expr {$sum_i + 0.5 * ($ci + $ip) * ($t - $tp)}]
            set sum_q [expr {$sum_q + 0.5 * ($cq + $qp) * ($t - $tp)}]
        }
        set previous [list $t $ci $cq]
    }
    if {$previous eq ""} {
        fail "no samples between $t1 and $t2"
    }
    set span [expr {$t2 - $t1}]
    set a [expr {2.0 * $sum_q / $span}]
    set b [expr {2.0 * $sum_i / $span}]
    # v = a*sin(wt) + b*cos(wt) = A*sin(wt + phase)
    list [expr {hypot($a, $b)}] [expr {atan2($b, $a) * 180.0 / acos(-1.0)}]
}

proc measure::wrap {degrees} {
    expr {$degrees - 360.0 * round($degrees / 360.0)}
}

# phase of column b against column a over the last whole cycles before t_end, each
# column read by the named measurement (iq or tone_fit)
proc measure::phase {rows column_a column_b freq cycles t_end {reader iq}} {
    set t1 [expr {$t_end - $cycles / double($freq)}]
    if {$t1 < [lindex $rows 0 0]} {
        fail "the waveform is shorter than $cycles cycles"
    }
    set a [lindex [$reader $rows $column_a $freq $t1 $t_end] 1]
    set b [lindex [$reader $rows $column_b $freq $t1 $t_end] 1]
    wrap [expr {$b - $a}]
}

# amplitude and phase of a tone on a drifting baseline: least squares over t1..t2 of
# a*sin(wt) + b*cos(wt) + c + d*(t - tm), so an offset that still settles does not
# pull the phase as it does in a plain correlation
proc measure::tone_fit {rows column freq t1 t2} {
    set w [expr {2.0 * acos(-1.0) * $freq}]
    set tm [expr {0.5 * ($t1 + $t2)}]
    set basis {}
    set values {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $t1 || $t > $t2} continue
        lappend basis [list [expr {sin($w * $t)}] [expr {cos($w * $t)}] 1.0 [expr {($t - $tm) / ($t2 - $t1)}]]
        lappend values [lindex $row $column]
    }
    if {[llength $values] < 8} {
        fail "only [llength $values] samples between $t1 and $t2"
    }
    if {[catch {least_squares $basis $values} coefficients]} {
        fail "the tone fit between $t1 and $t2 failed: $coefficients"
    }
    lassign $coefficients a b
    list [expr {hypot($a, $b)}] [expr {atan2($b, $a) * 180.0 / acos(-1.0)}]
}

# phase of column b against column a with each column's offset and drift fitted out
proc measure::phase_fit {rows column_a column_b freq cycles t_end} {
    phase $rows $column_a $column_b $freq $cycles $t_end tone_fit
}

# time from t_release until every later whole cycle stays within dB_limit and
# deg_limit of the mean of the last final_cycles; a cycle's end time counts
proc measure::settling {rows column freq t_release db_limit deg_limit final_cycles} {
    set period [expr {1.0 / $freq}]
    set t_last [lindex $rows end 0]
    set count [expr {int(floor(($t_last - $t_release) / $period + 1e-9))}]
    if {$count < $final_cycles + 1} {
        fail "only $count whole cycles after the release"
    }
    set cycles {}
    for {set k 0} {$k < $count} {incr k} {
        set t1 [expr {$t_release + $k * $period}]
        lappend cycles [list [expr {$t1 + $period}] {*}[iq $rows $column $freq $t1 [expr {$t1 + $period}]]]
    }
    set amp 0.0
    set x 0.0
    set y 0.0
    foreach cycle [lrange $cycles end-[expr {$final_cycles - 1}] end] {
        lassign $cycle t a p
        set amp [expr {$amp + $a / $final_cycles}]
        set x [expr {$x + cos($p * acos(-1.0) / 180.0)}]
        set y [expr {$y + sin($p * acos(-1.0) / 180.0)}]
    }
    set final_phase [expr {atan2($y, $x) * 180.0 / acos(-1.0)}]
    if {$amp <= 0} {
        fail "the final cycles have no amplitude"
    }
    set settled $t_release
    foreach cycle $cycles {
        lassign $cycle t a p
        set db [expr {$a > 0 ? abs(20.0 * log10($a / $amp)) : 1e9}]
        set deg [expr {abs([wrap [expr {$p - $final_phase}]])}]
        if {$db > $db_limit || $deg > $deg_limit} {
            set settled $t
        }
    }
    expr {$settled - $t_release}
}

# THD in percent of one vector from ngspice's fourier output, which gives it on
# the line after the vector's heading
proc measure::fourier_thd {text vector} {
    set found {}
    set lines [split $text "\n"]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        if {[regexp -nocase "^\\s*Fourier analysis for ${vector}:" [lindex $lines $k]]} {
            set next [lindex $lines [expr {$k + 1}]]
            if {![regexp -nocase {THD:\s*([^\s%]+)\s*%} $next -> value] || ![string is double -strict $value]} {
                fail "fourier heading without a THD figure: $next"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        fail "no fourier analysis of $vector in the log"
    }
    return $found
}

# the last "name = number" of a log
proc measure::logged {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq "" || ![finite $found]} {
        fail "the log prints no number for $name"
    }
    return $found
}
