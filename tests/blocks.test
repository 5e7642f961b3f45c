# Block bench tests
#
# Tests the block runners' own figures and checks: the window's and the
# modulator's truth tables, the ramp comparators' duties and skews, and
# the shortest dead time. Each check gets a case just past its limit,
# unequal values in both orders where it picks the least, and a missing
# or garbled input. No simulation runs.
#
# Usage: tclsh tests/blocks.test

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Load the runners without running them
foreach runner {window modulator ramp_compare dead_time} {
    source [file join $root bench $runner.tcl]
}

# Check the window's table

test window-steady-patterns {steady is high exactly where adjacent taps differ} -body {
    lmap pattern {0 1 3 7 15 8 5 14} {window::expected $pattern}
} -result {0 1 1 1 0 1 1 1}

test window-pattern-out-of-range {a pattern past 15 fails} -body {
    window::expected 16
} -returnCodes error -match glob -result "*pattern must be 0 to 15, not 16*"

test window-decode-undecided {a level just inside the undecided band fails} -body {
    bench::decode_level window 1.079 1.2
} -returnCodes error -match glob -result "*undecided*"

test window-decode-just-high {a level just above 90% of vdd reads 1} -body {
    bench::decode_level window 1.081 1.2
} -result 1

test window-decode-just-low {a level just below 10% of vdd reads 0} -body {
    bench::decode_level window 0.119 1.2
} -result 0

test window-decode-just-above-low {a level just above 10% of vdd is undecided} -body {
    bench::decode_level window 0.121 1.2
} -returnCodes error -match glob -result "*undecided*"

test window-decode-garbled {a level that is not a number fails} -body {
    bench::decode_level window 1.2x 1.2
} -returnCodes error -match glob -result "*not a number*"

test window-judge-wrong-pattern {a wrong steady fails and names the pattern} -body {
    set values [dict create]
    for {set index 0} {$index < 16} {incr index} {
        dict set values steady_$index [expr {[window::expected $index] * 1.2}]
    }
    dict set values steady_5 0.0
    window::judge {} $values
} -returnCodes error -match glob -result "*pattern 5 reads 0*"

# Check the modulator's table

test modulator-modes {each mode picks its command} -body {
    list \
        [modulator::expected 0 1 0 0 0 0 0 0 0] \
        [modulator::expected 0 1 0 1 1 1 1 1 1] \
        [modulator::expected 0 1 1 0 0 0 1 0 0] \
        [modulator::expected 0 1 1 0 0 1 1 0 0] \
        [modulator::expected 0 1 1 0 0 1 0 1 0] \
        [modulator::expected 0 1 1 1 0 0 0 0 0] \
        [modulator::expected 0 1 1 1 1 0 0 0 0]
} -result {1 0 1 0 1 1 0}

test modulator-soft-path {the soft path runs charge or floor in every mode} -body {
    list \
        [modulator::expected 1 1 0 0 0 1 0 1 0] \
        [modulator::expected 1 1 0 0 0 1 0 1 1] \
        [modulator::expected 1 1 1 1 1 0 1 0 0] \
        [modulator::expected 1 1 1 0 1 1 0 0 0]
} -result {0 1 1 0}

test modulator-soft-entry {a sample that misses tap 12 runs the soft path before the flop is set} -body {
    list \
        [modulator::expected 0 0 0 0 0 0 0 0 0] \
        [modulator::expected 0 0 0 0 0 1 0 0 1] \
        [modulator::expected 0 0 1 1 1 1 1 0 0] \
        [modulator::expected 0 0 1 0 1 0 0 1 0]
} -result {0 1 1 0}

test modulator-soft-flop {tap 12 not reached sets the flop, tap 18 reached clears it} -body {
    list \
        [modulator::soft_next 0 0 0] [modulator::soft_next 1 0 0] \
        [modulator::soft_next 1 1 0] [modulator::soft_next 0 1 0] \
        [modulator::soft_next 1 1 1] [modulator::soft_next 0 1 1]
} -result {1 1 1 0 0 0}

test modulator-garbled-input {an input that is not 0 or 1 fails} -body {
    modulator::expected 0 1 1 0 0 2 0 0 0
} -returnCodes error -match glob -result "*passed20 must be 0 or 1, not 2*"

test modulator-plan-reads {each plan reads 275 steps and covers both soft states} -body {
    set counts {}
    foreach woke {0 1} {
        set steps [modulator::plan $woke]
        set read [lmap step $steps {expr {[dict get $step read] ? [dict get $step soft] : [continue]}}]
        lappend counts [llength $read] [lindex $read 0] [llength [lsearch -all $read 1]]
    }
    set counts
} -result {275 0 129 275 1 130}

# Build a set of ramp comparator measurements around a good run
#
# At 0.9 V the charge pulse lasts 0.825 of 62.5 ns and the discharge
# pulse 0.675, both skews are 0.2 ns and the floor duty is 0.15.
proc ramp_values {args} {
    set values [dict create \
        charge_rise 1.0e-9 charge_fall [expr {1.0e-9 + 0.825 * 62.5e-9}] \
        floor_rise 1.0e-9 floor_fall [expr {1.0e-9 + 0.15 * 62.5e-9}] \
        charge_cross_up 100e-9 charge_pg_rise 103.2e-9 \
        charge_cross_down 110e-9 charge_pg_fall 113e-9 \
        discharge_rise 1.0e-9 discharge_fall [expr {1.0e-9 + 0.675 * 62.5e-9}] \
        discharge_cross_up 200e-9 discharge_pg_rise 203.2e-9 \
        discharge_cross_down 210e-9 discharge_pg_fall 213e-9 \
        tap9 0.7364 compare_current -20e-6 vsense_current -3e-9]
    return [dict merge $values $args]
}

# Check the ramp comparators' figures

test ramp-figures-hand {duties, skews and currents of a hand-made run} -body {
    set figures [ramp_compare::figures [ramp_values] 0.9 62.5]
    lmap name {charge_duty charge_target discharge_duty discharge_target floor_duty
            tap_ratio compare_current_ua vsense_current_na charge_skew_ns discharge_skew_ns} {
        format %.4f [dict get $figures $name]
    }
} -result {0.8250 0.8250 0.6750 0.6750 0.1500 0.8182 20.0000 3.0000 0.2000 0.2000}

test ramp-skew-sense {a late off edge raises the skew, a late on edge lowers it} -body {
    set late_off [ramp_compare::figures [ramp_values charge_pg_rise 104e-9] 0.9 62.5]
    set late_on [ramp_compare::figures [ramp_values charge_pg_fall 114e-9] 0.9 62.5]
    list [format %.2f [dict get $late_off charge_skew_ns]] [format %.2f [dict get $late_on charge_skew_ns]]
} -result {1.00 -0.80}

test ramp-skew-just-inside {a skew of 1.49 ns passes} -body {
    format %.3f [dict get [ramp_compare::check [ramp_compare::figures \
        [ramp_values charge_pg_rise [expr {103e-9 + 1.49e-9}]] 0.9 62.5]] charge_skew_ns]
} -result 1.490

test ramp-skew-just-past {a skew of 1.51 ns fails} -body {
    ramp_compare::check [ramp_compare::figures [ramp_values charge_pg_rise [expr {103e-9 + 1.51e-9}]] 0.9 62.5]
} -returnCodes error -match glob -result "*charge skew 1.510 ns is not within 1.5 ns*"

test ramp-negative-skew-just-past {a skew of -1.51 ns fails} -body {
    ramp_compare::check [ramp_compare::figures [ramp_values discharge_pg_fall [expr {213e-9 + 1.71e-9}]] 0.9 62.5]
} -returnCodes error -match glob -result "*discharge skew -1.510 ns is not within 1.5 ns*"

test ramp-duty-just-past {a charge duty 0.051 from its target fails} -body {
    ramp_compare::check [ramp_compare::figures \
        [ramp_values charge_fall [expr {1.0e-9 + 0.876 * 62.5e-9}]] 0.9 62.5]
} -returnCodes error -match glob -result "*charge duty 0.8760 is 0.0510 from its target*"

test ramp-duty-just-inside {a charge duty 0.049 from its target passes} -body {
    format %.3f [dict get [ramp_compare::check [ramp_compare::figures \
        [ramp_values charge_fall [expr {1.0e-9 + 0.874 * 62.5e-9}]] 0.9 62.5]] charge_duty]
} -result 0.874

test ramp-discharge-above-balance {a discharge duty just above the balance duty fails} -body {
    ramp_compare::check [ramp_compare::figures \
        [ramp_values discharge_fall [expr {1.0e-9 + 0.751 * 62.5e-9}]] 0.9 62.5]
} -returnCodes error -match glob -result "*discharge duty 0.7510 is not below the balance duty 0.7500*"

test ramp-floor-just-past {a floor duty of 0.26 fails} -body {
    ramp_compare::check [ramp_compare::figures \
        [ramp_values floor_fall [expr {1.0e-9 + 0.26 * 62.5e-9}]] 0.9 62.5]
} -returnCodes error -match glob -result "*floor duty 0.2600 lies outside 0.10 to 0.25*"

test ramp-missing {a missing measurement fails and names it} -body {
    ramp_compare::figures [dict remove [ramp_values] tap9] 0.9 62.5
} -returnCodes error -match glob -result "*measurement tap9 is missing or not a number*"

test ramp-garbled {a garbled measurement fails} -body {
    ramp_compare::figures [ramp_values tap9 0.7x] 0.9 62.5
} -returnCodes error -match glob -result "*measurement tap9 is missing or not a number*"

test ramp-skew-listed {a listed point with a skew of 1.51 ns passes as a miss} -body {
    dict get [ramp_compare::check [ramp_compare::figures \
        [ramp_values charge_pg_rise [expr {103e-9 + 1.51e-9}]] 0.9 62.5] 1] skew_miss
} -result 1

test ramp-skew-listed-met {a listed point within the limit reads no miss} -body {
    dict get [ramp_compare::check [ramp_compare::figures [ramp_values] 0.9 62.5] 1] skew_miss
} -result 0

test ramp-skew-listed-duty {a listed point still fails on its duty} -body {
    ramp_compare::check [ramp_compare::figures \
        [ramp_values charge_fall [expr {1.0e-9 + 0.876 * 62.5e-9}]] 0.9 62.5] 1
} -returnCodes error -match glob -result "*charge duty 0.8760 is 0.0510 from its target*"

test ramp-skew-list-names {every listed miss names a point of the bench or a rail at its clock} -body {
    set names {}
    foreach corner [dict keys $bench::corners] {
        foreach suffix [dict keys $ramp_compare::points] {
            lappend names ${corner}_$suffix
        }
        foreach tag {v075 v090 v100} {
            lappend names ${corner}_${tag}_rail
        }
    }
    lmap name $ramp_compare::skew_misses {expr {$name in $names ? [continue] : $name}}
} -result {}

test ramp-points-clocks {each point runs the ramp at its clock, 1 and 4 MHz} -body {
    lmap suffix {v075_1mhz v100_4mhz} {
        set fields [dict get $ramp_compare::points $suffix]
        list [dict get $fields vsense] [dict get $fields period] [dict get $fields ramp_rise] \
            [dict get $fields switch] [dict get $fields stop]
    }
} -result {{0.75 1000.0000 998.9990 2400.0000 4800.0000} {1.00 250.0000 248.9990 600.0000 1200.0000}}

test ramp-points-rails {each rail runs at its own clock, named by supply and clock} -body {
    set points [ramp_compare::clock_points {0.75 1.0500 0.9 1.5600 1.0 1.9700}]
    list [dict keys $points] [dict get $points v090_1.5600mhz vsense] \
        [dict get $points v090_1.5600mhz period] [dict get $points v100_1.9700mhz rail_tag]
} -result {{v075_1.0500mhz v090_1.5600mhz v100_1.9700mhz} 0.9 641.0256 v100}

test ramp-judge-rail-listed {a rail point's skew miss is listed by corner and rail, whatever its clock} -body {
    set fields [dict create vsense 0.9 period 62.5 rail_tag v090]
    set values [ramp_values charge_pg_rise [expr {103e-9 + 1.51e-9}]]
    list [dict get [ramp_compare::judge [dict create name tt_hot_v090_16.0000mhz corner tt_hot \
        fields $fields] $values] skew_miss] \
        [catch {ramp_compare::judge [dict create name tt_hot_v090_16.0000mhz corner tt_hot \
            fields [dict merge $fields {rail_tag v095}]] $values}]
} -result {1 1}

test dead-points-rails {the dead time bench runs at each rail's clock} -body {
    set points [dead_time::clock_points {0.75 1.0500 0.9 1.5600 1.0 1.9700}]
    list [dict keys $points] [dict get $points 1.5600mhz period]
} -result {{1.0500mhz 1.5600mhz 1.9700mhz} 641.0256}

# Build dead time measurements, every edge the same unless given
proc dead_values {args} {
    set values [dict create]
    foreach edge {2 3 4 5} {
        foreach {kind value} {off_to_on 0.4e-9 on_to_off 1.2e-9 off_to_on_onset 0.1e-9 on_to_off_onset 0.9e-9} {
            dict set values ${kind}_$edge $value
        }
    }
    return [dict merge $values $args]
}

# Check the shortest dead time

test dead-shortest-both-orders {the least of unequal edges is picked in either order} -body {
    set first [dead_time::shortest [dead_values off_to_on_2 0.2e-9 off_to_on_5 0.3e-9] {2 3 4 5}]
    set second [dead_time::shortest [dead_values off_to_on_2 0.3e-9 off_to_on_5 0.2e-9] {2 3 4 5}]
    list [format %.2f [dict get $first off_to_on_ns]] [format %.2f [dict get $second off_to_on_ns]]
} -result {0.20 0.20}

test dead-just-positive {a dead time of 0.001 ns passes} -body {
    format %.3f [dict get [dead_time::shortest [dead_values on_to_off_onset_3 1e-12] {2 3 4 5}] on_to_off_onset_ns]
} -result 0.001

test dead-overlap {a dead time of zero fails as an overlap} -body {
    dead_time::shortest [dead_values on_to_off_onset_3 0] {2 3 4 5}
} -returnCodes error -match glob -result "*on_to_off_onset at edge 3 is 0.000 ns, the switches overlap*"

test dead-missing {a missing edge fails and names it} -body {
    dead_time::shortest [dict remove [dead_values] off_to_on_4] {2 3 4 5}
} -returnCodes error -match glob -result "*measurement off_to_on_4 is missing or not a number*"

test dead-garbled {a garbled edge fails} -body {
    dead_time::shortest [dead_values off_to_on_4 nan] {2 3 4 5}
} -returnCodes error -match glob -result "*measurement off_to_on_4 is missing or not a number*"

cleanupTests
