#!/usr/bin/env tclsh
# Start-up runs from 0 V
#
# Runs the converter deck of bench/converter.tcl on the schematic from
# 0 V, with no .ic and the inductor at 0 A, in one of the three modes,
# at one corner, in segments as the closed-loop benches run. These runs
# take hours of core time each, so they run outside CI and their table
# goes into doc/closed_loop.rst.
#
#   tclsh bench/startup.tcl --corner tt_cold --mode adaptive --stop 40

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] converter.tcl]

namespace eval startup {
    variable root $converter::root

    # Give the mode pins, pt_enable and adaptive, of each mode
    variable modes {
        bang     {0 0}
        always   {1 0}
        adaptive {1 1}
    }

    # Call the output steady once this many us of it hold the 2% band
    # about their own mean, with the means of the two halves this many
    # mV apart at most, and end the run there
    #
    # The band is 2% of the predicted output, so that an output that
    # stalls near 0 V becomes steady too.
    variable hold_us 20
    variable drift_mv 2.0

    # Count a steady output as the set point within this many mV of the
    # prediction, the limit of the vout row
    variable setpoint_mv 30.0
}

# Report an error and stop
proc startup::fail {message} {
    bench::fail startup $message
}

# Parse the command line
proc startup::options {arguments} {
    variable modes
    set usage "usage: tclsh bench/startup.tcl --corner CORNER --mode bang|always|adaptive --stop US \[--folder DIR\] \[--reuse\]"
    set options [dict create corner "" mode "" stop "" folder "" reuse 0]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "--reuse"} {
            dict set options reuse 1
            continue
        }
        set arguments [lassign $arguments value]
        switch -- $word {
            --corner - --mode - --stop - --folder {
                dict set options [string range $word 2 end] $value
            }
            default {
                fail "unknown argument $word\n$usage"
            }
        }
    }
    if {![dict exists $bench::corners [dict get $options corner]]} {
        fail "--corner takes one of [join [dict keys $bench::corners] {, }]\n$usage"
    }
    if {![dict exists $modes [dict get $options mode]]} {
        fail "--mode takes bang, always or adaptive\n$usage"
    }
    set stop [dict get $options stop]
    if {![bench::is_number $stop] || $stop <= 0} {
        fail "--stop needs a positive number of us, not '$stop'\n$usage"
    }
    return $options
}

# Judge the output so far
#
# Takes the band's half width in V. Returns an empty word while the run
# goes on, or the mean in V of the last hold_us once the output is
# steady there.
proc startup::steady {limit waves} {
    variable hold_us
    variable drift_mv
    set times [dict get $waves time]
    set end [lindex $times end]
    set start [expr {$end - $hold_us * 1e-6}]
    if {$start < [lindex $times 0]} {
        return ""
    }

    # Take the mean of each half and of the whole span
    set middle [expr {($start + $end) / 2.0}]
    set halves {}
    foreach {from to} [list $start $middle $middle $end] {
        set part [converter::slice $waves $from $to]
        lappend halves [expr {[converter::integral [dict get $part time] [dict get $part v(out)]] / ($to - $from)}]
    }
    set mean [expr {([lindex $halves 0] + [lindex $halves 1]) / 2.0}]

    # Hold the span inside the band and the halves together
    set span [dict get [converter::slice $waves $start $end] v(out)]
    if {abs([lindex $halves 1] - [lindex $halves 0]) * 1000.0 > $drift_mv
            || [tcl::mathfunc::max {*}$span] - $mean > $limit
            || $mean - [tcl::mathfunc::min {*}$span] > $limit} {
        return ""
    }
    return $mean
}

# Compute the start-up figures
#
# Settling is the time after which the output stays inside the band,
# 2% of the predicted output, about its final mean, the mean of the
# steady span at the run's end.
# A run that never became steady has no final mean and no settling
# time. A steady output farther than setpoint_mv from the predicted
# output is a false set point, or a stall below it.
proc startup::figures {waves target band} {
    variable setpoint_mv
    set times [dict get $waves time]
    set out [dict get $waves v(out)]
    set current [dict get $waves v(il)]
    set figures [dict create \
        peak_ma [expr {[tcl::mathfunc::max {*}$current] * 1000.0}] \
        least_ma [expr {[tcl::mathfunc::min {*}$current] * 1000.0}] \
        lx_max_v [tcl::mathfunc::max {*}[dict get $waves v(lx)]] \
        lx_min_v [tcl::mathfunc::min {*}[dict get $waves v(lx)]] \
        end_us [expr {[lindex $times end] * 1e6}] \
        final_v "" settle_us "" state running]

    # Find the final mean, then the last time outside the band about it
    set limit [expr {$target * $band}]
    set final [steady $limit $waves]
    if {$final eq ""} {
        return $figures
    }
    set settled ""
    foreach time $times value $out {
        if {abs($value - $final) > $limit} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    set error_mv [expr {($final - $target) * 1000.0}]
    dict set figures final_v $final
    dict set figures settle_us [expr {$settled * 1e6}]
    dict set figures state [expr {abs($error_mv) <= $setpoint_mv ? "settled" : "elsewhere"}]
    return $figures
}

# Run one start-up
proc startup::main {arguments} {
    variable root
    variable modes
    set options [options $arguments]
    set corner [dict get $options corner]
    set mode [dict get $options mode]
    set folder [dict get $options folder]
    if {$folder eq ""} {
        set folder [file join $root build startup ${mode}_$corner]
    }
    set folder [file normalize $folder]
    if {![dict get $options reuse]} {
        file delete -force $folder
    }
    file mkdir $folder

    # Write the corner's models and the schematic netlists
    converter::standalone [dict create corner $corner folder $folder]
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $spiceinit [file join $folder .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set prediction [converter::prediction [file join $root build predict predict.csv] $corner]

    # Run from 0 V in segments
    lassign [dict get $modes $mode] pt_enable adaptive
    set run [dict create name startup rail 0.9 load 10 settle 0 \
        window [dict get $options stop] start_scale 0 from_zero 1 \
        pt_enable $pt_enable adaptive $adaptive]
    set pulses [converter::pulses [file join $root build sizing.tcl]]
    set plan [converter::plan $run $prediction 1.2 $pulses]
    set stop [dict get $plan stop]
    set settings [dict create vg 1.2 step $converter::step_ns method gear \
        reltol $converter::reltol pulses $pulses \
        until [list startup::steady [expr {[dict get $prediction vout_090_v] * $converter::band}]]]
    bench::say startup "$mode at $corner, [dict get $prediction f_090_mhz] MHz, [expr {$stop / 1000.0}] us, in $folder"
    if {[dict get $options reuse]} {

        # Judge the kept segments, however far they reach
        lassign [converter::reuse $folder [file join $folder startup_segments.txt] 0.0] \
            waves seconds stops segments
    } else {
        lassign [converter::simulate $folder startup $run $prediction $plan \
            ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" $settings] \
            waves seconds stops segments
    }
    set figures [startup::figures $waves [dict get $prediction vout_090_v] $converter::band]

    # Print one row
    set settle [dict get $figures settle_us]
    set final [dict get $figures final_v]
    puts [format "%-8s %-8s %-9s %7.1f %9s %8s %7.1f %7.1f %6.3f %6.3f %6.1f %2d" $mode $corner \
        [dict get $figures state] [dict get $figures end_us] \
        [expr {$settle eq "" ? "none" : [format %.2f $settle]}] \
        [expr {$final eq "" ? "none" : [format %.4f $final]}] \
        [dict get $figures peak_ma] [dict get $figures least_ma] \
        [dict get $figures lx_max_v] [dict get $figures lx_min_v] \
        [expr {$seconds / [dict get $figures end_us]}] [llength $stops]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
