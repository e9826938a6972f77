#!/usr/bin/env tclsh
# Gain-error terms of the all-pass

# usage: tclsh scripts/errterms.tcl FIGURES...
# Each file holds lines "name = number" as the benches print them. The conveyor's
# alpha, beta, R'x, Rp and Cp come from the cccii bench, C from the f0 bench;
# f0_ratio, gain_lf_db and gain_hf_db from the whole cell, where present, are
# printed beside the prediction.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "errterms: $message"
    exit 1
}

# read every "name = number" line; a later value of a name wins
proc read_figures {paths} {
    set figures [dict create]
    foreach path $paths {
        if {[catch {measure::read_text $path} text]} {
            fail "cannot read $path"
        }
        foreach line [split $text "\n"] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
                dict set figures [string tolower $name] $value
            }
        }
    }
    return $figures
}

proc figure {figures name} {
    if {[catch {measure::figure $figures $name} value]} {
        fail $value
    }
    return $value
}

# Eq. (10), (13) and (15) of the reference paper, Section 3. Eq. (15) gives the
# -90 degree point against 1/(C*R'x); the factor Rx/R'x refers it to the ideal
# 1/(C*Rx) that the f0 row uses.
proc error_terms {alpha beta rx_ratio rx rp cp c} {
    if {$alpha <= 0 || $rp <= 0 || $c <= 0 || $rx_ratio <= 0} {
        fail "alpha, Rp, C and R'x/Rx must be positive"
    }
    set lfg [expr {$beta - $rx / ($alpha * $rp)}]
    set hfg [expr {1.0 + $cp / $c}]
    set err [expr {sqrt((pow($beta - 1.0 - $rx / ($alpha * $rp), 2) + pow($cp / $c, 2)) / 2.0)}]
    if {$lfg <= 0} {
        fail "low-frequency gain $lfg is not positive"
    }
    set shift [expr {$alpha * sqrt($lfg / $hfg)}]
    set ratio [expr {$shift / $rx_ratio}]
    return [dict create lfg $lfg hfg $hfg err $err shift $shift f0_ratio $ratio]
}

proc main {paths} {
    if {[llength $paths] == 0} {
        fail "usage: errterms.tcl FIGURES..."
    }
    set figures [read_figures $paths]
    set alpha [figure $figures cccii_alpha]
    set beta [figure $figures cccii_beta]
    set rx [figure $figures cccii_rx_ohm]
    set rx_ratio [figure $figures cccii_rx_ratio]
    set rp [figure $figures cccii_rp_ohm]
    set cp [expr {[figure $figures cccii_cp_ff] * 1e-15}]
    set c [expr {[figure $figures c_pf] * 1e-12}]
    set terms [error_terms $alpha $beta $rx_ratio $rx $rp $cp $c]

    puts [format "%-24s %12s %12s" term predicted measured]
    set rows {
        lfg      gain_lf_db  db
        hfg      gain_hf_db  db
        err      {}          {}
        shift    {}          {}
        f0_ratio f0_ratio    {}
    }
    foreach {term measured unit} $rows {
        set predicted [dict get $terms $term]
        set shown -
        if {$measured ne "" && [dict exists $figures $measured]} {
            set shown [figure $figures $measured]
            if {$unit eq "db"} {
                set shown [expr {pow(10.0, $shown / 20.0)}]
            }
            set shown [format %.4f $shown]
        }
        puts [format "%-24s %12.4f %12s" $term $predicted $shown]
    }

    # share of each term in the f0 deficit, in percent of the ideal f0
    set shares [list \
        "alpha" [expr {100.0 * (1.0 - $alpha)}] \
        "R'x over Rx" [expr {100.0 * (1.0 - 1.0 / $rx_ratio)}] \
        "gain terms" [expr {100.0 * (1.0 - [dict get $terms shift] / $alpha)}]]
    if {[dict exists $figures f0_ratio]} {
        set measured [figure $figures f0_ratio]
        lappend shares "rest of the cell" [expr {100.0 * ([dict get $terms f0_ratio] - $measured) / [dict get $terms f0_ratio]}]
    }
    puts [format "%-24s %12s" "f0 deficit" "percent"]
    foreach {term share} $shares {
        puts [format "%-24s %12.2f" $term $share]
    }
}

if {[info script] eq $::argv0} {
    main $::argv
}
