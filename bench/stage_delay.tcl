#!/usr/bin/env tclsh
# Stage delay bench runner
#
# Usage: tclsh bench/stage_delay.tcl [--jobs N] [--compare]
#
#   --jobs N    run up to N ngspice processes at once (default 4)
#   --compare   also run a chain of 20 stages at tt_cold and tt_hot
#               and 0.9 V, check it against 20 times the single-stage
#               delay, and print the figures beside the probe table
#               of the architecture
#
# The runner expands bench/stage_delay.sp for one dl_stage at six
# corners and three supplies, runs each point in its own folder under
# build/bench/stage_delay/, and prints the delay table. It writes
# build/bench/stage_delay.csv and the tables for the report. Any failed
# run, ngspice error or missing measurement stops the runner with a
# message and a non-zero exit, and no table is written.

package require Tcl 8.6

namespace eval stage_delay {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build bench]
    variable template [file join $root bench stage_delay.sp]
    variable netlist [file join $root build netlist dl_stage.spice]
    variable kit ihp-sg13g2

    # Copy the six corners of the controller limits
    variable corners {
        tt_cold {mos_tt -40}
        tt_hot  {mos_tt 125}
        ss_cold {mos_ss -40}
        ss_hot  {mos_ss 125}
        ff_cold {mos_ff -40}
        ff_hot  {mos_ff 125}
    }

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

    # Kill a run that takes longer than this
    variable timeout_ms 600000

    variable measurements {rise_delay fall_delay}
    variable pool
}

# Report an error and stop
proc stage_delay::fail {message} {
    return -code error -errorcode STAGE_DELAY "stage_delay: $message"
}

# Print one progress line
proc stage_delay::say {message} {
    puts stdout "stage_delay: $message"
    flush stdout
}

# Read a whole file
proc stage_delay::read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file by way of a scratch copy
proc stage_delay::write_text {path text} {
    file mkdir [file dirname $path]
    set scratch $path.partial
    set channel [open $scratch w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $scratch $path
}

# Expand the ${name} fields of a deck template
#
# Only ${name} is replaced, so ngspice's own $ syntax would pass through.
proc stage_delay::expand {text values} {
    set fields [lsort -unique [regexp -all -inline {\$\{[A-Za-z_][A-Za-z0-9_]*\}} $text]]
    set mapping {}
    foreach field $fields {
        set name [string range $field 2 end-1]
        if {![dict exists $values $name]} {
            fail "deck template uses $name, which the runner does not set"
        }
        lappend mapping $field [dict get $values $name]
    }
    return [string map $mapping $text]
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
        lappend lines "xdut$index $from $to vsense 0 dl_stage"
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
    return [dict create name $name corner $corner section $section \
        temp $temp supply $supply stages $stages]
}

# Fill in the deck fields of one point
proc stage_delay::deck_values {point} {
    variable netlist
    variable settle_ns_per_stage
    set supply [dict get $point supply]
    set stages [dict get $point stages]

    # Hold the pulse high while the whole chain switches
    set width [expr {$settle_ns_per_stage * ($stages + 2)}]

    return [dict create \
        section [dict get $point section] \
        temp [dict get $point temp] \
        netlist $netlist \
        supply $supply \
        half [expr {$supply / 2.0}] \
        width $width \
        period [expr {2 * $width + 10}] \
        stop [expr {2 * $width + 5}] \
        stages [stage_lines $stages]]
}

# Check the kit, the models and the netlist
proc stage_delay::check_setup {} {
    variable kit
    variable netlist
    variable template
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice models cornerMOSlv.lib]
    foreach path [list $spiceinit $models] {
        if {![file readable $path]} {
            fail "kit file $path is missing"
        }
    }
    if {![file readable $netlist]} {
        fail "$netlist is missing, run `tclsh tool/mistyrail.tcl netlist` first"
    }
    if {![file readable $template]} {
        fail "deck template $template is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    return $spiceinit
}

# Read the ngspice version
proc stage_delay::ngspice_version {} {
    catch {exec ngspice --version < /dev/null} text
    if {![regexp {ngspice-[0-9A-Za-z.+-]+} $text version]} {
        fail "cannot read the ngspice version from: [string range $text 0 200]"
    }
    return $version
}

# Write the deck and the kit's .spiceinit into the point's folder
proc stage_delay::prepare {point folder spiceinit} {
    variable template
    file delete -force $folder
    file mkdir $folder
    set deck [expand [read_text $template] [deck_values $point]]
    write_text [file join $folder stage_delay.sp] $deck
    file copy -force $spiceinit [file join $folder .spiceinit]
}

# Check a number as ngspice prints it
proc stage_delay::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Parse one ngspice log into its measurements, in seconds
#
# Every problem found is listed in one message: ngspice error lines,
# a missing or unclosed results block, a garbled line inside it, and a
# missing, repeated or non-positive measurement.
proc stage_delay::parse_log {text} {
    variable measurements
    set problems {}
    set lines [split $text \n]

    # Find ngspice errors anywhere in the log
    foreach line $lines {
        if {[regexp -nocase {^\s*(error\M|fatal)|simulation\(s\) aborted|timestep too small} $line]} {
            lappend problems "ngspice reported: [string trim $line]"
        }
    }

    # Find the results block
    set begin [lsearch -exact $lines stage_delay_results_begin]
    set end [lsearch -exact $lines stage_delay_results_end]
    set values [dict create]
    set seen {}
    if {$begin < 0} {
        lappend problems "log has no results block, the deck did not reach its measurements"
    } elseif {$end < $begin} {
        lappend problems "results block is not closed, the run was cut short"
    } else {

        # Read name = number lines
        foreach line [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] {
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                lappend problems "garbled result line: [string trim $line]"
                continue
            }
            if {$name ni $measurements} {
                lappend problems "unexpected result $name"
                continue
            }
            if {$name in $seen} {
                lappend problems "measurement $name is printed twice"
                continue
            }
            lappend seen $name
            if {![is_number $value]} {
                lappend problems "measurement $name has a garbled number: $value"
                continue
            }
            if {$value <= 0} {
                lappend problems "measurement $name is not positive: $value"
                continue
            }
            dict set values $name $value
        }
    }

    # Demand every measurement
    if {$begin >= 0 && $end > $begin} {
        foreach name $measurements {
            if {$name ni $seen} {
                lappend problems "measurement $name is missing"
            }
        }
    }

    if {[llength $problems] > 0} {
        fail [join $problems \n]
    }
    return $values
}

# Judge one finished run from its exit status and log
#
# The status is an exit code, or a phrase such as "was killed by SIGKILL".
proc stage_delay::judge_run {text status} {
    if {$status ne "0"} {
        set reasons {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error\M|fatal)} $line]} {
                lappend reasons [string trim $line]
            }
        }
        if {[string is integer -strict $status]} {
            set message "ngspice exited with status $status"
        } else {
            set message "ngspice $status"
        }
        if {[llength $reasons] > 0} {
            append message ":\n" [join $reasons \n]
        }
        fail $message
    }
    return [parse_log $text]
}

# Start one ngspice process in the point's folder
#
# ngspice reads .spiceinit from its working folder, so change into the
# folder just long enough to start the process.
proc stage_delay::start_run {point} {
    variable build
    variable pool
    variable timeout_ms
    set name [dict get $point name]
    set folder [file join $build stage_delay $name]

    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b stage_delay.sp < /dev/null 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set log [open [file join $folder ngspice.log] w]

    set pool($channel) [dict create point $point log $log \
        start [clock milliseconds] timed_out 0]
    dict set pool($channel) timer [after $timeout_ms \
        [list [namespace current]::time_out $channel]]
    fileevent $channel readable [list [namespace current]::collect $channel]
    incr pool(running)
    set stages [dict get $point stages]
    say "start $name ([dict get $point corner], [dict get $point supply] V,\
        $stages [expr {$stages == 1 ? "stage" : "stages"}])"
}

# Kill one run that has gone past its time
proc stage_delay::time_out {channel} {
    variable pool
    dict set pool($channel) timed_out 1
    catch {exec kill {*}[pid $channel]}
}

# Copy a run's output into its log and finish it at the end
proc stage_delay::collect {channel} {
    variable pool
    set state $pool($channel)
    puts -nonewline [dict get $state log] [read $channel]
    if {![eof $channel]} {
        return
    }

    # Read the exit status
    after cancel [dict get $state timer]
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "was killed by [lindex $code 2]" }
            default { set status $message }
        }
    }
    close [dict get $state log]
    unset pool($channel)
    finish [dict get $state point] $status [dict get $state timed_out] \
        [expr {([clock milliseconds] - [dict get $state start]) / 1000.0}]
}

# Judge a finished run and record its result
proc stage_delay::finish {point status timed_out seconds} {
    variable build
    variable pool
    set name [dict get $point name]
    set log [file join $build stage_delay $name ngspice.log]
    incr pool(running) -1
    incr pool(finished)
    set count "$pool(finished)/$pool(total)"

    if {$timed_out} {
        set status [format "was killed after %.1f s, past the time limit" $seconds]
    }
    if {[catch {judge_run [read_text $log] $status} message]} {
        regsub {^stage_delay: } $message {} message
        say "FAIL $name ($count) after [format %.1f $seconds] s"
        lappend pool(failures) "$name (log $log):\n$message"
    } else {
        set rise [expr {[dict get $message rise_delay] * 1e9}]
        set fall [expr {[dict get $message fall_delay] * 1e9}]
        dict set pool(results) $name [dict merge $point [dict create \
            rise $rise fall $fall mean [expr {($rise + $fall) / 2.0}] \
            seconds $seconds]]
        say [format "done %s (%s) in %.1f s, rise %.3f ns, fall %.3f ns" \
            $name $count $seconds $rise $fall]
    }
    set pool(event) 1
}

# Run points with up to jobs processes at once
#
# After a failure no new run starts, the running ones finish, and all
# failures are reported together.
proc stage_delay::run_points {points jobs spiceinit} {
    variable build
    variable pool
    array unset pool
    set pool(running) 0
    set pool(finished) 0
    set pool(total) [llength $points]
    set pool(results) [dict create]
    set pool(failures) {}

    # Write every deck before starting any run
    foreach point $points {
        prepare $point [file join $build stage_delay [dict get $point name]] $spiceinit
    }

    set waiting $points
    set start [clock milliseconds]
    while {[llength $waiting] > 0 || $pool(running) > 0} {
        while {$pool(running) < $jobs && [llength $waiting] > 0
                && [llength $pool(failures)] == 0} {
            set waiting [lassign $waiting point]
            start_run $point
        }
        if {$pool(running) == 0} {
            break
        }
        vwait [namespace current]::pool(event)
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    if {[llength $pool(failures)] > 0} {
        set skipped [expr {[llength $points] - $pool(finished)}]
        fail "[llength $pool(failures)] of [llength $points] runs failed,\
            $skipped not started:\n[join $pool(failures) \n\n]"
    }
    return [list $pool(results) $wall]
}

# Find the shortest, median and longest run time
proc stage_delay::run_times {results} {
    set times [lsort -real [lmap {name result} $results {dict get $result seconds}]]
    set middle [lindex $times [expr {[llength $times] / 2}]]
    return [list [lindex $times 0] $middle [lindex $times end]]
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

# Format one reStructuredText simple table
proc stage_delay::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n[rst_row $header $widths]\n$rule\n"
    foreach row $rows {
        append text [rst_row $row $widths] \n
    }
    append text "$rule\n"
    return $text
}

# Format one row of a simple table
proc stage_delay::rst_row {row widths} {
    set cells {}
    foreach cell $row width $widths {
        lappend cells [format %-${width}s $cell]
    }
    return [string trimright [join $cells "  "]]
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
    set text [rst_table $header $rows]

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
    append text \n [rst_table $header $rows]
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
proc stage_delay::compare {results jobs spiceinit} {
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
    lassign [run_points $points $jobs $spiceinit] extra wall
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
    set rst [rst_table [list Corner "20 x stage (ns)" "Chain (ns)" Ratio] $rows]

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
    append rst \n [rst_table [list Corner "Probe 0.75 V" "Bench 0.75 V" Ratio \
        "Probe 1.0 V" "Bench 1.0 V" Ratio] $rows]
    puts -nonewline $text
    flush stdout

    if {[llength $failures] > 0} {
        fail "comparison failed:\n[join $failures \n]"
    }
    return $rst
}

# Parse the command line
proc stage_delay::parse_arguments {arguments} {
    set options [dict create jobs 4 compare 0]
    set usage "usage: tclsh bench/stage_delay.tcl \[--jobs N\] \[--compare\]"
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --jobs {
                if {[llength $arguments] == 0} {
                    fail "--jobs needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                if {![string is integer -strict $value] || $value < 1} {
                    fail "--jobs needs a positive integer, not $value"
                }
                dict set options jobs $value
            }
            --compare {
                dict set options compare 1
            }
            default {
                fail "unknown argument $word\n$usage"
            }
        }
    }
    return $options
}

# Run the bench
proc stage_delay::main {arguments} {
    variable build
    variable corners
    variable supplies
    variable kit
    set options [parse_arguments $arguments]
    set jobs [dict get $options jobs]
    set spiceinit [check_setup]
    set ::env(PDK) $kit

    # Remove the outputs of an earlier run
    set csv [file join $build stage_delay.csv]
    set table_file [file join $build stage_delay_table.rst]
    set compare_file [file join $build stage_delay_compare.rst]
    file delete -force [file join $build stage_delay] $csv $table_file $compare_file

    say "command: [join [list tclsh $::argv0 {*}$arguments]]"
    say "[ngspice_version], PDK=$::env(PDK), PDK_ROOT=$::env(PDK_ROOT)"

    # Run the table
    set points {}
    dict for {corner settings} $corners {
        lassign $settings section temp
        foreach supply $supplies {
            lappend points [point $corner $section $temp $supply 1]
        }
    }
    say "table: [llength $points] runs, $jobs at a time"
    lassign [run_points $points $jobs $spiceinit] results wall
    lassign [run_times $results] fastest middle slowest
    say [format "table: %d runs took %.1f s of wall time, one run %.1f to %.1f s (median %.1f s)" \
        [llength $points] $wall $fastest $slowest $middle]

    # Print and write the table
    set names [dict keys $corners]
    puts -nonewline [table_text $results $names]
    flush stdout
    write_text $csv [table_csv $results $names]
    write_text $table_file [table_rst $results $names]
    say "wrote $csv and $table_file"

    # Compare once with the chain and the probe
    if {[dict get $options compare]} {
        set rst [compare $results $jobs $spiceinit]
        write_text $compare_file $rst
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
