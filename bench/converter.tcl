#!/usr/bin/env tclsh
# Closed-loop converter benches
#
# signoff runs this once for each corner as the command of the regulate,
# step, heavy and reach benches, in the folder that SIGNOFF_DIR names,
# and reads the figures that it prints.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] power_switch.tcl]

namespace eval converter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root bench converter.sp]
    variable kit ihp-sg13g2

    # Cap the time step at 0.5 ns, the reference setting
    #
    # No cheaper setting has passed the acceptance over long runs yet
    # (doc/closed_loop.rst, Integration setting).
    variable step_ns 0.5

    # Integrate at reltol 1e-4 unless a run asks for another
    variable reltol 1e-4

    # Retry a too-small time step with a slightly shorter step cap
    #
    # A shorter cap moves the time points off the path on which ngspice
    # stopped, at a comparator's crossing or a ramp reset.
    variable retry_scales {0.9 0.8 0.7}

    # Cut a run into segments of this many us of simulated time
    #
    # Each segment starts from the node voltages and the inductor
    # current at the last time point of the one before it, so a stop
    # repeats nothing. Give up after this many stops in one run.
    variable segment_us 5
    variable stop_limit 12

    # Cut a short-form run into segments of 2 us, so that it ends soon
    # after its last counted cycle
    variable short_segment_us 2

    # Give the clock's first falling edge, as the deck places it
    variable first_fall_ns 2.0

    # Describe the runs of each bench in their short form
    #
    # rail selects the predicted frequency and output, load gives the
    # load in mA of each phase, cycles the whole limit cycles that each
    # phase counts from its first discharge onset, and cap its longest
    # simulated time in us. A phase ends once its cycles are counted or
    # its cap is reached. The step bench counts one cycle at 2 mA, whose
    # mean is the band's center, then steps the load at the next falling
    # clock edge, and counts two cycles on each new load.
    #
    # A run given --settle and --window has fixed windows instead, as
    # the long reference runs do.
    variable benches {
        regulate {{name regulate rail 0.9 load 10 cycles 2 cap 14}}
        heavy    {{name heavy rail 0.9 load 20 cycles 2 cap 10}}
        step     {{name step rail 0.9 load {2 20 2} cycles {1 2 2} cap {9 14 14}}}
        reach    {{name reach_075 rail 0.75 load 10 cycles 2 cap 14}
                  {name reach_100 rail 1.0 load 10 cycles 2 cap 14}}
    }

    # Count a run settled once successive discharge onsets agree in mV
    variable settled_mv 2.0

    # Accept a window whose mean and ripple lie this near the whole run's
    variable window_mean_mv 1.0
    variable window_ripple_share 0.10

    # Judge a tolerance over at least ten whole cycles
    variable agree_cycles 10

    # Name the waveforms that the deck writes
    variable vectors {v(out) v(esr) v(il) v(lx) v(xdut.passed20) v(xdut.pg)
        i(vvg) i(vvdd) i(vvdrv) i(vsense_meter) i(vload_meter)}

    # Count a switch fully on while its gate lies within this share of
    # the supply from its rail
    variable gate_share 0.1

    # Count the NMOS conducting through its channel, not its body diode,
    # while lx lies within this many V of ground
    variable channel_v 0.3

    # Hold the 2% band of the recovery figures
    variable band 0.02

    # Give the output capacitor, its ESR and the inductor, as the deck has them
    variable capacitance 10e-6
    variable esr_ohm 0.1
    variable inductance 4.7e-6
}

# Report an error and stop
proc converter::fail {message} {
    bench::fail converter $message
}

# Print one progress line on stderr, away from the figures
proc converter::say {message} {
    puts stderr "converter: $message"
    flush stderr
}

# Read the prediction of a corner
#
# Returns the frequency and the mean output of each rail, by column.
proc converter::prediction {path corner} {
    set text [bench::read_text converter $path]
    set lines [split [string trim $text] \n]
    set header [split [lindex $lines 0] ,]
    set columns {f_075_mhz f_090_mhz f_100_mhz vout_075_v vout_090_v vout_100_v}
    if {[lindex $header 0] ne "corner"} {
        fail "$path does not start with a corner column"
    }
    foreach column $columns {
        if {$column ni $header} {
            fail "$path has no $column column, run `tclsh tool/mistyrail.tcl predict`"
        }
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne $corner} {
            continue
        }
        set result [dict create]
        foreach column $columns {
            set value [lindex $fields [lsearch -exact $header $column]]
            if {![bench::is_number $value] || $value <= 0} {
                fail "$path gives a garbled $column for $corner: $value"
            }
            dict set result $column $value
        }
        return $result
    }
    fail "$path has no prediction for the corner $corner"
}

# Read a file's lines less its comment lines
proc converter::data_lines {name path} {
    return [lmap line [split [string trim [bench::read_text $name $path]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        set line
    }]
}

# Read the loop model's start of a run
#
# Takes the orbit file that predict writes and returns the capacitor
# voltage and inductor current one period before a discharge onset, in
# V and A, for a corner, rail, load and pulse count. An orbit of another
# pulse count fails, and an unsettled one is reported.
proc converter::orbit_start {path corner rail load pulses} {
    set row [orbit_row $path $corner $rail $load {pulses settled lead_vc_v lead_il_ma}]
    lassign [lmap column {pulses settled lead_vc_v lead_il_ma} {dict get $row $column}] \
        count settled capacitor current
    if {$capacitor <= 0} {
        fail "$path gives a capacitor voltage of $capacitor V for $corner"
    }
    if {$count != $pulses} {
        fail "$path holds orbits of $count pulses a period, and the run takes $pulses"
    }
    if {$settled != 1} {
        say "$corner at $rail V and $load mA starts from an orbit whose onsets did not settle"
    }
    return [list $capacitor [expr {$current * 1e-3}]]
}

# Read the loop model's least limit cycle
#
# Takes the orbit file, a corner, rail and load. Returns the least
# cycle of that orbit in us.
proc converter::orbit_cycle {path corner rail load} {
    set least [dict get [orbit_row $path $corner $rail $load cycle_least_us] cycle_least_us]
    if {$least <= 0} {
        fail "$path gives a least cycle of $least us for $corner"
    }
    return $least
}

# Read one orbit of the orbit file
#
# Returns the numbers of the given columns for a corner, rail and load
# as a dictionary. Fails on a missing column, a garbled line or number,
# or a missing orbit.
proc converter::orbit_row {path corner rail load columns} {
    set lines [data_lines converter $path]
    set header [split [lindex $lines 0] ,]
    set columns [concat {corner rail_v load_ma} $columns]
    foreach column $columns {
        if {$column ni $header} {
            fail "$path has no $column column, run `tclsh tool/mistyrail.tcl predict`"
        }
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "$path has a garbled line: $line"
        }
        set row [dict create]
        foreach column $columns {
            dict set row $column [lindex $fields [lsearch -exact $header $column]]
        }
        set name [dict get $row corner]
        foreach column [lrange $columns 1 end] {
            if {![bench::is_number [dict get $row $column]]} {
                fail "$path gives a garbled orbit for $name: $line"
            }
        }
        if {$name eq $corner && abs([dict get $row rail_v] - $rail) < 1e-6
                && abs([dict get $row load_ma] - $load) < 1e-6} {
            return $row
        }
    }
    fail "$path has no orbit for $corner at $rail V and $load mA"
}

# Name a rail's prediction columns
proc converter::rail_columns {rail} {
    set tag [format %03.0f [expr {$rail * 100}]]
    return [list f_${tag}_mhz vout_${tag}_v]
}

# Lay out a run in simulated time
#
# Takes the run and the reference period in ns. Returns the load steps,
# the ends of the windows and the stop time, all in ns. Each window
# starts at a whole period, so the steps fall on a falling clock edge.
# A run in its short form has no windows yet. Its first phase starts at
# the first falling edge and stops at its cap, and advance places the
# later steps as the cycles are counted.
proc converter::timeline {run period} {
    variable first_fall_ns
    set loads [dict get $run load]
    if {[short_form $run]} {
        return [list [list $first_fall_ns] [expr {$first_fall_ns + [lindex [dict get $run cap] 0] * 1000.0}]]
    }
    set windows [dict get $run window]
    if {[llength $loads] != [llength $windows]} {
        fail "run [dict get $run name] needs one window for each load"
    }
    set time [expr {[dict get $run settle] * 1000.0}]
    set edges {}
    foreach window $windows {
        set periods [expr {int(ceil($time / $period))}]
        set time [expr {$first_fall_ns + $periods * $period}]
        lappend edges $time
        set time [expr {$time + $window * 1000.0}]
    }
    return [list $edges $time]
}

# Tell whether a run counts its windows in whole cycles
#
# Fails on a short-form run whose cycle and cap lists do not match its
# loads, or hold anything but positive numbers.
proc converter::short_form {run} {
    if {[dict exists $run window] || ![dict exists $run cycles]} {
        return 0
    }
    set count [llength [dict get $run load]]
    foreach key {cycles cap} {
        if {![dict exists $run $key] || [llength [dict get $run $key]] != $count} {
            fail "run [dict get $run name] needs one $key entry for each load"
        }
    }
    foreach cycles [dict get $run cycles] cap [dict get $run cap] {
        if {![string is integer -strict $cycles] || $cycles < 1
                || ![bench::is_number $cap] || $cap <= 0} {
            fail "run [dict get $run name] needs whole cycles and caps in us above zero"
        }
    }
    return 1
}

# Place the next phase of a short-form run
#
# Takes the run, the plan and the waveforms so far, with the supply that
# decodes passed20. Counts the discharge onsets since the current
# phase's step. Once they bound the phase's cycles, or the phase has
# reached its cap, the last phase stops at the last time point and any
# other steps the load at the next falling clock edge. Returns the plan,
# with its edges, load and stop moved where needed.
proc converter::advance {run supply plan waves} {
    variable first_fall_ns
    set edges [dict get $plan edges]
    set phase [expr {[llength $edges] - 1}]
    set period [dict get $plan period]
    set now [expr {[lindex [dict get $waves time] end] * 1e9}]
    set from [lindex $edges end]
    set cap [expr {$from + [lindex [dict get $run cap] $phase] * 1000.0}]
    set count [llength [onsets [decisions $waves $period $supply] [expr {$from * 1e-9}] \
        [expr {$now * 1e-9}]]]
    if {$count < [lindex [dict get $run cycles] $phase] + 1 && $now < $cap - 1e-3} {
        return $plan
    }
    if {$phase == [llength [dict get $run load]] - 1} {
        dict set plan stop [expr {min($now, [dict get $plan stop])}]
        return $plan
    }
    set edge [expr {$first_fall_ns + ceil(($now - $first_fall_ns) / $period - 1e-9) * $period}]
    lappend edges $edge
    dict set plan edges $edges
    dict set plan stop [expr {$edge + [lindex [dict get $run cap] $phase+1] * 1000.0}]
    dict set plan load [load_points [dict get $run load] $edges]
    return $plan
}

# Expect the end of the current phase of a short-form run
#
# Takes the run, the supply that decodes passed20, the plan and the
# waveforms so far. Adds the cycles still due, each as long as the
# phase's least cycle so far, to its last onset, then 0.3 of a period,
# since the runner reads each decision a quarter period after its edge.
# With one onset so far it takes the loop model's least cycle for the
# phase's load, where the run holds them under model_cycles. Returns
# that time in ns, at least one period after the last point, or one
# least cycle after the last point once it has passed, so that a phase
# whose onsets stop, as under a fault, runs segments of a cycle and not
# of a period. Returns an empty word while the phase has no onset, or
# one and no model cycle, or all that it counts.
proc converter::horizon {run supply plan waves} {
    set edges [dict get $plan edges]
    set phase [expr {[llength $edges] - 1}]
    set period [dict get $plan period]
    set now [expr {[lindex [dict get $waves time] end] * 1e9}]
    set from [lindex $edges end]
    set starts [onsets [decisions $waves $period $supply] [expr {$from * 1e-9}] \
        [expr {$now * 1e-9}]]
    set wanted [expr {[lindex [dict get $run cycles] $phase] + 1}]
    set count [llength $starts]
    if {$count == 0 || $count >= $wanted} {
        return ""
    }

    # Find the least cycle in whole periods
    set least ""
    foreach earlier [lrange $starts 0 end-1] later [lrange $starts 1 end] {
        set periods [expr {round(($later - $earlier) * 1e9 / $period)}]
        if {$least eq "" || $periods < $least} {
            set least $periods
        }
    }
    if {$least eq ""} {
        if {![dict exists $run model_cycles]} {
            return ""
        }
        set cycle [lindex [dict get $run model_cycles] $phase]
        set least [expr {max(1, round($cycle * 1000.0 / $period))}]
    }
    set last [expr {[lindex $starts end] * 1e9}]
    set expected [expr {$last + ($wanted - $count) * $least * $period + 0.3 * $period}]
    if {$expected <= $now + 1e-3} {
        set expected [expr {$now + $least * $period}]
    }
    return [expr {max($expected, $now + $period)}]
}

# Read the pulse count of the sizing file
#
# Returns pulses_per_period, which must be 1, 2 or 4.
proc converter::pulses {path} {
    set text [bench::read_text converter $path]
    if {![regexp -line {^\s*set\s+pulses_per_period\s+(\S+)\s*$} $text -> count]} {
        fail "$path does not set pulses_per_period"
    }
    if {$count ni {1 2 4}} {
        fail "$path sets pulses_per_period to $count, not 1, 2 or 4"
    }
    return $count
}

# Give the corners of the clock in ns, from 0 past stop
#
# The clock falls at the first falling edge and every period after it,
# in 0.2 ns each way, and rises half a period later. It starts high, or
# low with a rise 0.5 ns in when low is set, so that an operating point
# at time zero holds the line clear and the first edge still samples it.
proc converter::clock_points {vg period stop {low 0}} {
    variable first_fall_ns
    set points [list 0 $vg]
    if {$low} {
        set points [list 0 0 0.5 0 0.7 $vg]
    }
    for {set fall $first_fall_ns} {$fall < $stop} {set fall [expr {$fall + $period}]} {
        set rise [expr {$fall + $period / 2.0}]
        lappend points $fall $vg [expr {$fall + 0.2}] 0 $rise 0 [expr {$rise + 0.2}] $vg
    }
    return $points
}

# Give the corners of the ramp in ns, from 0 past stop
#
# The ramp rises from 0 V at every falling clock edge, and at every
# further share of the period for more than one pulse, to its top 1 ns
# before the next start, and resets to 0 V in that 1 ns.
proc converter::ramp_points {top period pulses stop} {
    variable first_fall_ns
    set length [expr {$period / $pulses}]
    set points {0 0}
    for {set start $first_fall_ns} {$start < $stop} {set start [expr {$start + $length}]} {
        lappend points $start 0 [expr {$start + $length - 1.001}] $top \
            [expr {$start + $length - 1.0}] $top
    }
    lappend points $start 0
    return $points
}

# Give the corners of the load in ns and mA
#
# The load moves in 10 ns at each window edge after the first. A
# short-form run that has not placed its later edges yet holds its
# last load.
proc converter::load_points {loads edges} {
    set points [list 0 [lindex $loads 0]]
    foreach load [lrange $loads 1 end] before [lrange $loads 0 end-1] edge [lrange $edges 1 end] {
        if {$edge eq ""} {
            break
        }
        lappend points $edge $before [expr {$edge + 10.0}] $load
    }
    return $points
}

# Interpolate corner points at a time, holding the last value
proc converter::point_value {points time} {
    set before_time ""
    foreach {at value} $points {
        if {$at >= $time} {
            if {$before_time eq "" || $at == $before_time} {
                return $value
            }
            return [expr {$before_value + ($value - $before_value)
                * double($time - $before_time) / ($at - $before_time)}]
        }
        set before_time $at
        set before_value $value
    }
    return $before_value
}

# Cut corner points to a segment, with its start as time zero
#
# Returns the PWL pairs from the segment's start to its end, times in
# ns, each value written with its unit.
proc converter::clip {points from to {unit ""}} {
    set pairs [list 0 [point_value $points $from]]
    foreach {at value} $points {
        if {$at > $from + 1e-6 && $at < $to - 1e-6} {
            lappend pairs [expr {$at - $from}] $value
        }
    }
    lappend pairs [expr {$to - $from}] [point_value $points $to]
    set words {}
    foreach {at value} $pairs {
        lappend words [format %.6fn $at] [format %.6g$unit $value]
    }
    return [join $words]
}

# Lay out the sources and the load of a run
#
# Returns the run's corner points of clock, ramp and load, the period,
# the window edges and the stop, times in ns.
proc converter::plan {run prediction vg pulses} {
    variable first_fall_ns
    lassign [rail_columns [dict get $run rail]] frequency_column
    set period [expr {1000.0 / [dict get $prediction $frequency_column]}]
    lassign [timeline $run $period] edges stop
    set end [expr {$stop + $period}]
    if {[short_form $run]} {
        set end [expr {$first_fall_ns + [tcl::mathop::+ {*}[dict get $run cap]] * 1000.0
            + [llength [dict get $run load]] * $period}]
    }
    return [dict create period $period edges $edges stop $stop \
        clock [clock_points $vg $period $end [expr {![dict exists $run from_zero]}]] \
        ramp [ramp_points [expr {$vg / 1.1}] $period $pulses $end] \
        load [load_points [dict get $run load] $edges]]
}

# Write the deck of one segment
#
# from and to bound the segment in ns of the run. state holds the node
# voltages and the inductor current at from, or is empty for the run's
# own start. printing holds the control lines that print the state.
proc converter::deck {models netlists run prediction plan from to state printing settings} {
    variable template
    variable esr_ohm
    lassign [rail_columns [dict get $run rail]] frequency_column output_column
    set loads [dict get $run load]
    set scale [expr {[dict exists $run start_scale] ? [dict get $run start_scale] : 1.0}]
    set vg [dict get $settings vg]

    # Start from the prediction, from 0 V, or from the last segment
    #
    # Skip the operating point of the node listing with uic, because the
    # listing reads no waveform and its operating point from the bare
    # prediction cost 3 to 22 core-s a run.
    if {[dict exists $settings listing]} {
        set start uic
        set initial "* list the nodes without an operating point"
    } elseif {[dict size $state] > 0} {
        set start ""
        set initial [join [lmap {name value} [dict get $state nodes] {
            format ".ic v(%s)=%.9g" $name $value
        }] \n]
    } elseif {[dict exists $run from_zero]} {
        set start uic
        set initial "* start every node from 0 V"
    } else {
        set start ""
        if {![dict exists $run start]} {
            fail "run [dict get $run name] has no start from the loop model"
        }
        lassign [dict get $run start] capacitor current
        set inductor [expr {$current * $scale}]
        set output [expr {$capacitor + $esr_ohm * ($inductor - [lindex $loads 0] * 1e-3)}]
        set initial [format ".ic v(out)=%.9g v(esr)=%.9g v(il)=%.9g" $output $capacitor $inductor]
    }
    set values [dict create \
        models $models \
        netlists $netlists \
        vg $vg \
        clock [clip [dict get $plan clock] $from $to] \
        ramp [clip [dict get $plan ramp] $from $to] \
        load [clip [dict get $plan load] $from $to m] \
        pt_enable [expr {[dict exists $run pt_enable] ? [dict get $run pt_enable] * $vg : $vg}] \
        adaptive [expr {[dict exists $run adaptive] ? [dict get $run adaptive] * $vg : $vg}] \
        start $start \
        initial $initial \
        method [dict get $settings method] \
        reltol [dict get $settings reltol] \
        step [dict get $settings step] \
        span [format %.6f [expr {$to - $from}]] \
        waves [dict get $settings waves] \
        state $printing]
    return [bench::expand converter [bench::read_text converter $template] $values]
}

# Write the control lines that print the last value of each node
proc converter::state_printing {names} {
    return [join [lmap name $names {format "print v(%s)\[last\]" $name}] \n]
}

# Read the node names that display lists
#
# Keeps the voltage vectors and leaves out the device-internal ones,
# whose names hold a #.
proc converter::node_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*:\s*voltage,} $line -> name] && ![string match *#* $name]} {
            lappend names $name
        }
    }
    foreach name {out lx il} {
        if {$name ni $names} {
            fail "the node listing holds no $name, so the deck did not list its nodes"
        }
    }
    return $names
}

# Read the state that a segment printed
#
# Returns the last time in ns, the inductor current in A and the node
# voltages by name. Fails on a missing block, a missing node or a
# garbled value.
proc converter::read_state {text names} {
    if {![regexp {converter_state_begin\n(.*)converter_state_end} $text -> block]} {
        fail "the segment printed no state"
    }
    set values [dict create]
    foreach line [split $block \n] {
        if {[regexp {^\s*(\S+)\[last\]\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![bench::is_number $value]} {
                fail "the state of $name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    set nodes {}
    foreach name [list time v(il) {*}[lmap node $names {format v(%s) $node}]] {
        if {![dict exists $values $name]} {
            fail "the segment's state has no $name"
        }
    }
    foreach name $names {
        lappend nodes $name [dict get $values v($name)]
    }
    return [dict create time [expr {[dict get $values time] * 1e9}] \
        inductor [dict get $values v(il)] nodes $nodes]
}

# Run ngspice on one deck
#
# Returns the core-seconds that ngspice spent, user and system, and the
# log's text. Fails when ngspice exits non-zero or never reaches the end
# of its control block, or when its time is missing.
proc converter::ngspice {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set errors [file join $folder $name.err.log]
    set timing [file join $folder $name.time]
    bench::write_text $deck $text

    # Run in the folder, where the kit's .spiceinit and the waveforms lie
    #
    # Keep stderr apart, because ngspice writes its closing error after
    # a stop into the middle of the printed state. Take the processor
    # time from bash's time, because the wall time counts other runs
    # that share the cores.
    set here [pwd]
    cd $folder
    set status [catch {exec bash -c {TIMEFORMAT='converter_cpu %3U %3S'
        { time ngspice -b "$1" < /dev/null > "$2" 2> "$3"; } 2> "$4"} converter \
        $deck $log $errors $timing} message]
    cd $here
    set output [bench::read_text converter $log]\n[bench::read_text converter $errors]
    set seconds [cpu_seconds [bench::read_text converter $timing] $timing]

    # Accept the non-zero exit that follows a too-small time step
    #
    # ngspice still runs the control block to its end after the stop,
    # and the runner goes on from the state that it printed.
    if {$status && !([bench::too_small $output] && [string match *converter_state_end* $output])} {
        fail "ngspice failed on $name, see $log: [string range $message 0 200]"
    }
    if {![string match *converter_done* $output]} {
        fail "ngspice did not finish $name, see $log"
    }
    return [list $seconds $output]
}

# Read the processor time that bash's time wrote
#
# Returns user plus system time in s. Fails when the line is missing or
# garbled.
proc converter::cpu_seconds {text path} {
    if {![regexp -line {^converter_cpu (\S+) (\S+)$} $text -> user system]
            || ![bench::is_number $user] || ![bench::is_number $system]} {
        fail "$path holds no processor time of ngspice"
    }
    return [expr {$user + $system}]
}

# Simulate a run in segments
#
# Lists the nodes in a short first run, then simulates segment after
# segment, each from the state that the one before it printed. A
# too-small time step ends a segment early, and the next starts where
# it stopped, with the step cap shortened by the retry scales in turn.
# A command prefix under the settings key until, given the waveforms so
# far, ends the run after a segment when it returns a non-empty word. A
# command prefix under the key advance, given the plan and the
# waveforms so far, returns the plan with its later load steps and its
# stop placed. One under the key horizon, given the same, returns the
# time in ns at which to end the next segment before its whole 2 or
# 5 us, or an empty word. Returns the stitched waveforms, the core-seconds, the
# stop times in ns, the number of segments and the plan as it ended.
proc converter::simulate {folder name run prediction plan models netlists settings} {
    variable segment_us
    variable stop_limit
    variable retry_scales
    variable vectors
    set stop [dict get $plan stop]
    set segment [expr {[dict exists $settings segment] ? [dict get $settings segment] : $segment_us}]
    set index [file join $folder ${name}_segments.txt]
    if {[dict exists $settings reuse] && [dict get $settings reuse]} {
        return [reuse $folder $index $stop $settings $plan]
    }

    # List the nodes in a run of 10 ps
    set listing [dict merge $settings [dict create step 0.001 waves ${name}_nodes.txt listing 1]]
    set text [deck $models $netlists $run $prediction $plan 0.0 0.01 {} display $listing]
    lassign [ngspice $folder ${name}_nodes $text] seconds output
    set names [node_names $output]
    say "$name: [llength $names] nodes hand the state from segment to segment"
    bench::write_text $index ""

    # Simulate segment after segment
    set state {}
    set time 0.0
    set stops {}
    set count 0
    set waves {}
    set step [dict get $settings step]
    while {$time < $stop - 1e-3} {
        set end [expr {min($stop, (floor($time / ($segment * 1000.0) + 1e-9) + 1) * $segment * 1000.0)}]
        if {$stop - $end < $segment * 250.0} {
            set end $stop
        }

        # End the segment where the run expects its phase to end
        if {[dict exists $settings horizon] && $count > 0} {
            set expected [{*}[dict get $settings horizon] $plan $waves]
            if {$expected ne ""} {
                set end [expr {min($end, $expected)}]
            }
        }
        incr count
        set file ${name}_$count.txt
        set values [dict merge $settings [dict create step $step waves $file]]
        set text [deck $models $netlists $run $prediction $plan $time $end $state \
            [state_printing $names] $values]
        lassign [ngspice $folder ${name}_$count $text] spent output
        set seconds [expr {$seconds + $spent}]
        set state [read_state $output $names]
        set reached [expr {$time + [dict get $state time]}]
        set part [read_waves [file join $folder $file] $vectors]
        set waves [stitch $waves $part [expr {$time * 1e-9}]]
        set stopped [bench::too_small $output]
        set channel [open $index a]
        puts $channel [format "%.6f %s %.3f %d" $time $file $spent $stopped]
        close $channel

        # Go on from a stop with a shorter step cap
        if {$stopped} {
            lappend stops $reached
            if {[llength $stops] > $stop_limit} {
                fail [format "%s stopped %d times, the last at %.3f us" $name [llength $stops] \
                    [expr {$reached / 1000.0}]]
            }
            set scale [lindex $retry_scales [expr {([llength $stops] - 1) % [llength $retry_scales]}]]
            set step [format %g [expr {[dict get $settings step] * $scale}]]
            say [format "%s: too small a time step at %.4f us, going on with a %s ns cap" \
                $name [expr {$reached / 1000.0}] $step]
        } else {
            if {$reached < $end - 1e-3} {
                fail [format "%s segment %d ended at %.4f us, before its end at %.4f us" \
                    $name $count [expr {$reached / 1000.0}] [expr {$end / 1000.0}]]
            }
            set step [dict get $settings step]
        }
        if {$reached <= $time + 1e-3} {
            fail [format "%s made no progress at %.4f us" $name [expr {$time / 1000.0}]]
        }
        set time $reached

        # Place the later phases, and end early where the run's own rule says so
        if {[dict exists $settings advance]} {
            set plan [{*}[dict get $settings advance] $plan $waves]
            set stop [dict get $plan stop]
        }
        if {[ended $settings $waves]} {
            break
        }
    }
    return [list $waves $seconds $stops $count $plan]
}

# Ask the run's own rule whether it ends here
#
# Calls the command prefix under the settings key until with the
# waveforms so far. Returns 1 when it returns a non-empty word.
proc converter::ended {settings waves} {
    if {![dict exists $settings until]} {
        return 0
    }
    return [expr {[{*}[dict get $settings until] $waves] ne ""}]
}

# Read the segments of an earlier run again
#
# Takes the segment list that simulate wrote, one line of start in ns,
# waveform file, core-seconds and stop flag for each segment. Places
# the phases of a short-form run again after each segment, as simulate
# did. Fails when the list is missing, garbled or ends before the run's
# stop. Returns what simulate returns.
proc converter::reuse {folder index stop {settings {}} {plan {}}} {
    variable vectors
    set waves {}
    set seconds 0.0
    set stops {}
    set count 0
    set last 0.0
    foreach line [split [string trim [bench::read_text converter $index]] \n] {
        if {[llength $line] != 4 || ![bench::is_number [lindex $line 0]]
                || ![bench::is_number [lindex $line 2]] || [lindex $line 3] ni {0 1}} {
            fail "$index holds a garbled line: $line"
        }
        lassign $line start file spent stopped
        set part [read_waves [file join $folder $file] $vectors]
        set waves [stitch $waves $part [expr {$start * 1e-9}]]
        set seconds [expr {$seconds + $spent}]
        set last [expr {[lindex [dict get $waves time] end] * 1e9}]
        if {$stopped} {
            lappend stops $last
        }
        incr count
        if {[dict exists $settings advance]} {
            set plan [{*}[dict get $settings advance] $plan $waves]
            set stop [dict get $plan stop]
        }
    }
    if {$count == 0 || $last < $stop - 1e-3} {
        fail [format "%s ends at %.4f us, before the run's stop at %.4f us" $index \
            [expr {$last / 1000.0}] [expr {$stop / 1000.0}]]
    }
    return [list $waves $seconds $stops $count $plan]
}

# Append a segment's waveforms to the run's
#
# Shifts the segment's time by its start in s and keeps only the points
# after the run's last one. Drops a later segment's first point always,
# because that is its operating point, where ngspice prints no current
# in the supplies, and wrdata's rounding can place it just after the
# run's last point.
proc converter::stitch {waves part start} {
    set shifted [lmap time [dict get $part time] {expr {$time + $start}}]
    if {[dict size $waves] == 0} {
        dict set part time $shifted
        return $part
    }
    set last [lindex [dict get $waves time] end]
    set first 1
    while {$first < [llength $shifted] && [lindex $shifted $first] <= $last} {
        incr first
    }
    dict for {name values} $part {
        if {$name eq "time"} {
            set values $shifted
        }
        dict set waves $name [concat [dict get $waves $name] [lrange $values $first end]]
    }
    return $waves
}

# Read the waveforms that wrdata wrote
#
# Returns a dictionary of columns by vector name. Fails on a missing
# file, a header without the vectors, or a garbled line.
proc converter::read_waves {path names} {
    set text [bench::read_text converter $path]
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach name [list time {*}$names] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path has no $name column"
        }
        lappend indices $index
    }
    set columns [dict create]
    foreach name [list time {*}$names] {
        dict set columns $name {}
    }
    set count [llength $header]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            fail "$path line $number has [llength $fields] fields, not $count"
        }
        foreach name [list time {*}$names] index $indices {
            set value [lindex $fields $index]
            if {![bench::is_number $value]} {
                fail "$path line $number: $name is not a number: $value"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        fail "$path holds fewer than two time points"
    }
    return $columns
}

# Interpolate a column at a time
proc converter::value_at {times values time} {
    set count [llength $times]

    # Take an end within 1 fs as the end, which a change of unit rounds
    if {abs($time - [lindex $times end]) < 1e-15} {
        set time [lindex $times end]
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail [format "time %.4g s lies outside the waveform" $time]
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Cut the waveforms to a window, ends interpolated
proc converter::slice {waves start end} {
    set times [dict get $waves time]
    if {$end <= $start} {
        fail "a window must end after it starts"
    }
    set inside {}
    set index 0
    foreach time $times {
        if {$time > $start && $time < $end} {
            lappend inside $index
        }
        incr index
    }
    set result [dict create]
    dict for {name values} $waves {
        if {$name eq "time"} {
            set column [list $start {*}[lmap index $inside {lindex $times $index}] $end]
        } else {
            set column [list [value_at $times $values $start] \
                {*}[lmap index $inside {lindex $values $index}] \
                [value_at $times $values $end]]
        }
        dict set result $name $column
    }
    return $result
}

# Integrate a column over time by trapezoids
proc converter::integral {times values} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
        v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
    }
    return $sum
}

# Integrate the product of two columns over time
proc converter::energy {times first second} {
    return [integral $times [lmap a $first b $second {expr {$a * $b}}]]
}

# Read the decision after each falling clock edge
#
# Samples passed20 a quarter period after each falling edge, where the
# sample flop has long settled. Returns pairs of edge time and decision,
# 1 for discharge, from the first edge to the last whose sample lies in
# the waveform.
proc converter::decisions {waves period supply} {
    variable first_fall_ns
    set times [dict get $waves time]
    set levels [dict get $waves v(xdut.passed20)]
    set result {}
    for {set index 0} {1} {incr index} {
        set edge [expr {($first_fall_ns + $index * $period) * 1e-9}]
        set sample [expr {$edge + $period * 0.25e-9}]
        if {$sample > [lindex $times end]} {
            break
        }
        set level [value_at $times $levels $sample]
        lappend result $edge [bench::decode_level converter $level $supply]
    }
    return $result
}

# Find the whole limit cycles in a span
#
# A limit cycle starts at a falling edge whose decision is discharge
# after one that was charge. Returns the first and the last such edge
# at or after start and at or before end, in s, and the number of whole
# cycles between them. Fails with fewer than one whole cycle.
proc converter::cycle_window {decisions start end} {
    set starts [onsets $decisions $start $end]
    if {[llength $starts] < 2} {
        fail [format "no whole limit cycle between %.3f and %.3f us, %d cycle starts" \
            [expr {$start * 1e6}] [expr {$end * 1e6}] [llength $starts]]
    }
    return [list [lindex $starts 0] [lindex $starts end] [expr {[llength $starts] - 1}]]
}

# Compute the figures of the output and the supplies over a window
#
# Efficiency is the output energy over the input energy of every supply
# less the rise of the energy stored in the inductor and the capacitor.
proc converter::window_figures {waves vg} {
    variable capacitance
    variable inductance
    set times [dict get $waves time]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set out [dict get $waves v(out)]
    set lx [dict get $waves v(lx)]

    # Sum the input energy, the supplies' currents flow into them
    set input 0.0
    foreach name {i(vvg) i(vvdd) i(vvdrv)} {
        set input [expr {$input - $vg * [integral $times [dict get $waves $name]]}]
    }
    set controller [expr {-$vg * [integral $times [dict get $waves i(vvdd)]]
        + [energy $times $out [dict get $waves i(vsense_meter)]]}]
    set output [energy $times $out [dict get $waves i(vload_meter)]]

    # Balance the stored energy
    set current [dict get $waves v(il)]
    set capacitor [dict get $waves v(esr)]
    set stored [expr {0.5 * $inductance * ([lindex $current end] ** 2 - [lindex $current 0] ** 2)
        + 0.5 * $capacitance * ([lindex $capacitor end] ** 2 - [lindex $capacitor 0] ** 2)}]
    if {$input - $stored <= 0} {
        fail "input energy less the stored energy is not positive"
    }
    return [dict create \
        mean_v [expr {[integral $times $out] / $span}] \
        ripple_mv [expr {([tcl::mathfunc::max {*}$out] - [tcl::mathfunc::min {*}$out]) * 1000.0}] \
        lx_max_v [tcl::mathfunc::max {*}$lx] \
        lx_min_v [tcl::mathfunc::min {*}$lx] \
        controller_power_uw [expr {$controller / $span * 1e6}] \
        input_power_mw [expr {$input / $span * 1e3}] \
        output_power_mw [expr {$output / $span * 1e3}] \
        stored_uj [expr {$stored * 1e6}] \
        efficiency_pct [expr {100.0 * $output / ($input - $stored)}] \
        inductor_start_ma [expr {[lindex $current 0] * 1000.0}] \
        window_us [expr {$span * 1e6}]]
}

# Compare the switches' conduction loss with the tool's resistances
#
# Integrates each switch's loss while its gate is fully on, from the
# voltage across it and the current through it, beside the loss that
# the tool's on-resistance gives at the same current. The NMOS counts
# only while lx lies near ground, since a negative lx of a diode drop is
# its body diode. Takes the resistances in ohm and returns the four
# losses in uW. Fails on a window in which either switch never conducts.
proc converter::conduction {waves supply rp rn} {
    variable gate_share
    variable channel_v
    set times [dict get $waves time]
    set lx [dict get $waves v(lx)]
    set gate [dict get $waves v(xdut.pg)]
    set supplied [dict get $waves i(vvg)]
    set inductor [dict get $waves v(il)]
    set low [expr {$gate_share * $supply}]
    set high [expr {(1.0 - $gate_share) * $supply}]

    # Sum each interval at its first point
    lassign {0.0 0.0 0.0 0.0 0.0 0.0} p_loss p_model n_loss n_model p_time n_time
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
        node [lrange $lx 0 end-1] level [lrange $gate 0 end-1] \
        into [lrange $supplied 0 end-1] current [lrange $inductor 0 end-1] {
        set width [expr {$t1 - $t0}]
        if {$level < $low} {
            set p_current [expr {-$into}]
            set p_loss [expr {$p_loss + ($supply - $node) * $p_current * $width}]
            set p_model [expr {$p_model + $rp * $p_current ** 2 * $width}]
            set p_time [expr {$p_time + $width}]
        } elseif {$level > $high && abs($node) < $channel_v} {
            set n_loss [expr {$n_loss - $node * $current * $width}]
            set n_model [expr {$n_model + $rn * $current ** 2 * $width}]
            set n_time [expr {$n_time + $width}]
        }
    }
    if {$p_time == 0 || $n_time == 0} {
        fail "a switch never conducts in the window, so its conduction loss is undecided"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    return [dict create \
        p_uw [expr {$p_loss / $span * 1e6}] p_model_uw [expr {$p_model / $span * 1e6}] \
        n_uw [expr {$n_loss / $span * 1e6}] n_model_uw [expr {$n_model / $span * 1e6}]]
}

# Measure the time into the band after a step
#
# Returns zero when the output never leaves the band after the step,
# else the time from the step to its last return into the band, in us.
# Fails when the output is still outside the band at the window's end.
proc converter::recovery {times values step center band} {
    set limit [expr {$center * $band}]
    set last_outside ""
    foreach time $times value $values {
        if {$time < $step} {
            continue
        }
        if {abs($value - $center) > $limit} {
            set last_outside $time
        }
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    if {$last_outside >= [lindex $times end]} {
        fail [format "the output is still outside the %.0f%% band at %.3f us" \
            [expr {$band * 100}] [expr {$last_outside * 1e6}]]
    }
    set index [lsearch -exact $times $last_outside]
    set after [lindex $times [expr {$index + 1}]]
    return [expr {($after - $step) * 1e6}]
}

# Give the end of each window in ns
#
# Ends the last window at the last time point, which the deck's stop,
# rounded to 0.1 ns, may leave before the runner's stop.
proc converter::window_ends {edges stop times} {
    set last [expr {[lindex $times end] * 1e9}]
    return [list {*}[lrange $edges 1 end] [expr {min($stop, $last)}]]
}

# Find the discharge onsets in a span
#
# A discharge onset is a falling edge whose decision is discharge after
# one that was charge. Returns their times in s.
proc converter::onsets {decisions start end} {
    set result {}
    set before {}
    foreach {edge decision} $decisions {
        if {$before eq "0" && $decision == 1 && $edge >= $start && $edge <= $end} {
            lappend result $edge
        }
        set before $decision
    }
    return $result
}

# Find where successive onsets first agree for good
#
# Returns the index of the first onset from which every pair of
# successive capacitor voltages differs by at most the limit in mV, or
# -1 when the last pair does not.
proc converter::settled_index {voltages limit_mv} {
    set index [expr {[llength $voltages] - 1}]
    while {$index > 0} {
        set step [expr {abs([lindex $voltages $index] - [lindex $voltages $index-1]) * 1000.0}]
        if {$step > $limit_mv} {
            break
        }
        incr index -1
    }
    if {$index == [llength $voltages] - 1} {
        return -1
    }
    return $index
}

# Sum each cycle's integral, least and greatest output
#
# Takes the times and values of the output and the cycle bounds in s.
# Returns one triple of integral in V s, least and greatest value for
# each cycle.
proc converter::cycle_sums {times values bounds} {
    set sums {}
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set span [slice [dict create time $times v $values] $from $to]
        set column [dict get $span v]
        lappend sums [list [integral [dict get $span time] $column] \
            [tcl::mathfunc::min {*}$column] [tcl::mathfunc::max {*}$column]]
    }
    return $sums
}

# Find the shortest window that stands for the whole
#
# Takes the cycle bounds and sums. Returns the least number of whole
# cycles for which every run of that many successive cycles has a mean
# within the mean limit and a ripple within the share of the whole's,
# and the longest such run in s.
proc converter::window_need {bounds sums mean_mv ripple_share} {
    set count [llength $sums]
    set whole [window_of $bounds $sums 0 $count]
    lassign $whole whole_mean whole_ripple
    for {set cycles 1} {$cycles <= $count} {incr cycles} {
        set longest 0.0
        set agree 1
        for {set first 0} {$first + $cycles <= $count} {incr first} {
            lassign [window_of $bounds $sums $first $cycles] mean ripple length
            if {abs($mean - $whole_mean) * 1000.0 > $mean_mv
                    || abs($ripple - $whole_ripple) > $ripple_share * $whole_ripple} {
                set agree 0
                break
            }
            set longest [expr {max($longest, $length)}]
        }
        if {$agree} {
            return [list $cycles $longest]
        }
    }
    error "the whole window disagrees with itself"
}

# Give the mean, ripple and length of a run of cycles
proc converter::window_of {bounds sums first cycles} {
    set integral 0.0
    set least Inf
    set greatest -Inf
    foreach triple [lrange $sums $first [expr {$first + $cycles - 1}]] {
        lassign $triple part low high
        set integral [expr {$integral + $part}]
        set least [expr {min($least, $low)}]
        set greatest [expr {max($greatest, $high)}]
    }
    set length [expr {[lindex $bounds [expr {$first + $cycles}]] - [lindex $bounds $first]}]
    return [list [expr {$integral / $length}] [expr {$greatest - $least}] $length]
}

# Find where pg crosses half the drive supply
#
# Returns pairs of time in s and direction, 1 for a fall (PMOS on) and
# 0 for a rise (PMOS off).
proc converter::gate_crossings {waves supply} {
    set times [dict get $waves time]
    set gate [dict get $waves v(xdut.pg)]
    set half [expr {$supply / 2.0}]
    set result {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
        g0 [lrange $gate 0 end-1] g1 [lrange $gate 1 end] {
        if {($g0 - $half) * ($g1 - $half) > 0 || $g0 == $g1 || $g1 == $half} {
            continue
        }
        lappend result [expr {$t0 + ($t1 - $t0) * ($g0 - $half) / ($g0 - $g1)}] \
            [expr {$g1 < $half}]
    }
    return $result
}

# Find the PMOS turn-ons and the inductor current at each
#
# A turn-on is a fall of pg through half the drive supply. Returns the
# currents in A.
proc converter::turn_on_currents {waves supply} {
    set times [dict get $waves time]
    set current [dict get $waves v(il)]
    set result {}
    foreach {at falling} [gate_crossings $waves $supply] {
        if {$falling} {
            lappend result [value_at $times $current $at]
        }
    }
    return $result
}

# Find the PMOS pulses and the inductor current's rise in each
#
# A pulse runs from a fall of pg through half the drive supply to its
# next rise. Returns pairs of on-time in s and current rise in A.
proc converter::pulse_swings {waves supply} {
    set times [dict get $waves time]
    set current [dict get $waves v(il)]
    set result {}
    set on ""
    foreach {at falling} [gate_crossings $waves $supply] {
        if {$falling} {
            set on $at
        } elseif {$on ne ""} {
            lappend result [expr {$at - $on}] \
                [expr {[value_at $times $current $at] - [value_at $times $current $on]}]
            set on ""
        }
    }
    return $result
}

# Compute the cycle statistics of a span
#
# Finds the discharge onsets, the onset from which their capacitor
# voltages agree within the settling limit, and measures over the whole
# cycles from there to the last onset. Fails with fewer than one whole
# cycle.
proc converter::cycle_statistics {waves decisions start end supply} {
    variable settled_mv
    variable window_mean_mv
    variable window_ripple_share
    set times [dict get $waves time]
    set starts [onsets $decisions $start $end]
    if {[llength $starts] < 2} {
        fail [format "no whole limit cycle between %.3f and %.3f us, %d onsets" \
            [expr {$start * 1e6}] [expr {$end * 1e6}] [llength $starts]]
    }
    set voltages [lmap time $starts {value_at $times [dict get $waves v(esr)] $time}]
    set settled [settled_index $voltages $settled_mv]
    set first [expr {$settled < 0 ? 0 : $settled}]
    set bounds [lrange $starts $first end]
    if {[llength $bounds] < 2} {
        set bounds [lrange $starts end-1 end]
    }
    set lengths [lmap from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        expr {($to - $from) * 1e6}
    }]
    set span [slice $waves [lindex $bounds 0] [lindex $bounds end]]
    set figures [window_figures $span $supply]
    set sums [cycle_sums [dict get $span time] [dict get $span v(out)] $bounds]
    lassign [window_need $bounds $sums $window_mean_mv $window_ripple_share] need_cycles need_length
    set currents [turn_on_currents $span $supply]
    set swings [pulse_swings $span $supply]
    set on_times [lmap {time rise} $swings {set time}]
    set rises [lmap {time rise} $swings {set rise}]
    if {[llength $rises] == 0} {
        lassign {0.0 0.0 0.0} on_mean rise_mean rise_greatest
    } else {
        set on_mean [expr {[tcl::mathop::+ {*}$on_times] / [llength $on_times]}]
        set rise_mean [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
        set rise_greatest [tcl::mathfunc::max {*}$rises]
    }
    set negative 0
    foreach current $currents {
        if {$current < 0} {
            incr negative
        }
    }
    set steps [lmap a [lrange $voltages 0 end-1] b [lrange $voltages 1 end] {expr {abs($b - $a) * 1000.0}}]
    return [dict merge $figures [dict create \
        onsets [llength $starts] \
        settled [expr {$settled >= 0}] \
        settled_us [expr {[lindex $bounds 0] * 1e6}] \
        cycles [llength $lengths] \
        cycle_least_us [tcl::mathfunc::min {*}$lengths] \
        cycle_mean_us [expr {([lindex $bounds end] - [lindex $bounds 0]) * 1e6 / [llength $lengths]}] \
        cycle_greatest_us [tcl::mathfunc::max {*}$lengths] \
        onset_v [lmap voltage $voltages {format %.5f $voltage}] \
        onset_step_last_mv [lindex $steps end] \
        onset_spread_mv [expr {([tcl::mathfunc::max {*}[lrange $voltages $first end]]
            - [tcl::mathfunc::min {*}[lrange $voltages $first end]]) * 1000.0}] \
        peak_ma [expr {[tcl::mathfunc::max {*}[dict get $span v(il)]] * 1000.0}] \
        least_ma [expr {[tcl::mathfunc::min {*}[dict get $span v(il)]] * 1000.0}] \
        turn_ons [llength $currents] \
        negative_share [expr {[llength $currents] ? double($negative) / [llength $currents] : 0.0}] \
        need_cycles $need_cycles \
        need_us [expr {$need_length * 1e6}] \
        pulses [llength $rises] \
        pulse_on_mean_ns [expr {$on_mean * 1e9}] \
        pulse_rise_mean_ma [expr {$rise_mean * 1000.0}] \
        pulse_rise_greatest_ma [expr {$rise_greatest * 1000.0}]]]
}

# Pick the whole cycles of a phase's window
#
# Takes the decisions, the phase's span in s and the whole cycles that
# it asks for. Returns the first onset, the onset that ends the asked
# cycles or the last one before them, and the number of whole cycles
# between. A span with fewer than two onsets returns the span itself
# and no cycle.
proc converter::phase_window {decisions start end wanted} {
    set starts [onsets $decisions $start $end]
    if {[llength $starts] < 2} {
        return [list $start $end 0]
    }
    set starts [lrange $starts 0 $wanted]
    return [list [lindex $starts 0] [lindex $starts end] [expr {[llength $starts] - 1}]]
}

# Run one run of a bench and compute its figures
#
# In the short form each phase's window holds its first whole cycles,
# and a phase with fewer still gives its figures over the span it has.
# With fixed windows the first window is measured over whole limit
# cycles from the end of the settling time. Each later phase starts
# with a load step, and gives the recovery into the band about the
# first window's mean. Every span between load steps also gets its
# cycle statistics.
proc converter::run {folder run prediction models netlists settings} {
    variable band
    variable segment_us
    variable short_segment_us
    set name [dict get $run name]
    set vg [dict get $settings vg]
    lassign [rail_columns [dict get $run rail]] frequency_column output_column
    set plan [plan $run $prediction $vg [dict get $settings pulses]]
    set period [dict get $plan period]
    set short [short_form $run]
    if {[dict get $settings segment] eq ""} {
        dict set settings segment [expr {$short ? $short_segment_us : $segment_us}]
    }
    if {$short} {
        dict set settings advance [list converter::advance $run $vg]
        dict set settings horizon [list converter::horizon $run $vg]
        set length [format "cycles %s, caps %s us" [dict get $run cycles] [dict get $run cap]]
    } else {
        set length [format "%.1f us" [expr {[dict get $plan stop] / 1000.0}]]
    }
    say [format "%s: %.4f MHz, %d pulses a period, %s, loads %s mA, cap %s ns, reltol %s, %s" \
        $name [dict get $prediction $frequency_column] [dict get $settings pulses] \
        $length [dict get $run load] [dict get $settings step] \
        [dict get $settings reltol] [dict get $settings method]]
    lassign [simulate $folder $name $run $prediction $plan $models $netlists $settings] \
        waves seconds stops segments plan
    set edges [dict get $plan edges]
    set stop [dict get $plan stop]
    set decisions [decisions $waves $period $vg]
    set ends [window_ends $edges $stop [dict get $waves time]]

    # Measure the first window over whole limit cycles
    #
    # With fixed windows before a load step, take the mean over the span
    # instead, because a span of 3 us rarely holds a whole limit cycle.
    #
    # Start no earlier than the first time point, which wrdata writes
    # 20 ps after a segment's start.
    set settle [expr {[dict exists $run settle] ? [dict get $run settle] : 0.0}]
    set from [expr {max($settle * 1e-6, [lindex [dict get $waves time] 0])}]
    set to [expr {[lindex $ends 0] * 1e-9}]
    if {$short} {
        lassign [phase_window $decisions $from $to [lindex [dict get $run cycles] 0]] first last cycles
    } elseif {[llength $edges] > 1} {
        lassign [list $from $to 0] first last cycles
    } else {
        lassign [cycle_window $decisions $from $to] first last cycles
    }
    set window [window_figures [slice $waves $first $last] $vg]
    if {[dict exists $settings switches]} {
        dict set window conduction [conduction [slice $waves $first $last] $vg \
            {*}[dict get $settings switches]]
    }
    dict set window cycles $cycles
    dict set window start_us [expr {$first * 1e6}]

    # Report settling as the capacitor voltage at successive onsets
    variable settled_mv
    set voltages [lmap time [onsets $decisions $from $to] {
        value_at [dict get $waves time] [dict get $waves v(esr)] $time
    }]
    dict set window onset_v [lmap voltage $voltages {format %.5f $voltage}]
    dict set window settled [expr {[llength $voltages] >= 2 && [settled_index $voltages $settled_mv] == 0}]
    set result [dict create name $name seconds $seconds stops $stops segments $segments \
        stop_us [expr {$stop / 1000.0}] \
        predicted_v [dict get $prediction $output_column] \
        inductor_predicted_ma [expr {[dict exists $run start] ? [lindex [dict get $run start] 1] * 1e3
            : 0.0}] \
        window $window steps {} spans {}]
    say [format "%s: %d cycles from %.3f us, mean %.5f V, ripple %.3f mV, %.1f core-s, %d stops" \
        $name $cycles [expr {$first * 1e6}] [dict get $window mean_v] [dict get $window ripple_mv] \
        $seconds [llength $stops]]

    # Measure the recovery after each load step
    #
    # A step whose phase never came about, because the run failed
    # before it, leaves the bench without its figures.
    if {[llength $edges] < [llength [dict get $run load]]} {
        fail [format "%s placed %d of its %d phases" $name [llength $edges] \
            [llength [dict get $run load]]]
    }
    set center [dict get $window mean_v]
    set phase 0
    foreach edge [lrange $edges 1 end] end [lrange $ends 1 end] {
        incr phase
        set from [expr {$edge * 1e-9}]
        set to [expr {$end * 1e-9}]
        set span [slice $waves $from $to]
        set values [dict get $span v(out)]
        set step [dict create \
            recovery_us [recovery [dict get $span time] $values $from $center $band] \
            low_mv [expr {([tcl::mathfunc::min {*}$values] - $center) * 1000.0}] \
            high_mv [expr {([tcl::mathfunc::max {*}$values] - $center) * 1000.0}] \
            lx_max_v [tcl::mathfunc::max {*}[dict get $span v(lx)]] \
            lx_min_v [tcl::mathfunc::min {*}[dict get $span v(lx)]] \
            span_us [expr {($to - $from) * 1e6}] cycles 0]
        if {$short} {
            lassign [phase_window $decisions $from $to [lindex [dict get $run cycles] $phase]] \
                first last cycles
            dict set step cycles $cycles
            say [format "%s: phase %d, %s mA from %.3f us, %d cycles, recovery %.3f us" $name $phase \
                [lindex [dict get $run load] $phase] [expr {$from * 1e6}] $cycles \
                [dict get $step recovery_us]]
        }
        dict lappend result steps $step
    }

    # Give each span between load steps its cycle statistics
    if {[dict get $settings statistics]} {
        foreach edge $edges end $ends {
            dict lappend result spans [cycle_statistics $waves $decisions \
                [expr {$edge * 1e-9}] [expr {$end * 1e-9}] $vg]
        }
    }
    return $result
}

# Print a figure as signoff reads it
proc converter::print {name format value} {
    puts [format "%s = $format" $name $value]
}

# Print the figures of a bench
proc converter::report {bench results} {
    set core_seconds 0.0
    set simulated 0.0
    foreach result $results {
        set core_seconds [expr {$core_seconds + [dict get $result seconds]}]
        set simulated [expr {$simulated + [dict get $result stop_us]}]
    }
    set first [lindex $results 0]
    set window [dict get $first window]
    switch -- $bench {
        regulate {
            set signed [expr {([dict get $window mean_v] - [dict get $first predicted_v]) * 1000.0}]
            print ripple_mv %.3f [dict get $window ripple_mv]
            print vout_error_mv %.3f [expr {abs($signed)}]
            print vout_signed_mv %.3f $signed
            print vout_mean_v %.5f [dict get $window mean_v]
            print vout_predicted_v %.5f [dict get $first predicted_v]
            print controller_power_uw %.3f [dict get $window controller_power_uw]
            print lx_max_v %.4f [dict get $window lx_max_v]
            print lx_min_v %.4f [dict get $window lx_min_v]
        }
        heavy {
            print efficiency_pct %.3f [dict get $window efficiency_pct]
            print input_power_mw %.4f [dict get $window input_power_mw]
            print output_power_mw %.4f [dict get $window output_power_mw]
            print stored_uj %.5f [dict get $window stored_uj]
            print heavy_ripple_mv %.3f [dict get $window ripple_mv]
            set conduction [dict get $window conduction]
            foreach switch {p n} {
                set loss [dict get $conduction ${switch}_uw]
                set model [dict get $conduction ${switch}_model_uw]
                set signed [expr {100.0 * ($loss / $model - 1.0)}]
                print conduction_${switch}_uw %.2f $loss
                print conduction_${switch}_model_uw %.2f $model
                print conduction_${switch}_error_pct %.2f [expr {abs($signed)}]
                print conduction_${switch}_signed_pct %.2f $signed
            }
        }
        step {
            lassign [dict get $first steps] rise fall
            print recovery_rise_us %.3f [dict get $rise recovery_us]
            print recovery_fall_us %.3f [dict get $fall recovery_us]
            print lx_max_v %.4f [expr {max([dict get $window lx_max_v], [dict get $fall lx_max_v])}]
            print lx_min_v %.4f [expr {min([dict get $window lx_min_v], [dict get $fall lx_min_v])}]
            print lx_max_20ma_v %.4f [dict get $rise lx_max_v]
            print rise_cycles %d [dict get $rise cycles]
            print fall_cycles %d [dict get $fall cycles]
            print rise_span_us %.3f [dict get $rise span_us]
            print fall_span_us %.3f [dict get $fall span_us]
            print band_center_v %.5f [dict get $window mean_v]
            print rise_low_mv %.3f [dict get $rise low_mv]
            print rise_high_mv %.3f [dict get $rise high_mv]
            print fall_low_mv %.3f [dict get $fall low_mv]
            print fall_high_mv %.3f [dict get $fall high_mv]
        }
        reach {
            foreach result $results tag {075 100} rail {0.75 1.0} {
                set mean [dict get $result window mean_v]
                set signed [expr {($mean - $rail) * 1000.0}]
                print vout_${tag}_error_mv %.3f [expr {abs($signed)}]
                print vout_${tag}_signed_mv %.3f $signed
                print vout_${tag}_mean_v %.5f $mean
                print ripple_${tag}_mv %.3f [dict get $result window ripple_mv]
            }
        }
    }

    # Print the start of each window beside the prediction
    foreach result $results {
        set name [dict get $result name]
        set window [dict get $result window]
        print ${name}_inductor_start_ma %.3f [dict get $window inductor_start_ma]
        print ${name}_inductor_predicted_ma %.3f [dict get $result inductor_predicted_ma]
        print ${name}_window_start_us %.3f [dict get $window start_us]
        print ${name}_window_us %.3f [dict get $window window_us]
        print ${name}_cycles %d [dict get $window cycles]
        print ${name}_settled %d [dict get $window settled]
        puts "# ${name} onset capacitor voltages: [dict get $window onset_v]"
        print ${name}_stops %d [llength [dict get $result stops]]
        print ${name}_segments %d [dict get $result segments]
        report_spans $name [dict get $result spans]
    }
    print core_s_per_us %.3f [expr {$core_seconds / $simulated}]
}

# Print the cycle statistics of each span
proc converter::report_spans {name spans} {
    set number 0
    foreach span $spans {
        incr number
        set prefix [expr {[llength $spans] > 1 ? "${name}_span$number" : "${name}_span"}]
        foreach {key format} {
            settled %d settled_us %.3f cycles %d cycle_least_us %.3f cycle_mean_us %.3f
            cycle_greatest_us %.3f onset_step_last_mv %.3f onset_spread_mv %.3f
            mean_v %.5f ripple_mv %.3f peak_ma %.2f least_ma %.2f turn_ons %d
            negative_share %.3f lx_max_v %.4f lx_min_v %.4f efficiency_pct %.3f
            controller_power_uw %.3f need_cycles %d need_us %.3f window_us %.3f
            pulses %d pulse_on_mean_ns %.2f pulse_rise_mean_ma %.3f pulse_rise_greatest_ma %.3f
        } {
            print ${prefix}_$key $format [dict get $span $key]
        }
        puts "# ${prefix} onset capacitor voltages: [dict get $span onset_v]"
    }
}

# Read the figures that a run printed
#
# Returns the figures by name. Skips comment lines, and fails on a
# missing file or any other line that is not NAME = NUMBER.
proc converter::read_figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [string trim [bench::read_text converter $path]] \n] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![bench::is_number $value]} {
            fail "$path line $number is not NAME = NUMBER: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# Judge a setting against the reference setting of the same run
#
# Takes both runs' figures and the prefix of their span. Mean output
# must agree within 1 mV, ripple within 10% of the reference's, and
# peak current and the least, mean and greatest cycle lengths within
# 5%, over at least ten cycles in both. Returns the problems, empty
# when the setting is accepted.
proc converter::agree {reference candidate prefix} {
    variable agree_cycles
    set problems {}
    foreach figures [list $reference $candidate] {
        if {![dict exists $figures ${prefix}_cycles]} {
            fail "a run has no figure ${prefix}_cycles"
        }
        if {[dict get $figures ${prefix}_cycles] < $agree_cycles} {
            lappend problems [format "%s cycles, fewer than %d" \
                [dict get $figures ${prefix}_cycles] $agree_cycles]
        }
    }
    foreach {key limit kind} {
        mean_v 0.001 absolute ripple_mv 0.10 share peak_ma 0.05 share
        cycle_least_us 0.05 share cycle_mean_us 0.05 share cycle_greatest_us 0.05 share
    } {
        set name ${prefix}_$key
        foreach figures [list $reference $candidate] {
            if {![dict exists $figures $name]} {
                fail "a run has no figure $name"
            }
        }
        set expected [dict get $reference $name]
        set actual [dict get $candidate $name]
        set difference [expr {abs($actual - $expected)}]
        if {$kind eq "share"} {
            set difference [expr {$difference / abs($expected)}]
        }
        if {$difference > $limit} {
            lappend problems [format "%s %s against %s" $key $actual $expected]
        }
    }
    return $problems
}

# Parse the runner's own options
proc converter::options {arguments} {
    variable benches
    variable step_ns
    variable reltol
    variable segment_us
    set usage "usage: tclsh bench/converter.tcl regulate|step|heavy|reach \[--step NS\]\
        \[--settle US\] \[--window US\] \[--start-scale X\] \[--method gear|trap\]\
        \[--reltol X\] \[--segment US\] \[--pulses 1|2|4\] \[--statistics\] \[--reuse\]\
        \[--prediction DIR\] \[--start DIR\] \[--corner NAME --folder DIR\]"
    if {[llength $arguments] == 0} {
        fail "no bench named\n$usage"
    }
    set arguments [lassign $arguments bench]
    if {![dict exists $benches $bench]} {
        fail "unknown bench $bench\n$usage"
    }
    set options [dict create bench $bench step $step_ns settle "" window "" start_scale 1.0 \
        method gear reltol $reltol segment "" pulses "" statistics 0 reuse 0 \
        corner "" folder "" prediction "" start ""]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {--statistics --reuse}} {
            dict set options [string range $word 2 end] 1
            continue
        }
        set arguments [lassign $arguments value]
        switch -- $word {
            --step - --start-scale - --reltol - --segment {
                if {![bench::is_number $value] || $value <= 0} {
                    fail "$word needs a positive number, not '$value'\n$usage"
                }
                dict set options [string map {- _} [string range $word 2 end]] $value
            }
            --settle - --window {
                foreach part $value {
                    if {![bench::is_number $part] || $part < 0} {
                        fail "$word needs numbers of us, not '$value'\n$usage"
                    }
                }
                dict set options [string range $word 2 end] $value
            }
            --method {
                if {$value ni {gear trap}} {
                    fail "--method takes gear or trap, not '$value'\n$usage"
                }
                dict set options method $value
            }
            --pulses {
                if {$value ni {1 2 4}} {
                    fail "--pulses takes 1, 2 or 4, not '$value'\n$usage"
                }
                dict set options pulses $value
            }
            --corner {
                if {![dict exists $bench::corners $value]} {
                    fail "--corner takes one of [join [dict keys $bench::corners] {, }]\n$usage"
                }
                dict set options corner $value
            }
            --folder - --prediction - --start {
                dict set options [string range $word 2 end] $value
            }
            default {
                fail "unknown argument $word\n$usage"
            }
        }
    }
    if {([dict get $options corner] eq "") != ([dict get $options folder] eq "")} {
        fail "--corner and --folder go together\n$usage"
    }
    return $options
}

# Set up a run outside signoff
#
# Writes the corner's models and includes the schematic netlists of
# build/netlist, as signoff would for the controller's schematic.
proc converter::standalone {options} {
    variable root
    set folder [file normalize [dict get $options folder]]
    file mkdir $folder
    lassign [dict get $bench::corners [dict get $options corner]] section temp
    set netlists [lsort [glob -nocomplain -directory [file join $root build netlist] *.spice]]
    if {[llength $netlists] == 0} {
        fail "no schematic netlist in build/netlist, run `tclsh tool/mistyrail.tcl netlist`"
    }
    set header [file join $folder header.spice]
    set netlist [file join $folder netlist.spice]
    bench::write_text $header ".lib cornerMOSlv.lib $section\n.temp $temp\n"
    bench::write_text $netlist [join [lmap path $netlists {format ".include \"%s\"" $path}] \n]\n
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
        SIGNOFF_CORNER [dict get $options corner] SIGNOFF_VDD 1.2]
}

# Run one sign-off corner of a bench
proc converter::main {arguments} {
    variable root
    variable kit
    variable benches
    set options [options $arguments]
    if {[dict get $options corner] ne ""} {
        standalone $options
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set, so signoff did not start this run"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set predicted [file join $root build predict]
    if {[dict get $options prediction] ne ""} {
        set predicted [file normalize [dict get $options prediction]]
    }
    set started $predicted
    if {[dict get $options start] ne ""} {
        set started [file normalize [dict get $options start]]
    }
    set prediction [prediction [file join $predicted predict.csv] $::env(SIGNOFF_CORNER)]
    set pulses [dict get $options pulses]
    if {$pulses eq ""} {
        set pulses [pulses [file join $root build sizing.tcl]]
    }

    # Copy the kit's .spiceinit beside the decks
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "kit file $spiceinit is missing"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    set ::env(PDK) $kit
    cd $folder

    # Run each run of the bench
    set bench [dict get $options bench]
    set settings [dict create vg $::env(SIGNOFF_VDD) step [dict get $options step] \
        method [dict get $options method] reltol [dict get $options reltol] \
        segment [dict get $options segment] pulses $pulses \
        statistics [dict get $options statistics] reuse [dict get $options reuse]]
    if {$bench eq "heavy"} {
        dict set settings switches [power_switch::predicted \
            [file join $root build size switches.csv] $::env(SIGNOFF_CORNER)]
    }
    set results {}
    foreach run [dict get $benches $bench] {
        foreach key {settle window} {
            if {[dict get $options $key] ne ""} {
                dict set run $key [dict get $options $key]
            }
        }
        if {[dict exists $run window] && ![dict exists $run settle]} {
            dict set run settle 0
        }
        dict set run start_scale [dict get $options start_scale]
        dict set run start [orbit_start [file join $started orbit.csv] $::env(SIGNOFF_CORNER) \
            [dict get $run rail] [lindex [dict get $run load] 0] $pulses]
        if {[short_form $run]} {
            dict set run model_cycles [lmap load [dict get $run load] {
                orbit_cycle [file join $started orbit.csv] $::env(SIGNOFF_CORNER) \
                    [dict get $run rail] $load
            }]
        }
        lappend results [run $folder $run $prediction \
            ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" $settings]
    }
    report $bench $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {converter::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
