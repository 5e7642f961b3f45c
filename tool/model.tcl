# Models of the sizing tool
#
# The limits file, the sweep and fit files, the least-squares fit of
# td = 2 n K V / (V - Vth)^2, the reach margins and the set point, and
# the power switches' losses and driver taper. Nothing here runs a
# simulator, so the tests call it directly. Delays are in ns, voltages
# in V, frequencies in MHz, K in ns V. Resistances are in ohm, gate
# charges in pC, powers in mW and widths in um.

namespace eval mistyrail {
    # Count the stages from the line input to the decision tap
    variable decision_stages 20

    # Name the columns of the sweep and fit files
    variable sweep_header {corner length_um vsense_v rise_ns fall_ns}
    variable fit_header {corner edge length_um k_ns_v vth_v worst_residual_pct vmin_v vmax_v}
    variable overhead_header {corner vsense_v tap_ns flop_ns overhead_ns}

    # Regulate 0.9 V from vg at 20 mA, the efficiency row's load
    variable input_v 1.2
    variable output_v 0.9
    variable load_ma 20

    # Drive the switch gates from vdrv
    variable drive_v 1.2

    # Count the inductor's series resistance
    variable inductor_ohm 0.1

    # Take the ramp at its highest, where the gate and diode losses peak
    #
    # size sets it to the highest clock times the sizing file's
    # pulses_per_period. The default is the earlier plan's four pulses
    # at 4 MHz, which the hand tests keep.
    variable ramp_mhz 16

    # Conduct through a body diode in both dead times of every period
    variable dead_times 2
    variable dead_time_ns 1.5
    variable diode_v 0.7

    # Split each switch into fingers of this width
    variable finger_um 10

    # Give up the width search at this many fingers of both switches
    variable max_fingers 2000

    # Start each driver chain from a 0.3 / 0.6 um inverter, four stages in all
    variable driver_input_um 0.9
    variable driver_stages 4

    # Snap a driver finger to 10 nm
    variable driver_grid_um 0.01

    # Name the columns of the switch file
    variable switch_header {corner rp_finger_ohm rn_finger_ohm qp_finger_fc qn_finger_fc
        rp_ohm rn_ohm qp_pc qn_pc efficiency_pct}
}

# Return the delay from tap 20 to the flop's decision at a supply
#
# Takes the overhead of each corner as a list of {supply ns} pairs,
# measured by the line bench's deck, with the flop's set-up time. Reads
# it linearly between the measured supplies and holds the end values
# outside them, since the level shift is a few ns against hundreds.
proc mistyrail::overhead_at {overhead corner supply} {
    if {![dict exists $overhead $corner]} {
        fail "no decision overhead for the corner $corner"
    }
    set pairs [lsort -real -index 0 [dict get $overhead $corner]]
    if {$supply <= [lindex $pairs 0 0]} {
        return [lindex $pairs 0 1]
    }
    foreach pair $pairs next [lrange $pairs 1 end] {
        if {$next eq "" || $supply > [lindex $next 0]} {
            continue
        }
        lassign $pair x0 y0
        lassign $next x1 y1
        return [expr {$y0 + ($y1 - $y0) * ($supply - $x0) / ($x1 - $x0)}]
    }
    return [lindex $pairs end 1]
}

# Read a number that must be one
proc mistyrail::number {where name text} {
    if {![string is double -strict $text]} {
        fail "$where: $name is not a number: $text"
    }
    return $text
}

# Read the corners and rows of a limits file
#
# Keeps only the [[corner]] and [[spec]] tables, one `key = value` a
# line. Returns a dict with corners (name to process, temp and vdd, in
# file order) and specs (name to its keys).
proc mistyrail::read_limits {path} {
    if {![file readable $path]} {
        fail "limits file $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Collect the tables
    set tables {}
    set current {}
    set kind {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$|^\[(\w+)\]$} $line -> name single]} {
            if {$kind ne ""} {
                lappend tables $kind $current
            }
            set kind [expr {$name ne "" ? $name : "table $single"}]
            set current [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "limits file $path line $number is garbled: $line"
        }
        regexp {^"([^"]*)"$} $value -> value
        if {$kind ne ""} {
            dict set current $key $value
        }
    }
    if {$kind ne ""} {
        lappend tables $kind $current
    }

    # Check the corners and rows
    set corners [dict create]
    set specs [dict create]
    foreach {kind table} $tables {
        if {$kind eq "corner"} {
            foreach key {name process temp vdd} {
                if {![dict exists $table $key]} {
                    fail "limits file $path has a corner without $key"
                }
            }
            set name [dict get $table name]
            number "limits file $path, corner $name" temp [dict get $table temp]
            number "limits file $path, corner $name" vdd [dict get $table vdd]
            dict set corners $name [dict filter $table key process temp vdd]
        } elseif {$kind eq "spec" && [dict exists $table name]} {
            dict set specs [dict get $table name] $table
        }
    }
    if {[dict size $corners] == 0} {
        fail "limits file $path names no corner"
    }
    return [dict create corners $corners specs $specs]
}

# Read one bound of a limits row
proc mistyrail::spec_bound {limits row bound} {
    set specs [dict get $limits specs]
    if {![dict exists $specs $row $bound]} {
        fail "limits file has no $bound for the row $row"
    }
    return [number "limits row $row" $bound [dict get $specs $row $bound]]
}

# Check the unit of a limits row
proc mistyrail::spec_unit {limits row unit} {
    set specs [dict get $limits specs]
    if {![dict exists $specs $row unit] || [dict get $specs $row unit] ne $unit} {
        fail "limits row $row must be in $unit"
    }
}

# Check a corner name against the limits file
proc mistyrail::check_corner {limits corner} {
    set names [dict keys [dict get $limits corners]]
    if {$corner ni $names} {
        fail "corner $corner is not in the limits file (it names [join $names {, }])"
    }
}

# Read a CSV file with a known header
#
# Returns the line number and a dict keyed by the header for each row.
# Comment lines may stand before the header. A wrong field count fails.
proc mistyrail::read_csv {path what header} {
    if {![file readable $path]} {
        fail "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Skip the leading comments
    set number 0
    while {[string index [lindex $lines $number] 0] eq "#"} {
        incr number
    }
    if {[lindex $lines $number] ne [join $header ,]} {
        fail "$what $path does not start with the header [join $header ,]"
    }
    set rows {}
    incr number
    foreach line [lrange $lines $number end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "$what $path line $number is garbled: $line"
        }
        set row [dict create]
        foreach key $header field $fields {
            dict set row $key [string trim $field]
        }
        lappend rows $number $row
    }
    if {[llength $rows] == 0} {
        fail "$what $path holds no rows"
    }
    return $rows
}

# Check that the rows hold every corner of the limits file, and no other
proc mistyrail::check_row_corners {limits what seen} {
    foreach corner [lsort -unique $seen] {
        if {[catch {check_corner $limits $corner} message]} {
            fail "$what: $message"
        }
    }
    foreach corner [dict keys [dict get $limits corners]] {
        if {$corner ni $seen} {
            fail "$what has no rows for the corner $corner"
        }
    }
}

# Read a sweep file
#
# Returns the length and, for each corner, the points as a list of
# {vsense rise fall}, sorted by vsense.
proc mistyrail::read_sweep {path limits} {
    variable sweep_header
    set rows [read_csv $path "sweep file" $sweep_header]
    set points [dict create]
    set lengths {}
    foreach {number row} $rows {
        set where "sweep file $path line $number"
        dict with row {
            foreach name {length_um vsense_v rise_ns fall_ns} {
                number $where $name [set $name]
                if {[set $name] <= 0} {
                    fail "$where: $name must be positive, not [set $name]"
                }
            }
            lappend lengths $length_um
            if {[dict exists $points $corner]} {
                foreach point [dict get $points $corner] {
                    if {[lindex $point 0] == $vsense_v} {
                        fail "$where repeats $corner at $vsense_v V"
                    }
                }
            }
            dict lappend points $corner [list $vsense_v $rise_ns $fall_ns]
        }
    }
    check_row_corners $limits "sweep file $path" [dict keys $points]
    if {[llength [lsort -unique -real $lengths]] != 1} {
        fail "sweep file $path mixes lengths [lsort -unique -real $lengths]"
    }
    dict for {corner list} $points {
        if {[llength $list] < 3} {
            fail "sweep file $path has [llength $list] points for $corner, and a fit needs 3"
        }
        dict set points $corner [lsort -real -index 0 $list]
    }
    return [dict create length [lindex $lengths 0] points $points]
}

# Evaluate the stage model of n stages
proc mistyrail::model_delay {k vth supply {stages 1}} {
    if {$supply <= $vth} {
        fail "the model has no delay at $supply V, at or below Vth = $vth V"
    }
    return [expr {2.0 * $stages * $k * $supply / (($supply - $vth) ** 2)}]
}

# Fit K for a given Vth and return K and the sum of squares
#
# Minimises the relative residuals model / measured - 1, so the slow
# points at 0.45 V do not outweigh the fast ones.
proc mistyrail::fit_k {points vth} {
    set sum_ratio 0.0
    set sum_square 0.0
    foreach point $points {
        lassign $point supply delay
        set ratio [expr {[model_delay 1.0 $vth $supply] / $delay}]
        set sum_ratio [expr {$sum_ratio + $ratio}]
        set sum_square [expr {$sum_square + $ratio * $ratio}]
    }
    set k [expr {$sum_ratio / $sum_square}]
    set residual 0.0
    foreach point $points {
        lassign $point supply delay
        set error [expr {$k * [model_delay 1.0 $vth $supply] / $delay - 1.0}]
        set residual [expr {$residual + $error * $error}]
    }
    return [list $k $residual]
}

# Fit K and Vth to points of {supply delay} by least squares
#
# K follows from Vth in closed form, so Vth alone is searched, on a
# 1 mV grid from 0 V to 10 mV below the lowest supply and then by
# golden section within 1 mV of the best grid point. Returns K, Vth and
# the worst relative residual in percent.
proc mistyrail::fit_points {points} {
    if {[llength $points] < 3} {
        fail "a fit needs 3 points, not [llength $points]"
    }
    set lowest [lindex [lsort -real -index 0 $points] 0 0]
    set top [expr {$lowest - 0.010}]
    if {$top <= 0} {
        fail "a fit needs supplies above 10 mV, not $lowest V"
    }

    # Search the grid
    set best_vth 0.0
    set best [lindex [fit_k $points 0.0] 1]
    for {set step 1} {$step * 0.001 <= $top} {incr step} {
        set vth [expr {$step * 0.001}]
        set residual [lindex [fit_k $points $vth] 1]
        if {$residual < $best} {
            set best $residual
            set best_vth $vth
        }
    }

    # Refine by golden section
    set low [expr {max(0.0, $best_vth - 0.001)}]
    set high [expr {min($top, $best_vth + 0.001)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 30} {incr round} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        if {[lindex [fit_k $points $left] 1] < [lindex [fit_k $points $right] 1]} {
            set high $right
        } else {
            set low $left
        }
    }
    set vth [expr {($low + $high) / 2.0}]
    set k [lindex [fit_k $points $vth] 0]

    # Find the worst residual
    set worst 0.0
    foreach point $points {
        lassign $point supply delay
        set error [expr {abs([model_delay $k $vth $supply] / $delay - 1.0) * 100.0}]
        set worst [expr {max($worst, $error)}]
    }
    return [list $k $vth $worst]
}

# Fit every corner of a sweep, both edges
#
# Returns rows of the fit file, in the limits file's corner order.
proc mistyrail::fit_sweep {sweep limits} {
    set rows {}
    foreach corner [dict keys [dict get $limits corners]] {
        set points [dict get $sweep points $corner]
        set vmin [lindex $points 0 0]
        set vmax [lindex $points end 0]
        foreach edge {rise fall} column {1 2} {
            set pairs [lmap point $points {list [lindex $point 0] [lindex $point $column]}]
            lassign [fit_points $pairs] k vth worst
            lappend rows [dict create corner $corner edge $edge \
                length_um [dict get $sweep length] k_ns_v $k vth_v $vth \
                worst_residual_pct $worst vmin_v $vmin vmax_v $vmax]
        }
    }
    return $rows
}

# Find the rising fit's residual at the rails
#
# Each rail must be a point of the sweep. Returns, for each corner and
# rail, the residual in percent and the set-point error that it gives in
# mV, ln(1 + r) over the model's slope of ln(delay) against supply. A
# model that is too slow places the set point too high.
proc mistyrail::rail_residuals {sweep rows rails} {
    set residuals [dict create]
    foreach row $rows {
        if {[dict get $row edge] ne "rise"} {
            continue
        }
        set corner [dict get $row corner]
        set k [dict get $row k_ns_v]
        set vth [dict get $row vth_v]
        foreach rail $rails {
            set found 0
            foreach point [dict get $sweep points $corner] {
                lassign $point supply rise
                if {abs($supply - $rail) < 1e-6} {
                    set ratio [expr {[model_delay $k $vth $supply] / $rise}]
                    set slope [expr {2.0 / ($supply - $vth) - 1.0 / $supply}]
                    dict lappend residuals $corner [list [expr {($ratio - 1.0) * 100.0}] \
                        [expr {log($ratio) / $slope * 1000.0}]]
                    set found 1
                }
            }
            if {!$found} {
                fail "the sweep has no point at $rail V for $corner"
            }
        }
    }
    return $residuals
}

# Format fit rows as CSV
proc mistyrail::fit_csv {rows} {
    variable fit_header
    set text "# Written by mistyrail fit\n[join $fit_header ,]\n"
    foreach row $rows {
        dict with row {
            append text [format "%s,%s,%s,%.5f,%.5f,%.3f,%s,%s\n" $corner $edge \
                $length_um $k_ns_v $vth_v $worst_residual_pct $vmin_v $vmax_v]
        }
    }
    return $text
}

# Read a fit file
#
# Returns, for each corner, a dict of rise and fall (each K, Vth and
# worst residual) with the length and the fitted supply range.
proc mistyrail::read_fit {path limits} {
    variable fit_header
    set rows [read_csv $path "fit file" $fit_header]
    set model [dict create]
    foreach {number row} $rows {
        set where "fit file $path line $number"
        dict with row {
            foreach name {length_um k_ns_v vth_v worst_residual_pct vmin_v vmax_v} {
                number $where $name [set $name]
            }
            if {$edge ni {rise fall}} {
                fail "$where: edge must be rise or fall, not $edge"
            }
            if {$k_ns_v <= 0 || $vth_v < 0 || $vmin_v <= $vth_v || $vmax_v <= $vmin_v} {
                fail "$where: K must be positive and Vth below vmin below vmax"
            }
            if {[dict exists $model $corner $edge]} {
                fail "$where repeats the $edge edge of $corner"
            }
            dict set model $corner $edge [list $k_ns_v $vth_v $worst_residual_pct]
            dict set model $corner range [list $vmin_v $vmax_v]
            dict set model $corner length $length_um
        }
    }
    check_row_corners $limits "fit file $path" [dict keys $model]
    dict for {corner entry} $model {
        foreach edge {rise fall} {
            if {![dict exists $entry $edge]} {
                fail "fit file $path has no $edge edge for $corner"
            }
        }
    }
    return $model
}

# Return the decision delay of a corner at a supply
#
# The launch edge rises at every tap, so the rising fit counts.
proc mistyrail::decision_delay {model overhead corner supply} {
    variable decision_stages
    lassign [dict get $model $corner rise] k vth
    return [expr {[model_delay $k $vth $supply $decision_stages]
        + [overhead_at $overhead $corner $supply]}]
}

# Return the reference frequency that places the set point at a supply
proc mistyrail::reference_mhz {decision_ns} {
    return [expr {1000.0 / (2.0 * $decision_ns)}]
}

# Find the set point of a corner at a reference frequency
#
# Bisects decision delay = half the period between the ends of the
# fitted range. Returns {regulated V}, {saturated V} or {collapsed V},
# where V is the range end that was passed. The model is never read
# outside its fitted range, and never above vg.
proc mistyrail::setpoint {model overhead corner mhz vg} {
    if {![string is double -strict $mhz] || $mhz <= 0} {
        fail "the reference frequency must be a positive number of MHz, not $mhz"
    }
    lassign [dict get $model $corner range] low high
    set high [expr {min($high, $vg)}]
    set half [expr {1000.0 / (2.0 * $mhz)}]

    # Check the range ends
    if {$half <= [decision_delay $model $overhead $corner $high]} {
        return [list saturated $high]
    }
    if {$half > [decision_delay $model $overhead $corner $low]} {
        return [list collapsed $low]
    }

    # Bisect, the delay falls as the supply rises
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[decision_delay $model $overhead $corner $middle] > $half} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list regulated [expr {($low + $high) / 2.0}]]
}

# Compute the reach margins of measured or modelled decision delays
#
# Takes, for each corner, the decision delay at the low and the high end
# of the rail, and the frequency limits. The low margin is
# f(vlow) / fmin - 1, the high margin fmax / f(vhigh) - 1, both the
# share by which the delay may still grow or shrink. Returns per-corner
# figures and the worst corner of each margin.
proc mistyrail::reach_margins {delays fmin fmax} {
    set corners [dict create]
    set worst_low {}
    set worst_high {}
    dict for {corner pair} $delays {
        lassign $pair low_ns high_ns
        foreach value [list $low_ns $high_ns] {
            if {![string is double -strict $value] || $value <= 0} {
                fail "decision delay of $corner must be a positive number, not $value"
            }
        }
        set f_low [reference_mhz $low_ns]
        set f_high [reference_mhz $high_ns]
        set margin_low [expr {$f_low / $fmin - 1.0}]
        set margin_high [expr {$fmax / $f_high - 1.0}]
        dict set corners $corner [dict create f_low $f_low f_high $f_high \
            margin_low $margin_low margin_high $margin_high]
        if {$worst_low eq "" || $margin_low < [dict get $corners $worst_low margin_low]} {
            set worst_low $corner
        }
        if {$worst_high eq "" || $margin_high < [dict get $corners $worst_high margin_high]} {
            set worst_high $corner
        }
    }
    if {[dict size $corners] == 0} {
        fail "no decision delays to judge"
    }
    return [dict create corners $corners worst_low $worst_low worst_high $worst_high]
}

# Fail when a worst margin is negative
proc mistyrail::check_reach {margins vlow vhigh fmin fmax} {
    set problems {}
    set corner [dict get $margins worst_low]
    set entry [dict get $margins corners $corner]
    if {[dict get $entry margin_low] < 0} {
        lappend problems [format "%s needs %.4f MHz for %s V, below the %s MHz limit" \
            $corner [dict get $entry f_low] $vlow $fmin]
    }
    set corner [dict get $margins worst_high]
    set entry [dict get $margins corners $corner]
    if {[dict get $entry margin_high] < 0} {
        lappend problems [format "%s needs %.4f MHz for %s V, above the %s MHz limit" \
            $corner [dict get $entry f_high] $vhigh $fmax]
    }
    if {[llength $problems] > 0} {
        fail "no reach: [join $problems {; }]"
    }
}

# Find the delay scale that balances the worst margins
#
# Scales the line's share of each decision delay, not the overhead of
# level shift and set-up, and bisects on the scale until the worst low
# and high margins are equal. Takes the line's delays and the overheads
# at both rail ends for each corner.
proc mistyrail::balance_scale {line_delays overheads fmin fmax} {
    set low 0.1
    set high 10.0
    for {set round 0} {$round < 60} {incr round} {
        set scale [expr {sqrt($low * $high)}]
        set delays [dict map {corner pair} $line_delays {
            lmap value $pair extra [dict get $overheads $corner] {
                expr {$value * $scale + $extra}
            }
        }]
        set margins [reach_margins $delays $fmin $fmax]
        set low_margin [dict get $margins corners [dict get $margins worst_low] margin_low]
        set high_margin [dict get $margins corners [dict get $margins worst_high] margin_high]
        if {$low_margin > $high_margin} {
            set low $scale
        } else {
            set high $scale
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Format overhead rows as CSV
#
# Takes the arrivals of each corner as a list of {supply tap flop}.
proc mistyrail::overhead_csv {arrivals setup_ns} {
    variable overhead_header
    set text "# Written by mistyrail fit\n[join $overhead_header ,]\n"
    dict for {corner list} $arrivals {
        foreach entry $list {
            lassign $entry supply tap flop
            append text [format "%s,%s,%.4f,%.4f,%.4f\n" $corner $supply $tap $flop \
                [expr {$flop - $tap + $setup_ns}]]
        }
    }
    return $text
}

# Read an overhead file
#
# Returns, for each corner, the {supply ns} pairs that overhead_at reads.
# The flop input may cross half of vdd slightly before tap 20 crosses
# half of vsense, so a small negative overhead is real. One past -5 or
# 50 ns is not a level shift, and fails.
proc mistyrail::read_overhead {path limits} {
    variable overhead_header
    set rows [read_csv $path "overhead file" $overhead_header]
    set overhead [dict create]
    foreach {number row} $rows {
        set where "overhead file $path line $number"
        dict with row {
            foreach name {vsense_v tap_ns flop_ns overhead_ns} {
                number $where $name [set $name]
            }
            if {$overhead_ns < -5 || $overhead_ns > 50} {
                fail "$where: overhead_ns must lie between -5 and 50 ns, not $overhead_ns"
            }
            dict lappend overhead $corner [list $vsense_v $overhead_ns]
        }
    }
    check_row_corners $limits "overhead file $path" [dict keys $overhead]
    return $overhead
}

# Check that figures are positive decimal numbers
#
# Takes name and value pairs. Refuses hexadecimal, Inf and padded text,
# which Tcl would otherwise read as numbers.
proc mistyrail::positive {where args} {
    foreach {name value} $args {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || $value <= 0} {
            fail "$where: $name must be a positive number, not $value"
        }
    }
}

# Return the high side's duty at the regulated output
proc mistyrail::switch_duty {} {
    variable input_v
    variable output_v
    return [expr {double($output_v) / $input_v}]
}

# Return the output power in mW
proc mistyrail::output_power {} {
    variable output_v
    variable load_ma
    return [expr {$output_v * $load_ma}]
}

# Return the conduction loss in mW of switches and inductor
proc mistyrail::conduction_loss {rp rn} {
    variable load_ma
    variable inductor_ohm
    positive "conduction loss" rp $rp rn $rn
    set duty [switch_duty]
    set current_a [expr {$load_ma / 1000.0}]
    return [expr {$current_a ** 2 * ($duty * $rp + (1.0 - $duty) * $rn + $inductor_ohm) * 1000.0}]
}

# Return the gate loss in mW of switches of given gate charge in pC
proc mistyrail::gate_loss {qp qn} {
    variable drive_v
    variable ramp_mhz
    positive "gate loss" qp $qp qn $qn

    # Scale pC V MHz, which is uW, to mW
    return [expr {($qp + $qn) * $drive_v * $ramp_mhz / 1000.0}]
}

# Return the body-diode loss in mW of the dead times
proc mistyrail::diode_loss {} {
    variable dead_times
    variable dead_time_ns
    variable diode_v
    variable load_ma
    variable ramp_mhz

    # Scale ns V mA MHz, which is uW, to mW
    return [expr {$dead_times * $dead_time_ns * $diode_v * $load_ma * $ramp_mhz / 1000.0}]
}

# Return every loss in mW of switches at the efficiency row's load
proc mistyrail::switch_losses {rp rn qp qn controller_mw} {
    positive "switch losses" controller_mw $controller_mw
    return [dict create \
        conduction [conduction_loss $rp $rn] \
        gate [gate_loss $qp $qn] \
        diode [diode_loss] \
        controller $controller_mw]
}

# Predict the efficiency in percent of switches of given figures
proc mistyrail::switch_efficiency {rp rn qp qn controller_mw} {
    set output [output_power]
    set loss [tcl::mathop::+ {*}[dict values [switch_losses $rp $rn $qp $qn $controller_mw]]]
    return [expr {100.0 * $output / ($output + $loss)}]
}

# Return the width ratio Wp / Wn that minimises the conduction loss
proc mistyrail::width_ratio {rp rn} {
    positive "width ratio" rp $rp rn $rn
    set duty [switch_duty]
    return [expr {sqrt($duty * $rp / ((1.0 - $duty) * $rn))}]
}

# Check the finger figures of every corner
#
# Takes, for each corner, a dict of rp and rn in ohm and qp and qn in
# pC, for one finger.
proc mistyrail::check_fingers {fingers} {
    if {[catch {dict size $fingers} count] || $count == 0} {
        fail "no finger figures to size the switches from"
    }
    dict for {corner figures} $fingers {
        foreach name {rp rn qp qn} {
            if {[catch {dict get $figures $name} value]} {
                fail "finger figures of $corner have no $name"
            }
            positive "finger figures of $corner" $name $value
        }
    }
}

# Find the corner whose finger pair conducts worst
#
# Weighs each finger's resistance by the share of the period that it
# conducts.
proc mistyrail::worst_finger_corner {fingers} {
    check_fingers $fingers
    set duty [switch_duty]
    set worst {}
    dict for {corner figures} $fingers {
        set figure [expr {$duty * [dict get $figures rp] + (1.0 - $duty) * [dict get $figures rn]}]
        if {$worst eq "" || $figure > $largest} {
            set worst $corner
            set largest $figure
        }
    }
    return $worst
}

# Predict switches of given finger counts at one corner
#
# Returns their resistances, gate charges and efficiency.
proc mistyrail::predict_switches {figures fingers_p fingers_n controller_mw} {
    # Divide as reals, since whole ohms over whole fingers would truncate
    dict with figures {
        set rp_switch [expr {double($rp) / $fingers_p}]
        set rn_switch [expr {double($rn) / $fingers_n}]
        set qp_switch [expr {double($qp) * $fingers_p}]
        set qn_switch [expr {double($qn) * $fingers_n}]
    }
    return [dict create rp $rp_switch rn $rn_switch qp $qp_switch qn $qn_switch \
        efficiency [switch_efficiency $rp_switch $rn_switch $qp_switch $qn_switch $controller_mw]]
}

# Return the pulse train's charge drive left over the switches' drop, in mV
#
# In quasi-steady mode the charge duty is 1.1 Vout / Vg, so the mean of
# lx lies 0.1 Vout above the output before the load current's drop in
# the switches and the inductor. Takes one finger's resistances and the
# finger counts, and the output and load of the rail's low end.
proc mistyrail::charge_headroom {figures fingers_p fingers_n vout load_ma} {
    variable input_v
    variable inductor_ohm
    positive "charge headroom" vout $vout load_ma $load_ma
    set duty [expr {double($vout) / $input_v}]
    set rp [expr {[dict get $figures rp] / double($fingers_p)}]
    set rn [expr {[dict get $figures rn] / double($fingers_n)}]
    set drop [expr {$load_ma * ($duty * $rp + (1.0 - $duty) * $rn + $inductor_ohm)}]
    return [expr {100.0 * $vout - $drop}]
}

# Pick the narrowest switches that reach an efficiency at every corner
#
# Splits the fingers in the width ratio of the worst corner and adds one
# finger at a time to both switches together. With headroom, a dict of
# share and vout, the charge headroom must also keep that share of
# 0.1 vout at every corner. Returns the finger counts, the ratio and its
# corner, the lowest efficiency and its corner, and with headroom the
# least headroom, its corner and the headroom needed, in mV.
proc mistyrail::choose_switches {fingers target controller_mw {headroom {}}} {
    variable max_fingers
    variable load_ma
    positive "switch choice" target $target controller_mw $controller_mw
    if {$headroom ne ""} {
        dict with headroom {
            positive "switch choice" share $share vout $vout
        }
    }
    set ratio_corner [worst_finger_corner $fingers]
    set worst [dict get $fingers $ratio_corner]
    set ratio [width_ratio [dict get $worst rp] [dict get $worst rn]]
    set share [expr {$ratio / (1.0 + $ratio)}]

    set best {}
    for {set total 2} {$total <= $max_fingers} {incr total} {
        set fingers_p [expr {min($total - 1, max(1, round($total * $share)))}]
        set fingers_n [expr {$total - $fingers_p}]

        # Find the lowest efficiency of these switches
        set lowest {}
        dict for {corner figures} $fingers {
            set efficiency [dict get [predict_switches $figures $fingers_p $fingers_n \
                $controller_mw] efficiency]
            if {$lowest eq "" || $efficiency < $lowest} {
                set lowest $efficiency
                set lowest_corner $corner
            }
        }
        set choice [dict create fingers_p $fingers_p fingers_n $fingers_n ratio $ratio \
            ratio_corner $ratio_corner efficiency $lowest corner $lowest_corner]

        # Find the least charge headroom, where asked
        set enough 1
        if {$headroom ne ""} {
            set least {}
            dict for {corner figures} $fingers {
                set left [charge_headroom $figures $fingers_p $fingers_n \
                    [dict get $headroom vout] $load_ma]
                if {$least eq "" || $left < $least} {
                    set least $left
                    set least_corner $corner
                }
            }
            set needed [expr {[dict get $headroom share] * 100.0 * [dict get $headroom vout]}]
            dict set choice headroom_mv $least
            dict set choice headroom_corner $least_corner
            dict set choice headroom_needed_mv $needed
            set enough [expr {$least >= $needed}]
        }
        if {$lowest >= $target && $enough} {
            return $choice
        }
        if {$best eq "" || $lowest > [dict get $best efficiency]} {
            set best $choice
        }
    }
    dict with best {
        fail [format "no switches of up to %d fingers reach %.2f%% and the charge headroom,\
            the best reach %.2f%% at %s with %d PMOS and %d NMOS fingers" $max_fingers $target \
            $efficiency $corner $fingers_p $fingers_n]
    }
}

# Return the fanout per stage of a driver chain
proc mistyrail::driver_fanout {switch_um} {
    variable driver_input_um
    variable driver_stages
    positive "driver taper" switch_um $switch_um
    if {$switch_um <= $driver_input_um} {
        fail "a switch of $switch_um um is no wider than the driver's $driver_input_um um input"
    }
    return [expr {(double($switch_um) / $driver_input_um) ** (1.0 / $driver_stages)}]
}

# Size the tapered driver chain of one switch
#
# Stage k has an input width, wn + wp, of 0.9 um times F^(k - 1), where
# F^4 is the switch width over 0.9 um, so the last stage drives the
# switch at the same fanout. wn is a third of the input and wp two
# thirds. Returns each stage as a dict of wn, ngn, wp and ngp.
proc mistyrail::driver_taper {switch_um} {
    variable driver_input_um
    variable driver_stages
    set fanout [driver_fanout $switch_um]
    set stages {}
    for {set stage 1} {$stage <= $driver_stages} {incr stage} {
        set input [expr {$driver_input_um * $fanout ** ($stage - 1)}]
        lassign [driver_fingers [expr {$input / 3.0}]] wn ngn
        lassign [driver_fingers [expr {2.0 * $input / 3.0}]] wp ngp
        lappend stages [dict create wn $wn ngn $ngn wp $wp ngp $ngp]
    }
    return $stages
}

# Split a driver width into fingers snapped to the grid
#
# Returns the snapped width and the finger count.
proc mistyrail::driver_fingers {width} {
    variable finger_um
    variable driver_grid_um

    # Take the width as a real, so whole numbers do not divide as integers
    set width [expr {double($width)}]

    # Allow for rounding, so that exactly 10 um stays one finger
    set count [expr {max(1, int(ceil($width / $finger_um - 1e-9)))}]
    set finger [expr {round($width / $count / $driver_grid_um) * $driver_grid_um}]
    return [list [format %.2f [expr {$finger * $count}]] $count]
}

# Name the sizes of both driver chains as the gate_driver template does
proc mistyrail::driver_sizes {wp_um wn_um} {
    set sizes [dict create]
    foreach chain {p n} switch_um [list $wp_um $wn_um] {
        set stage 0
        foreach entry [driver_taper $switch_um] {
            incr stage
            dict for {name value} $entry {
                dict set sizes drv_${chain}_$name$stage $value
            }
        }
    }
    return $sizes
}

# Format the switch rows as CSV
#
# Takes rows with the finger figures and the switches' prediction of
# each corner, and a comment line.
proc mistyrail::switch_csv {rows comment} {
    variable switch_header
    set text "# $comment\n[join $switch_header ,]\n"
    foreach row $rows {
        dict with row {
            append text [format "%s,%.4f,%.4f,%.4f,%.4f,%.5f,%.5f,%.5f,%.5f,%.3f\n" $corner \
                $rp_finger $rn_finger [expr {$qp_finger * 1000.0}] [expr {$qn_finger * 1000.0}] \
                $rp $rn $qp $qn $efficiency]
        }
    }
    return $text
}
