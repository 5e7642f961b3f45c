#!/usr/bin/env tclsh
# Sample flop bench runner
#
# Usage: tclsh bench/sample_dff.tcl [--jobs N] [--compare]
#                                   [--netlist schematic|extracted]
#
#   --jobs N     run up to N ngspice processes at once (default 4)
#   --compare    also write v(clk) and v(q) of the tt_cold run, find the
#                clock-to-q crossings in them by linear interpolation,
#                and fail when they differ from ngspice's measurements
#                by more than 5%
#   --netlist    simulate the schematic netlist (the default) or the
#                netlist that Magic extracts from the layout, with its
#                wiring capacitance
#
# The runner expands bench/sample_dff.sp for one sample_dff at the six
# controller corners and 1.2 V, runs each corner in its own folder under
# build/bench/sample_dff/ (sample_dff_extracted/ for the extracted
# netlist), decodes the five sampled bits and prints the clock-to-q
# table. It writes the CSV file and the tables for the report beside
# that folder. A failed run, a wrong or undecided bit, or a missing or
# garbled measurement stops the runner with a message and a non-zero
# exit, and no table is written.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval sample_dff {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build bench]
    variable template [file join $root bench sample_dff.sp]
    variable kit ihp-sg13g2

    # Name each netlist with the command that writes it
    variable netlists [bench::netlists $root sample_dff]

    # Simulate the schematic unless told otherwise
    variable netlist [lindex [dict get $netlists schematic] 0]

    # Run the six corners of the controller limits
    variable corners $bench::corners

    # Run every corner at the controller's vdd
    variable supply 1.2

    # Copy the bits and the falling clock edges of the deck, in ns
    variable bits {1 0 1 1 0}
    variable edges {175 425 675 925 1175}

    # Read a level as 1 above 90% and as 0 below 10% of vdd
    variable high_fraction 0.9
    variable low_fraction 0.1

    # Copy the clock-to-q arcs of the deck
    #
    # Each arc starts at a numbered falling clock edge and ends at the
    # next crossing of q in the given direction, both through vdd / 2.
    variable arcs {
        clk_to_q_fall {edge 2 direction fall}
        clk_to_q_rise {edge 3 direction rise}
    }

    # Set the comparison
    variable compare_corner tt_cold
    variable tolerance 0.05
    variable waves_file waves.txt

    # Describe the bench to the shared runner
    variable spec [dict create \
        name sample_dff \
        measurements {q_1 q_2 q_3 q_4 q_5 clk_to_q_fall clk_to_q_rise} \
        positive {clk_to_q_fall clk_to_q_rise} \
        deck [namespace current]::deck \
        accept [namespace current]::accept]
}

# Report an error and stop
proc sample_dff::fail {message} {
    bench::fail sample_dff $message
}

# Print one progress line
proc sample_dff::say {message} {
    bench::say sample_dff $message
}

# Make one simulation point
#
# A point with waves set also writes v(clk) and v(q) for the comparison.
proc sample_dff::point {corner section temp {waves 0}} {
    variable supply
    return [dict create name $corner label "$section, $temp C, $supply V" \
        corner $corner section $section temp $temp supply $supply waves $waves]
}

# Choose the netlist under test
#
# Returns its path and the command that writes it.
proc sample_dff::select_netlist {kind} {
    variable netlists
    variable netlist
    set choice [bench::select_netlist sample_dff $netlists $kind]
    set netlist [lindex $choice 0]
    return $choice
}

# Write the deck of one point
#
# For the comparison, add a wrdata command in front of the results
# block, so the waveform comes from the same run as the measurements.
proc sample_dff::deck {point} {
    variable template
    variable netlist
    variable waves_file
    set supply [dict get $point supply]
    set deck [bench::expand sample_dff [bench::read_text sample_dff $template] \
        [dict create section [dict get $point section] temp [dict get $point temp] \
            netlist $netlist supply $supply half [expr {$supply / 2.0}]]]
    if {![dict get $point waves]} {
        return $deck
    }

    # Insert the waveform lines, once
    set marker "echo sample_dff_results_begin\n"
    set found [regexp -all -line {^echo sample_dff_results_begin$} $deck]
    if {$found != 1} {
        fail "deck template has $found results markers, where the waveform needs one"
    }
    set lines "* Write the waveforms for the second measurement\n"
    append lines "set wr_singlescale\nset wr_vecnames\n"
    append lines "wrdata $waves_file v(clk) v(q)\n\n"
    return [string map [list $marker $lines$marker] $deck]
}

# Decode one level of q as a bit
#
# A level between 10% and 90% of vdd is undecided and fails.
proc sample_dff::decode {level supply} {
    variable high_fraction
    variable low_fraction
    if {$level > $high_fraction * $supply} {
        return 1
    }
    if {$level < $low_fraction * $supply} {
        return 0
    }
    fail [format "level %.4f V is between %.0f%% and %.0f%% of %.2f V, undecided" \
        $level [expr {$low_fraction * 100}] [expr {$high_fraction * 100}] $supply]
}

# Decode the five levels of q and check them against the bits
#
# Every wrong or undecided bit is listed in one message, with its edge.
proc sample_dff::check_bits {values supply} {
    variable bits
    variable edges
    set read {}
    set problems {}
    set index 0
    foreach expected $bits edge $edges {
        incr index
        set level [dict get $values q_$index]
        set where "q_$index after falling clock edge $index at $edge ns"
        if {[catch {decode $level $supply} bit]} {
            regsub {^sample_dff: } $bit {} bit
            lappend problems "$where: $bit, expected $expected"
            lappend read ?
        } elseif {$bit != $expected} {
            lappend problems [format "%s reads %d (%.4f V), expected %d" $where $bit $level $expected]
            lappend read $bit
        } else {
            lappend read $bit
        }
    }
    if {[llength $problems] > 0} {
        fail "wrong bits [join $read {}] against [join $bits {}]:\n[join $problems \n]"
    }
    return $read
}

# Check one run's levels and turn its clock-to-q times into ns
proc sample_dff::accept {point values} {
    set read [check_bits $values [dict get $point supply]]
    set rise [expr {[dict get $values clk_to_q_rise] * 1e9}]
    set fall [expr {[dict get $values clk_to_q_fall] * 1e9}]
    set levels [lmap index {1 2 3 4 5} {dict get $values q_$index}]
    set result [dict merge $point [dict create bits $read levels $levels rise $rise fall $fall]]
    return [list $result [format "bits %s, clk to q rise %.4f ns, fall %.4f ns" \
        [join $read {}] $rise $fall]]
}

# Read a waveform that wrdata wrote
#
# Expects a header 'time v(clk) v(q)' and three numbers on every line,
# with time never falling. Returns lists of time, clk and q.
proc sample_dff::parse_waves {text} {
    set lines [split [string trim $text] \n]
    set header [string trim [lindex $lines 0]]
    if {[regexp -all -inline {\S+} $header] ne {time v(clk) v(q)}} {
        fail "waveform header is '$header', not 'time v(clk) v(q)'"
    }
    set times {}
    set clock {}
    set output {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "garbled waveform line $number: [string trim $line]"
        }
        foreach field $fields {
            if {![bench::is_number $field]} {
                fail "garbled waveform line $number: [string trim $line]"
            }
        }
        lassign $fields time clk q
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            fail "waveform time falls at line $number: [string trim $line]"
        }
        lappend times $time
        lappend clock $clk
        lappend output $q
    }
    if {[llength $times] < 2} {
        fail "waveform has [llength $times] points, too few to interpolate"
    }
    return [list $times $clock $output]
}

# Find a crossing of a level by linear interpolation
#
# Returns the time of the count-th crossing in direction rise or fall,
# counting only crossings after the time after when it is given. A
# crossing runs from a point on one side of the level to a point on the
# level or beyond.
proc sample_dff::crossing {times values level direction count {after {}}} {
    set found 0
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crosses [expr {$previous < $level && $value >= $level}]
        } else {
            set crosses [expr {$previous > $level && $value <= $level}]
        }
        if {$crosses} {
            set at [expr {$previous_time + ($level - $previous)
                * ($time - $previous_time) / double($value - $previous)}]
            if {$after eq "" || $at > $after} {
                incr found
                if {$found == $count} {
                    return $at
                }
            }
        }
        set previous_time $time
        set previous $value
    }
    set message [format "the waveform crosses %.3f V %sing %d times, not %d" \
        $level $direction $found $count]
    if {$after ne ""} {
        append message [format " after %.4f ns" [expr {$after * 1e9}]]
    }
    fail $message
}

# Measure the clock-to-q arcs in a waveform
#
# Returns for each arc its delay, its clock crossing and its q crossing,
# all in ns.
proc sample_dff::measure_waves {text supply} {
    variable arcs
    lassign [parse_waves $text] times clock output
    set half [expr {$supply / 2.0}]
    set figures [dict create]
    dict for {arc settings} $arcs {
        set edge [dict get $settings edge]
        set direction [dict get $settings direction]
        if {[catch {crossing $times $clock $half fall $edge} start]} {
            fail "$arc: v(clk) has no falling edge $edge: [regsub {^sample_dff: } $start {}]"
        }
        if {[catch {crossing $times $output $half $direction 1 $start} end]} {
            fail "$arc: v(q) does not $direction after falling clock edge $edge: [regsub {^sample_dff: } $end {}]"
        }
        dict set figures $arc [dict create delay [expr {($end - $start) * 1e9}] \
            clock [expr {$start * 1e9}] q [expr {$end * 1e9}]]
    }
    return $figures
}

# Check a waveform figure against ngspice's measurement
#
# Returns the waveform figure divided by the measured one, or fails when
# it is further from 1 than the tolerance.
proc sample_dff::check_agreement {label measured waveform tolerance} {
    foreach {source value} [list measured $measured waveform $waveform] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$label: the $source figure must be a positive number, not $value"
        }
    }
    set ratio [expr {$waveform / double($measured)}]
    if {abs($ratio - 1.0) > $tolerance} {
        fail [format "%s: the waveform gives %.4f ns and meas %.4f ns, a ratio of %.4f, outside %.0f%%" \
            $label $waveform $measured $ratio [expr {$tolerance * 100}]]
    }
    return $ratio
}

# Compare the measurements of one run with its waveform file
proc sample_dff::compare {result path} {
    variable tolerance
    set figures [measure_waves [bench::read_text sample_dff $path] [dict get $result supply]]

    # Compare both arcs and list every failure
    set text "\nClock to q of [dict get $result corner], meas against the waveform, tolerance [expr {round($tolerance * 100)}]%\n"
    append text [format "%-16s%14s%14s%10s%16s%16s\n" arc meas waveform ratio \
        "clock crossing" "q crossing"]
    set rows {}
    set failures {}
    foreach {arc key} {clk_to_q_rise rise clk_to_q_fall fall} {
        set measured [dict get $result $key]
        set waveform [dict get $figures $arc delay]
        set clock [dict get $figures $arc clock]
        set q [dict get $figures $arc q]
        set ratio [expr {$waveform / $measured}]
        append text [format "%-16s%11.4f ns%11.4f ns%10.5f%13.4f ns%13.4f ns\n" \
            $arc $measured $waveform $ratio $clock $q]
        lappend rows [list $arc [format %.4f $measured] [format %.4f $waveform] \
            [format %.5f $ratio] [format %.4f $clock] [format %.4f $q]]
        if {[catch {check_agreement $arc $measured $waveform $tolerance} message]} {
            lappend failures [regsub {^sample_dff: } $message {}]
        }
    }
    puts -nonewline $text
    flush stdout
    if {[llength $failures] > 0} {
        fail "comparison failed:\n[join $failures \n]"
    }
    return [bench::rst_table [list Arc "meas (ns)" "Waveform (ns)" Ratio \
        "Clock crossing (ns)" "q crossing (ns)"] $rows]
}

# Format the table as text
proc sample_dff::table_text {results corners kind} {
    variable bits
    set text "\nSample flop, $kind netlist, bits [join $bits {}] expected\n"
    append text [format "%-10s%8s%16s%16s\n" corner bits "clk to q rise" "clk to q fall"]
    foreach corner $corners {
        set entry [dict get $results $corner]
        append text [format "%-10s%8s%13.4f ns%13.4f ns\n" $corner \
            [join [dict get $entry bits] {}] [dict get $entry rise] [dict get $entry fall]]
    }
    return $text
}

# Format the tables for the report
proc sample_dff::table_rst {results corners} {
    variable bits
    set header [list Corner]
    foreach index {1 2 3 4 5} {
        lappend header "Edge $index"
    }
    set rows [list [list expected {*}$bits]]
    foreach corner $corners {
        lappend rows [list $corner {*}[dict get $results $corner bits]]
    }
    set text [bench::rst_table $header $rows]

    # Give the level nearest the undecided band of each corner
    set rows {}
    foreach corner $corners {
        set entry [dict get $results $corner]
        set lowest_one {}
        set highest_zero {}
        foreach bit [dict get $entry bits] level [dict get $entry levels] {
            if {$bit == 1 && ($lowest_one eq "" || $level < $lowest_one)} {
                set lowest_one $level
            }
            if {$bit == 0 && ($highest_zero eq "" || $level > $highest_zero)} {
                set highest_zero $level
            }
        }
        lappend rows [list $corner [format %.4f $lowest_one] [format %.4f $highest_zero] \
            [format %.4f [dict get $entry rise]] [format %.4f [dict get $entry fall]]]
    }
    append text \n [bench::rst_table [list Corner "Lowest 1 (V)" "Highest 0 (V)" \
        "Clk to q rise (ns)" "Clk to q fall (ns)"] $rows]
    return $text
}

# Format the results as CSV
proc sample_dff::table_csv {results corners kind} {
    set text "corner,section,temp_c,vdd_v,netlist,bits,q_1_v,q_2_v,q_3_v,q_4_v,q_5_v,clk_to_q_rise_ns,clk_to_q_fall_ns\n"
    foreach corner $corners {
        set entry [dict get $results $corner]
        append text [format "%s,%s,%s,%s,%s,%s,%s,%.5f,%.5f\n" $corner \
            [dict get $entry section] [dict get $entry temp] [dict get $entry supply] \
            $kind [join [dict get $entry bits] {}] \
            [join [lmap level [dict get $entry levels] {format %.5f $level}] ,] \
            [dict get $entry rise] [dict get $entry fall]]
    }
    return $text
}

# Run the bench
proc sample_dff::main {arguments} {
    variable build
    variable corners
    variable kit
    variable template
    variable spec
    variable compare_corner
    variable waves_file
    set options [bench::parse_arguments sample_dff $arguments]
    set jobs [dict get $options jobs]
    set kind [dict get $options netlist]
    set comparing [dict get $options compare]
    lassign [select_netlist $kind] netlist hint

    # Check the set-up and name the outputs after the netlist
    set outputs [bench::setup sample_dff $kit $template $netlist $hint $build $options $arguments]
    set spiceinit [dict get $outputs spiceinit]
    set folder [dict get $outputs folder]
    set csv [dict get $outputs csv]
    set table_file [dict get $outputs table]
    set compare_file [dict get $outputs compare]

    # Run the six corners
    set points {}
    dict for {corner settings} $corners {
        lassign $settings section temp
        lappend points [point $corner $section $temp \
            [expr {$comparing && $corner eq $compare_corner}]]
    }
    set results [bench::run_table sample_dff $spec $folder $points $jobs $spiceinit]

    # Print and write the table
    set names [dict keys $corners]
    puts -nonewline [table_text $results $names $kind]
    flush stdout
    bench::write_text $csv [table_csv $results $names $kind]
    bench::write_text $table_file [table_rst $results $names]
    say "wrote $csv and $table_file"

    # Compare once with the waveform
    if {$comparing} {
        set rst [compare [dict get $results $compare_corner] \
            [file join $folder $compare_corner $waves_file]]
        bench::write_text $compare_file $rst
        say "wrote $compare_file"
        say "compare: PASS"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sample_dff::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
