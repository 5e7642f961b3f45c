#!/usr/bin/env tclsh
# Modulator bench runner
#
# Runs bench/modulator.sp at the six corners, from either power-up
# state of the soft flop, and checks hs against the truth table of the
# three modes and the soft path at every step.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval modulator {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root bench modulator.sp]
    variable cells {sample_dff window modulator}
    variable extracted ""
    variable supply 1.2
    variable step_ns 5

    # Name the inputs in the order of a step's state
    variable inputs {clk_ref passed12 passed18 passed20 steady pt_enable adaptive charge discharge floor}

    variable positive {}
    variable columns {steps %d wrong %d lowest_high_v %.3f highest_low_v %.3f}
}

# Give hs for one state of the inputs and the soft flop
#
# The paper's modes: plain bang-bang with pt_enable low, always-on pulse
# train with adaptive low, the pulse train only inside the window with
# both high. The soft path runs charge or floor in every mode, from the
# sample that misses tap 12 on, before the flop has taken it.
proc modulator::expected {soft passed12 pt_enable adaptive steady passed20 charge discharge floor} {
    foreach name {soft passed12 pt_enable adaptive steady passed20 charge discharge floor} {
        if {[set $name] ni {0 1}} {
            bench::fail modulator "$name must be 0 or 1, not [set $name]"
        }
    }
    if {$soft || !$passed12} {
        return [expr {$charge | $floor}]
    }
    set decision [expr {!$passed20}]
    if {$pt_enable && (!$adaptive || $steady)} {
        return [expr {$decision ? $charge : $discharge}]
    }
    return $decision
}

# Give the soft flop's next state from the samples of taps 12 and 18
proc modulator::soft_next {soft passed12 passed18} {
    return [expr {!$passed12 || ($soft && !$passed18)}]
}

# Plan the steps of one run
#
# Returns a list of steps, each a dict of the input levels, the soft
# flop's state and whether hs is read at its end. A step with clk_ref
# high is a clock pulse, on whose rising edge the flop takes its next
# state.
proc modulator::plan {woke} {
    set steps {}
    set state [dict create clk_ref 0 passed12 1 passed18 1 passed20 1 steady 1 \
        pt_enable 1 adaptive 0 charge 0 discharge 0 floor 1]
    set soft $woke

    # Read the woken state, then clock with taps 12 and 18 passed
    lappend steps [dict merge $state [dict create soft $soft read 1]]
    set soft [clock_steps steps state $soft]

    # Run the table on the paper's modes, then set the flop and run it again
    foreach passed12 {1 0} {
        if {!$passed12} {
            dict set state passed12 0

            # Read the soft path before the flop takes the sample
            #
            # Bang-bang with either decision tells the soft path from
            # the paper's modes at every pulse combination.
            dict set state pt_enable 0
            foreach passed20 {0 1} {
                dict set state passed20 $passed20
                for {set pulses 0} {$pulses < 8} {incr pulses} {
                    foreach {name shift} {charge 0 discharge 1 floor 2} {
                        dict set state $name [expr {($pulses >> $shift) & 1}]
                    }
                    lappend steps [dict merge $state [dict create soft $soft read 1]]
                }
            }
            set soft [clock_steps steps state $soft]
        }
        for {set mode 0} {$mode < 16} {incr mode} {
            foreach {name shift} {pt_enable 3 adaptive 2 steady 1 passed20 0} {
                dict set state $name [expr {($mode >> $shift) & 1}]
            }
            for {set pulses 0} {$pulses < 8} {incr pulses} {
                foreach {name shift} {charge 0 discharge 1 floor 2} {
                    dict set state $name [expr {($pulses >> $shift) & 1}]
                }
                lappend steps [dict merge $state [dict create soft $soft read 1]]
            }
        }
    }

    # Hold the soft path until tap 18 is reached, then leave it
    foreach {name value} {pt_enable 1 adaptive 0 steady 1 passed20 1 charge 0 discharge 0 floor 1} {
        dict set state $name $value
    }
    foreach {passed12 passed18} {1 0 1 1} {
        dict set state passed12 $passed12
        dict set state passed18 $passed18
        set soft [clock_steps steps state $soft]
        lappend steps [dict merge $state [dict create soft $soft read 1]]
    }
    return $steps
}

# Add a settling step and a clock pulse, and return the flop's new state
proc modulator::clock_steps {stepsName stateName soft} {
    upvar 1 $stepsName steps $stateName state
    lappend steps [dict merge $state [dict create soft $soft read 0]]
    set soft [soft_next $soft [dict get $state passed12] [dict get $state passed18]]
    lappend steps [dict merge $state [dict create clk_ref 1 soft $soft read 0]]
    lappend steps [dict merge $state [dict create soft $soft read 0]]
    return $soft
}

# Write the deck's fields for a list of steps
proc modulator::deck_fields {steps woke} {
    variable inputs
    variable step_ns
    variable supply
    set sources {}
    foreach input $inputs {
        set level [expr {[dict get [lindex $steps 0] $input] * $supply}]
        set pwl [list 0 $level]
        set index 0
        foreach step [lrange $steps 1 end] {
            incr index
            set next [expr {[dict get $step $input] * $supply}]
            if {$next != $level} {
                set at [expr {$index * $step_ns}]
                lappend pwl ${at}n $level [format %.1fn [expr {$at + 0.2}]] $next
                set level $next
            }
        }
        lappend sources "v$input $input 0 PWL([join $pwl { }])"
    }
    set measures {}
    set prints {}
    set index 0
    set read 0
    foreach step $steps {
        incr index
        if {[dict get $step read]} {
            lappend measures [format "meas tran hs_%d find v(hs) at=%dn" \
                $read [expr {$index * $step_ns - 2}]]
            lappend prints "print hs_$read"
            incr read
        }
    }
    return [dict create sources [join $sources \n] measures [join $measures \n] \
        prints [join $prints \n] stop [expr {[llength $steps] * $step_ns}] \
        soft_level [expr {$woke * $supply}] soft_complement [expr {(1 - $woke) * $supply}]]
}

# Check hs at every read step
proc modulator::judge {point values} {
    variable supply
    variable plans
    set woke [expr {[dict get $point suffix] eq "woke_high"}]
    set wrong {}
    set lowest_high $supply
    set highest_low 0.0
    set read 0
    foreach step [dict get $plans $woke] {
        if {![dict get $step read]} {
            continue
        }
        set level [dict get $values hs_$read]
        set bit [bench::decode_level modulator $level $supply]
        set want [expected {*}[lmap name {soft passed12 pt_enable adaptive steady passed20 charge discharge floor} {
            dict get $step $name
        }]]
        if {$bit != $want} {
            lappend wrong "step $read reads $bit, expected $want"
        }
        if {$bit} {
            set lowest_high [expr {min($lowest_high, $level)}]
        } else {
            set highest_low [expr {max($highest_low, $level)}]
        }
        incr read
    }
    if {[llength $wrong] > 0} {
        bench::fail modulator "wrong hs: [join $wrong {, }]"
    }
    return [dict create steps $read wrong 0 lowest_high_v $lowest_high highest_low_v $highest_low]
}

# Plan both power-up states
set modulator::plans [dict create 0 [modulator::plan 0] 1 [modulator::plan 1]]
set modulator::measurements {}
set modulator::points {}
foreach {suffix woke} {woke_low 0 woke_high 1} {
    set modulator::measurements {}
    set count 0
    foreach step [dict get $modulator::plans $woke] {
        if {[dict get $step read]} {
            lappend modulator::measurements hs_$count
            incr count
        }
    }
    lappend modulator::points $suffix [modulator::deck_fields [dict get $modulator::plans $woke] $woke]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::block_main modulator $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
