#!/usr/bin/env tclsh
# Runs every tests/*.test file

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    puts "running [file tail $path]"
    set code [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary, counted as failed"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $path]: $skip skipped, counted as failed"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$code && $fail == 0} {
        puts "[file tail $path]: exit code without a failed test, counted as failed"
        incr failed
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
