# Tests of the delay-line model: fit, size and predict
#
# The procedures run in this interpreter, and the commands in a tclsh of
# their own on case files. No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root tool mistyrail.tcl]

set cases [file join $root tests cases]
set tclsh [info nameofexecutable]
set limits_file [file join $root signoff controller.limits.toml]
set limits [mistyrail::read_limits $limits_file]

# Give predict the loop model's bench tables and a sizing file
set loop_files [list --duties [file join $cases loop_duties.csv] \
    --dead-times [file join $cases loop_dead_times.csv] \
    --switches [file join $cases loop_switches.csv] --sizing [file join $root tool sizing.tcl]]

# Run the tool, returning exit status and output
proc run_tool {args} {
    global tclsh root
    set status [catch {
        exec $tclsh [file join $root tool mistyrail.tcl] {*}$args 2>@1
    } output]
    return [list $status $output]
}

# Give each corner its own K and Vth
set synthetic {
    tt_cold {2.1 0.27}
    tt_hot  {4.6 0.13}
    ss_cold {1.9 0.33}
    ss_hot  {4.5 0.19}
    ff_cold {2.3 0.20}
    ff_hot  {4.8 0.08}
}

# Write a sweep of the exact model, optionally with more rows
proc write_sweep {name {extra {}}} {
    global synthetic
    set lines [list corner,length_um,vsense_v,rise_ns,fall_ns]
    dict for {corner pair} $synthetic {
        lassign $pair k vth
        for {set mv 450} {$mv <= 1200} {incr mv 50} {
            set supply [expr {$mv / 1000.0}]
            set delay [mistyrail::model_delay $k $vth $supply]
            lappend lines [format "%s,3,%.2f,%.6f,%.6f" $corner $supply $delay [expr {$delay * 1.01}]]
        }
    }
    return [makeFile [join [concat $lines $extra] \n] $name]
}

# Fit

test fit-recovers-model {the fit returns the K and Vth that made an exact sweep} -body {
    set points {}
    foreach supply {0.45 0.6 0.75 0.9 1.05 1.2} {
        lappend points [list $supply [mistyrail::model_delay 4.5 0.19 $supply]]
    }
    lassign [mistyrail::fit_points $points] k vth worst
    list [format %.4f $k] [format %.4f $vth] [expr {$worst < 0.01}]
} -result {4.5000 0.1900 1}

test fit-hand-two-points {the model matches a hand calculation of one stage} -body {
    # 2 x 2 ns V x 0.9 V / (0.6 V)^2 = 10 ns, and 20 stages 200 ns
    list [format %.6f [mistyrail::model_delay 2.0 0.3 0.9]] \
        [format %.6f [mistyrail::model_delay 2.0 0.3 0.9 20]]
} -result {10.000000 200.000000}

test fit-worst-residual {a point 10% off shows as a worst residual near 10%} -body {
    set points {}
    foreach supply {0.45 0.6 0.75 0.9 1.05 1.2} {
        lappend points [list $supply [mistyrail::model_delay 4.5 0.19 $supply]]
    }
    lset points 3 1 [expr {[lindex $points 3 1] * 1.1}]
    lassign [mistyrail::fit_points $points] k vth worst
    expr {$worst > 5 && $worst < 12}
} -result 1

test fit-rail-error-hand {a 2% slow model at 0.9 V places the set point 8.9 mV high} -body {
    # slope 2 / 0.6 - 1 / 0.9 = 2.2222 per V, ln(1.02) / 2.2222 = 8.911 mV
    set measured [expr {[mistyrail::model_delay 2.0 0.3 0.9] / 1.02}]
    set sweep [dict create points [dict create a [list [list 0.9 $measured $measured]]]]
    set rows [list [dict create corner a edge rise k_ns_v 2.0 vth_v 0.3]]
    lassign [lindex [dict get [mistyrail::rail_residuals $sweep $rows {0.9}] a] 0] percent millivolts
    list [format %.3f $percent] [format %.3f $millivolts]
} -result {2.000 8.911}

test fit-rail-missing {a rail that is not a sweep point fails} -body {
    set sweep [dict create points [dict create a {{0.9 10 10}}]]
    set rows [list [dict create corner a edge rise k_ns_v 2.0 vth_v 0.3]]
    mistyrail::rail_residuals $sweep $rows {0.75}
} -returnCodes error -result "mistyrail: the sweep has no point at 0.75 V for a"

test fit-too-few-points {a fit of two points fails} -body {
    mistyrail::fit_points {{0.5 10} {0.9 5}}
} -returnCodes error -result "mistyrail: a fit needs 3 points, not 2"

test fit-command-from-sweep {fit reads a sweep and writes both edges of every corner} -body {
    set build [makeDirectory fitbuild]
    lassign [run_tool fit --from [write_sweep exact.csv] --build $build] status output
    set model [mistyrail::read_fit [file join $build fit fit.csv] $limits]
    lassign [dict get $model ss_hot rise] k vth
    lassign [dict get $model ss_hot fall] fall_k
    list $status [format %.3f $k] [format %.3f $vth] [format %.3f [expr {$fall_k / $k}]] \
        [regexp {Rising fit less the sweep at the rails} $output]
} -result {0 4.500 0.190 1.010 1}

test fit-missing-sweep {a missing sweep file fails} -body {
    lassign [run_tool fit --from [file join $cases no_such_sweep.csv] \
        --build [makeDirectory missing]] status output
    list $status [regexp {sweep file .*no_such_sweep.csv is missing} $output]
} -result {1 1}

test fit-garbled-number {a garbled delay fails with its line} -body {
    lassign [run_tool fit --from [file join $cases sweep_garbled.csv] \
        --build [makeDirectory garbled]] status output
    list $status [regexp {sweep_garbled.csv line 5: rise_ns is not a number: 2x.3} $output]
} -result {1 1}

test fit-short-row {a row with a missing field fails with its line} -body {
    lassign [run_tool fit --from [file join $cases sweep_short_row.csv] \
        --build [makeDirectory short]] status output
    list $status [regexp {sweep_short_row.csv line 4 is garbled} $output]
} -result {1 1}

test fit-foreign-corner {a sweep corner that the limits file lacks fails} -body {
    set path [write_sweep foreign.csv {warm_typical,3,0.9,10,10}]
    catch {mistyrail::read_sweep $path $limits} message
    set message
} -match glob -result "*corner warm_typical is not in the limits file*"

test fit-missing-corner {a sweep without one corner of the limits file fails} -body {
    set path [write_sweep full.csv]
    set channel [open $path r]
    set lines [lsearch -all -inline -not [split [read $channel] \n] ff_hot,*]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    catch {mistyrail::read_sweep $path $limits} message
    set message
} -match glob -result "*has no rows for the corner ff_hot"

test fit-nokit {a kit that is not on the machine fails} -body {
    run_tool fit --kit nokit --from [write_sweep kit.csv] --build [makeDirectory nokit]
} -match glob -result {1 *kit nokit is not on this machine*}

# Reach margins and sizing

test reach-just-past-low {a decision delay of 500.1 ns at 0.75 V fails reach} -body {
    set margins [mistyrail::reach_margins {ss_hot {500.1 200} ff_cold {300 150}} 1.0 4.0]
    mistyrail::check_reach $margins 0.75 1.0 1.0 4.0
} -returnCodes error -match glob -result "*no reach: ss_hot needs 0.9998 MHz for 0.75 V, below the 1.0 MHz limit"

test reach-just-inside-low {a decision delay of 499.9 ns at 0.75 V meets reach} -body {
    set margins [mistyrail::reach_margins {ss_hot {499.9 200} ff_cold {300 150}} 1.0 4.0]
    mistyrail::check_reach $margins 0.75 1.0 1.0 4.0
} -result {}

test reach-just-past-high {a decision delay of 124.9 ns at 1.0 V fails reach} -body {
    set margins [mistyrail::reach_margins {ss_hot {400 200} ff_cold {300 124.9}} 1.0 4.0]
    mistyrail::check_reach $margins 0.75 1.0 1.0 4.0
} -returnCodes error -match glob -result "*no reach: ff_cold needs 4.0032 MHz for 1.0 V, above the 4.0 MHz limit"

test reach-just-inside-high {a decision delay of 125.1 ns at 1.0 V meets reach} -body {
    set margins [mistyrail::reach_margins {ss_hot {400 200} ff_cold {300 125.1}} 1.0 4.0]
    mistyrail::check_reach $margins 0.75 1.0 1.0 4.0
} -result {}

test reach-worst-either-order {the worst corner is found in both orders} -body {
    set one [mistyrail::reach_margins {a {400 150} b {450 140}} 1.0 4.0]
    set two [mistyrail::reach_margins {b {450 140} a {400 150}} 1.0 4.0]
    list [dict get $one worst_low] [dict get $two worst_low] \
        [dict get $one worst_high] [dict get $two worst_high]
} -result {b b b b}

test reach-worst-split {the low and high worst corners may differ} -body {
    set one [mistyrail::reach_margins {slow {450 200} fast {300 130}} 1.0 4.0]
    set two [mistyrail::reach_margins {fast {300 130} slow {450 200}} 1.0 4.0]
    list [dict get $one worst_low] [dict get $two worst_low] \
        [dict get $one worst_high] [dict get $two worst_high]
} -result {slow slow fast fast}

test reach-margin-hand {the margins match a hand calculation} -body {
    # 500 / 400 - 1 = 25%, and 150 / 125 - 1 = 20%
    set margins [mistyrail::reach_margins {a {400 150}} 1.0 4.0]
    list [format %.4f [dict get $margins corners a margin_low]] \
        [format %.4f [dict get $margins corners a margin_high]]
} -result {0.2500 0.2000}

test reach-garbled-delay {a garbled or missing decision delay fails} -body {
    list [catch {mistyrail::reach_margins {a {40x 150}} 1.0 4.0} one] \
        [catch {mistyrail::reach_margins {a {400}} 1.0 4.0} two] \
        [catch {mistyrail::reach_margins {} 1.0 4.0} three]
} -result {1 1 1}

test balance-hand {the balancing scale matches the quadratic by hand} -body {
    # 500 / (400 s + 1.2) = (130 s + 1.2) / 125 gives
    # 52000 s^2 + 636 s - 62498.56 = 0
    set hand [expr {(-636 + sqrt(636 ** 2 + 4 * 52000 * 62498.56)) / (2 * 52000)}]
    set scale [mistyrail::balance_scale {a {400 130}} {a {1.2 1.2}} 1.0 4.0]
    expr {abs($scale - $hand) < 1e-6}
} -result 1

test balance-worst-corners {the scale balances the slow corner's low and the fast corner's high margin} -body {
    set scale [mistyrail::balance_scale {slow {420 200} fast {250 120}} \
        {slow {1.2 1.2} fast {1.2 1.2}} 1.0 4.0]
    set delays [dict map {corner pair} {slow {420 200} fast {250 120}} {
        lmap value $pair {expr {$value * $scale + 1.2}}
    }]
    set margins [mistyrail::reach_margins $delays 1.0 4.0]
    list [dict get $margins worst_low] [dict get $margins worst_high] \
        [expr {abs([dict get $margins corners slow margin_low]
            - [dict get $margins corners fast margin_high]) < 1e-6}]
} -result {slow fast 1}

test length-exponent-hand {the length exponent of an L squared law is 2} -body {
    format %.4f [mistyrail::length_exponent {a {100 50}} {a {121 60.5}} 1.1]
} -result 2.0000

test length-exponent-equal {two equal lengths leave the exponent undecided} -body {
    mistyrail::length_exponent {a {100 50}} {a {100 50}} 1.0
} -returnCodes error -match glob -result "*exponent is undecided"

test limits-reach-rows {the reach limits come from the limits file} -body {
    list [mistyrail::spec_bound $limits reach_low min] [mistyrail::spec_bound $limits reach_high max]
} -result {1.0 4.0}

test limits-missing {a missing limits file fails} -body {
    mistyrail::read_limits [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result "*limits file * is missing or unreadable"

test limits-garbled {a limits line without its equals sign fails with its line} -body {
    mistyrail::read_limits [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result "*limits_garbled.toml line 8 is garbled: vdd 1.2"

test size-nokit {size fails on a kit that is not on the machine} -body {
    run_tool size --kit nokit --build [makeDirectory sizenokit]
} -match glob -result {1 *kit nokit is not on this machine*}

# Set point and predict

# Give corner a a flat overhead of 1.2 ns
set flat {a {{0.75 1.2} {1.0 1.2}}}

test setpoint-hand {the set point inverts a hand-calculated frequency} -body {
    # 20 stages at K 2 ns V, Vth 0.3 V: 200 ns at 0.9 V, plus 1.2 ns
    set model [dict create a [dict create rise {2.0 0.3 0} fall {2.0 0.3 0} \
        range {0.45 1.2} length 3]]
    set mhz [expr {1000.0 / (2 * 201.2)}]
    global flat
    lassign [mistyrail::setpoint $model $flat a $mhz 1.2] state supply
    list $state [format %.6f $supply] [format %.5f [mistyrail::reference_mhz \
        [mistyrail::decision_delay $model $flat a 0.9]]]
} -result {regulated 0.900000 2.48509}

test overhead-between-and-beyond {the overhead is read linearly between levels and held beyond them} -body {
    set overhead {a {{0.75 6.0} {0.9 3.0} {1.0 2.0}}}
    lmap supply {0.5 0.75 0.8 0.95 1.0 1.2} {
        format %.3f [mistyrail::overhead_at $overhead a $supply]
    }
} -result {6.000 6.000 5.000 2.500 2.000 2.000}

test overhead-missing-corner {a corner without overhead fails} -body {
    mistyrail::overhead_at {a {{0.75 6.0}}} b 0.9
} -returnCodes error -result "mistyrail: no decision overhead for the corner b"

test overhead-garbled {a garbled overhead file fails with its line} -body {
    mistyrail::read_overhead [file join $cases overhead_garbled.csv] $limits
} -returnCodes error -match glob -result "*overhead_garbled.csv line 4: flop_ns is not a number: 26x.97"

test overhead-far-negative {an overhead past -5 ns fails} -body {
    mistyrail::read_overhead [file join $cases overhead_negative.csv] $limits
} -returnCodes error -match glob -result "*overhead_negative.csv line 3: overhead_ns must lie between -5 and 50 ns, not -5.1"

test overhead-past-high {an overhead past 50 ns fails} -body {
    set path [makeFile [string map {tt_cold,0.75,263.1,269.0,6.1 tt_cold,0.75,263.1,313.0,50.1} \
        [string trim [read [set channel [open [file join $cases overhead_design.csv]]]]]] high.csv]
    close $channel
    mistyrail::read_overhead $path $limits
} -returnCodes error -match glob -result "*overhead_ns must lie between -5 and 50 ns, not 50.1"

test overhead-small-negative {a flop input just ahead of the tap is kept} -body {
    set overhead [mistyrail::read_overhead [file join $cases overhead_design.csv] $limits]
    set path [makeFile [string map {tt_cold,0.75,263.1,269.0,6.1 tt_cold,0.75,263.1,262.9,-0.0004} \
        [string trim [read [set channel [open [file join $cases overhead_design.csv]]]]]] small.csv]
    close $channel
    lindex [dict get [mistyrail::read_overhead $path $limits] tt_cold] 0
} -result {0.75 -0.0004}


test setpoint-never-above-vg {a range above vg is cut at vg} -body {
    set model [dict create a [dict create rise {2.0 0.3 0} fall {2.0 0.3 0} \
        range {0.45 1.5} length 3]]
    global flat
    set mhz [mistyrail::reference_mhz [mistyrail::decision_delay $model $flat a 1.3]]
    mistyrail::setpoint $model $flat a $mhz 1.2
} -result {saturated 1.2}

test setpoint-just-past-ends {frequencies just past either end of the range are refused} -body {
    set model [dict create a [dict create rise {2.0 0.3 0} fall {2.0 0.3 0} \
        range {0.45 1.2} length 3]]
    global flat
    set top [mistyrail::reference_mhz [mistyrail::decision_delay $model $flat a 1.2]]
    set bottom [mistyrail::reference_mhz [mistyrail::decision_delay $model $flat a 0.45]]
    lmap mhz [list [expr {$top * 1.0001}] [expr {$top * 0.9999}] \
            [expr {$bottom * 1.0001}] [expr {$bottom * 0.9999}]] {
        lindex [mistyrail::setpoint $model $flat a $mhz 1.2] 0
    }
} -result {saturated regulated regulated collapsed}

test predict-ss-hot-saturated {4 MHz at ss_hot is saturated, and predict exits non-zero} -body {
    run_tool predict {*}$loop_files --fit [file join $cases fit_design.csv] --overhead [file join $cases overhead_design.csv] --frequency 4 --corner ss_hot \
        --build [makeDirectory saturated]
} -match glob -result {1 *ss_hot is saturated at 4 MHz, its set point lies above 1.2 V*}

test predict-collapsed {0.3 MHz at ff_cold is collapsed} -body {
    run_tool predict {*}$loop_files --fit [file join $cases fit_design.csv] --overhead [file join $cases overhead_design.csv] --frequency 0.3 --corner ff_cold \
        --build [makeDirectory collapsed]
} -match glob -result {1 *ff_cold is collapsed at 0.3 MHz, its set point lies below 0.45 V*}

test predict-regulated {1.5 MHz sets a point at every corner and writes the table} -body {
    set build [makeDirectory regulated]
    lassign [run_tool predict {*}$loop_files --fit [file join $cases fit_design.csv] --overhead [file join $cases overhead_design.csv] --frequency 1.5 \
        --build $build] status output
    set channel [open [file join $build predict predict.csv] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [lindex $lines 0] [llength $lines]
} -result {0 corner,f_075_mhz,f_090_mhz,f_100_mhz,vout_075_v,vout_090_v,vout_100_v,setpoint_075_v,setpoint_090_v,setpoint_100_v,state,setpoint_v 7}

test predict-unknown-corner {a corner that is not in the limits file fails} -body {
    run_tool predict {*}$loop_files --fit [file join $cases fit_design.csv] --overhead [file join $cases overhead_design.csv] --corner warm_typical \
        --build [makeDirectory unknown]
} -match glob -result {1 *corner warm_typical is not in the limits file*}

test predict-garbled-fit {a garbled fit file fails with its line} -body {
    run_tool predict {*}$loop_files --fit [file join $cases fit_garbled.csv] --overhead [file join $cases overhead_design.csv] --build [makeDirectory garbledfit]
} -match glob -result {1 *fit_garbled.csv line 14: vth_v is not a number: 0.07x1*}

test predict-missing-fit {a missing fit file fails} -body {
    run_tool predict {*}$loop_files --fit [file join $cases no_such_fit.csv] --overhead [file join $cases overhead_design.csv] --build [makeDirectory missingfit]
} -match glob -result {1 *fit file * is missing or unreadable*}

test predict-nokit {predict fails on a kit that is not on the machine} -body {
    run_tool predict --kit nokit --fit [file join $cases fit_design.csv] \
        --overhead [file join $cases overhead_design.csv] \
        --build [makeDirectory predictnokit]
} -match glob -result {1 *kit nokit is not on this machine*}

cleanupTests
