# Tests of the own layout rules
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rules]
set work [file join $root build tests rules]
set rules [file join $root layout rules.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]

# Draws each case description (one box a line: layer and corners in um) into NAME.gds with
# a top cell NAME. A line "cell none" writes a library without any cell.
set drawer {
import pathlib
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

target = pathlib.Path(sys.argv[1])
for source in sys.argv[2:]:
    name = pathlib.Path(source).stem
    layout = db.Layout()
    layout.dbu = 0.001
    lines = pathlib.Path(source).read_text().splitlines()
    rows = [(number, line, line.split("#")[0].split()) for number, line in enumerate(lines, 1)]
    rows = [row for row in rows if row[2]]
    if [words for number, line, words in rows] == [["cell", "none"]]:
        layout.write(str(target / f"{name}.gds"))
        print(f"drew {name}.gds without a cell")
        continue
    cell = layout.create_cell(name)
    for number, line, words in rows:
        if len(words) != 5 or words[0] not in LAYERS:
            sys.exit(f"{source}:{number}: cannot read '{line}'")
        left, bottom, right, top = (round(float(word) / layout.dbu) for word in words[1:])
        cell.shapes(layout.layer(*LAYERS[words[0]])).insert(db.Box(left, bottom, right, top))
    layout.write(str(target / f"{name}.gds"))
    print(f"drew {name}.gds")
}

# run rules.py, give back its exit status and output
proc run_rules {args} {
    set code [catch {exec $::python $::rules {*}$args 2>@1} output options]
    if {!$code} {
        return [list 0 $output]
    }
    set reason [dict get $options -errorcode]
    if {[lindex $reason 0] ne "CHILDSTATUS"} {
        error "rules.py did not run: $output"
    }
    return [list [lindex $reason 2] $output]
}

# read the count of a rule line, -1 when the line is missing
proc count_of {output rule cell} {
    set pattern "^[string map {. \\.} $rule] $cell: (\\d+) violations?\\M"
    if {[regexp -line $pattern $output -> count]} {
        return $count
    }
    return -1
}

# run one case, give back the exit status and the count of one or more rules
proc measure {name args} {
    lassign [run_rules [file join $::work $name.gds]] status output
    puts "$name: exit $status"
    set result [list $status]
    foreach rule $args {
        lappend result [count_of $output $rule $name]
    }
    return $result
}

# draw every case
puts "drawing cases into $work"
file delete -force $work
file mkdir $work
set descriptions [lsearch -all -inline -not [lsort [glob -directory $cases *.txt]] */garbled.txt]
set drawn [catch {exec $python -c $drawer $work {*}$descriptions 2>@1} output]
puts $output

test setup-python {PYTHON_EXE names a Python with the klayout module} -body {
    exec $python -c "import klayout.db"
} -result {}

test setup-drawn {every case description is drawn with KLayout} -body {
    list $drawn [file exists [file join $work m1-wide-gap-021.gds]]
} -result {0 1}

# Metal1
test m1-e-fail {a 0.21 um gap beside a 0.31 um Metal1 line fails M1.e} -body {
    measure m1-wide-gap-021 M1.e
} -result {1 1}

test m1-e-meet {a 0.22 um gap beside a 0.31 um Metal1 line passes} -body {
    measure m1-wide-gap-022 M1.e
} -result {0 0}

test m1-e-narrow {a 0.21 um gap beside a 0.29 um Metal1 line passes} -body {
    measure m1-narrow-gap-021 M1.e
} -result {0 0}

test m1-e-width-edge {a 0.21 um gap beside a line of exactly 0.30 um passes} -body {
    measure m1-width-030-gap-021 M1.e
} -result {0 0}

test m1-e-run-short {a 0.21 um gap beside a wide Metal1 line over a 0.9 um run passes} -body {
    measure m1-run-090 M1.e
} -result {0 0}

test m1-e-run-edge {a 0.21 um gap beside a wide Metal1 line over exactly 1.0 um passes} -body {
    measure m1-run-100 M1.e
} -result {0 0}

test m1-e-run-over {a 0.21 um gap beside a wide Metal1 line over 1.05 um fails} -body {
    measure m1-run-105 M1.e
} -result {1 1}

test m1-e-both-wide {a 0.21 um gap between two wide Metal1 lines fails} -body {
    measure m1-both-wide M1.e
} -result {1 1}

test m1-e-both-sides {gaps to a narrow and to a wide neighbour are two violations} -body {
    measure m1-both-sides M1.e
} -result {1 2}

test m1-f-fail {a 0.59 um gap beside a Metal1 line 10.1 um wide over 10.1 um fails M1.f only} -body {
    measure m1-far-gap-059 M1.f M1.e
} -result {1 1 0}

test m1-e-place {a violation is placed in um with its space} -body {
    lassign [run_rules [file join $work m1-wide-gap-021.gds]] status output
    regexp -line {^    at \(0\.310, 0\.000\) to \(0\.520, 5\.000\) um, space 0\.210 um$} $output
} -result 1

# Metal2 to Metal5
test m2-e-fail {a 0.23 um gap beside a 0.40 um Metal2 line fails M2.e} -body {
    measure m2-wide-gap-023 M2.e
} -result {1 1}

test m2-e-meet {a 0.24 um gap beside a 0.40 um Metal2 line passes} -body {
    measure m2-wide-gap-024 M2.e
} -result {0 0}

test m2-e-width-edge {a 0.23 um gap beside a Metal2 line of exactly 0.39 um passes} -body {
    measure m2-narrow-gap-023 M2.e
} -result {0 0}

test m2-e-run-short {a 0.23 um gap beside a wide Metal2 line over a 0.9 um run passes} -body {
    measure m2-run-090 M2.e
} -result {0 0}

test m345-e-fail {a 0.23 um gap beside a 0.40 um line fails on Metal3, Metal4 and Metal5} -body {
    measure m345-wide-gap-023 M3.e M4.e M5.e M2.e
} -result {1 1 1 1 0}

test m2-f-fail {a 0.59 um gap beside a Metal2 line 10.1 um wide over 10.1 um fails M2.f} -body {
    measure m2-far-gap-059 M2.f M2.e
} -result {1 1 0}

test m2-f-meet {a 0.60 um gap beside a Metal2 line 10.1 um wide over 10.1 um passes} -body {
    measure m2-far-gap-060 M2.f
} -result {0 0}

test m2-f-width-edge {a 0.59 um gap beside a Metal2 line of exactly 10.0 um passes} -body {
    measure m2-far-width-100 M2.f
} -result {0 0}

test m2-f-run-edge {a 0.59 um gap beside a wide Metal2 line over exactly 10.0 um passes} -body {
    measure m2-far-run-100 M2.f
} -result {0 0}

# TopMetal2
test tm2-fail {a 4.9 um gap beside a 5.1 um TopMetal2 line over 51 um fails TM2.bR} -body {
    measure tm2-wide-gap-49 TM2.bR
} -result {1 1}

test tm2-meet {a 5.0 um gap beside a 5.1 um TopMetal2 line over 51 um passes} -body {
    measure tm2-wide-gap-50 TM2.bR
} -result {0 0}

test tm2-run-edge {a 4.9 um gap beside a wide TopMetal2 line over exactly 50 um passes} -body {
    measure tm2-run-50 TM2.bR
} -result {0 0}

test tm2-width-edge {a 4.9 um gap beside a TopMetal2 line of exactly 5.0 um passes} -body {
    measure tm2-width-50 TM2.bR
} -result {0 0}

test tm2-inductor {a wide TopMetal2 turn under IND does not count as a wide line} -body {
    measure tm2-inductor TM2.bR
} -result {0 0}

# LU.b
test lu-meet {N+ Activ whose far end is 19.9 um from a ptap passes} -body {
    measure lu-tie-199 LU.b
} -result {0 0}

test lu-fail {N+ Activ whose far end is 20.2 um from a ptap fails} -body {
    measure lu-tie-202 LU.b
} -result {1 1}

test lu-fail-edge {N+ Activ whose far end is 20.05 um from a ptap fails} -body {
    measure lu-tie-2005 LU.b
} -result {1 1}

test lu-diagonal-meet {N+ Activ 19.94 um from a ptap corner on the diagonal passes} -body {
    measure lu-diagonal-1994 LU.b
} -result {0 0}

test lu-diagonal-fail {N+ Activ 20.22 um from a ptap corner on the diagonal fails} -body {
    measure lu-diagonal-2022 LU.b
} -result {1 1}

test lu-slant-meet {N+ Activ 19.90 um from a ptap corner at 27 degrees passes} -body {
    measure lu-slant-1990 LU.b
} -result {0 0}

test lu-slant-fail {N+ Activ 20.24 um from a ptap corner at 27 degrees fails} -body {
    measure lu-slant-2024 LU.b
} -result {1 1}

test lu-long-strip {an N+ strip that starts near a ptap and ends 29 um from it fails} -body {
    measure lu-long-strip LU.b
} -result {1 1}

test lu-tie-in-nwell {pSD Activ inside an NWell is no ptap} -body {
    measure lu-tie-in-nwell LU.b
} -result {1 1}

test lu-no-tie {N+ Activ without any ptap fails} -body {
    measure lu-no-tie LU.b
} -result {1 1}

test lu-no-nplus {a cell without N+ Activ outside a well passes and says so} -body {
    lassign [run_rules [file join $work lu-nplus-in-nwell.gds]] status output
    list $status [regexp -line {^LU\.b lu-nplus-in-nwell: 0 violations \(no N\+ Activ outside NWell\)$} $output]
} -result {0 1}

test every-rule {every rule is reported once for a cell} -body {
    lassign [run_rules [file join $work m1-wide-gap-022.gds]] status output
    llength [regexp -all -inline -line {^\S+ m1-wide-gap-022: \d+ violations?} $output]
} -result 12

# files that cannot be measured
test missing-gds {a missing GDS fails with exit 2} -body {
    lindex [run_rules [file join $work absent.gds]] 0
} -result 2

test garbled-gds {a text file fails with exit 2} -body {
    file copy -force [file join $cases garbled.txt] [file join $work garbled.gds]
    lindex [run_rules [file join $work garbled.gds]] 0
} -result 2

test truncated-gds {a GDS cut in half fails with exit 2} -body {
    set channel [open [file join $work m1-wide-gap-022.gds] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $work truncated.gds] wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    lindex [run_rules [file join $work truncated.gds]] 0
} -result 2

test empty-gds {an empty file fails with exit 2} -body {
    close [open [file join $work empty.gds] w]
    lindex [run_rules [file join $work empty.gds]] 0
} -result 2

test no-cell {a GDS without a top cell fails with exit 2} -body {
    lindex [run_rules [file join $work no-cell.gds]] 0
} -result 2

test empty-cell {a GDS whose top cell holds no shape fails with exit 2} -body {
    lindex [run_rules [file join $work empty-cell.gds]] 0
} -result 2

test no-arguments {a run without files fails with exit 2} -body {
    lindex [run_rules] 0
} -result 2

# several files
test files-missing {a missing file among good ones fails with exit 2 and the rest is measured} -body {
    lassign [run_rules [file join $work m1-wide-gap-022.gds] [file join $work absent.gds]] status output
    list $status [count_of $output M1.e m1-wide-gap-022]
} -result {2 0}

test files-violation {a violation in one of two files fails with exit 1} -body {
    lassign [run_rules [file join $work m2-wide-gap-024.gds] [file join $work lu-tie-202.gds]] status output
    list $status [count_of $output M2.e m2-wide-gap-024] [count_of $output LU.b lu-tie-202]
} -result {1 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
