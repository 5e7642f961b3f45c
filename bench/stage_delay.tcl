#!/usr/bin/env tclsh
# Stage delay bench runner
#
# Usage: tclsh bench/stage_delay.tcl [--jobs N] [--compare]
#                                    [--netlist schematic|extracted]
#
#   --jobs N     run up to N ngspice processes at once (default 4)
#   --compare    also run a chain of 20 stages at tt_cold and tt_hot
#                and 0.9 V, check it against 20 times the single-stage
#                delay, and print the figures beside the probe table
#                of the architecture
#   --netlist    simulate the schematic netlist (the default) or the
#                netlist that Magic extracts from the layout, with its
#                wiring capacitance
#
# The runner expands bench/stage_delay.sp for one dl_stage at six
# corners and three supplies, runs each point in its own folder under
# build/bench/stage_delay/ (stage_delay_extracted/ for the extracted
# netlist), and prints the delay table. It writes the CSV file and the
# tables for the report beside that folder. Any failed run, ngspice
# error or missing measurement stops the runner with a message and a
# non-zero exit, and no table is written.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval stage_delay {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build bench]
    variable template [file join $root bench stage_delay.sp]
    variable kit ihp-sg13g2

    # Name each netlist with the command that writes it
    variable netlists [bench::netlists $root dl_stage]

    # Simulate the schematic unless told otherwise
    variable netlist [lindex [dict get $netlists schematic] 0]

    # Run the six corners of the controller limits
    variable corners $bench::corners

    # Add ngspice's default temperature, outside the six corners
    variable extra_corners {
        tt_27c  {mos_tt 27}
    }

    variable supplies {0.75 0.9 1.0}

    # Set the comparison
    variable chain_stages 20
    variable chain_corners {tt_cold tt_hot}
    variable chain_supply 0.9
    variable tolerance 0.10

    # Copy the probe table, 20 stages at L = 3 um, in ns
    variable probe {
        tt_27c  {0.75 302 1.0 192}
        tt_cold {0.75 259 1.0 158}
        ss_hot  {0.75 415 1.0 270}
    }

    # Allow 60 ns per stage in the chain before the input edge turns
    #
    # The slowest stage found is about 21 ns (ss_hot, 0.75 V), so an
    # output that has not switched by then fails its measurement loudly.
    variable settle_ns_per_stage 60

    # Set the time step at and above 0.75 V
    variable step_ns 0.1

    # Describe the bench to the shared runner
    variable spec [dict create \
        name stage_delay \
        measurements {rise_delay fall_delay} \
        positive {rise_delay fall_delay} \
        deck [namespace current]::deck \
        accept [namespace current]::accept]
}

# Report an error and stop
proc stage_delay::fail {message} {
    bench::fail stage_delay $message
}

# Print one progress line
proc stage_delay::say {message} {
    bench::say stage_delay $message
}

# Write the instance lines of the stages under test
#
# The chain runs from node in to node out through n1, n2 and so on.
proc stage_delay::stage_lines {count} {
    if {![string is integer -strict $count] || $count < 1} {
        fail "stage count must be a positive integer, not $count"
    }
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? "in" : "n[expr {$index - 1}]"}]
        set to [expr {$index == $count ? "out" : "n$index"}]
        lappend lines "xdut$index $from $to 0 vsense 0 dl_stage"
    }
    return [join $lines \n]
}

# Make one simulation point
proc stage_delay::point {corner section temp supply stages} {
    set tag [string map {. p} [format %.2f $supply]]
    if {$stages == 1} {
        set name ${corner}_$tag
    } else {
        set name chain${stages}_${corner}_$tag
    }
    set label "$corner, $supply V, $stages [expr {$stages == 1 ? "stage" : "stages"}]"
    return [dict create name $name label $label corner $corner section $section \
        temp $temp supply $supply stages $stages]
}

# Find how much slower a stage is than at 0.75 V, roughly
#
# Below 0.75 V the stage slows about as (V - 0.3 V)^-2, 137 ns at
# 0.45 V at ss_cold against 15.5 ns at 0.75 V. The pulse and the time
# step are stretched by this factor, so a sweep down to 0.45 V settles
# without a 0.1 ns step over microseconds. A step of 0.9 ns at 0.45 V
# moved the delay by less than 0.05%.
proc stage_delay::slowdown {supply} {
    if {![string is double -strict $supply] || $supply <= 0.35} {
        fail "supply must be a number above 0.35 V, not $supply"
    }
    return [expr {max(1.0, ((0.75 - 0.3) / ($supply - 0.3)) ** 2)}]
}

# Fill in the deck fields of one point
proc stage_delay::deck_values {point} {
    variable netlist
    variable settle_ns_per_stage
    variable step_ns
    set supply [dict get $point supply]
    set stages [dict get $point stages]
    set slowdown [slowdown $supply]

    # Hold the pulse high while the whole chain switches
    set width [expr {round($settle_ns_per_stage * $slowdown * ($stages + 2))}]

    return [dict create \
        section [dict get $point section] \
        temp [dict get $point temp] \
        netlist $netlist \
        supply $supply \
        half [expr {$supply / 2.0}] \
        width $width \
        period [expr {2 * $width + 10}] \
        stop [expr {2 * $width + 5}] \
        step [format %.3g [expr {$step_ns * $slowdown}]] \
        stages [stage_lines $stages]]
}

# Write the deck of one point
proc stage_delay::deck {point} {
    variable template
    return [bench::expand stage_delay [bench::read_text stage_delay $template] \
        [deck_values $point]]
}

# Turn the measurements of one run into delays in ns
proc stage_delay::accept {point values} {
    set rise [expr {[dict get $values rise_delay] * 1e9}]
    set fall [expr {[dict get $values fall_delay] * 1e9}]
    set result [dict merge $point [dict create \
        rise $rise fall $fall mean [expr {($rise + $fall) / 2.0}]]]
    return [list $result [format "rise %.3f ns, fall %.3f ns" $rise $fall]]
}

# Choose the netlist under test
#
# Returns its path and the command that writes it.
proc stage_delay::select_netlist {kind} {
    variable netlists
    variable netlist
    set choice [bench::select_netlist stage_delay $netlists $kind]
    set netlist [lindex $choice 0]
    return $choice
}

# Look up one result by corner and supply
proc stage_delay::result {results corner supply {stages 1}} {
    set name [dict get [point $corner - 0 $supply $stages] name]
    if {![dict exists $results $name]} {
        fail "no result for $name"
    }
    return [dict get $results $name]
}

# Format the table as text, one section per figure
proc stage_delay::table_text {results corners} {
    variable supplies
    set text ""
    foreach {key title} {mean "mean of rise and fall" rise "rise" fall "fall"} {
        append text "\nStage delay, $title, ns\n"
        append text [format %-10s corner]
        foreach supply $supplies {
            append text [format %10s "$supply V"]
        }
        append text \n
        foreach corner $corners {
            append text [format %-10s $corner]
            foreach supply $supplies {
                append text [format %10.2f [dict get [result $results $corner $supply] $key]]
            }
            append text \n
        }
    }
    return $text
}

# Format the tables for the report
proc stage_delay::table_rst {results corners} {
    variable supplies
    set header [list Corner]
    foreach supply $supplies {
        lappend header "$supply V"
    }
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach supply $supplies {
            lappend row [format %.2f [dict get [result $results $corner $supply] mean]]
        }
        lappend rows $row
    }
    set text [bench::rst_table $header $rows]

    set header [list Corner]
    foreach supply $supplies {
        lappend header "$supply V rise" "$supply V fall"
    }
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach supply $supplies {
            set entry [result $results $corner $supply]
            lappend row [format %.2f [dict get $entry rise]] [format %.2f [dict get $entry fall]]
        }
        lappend rows $row
    }
    append text \n [bench::rst_table $header $rows]
    return $text
}

# Format the results as CSV
proc stage_delay::table_csv {results corners} {
    variable supplies
    set text "corner,section,temp_c,vsense_v,rise_ns,fall_ns,mean_ns\n"
    foreach corner $corners {
        foreach supply $supplies {
            set entry [result $results $corner $supply]
            append text [format "%s,%s,%s,%s,%.4f,%.4f,%.4f\n" $corner \
                [dict get $entry section] [dict get $entry temp] $supply \
                [dict get $entry rise] [dict get $entry fall] [dict get $entry mean]]
        }
    }
    return $text
}

# Check a chain's delay against the single-stage delay
#
# Returns the ratio of the chain delay to stages times the single-stage
# delay, or fails when it is further from 1 than the tolerance.
proc stage_delay::check_chain {chain single stages tolerance} {
    foreach {label value} [list "chain delay" $chain "single-stage delay" $single] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$label must be a positive number, not $value"
        }
    }
    set ratio [expr {$chain / ($stages * $single)}]
    if {abs($ratio - 1.0) > $tolerance} {
        fail [format "%d-stage chain delay %.2f ns is %.3f times %d x %.3f ns, outside the tolerance of %.0f%%" \
            $stages $chain $ratio $stages $single [expr {$tolerance * 100}]]
    }
    return $ratio
}

# Run the comparison points and check them
proc stage_delay::compare {results folder jobs spiceinit} {
    variable spec
    variable corners
    variable extra_corners
    variable supplies
    variable chain_stages
    variable chain_corners
    variable chain_supply
    variable tolerance
    variable probe

    # Make the chain points and the extra 27 C row
    set points {}
    foreach corner $chain_corners {
        lassign [dict get $corners $corner] section temp
        lappend points [point $corner $section $temp $chain_supply $chain_stages]
    }
    dict for {corner settings} $extra_corners {
        lassign $settings section temp
        foreach supply $supplies {
            lappend points [point $corner $section $temp $supply 1]
        }
    }

    say "compare: [llength $points] runs, $jobs at a time"
    lassign [bench::run_points $spec $folder $points $jobs $spiceinit] extra wall
    say [format "compare: %d runs took %.1f s of wall time" [llength $points] $wall]
    set results [dict merge $results $extra]

    # Compare the chain with the single stage
    set text "\n$chain_stages-stage chain against $chain_stages times one stage, $chain_supply V, tolerance [expr {round($tolerance * 100)}]%\n"
    append text [format "%-10s%16s%16s%10s\n" corner "${chain_stages} x stage" chain ratio]
    set rows {}
    set failures {}
    foreach corner $chain_corners {
        set single [dict get [result $results $corner $chain_supply] mean]
        set chain [dict get [result $results $corner $chain_supply $chain_stages] mean]
        set scaled [expr {$chain_stages * $single}]
        set ratio [expr {$chain / $scaled}]
        append text [format "%-10s%13.1f ns%13.1f ns%10.3f\n" $corner $scaled $chain $ratio]
        lappend rows [list $corner [format %.1f $scaled] [format %.1f $chain] [format %.3f $ratio]]
        if {[catch {check_chain $chain $single $chain_stages $tolerance} message]} {
            lappend failures "$corner: $message"
        }
    }
    set rst [bench::rst_table [list Corner "20 x stage (ns)" "Chain (ns)" Ratio] $rows]

    # Print the probe figures beside the bench's
    append text "\nProbe table against $chain_stages times one stage, ns (tt_27c is an extra row at 27 C, not a corner)\n"
    append text [format "%-10s%14s%14s%8s%14s%14s%8s\n" corner \
        "probe 0.75 V" "bench 0.75 V" ratio "probe 1.0 V" "bench 1.0 V" ratio]
    set rows {}
    foreach corner [dict keys $probe] {
        append text [format %-10s $corner]
        set row [list $corner]
        foreach {supply figure} [dict get $probe $corner] {
            set bench [expr {$chain_stages * [dict get [result $results $corner $supply] mean]}]
            append text [format "%14.0f%14.1f%8.3f" $figure $bench [expr {$bench / $figure}]]
            lappend row $figure [format %.1f $bench] [format %.3f [expr {$bench / $figure}]]
        }
        append text \n
        lappend rows $row
    }
    append rst \n [bench::rst_table [list Corner "Probe 0.75 V" "Bench 0.75 V" Ratio \
        "Probe 1.0 V" "Bench 1.0 V" Ratio] $rows]
    puts -nonewline $text
    flush stdout

    if {[llength $failures] > 0} {
        fail "comparison failed:\n[join $failures \n]"
    }
    return $rst
}

# Run the bench
proc stage_delay::main {arguments} {
    variable build
    variable corners
    variable supplies
    variable kit
    variable template
    variable spec
    set options [bench::parse_arguments stage_delay $arguments]
    set jobs [dict get $options jobs]
    set kind [dict get $options netlist]
    lassign [select_netlist $kind] netlist hint

    # Check the set-up and name the outputs after the netlist
    set outputs [bench::setup stage_delay $kit $template $netlist $hint $build $options $arguments]
    set spiceinit [dict get $outputs spiceinit]
    set folder [dict get $outputs folder]
    set csv [dict get $outputs csv]
    set table_file [dict get $outputs table]
    set compare_file [dict get $outputs compare]

    # Run the table
    set points {}
    dict for {corner settings} $corners {
        lassign $settings section temp
        foreach supply $supplies {
            lappend points [point $corner $section $temp $supply 1]
        }
    }
    set results [bench::run_table stage_delay $spec $folder $points $jobs $spiceinit]

    # Print and write the table
    set names [dict keys $corners]
    puts "\nNetlist: $kind"
    puts -nonewline [table_text $results $names]
    flush stdout
    bench::write_text $csv [table_csv $results $names]
    bench::write_text $table_file [table_rst $results $names]
    say "wrote $csv and $table_file"

    # Compare once with the chain and the probe
    if {[dict get $options compare]} {
        set rst [compare $results $folder $jobs $spiceinit]
        bench::write_text $compare_file $rst
        say "wrote $compare_file"
        say "compare: PASS"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_delay::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
