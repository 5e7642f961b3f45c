#!/usr/bin/env tclsh
# Cycle and conduction check of the closed-loop runs
#
# Stands in for the goals on the closed-loop benches' own figures, which
# signoff's goals check cannot read (signoff/pending). Reads what each
# run of a sign-off folder printed, and fails where a window counted
# fewer whole cycles than its bench asks for, or where a switch's
# conduction loss in heavy lies more than 25% from the tool's.
#
# Usage: tclsh bench/cycle_check.tcl SIGNOFF_FOLDER

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] converter.tcl]

namespace eval cycle_check {
    # Bound the conduction errors in percent (design review, row 10)
    variable conduction_pct 25

    # Name each bench's cycle figures, as report prints them
    variable figures {
        regulate {regulate_cycles}
        heavy    {heavy_cycles}
        step     {step_cycles rise_cycles fall_cycles}
        reach    {reach_075_cycles reach_100_cycles}
    }
}

# Report an error and stop
proc cycle_check::fail {message} {
    bench::fail cycle_check $message
}

# Give each cycle figure of a bench with the whole cycles it asks for
proc cycle_check::wanted {bench} {
    variable figures
    set result {}
    set counts {}
    foreach run [dict get $converter::benches $bench] {
        lappend counts {*}[dict get $run cycles]
    }
    foreach name [dict get $figures $bench] count $counts {
        if {$name eq "" || $count eq ""} {
            fail "bench $bench names [llength [dict get $figures $bench]] cycle figures for [llength $counts] phases"
        }
        lappend result $name $count
    }
    return $result
}

# Read the figures that one run printed among its progress lines
#
# Keeps the lines of NAME = VALUE and fails on a missing file, a
# garbled value or a log without figures.
proc cycle_check::run_figures {path} {
    set found [dict create]
    foreach line [split [bench::read_text cycle_check $path] \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {![bench::is_number $value]} {
                fail "$path gives a garbled $name: $value"
            }
            dict set found $name $value
        }
    }
    if {[dict size $found] == 0} {
        fail "$path holds no figures"
    }
    return $found
}

# Judge one run's figures
#
# Returns the problems, empty when every window holds its cycles and
# both conduction errors lie within the bound.
proc cycle_check::judge {bench found} {
    variable conduction_pct
    set problems {}
    foreach {name count} [wanted $bench] {
        if {![dict exists $found $name]} {
            lappend problems "no figure $name"
        } elseif {[dict get $found $name] < $count} {
            lappend problems "$name is [dict get $found $name], fewer than $count"
        }
    }
    if {$bench eq "heavy"} {
        foreach name {conduction_p_error_pct conduction_n_error_pct} {
            if {![dict exists $found $name]} {
                lappend problems "no figure $name"
            } elseif {[dict get $found $name] > $conduction_pct} {
                lappend problems "$name is [dict get $found $name]%, past $conduction_pct%"
            }
        }
    }
    return $problems
}

# Check every bench at every corner of a sign-off folder
proc cycle_check::main {arguments} {
    variable figures
    if {[llength $arguments] != 1} {
        fail "usage: tclsh bench/cycle_check.tcl SIGNOFF_FOLDER"
    }
    set folder [lindex $arguments 0]
    set misses {}
    set count 0
    foreach bench [dict keys $figures] {
        foreach corner [dict keys $bench::corners] {
            set path [file join $folder spec $bench $corner command.log]
            set problems [judge $bench [run_figures $path]]
            incr count
            if {[llength $problems] > 0} {
                lappend misses "$bench at $corner: [join $problems {, }]"
                bench::say cycle_check "$bench at $corner: [join $problems {, }]"
            } else {
                bench::say cycle_check "$bench at $corner: every window holds its cycles"
            }
        }
    }
    if {[llength $misses] > 0} {
        fail "[llength $misses] of $count runs miss:\n[join $misses \n]"
    }
    bench::say cycle_check "all $count runs hold their cycles and conduction bounds"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cycle_check::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
