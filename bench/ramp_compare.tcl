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

    # Set the converter's levels and the ramp period
    variable vg 1.2
    variable ramp_top [expr {1.2 / 1.1}]
    variable period_ns 62.5

    # Hold the skew under 1.5 ns (architecture, The converter)
    variable skew_limit_ns 1.5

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
        charge_skew_ns %.3f discharge_skew_ns %.3f
    }
    variable points {
        v075 {vsense 0.75}
        v090 {vsense 0.90}
        v100 {vsense 1.00}
    }
}

# Turn the measurements into duties, skews and currents
#
# A duty is the time from the output's rise to its fall over the ramp
# period. A skew is the delay from the ramp's upward crossing to pg
# rising (PMOS off) less the delay from its reset crossing to pg falling
# (PMOS on), so a positive skew lengthens the PMOS pulse.
proc ramp_compare::figures {values vsense} {
    variable vg
    variable period_ns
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
proc ramp_compare::check {figures} {
    variable skew_limit_ns
    variable duty_tolerance
    variable floor_range
    set problems {}
    foreach kind {charge discharge} {
        set skew [dict get $figures ${kind}_skew_ns]
        if {abs($skew) >= $skew_limit_ns} {
            lappend problems [format "%s skew %.3f ns is not within %.1f ns" $kind $skew $skew_limit_ns]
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
    return $figures
}

# Judge one run
proc ramp_compare::judge {point values} {
    set vsense [dict get $ramp_compare::points [dict get $point suffix] vsense]
    return [check [figures $values $vsense]]
}

# Fill in the ramp's top at every point
set ramp_compare::points [dict map {suffix fields} $ramp_compare::points {
    dict set fields ramp_top [format %.6f $ramp_compare::ramp_top]
}]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::block_main ramp_compare $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
