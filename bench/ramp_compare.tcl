#!/usr/bin/env tclsh
# Ramp comparator bench runner
#
# Runs bench/ramp_compare.sp at the six corners and three outputs, and
# checks the duties and the path skew from ramp crossing to pg.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval ramp_compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root bench ramp_compare.sp]
    variable cells {sample_dff ramp_compare modulator dead_time gate_driver power_switch}
    variable extracted {ramp_compare modulator dead_time gate_driver}

    # Set the converter's levels and the clocks, the ramp at each
    variable vg 1.2
    variable ramp_top [expr {1.2 / 1.1}]
    variable clocks_mhz {1 4}

    # Hold the skew under 1.5 ns (architecture, The converter)
    variable skew_limit_ns 1.5

    # List the points whose skew misses the limit, as design review
    # row 39 records them, every 1 MHz point and the hot corners at 4 MHz,
    # and 14 of the 18 rails at their own clocks
    #
    # A listed point still prints its skew and a miss line, and fails on
    # anything else. Every other point fails on its skew.
    variable skew_misses {
        tt_cold_v075_1mhz tt_cold_v090_1mhz tt_cold_v100_1mhz
        tt_hot_v075_1mhz tt_hot_v090_1mhz tt_hot_v100_1mhz tt_hot_v075_4mhz
        tt_hot_v090_4mhz tt_hot_v100_4mhz ss_cold_v075_1mhz
        ss_cold_v090_1mhz ss_cold_v100_1mhz ss_hot_v075_1mhz
        ss_hot_v090_1mhz ss_hot_v100_1mhz ss_hot_v075_4mhz ss_hot_v090_4mhz
        ss_hot_v100_4mhz ff_cold_v075_1mhz ff_cold_v090_1mhz
        ff_cold_v100_1mhz ff_hot_v075_1mhz ff_hot_v090_1mhz
        ff_hot_v100_1mhz ff_hot_v075_4mhz ff_hot_v090_4mhz ff_hot_v100_4mhz
        tt_cold_v075_rail tt_cold_v090_rail tt_hot_v075_rail tt_hot_v090_rail
        tt_hot_v100_rail ss_cold_v075_rail ss_hot_v075_rail ss_hot_v090_rail
        ss_hot_v100_rail ff_cold_v075_rail ff_cold_v090_rail ff_hot_v075_rail
        ff_hot_v090_rail ff_hot_v100_rail
    }

    # Allow the duties 0.05 from their targets, and the floor 0.10 to 0.25
    variable duty_tolerance 0.05
    variable floor_range {0.10 0.25}

    variable measurements {
        charge_rise charge_fall floor_rise floor_fall
        charge_cross_up charge_pg_rise charge_cross_down charge_pg_fall
        discharge_rise discharge_fall
        discharge_cross_up discharge_pg_rise discharge_cross_down discharge_pg_fall
        tap9 compare_current vsense_current
    }
    variable positive {charge_rise charge_fall floor_rise floor_fall discharge_rise discharge_fall tap9}
    variable columns {
        charge_duty %.3f charge_target %.3f discharge_duty %.3f discharge_target %.3f
        floor_duty %.3f tap_ratio %.4f compare_current_ua %.2f vsense_current_na %.2f
        charge_skew_ns %.3f discharge_skew_ns %.3f skew_miss %d
    }
    variable points {}
}

# Turn the measurements into duties, skews and currents
#
# A duty is the time from the output's rise to its fall over the ramp
# period. A skew is the delay from the ramp's upward crossing to pg
# rising (PMOS off) less the delay from its reset crossing to pg falling
# (PMOS on), so a positive skew lengthens the PMOS pulse.
proc ramp_compare::figures {values vsense period_ns} {
    variable vg
    foreach name {charge_rise charge_fall floor_rise floor_fall discharge_rise discharge_fall
            charge_cross_up charge_pg_rise charge_cross_down charge_pg_fall
            discharge_cross_up discharge_pg_rise discharge_cross_down discharge_pg_fall
            tap9 compare_current vsense_current} {
        if {![dict exists $values $name] || ![bench::is_number [dict get $values $name]]} {
            bench::fail ramp_compare "measurement $name is missing or not a number"
        }
        set $name [dict get $values $name]
    }
    set period [expr {$period_ns * 1e-9}]
    set figures [dict create \
        charge_duty [expr {($charge_fall - $charge_rise) / $period}] \
        charge_target [expr {1.1 * $vsense / $vg}] \
        discharge_duty [expr {($discharge_fall - $discharge_rise) / $period}] \
        discharge_target [expr {0.9 * $vsense / $vg}] \
        floor_duty [expr {($floor_fall - $floor_rise) / $period}] \
        balance [expr {$vsense / $vg}] \
        tap_ratio [expr {$tap9 / $vsense}] \
        compare_current_ua [expr {-$compare_current * 1e6}] \
        vsense_current_na [expr {-$vsense_current * 1e9}] \
        charge_skew_ns [expr {(($charge_pg_rise - $charge_cross_up)
            - ($charge_pg_fall - $charge_cross_down)) * 1e9}] \
        discharge_skew_ns [expr {(($discharge_pg_rise - $discharge_cross_up)
            - ($discharge_pg_fall - $discharge_cross_down)) * 1e9}]]
    return $figures
}

# Check the figures of one run, listing every problem
#
# The discharge duty must lie below the balance duty Vout / Vg and the
# charge duty above it, or the pulse train drives the wrong way.
proc ramp_compare::check {figures {listed 0}} {
    variable skew_limit_ns
    variable duty_tolerance
    variable floor_range
    set problems {}
    set misses {}
    foreach kind {charge discharge} {
        set skew [dict get $figures ${kind}_skew_ns]
        if {abs($skew) >= $skew_limit_ns} {
            set line [format "%s skew %.3f ns is not within %.1f ns" $kind $skew $skew_limit_ns]
            if {$listed} {
                lappend misses $line
            } else {
                lappend problems $line
            }
        }
        set error [expr {[dict get $figures ${kind}_duty] - [dict get $figures ${kind}_target]}]
        if {abs($error) > $duty_tolerance} {
            lappend problems [format "%s duty %.4f is %.4f from its target %.4f" $kind \
                [dict get $figures ${kind}_duty] $error [dict get $figures ${kind}_target]]
        }
    }
    set balance [dict get $figures balance]
    if {[dict get $figures discharge_duty] >= $balance} {
        lappend problems [format "discharge duty %.4f is not below the balance duty %.4f" \
            [dict get $figures discharge_duty] $balance]
    }
    if {[dict get $figures charge_duty] <= $balance} {
        lappend problems [format "charge duty %.4f is not above the balance duty %.4f" \
            [dict get $figures charge_duty] $balance]
    }
    lassign $floor_range low high
    set floor [dict get $figures floor_duty]
    if {$floor < $low || $floor > $high} {
        lappend problems [format "floor duty %.4f lies outside %.2f to %.2f" $floor $low $high]
    }
    if {[llength $problems] > 0} {
        bench::fail ramp_compare [join $problems \n]
    }

    # Report a listed miss, and a listed point that now meets the limit
    if {[llength $misses] > 0} {
        bench::say ramp_compare "listed miss: [join $misses {, }]"
    } elseif {$listed} {
        bench::say ramp_compare "a listed skew miss now meets the limit, take it off the list"
    }
    dict set figures skew_miss [expr {[llength $misses] > 0}]
    return $figures
}

# Judge one run
#
# A point at a rail's own clock is listed by its corner and rail, as
# CORNER_vNNN_rail, because the clock moves with the sizing.
proc ramp_compare::judge {point values} {
    variable skew_misses
    set fields [dict get $point fields]
    set name [dict get $point name]
    if {[dict exists $fields rail_tag]} {
        set name [dict get $point corner]_[dict get $fields rail_tag]_rail
    }
    set listed [expr {$name in $skew_misses}]
    return [check [figures $values [dict get $fields vsense] [dict get $fields period]] $listed]
}

# Make a corner's points at its own clocks
#
# Takes pairs of rail and clock in MHz, and measures each rail at its
# own clock, as the loop model takes it.
proc ramp_compare::clock_points {clocks} {
    set result {}
    foreach {rail mhz} $clocks {
        set tag [format v%03.0f [expr {$rail * 100}]]
        lappend result ${tag}_[format %.4f $mhz]mhz \
            [dict merge [point_fields $rail $mhz] [dict create rail_tag $tag]]
    }
    return $result
}

# Place the ramp, clock and decision of each point
#
# The decision turns to discharge 2.4 periods in, and the run ends 0.8
# periods after the first whole discharge period.
proc ramp_compare::point_fields {vsense mhz} {
    variable ramp_top
    set period [expr {1000.0 / $mhz}]
    set switch [expr {2.4 * $period}]
    return [dict create vsense $vsense period [format %.4f $period] \
        ramp_top [format %.6f $ramp_top] \
        ramp_rise [format %.4f [expr {$period - 1.001}]] \
        clock_high [format %.4f [expr {$period / 2.0 - 0.2}]] \
        switch [format %.4f $switch] switch_end [format %.4f [expr {$switch + 0.2}]] \
        discharge_from [format %.4f [expr {3.0 * $period}]] \
        stop [format %.4f [expr {4.8 * $period}]]]
}

# Make the points, three outputs at each clock
foreach mhz $ramp_compare::clocks_mhz {
    foreach {tag vsense} {v075 0.75 v090 0.90 v100 1.00} {
        dict set ramp_compare::points ${tag}_${mhz}mhz [ramp_compare::point_fields $vsense $mhz]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::block_main ramp_compare $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
