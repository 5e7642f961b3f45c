#!/usr/bin/env tclsh
# Line bench search check
#
# Takes a run folder of the line bench, which holds the run's header,
# extracted netlist and figures, and searches the supply at which the
# decision flop turns at the predicted 0.9 V frequency. Run it outside
# CI, once, for the report.

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here line.tcl]
source [file join $here decision.tcl]

namespace eval line_search {
    # Search 8 supplies a round, each round 8 times finer
    variable points_per_round 8
    variable rounds 3
    variable first_span_mv 40.0
}

# Print one progress line
proc line_search::say {message} {
    bench::say line_search $message
}

# Read a printed figure of a line bench run
proc line_search::figure {folder name} {
    set text [bench::read_text line_search [file join $folder command.log]]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![bench::is_number $value]} {
        line::fail "$folder/command.log prints no $name"
    }
    return $value
}

# Make one point of the search
proc line_search::point {folder supply mhz} {
    set period [expr {1000.0 / $mhz}]
    set first 100.0
    set read [expr {$first + $period + $period / 2 + 50}]
    return [dict create name [format v%.5f $supply] label "$supply V" supply $supply \
        names passed \
        values [dict create \
            models ".include \"[file join $folder header.spice]\"" \
            netlists ".include \"[file join $folder cells.spice]\"" \
            vsense "DC $supply" \
            clock [format "PULSE(0 1.2 %.3fn 1n 1n %.3fn %.3fn)" $first [expr {$period / 2 - 1}] $period] \
            initial "" \
            stop [format %.0fn [expr {$read + 10}]] \
            measures [format "meas tran passed find v(passed20) at=%.3fn" $read] \
            prints "print passed"]]
}

# Run the search
proc line_search::main {arguments} {
    variable points_per_round
    variable rounds
    variable first_span_mv
    if {[llength $arguments] < 1} {
        line::fail "usage: tclsh bench/line_search.tcl RUN_FOLDER \[--jobs N\]"
    }
    set folder [file normalize [lindex $arguments 0]]
    set options [bench::parse_arguments line_search [lrange $arguments 1 end]]
    set mhz [figure $folder predicted_f_090_mhz]
    set three_point [figure $folder setpoint_v]
    say "run $folder, $mhz MHz, three-point set point $three_point V"

    set spiceinit [bench::check_setup line_search ihp-sg13g2 $decision::template \
        [file join $folder cells.spice] "signoff run signoff/controller.toml --only spec"]
    set ::env(PDK) ihp-sg13g2
    set spec [dict create name decision measurements passed positive {} \
        deck decision::deck accept decision::accept retries $decision::retries]

    # Narrow the grid round by round
    set low [expr {$three_point - $first_span_mv / 2000.0}]
    set high [expr {$three_point + $first_span_mv / 2000.0}]
    for {set round 1} {$round <= $rounds} {incr round} {
        set step [expr {($high - $low) / ($points_per_round - 1)}]
        set points {}
        for {set index 0} {$index < $points_per_round} {incr index} {
            lappend points [point $folder [expr {$low + $index * $step}] $mhz]
        }
        lassign [bench::run_points $spec [file join $folder search round$round] $points \
            [dict get $options jobs] $spiceinit] results wall

        # Find the turn from charge to discharge
        set below {}
        set above {}
        foreach point $points {
            set supply [dict get $point supply]
            set passed [dict get $results [dict get $point name] results passed]
            if {$passed < 0.6} {
                set below $supply
            } elseif {$above eq ""} {
                set above $supply
            }
        }
        if {$below eq "" || $above eq "" || $above < $below} {
            line::fail "round $round found no single turn between [format %.4f $low] and [format %.4f $high] V"
        }
        say [format "round %d: charge at %.5f V, discharge at %.5f V (%.1f s)" \
            $round $below $above $wall]
        set low $below
        set high $above
    }
    set searched [expr {($low + $high) / 2.0}]
    say [format "searched set point %.5f V, three-point %.5f V, difference %.2f mV, within %.2f mV" \
        $searched $three_point [expr {($three_point - $searched) * 1000}] \
        [expr {($high - $low) * 500}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {line_search::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
