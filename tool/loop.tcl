# Loop model of the converter
#
# The closed loop period by period: the line's decision from the fitted
# delay at the sensed output, the pulse of the decided kind from the
# measured comparator duties, the dead times, the switches' resistance,
# the inductor with its DCR and the capacitor with its ESR. Between two
# switch events the inductor current and the capacitor voltage move in
# closed form. Inside, times are in s, currents in A and voltages in V.
# The files give ns, mA and ohm. Nothing here runs a simulator.

namespace eval mistyrail {
    # Give the off-chip parts, as the architecture names them
    variable inductance 4.7e-6
    variable capacitance 10e-6
    variable esr_ohm 0.1

    # Give the loads of the model's orbits, in mA
    variable loop_loads {2 10 20}

    # Predict the mean output at the regulate bench's load, in mA
    variable predict_load 10

    # Run the orbit this long before its statistics, then this long more
    #
    # Both are turned into whole periods, so the model stops by count.
    variable warmup_us 100
    variable span_us 60

    # Count the orbit settled once successive onsets agree in mV
    variable onset_agree_mv 2.0

    # Take the ramp top as vg / 1.1, as the benches have it
    variable ramp_share 1.1

    # Place the taps that the sensor samples
    variable taps {12 18 19 20 21}

    # Name the columns of the bench files that the model reads
    variable duty_header {corner point charge_duty charge_target discharge_duty
        discharge_target floor_duty tap_ratio compare_current_ua vsense_current_na
        charge_skew_ns discharge_skew_ns skew_miss}
    variable dead_header {corner point off_to_on_ns on_to_off_ns off_to_on_onset_ns
        on_to_off_onset_ns}

    # Name the columns of the orbit file
    variable orbit_header {corner rail_v load_ma mhz pulses setpoint_v sensor_setpoint_v mean_v offset_mv ripple_mv
        peak_ma least_ma cycles cycle_least_us cycle_mean_us cycle_greatest_us settled
        onset_spread_mv onset_vc_v onset_il_ma lead_vc_v lead_il_ma charge_us charge_duty
        eq3_ma eq5_ma loop_us eq2_mv rms_p_ma rms_n_ma negative_share}
}

# Read the ramp comparator bench's table
#
# Returns, for each corner, a list of {vsense mhz charge discharge floor
# charge_skew discharge_skew} with duties as shares of the period and
# skews in ns, sorted by clock and supply.
proc mistyrail::read_duties {path limits} {
    variable duty_header
    set rows [read_csv $path "comparator file" $duty_header]
    set duties [dict create]
    foreach {number row} $rows {
        set where "comparator file $path line $number"
        dict with row {
            if {![regexp {^v([0-9]{3})_([0-9]+(?:\.[0-9]+)?)mhz$} $point -> millivolts mhz]} {
                fail "$where: point $point is not vNNN_Nmhz"
            }
            foreach name {charge_duty discharge_duty floor_duty} {
                number $where $name [set $name]
                if {[set $name] <= 0 || [set $name] >= 1} {
                    fail "$where: $name must lie between 0 and 1, not [set $name]"
                }
            }
            foreach name {charge_skew_ns discharge_skew_ns} {
                number $where $name [set $name]
                if {abs([set $name]) > 20} {
                    fail "$where: $name must lie within 20 ns, not [set $name]"
                }
            }
            set supply [expr {[scan $millivolts %d] / 100.0}]
            set clock [expr {double($mhz)}]
            if {[dict exists $duties $corner]} {
                foreach entry [dict get $duties $corner] {
                    if {[lindex $entry 0] == $supply && [lindex $entry 1] == $clock} {
                        fail "$where repeats $corner at $supply V and $clock MHz"
                    }
                }
            }
            dict lappend duties $corner [list $supply $clock $charge_duty $discharge_duty \
                $floor_duty $charge_skew_ns $discharge_skew_ns]
        }
    }
    check_row_corners $limits "comparator file $path" [dict keys $duties]

    # Ask for the same two supplies or more at every corner
    #
    # A supply may hold one clock, each rail's own, or several, and
    # duty_table reads between a supply's clocks.
    set supplies ""
    dict for {corner entries} $duties {
        set entries [lsort -real -index 0 [lsort -real -index 1 $entries]]
        dict set duties $corner $entries
        set own [lsort -unique -real [lmap entry $entries {lindex $entry 0}]]
        if {$supplies eq ""} {
            set supplies $own
        } elseif {$own ne $supplies} {
            fail "comparator file $path measures $corner at other supplies than the first corner"
        }
    }
    if {[llength $supplies] < 2} {
        fail "comparator file $path needs two supplies or more"
    }
    return $duties
}

# Read the dead time bench's table
#
# Returns, for each corner, a list of {mhz off_to_on on_to_off} in ns,
# sorted by clock. off_to_on runs from the PMOS turning off to the NMOS
# turning on, on_to_off from the NMOS turning off to the PMOS turning on.
proc mistyrail::read_dead_times {path limits} {
    variable dead_header
    set rows [read_csv $path "dead time file" $dead_header]
    set dead [dict create]
    foreach {number row} $rows {
        set where "dead time file $path line $number"
        dict with row {
            if {![regexp {^([0-9]+(?:\.[0-9]+)?)mhz$} $point -> mhz]} {
                fail "$where: point $point is not Nmhz"
            }
            foreach name {off_to_on_ns on_to_off_ns} {
                number $where $name [set $name]
                if {[set $name] <= 0 || [set $name] > 50} {
                    fail "$where: $name must lie between 0 and 50 ns, not [set $name]"
                }
            }
            set clock [expr {double($mhz)}]
            if {[dict exists $dead $corner] && $clock in [lmap entry [dict get $dead $corner] {lindex $entry 0}]} {
                fail "$where repeats $corner at $clock MHz"
            }
            dict lappend dead $corner [list $clock $off_to_on_ns $on_to_off_ns]
        }
    }
    check_row_corners $limits "dead time file $path" [dict keys $dead]
    dict for {corner entries} $dead {
        dict set dead $corner [lsort -real -index 0 $entries]
    }
    return $dead
}

# Read the sensor's measured arrivals at tap 20
#
# Returns, for each corner, pairs of supply and the ratio of the
# measured arrival to the fitted delay of 20 stages, sorted by supply.
# The fit of one stage leaves a few percent at the rails, and the
# sensor's own arrival is what decides.
proc mistyrail::read_line_scales {path limits model} {
    variable overhead_header
    variable decision_stages
    set rows [read_csv $path "overhead file" $overhead_header]
    set scales [dict create]
    foreach {number row} $rows {
        set where "overhead file $path line $number"
        dict with row {
            number $where vsense_v $vsense_v
            positive $where tap_ns $tap_ns
            lassign [dict get $model $corner rise] k vth
            set ratio [expr {$tap_ns / [model_delay $k $vth $vsense_v $decision_stages]}]
            if {$ratio < 0.8 || $ratio > 1.25} {
                fail "$where: the arrival $tap_ns ns is [format %.3f $ratio] of the fitted delay, beyond 0.8 to 1.25"
            }
            if {[dict exists $scales $corner]
                    && $vsense_v in [lmap pair [dict get $scales $corner] {lindex $pair 0}]} {
                fail "$where repeats $corner at $vsense_v V"
            }
            dict lappend scales $corner [list $vsense_v $ratio]
        }
    }
    check_row_corners $limits "overhead file $path" [dict keys $scales]
    dict for {corner pairs} $scales {
        dict set scales $corner [lsort -real -index 0 $pairs]
    }
    return $scales
}

# Read the switches' resistances that size wrote
#
# Returns, for each corner, the PMOS and NMOS resistance in ohm.
proc mistyrail::read_switches {path limits} {
    variable switch_header
    set rows [read_csv $path "switch file" $switch_header]
    set switches [dict create]
    foreach {number row} $rows {
        set where "switch file $path line $number"
        dict with row {
            positive $where rp_ohm $rp_ohm rn_ohm $rn_ohm
            if {[dict exists $switches $corner]} {
                fail "$where repeats the corner $corner"
            }
            dict set switches $corner [list $rp_ohm $rn_ohm]
        }
    }
    check_row_corners $limits "switch file $path" [dict keys $switches]
    return $switches
}

# Interpolate {x y} pairs sorted by x linearly, holding the end values
proc mistyrail::interpolate {pairs x} {
    if {$x <= [lindex $pairs 0 0]} {
        return [lindex $pairs 0 1]
    }
    foreach pair [lrange $pairs 0 end-1] next [lrange $pairs 1 end] {
        lassign $pair x0 y0
        lassign $next x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return [lindex $pairs end 1]
}

# Give the PMOS duties of a corner at a clock, by supply
#
# The PMOS conducts for the comparator's duty plus the path skew over
# the period. Returns, for charge, discharge and floor, pairs of supply
# and the duty's distance from its target (charge 1.1 V / vg, discharge
# 0.9 V / vg, floor zero), read linearly between the measured clocks.
proc mistyrail::duty_table {duties corner mhz vg} {
    variable ramp_share
    set period_ns [expr {1000.0 / $mhz}]
    set by_supply [dict create]
    foreach entry [dict get $duties $corner] {
        lassign $entry supply clock charge discharge floor charge_skew discharge_skew
        set charge [expr {$charge + $charge_skew / $period_ns - $ramp_share * $supply / $vg}]
        set discharge [expr {$discharge + $discharge_skew / $period_ns
            - (2.0 - $ramp_share) * $supply / $vg}]
        set floor [expr {$floor + $charge_skew / $period_ns}]
        dict lappend by_supply $supply [list $clock $charge $discharge $floor]
    }
    set table [dict create charge {} discharge {} floor {}]
    dict for {supply entries} $by_supply {
        foreach kind {charge discharge floor} index {1 2 3} {
            dict lappend table $kind [list $supply [interpolate \
                [lmap entry $entries {list [lindex $entry 0] [lindex $entry $index]}] $mhz]]
        }
    }
    return $table
}

# Give the PMOS duty of a kind at the sensed output
proc mistyrail::duty_at {table kind vout vg} {
    variable ramp_share
    set offset [interpolate [dict get $table $kind] $vout]
    switch -- $kind {
        charge { set duty [expr {$ramp_share * $vout / $vg + $offset}] }
        discharge { set duty [expr {(2.0 - $ramp_share) * $vout / $vg + $offset}] }
        floor { set duty $offset }
        default { fail "no duty of the kind $kind" }
    }
    return [expr {min(1.0, max(0.0, $duty))}]
}

# Give the dead times of a corner at a clock, in s
proc mistyrail::dead_at {dead corner mhz} {
    set entries [dict get $dead $corner]
    set off_to_on [interpolate [lmap entry $entries {lrange $entry 0 1}] $mhz]
    set on_to_off [interpolate [lmap entry $entries {list [lindex $entry 0] [lindex $entry 2]}] $mhz]
    return [list [expr {$off_to_on * 1e-9}] [expr {$on_to_off * 1e-9}]]
}

# Collect the parameters of one orbit
#
# inputs holds limits, model, overhead, duties, dead, switches and
# pulses as the readers return them. Fails on a rail that the corner
# cannot regulate at the clock, and on duties that cannot move the
# output both ways there.
proc mistyrail::loop_parameters {inputs corner mhz load_ma {mode adaptive}} {
    variable inductance
    variable capacitance
    variable esr_ohm
    variable inductor_ohm
    variable diode_v
    variable decision_stages
    set limits [dict get $inputs limits]
    check_corner $limits $corner
    set vg [dict get $limits corners $corner vdd]
    positive "loop model" clock $mhz load $load_ma
    if {$mode ni {adaptive always bang}} {
        fail "loop model: mode $mode is not adaptive, always or bang"
    }
    set model [dict get $inputs model]
    set overhead [dict get $inputs overhead]
    lassign [setpoint $model $overhead $corner $mhz $vg] state supply
    if {$state ne "regulated"} {
        fail "loop model: $corner is $state at $mhz MHz, its set point lies at $supply V"
    }
    lassign [dict get $model $corner rise] k vth
    set scale [dict get $inputs scales $corner]
    set pairs [lsort -real -index 0 [dict get $overhead $corner]]
    lassign [dict get $model $corner range] low high
    set line_point [line_setpoint $k $vth $scale $pairs $mhz $low [expr {min($high, $vg)}]]
    lassign [dict get $inputs switches $corner] rp rn
    lassign [dead_at [dict get $inputs dead] $corner $mhz] off_to_on on_to_off
    set table [duty_table [dict get $inputs duties] $corner $mhz $vg]

    # Check that the pulses charge and discharge at the set point
    set balance [expr {$supply / $vg}]
    set charge [duty_at $table charge $supply $vg]
    set discharge [duty_at $table discharge $supply $vg]
    if {$charge <= $balance} {
        fail [format "loop model: the charge duty %.4f of %s at %.4f MHz is not above Vout / Vg = %.4f" \
            $charge $corner $mhz $balance]
    }
    if {$discharge >= $balance} {
        fail [format "loop model: the discharge duty %.4f of %s at %.4f MHz is not below Vout / Vg = %.4f" \
            $discharge $corner $mhz $balance]
    }
    return [dict create corner $corner vg $vg period [expr {1e-6 / $mhz}] mhz $mhz \
        pulses [dict get $inputs pulses] load [expr {$load_ma * 1e-3}] mode $mode \
        inductance $inductance capacitance $capacitance dcr $inductor_ohm esr $esr_ohm \
        rp $rp rn $rn diode $diode_v off_to_on $off_to_on on_to_off $on_to_off \
        k $k vth $vth stages $decision_stages overhead $pairs scale $scale \
        duties $table fitted $supply setpoint $line_point]
}

# Move the state through one switch state in closed form
#
# The inductor sees the source vs through rs, its DCR, the ESR and the
# capacitor, and the load draws its current from the output node. The
# deviation from the state's equilibrium decays as exp(A t), written
# out for the under-, over- and critically damped cases. Returns the
# current and capacitor voltage after dt.
proc mistyrail::propagate {parameters current capacitor vs rs dt} {
    dict with parameters {}
    set r [expr {$rs + $dcr + $esr}]
    set l $inductance
    set c $capacitance

    # Take the equilibrium of this state
    set current_end $load
    set capacitor_end [expr {$vs - ($rs + $dcr) * $load}]
    set y1 [expr {$current - $current_end}]
    set y2 [expr {$capacitor - $capacitor_end}]

    # Write exp(A dt) as e^(alpha dt) (f I + g (A - alpha I))
    #
    # Fold the decay into f and g, so that a heavily damped state does
    # not overflow cosh.
    set alpha [expr {-$r / (2.0 * $l)}]
    set square [expr {1.0 / ($l * $c) - $alpha * $alpha}]
    if {$square > 0} {
        set beta [expr {sqrt($square)}]
        set decay [expr {exp($alpha * $dt)}]
        set f [expr {$decay * cos($beta * $dt)}]
        set g [expr {$decay * sin($beta * $dt) / $beta}]
    } elseif {$square < 0} {
        set gamma [expr {sqrt(-$square)}]
        set fast [expr {exp(($alpha - $gamma) * $dt)}]
        set slow [expr {exp(($alpha + $gamma) * $dt)}]
        set f [expr {($slow + $fast) / 2.0}]
        set g [expr {($slow - $fast) / (2.0 * $gamma)}]
    } else {
        set decay [expr {exp($alpha * $dt)}]
        set f $decay
        set g [expr {$decay * $dt}]
    }
    set a11 [expr {-$r / (2.0 * $l)}]
    set a12 [expr {-1.0 / $l}]
    set a21 [expr {1.0 / $c}]
    set a22 [expr {$r / (2.0 * $l)}]
    set z1 [expr {$f * $y1 + $g * ($a11 * $y1 + $a12 * $y2)}]
    set z2 [expr {$f * $y2 + $g * ($a21 * $y1 + $a22 * $y2)}]
    return [list [expr {$current_end + $z1}] [expr {$capacitor_end + $z2}]]
}

# Give the source and resistance that the switches present to lx
#
# With both switches off, the body diode that carries the current sets
# lx a diode drop beyond its rail.
proc mistyrail::switch_source {parameters pmos nmos current} {
    dict with parameters {}
    if {$pmos} {
        return [list $vg $rp]
    }
    if {$nmos} {
        return [list 0.0 $rn]
    }
    if {$current >= 0} {
        return [list [expr {-$diode}] 0.0]
    }
    return [list [expr {$vg + $diode}] 0.0]
}

# Give the sensed output of a state
proc mistyrail::sensed {parameters current capacitor} {
    return [expr {$capacitor + [dict get $parameters esr] * ($current - [dict get $parameters load])}]
}

# Give the line's progress rate at a supply, in lines per s
#
# A dead line, at or below Vth, makes no progress.
proc mistyrail::line_rate {parameters supply} {
    set vth [dict get $parameters vth]
    if {$supply <= $vth + 1e-3} {
        return 0.0
    }
    set delay [expr {2.0 * [dict get $parameters stages] * [dict get $parameters k] * $supply
        / (($supply - $vth) ** 2)}]
    return [expr {1e9 / ($delay * [interpolate [dict get $parameters scale] $supply])}]
}

# Find where the sensor's decision delay is half the period
#
# Takes the fit, the scale pairs of the measured arrivals, the overhead
# pairs and the clock, and bisects between the range ends. Fails when
# the range holds no such supply.
proc mistyrail::line_setpoint {k vth scale overhead mhz low high} {
    variable decision_stages
    set half [expr {1000.0 / (2.0 * $mhz)}]
    set delay [list apply {{k vth scale overhead stages supply} {
        expr {[mistyrail::model_delay $k $vth $supply $stages] * [mistyrail::interpolate $scale $supply]
            + [mistyrail::interpolate $overhead $supply]}
    }} $k $vth $scale $overhead $decision_stages]
    if {[{*}$delay $high] >= $half || [{*}$delay $low] < $half} {
        fail [format "loop model: the sensor's decision delay at %.4f MHz is not half the period between %.2f and %.2f V" \
            $mhz $low $high]
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$delay $middle] > $half} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Start the model's run from a state
#
# The taps hold the last samples as a list of 0 and 1 for taps 12 and
# 18 to 21, soft the soft flop, and command whether hs was high at the
# end of the last period.
proc mistyrail::loop_start {parameters current capacitor taps soft command} {
    return [dict create time 0.0 current $current capacitor $capacitor \
        pmos $command nmos [expr {!$command}] events {} taps $taps soft $soft \
        command $command crossing "" periods {}]
}

# Move the run to a time, through the queued switch events
#
# Adds the output's integral, extremes and the line's progress inside
# the line window to the period's sums, and notes the last upward
# crossing of the set point.
proc mistyrail::advance {parameters run sums target window} {
    upvar 1 $run state $sums totals
    while {1} {
        set now [dict get $state time]
        if {$target <= $now} {
            return
        }

        # Take the next event, or the target
        set events [dict get $state events]
        set stop $target
        if {[llength $events] > 0 && [lindex $events 0 0] < $target} {
            set stop [lindex $events 0 0]
        }
        set dt [expr {$stop - $now}]
        if {$dt > 0} {
            step_interval $parameters state totals $dt $window
        }

        # Apply every event due now
        set events [dict get $state events]
        while {[llength $events] > 0 && [lindex $events 0 0] <= $stop} {
            lassign [lindex $events 0] at switch level
            set events [lrange $events 1 end]
            if {$switch eq "pmos" && $level && ![dict get $state pmos]} {
                dict lappend totals turn_ons [dict get $state current]
            }
            dict set state $switch $level
        }
        dict set state events $events
        dict set state time $stop
    }
}

# Integrate one interval of fixed switch state
proc mistyrail::step_interval {parameters run sums dt window} {
    upvar 1 $run state $sums totals
    set now [dict get $state time]
    set current [dict get $state current]
    set capacitor [dict get $state capacitor]
    lassign [switch_source $parameters [dict get $state pmos] [dict get $state nmos] $current] vs rs
    set load [dict get $parameters load]
    set esr [dict get $parameters esr]

    # Sample the start, the middle and the end
    lassign [propagate $parameters $current $capacitor $vs $rs [expr {$dt / 2.0}]] i2 c2
    lassign [propagate $parameters $current $capacitor $vs $rs $dt] i3 c3
    set v1 [sensed $parameters $current $capacitor]
    set v2 [sensed $parameters $i2 $c2]
    set v3 [sensed $parameters $i3 $c3]
    set values [list $v1 $v2 $v3]

    # Find an extreme of the output inside, from the start's slope
    set l [dict get $parameters inductance]
    set c [dict get $parameters capacitance]
    set r [expr {$rs + [dict get $parameters dcr] + $esr}]
    set slope [expr {($vs - $r * $current - $capacitor + $esr * $load) / $l}]
    if {$slope != 0} {
        set inside [expr {($load - $current) / $slope - $esr * $c}]
        if {$inside > 0 && $inside < $dt} {
            lassign [propagate $parameters $current $capacitor $vs $rs $inside] i4 c4
            lappend values [sensed $parameters $i4 $c4]
        }
    }

    # Sum the integrals by Simpson's rule
    dict set totals vout [expr {[dict get $totals vout] + $dt / 6.0 * ($v1 + 4.0 * $v2 + $v3)}]
    set square [expr {$dt / 6.0 * ($current ** 2 + 4.0 * $i2 ** 2 + $i3 ** 2)}]
    if {[dict get $state pmos]} {
        dict set totals square_p [expr {[dict get $totals square_p] + $square}]
    } elseif {[dict get $state nmos]} {
        dict set totals square_n [expr {[dict get $totals square_n] + $square}]
    }
    dict set totals vmin [tcl::mathfunc::min [dict get $totals vmin] {*}$values]
    dict set totals vmax [tcl::mathfunc::max [dict get $totals vmax] {*}$values]
    dict set totals imin [expr {min([dict get $totals imin], $current, $i3)}]
    dict set totals imax [expr {max([dict get $totals imax], $current, $i3)}]

    # Sum the line's progress inside its window
    lassign $window from to
    if {$now >= $from - 1e-15 && $now + $dt <= $to + 1e-15} {
        set progress [expr {$dt / 6.0 * ([line_rate $parameters $v1]
            + 4.0 * [line_rate $parameters $v2] + [line_rate $parameters $v3])}]
        dict set totals progress [expr {[dict get $totals progress] + $progress}]
    }

    # Note an upward crossing of the set point
    set setpoint [dict get $parameters setpoint]
    if {$v1 < $setpoint && $v3 >= $setpoint} {
        dict set state crossing [expr {$now + $dt * ($setpoint - $v1) / ($v3 - $v1)}]
    }
    dict set state current $i3
    dict set state capacitor $c3
}

# Choose the pulse of a half period
#
# Returns soft, charge, discharge, on or off from the samples, the soft
# flop and the mode pins, as the modulator selects hs.
proc mistyrail::selection {mode taps soft} {
    lassign $taps p12 p18 p19 p20 p21
    if {$soft || !$p12} {
        return soft
    }
    set steady [expr {$p18 && !$p21}]
    set pulse_train [expr {$mode eq "always" || ($mode eq "adaptive" && $steady)}]
    if {$pulse_train} {
        return [expr {$p20 ? "discharge" : "charge"}]
    }
    return [expr {$p20 ? "off" : "on"}]
}

# Give the duty of a selection at the sensed output
proc mistyrail::selection_duty {parameters kind vout} {
    set table [dict get $parameters duties]
    set vg [dict get $parameters vg]
    switch -- $kind {
        on { return 1.0 }
        off { return 0.0 }
        soft {
            return [expr {max([duty_at $table charge $vout $vg], [duty_at $table floor $vout $vg])}]
        }
        default { return [duty_at $table $kind $vout $vg] }
    }
}

# Queue the switch events of the command's edges
#
# A rising hs turns the NMOS off at once and the PMOS on one dead time
# later, and cancels an NMOS turn-on still queued. A falling hs turns
# the PMOS off one dead time after the command, so that every pulse
# keeps its measured length, and the NMOS on after the other.
proc mistyrail::queue_edges {parameters run edges} {
    upvar 1 $run state
    set events [dict get $state events]
    set on_to_off [dict get $parameters on_to_off]
    set off_to_on [dict get $parameters off_to_on]
    foreach {at level} $edges {
        if {$level} {
            set events [lmap event $events {
                if {[lindex $event 1] eq "nmos" && [lindex $event 2] == 1 && [lindex $event 0] >= $at} {
                    continue
                }
                set event
            }]
            lappend events [list $at nmos 0] [list [expr {$at + $on_to_off}] pmos 1]
        } else {
            lappend events [list [expr {$at + $on_to_off}] pmos 0] \
                [list [expr {$at + $on_to_off + $off_to_on}] nmos 1]
        }
    }
    dict set state events [lsort -real -index 0 $events]
}

# Run one reference period from a falling clock edge
#
# Samples the taps at the period's end, updates the soft flop at the
# rising edge in its middle, and returns the period's record: start
# time, state and samples, the selections of both halves, the output's
# integral and extremes, the current's extremes and sums of squares.
proc mistyrail::loop_period {parameters run} {
    upvar 1 $run state
    variable taps
    dict with parameters {}
    set start [dict get $state time]
    set middle [expr {$start + $period / 2.0}]
    set end [expr {$start + $period}]
    set samples [dict get $state taps]
    set soft [dict get $state soft]
    lassign $samples p12 p18
    set soft_next [expr {!$p12 || ($soft && !$p18)}]
    set first [selection $mode $samples $soft]
    set second [selection $mode $samples $soft_next]
    set record [dict create start $start current [dict get $state current] \
        capacitor [dict get $state capacitor] taps $samples soft $soft \
        first $first second $second crossing [dict get $state crossing]]
    set totals [dict create vout 0.0 square_p 0.0 square_n 0.0 progress 0.0 \
        vmin Inf vmax -Inf imin Inf imax -Inf turn_ons {}]
    set window [list $middle $end]

    # Lay out each ramp cycle's command at the output of its start
    set length [expr {$period / $pulses}]
    for {set cycle 0} {$cycle < $pulses} {incr cycle} {
        set ramp [expr {$start + $cycle * $length}]
        set ramp_end [expr {$ramp + $length}]
        advance $parameters state totals $ramp $window
        set vout [sensed $parameters [dict get $state current] [dict get $state capacitor]]
        set pieces {}
        if {$ramp < $middle - 1e-15 && $ramp_end > $middle + 1e-15} {
            lappend pieces $ramp $middle $first $middle $ramp_end $second
        } elseif {$ramp < $middle - 1e-15} {
            lappend pieces $ramp $ramp_end $first
        } else {
            lappend pieces $ramp $ramp_end $second
        }
        set intervals {}
        foreach {from to kind} $pieces {
            set duty [selection_duty $parameters $kind $vout]
            set off [expr {min($to, $ramp + $duty * $length)}]
            if {$off > $from} {
                if {[llength $intervals] > 0 && abs([lindex $intervals end] - $from) < 1e-15} {
                    lset intervals end $off
                } else {
                    lappend intervals $from $off
                }
            }
        }

        # Turn the intervals into command edges
        set level [dict get $state command]
        set position $ramp
        set edges {}
        foreach {from to} $intervals {
            if {$level && $from > $position + 1e-15} {
                lappend edges $position 0
                set level 0
            }
            if {!$level} {
                lappend edges $from 1
                set level 1
            }
            if {$to < $ramp_end - 1e-15} {
                lappend edges $to 0
                set level 0
            }
            set position $to
        }
        if {$level && $position < $ramp_end - 1e-15} {
            lappend edges $position 0
            set level 0
        }
        dict set state command $level
        queue_edges $parameters state $edges

        # Run to the middle, where the soft flop takes the rising edge
        if {$ramp < $middle - 1e-15 && $ramp_end > $middle - 1e-15} {
            advance $parameters state totals $middle $window
            dict set state soft $soft_next
        }
    }
    advance $parameters state totals $end $window

    # Sample the taps less the level shift and flop overhead
    set vout [sensed $parameters [dict get $state current] [dict get $state capacitor]]
    set overhead_ns [interpolate $overhead $vout]
    set progress [expr {[dict get $totals progress]
        - $overhead_ns * 1e-9 * [line_rate $parameters $vout]}]
    dict set state taps [lmap tap $taps {expr {$progress * $stages >= $tap ? 1 : 0}}]
    dict set record progress $progress
    return [dict merge $record $totals]
}

# Run the model for a count of periods, returning the records
proc mistyrail::loop_run {parameters run count} {
    upvar 1 $run state
    set records {}
    for {set index 0} {$index < $count} {incr index} {
        lappend records [loop_period $parameters state]
    }
    return $records
}

# Find the discharge onsets among records
#
# An onset is a period whose samples say discharge (tap 20 passed)
# after a period whose samples said charge. Returns their indices.
proc mistyrail::onset_indices {records} {
    set result {}
    set before ""
    set index 0
    foreach record $records {
        set decision [lindex [dict get $record taps] 3]
        if {$before eq "0" && $decision == 1} {
            lappend result $index
        }
        set before $decision
        incr index
    }
    return $result
}

# Compute an orbit's statistics over whole limit cycles
#
# Takes the records of the statistics span and the index of the period
# that follows the last. Fails with fewer than two onsets.
proc mistyrail::orbit_figures {parameters records} {
    variable onset_agree_mv
    set onsets [onset_indices $records]
    if {[llength $onsets] < 2} {
        fail [format "loop model: %s at %.4f MHz and %.1f mA makes no limit cycle, %d onsets in %d periods" \
            [dict get $parameters corner] [dict get $parameters mhz] \
            [expr {[dict get $parameters load] * 1e3}] [llength $onsets] [llength $records]]
    }
    set period [dict get $parameters period]
    set first [lindex $onsets 0]
    set last [lindex $onsets end]
    set cycle_records [lrange $records $first [expr {$last - 1}]]

    # Sum the span of whole cycles
    set integral 0.0
    set square_p 0.0
    set square_n 0.0
    set vmin Inf
    set vmax -Inf
    set imin Inf
    set imax -Inf
    set turn_ons {}
    foreach record $cycle_records {
        set integral [expr {$integral + [dict get $record vout]}]
        set square_p [expr {$square_p + [dict get $record square_p]}]
        set square_n [expr {$square_n + [dict get $record square_n]}]
        set vmin [expr {min($vmin, [dict get $record vmin])}]
        set vmax [expr {max($vmax, [dict get $record vmax])}]
        set imin [expr {min($imin, [dict get $record imin])}]
        set imax [expr {max($imax, [dict get $record imax])}]
        lappend turn_ons {*}[dict get $record turn_ons]
    }
    set span [expr {[llength $cycle_records] * $period}]
    set mean [expr {$integral / $span}]

    # Measure the cycles and their charging phases
    set lengths {}
    set charges {}
    foreach from [lrange $onsets 0 end-1] to [lrange $onsets 1 end] {
        lappend lengths [expr {($to - $from) * $period}]
        set count 0
        foreach record [lrange $records $from [expr {$to - 1}]] {
            if {[lindex [dict get $record taps] 3] == 0} {
                incr count
            }
        }
        lappend charges [expr {$count * $period}]
    }
    set voltages [lmap index $onsets {dict get [lindex $records $index] capacitor}]
    set steps [lmap a [lrange $voltages 0 end-1] b [lrange $voltages 1 end] {expr {abs($b - $a)}}]
    set settled [expr {[tcl::mathfunc::max {*}$steps] * 1000.0 <= $onset_agree_mv}]
    set negative 0
    foreach current $turn_ons {
        if {$current < 0} {
            incr negative
        }
    }
    set onset [lindex $records $first]
    set lead [lindex $records [expr {$first - 1}]]
    return [dict create mean $mean ripple [expr {$vmax - $vmin}] peak $imax least $imin \
        cycles [llength $lengths] lengths $lengths charges $charges settled $settled \
        spread [expr {[tcl::mathfunc::max {*}$voltages] - [tcl::mathfunc::min {*}$voltages]}] \
        onset [list [dict get $onset capacitor] [dict get $onset current]] \
        lead [list [dict get $lead capacitor] [dict get $lead current]] \
        rms_p [expr {sqrt($square_p / $span)}] rms_n [expr {sqrt($square_n / $span)}] \
        negative_share [expr {[llength $turn_ons] ? double($negative) / [llength $turn_ons] : 0.0}] \
        onset_times [lmap index $onsets {dict get [lindex $records $index] start}]]
}

# Give the paper's equations 3, 5 and 2 beside an orbit
#
# Equation 3 takes one whole reference period of charging, equation 5
# the orbit's mean charging phase at the charge duty of its mean
# output, and equation 2 that current with t_loop, the mean time from
# the output's last upward crossing of the set point to the onset.
# Returns the two currents in A, t_loop in s and the ripple in V.
proc mistyrail::paper_equations {parameters charge_time duty vout loop_time} {
    dict with parameters {}
    if {$duty <= $vout / $vg} {
        fail [format "equation 5: the duty %.4f is not above Vout / Vg = %.4f" $duty [expr {$vout / $vg}]]
    }
    set eq3 [expr {$period * ($vg - $vout) / $inductance}]
    set eq5 [expr {$charge_time * $vout / $inductance * ($vg / $vout * $duty - 1.0)}]
    set ideal [expr {max(0.0, $charge_time - $loop_time)}]
    set eq2 [expr {$eq5 * $ideal / (2.0 * $capacitance) + $eq5 * $loop_time / $capacitance}]
    return [list $eq3 $eq5 $eq2]
}

# Find the mean loop delay of an orbit
#
# Takes, for each onset after the first, the time since the output's
# last upward crossing of the set point, when that crossing lies in the
# cycle. Returns 0 when no cycle holds one.
proc mistyrail::loop_delay {records onsets} {
    set delays {}
    foreach before [lrange $onsets 0 end-1] index [lrange $onsets 1 end] {
        set crossing [dict get [lindex $records $index] crossing]
        set cycle_start [dict get [lindex $records $before] start]
        set onset [dict get [lindex $records $index] start]
        if {$crossing ne "" && $crossing >= $cycle_start && $crossing <= $onset} {
            lappend delays [expr {$onset - $crossing}]
        }
    }
    if {[llength $delays] == 0} {
        return 0.0
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# Compute one orbit from the set point with the inductor at the load
#
# Returns the orbit's figures with the paper's equations beside them.
proc mistyrail::orbit {parameters} {
    variable warmup_us
    variable span_us
    set period [dict get $parameters period]
    set run [loop_start $parameters [dict get $parameters load] [dict get $parameters setpoint] \
        {1 1 1 0 0} 0 0]
    loop_run $parameters run [expr {int(ceil($warmup_us * 1e-6 / $period))}]
    set records [loop_run $parameters run [expr {int(ceil($span_us * 1e-6 / $period))}]]
    set figures [orbit_figures $parameters $records]

    # Put the paper's equations beside it
    set charges [dict get $figures charges]
    set charge_time [expr {[tcl::mathop::+ {*}$charges] / [llength $charges]}]
    set vout [dict get $figures mean]
    set duty [duty_at [dict get $parameters duties] charge $vout [dict get $parameters vg]]
    set loop_time [loop_delay $records [onset_indices $records]]
    lassign [paper_equations $parameters $charge_time $duty $vout $loop_time] eq3 eq5 eq2
    return [dict merge $figures [dict create charge_time $charge_time charge_duty $duty \
        loop_time $loop_time eq3 $eq3 eq5 $eq5 eq2 $eq2 setpoint [dict get $parameters setpoint] \
        pulses [dict get $parameters pulses]]]
}

# Read every input of the loop model
#
# Takes the comparator duties and dead times from the benches' tables
# in the project's build folder, whatever --build says, unless the
# options name other files, and the switches from size.
proc mistyrail::loop_inputs {limits model overhead overhead_file} {
    variable options
    variable root
    set duties [expr {$options(duties) ne "" ? $options(duties)
        : [file join $root build bench ramp_compare.csv]}]
    set dead [expr {$options(dead-times) ne "" ? $options(dead-times)
        : [file join $root build bench dead_time.csv]}]
    set switches [expr {$options(switches) ne "" ? $options(switches)
        : [file join $root build size switches.csv]}]
    return [dict create limits $limits model $model overhead $overhead \
        scales [read_line_scales $overhead_file $limits $model] duties [read_duties $duties $limits] dead [read_dead_times $dead $limits] \
        switches [read_switches $switches $limits] pulses [pulse_count [read_sizing $options(sizing)]]]
}

# Write the orbit file
#
# Takes entries of corner, rail, load, clock, set point and figures, and
# the fit file, which the first line names.
proc mistyrail::orbit_csv {orbits fit} {
    variable orbit_header
    set text "# Written by mistyrail predict from $fit, the loop model's orbits\n[join $orbit_header ,]\n"
    foreach entry $orbits {
        lassign $entry corner rail load mhz supply figures
        dict with figures {
            lassign $onset onset_vc onset_il
            lassign $lead lead_vc lead_il
            set row [list $corner $rail $load $mhz $pulses [format %.5f $supply] [format %.5f $setpoint] \
                [format %.5f $mean] \
                [format %.2f [expr {($mean - $setpoint) * 1e3}]] [format %.3f [expr {$ripple * 1e3}]] \
                [format %.2f [expr {$peak * 1e3}]] [format %.2f [expr {$least * 1e3}]] $cycles \
                [format %.3f [expr {[tcl::mathfunc::min {*}$lengths] * 1e6}]] \
                [format %.3f [expr {[tcl::mathop::+ {*}$lengths] / [llength $lengths] * 1e6}]] \
                [format %.3f [expr {[tcl::mathfunc::max {*}$lengths] * 1e6}]] $settled \
                [format %.3f [expr {$spread * 1e3}]] [format %.6f $onset_vc] \
                [format %.4f [expr {$onset_il * 1e3}]] [format %.6f $lead_vc] \
                [format %.4f [expr {$lead_il * 1e3}]] [format %.3f [expr {$charge_time * 1e6}]] \
                [format %.4f $charge_duty] [format %.2f [expr {$eq3 * 1e3}]] \
                [format %.2f [expr {$eq5 * 1e3}]] [format %.3f [expr {$loop_time * 1e6}]] \
                [format %.3f [expr {$eq2 * 1e3}]] [format %.2f [expr {$rms_p * 1e3}]] \
                [format %.2f [expr {$rms_n * 1e3}]] [format %.3f $negative_share]]
        }
        append text [join $row ,] \n
    }
    return $text
}

# Format the orbits as a table, with the worst corner of each figure
proc mistyrail::orbit_table {orbits} {
    set text "\nLoop model orbits, mV, mA and us, with the paper's equations 3, 5 and 2\n"
    append text "fit is the sensor's set point less the fitted one, offset the mean less the sensor's\n"
    append text [format "%-8s %5s %4s %8s %6s %7s %7s %7s %7s %7s %6s %6s %6s %6s\n" corner rail load \
        mean fit offset ripple peak least cycle eq3 eq5 loop eq2]
    set rows {}
    foreach entry $orbits {
        lassign $entry corner rail load mhz supply figures
        dict with figures {
            set offset [expr {($mean - $setpoint) * 1e3}]
            set cycle [expr {[tcl::mathop::+ {*}$lengths] / [llength $lengths] * 1e6}]
            append text [format "%-8s %5.2f %4d %8.4f %+6.1f %+7.2f %7.2f %7.1f %7.1f %7.2f %6.1f %6.1f %6.2f %6.2f\n" \
                $corner $rail $load $mean [expr {($setpoint - $supply) * 1e3}] $offset \
                [expr {$ripple * 1e3}] [expr {$peak * 1e3}] \
                [expr {$least * 1e3}] $cycle [expr {$eq3 * 1e3}] [expr {$eq5 * 1e3}] \
                [expr {$loop_time * 1e6}] [expr {$eq2 * 1e3}]]
            lappend rows [list "$corner at $rail V and $load mA" $offset [expr {$ripple * 1e3}] \
                [expr {$peak * 1e3}]]
        }
    }
    foreach {index what unit} {1 "largest offset" mV 2 "largest ripple" mV 3 "highest peak" mA} {
        lassign [worst_orbit $rows $index] name value
        append text [format "%s %.2f %s, %s\n" $what $value $unit $name]
    }
    return $text
}

# Pick the row whose figure at an index has the greatest magnitude
#
# The first of equal rows wins. Fails on no rows or a figure that is
# not a number.
proc mistyrail::worst_orbit {rows index} {
    if {[llength $rows] == 0} {
        fail "no orbit to pick the worst of"
    }
    set best ""
    foreach row $rows {
        set value [lindex $row $index]
        if {![string is double -strict $value]} {
            fail "orbit [lindex $row 0] has no number at $index: $value"
        }
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list [lindex $row 0] $value]
        }
    }
    return $best
}

# Read the clocks of each rail from another prediction
#
# Lets the model run a netlist's orbit at the clocks that the product's
# prediction chose. Returns the clock in MHz by corner and rail.
proc mistyrail::read_clocks {path limits rails} {
    if {![file readable $path]} {
        fail "clock file $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    if {[lindex $header 0] ne "corner"} {
        fail "clock file $path does not start with a corner column"
    }
    set clocks [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "clock file $path line $number is garbled: $line"
        }
        set corner [lindex $fields 0]
        foreach rail $rails {
            set column [format f_%03.0f_mhz [expr {$rail * 100}]]
            set index [lsearch -exact $header $column]
            if {$index < 0} {
                fail "clock file $path has no $column column"
            }
            set value [lindex $fields $index]
            positive "clock file $path line $number" $column $value
            dict set clocks $corner $rail $value
        }
    }
    check_row_corners $limits "clock file $path" [dict keys $clocks]
    return $clocks
}
