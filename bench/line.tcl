#!/usr/bin/env tclsh
# Line bench runner
#
# signoff runs this once for each corner and mismatch sample, in the
# folder that SIGNOFF_DIR names, and reads the figures that it prints.
# The tool's size and fit measure the level shift with the same deck.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval line {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root bench line.sp]
    variable kit ihp-sg13g2

    # Step vsense through the two rail ends and the middle
    variable levels {0.75 0.9 1.0}

    # Add the sample flop's set-up time to the arrival at its input
    #
    # An estimate for sample_dff at 1.2 V, a few hundredths of a percent
    # of the half period.
    variable setup_ns 0.2

    # Retry a too-small time step with trapezoidal integration, then
    # with half the step, then with Gear at half the step
    #
    # ngspice stops on a too-small step in the line in about one run of
    # ten, at random corners, samples, methods and steps of 1 and
    # 0.5 ns. Each change moved the arrivals by 0.3% or less.
    variable retries {
        {{.option method=gear} {.option method=trap}}
        {{tran 0.5n } {tran 0.25n }}
        {{.option method=trap} {.option method=gear}}
    }

    # Describe the bench to the shared runner
    variable spec [dict create \
        name line \
        measurements {tap_1 tap_2 tap_3 flop_1 flop_2 flop_3} \
        positive {tap_1 tap_2 tap_3 flop_1 flop_2 flop_3} \
        deck [namespace current]::point_deck \
        accept [namespace current]::accept \
        retries $retries]
}

# Report an error and stop
proc line::fail {message} {
    bench::fail line $message
}

# Write the deck for models and netlists given as SPICE lines
#
# Takes the time that clk_ref stays high after each launch, in ns. The
# clock is low for 100 ns between launches, and vsense moves 30 ns into
# that gap. Returns the deck and its simulated time in ns.
proc line::deck {models netlists {windows {560 400 340}}} {
    variable template
    variable levels
    if {[llength $windows] != [llength $levels]} {
        fail "the deck needs one window for each of the [llength $levels] levels"
    }
    set values [dict create models $models netlists $netlists]
    set clock {0 0}
    set supply [list 0 [lindex $levels 0]]
    set rise 100.0
    set index 0
    foreach level $levels window $windows {
        incr index
        if {![string is double -strict $window] || $window <= 0} {
            fail "window $index must be a positive number of ns, not $window"
        }
        dict set values level$index $level
        dict set values half$index [expr {$level / 2.0}]
        set fall [expr {$rise + 1 + $window}]
        lappend clock [format %.1fn $rise] 0 [format %.1fn [expr {$rise + 1}]] 1.2 \
            [format %.1fn $fall] 1.2 [format %.1fn [expr {$fall + 1}]] 0
        if {$index < [llength $levels]} {
            lappend supply [format %.1fn [expr {$fall + 30}]] $level \
                [format %.1fn [expr {$fall + 50}]] [lindex $levels $index]
        }
        set rise [expr {$fall + 100}]
    }
    set stop [expr {$fall + 40}]
    dict set values clock [join $clock]
    dict set values vsense [join $supply]
    dict set values stop [format %.0f $stop]
    return [list [bench::expand line [bench::read_text line $template] $values] $stop]
}

# Size the windows from the prediction for a corner
#
# Gives each level 1.15 times its predicted decision delay and 20 ns,
# so a sample a few percent slower still arrives inside its window.
proc line::windows {path corner} {
    set frequencies [predicted $path $corner {f_075_mhz f_090_mhz f_100_mhz}]
    return [lmap mhz $frequencies {
        format %.0f [expr {1.15 * 1000.0 / (2.0 * $mhz) + 20}]
    }]
}

# Write the deck of one point of the shared runner
#
# The point holds its models and netlist lines.
proc line::point_deck {point} {
    return [lindex [deck [dict get $point models] [dict get $point netlists]] 0]
}

# Turn one run's measurements into arrivals in ns
proc line::accept {point values} {
    set result $point
    foreach name {tap_1 tap_2 tap_3 flop_1 flop_2 flop_3} {
        dict set result $name [expr {[dict get $values $name] * 1e9}]
    }
    return [list $result [format "flop %.1f, %.1f, %.1f ns" \
        [dict get $result flop_1] [dict get $result flop_2] [dict get $result flop_3]]]
}

# Return the decision delays at the levels, in ns
proc line::decision_delays {arrivals} {
    variable setup_ns
    return [lmap name {flop_1 flop_2 flop_3} {
        expr {[dict get $arrivals $name] + $setup_ns}
    }]
}

# Find the supply at which the decision delay is half the period
#
# Fits ln(delay) through the three levels as a parabola in the supply
# and bisects it between the outer levels. A half period outside the
# delays of the outer levels has no set point there, and fails.
proc line::setpoint {levels delays half_ns} {
    if {[llength $levels] != 3 || [llength $delays] != 3} {
        fail "a set point needs three levels and three delays"
    }
    foreach delay $delays {
        if {![string is double -strict $delay] || $delay <= 0} {
            fail "decision delay must be a positive number, not $delay"
        }
    }
    lassign $levels x0 x1 x2
    lassign [lmap delay $delays {expr {log($delay)}}] y0 y1 y2
    set target [expr {log($half_ns)}]

    # Evaluate the parabola through the three points
    set curve [list apply {{x x0 x1 x2 y0 y1 y2} {
        expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
            + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
            + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}
    }}]
    set low $x0
    set high $x2
    set at_low [expr {[{*}$curve $low $x0 $x1 $x2 $y0 $y1 $y2] - $target}]
    set at_high [expr {[{*}$curve $high $x0 $x1 $x2 $y0 $y1 $y2] - $target}]
    if {$at_low < 0 || $at_high > 0} {
        fail [format "half period %.2f ns lies outside the decision delays %.2f to %.2f ns" \
            $half_ns [lindex $delays 2] [lindex $delays 0]]
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$curve $middle $x0 $x1 $x2 $y0 $y1 $y2] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Compute the bench's figures
#
# Takes the decision delays at 0.75, 0.9 and 1.0 V and the predicted
# reference frequency for 0.9 V.
proc line::figures {delays predicted_mhz} {
    variable levels
    if {![string is double -strict $predicted_mhz] || $predicted_mhz <= 0} {
        fail "predicted frequency must be a positive number, not $predicted_mhz"
    }
    set half [expr {1000.0 / (2.0 * $predicted_mhz)}]
    set supply [setpoint $levels $delays $half]
    set target [lindex $levels 1]
    set signed [expr {($supply - $target) * 1000.0}]
    return [dict create \
        f_075_mhz [expr {1000.0 / (2.0 * [lindex $delays 0])}] \
        f_100_mhz [expr {1000.0 / (2.0 * [lindex $delays 2])}] \
        setpoint_v $supply \
        setpoint_signed_mv $signed \
        setpoint_error_mv [expr {abs($signed)}]]
}

# Read predicted frequencies of a corner
proc line::predicted {path corner columns} {
    set text [bench::read_text line $path]
    set lines [split [string trim $text] \n]
    set header [split [lindex $lines 0] ,]
    set indices [lmap column $columns {lsearch -exact $header $column}]
    if {[lindex $header 0] ne "corner" || -1 in $indices} {
        fail "$path has no corner and [join $columns {, }] columns"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $corner} {
            return [lmap index $indices {
                set value [lindex $fields $index]
                if {![bench::is_number $value] || $value <= 0} {
                    fail "$path gives a garbled frequency for $corner: $value"
                }
                set value
            }]
        }
    }
    fail "$path has no prediction for the corner $corner"
}

# Read the predicted frequency for 0.9 V of a corner
proc line::predicted_mhz {path corner} {
    return [lindex [predicted $path $corner f_090_mhz] 0]
}

# Run one sign-off corner or sample
proc line::main {} {
    variable root
    variable kit
    variable spec
    variable retries
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set, so signoff did not start this run"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
    set prediction [file join $root build predict predict.csv]
    set predicted [predicted_mhz $prediction $corner]

    # Write the deck beside the kit's .spiceinit
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "kit file $spiceinit is missing"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    lassign [deck ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" \
        [windows $prediction $corner]] text stop_ns

    # Run ngspice, retrying a too-small time step
    set ::env(PDK) $kit
    set seconds 0.0
    set attempt 0
    while 1 {
        bench::write_text [file join $folder line.sp] $text
        set start [clock milliseconds]
        set status [catch {
            exec ngspice -b [file join $folder line.sp] < /dev/null > [file join $folder ngspice.log] 2>@1
        } message options]
        set seconds [expr {$seconds + ([clock milliseconds] - $start) / 1000.0}]
        set exit 0
        if {$status} {
            set code [dict get $options -errorcode]
            set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
        }
        set log [bench::read_text line [file join $folder ngspice.log]]
        if {![bench::too_small $log] || $attempt >= [llength $retries]} {
            break
        }
        set text [bench::retry_deck $text [lindex $retries $attempt]]
        incr attempt
    }
    set values [bench::judge_run $spec $log $exit]
    lassign [accept {} $values] arrivals

    # Print the figures
    set figures [figures [decision_delays $arrivals] $predicted]
    puts [format "f_075_mhz = %.5f" [dict get $figures f_075_mhz]]
    puts [format "f_100_mhz = %.5f" [dict get $figures f_100_mhz]]
    puts [format "setpoint_error_mv = %.3f" [dict get $figures setpoint_error_mv]]
    puts [format "setpoint_signed_mv = %.3f" [dict get $figures setpoint_signed_mv]]
    puts [format "setpoint_v = %.5f" [dict get $figures setpoint_v]]
    puts [format "predicted_f_090_mhz = %.5f" $predicted]
    foreach index {1 2 3} level {075 090 100} {
        puts [format "shift_%s_ns = %.4f" $level \
            [expr {[dict get $arrivals flop_$index] - [dict get $arrivals tap_$index]}]]
    }
    puts [format "core_s_per_us = %.3f" [expr {$seconds / ($stop_ns / 1000.0)}]]
    puts "retries = $attempt"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {line::main} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
