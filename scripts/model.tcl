#!/usr/bin/env tclsh
# Model agreement bench

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable codes {0 1 2 3 4 5 6 7}
    variable boltzmann_over_q 8.617333262e-5
    variable pi [expr {acos(-1.0)}]
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

# read "name = number" lines; a later value of a name wins
proc model::figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

interp alias {} model::figure {} measure::figure

# lines of an ngspice log that void a run
proc model::log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|\merror:|aborted|timestep too small|no such vector|failed!|cannot open} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc model::thermal_voltage {celsius} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($celsius + 273.15)}]
}

# f0 of the ideal cell, 2*IB/(2*pi*VT*C)
proc model::f0_ideal {ib celsius c} {
    variable pi
    if {$ib <= 0 || $c <= 0} {
        error "IB and C must be positive"
    }
    return [expr {2.0 * $ib / (2.0 * $pi * [thermal_voltage $celsius] * $c)}]
}

# percent error of the model against the transistors at each code, and the worst
proc model::agreement {model_f0 cell_f0} {
    if {[llength $model_f0] != [llength $cell_f0] || [llength $model_f0] == 0} {
        error "model and cell give [llength $model_f0] and [llength $cell_f0] codes"
    }
    set errors {}
    set worst 0.0
    foreach m $model_f0 c $cell_f0 {
        if {$c <= 0 || $m <= 0} {
            error "f0 must be positive: model $m, cell $c"
        }
        set err [expr {100.0 * ($m / $c - 1.0)}]
        lappend errors $err
        if {abs($err) > abs($worst)} {
            set worst $err
        }
    }
    return [list $errors [expr {abs($worst)}]]
}

# run one ngspice deck in the run folder and return its figures
proc model::simulate {dir name body} {
    global env
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel "model bench: $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $body
    puts $channel ".end"
    close $channel

    puts "model: running $name"
    set status [catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set text [measure::read_text $log]
    if {$status} {
        fail "ngspice failed on $name ($message); see $log"
    }
    set errors [log_errors $text]
    if {[llength $errors] > 0} {
        fail "$name: [lindex $errors 0]; see $log"
    }
    return [figures $text]
}

proc model::spiceinit {dir root} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $name.osdi]
        if {![file exists $path]} {
            fail "no $path"
        }
        puts $channel "osdi $path"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath $root )"
    close $channel
}

proc model::main {} {
    global env
    variable codes
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; run the bench through signoff"
        }
    }
    set root [pwd]
    set dir $env(SIGNOFF_DIR)
    file mkdir $dir
    spiceinit $dir $root
    set benches [file join $root benches]

    # simulate the blocks
    set blocks [simulate $dir blocks ".include [file join $benches model_blocks.inc]"]
    if {[catch {
        set celsius [figure $blocks temp_c]
        set c [figure $blocks c_f]
        if {[figure $blocks block_failures] != 0} {
            error "the conveyor's x solve failed at [figure $blocks block_failures] codes"
        }
        foreach k $codes {
            foreach name {ib_a alpha beta rx_ratio rp_ohm cp_f zpole_hz ypole_hz} {
                dict set params ${name}_$k [figure $blocks ${name}_$k]
            }
        }
    } message]} {
        fail "blocks: $message"
    }

    # simulate the op-amp's lag at each code's f0
    set body ".include [file join $benches model_opamp.inc]\n.control\nset noaskquit\n"
    foreach k $codes {
        set ib [dict get $params ib_a_$k]
        set f0 [f0_ideal $ib $celsius $c]
        append body "alterparam ib = $ib\nreset\nop\nac lin 1 $f0 $f0\n"
        append body "let h = (v(outp)-v(outn))/(v(inp)-v(inn))\n"
        append body "let href = (v(refp)-v(refn))/(v(inp)-v(inn))\n"
        append body "let lag = 180/pi*cph(href/h)\necho lag_deg_$k = \$&lag\ndestroy all\n"
    }
    append body ".endc"
    set opamp [simulate $dir opamp $body]
    if {[catch {
        foreach k $codes {
            dict set params lag_deg_$k [figure $opamp lag_deg_$k]
        }
    } message]} {
        fail "opamp: $message"
    }

    # write the model's parameters
    set path [file join $dir model.params]
    set channel [open $path w]
    puts $channel "# palm_phase_model parameters at $env(SIGNOFF_CORNER), written by scripts/model.tcl from block simulations"
    puts $channel "temp_c $celsius"
    puts $channel "vdd_v [figure $blocks vdd_v]"
    puts $channel "iref_a 2e-6"
    puts $channel "c_f $c"
    dict for {name value} $params {
        puts $channel "$name $value"
    }
    close $channel

    # run the model at the eight codes
    puts "model: running the model in Icarus"
    set vvp [file join $dir tb_f0.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model palm_phase.sv] [file join $root model tb_f0.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $vvp +params=$path 2>@1} text]} {
        fail "vvp: $text"
    }
    set channel [open [file join $dir model.log] w]
    puts $channel $text
    close $channel
    set modeled [figures $text]

    # simulate the whole cell at the eight codes
    set cell [simulate $dir cell ".include [file join $benches model_cell.inc]"]

    # compare
    if {[catch {
        set model_f0 {}
        set cell_f0 {}
        foreach k $codes {
            lappend model_f0 [figure $modeled f0_hz_$k]
            lappend cell_f0 [figure $cell cell_f0_hz_$k]
        }
        lassign [agreement $model_f0 $cell_f0] errors worst
    } message]} {
        fail "compare: $message"
    }
    foreach k $codes m $model_f0 x $cell_f0 e $errors {
        puts [format "code %d: model %.5g Hz, cell %.5g Hz, error %+.3f%%" $k $m $x $e]
        puts [format "f0_err_pct_code%d = %.4f" $k $e]
    }
    puts [format "f0_err_pct = %.4f" $worst]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    model::main
}
