#!/usr/bin/env tclsh
# Power switch bench runner
#
# Runs bench/power_switch.sp at the six corners and checks both
# on-resistances against the prediction of `mistyrail size`.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval power_switch {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root bench power_switch.sp]
    variable cells {power_switch}

    # Run on the schematic only, the switches are not laid out yet
    variable extracted {}

    variable measurements {rp_ohm rn_ohm}
    variable positive {rp_ohm rn_ohm}

    # Carry 20 mA, the efficiency row's load, with vg and the gates at 1.2 V
    variable points [list {} [dict create supply 1.2 drive 1.2 load 0.02]]

    variable columns {
        rp_ohm %.4f rp_predicted_ohm %.4f rp_error_pct %+.2f
        rn_ohm %.4f rn_predicted_ohm %.4f rn_error_pct %+.2f
    }

    # Compare with the sizing tool's prediction for each corner
    variable prediction [file join $root build size switches.csv]
    variable tolerance 0.10
}

# Report an error and stop
proc power_switch::fail {message} {
    bench::fail power_switch $message
}

# Print one progress line
proc power_switch::say {message} {
    bench::say power_switch $message
}

# Read the predicted resistances of a corner
#
# Reads the whole file, so a garbled row of any corner fails. Returns
# the predicted Rp and Rn in ohm.
proc power_switch::predicted {path corner} {
    set text [bench::read_text power_switch $path]
    set columns {corner rp_ohm rn_ohm}
    set header {}
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Find the columns in the header
        if {$header eq ""} {
            set header [split $line ,]
            set indices [lmap column $columns {lsearch -exact $header $column}]
            if {[lindex $header 0] ne "corner" || -1 in $indices} {
                fail "$path line $number is not a header with the columns [join $columns {, }]"
            }
            continue
        }

        # Check every row
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "$path line $number is garbled: $line"
        }
        lassign [lmap index $indices {lindex $fields $index}] name rp rn
        if {[dict exists $rows $name]} {
            fail "$path line $number repeats the corner $name"
        }
        foreach value [list $rp $rn] {
            if {![bench::is_number $value] || $value <= 0} {
                fail "$path line $number gives a garbled resistance for $name: $value"
            }
        }
        dict set rows $name [list $rp $rn]
    }
    if {$header eq ""} {
        fail "$path holds no header"
    }
    if {![dict exists $rows $corner]} {
        fail "$path has no prediction for the corner $corner"
    }
    return [dict get $rows $corner]
}

# Compare a measured resistance with its prediction
#
# Returns the measured over the predicted less one, or fails when that
# lies further from zero than the tolerance.
proc power_switch::compare {name measured predicted tolerance} {
    foreach {label value} [list "measured $name" $measured "predicted $name" $predicted] {
        if {![bench::is_number $value] || $value <= 0} {
            fail "$label must be a positive number, not $value"
        }
    }
    set error [expr {double($measured) / $predicted - 1.0}]
    if {abs($error) > $tolerance} {
        fail [format "%s is %.4f ohm against the predicted %.4f ohm, %+.2f%%, outside %.0f%%" \
            $name $measured $predicted [expr {$error * 100.0}] [expr {$tolerance * 100.0}]]
    }
    return $error
}

# Judge one corner against the prediction
#
# Returns the measured and predicted resistances and the errors in
# percent, or fails with every switch outside the tolerance.
proc power_switch::judge {point values} {
    variable prediction
    variable tolerance
    set corner [dict get $point corner]
    set figures [dict create]
    set problems {}
    foreach switch {rp rn} predicted [predicted $prediction $corner] {
        set measured [dict get $values ${switch}_ohm]
        if {[catch {compare $switch $measured $predicted $tolerance} error]} {
            lappend problems [string map {"power_switch: " ""} $error]
            continue
        }

        # Round the figures for the progress line
        dict set figures ${switch}_ohm [format %.4f $measured]
        dict set figures ${switch}_predicted_ohm [format %.4f $predicted]
        dict set figures ${switch}_error_pct [format %+.2f [expr {$error * 100.0}]]
    }
    if {[llength $problems] > 0} {
        fail "$corner: [join $problems {, and }] (was the netlist written from build/sizing.tcl?)"
    }
    return $figures
}

# Run the bench
proc power_switch::main {arguments} {
    variable prediction
    variable tolerance

    # Read the prediction of every corner before simulating
    if {![file exists $prediction]} {
        fail "$prediction is missing, run `tclsh tool/mistyrail.tcl size` first"
    }
    dict for {corner settings} $bench::corners {
        predicted $prediction $corner
    }
    say "prediction: $prediction"

    bench::block_main power_switch $arguments
    say [format "every switch lies within %.0f%% of its prediction" [expr {$tolerance * 100.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {power_switch::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
