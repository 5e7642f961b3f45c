#!/usr/bin/env tclsh
# Short form against the long runs
#
# Sets each converter row's short-form figure from a sign-off run beside
# the same figure of the long reference run at every corner, and checks
# that the row's margin there exceeds their difference.
#
# Usage: tclsh bench/short_long.tcl VALUES_CSV REFERENCE_DIR [--rows ROW,...]
#            [--corners CORNER,...] [--limits FILE]

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] converter.tcl]

namespace eval short_long {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Name the long run and the way to its figure for each row
    #
    # A figure is a span figure of the run's settled cycles, or the
    # magnitude of a span's mean less a level in mV, the level being a
    # figure of the run or a number.
    variable rows {
        ripple           {regulate figure regulate_span_ripple_mv}
        vout             {regulate error regulate_span_mean_v vout_predicted_v}
        controller_power {regulate figure regulate_span_controller_power_uw}
        efficiency       {heavy figure heavy_span_efficiency_pct}
        band_low         {reach error reach_075_span_mean_v 0.75}
        band_high        {reach error reach_100_span_mean_v 1.0}
        recovery_rise    {step figure recovery_rise_us}
        recovery_fall    {step figure recovery_fall_us}
    }
}

# Report an error and stop
proc short_long::fail {message} {
    bench::fail short_long $message
}

# Read the rows' limits from the limits file
#
# Returns, for each row, its bound as max or min and the number. Fails
# on a row that has neither or a garbled number.
proc short_long::limits {path} {
    set limits [dict create]
    set name ""
    foreach line [split [bench::read_text short_long $path] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            set name ""
        } elseif {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^(max|min)\s*=\s*(\S+)} $line -> kind value]} {
            if {![bench::is_number $value]} {
                fail "$path gives $name a garbled $kind: $value"
            }
            dict set limits $name [list $kind $value]
        }
    }
    return $limits
}

# Read the short-form values that signoff wrote
#
# Takes spec/values.csv of a sign-off run. Returns, for each row, the
# value at each corner on the schematic. Fails on a missing file, a
# garbled value or a place that names no corner.
proc short_long::short_values {path} {
    set lines [split [string trim [bench::read_text short_long $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$netlist ne "schematic"} {
            continue
        }
        set corner ""
        foreach name [dict keys $bench::corners] {
            if {[string first $name $where] >= 0} {
                set corner $name
            }
        }
        if {$corner eq "" || ![bench::is_number $value]} {
            fail "$path line $number is garbled: $line"
        }
        dict set values $row $corner $value
    }
    return $values
}

# Give a row's figure from a long run's figures
proc short_long::long_value {figures way} {
    lassign $way kind name level
    if {![dict exists $figures $name]} {
        fail "the long run has no figure $name"
    }
    set value [dict get $figures $name]
    if {$kind eq "figure"} {
        return $value
    }
    if {![bench::is_number $level]} {
        if {![dict exists $figures $level]} {
            fail "the long run has no figure $level"
        }
        set level [dict get $figures $level]
    }
    return [expr {abs($value - $level) * 1000.0}]
}

# Judge one row at one corner
#
# The margin is the short figure's distance inside its bound. Returns
# the margin, the difference and whether the margin exceeds it.
proc short_long::judge {bound short long} {
    lassign $bound kind limit
    set margin [expr {$kind eq "max" ? $limit - $short : $short - $limit}]
    set difference [expr {abs($short - $long)}]
    return [list $margin $difference [expr {$margin > $difference}]]
}

# Compare every asked row at every corner
#
# Prints one line for each row and corner and the misses, and fails
# when any margin does not exceed its difference.
proc short_long::main {arguments} {
    variable root
    variable rows
    set usage "usage: tclsh bench/short_long.tcl VALUES_CSV REFERENCE_DIR \[--rows ROW,...\]\
        \[--corners CORNER,...\] \[--limits FILE\]"
    if {[llength $arguments] < 2} {
        fail $usage
    }
    set arguments [lassign $arguments values_path reference]
    set asked [dict keys $rows]
    set corners [dict keys $bench::corners]
    set limits_path [file join $root signoff controller.limits.toml]
    foreach {word value} $arguments {
        switch -- $word {
            --rows { set asked [split $value ,] }
            --corners {
                set corners [split $value ,]
                foreach corner $corners {
                    if {![dict exists $bench::corners $corner]} {
                        fail "unknown corner $corner\n$usage"
                    }
                }
            }
            --limits { set limits_path $value }
            default { fail "unknown argument $word\n$usage" }
        }
    }
    set limits [limits $limits_path]
    set short [short_values $values_path]

    set misses {}
    puts [format "%-17s %-8s %10s %10s %10s %10s  %s" row corner short long difference margin verdict]
    foreach row $asked {
        if {![dict exists $rows $row]} {
            fail "no long run is named for the row $row"
        }
        if {![dict exists $limits $row]} {
            fail "$limits_path has no bound for the row $row"
        }
        if {![dict exists $short $row]} {
            fail "$values_path has no schematic value of the row $row"
        }
        lassign [dict get $rows $row] bench
        set way [lrange [dict get $rows $row] 1 end]
        foreach corner $corners {
            if {![dict exists $short $row $corner]} {
                fail "$values_path has no value of $row at $corner"
            }
            set figures [converter::read_figures [file join $reference ${bench}_${corner}_main figures.txt]]
            set long [long_value $figures $way]
            set value [dict get $short $row $corner]
            lassign [judge [dict get $limits $row] $value $long] margin difference holds
            puts [format "%-17s %-8s %10.3f %10.3f %10.3f %10.3f  %s" $row $corner $value $long \
                $difference $margin [expr {$holds ? "holds" : "miss"}]]
            if {!$holds} {
                lappend misses "$row at $corner"
            }
        }
    }
    if {[llength $misses] > 0} {
        fail "the margin does not exceed the difference for [join $misses {, }]"
    }
    puts "every margin exceeds its difference"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {short_long::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
