#!/usr/bin/env tclsh
# Window bench runner
#
# Runs bench/window.sp at the six corners and checks steady against the
# three XORs and their OR for every pattern of the four tap samples.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval window {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root bench window.sp]
    variable cells {window}
    variable extracted window

    # Step through the sixteen patterns, 20 ns each
    variable step_ns 10
    variable patterns 16
    variable supply 1.2

    variable measurements {}
    for {set index 0} {$index < $patterns} {incr index} {
        lappend measurements steady_$index
    }
    variable positive {}
    variable columns {wrong %d lowest_high_v %.3f highest_low_v %.3f}
}

# Tell whether a pattern of taps 18 to 21 is quasi-steady
#
# Bit 0 is tap 18. steady is the OR of the XORs of adjacent taps.
proc window::expected {pattern} {
    if {![string is integer -strict $pattern] || $pattern < 0 || $pattern > 15} {
        bench::fail window "pattern must be 0 to 15, not $pattern"
    }
    set bits [lmap shift {0 1 2 3} {expr {($pattern >> $shift) & 1}}]
    lassign $bits p18 p19 p20 p21
    return [expr {($p18 ^ $p19) | ($p19 ^ $p20) | ($p20 ^ $p21)}]
}

# Write the sources and measurements of the deck
proc window::deck_fields {} {
    variable step_ns
    variable patterns
    variable supply
    set sources {}
    foreach shift {0 1 2 3} tap {18 19 20 21} {
        set pwl [list 0 [expr {$supply * (0 >> $shift & 1)}]]
        for {set index 1} {$index < $patterns} {incr index} {
            set at [expr {$index * $step_ns}]
            set before [expr {$supply * (($index - 1) >> $shift & 1)}]
            set after [expr {$supply * ($index >> $shift & 1)}]
            lappend pwl ${at}n $before [format %.1fn [expr {$at + 0.2}]] $after
        }
        lappend sources "vp$tap passed$tap 0 PWL([join $pwl { }])"
    }
    set measures {}
    set prints {}
    for {set index 0} {$index < $patterns} {incr index} {
        lappend measures [format "meas tran steady_%d find v(steady) at=%dn" \
            $index [expr {($index + 1) * $step_ns - 2}]]
        lappend prints "print steady_$index"
    }
    return [dict create sources [join $sources \n] measures [join $measures \n] \
        prints [join $prints \n]]
}

# Check every pattern and give the levels nearest the undecided band
proc window::judge {point values} {
    variable patterns
    variable supply
    set wrong {}
    set lowest_high $supply
    set highest_low 0.0
    for {set index 0} {$index < $patterns} {incr index} {
        set level [dict get $values steady_$index]
        set bit [bench::decode_level window $level $supply]
        if {$bit != [expected $index]} {
            lappend wrong "pattern $index reads $bit"
        }
        if {$bit} {
            set lowest_high [expr {min($lowest_high, $level)}]
        } else {
            set highest_low [expr {max($highest_low, $level)}]
        }
    }
    if {[llength $wrong] > 0} {
        bench::fail window "wrong steady: [join $wrong {, }]"
    }
    return [dict create wrong 0 lowest_high_v $lowest_high highest_low_v $highest_low]
}

set window::points [list {} [window::deck_fields]]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::block_main window $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
