#!/usr/bin/env tclsh
# Dead time bench runner
#
# Runs bench/dead_time.sp at the six corners and fails on any overlap
# of the switches' conduction.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval dead_time {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root bench dead_time.sp]
    variable cells {dead_time gate_driver power_switch}
    variable extracted {dead_time gate_driver}

    # Read four edges of each kind, after the first period
    variable edges {2 3 4 5}

    # Count a switch as conducting past 0.3 V of gate drive
    variable vdrv 1.2
    variable onset 0.3

    variable positive {}
    variable columns {
        off_to_on_ns %.3f on_to_off_ns %.3f
        off_to_on_onset_ns %.3f on_to_off_onset_ns %.3f
    }
    variable points {}
}

# Write the measurements of the deck
#
# A dead time of kind off_to_on runs from the PMOS turning off to the
# NMOS turning on, and on_to_off from the NMOS turning off to the PMOS
# turning on. Each is read at the 50% crossings and at the onsets.
proc dead_time::deck_fields {} {
    variable edges
    variable vdrv
    variable onset
    set half [expr {$vdrv / 2.0}]
    set pmos_onset [expr {$vdrv - $onset}]
    set measures {}
    set names {}
    foreach edge $edges {
        foreach {name from trigger target} [list \
                off_to_on_$edge half "v(pg) val=$half rise=$edge" "v(ng) val=$half rise=$edge" \
                on_to_off_$edge half "v(ng) val=$half fall=$edge" "v(pg) val=$half fall=$edge" \
                off_to_on_onset_$edge onset "v(pg) val=$pmos_onset rise=$edge" "v(ng) val=$onset rise=$edge" \
                on_to_off_onset_$edge onset "v(ng) val=$onset fall=$edge" "v(pg) val=$pmos_onset fall=$edge"] {
            lappend measures "meas tran $name trig $trigger targ $target"
            lappend names $name
        }
    }
    return [list $names [dict create measures [join $measures \n] \
        prints [join [lmap name $names {format "print %s" $name}] \n]]]
}

# Take the shortest dead time of each kind, and fail on any overlap
#
# A dead time of zero or less means both switches conduct at once.
proc dead_time::shortest {values edges} {
    set figures [dict create]
    set problems {}
    foreach kind {off_to_on on_to_off off_to_on_onset on_to_off_onset} {
        set least {}
        foreach edge $edges {
            set key ${kind}_$edge
            if {![dict exists $values $key] || ![bench::is_number [dict get $values $key]]} {
                bench::fail dead_time "measurement $key is missing or not a number"
            }
            set value [expr {[dict get $values $key] * 1e9}]
            if {$least eq "" || $value < $least} {
                set least $value
            }
            if {$value <= 0} {
                lappend problems [format "%s at edge %d is %.3f ns, the switches overlap" $kind $edge $value]
            }
        }
        dict set figures ${kind}_ns $least
    }
    if {[llength $problems] > 0} {
        bench::fail dead_time [join $problems \n]
    }
    return $figures
}

# Judge one run
proc dead_time::judge {point values} {
    variable edges
    return [shortest $values $edges]
}

# Give the fields of one clock, hs run past the fifth period
proc dead_time::point_fields {fields mhz} {
    set period [expr {1000.0 / $mhz}]
    return [dict merge $fields [dict create \
        period [format %.4f $period] high [format %.4f [expr {0.75 * $period - 0.2}]] \
        stop [format %.4f [expr {10.0 + 5.1 * $period}]]]]
}

# Make a corner's points at its own clocks, as the loop model takes them
proc dead_time::clock_points {clocks} {
    variable fields
    set result {}
    foreach {rail mhz} $clocks {
        lappend result [format %.4f $mhz]mhz [point_fields $fields $mhz]
    }
    return $result
}

# Run hs at the 1 and 4 MHz clocks
lassign [dead_time::deck_fields] dead_time::measurements dead_time::fields
set dead_time::points {}
foreach mhz {1 4} {
    lappend dead_time::points ${mhz}mhz [dead_time::point_fields $dead_time::fields $mhz]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::block_main dead_time $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
