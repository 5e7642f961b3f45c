# Shared ngspice runner
#
# The parts that every bench runner in bench/ shares: files, deck
# expansion, the kit and simulator checks, run folders with the kit's
# .spiceinit, log parsing and a pool of parallel ngspice runs.
#
# A runner describes its bench in a dictionary, its spec:
#
#   name          bench name, the prefix of every message and of the
#                 NAME_results_begin and NAME_results_end markers
#   measurements  names the deck prints between the markers
#   positive      those of them that must be greater than zero
#   deck          command prefix that returns the deck text of a point
#   accept        command prefix that takes a point and its measurements,
#                 returns its result and a summary line, or fails
#   retries       optional list of string maps, each a change of the deck
#                 to try in turn when ngspice stops on a too-small time
#                 step, such as another integration method or step
#
# A point is a dictionary with at least a name, which names its run
# folder, and a label for the progress lines. The pool runs each point
# in its own folder, with the deck as NAME.sp, a copy of the kit's
# .spiceinit and the log ngspice.log. It sets no time limit, so a stuck
# run is left for ngspice to end.

package require Tcl 8.6

namespace eval bench {
    variable pool

    # Copy the six corners of the controller limits
    variable corners {
        tt_cold {mos_tt -40}
        tt_hot  {mos_tt 125}
        ss_cold {mos_ss -40}
        ss_hot  {mos_ss 125}
        ff_cold {mos_ff -40}
        ff_hot  {mos_ff 125}
    }
}

# Name a cell's two netlists with the commands that write them
proc bench::netlists {root cell} {
    return [dict create \
        schematic [list [file join $root build netlist $cell.spice] \
            "tclsh tool/mistyrail.tcl netlist"] \
        extracted [list [file join $root build extracted $cell.spice] \
            "signoff extract signoff/controller.toml $cell"]]
}

# Pick a netlist and the command that writes it
proc bench::select_netlist {name netlists kind} {
    if {![dict exists $netlists $kind]} {
        fail $name "--netlist takes schematic or extracted, not $kind"
    }
    return [dict get $netlists $kind]
}

# Parse a runner's command line
proc bench::parse_arguments {name arguments} {
    set options [dict create jobs 4 compare 0 netlist schematic clocks ""]
    set usage "usage: tclsh bench/$name.tcl \[--jobs N\] \[--compare\]\
        \[--netlist schematic|extracted\] \[--clocks FILE\]"
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --jobs {
                if {[llength $arguments] == 0} {
                    fail $name "--jobs needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                if {![string is integer -strict $value] || $value < 1} {
                    fail $name "--jobs needs a positive integer, not $value"
                }
                dict set options jobs $value
            }
            --compare {
                dict set options compare 1
            }
            --netlist {
                if {[llength $arguments] == 0} {
                    fail $name "--netlist needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                if {$value ni {schematic extracted}} {
                    fail $name "--netlist takes schematic or extracted, not $value"
                }
                dict set options netlist $value
            }
            --clocks {
                if {[llength $arguments] == 0} {
                    fail $name "--clocks needs a file\n$usage"
                }
                set arguments [lassign $arguments value]
                dict set options clocks $value
            }
            default {
                fail $name "unknown argument $word\n$usage"
            }
        }
    }
    return $options
}

# Read each corner's clocks for the three rails
#
# Takes a CSV with the columns corner, f_075_mhz, f_090_mhz and
# f_100_mhz, as predict.csv has them. Returns, for each corner, pairs of
# rail in V and clock in MHz. Fails on a missing file or column, a
# garbled or non-positive clock, or a corner of the six that it lacks.
proc bench::read_clocks {name path} {
    variable corners
    set lines [lmap line [split [string trim [read_text $name $path]] \n] {
        expr {[string index $line 0] eq "#" ? [continue] : $line}
    }]
    set header [split [lindex $lines 0] ,]
    set columns {}
    foreach column {corner f_075_mhz f_090_mhz f_100_mhz} {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            fail $name "clock file $path has no $column column"
        }
        lappend columns $index
    }
    set clocks [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        set corner [lindex $fields [lindex $columns 0]]
        set pairs {}
        foreach rail {0.75 0.9 1.0} index [lrange $columns 1 end] {
            set mhz [lindex $fields $index]
            if {![is_number $mhz] || $mhz <= 0} {
                fail $name "clock file $path gives a garbled clock for $corner at $rail V: '$mhz'"
            }
            lappend pairs $rail $mhz
        }
        dict set clocks $corner $pairs
    }
    foreach corner [dict keys $corners] {
        if {![dict exists $clocks $corner]} {
            fail $name "clock file $path has no clocks for $corner"
        }
    }
    return $clocks
}

# Set up a bench run and name its outputs
#
# Checks the kit, the deck and the netlist, names the run folder and the
# CSV, table and comparison files after the netlist, removes those of an
# earlier run, and prints the set-up. Returns the output paths and the
# kit's .spiceinit.
proc bench::setup {name kit template netlist hint build options arguments} {
    set spiceinit [check_setup $name $kit $template $netlist $hint]
    set ::env(PDK) $kit

    set kind [dict get $options netlist]
    set run [expr {$kind eq "schematic" ? $name : "${name}_$kind"}]
    set outputs [dict create \
        folder [file join $build $run] \
        csv [file join $build $run.csv] \
        table [file join $build ${run}_table.rst] \
        compare [file join $build ${run}_compare.rst]]
    file delete -force {*}[dict values $outputs]

    say $name "command: [join [list tclsh $::argv0 {*}$arguments]]"
    say $name "[ngspice_version $name], PDK=$::env(PDK), PDK_ROOT=$::env(PDK_ROOT)"
    say $name "netlist: $kind, $netlist"
    dict set outputs spiceinit $spiceinit
    return $outputs
}

# Run the points of a table and print its wall times
proc bench::run_table {name spec folder points jobs spiceinit} {
    say $name "table: [llength $points] runs, $jobs at a time"
    lassign [run_points $spec $folder $points $jobs $spiceinit] results wall
    lassign [run_times $results] fastest middle slowest
    say $name [format "table: %d runs took %.1f s of wall time, one run %.1f to %.1f s (median %.1f s)" \
        [llength $points] $wall $fastest $slowest $middle]
    return $results
}

# Report an error and stop
proc bench::fail {name message} {
    return -code error -errorcode [list BENCH $name] "$name: $message"
}

# Print one progress line
proc bench::say {name message} {
    puts stdout "$name: $message"
    flush stdout
}

# Read a whole file
proc bench::read_text {name path} {
    if {![file readable $path]} {
        fail $name "$path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file by way of a scratch copy
proc bench::write_text {path text} {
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
# Comment lines are left as they are, so a header may name ${name} as
# text. Every field on the other lines must have a value.
proc bench::expand {name text values} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} {
            lappend lines $line
            continue
        }
        set mapping {}
        foreach field [lsort -unique [regexp -all -inline {\$\{[A-Za-z_][A-Za-z0-9_]*\}} $line]] {
            set field_name [string range $field 2 end-1]
            if {![dict exists $values $field_name]} {
                fail $name "deck template uses $field_name, which the runner does not set"
            }
            lappend mapping $field [dict get $values $field_name]
        }
        lappend lines [string map $mapping $line]
    }
    return [join $lines \n]
}

# Check that a netlist exists
#
# The hint is the command that writes it.
proc bench::require_netlist {name netlist hint} {
    if {![file readable $netlist]} {
        fail $name "$netlist is missing, run `$hint` first"
    }
}

# Check the kit, the models, the netlist, the template and ngspice
#
# An empty netlist is a deck that places the kit's devices itself.
# Returns the path of the kit's .spiceinit.
proc bench::check_setup {name kit template netlist hint} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail $name "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice models cornerMOSlv.lib]
    foreach path [list $spiceinit $models] {
        if {![file readable $path]} {
            fail $name "kit file $path is missing"
        }
    }
    if {$netlist ne ""} {
        require_netlist $name $netlist $hint
    }
    if {![file readable $template]} {
        fail $name "deck template $template is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        fail $name "ngspice is not on PATH"
    }
    return $spiceinit
}

# Read the ngspice version
proc bench::ngspice_version {name} {
    catch {exec ngspice --version < /dev/null} text
    if {![regexp {ngspice-[0-9A-Za-z.+-]+} $text version]} {
        fail $name "cannot read the ngspice version from: [string range $text 0 200]"
    }
    return $version
}

# Write the deck and the kit's .spiceinit into a fresh run folder
proc bench::prepare {name folder deck spiceinit} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder $name.sp] $deck
    file copy -force $spiceinit [file join $folder .spiceinit]
}

# Check a number as ngspice prints it
proc bench::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Decode a logic level as a bit, or fail when it is undecided
#
# A level above 90% of the supply reads 1 and one below 10% reads 0.
proc bench::decode_level {name level supply} {
    if {![is_number $level]} {
        fail $name "level $level is not a number"
    }
    if {$level > 0.9 * $supply} {
        return 1
    }
    if {$level < 0.1 * $supply} {
        return 0
    }
    fail $name [format "level %.4f V lies between 10%% and 90%% of %.2f V, undecided" $level $supply]
}

# Parse one ngspice log into its measurements, in SI units
#
# Every problem found is listed in one message: ngspice error lines,
# a missing or unclosed results block, a garbled line inside it, and a
# missing, repeated, unexpected or garbled measurement, or one that the
# spec wants positive and is not.
proc bench::parse_log {spec text} {
    set name [dict get $spec name]
    set measurements [dict get $spec measurements]
    set positive [dict get $spec positive]
    set problems {}
    set lines [split $text \n]

    # Find ngspice errors anywhere in the log
    foreach line $lines {
        if {[regexp -nocase {^\s*(error\M|fatal)|simulation\(s\) aborted|timestep too small} $line]} {
            lappend problems "ngspice reported: [string trim $line]"
        }
    }

    # Find the results block
    set begin [lsearch -exact $lines ${name}_results_begin]
    set end [lsearch -exact $lines ${name}_results_end]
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
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> measurement value]} {
                lappend problems "garbled result line: [string trim $line]"
                continue
            }
            if {$measurement ni $measurements} {
                lappend problems "unexpected result $measurement"
                continue
            }
            if {$measurement in $seen} {
                lappend problems "measurement $measurement is printed twice"
                continue
            }
            lappend seen $measurement
            if {![is_number $value]} {
                lappend problems "measurement $measurement has a garbled number: $value"
                continue
            }
            if {$measurement in $positive && $value <= 0} {
                lappend problems "measurement $measurement is not positive: $value"
                continue
            }
            dict set values $measurement $value
        }
    }

    # Demand every measurement
    if {$begin >= 0 && $end > $begin} {
        foreach measurement $measurements {
            if {$measurement ni $seen} {
                lappend problems "measurement $measurement is missing"
            }
        }
    }

    if {[llength $problems] > 0} {
        fail $name [join $problems \n]
    }
    return $values
}

# Judge one finished run from its exit status and log
#
# The status is an exit code, or a phrase such as "was killed by SIGKILL".
proc bench::judge_run {spec text status} {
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
        fail [dict get $spec name] $message
    }
    return [parse_log $spec $text]
}

# Start one ngspice process in the point's folder
#
# ngspice reads .spiceinit from its working folder, so change into the
# folder just long enough to start the process.
proc bench::start_run {point} {
    variable pool
    set name [dict get $pool(spec) name]
    set folder [file join $pool(folder) [dict get $point name]]

    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b $name.sp < /dev/null 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set log [open [file join $folder ngspice.log] w]

    set pool($channel) [dict create point $point log $log start [clock milliseconds]]
    fileevent $channel readable [list [namespace current]::collect $channel]
    incr pool(running)
    say $name "start [dict get $point name] ([dict get $point label])"
}

# Copy a run's output into its log and finish it at the end
proc bench::collect {channel} {
    variable pool
    set state $pool($channel)
    puts -nonewline [dict get $state log] [read $channel]
    if {![eof $channel]} {
        return
    }

    # Read the exit status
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
    finish [dict get $state point] $status \
        [expr {([clock milliseconds] - [dict get $state start]) / 1000.0}]
}

# Judge a finished run and record its result
proc bench::finish {point status seconds} {
    variable pool
    set spec $pool(spec)
    set name [dict get $spec name]
    set point_name [dict get $point name]
    set log [file join $pool(folder) $point_name ngspice.log]
    incr pool(running) -1
    incr pool(finished)
    set count "$pool(finished)/$pool(total)"

    # Judge the log, then let the runner check the figures
    set text [read_text $name $log]
    set failed [catch {
        set values [judge_run $spec $text $status]
        lassign [{*}[dict get $spec accept] $point $values] result summary
    } message]

    # Try the next change of the deck after a too-small time step
    set attempt [expr {[dict exists $point attempt] ? [dict get $point attempt] : 0}]
    set retries [expr {[dict exists $spec retries] ? [dict get $spec retries] : {}}]
    if {$failed && [too_small $text] && $attempt < [llength $retries]} {
        incr pool(finished) -1
        set deck [read_text $name [file join $pool(folder) $point_name $name.sp]]
        write_text [file join $pool(folder) $point_name $name.sp] \
            [retry_deck $deck [lindex $retries $attempt]]
        dict set point attempt [expr {$attempt + 1}]
        say $name "retry $point_name with [lindex $retries $attempt] after a too-small time step"
        start_run $point
        set pool(event) 1
        return
    }

    if {$failed} {
        regsub "^$name: " $message {} message
        say $name "FAIL $point_name ($count) after [format %.1f $seconds] s"
        lappend pool(failures) "$point_name (log $log):\n$message"
    } else {
        dict set result seconds $seconds
        dict set pool(results) $point_name $result
        say $name [format "done %s (%s) in %.1f s, %s" $point_name $count $seconds $summary]
    }
    set pool(event) 1
}

# Tell whether ngspice stopped on a too-small time step
proc bench::too_small {text} {
    return [regexp -nocase {timestep too small} $text]
}

# Apply one retry change to a deck, and fail if it changes nothing
proc bench::retry_deck {deck change} {
    set changed [string map $change $deck]
    if {$changed eq $deck} {
        error "the retry change $change does not apply to the deck"
    }
    return $changed
}

# Run points with up to jobs processes at once
#
# Each point runs in its own folder under folder. After a failure no new
# run starts, the running ones finish, and all failures are reported
# together. Returns the results by point name and the wall time in s.
proc bench::run_points {spec folder points jobs spiceinit} {
    variable pool
    set name [dict get $spec name]
    array unset pool
    set pool(spec) $spec
    set pool(folder) $folder
    set pool(running) 0
    set pool(finished) 0
    set pool(total) [llength $points]
    set pool(results) [dict create]
    set pool(failures) {}

    # Write every deck before starting any run
    foreach point $points {
        set deck [{*}[dict get $spec deck] $point]
        prepare $name [file join $folder [dict get $point name]] $deck $spiceinit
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
        fail $name "[llength $pool(failures)] of [llength $points] runs failed,\
            $skipped not started:\n[join $pool(failures) \n\n]"
    }
    return [list $pool(results) $wall]
}

# Find the shortest, median and longest run time
proc bench::run_times {results} {
    set times [lsort -real [lmap {point_name result} $results {dict get $result seconds}]]
    set middle [lindex $times [expr {[llength $times] / 2}]]
    return [list [lindex $times 0] $middle [lindex $times end]]
}

# Format one reStructuredText simple table
proc bench::rst_table {header rows} {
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
proc bench::rst_row {row widths} {
    set cells {}
    foreach cell $row width $widths {
        lappend cells [format %-${width}s $cell]
    }
    return [string trimright [join $cells "  "]]
}

# Run a block bench at every corner and print its table
#
# A block runner is a deck and a short list of points. Its namespace
# holds these variables, and a proc judge that takes a point and its
# measurements and returns the figures for the table, or fails:
#
#   template      deck template, with ${models}, ${netlists} and the
#                 fields of each point
#   cells         cells whose schematic netlists the deck includes
#   extracted     the laid-out cells whose extracted netlists replace
#                 their schematics with --netlist extracted, or "" for
#                 a bench that runs on the schematic only
#   measurements  names that the deck prints between its markers
#   positive      those that must be greater than zero
#   points        flat list of suffix and fields, each point run at
#                 every corner, "" for a bench of one point
#   columns       flat list of figure and format, the table's columns
proc bench::block_main {name arguments} {
    variable corners
    set runner ::$name
    set root [file dirname [file dirname [file normalize [info script]]]]
    set build [file join $root build bench]
    set options [parse_arguments $name $arguments]
    set kind [dict get $options netlist]
    if {[dict get $options compare]} {
        fail $name "--compare is not a choice of this bench"
    }

    # Pick the netlists, extracted where asked and drawn
    set drawn [set ${runner}::extracted]
    if {$kind eq "extracted" && $drawn eq ""} {
        fail $name "this bench has no laid-out cell, so it runs on the schematic only"
    }
    set includes {}
    foreach cell [set ${runner}::cells] {
        if {$kind eq "extracted" && $cell in $drawn} {
            set netlist [file join $root build extracted $cell.spice]
            set hint "signoff extract signoff/controller.toml $cell"
        } else {
            set netlist [file join $root build netlist $cell.spice]
            set hint "tclsh tool/mistyrail.tcl netlist"
        }
        require_netlist $name $netlist $hint
        lappend includes ".include \"$netlist\""
    }
    set template [set ${runner}::template]
    set outputs [setup $name ihp-sg13g2 $template $netlist $hint $build $options $arguments]

    # Make the points, every runner point at every corner
    #
    # Given a clock file, take each corner's points at its own clocks
    # from the runner's clock_points instead.
    set clocks ""
    if {[dict get $options clocks] ne ""} {
        if {[info commands ${runner}::clock_points] eq ""} {
            fail $name "--clocks is not a choice of this bench"
        }
        set clocks [read_clocks $name [dict get $options clocks]]
    }
    set text [read_text $name $template]
    set points {}
    dict for {corner settings} $corners {
        lassign $settings section temp
        set own [set ${runner}::points]
        if {$clocks ne ""} {
            set own [${runner}::clock_points [dict get $clocks $corner]]
        }
        foreach {suffix fields} $own {
            set point_name [expr {$suffix eq "" ? $corner : "${corner}_$suffix"}]
            set values [dict merge $fields [dict create \
                models ".lib cornerMOSlv.lib $section\n.temp $temp" \
                netlists [join $includes \n]]]
            lappend points [dict create name $point_name corner $corner suffix $suffix fields $fields \
                label "$section, $temp C[expr {$suffix eq "" ? "" : ", $suffix"}]" \
                deck [expand $name $text $values]]
        }
    }
    set spec [dict create name $name \
        measurements [set ${runner}::measurements] \
        positive [set ${runner}::positive] \
        deck [list apply {{point} {dict get $point deck}}] \
        accept [list apply {{runner point values} {
            set figures [${runner}::judge $point $values]
            set summary [join [lmap {key value} $figures {
                format "%s %s" $key [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
            }] ", "]
            return [list [dict merge $point [dict create figures $figures]] $summary]
        }} $runner]]
    set results [run_table $name $spec [dict get $outputs folder] $points \
        [dict get $options jobs] [dict get $outputs spiceinit]]

    # Print and write the table
    set columns [set ${runner}::columns]
    set header [list Corner Point {*}[lmap {figure format} $columns {set figure}]]
    set rows {}
    foreach point $points {
        set figures [dict get $results [dict get $point name] figures]
        lappend rows [list [dict get $point corner] [dict get $point suffix] \
            {*}[lmap {figure format} $columns {format $format [dict get $figures $figure]}]]
    }
    set table [rst_table $header $rows]
    puts -nonewline "\n$table"
    flush stdout
    set csv "[join [lmap cell $header {string tolower [string map {{ } _} $cell]}] ,]\n"
    foreach row $rows {
        append csv [join $row ,] \n
    }
    write_text [dict get $outputs csv] $csv
    write_text [dict get $outputs table] $table
    say $name "wrote [dict get $outputs csv] and [dict get $outputs table]"
    return $results
}
