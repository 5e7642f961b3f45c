#!/usr/bin/env tclsh
# Closed-loop converter benches
#
# signoff runs this once for each corner as the command of the regulate,
# step, heavy and reach benches, in the folder that SIGNOFF_DIR names,
# and reads the figures that it prints.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval converter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root bench converter.sp]
    variable kit ihp-sg13g2

    # Cap the time step near 5 ns (design review, finding 15)
    variable step_ns 5

    # Retry a too-small time step with a slightly shorter step cap
    #
    # A shorter cap moves the time points off the path on which ngspice
    # stopped, at a comparator's crossing or a ramp reset.
    variable retry_scales {0.9 0.8 0.7}

    # Give the clock's first falling edge, as the deck places it
    variable first_fall_ns 2.0

    # Describe the runs of each bench
    #
    # rail selects the predicted frequency and output, load gives the
    # load in mA, settle the simulated time before the first window may
    # start, and window the simulated time of each window, in us. A
    # window of one load holds whole limit cycles. The step bench has a
    # span at 2 mA before the step up, whose mean is the band's center,
    # one at 20 mA after it and one at 2 mA after the step down.
    variable benches {
        regulate {{name regulate rail 0.9 load 10 settle 3 window 12}}
        heavy    {{name heavy rail 0.9 load 20 settle 3 window 10}}
        step     {{name step rail 0.9 load {2 20 2} settle 3 window {3 5 5}}}
        reach    {{name reach_075 rail 0.75 load 10 settle 2 window 8}
                  {name reach_100 rail 1.0 load 10 settle 2 window 8}}
    }

    # Hold the 2% band of the recovery figures
    variable band 0.02

    # Give the output capacitor and the inductor, as the deck has them
    variable capacitance 10e-6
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
proc converter::timeline {run period} {
    variable first_fall_ns
    set loads [dict get $run load]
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

# Write the load waveform as PWL pairs
#
# The load moves in 10 ns at each window edge after the first.
proc converter::load_pwl {loads edges} {
    set points [list 0 [format %gm [lindex $loads 0]]]
    foreach load [lrange $loads 1 end] before [lrange $loads 0 end-1] edge [lrange $edges 1 end] {
        lappend points [format %.3fn $edge] [format %gm $before] \
            [format %.3fn [expr {$edge + 10.0}]] [format %gm $load]
    }
    return [join $points]
}

# Write the deck of a run
proc converter::deck {models netlists run prediction vg step waves {method gear}} {
    variable template
    lassign [rail_columns [dict get $run rail]] frequency_column output_column
    set mhz [dict get $prediction $frequency_column]
    set period [expr {1000.0 / $mhz}]
    lassign [timeline $run $period] edges stop
    set loads [dict get $run load]
    set scale [expr {[dict exists $run start_scale] ? [dict get $run start_scale] : 1.0}]
    set values [dict create \
        models $models \
        netlists $netlists \
        vg $vg \
        period [format %.4f $period] \
        low [format %.4f [expr {$period / 2.0 - 0.2}]] \
        ramp_top [format %.5f [expr {$vg / 1.1}]] \
        ramp_period [format %.4f [expr {$period / 4.0}]] \
        ramp_rise [format %.4f [expr {$period / 4.0 - 1.001}]] \
        pt_enable [expr {[dict exists $run pt_enable] ? [dict get $run pt_enable] * $vg : $vg}] \
        adaptive [expr {[dict exists $run adaptive] ? [dict get $run adaptive] * $vg : $vg}] \
        inductor_start [format %gm [expr {[lindex $loads 0] * $scale}]] \
        initial [expr {[dict exists $run from_zero]
            ? "* start every node from 0 V"
            : ".ic v(out)=[dict get $prediction $output_column] v(esr)=[dict get $prediction $output_column]"}] \
        load [load_pwl $loads $edges] \
        step $step \
        method $method \
        stop [format %.1f $stop] \
        waves $waves]
    return [list [bench::expand converter [bench::read_text converter $template] $values] \
        $period $edges $stop]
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
    set starts {}
    set before {}
    foreach {edge decision} $decisions {
        if {$before eq "0" && $decision == 1 && $edge >= $start && $edge <= $end} {
            lappend starts $edge
        }
        set before $decision
    }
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
    set current [dict get $waves i(l1)]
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

# List the deck changes of the retries
#
# Each change starts from the cap that the one before it left.
proc converter::retry_changes {step} {
    variable retry_scales
    set changes {}
    set cap $step
    foreach scale $retry_scales {
        set next [format %g [expr {$step * $scale}]]
        lappend changes [list "tran ${cap}n " "tran ${next}n "]
        set cap $next
    }
    return $changes
}

# Run ngspice on a deck in the run folder
#
# Returns the wall time in s and the number of retries. Fails when
# ngspice exits non-zero, stops on an error, or never reaches the end
# of its control block.
proc converter::simulate {folder name text {step 5}} {
    set retries [retry_changes $step]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set seconds 0.0
    set attempt 0
    while 1 {
        bench::write_text $deck $text
        set start [clock milliseconds]
        set status [catch {exec ngspice -b $deck < /dev/null > $log 2>@1} message]
        set seconds [expr {$seconds + ([clock milliseconds] - $start) / 1000.0}]
        set output [bench::read_text converter $log]
        if {![bench::too_small $output] || $attempt >= [llength $retries]} {
            break
        }
        regexp {Timestep too small; time = (\S+)} $output -> failed_at
        say "$name: too small a time step at $failed_at s, retry [expr {$attempt + 1}] with [lindex $retries $attempt 1]"
        file rename -force $log [file join $folder $name.try$attempt.log]
        set text [bench::retry_deck $text [lindex $retries $attempt]]
        incr attempt
    }
    if {$status} {
        fail "ngspice failed on $name, see $log: [string range $message 0 200]"
    }
    if {[regexp -line {^.*(Error|error:|aborted).*$} $output line]} {
        fail "ngspice stopped on $name, see $log: $line"
    }
    if {![string match *converter_done* $output]} {
        fail "ngspice did not finish $name, see $log"
    }
    return [list $seconds $attempt]
}

# Give the end of each window in ns
#
# Ends the last window at the last time point, which the deck's stop,
# rounded to 0.1 ns, may leave before the runner's stop.
proc converter::window_ends {edges stop times} {
    set last [expr {[lindex $times end] * 1e9}]
    return [list {*}[lrange $edges 1 end] [expr {min($stop, $last)}]]
}

# Run one run of a bench and compute its figures
#
# The first window is measured over whole limit cycles from the end of
# the settling time. Each later window starts with a load step, and
# gives the recovery into the band about the first window's mean.
proc converter::run {folder run prediction models netlists vg step method} {
    variable band
    set name [dict get $run name]
    lassign [rail_columns [dict get $run rail]] frequency_column output_column
    set waves_file [file join $folder $name.txt]
    lassign [deck $models $netlists $run $prediction $vg $step $waves_file $method] \
        text period edges stop
    say [format "%s: %.4f MHz, %.1f us, loads %s mA" $name \
        [dict get $prediction $frequency_column] [expr {$stop / 1000.0}] [dict get $run load]]
    lassign [simulate $folder $name $text $step] seconds retried
    set waves [read_waves $waves_file {v(out) v(esr) i(l1) v(lx) v(xdut.passed20)
        i(vvg) i(vvdd) i(vvdrv) i(vsense_meter) i(vload_meter)}]
    set decisions [decisions $waves $period $vg]
    set ends [window_ends $edges $stop [dict get $waves time]]

    # Measure the first window over whole limit cycles
    #
    # Before a load step, take the mean over the span instead, because
    # a span of 3 us rarely holds a whole limit cycle.
    set from [expr {[dict get $run settle] * 1e-6}]
    set to [expr {[lindex $ends 0] * 1e-9}]
    if {[llength $edges] > 1} {
        lassign [list $from $to 0] first last cycles
    } else {
        lassign [cycle_window $decisions $from $to] first last cycles
    }
    set window [window_figures [slice $waves $first $last] $vg]
    dict set window cycles $cycles
    dict set window start_us [expr {$first * 1e6}]
    set result [dict create name $name seconds $seconds retries $retried stop_us [expr {$stop / 1000.0}] \
        predicted_v [dict get $prediction $output_column] \
        inductor_predicted_ma [lindex [dict get $run load] 0] \
        window $window steps {}]
    say [format "%s: %d cycles from %.3f us, mean %.5f V, ripple %.3f mV, %.1f s" $name \
        $cycles [expr {$first * 1e6}] [dict get $window mean_v] [dict get $window ripple_mv] $seconds]

    # Measure the recovery after each load step
    set center [dict get $window mean_v]
    foreach edge [lrange $edges 1 end] end [lrange $ends 1 end] {
        set from [expr {$edge * 1e-9}]
        set to [expr {$end * 1e-9}]
        set span [slice $waves $from $to]
        set values [dict get $span v(out)]
        dict lappend result steps [dict create \
            recovery_us [recovery [dict get $span time] $values $from $center $band] \
            low_mv [expr {([tcl::mathfunc::min {*}$values] - $center) * 1000.0}] \
            high_mv [expr {([tcl::mathfunc::max {*}$values] - $center) * 1000.0}]]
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
        }
        step {
            lassign [dict get $first steps] rise fall
            print recovery_rise_us %.3f [dict get $rise recovery_us]
            print recovery_fall_us %.3f [dict get $fall recovery_us]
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
        print ${name}_retries %d [dict get $result retries]
    }
    print core_s_per_us %.3f [expr {$core_seconds / $simulated}]
}

# Parse the runner's own options
proc converter::options {arguments} {
    variable benches
    variable step_ns
    set usage "usage: tclsh bench/converter.tcl regulate|step|heavy|reach \[--step NS\]\
        \[--settle US\] \[--window US\] \[--start-scale X\] \[--method gear|trap\]"
    if {[llength $arguments] == 0} {
        fail "no bench named\n$usage"
    }
    set arguments [lassign $arguments bench]
    if {![dict exists $benches $bench]} {
        fail "unknown bench $bench\n$usage"
    }
    set options [dict create bench $bench step $step_ns settle "" window "" start_scale 1.0 method gear]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word value]
        switch -- $word {
            --step - --settle - --window - --start-scale {
                if {![bench::is_number $value] || $value <= 0} {
                    fail "$word needs a positive number, not '$value'\n$usage"
                }
                dict set options [string map {- _} [string range $word 2 end]] $value
            }
            --method {
                if {$value ni {gear trap}} {
                    fail "--method takes gear or trap, not '$value'\n$usage"
                }
                dict set options method $value
            }
            default {
                fail "unknown argument $word\n$usage"
            }
        }
    }
    return $options
}

# Run one sign-off corner of a bench
proc converter::main {arguments} {
    variable root
    variable kit
    variable benches
    set options [options $arguments]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set, so signoff did not start this run"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set vg $::env(SIGNOFF_VDD)
    set prediction [prediction [file join $root build predict predict.csv] $::env(SIGNOFF_CORNER)]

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
    set results {}
    foreach run [dict get $benches $bench] {
        foreach key {settle window} {
            if {[dict get $options $key] ne ""} {
                dict set run $key [dict get $options $key]
            }
        }
        dict set run start_scale [dict get $options start_scale]
        lappend results [run $folder $run $prediction \
            ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" \
            $vg [dict get $options step] [dict get $options method]]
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
