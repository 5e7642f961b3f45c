#!/usr/bin/env tclsh
# Loop model against the reference runs
#
# Reads the orbits that predict wrote and the span figures of the long
# closed-loop reference runs, and prints the comparison table of the
# loop model's report with every miss of its targets listed.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] converter.tcl]

namespace eval loop_compare {
    variable corners {tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

    # Hold the model within 10 mV on the mean and 20% on ripple and peak
    variable mean_mv 10.0
    variable share 0.20

    # Name each compared run: rail, load, span prefix and figure files
    #
    # A later file stands in for an earlier one whose span never
    # settled, such as the 35 us runs of reach at the 0.75 V clock.
    variable runs {
        regulate  0.9  10 regulate_span  {regulate_%s_main/figures.txt}
        heavy     0.9  20 heavy_span     {heavy_%s_main/figures.txt}
        reach_075 0.75 10 reach_075_span {reach_%s_main/figures.txt reach075_%s_long/figures2.txt}
        reach_100 1.0  10 reach_100_span {reach_%s_main/figures.txt}
    }
}

# Report an error and stop
proc loop_compare::fail {message} {
    error "loop_compare: $message"
}

# Read the orbit file into rows by corner, rail and load
proc loop_compare::read_orbits {path} {
    set lines [converter::data_lines loop_compare $path]
    set header [split [lindex $lines 0] ,]
    set needed {corner rail_v load_ma settled mean_v ripple_mv peak_ma cycle_least_us cycle_mean_us
        cycle_greatest_us}
    foreach column $needed {
        if {$column ni $header} {
            fail "$path has no $column column"
        }
    }
    set orbits [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "$path has a garbled line: $line"
        }
        set row [dict create]
        foreach column $needed {
            set value [lindex $fields [lsearch -exact $header $column]]
            if {$column ne "corner" && ![bench::is_number $value]} {
                fail "$path gives a garbled $column: $line"
            }
            dict set row $column $value
        }
        dict set orbits [list [dict get $row corner] [expr {double([dict get $row rail_v])}] \
            [expr {double([dict get $row load_ma])}]] $row
    }
    return $orbits
}

# Take a run's settled span figures from the first file that has them
#
# Returns the figures and the file, or an empty list when no file holds
# a settled span.
proc loop_compare::span {folder patterns corner prefix} {
    foreach pattern $patterns {
        set path [file join $folder [string map [list %s $corner] $pattern]]
        if {![file exists $path]} {
            continue
        }
        set figures [converter::read_figures $path]
        foreach key {settled mean_v ripple_mv peak_ma cycle_least_us cycle_mean_us cycle_greatest_us} {
            if {![dict exists $figures ${prefix}_$key]} {
                fail "$path has no ${prefix}_$key"
            }
        }
        if {[dict get $figures ${prefix}_settled] == 1} {
            return [list $figures $path]
        }
    }
    return {}
}

# Compare one orbit with one reference span
#
# Returns the differences, mean in mV and ripple and peak as shares of
# the reference, and the list of missed targets. A figure on its target
# meets it, within a rounding of 1e-9. An orbit whose onsets did not
# settle is a miss of its own, since its figures stand for no one cycle.
proc loop_compare::compare {orbit figures prefix} {
    variable mean_mv
    variable share
    set mean [expr {([dict get $orbit mean_v] - [dict get $figures ${prefix}_mean_v]) * 1000.0}]
    set result [dict create mean_mv $mean]
    set misses {}
    if {[dict exists $orbit settled] && [dict get $orbit settled] != 1} {
        lappend misses unsettled
    }
    if {abs($mean) > $mean_mv + 1e-9} {
        lappend misses mean
    }
    foreach {key column} {ripple ripple_mv peak peak_ma} {
        set reference [dict get $figures ${prefix}_$column]
        if {$reference <= 0} {
            fail "the reference ${prefix}_$column is not positive: $reference"
        }
        set difference [expr {[dict get $orbit $column] / $reference - 1.0}]
        dict set result $key $difference
        if {abs($difference) > $share + 1e-9} {
            lappend misses $key
        }
    }
    dict set result misses $misses
    return $result
}

# Print the table of every run and corner
proc loop_compare::main {arguments} {
    variable corners
    variable runs
    if {[llength $arguments] != 2} {
        fail "usage: tclsh bench/loop_compare.tcl ORBIT_CSV REFERENCE_FOLDER"
    }
    lassign $arguments orbit_file folder
    set orbits [read_orbits $orbit_file]
    puts "run,corner,model_mean_v,reference_mean_v,mean_mv,model_ripple_mv,reference_ripple_mv,ripple_pct,model_peak_ma,reference_peak_ma,peak_pct,model_cycles_us,reference_cycles_us,misses,reference"
    set misses {}
    foreach {name rail load prefix patterns} $runs {
        foreach corner $corners {
            set key [list $corner [expr {double($rail)}] [expr {double($load)}]]
            if {![dict exists $orbits $key]} {
                fail "$orbit_file has no orbit for $corner at $rail V and $load mA"
            }
            set orbit [dict get $orbits $key]
            set found [span $folder $patterns $corner $prefix]
            if {[llength $found] == 0} {
                puts "$name,$corner,,,,,,,,,,,no settled reference,"
                lappend misses "$name $corner has no settled reference span"
                continue
            }
            lassign $found figures path
            set result [compare $orbit $figures $prefix]
            set cycles [lmap column {cycle_least_us cycle_mean_us cycle_greatest_us} {
                format %.2f [dict get $orbit $column]
            }]
            set reference [lmap column {cycle_least_us cycle_mean_us cycle_greatest_us} {
                format %.2f [dict get $figures ${prefix}_$column]
            }]
            puts [join [list $name $corner [format %.5f [dict get $orbit mean_v]] \
                [format %.5f [dict get $figures ${prefix}_mean_v]] \
                [format %+.1f [dict get $result mean_mv]] \
                [format %.2f [dict get $orbit ripple_mv]] [format %.2f [dict get $figures ${prefix}_ripple_mv]] \
                [format %+.0f [expr {100.0 * [dict get $result ripple]}]] \
                [format %.1f [dict get $orbit peak_ma]] [format %.1f [dict get $figures ${prefix}_peak_ma]] \
                [format %+.0f [expr {100.0 * [dict get $result peak]}]] \
                [join $cycles /] [join $reference /] [join [dict get $result misses] " "] \
                [file tail [file dirname $path]]] ,]
            foreach miss [dict get $result misses] {
                lappend misses "$name $corner $miss"
            }
        }
    }
    puts stderr "loop_compare: [llength $misses] listed misses[expr {[llength $misses] ? ": [join $misses {, }]" : ""}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop_compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
