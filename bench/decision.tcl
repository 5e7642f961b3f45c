#!/usr/bin/env tclsh
# Decision run runner
#
# Runs the sensor open loop in three cases and checks its decision.
# The step case steps vsense once a period at 2 MHz, down through the
# fit's sweep levels and back up, and passed20 must be low exactly where
# t20 exceeds half the period, within one stage. The dead case starts
# every level shifter high with vsense at 0, 0.3 and 0.5 V, and every
# passed output must read low. The hold case measures, at the six
# corners, how long after the flop closes the clear reaches its input.
#
# t20 comes from the fit's sweep in build/fit/, which make runs on the
# extracted stage, so run the cases on the extracted sensor with
# --netlist extracted to compare like with like.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval decision {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build bench]
    variable template [file join $root bench decision.sp]
    variable kit ihp-sg13g2
    variable cells {dl_stage delay_line level_shift clear_gen sample_dff sensor}

    # Simulate the schematic unless told otherwise
    variable netlist schematic
    variable taps {12 18 19 20 21}

    # Step at 2 MHz, at the typical corners
    variable step_corners {tt_cold tt_hot}
    variable period_ns 500.0
    variable first_ns 300.0

    # Preset the shifters at these levels
    variable dead_corners {tt_cold tt_hot}
    variable dead_levels {0 0.3 0.5}
    variable dead_periods 3

    # Hold at 1 MHz and 1.0 V, where tap 20 is reached at every corner
    #
    # Give this clock 5 ns edges, because a slow falling edge leaves the
    # flop open longer while clear already acts. The clear generator's
    # delay chain was lengthened after 5 ns edges lost a sample.
    variable hold_period_ns 1000.0
    variable hold_level 1.0

    # Allow one stage of the 20 around half the period
    variable stages 20

    # Retry a too-small time step as the line bench does
    variable retries {
        {{.option method=gear} {.option method=trap}}
        {{tran 0.2n } {tran 0.1n }}
        {{.option method=trap} {.option method=gear}}
    }
}

# Report an error and stop
proc decision::fail {message} {
    bench::fail decision $message
}

# Print one progress line
proc decision::say {message} {
    bench::say decision $message
}

# Read the rising stage delays of the fit's sweep
#
# Returns, for each corner, the levels and t20 = 20 rising stage delays.
proc decision::read_sweep {path} {
    variable stages
    set text [bench::read_text decision $path]
    set t20 [dict create]
    set seen_header 0
    foreach line [split [string trim $text] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {!$seen_header} {
            if {$line ne "corner,length_um,vsense_v,rise_ns,fall_ns"} {
                fail "$path does not start with the sweep header"
            }
            set seen_header 1
            continue
        }
        lassign [split $line ,] corner length supply rise
        if {![bench::is_number $supply] || ![bench::is_number $rise] || $rise <= 0} {
            fail "$path has a garbled line: $line"
        }
        dict lappend t20 $corner [list $supply [expr {$stages * $rise}]]
    }
    if {[dict size $t20] == 0} {
        fail "$path holds no sweep points"
    }
    return $t20
}

# Judge one level of the step case
#
# Returns expected, the decision that t20 asks for, or either within
# one stage of half the period, and whether the read decision is right.
proc decision::judge_level {t20 half passed} {
    variable stages
    set stage [expr {$t20 / $stages}]
    if {![string is double -strict $passed]} {
        fail "passed20 must be a voltage, not $passed"
    }
    set charge [expr {$passed < 0.6 ? 1 : 0}]
    if {$t20 > $half + $stage} {
        set expected 1
    } elseif {$t20 < $half - $stage} {
        set expected 0
    } else {
        set expected either
    }
    set right [expr {$expected eq "either" || $expected == $charge}]
    return [list $charge $expected $right]
}

# Write the model and netlist lines of a corner
#
# The extracted sensor is one flat subcircuit from signoff extract.
proc decision::models {corner} {
    variable cells
    variable root
    variable netlist
    lassign [dict get $bench::corners $corner] section temp
    if {$netlist eq "extracted"} {
        set includes [list [format ".include \"%s\"" [file join $root build extracted sensor.spice]]]
    } else {
        set includes [lmap cell $cells {
            format ".include \"%s\"" [file join $root build netlist $cell.spice]
        }]
    }
    return [list ".lib cornerMOSlv.lib $section\n.temp $temp" [join $includes \n]]
}

# Name a node inside a subcell of the sensor
#
# The flat extracted netlist joins the instance and node with an
# underscore, where the schematic has a hierarchy.
proc decision::inner {instance node} {
    variable netlist
    set separator [expr {$netlist eq "extracted" ? "_" : "."}]
    return "xsensor.$instance$separator$node"
}

# Make the points of the step case
proc decision::step_points {sweep} {
    variable step_corners
    variable period_ns
    variable first_ns
    set points {}
    foreach corner $step_corners {
        set pairs [lsort -real -decreasing -index 0 [dict get $sweep $corner]]
        set levels [concat $pairs [lrange [lreverse $pairs] 1 end]]

        # Move vsense 50 ns into each low phase, while clear holds the line
        set pwl [list 0 [lindex $levels 0 0]]
        set measures {}
        set names {}
        set index 0
        foreach pair $levels {
            set rise [expr {$first_ns + $index * $period_ns}]
            if {$index > 0} {
                lappend pwl [format %.0fn [expr {$rise - 200}]] [lindex $levels [expr {$index - 1}] 0] \
                    [format %.0fn [expr {$rise - 180}]] [lindex $pair 0]
            }
            lappend measures [format "meas tran passed_%d find v(passed20) at=%.0fn" \
                $index [expr {$rise + $period_ns / 2 + 100}]]
            lappend names passed_$index
            incr index
        }
        lassign [models $corner] model_lines netlist_lines
        lappend points [dict create name step_$corner label "$corner, [llength $levels] levels" \
            corner $corner levels $levels names $names \
            values [dict create models $model_lines netlists $netlist_lines \
                vsense "PWL([join $pwl { }])" \
                clock [format "PULSE(0 1.2 %.0fn 1n 1n %.0fn %.0fn)" $first_ns \
                    [expr {$period_ns / 2 - 1}] $period_ns] \
                initial "" \
                stop [format %.0fn [expr {$first_ns + [llength $levels] * $period_ns}]] \
                measures [join $measures \n] prints "print [join $names { }]"]]
    }
    return $points
}

# Make the points of the dead case
proc decision::dead_points {} {
    variable dead_corners
    variable dead_levels
    variable dead_periods
    variable period_ns
    variable first_ns
    variable taps

    # Preset every shifter high, a low and b high
    set initial [join [lmap tap $taps {
        format ".ic v(%s)=0 v(%s)=1.2" [inner xshift$tap a] [inner xshift$tap b]
    }] \n]
    set points {}
    foreach corner $dead_corners {
        foreach level $dead_levels {
            set measures {}
            set names {}
            for {set period 0} {$period < $dead_periods} {incr period} {
                set at [expr {$first_ns + $period * $period_ns + $period_ns / 2 + 100}]
                foreach tap $taps {
                    lappend measures [format "meas tran passed%d_%d find v(passed%d) at=%.0fn" \
                        $tap $period $tap $at]
                    lappend names passed${tap}_$period
                }
            }
            lassign [models $corner] model_lines netlist_lines
            lappend points [dict create name dead_${corner}_[string map {. p} $level] \
                label "$corner, vsense $level V, shifters preset high" \
                corner $corner level $level names $names \
                values [dict create models $model_lines netlists $netlist_lines \
                    vsense "DC $level" \
                    clock [format "PULSE(0 1.2 %.0fn 1n 1n %.0fn %.0fn)" $first_ns \
                        [expr {$period_ns / 2 - 1}] $period_ns] \
                    initial $initial \
                    stop [format %.0fn [expr {$first_ns + $dead_periods * $period_ns}]] \
                    measures [join $measures \n] prints "print [join $names { }]"]]
        }
    }
    return $points
}

# Make the points of the hold case
#
# The flop's master closes once clkp has fallen to 10% and clkn risen
# to 90% of vdd. The margin runs from the later of the two to s20
# falling through half of vdd, both from the falling clock edge's
# crossing of half of vdd.
proc decision::hold_points {} {
    variable hold_period_ns
    variable hold_level
    variable first_ns
    set fall [expr {$first_ns + $hold_period_ns / 2}]
    set measures [join [list \
        "meas tran clkp_closed trig v(clk) val=0.6 fall=1 targ v([inner xflop20 clkp]) val=0.12 fall=1" \
        "meas tran clkn_closed trig v(clk) val=0.6 fall=1 targ v([inner xflop20 clkn]) val=1.08 rise=1" \
        "meas tran input_cleared trig v(clk) val=0.6 fall=1 targ v(xsensor.s20) val=0.6 fall=1" \
        [format "meas tran passed_after find v(passed20) at=%.0fn" [expr {$fall + 200}]]] \n]
    set names {clkp_closed clkn_closed input_cleared passed_after}
    set points {}
    foreach corner [dict keys $bench::corners] {
        lassign [models $corner] model_lines netlist_lines
        lappend points [dict create name hold_$corner label "$corner, 1 MHz, $hold_level V" \
            corner $corner names $names \
            values [dict create models $model_lines netlists $netlist_lines \
                vsense "DC $hold_level" \
                clock [format "PULSE(0 1.2 %.0fn 5n 5n %.0fn %.0fn)" $first_ns \
                    [expr {$hold_period_ns / 2 - 5}] $hold_period_ns] \
                initial "" \
                stop [format %.0fn [expr {$fall + 300}]] \
                measures $measures prints "print [join $names { }]"]]
    }
    return $points
}

# Write the deck of one point
proc decision::deck {point} {
    variable template
    return [bench::expand decision [bench::read_text decision $template] [dict get $point values]]
}

# Keep one run's measurements
proc decision::accept {point values} {
    return [list [dict merge $point [dict create results $values]] "[dict size $values] figures"]
}

# Run a list of points that share their measurement names
proc decision::run {points folder jobs spiceinit} {
    set names [dict get [lindex $points 0] names]
    set spec [dict create name decision measurements $names positive {} \
        deck [namespace current]::deck accept [namespace current]::accept \
        retries $decision::retries]
    lassign [bench::run_points $spec $folder $points $jobs $spiceinit] results wall
    say [format "%d runs took %.1f s of wall time" [llength $points] $wall]
    return $results
}

# Check the step case and format its table
proc decision::step_report {results} {
    variable period_ns
    set half [expr {$period_ns / 2}]
    set text "\nStep case at 2 MHz, half period $half ns\n"
    append text [format "%-8s %6s %10s %7s %9s %7s %9s\n" corner level "t20 (ns)" t20/T passed20 q expected]
    set failures {}
    dict for {name point} $results {
        set corner [dict get $point corner]
        set index 0
        foreach pair [dict get $point levels] {
            lassign $pair level t20
            set passed [dict get $point results passed_$index]
            lassign [judge_level $t20 $half $passed] charge expected right
            append text [format "%-8s %6.2f %10.1f %7.2f %9.3f %7d %9s%s\n" $corner $level $t20 \
                [expr {$t20 / $period_ns}] $passed $charge $expected [expr {$right ? "" : "  WRONG"}]]
            if {!$right} {
                lappend failures "$corner at $level V: q = $charge where t20 = $t20 ns asks for $expected"
            }
            incr index
        }
    }
    return [list $text $failures]
}

# Check the dead case and format its table
proc decision::dead_report {results} {
    variable taps
    variable dead_periods
    set text "\nDead case, shifters preset high, highest passed output of each sampling edge, V\n"
    append text [format "%-8s %6s" corner vsense]
    for {set period 0} {$period < $dead_periods} {incr period} {
        append text [format "%10s" "edge [expr {$period + 1}]"]
    }
    append text \n
    set failures {}
    dict for {name point} $results {
        append text [format "%-8s %6s" [dict get $point corner] [dict get $point level]]
        for {set period 0} {$period < $dead_periods} {incr period} {
            set highest [tcl::mathfunc::max {*}[lmap tap $taps {
                dict get $point results passed${tap}_$period
            }]]
            append text [format "%10.3f" $highest]
            if {$highest >= 0.6} {
                lappend failures "[dict get $point corner] at [dict get $point level] V reads a 1 at sampling edge [expr {$period + 1}]"
            }
        }
        append text \n
    }
    return [list $text $failures]
}

# Check the hold case and format its table
proc decision::hold_report {results} {
    set text "\nHold case at 1 MHz and 1.0 V, from the falling clock edge, ns\n"
    append text [format "%-8s %12s %14s %10s %9s\n" corner "flop closed" "input cleared" margin passed20]
    set failures {}
    dict for {name point} $results {
        set values [dict get $point results]
        set closed [expr {max([dict get $values clkp_closed], [dict get $values clkn_closed]) * 1e9}]
        set cleared [expr {[dict get $values input_cleared] * 1e9}]
        set margin [expr {$cleared - $closed}]
        set passed [dict get $values passed_after]
        append text [format "%-8s %12.3f %14.3f %10.3f %9.3f\n" [dict get $point corner] \
            $closed $cleared $margin $passed]
        if {$margin <= 0 || $passed < 0.6} {
            lappend failures [format "%s: hold margin %.3f ns, passed20 %.3f V" \
                [dict get $point corner] $margin $passed]
        }
    }
    return [list $text $failures]
}

# Run every case
proc decision::main {arguments} {
    variable root
    variable build
    variable kit
    variable template
    variable netlist
    set options [bench::parse_arguments decision $arguments]
    set jobs [dict get $options jobs]
    set netlist [dict get $options netlist]
    set path [file join $root build [expr {$netlist eq "extracted" ? "extracted" : "netlist"}] sensor.spice]
    set spiceinit [bench::check_setup decision $kit $template $path "tclsh tool/mistyrail.tcl all"]
    set ::env(PDK) $kit
    say "[bench::ngspice_version decision], PDK=$kit, PDK_ROOT=$::env(PDK_ROOT)"
    say "netlist: $netlist, $path"
    set folder [file join $build [expr {$netlist eq "extracted" ? "decision_extracted" : "decision"}]]
    set sweep [read_sweep [file join $root build fit sweep.csv]]

    # Run the three cases
    set failures {}
    set report ""
    foreach case {step dead hold} {
        set points [expr {$case eq "step" ? [step_points $sweep] : [${case}_points]}]
        say "$case case: [llength $points] runs, $jobs at a time"
        set results [run $points [file join $folder $case] $jobs $spiceinit]
        lassign [${case}_report $results] text found
        puts -nonewline $text
        flush stdout
        append report $text
        lappend failures {*}$found
    }
    set report_file [file join $build [file tail $folder].txt]
    bench::write_text $report_file $report
    say "wrote $report_file"
    if {[llength $failures] > 0} {
        fail "decision run failed:\n[join $failures \n]"
    }
    say "decision run: PASS"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {decision::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
