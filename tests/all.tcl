# Unit test runner
#
# Runs every tests/*.test file in its own tclsh, prints its progress, and
# ends with the line 'N passed, N failed'. A failing test named in
# tests/known_misses is a listed miss: it is printed with its reason and
# counted apart, and does not fail the run. Any other failure, a file that
# crashes or a file whose summary cannot be read fails the run.

set here [file dirname [file normalize [info script]]]

# Read the listed misses
set misses [dict create]
set list_file [file join $here known_misses]
if {[file exists $list_file]} {
    set channel [open $list_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set name [lindex [split $line] 0]
        dict set misses $name [string trim [string range $line [string length $name] end]]
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout

    # Run the file apart, so one crash cannot hide the others
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    flush stdout

    # Read the tcltest summary line
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name: no tcltest summary (status $status)"
        incr failed
        continue
    }
    if {$skip > 0} {
        lappend broken "$name: $skip tests skipped, and no test may be skipped"
        incr failed $skip
    }
    incr passed $pass

    # Split the failures into listed misses and real failures
    foreach {match test} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[dict exists $misses $test]} {
            incr missed
            puts "listed miss: $test ([dict get $misses $test])"
        } else {
            incr failed
            lappend broken "$name: $test failed"
        }
    }
    set counted [llength [regexp -all -inline {==== \S+ FAILED} $output]]
    if {$counted != $fail} {
        lappend broken "$name: summary says $fail failed but $counted failures were printed"
        incr failed
    }
}

foreach line $broken {
    puts "FAILED $line"
}
if {$missed > 0} {
    puts "$missed listed misses (tests/known_misses), not counted as failures"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
