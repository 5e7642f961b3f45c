# Tests of the tool's loop model
#
# The procedures run in this interpreter, and predict in a tclsh of its
# own on case files. No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root tool mistyrail.tcl]

set cases [file join $root tests cases]
set tclsh [info nameofexecutable]
set limits [mistyrail::read_limits [file join $root signoff controller.limits.toml]]

# Run the tool, returning exit status and output
proc run_tool {args} {
    global tclsh root
    set status [catch {
        exec $tclsh [file join $root tool mistyrail.tcl] {*}$args 2>@1
    } output]
    return [list $status $output]
}

# Read the design cases into the model's inputs
proc design_inputs {} {
    global cases limits root
    array set mistyrail::options [list duties [file join $cases loop_duties.csv] \
        dead-times [file join $cases loop_dead_times.csv] \
        switches [file join $cases loop_switches.csv] sizing [file join $root tool sizing.tcl]]
    set model [mistyrail::read_fit [file join $cases fit_design.csv] $limits]
    set path [file join $cases overhead_design.csv]
    set overhead [mistyrail::read_overhead $path $limits]
    return [mistyrail::loop_inputs $limits $model $overhead $path]
}

# Give bare parameters for the closed-form tests
proc bare {args} {
    return [dict merge [dict create vg 1.2 load 0.0 inductance 4.7e-6 capacitance 10e-6 \
        dcr 0.0 esr 0.0 rp 0.0 rn 0.0 diode 0.7] [dict create {*}$args]]
}

# Closed form

test propagate-quarter-resonance {without loss, a current step turns into a voltage of dI sqrt(L / C) a quarter resonance later} -body {
    # sqrt(4.7 uH / 10 uF) = 0.68557 ohm, so 10 mA gives 6.8557 mV after
    # pi / 2 x sqrt(LC) = 10.769 us
    set parameters [bare]
    set quarter [expr {acos(-1) / 2.0 * sqrt(4.7e-6 * 10e-6)}]
    lassign [mistyrail::propagate $parameters 0.01 0.9 0.9 0.0 $quarter] current capacitor
    list [format %.6f $current] [format %.4f [expr {($capacitor - 0.9) * 1000.0}]]
} -result {0.000000 6.8557}

test propagate-short-charge {over 100 ns the PMOS raises the current by the hand slope} -body {
    # (1.2 - 0.6 ohm x 13.11 mA - 0.9) / 4.7 uH x 100 ns = 6.215 mA, at
    # the mean current over the step
    set parameters [bare rp 0.5 dcr 0.1 load 0.01]
    lassign [mistyrail::propagate $parameters 0.01 0.9 1.2 0.5 100e-9] current capacitor
    format %.3f [expr {($current - 0.01) * 1000.0}]
} -result 6.215

test propagate-overdamped-step {a PMOS of 1.5 ohm takes the overdamped branch and agrees with a fine integration} -body {
    # 1.5 + 0.1 + 0.1 ohm exceeds 2 sqrt(L / C) = 1.371 ohm, so the
    # switch's state is overdamped. Integrate 1 us in 10000 steps of
    # fourth-order Runge-Kutta beside it.
    set parameters [bare rp 1.5 dcr 0.1 esr 0.1 load 0.01]
    lassign [mistyrail::propagate $parameters -0.02 0.9 1.2 1.5 1e-6] current capacitor
    set i -0.02
    set v 0.9
    set h 1e-10
    set slope [list apply {{i v} {
        list [expr {(1.2 - 1.7 * $i - $v + 0.1 * 0.01) / 4.7e-6}] [expr {($i - 0.01) / 10e-6}]
    }}]
    for {set step 0} {$step < 10000} {incr step} {
        lassign [{*}$slope $i $v] a1 b1
        lassign [{*}$slope [expr {$i + $h / 2 * $a1}] [expr {$v + $h / 2 * $b1}]] a2 b2
        lassign [{*}$slope [expr {$i + $h / 2 * $a2}] [expr {$v + $h / 2 * $b2}]] a3 b3
        lassign [{*}$slope [expr {$i + $h * $a3}] [expr {$v + $h * $b3}]] a4 b4
        set i [expr {$i + $h / 6 * ($a1 + 2 * $a2 + 2 * $a3 + $a4)}]
        set v [expr {$v + $h / 6 * ($b1 + 2 * $b2 + 2 * $b3 + $b4)}]
    }
    list [expr {abs($current - $i) < 1e-9}] [expr {abs($capacitor - $v) < 1e-9}] \
        [expr {$current - -0.02 > 0.05}]
} -result {1 1 1}

test propagate-overdamped {a large resistance takes the overdamped branch and settles at its equilibrium} -body {
    # 0.2 mA into 100 ohm with the capacitor at 0.9 V: 1.2 - 100 x 0.2 mA = 1.18 V
    set parameters [bare load 0.0002]
    lassign [mistyrail::propagate $parameters 0.0 0.9 1.2 100.0 0.05] current capacitor
    list [format %.5f [expr {$current * 1000.0}]] [format %.4f $capacitor]
} -result {0.20000 1.1800}

test switch-source-diodes {with both switches off the current's sign picks the body diode} -body {
    set parameters [bare rp 0.5 rn 0.3]
    list [mistyrail::switch_source $parameters 1 0 0.01] [mistyrail::switch_source $parameters 0 1 0.01] \
        [mistyrail::switch_source $parameters 0 0 0.01] [mistyrail::switch_source $parameters 0 0 -0.01]
} -result {{1.2 0.5} {0.0 0.3} {-0.7 0.0} {1.9 0.0}}

# Switch events

test queue-edges-dead-times {a rise turns the NMOS off and the PMOS on one dead time later, a fall the reverse} -body {
    # on_to_off 2 ns runs from the NMOS off to the PMOS on, off_to_on
    # 0.5 ns from the PMOS off to the NMOS on
    set parameters [bare on_to_off 2e-9 off_to_on 0.5e-9]
    set run [dict create events {}]
    mistyrail::queue_edges $parameters run {10e-9 1 100e-9 0}
    lmap event [dict get $run events] {
        lassign $event at switch level
        format "%.1f %s %d" [expr {$at * 1e9}] $switch $level
    }
} -result {{10.0 nmos 0} {12.0 pmos 1} {102.0 pmos 0} {102.5 nmos 1}}

test queue-edges-cancel {a rise before a queued NMOS turn-on cancels it} -body {
    set parameters [bare on_to_off 2e-9 off_to_on 0.5e-9]
    set run [dict create events {}]
    mistyrail::queue_edges $parameters run {100e-9 0}
    mistyrail::queue_edges $parameters run {102.2e-9 1}
    lmap event [dict get $run events] {
        lassign $event at switch level
        format "%.1f %s %d" [expr {$at * 1e9}] $switch $level
    }
} -result {{102.0 pmos 0} {102.2 nmos 0} {104.2 pmos 1}}

# The paper's equations

test equation-three-hand {equation 3 is one period of charging at Vg - Vout} -body {
    # 666.67 ns x 0.3 V / 4.7 uH = 42.553 mA
    set parameters [bare period [expr {1e-6 / 1.5}]]
    lassign [mistyrail::paper_equations $parameters 1.5e-6 0.825 0.9 0.3e-6] eq3
    format %.3f [expr {$eq3 * 1000.0}]
} -result 42.553

test equation-five-hand {equation 5 is the charging phase at the pulse duty} -body {
    # 1.5 us x 0.9 V / 4.7 uH x (1.2 / 0.9 x 0.825 - 1) = 28.723 mA
    set parameters [bare period [expr {1e-6 / 1.5}]]
    lassign [mistyrail::paper_equations $parameters 1.5e-6 0.825 0.9 0.3e-6] eq3 eq5
    format %.3f [expr {$eq5 * 1000.0}]
} -result 28.723

test equation-two-hand {equation 2 adds the ideal charging and the loop delay} -body {
    # 28.723 mA x 1.2 us / 20 uF + 28.723 mA x 0.3 us / 10 uF = 1.7234 + 0.8617 mV
    set parameters [bare period [expr {1e-6 / 1.5}]]
    lassign [mistyrail::paper_equations $parameters 1.5e-6 0.825 0.9 0.3e-6] eq3 eq5 eq2
    format %.4f [expr {$eq2 * 1000.0}]
} -result 2.5851

test equation-five-at-balance {a duty at Vout / Vg fails, and one just above passes} -body {
    set parameters [bare period 1e-6]
    set failed [catch {mistyrail::paper_equations $parameters 1e-6 0.75 0.9 0.0} message]
    lassign [mistyrail::paper_equations $parameters 1e-6 0.7501 0.9 0.0] eq3 eq5
    list $failed [string match "*duty 0.7500 is not above Vout / Vg = 0.7500" $message] \
        [expr {$eq5 > 0}]
} -result {1 1 1}

# Inputs

test duties-read {the comparator table gives every corner its grid} -body {
    set duties [mistyrail::read_duties [file join $cases loop_duties.csv] $limits]
    list [llength [dict get $duties ss_hot]] [lindex [dict get $duties ss_hot] 0 0] \
        [lindex [dict get $duties ss_hot] 0 1]
} -result {6 0.75 1.0}

test duties-rails-read {a table of each rail at its own clock gives each supply one clock} -body {
    set duties [mistyrail::read_duties [file join $cases loop_duties_rails.csv] $limits]
    lmap entry [dict get $duties ss_hot] {lrange $entry 0 1}
} -result {{0.75 1.1119} {0.9 1.4995} {1.0 1.7627}}

test duties-rails-at-clock {at a rail's own clock the charge duty is the measured one plus the skew} -body {
    # ss_hot at 0.9 V and 1.4995 MHz: 0.832 + 3.292 ns / 666.89 ns
    set duties [mistyrail::read_duties [file join $cases loop_duties_rails.csv] $limits]
    set table [mistyrail::duty_table $duties ss_hot 1.4995 1.2]
    format %.4f [mistyrail::duty_at $table charge 0.9 1.2]
} -result 0.8369

test duties-rails-other-supply {a corner measured at other supplies than the first fails} -body {
    set text [viewFile loop_duties_rails.csv $cases]
    set path [makeFile [string map {ss_hot,v100_1.7627mhz ss_hot,v095_1.7627mhz} $text] other.csv]
    mistyrail::read_duties $path $limits
} -returnCodes error -match glob -result "*measures ss_hot at other supplies than the first corner"

test duties-rails-one-supply {a table of one supply fails} -body {
    set lines [split [string trim [viewFile loop_duties_rails.csv $cases]] \n]
    set kept [lrange $lines 0 1]
    foreach line [lrange $lines 2 end] {
        if {[string match *,v075_* $line]} {
            lappend kept $line
        }
    }
    mistyrail::read_duties [makeFile [join $kept \n] one.csv] $limits
} -returnCodes error -match glob -result "*needs two supplies or more"

test duties-missing {a missing comparator file fails} -body {
    mistyrail::read_duties [file join $cases no_such_duties.csv] $limits
} -returnCodes error -match glob -result "*comparator file*no_such_duties.csv is missing or unreadable"

test duties-garbled {a garbled duty fails with its line} -body {
    mistyrail::read_duties [file join $cases loop_duties_garbled.csv] $limits
} -returnCodes error -match glob -result "*loop_duties_garbled.csv line 10: charge_duty is not a number: 0.8x3"

test duties-out-of-range {a duty of 1 or more fails} -body {
    set path [makeFile [string map {tt_cold,v075_1mhz,0.691 tt_cold,v075_1mhz,1.000} \
        [string trim [read [set channel [open [file join $cases loop_duties.csv]]]]]] whole.csv]
    close $channel
    mistyrail::read_duties $path $limits
} -returnCodes error -match glob -result "*charge_duty must lie between 0 and 1, not 1.000"

test duties-just-below-one {a duty just below 1 is read} -body {
    set path [makeFile [string map {tt_cold,v075_1mhz,0.691 tt_cold,v075_1mhz,0.999} \
        [string trim [read [set channel [open [file join $cases loop_duties.csv]]]]]] nearly.csv]
    close $channel
    lindex [dict get [mistyrail::read_duties $path $limits] tt_cold] 0 2
} -result 0.999

test duties-missing-corner {a table without a corner fails} -body {
    set channel [open [file join $cases loop_duties.csv]]
    set lines [lsearch -all -inline -not [split [string trim [read $channel]] \n] ff_hot,*]
    close $channel
    mistyrail::read_duties [makeFile [join $lines \n] no_ff_hot.csv] $limits
} -returnCodes error -match glob -result "*has no rows for the corner ff_hot"

test dead-times-garbled {a dead time that is not a number fails} -body {
    set path [makeFile [string map {tt_hot,1mhz,0.374 tt_hot,1mhz,0.3z4} \
        [string trim [read [set channel [open [file join $cases loop_dead_times.csv]]]]]] dead.csv]
    close $channel
    mistyrail::read_dead_times $path $limits
} -returnCodes error -match glob -result "*off_to_on_ns is not a number: 0.3z4"

test dead-times-just-past {a dead time just past 50 ns fails, and 50 ns is read} -body {
    set text [string trim [read [set channel [open [file join $cases loop_dead_times.csv]]]]]
    close $channel
    set failed [catch {mistyrail::read_dead_times [makeFile [string map {tt_hot,1mhz,0.374 tt_hot,1mhz,50.1} \
        $text] long.csv] $limits} message]
    set read [mistyrail::read_dead_times [makeFile [string map {tt_hot,1mhz,0.374 tt_hot,1mhz,50} \
        $text] edge.csv] $limits]
    list $failed [string match "*off_to_on_ns must lie between 0 and 50 ns, not 50.1" $message] \
        [lindex [dict get $read tt_hot] 0 1]
} -result {1 1 50}

test switches-missing {a missing switch file fails} -body {
    mistyrail::read_switches [file join $cases no_such_switches.csv] $limits
} -returnCodes error -match glob -result "*switch file*no_such_switches.csv is missing or unreadable"

test switches-garbled {a resistance that is not positive fails} -body {
    set path [makeFile [string map {,1.54302, ,-1.54302,} \
        [string trim [read [set channel [open [file join $cases loop_switches.csv]]]]]] switches.csv]
    close $channel
    mistyrail::read_switches $path $limits
} -returnCodes error -match glob -result "*rp_ohm must be a positive number, not -1.54302"

test pulses-missing {a sizing file without a pulse count fails} -body {
    set mistyrail::options(sizing) [makeFile "set dl_l 3.01\n" no_pulses.tcl]
    mistyrail::pulse_count [mistyrail::read_sizing $mistyrail::options(sizing)]
} -returnCodes error -match glob -result "*no_pulses.tcl does not set pulses_per_period"

test interpolate-between-and-beyond {values between points are read linearly and held beyond} -body {
    lmap x {0.5 0.75 0.8 0.95 1.2} {format %.3f [mistyrail::interpolate {{0.75 1.0} {0.9 2.5} {1.0 4.0}} $x]}
} -result {1.000 1.000 1.500 3.250 4.000}

test duty-table-skew {the PMOS duty adds the skew over the period to the comparator's} -body {
    # 0.829 + 2.64 ns / 1000 ns at 0.9 V, 1 MHz, tt_cold
    set duties [mistyrail::read_duties [file join $cases loop_duties.csv] $limits]
    set table [mistyrail::duty_table $duties tt_cold 1.0 1.2]
    format %.5f [mistyrail::duty_at $table charge 0.9 1.2]
} -result 0.83164

# Sensor's set point

test line-setpoint-unscaled {with the fit's own arrivals the sensor's set point is the fitted one} -body {
    # 20 stages at K 2 ns V, Vth 0.3 V: 200 ns at 0.9 V, plus 1.2 ns
    set mhz [expr {1000.0 / (2 * 201.2)}]
    format %.6f [mistyrail::line_setpoint 2.0 0.3 {{0.75 1.0} {1.0 1.0}} {{0.75 1.2} {1.0 1.2}} $mhz 0.45 1.2]
} -result 0.900000

test line-setpoint-slower {a sensor 5% slower than the fit sets the point higher} -body {
    set mhz [expr {1000.0 / (2 * 201.2)}]
    set point [mistyrail::line_setpoint 2.0 0.3 {{0.75 1.05} {1.0 1.05}} {{0.75 1.2} {1.0 1.2}} $mhz 0.45 1.2]
    list [expr {$point > 0.9}] [expr {$point < 0.95}]
} -result {1 1}

test line-setpoint-outside {a clock whose half period the range cannot reach fails} -body {
    mistyrail::line_setpoint 2.0 0.3 {{0.75 1.0} {1.0 1.0}} {{0.75 1.2} {1.0 1.2}} 20.0 0.45 1.2
} -returnCodes error -match glob -result "*decision delay at 20.0000 MHz is not half the period*"

test line-scales-read {the scales give the measured arrival over the fitted 20 stages} -body {
    global cases limits
    set model [mistyrail::read_fit [file join $cases fit_design.csv] $limits]
    set scales [mistyrail::read_line_scales [file join $cases overhead_design.csv] $limits $model]
    lassign [dict get $model tt_cold rise] k vth
    set hand [expr {263.1 / [mistyrail::model_delay $k $vth 0.75 20]}]
    expr {abs([lindex [dict get $scales tt_cold] 0 1] - $hand) < 1e-9}
} -result 1

test line-scales-just-past {an arrival 1.26 of the fit fails and 1.24 is read} -body {
    global cases limits
    set model [mistyrail::read_fit [file join $cases fit_design.csv] $limits]
    lassign [dict get $model tt_cold rise] k vth
    set fitted [mistyrail::model_delay $k $vth 0.75 20]
    set text [string trim [read [set channel [open [file join $cases overhead_design.csv]]]]]
    close $channel
    set results {}
    foreach ratio {1.26 1.24} {
        set tap [format %.4f [expr {$ratio * $fitted}]]
        set path [makeFile [string map [list tt_cold,0.75,263.1, tt_cold,0.75,$tap,] $text] ratio$ratio.csv]
        lappend results [catch {mistyrail::read_line_scales $path $limits $model}]
    }
    set results
} -result {1 0}

test line-scales-far {an arrival far from the fit fails} -body {
    global cases limits
    set model [mistyrail::read_fit [file join $cases fit_design.csv] $limits]
    set path [makeFile [string map {tt_cold,0.75,263.1,269.0,6.1 tt_cold,0.75,363.1,369.0,6.1} \
        [string trim [read [set channel [open [file join $cases overhead_design.csv]]]]]] far.csv]
    close $channel
    mistyrail::read_line_scales $path $limits $model
} -returnCodes error -match glob -result "*arrival 363.1 ns is * of the fitted delay, beyond 0.8 to 1.25"

# Limits of the model's inputs

test parameters-charge-at-balance {a charge duty at or below Vout / Vg fails} -body {
    set inputs [design_inputs]
    set duties [dict get $inputs duties]
    dict set duties tt_hot [lmap entry [dict get $duties tt_hot] {
        lset entry 2 [expr {[lindex $entry 0] / 1.2 - 0.02}]
    }]
    dict set inputs duties $duties
    mistyrail::loop_parameters $inputs tt_hot 1.6848 10
} -returnCodes error -match glob -result "*charge duty * of tt_hot at 1.6848 MHz is not above Vout / Vg*"

test parameters-discharge-at-balance {a discharge duty at or above Vout / Vg fails} -body {
    set inputs [design_inputs]
    set duties [dict get $inputs duties]
    dict set duties tt_hot [lmap entry [dict get $duties tt_hot] {
        lset entry 3 [expr {[lindex $entry 0] / 1.2 + 0.02}]
    }]
    dict set inputs duties $duties
    mistyrail::loop_parameters $inputs tt_hot 1.6848 10
} -returnCodes error -match glob -result "*discharge duty * of tt_hot at 1.6848 MHz is not below Vout / Vg*"

test parameters-unregulated-clock {a clock that the corner cannot regulate fails} -body {
    mistyrail::loop_parameters [design_inputs] ss_hot 4.0 10
} -returnCodes error -match glob -result "*ss_hot is saturated at 4.0 MHz*"

test parameters-unknown-mode {a mode that the pins cannot select fails} -body {
    mistyrail::loop_parameters [design_inputs] tt_hot 1.6848 10 fast
} -returnCodes error -match glob -result "*mode fast is not adaptive, always or bang"

# Mode logic

test selection-modes {the samples, the soft flop and the pins choose the pulse} -body {
    list [mistyrail::selection adaptive {0 0 0 0 0} 0] [mistyrail::selection adaptive {1 1 1 0 0} 1] \
        [mistyrail::selection adaptive {1 1 1 0 0} 0] [mistyrail::selection adaptive {1 1 1 1 0} 0] \
        [mistyrail::selection adaptive {1 1 1 1 1} 0] [mistyrail::selection adaptive {1 0 0 0 0} 0] \
        [mistyrail::selection always {1 1 1 1 1} 0] [mistyrail::selection bang {1 1 1 1 0} 0]
} -result {soft soft charge discharge off on discharge off}

# Worst corner

test worst-both-orders {the largest magnitude wins in either order} -body {
    list [mistyrail::worst_orbit {{a 1.0} {b -2.0}} 1] [mistyrail::worst_orbit {{b -2.0} {a 1.0}} 1]
} -result {{b -2.0} {b -2.0}}

test worst-garbled {a figure that is not a number fails} -body {
    mistyrail::worst_orbit {{a 1.0} {b x}} 1
} -returnCodes error -match glob -result "*orbit b has no number at 1: x"

test worst-none {no rows fail} -body {
    mistyrail::worst_orbit {} 1
} -returnCodes error -match glob -result "*no orbit to pick the worst of"

# Orbits

test period-charge-rise {one lossless charge period raises the current by the hand figure} -body {
    # Without resistance or dead time the period adds (1.2 D - 0.9) T / L,
    # less the capacitor's rise of about 0.4 mV on average
    set parameters [mistyrail::loop_parameters [design_inputs] tt_hot 1.6848 10]
    set parameters [dict merge $parameters {rp 0.0 rn 0.0 dcr 0.0 esr 0.0 on_to_off 0.0 off_to_on 0.0}]
    set run [mistyrail::loop_start $parameters 0.01 0.9 {1 1 1 0 0} 0 0]
    set record [mistyrail::loop_period $parameters run]
    set duty [mistyrail::selection_duty $parameters charge 0.9]
    set hand [expr {(1.2 * $duty - 0.9) * [dict get $parameters period] / 4.7e-6}]
    set rise [expr {[dict get $run current] - 0.01}]
    list [dict get $record first] [expr {abs($rise / $hand - 1.0) < 0.01}]
} -result {charge 1}

test orbit-design {the design orbit at tt_hot settles near its set point with a few mV of ripple} -body {
    set parameters [mistyrail::loop_parameters [design_inputs] tt_hot 1.6848 10]
    set figures [mistyrail::orbit $parameters]
    list [dict get $figures settled] \
        [expr {abs([dict get $figures mean] - [dict get $parameters setpoint]) < 0.002}] \
        [expr {[dict get $figures ripple] > 0.002 && [dict get $figures ripple] < 0.015}] \
        [expr {[dict get $figures cycles] >= 10}]
} -result {1 1 1 1}

test orbit-lead-onset {the lead state's period charges into the onset} -body {
    set parameters [mistyrail::loop_parameters [design_inputs] tt_hot 1.6848 10]
    set figures [mistyrail::orbit $parameters]
    lassign [dict get $figures lead] capacitor current
    set run [mistyrail::loop_start $parameters $current $capacitor {1 1 1 0 0} 0 0]
    mistyrail::loop_period $parameters run
    lassign [dict get $figures onset] onset_capacitor onset_current
    list [lindex [dict get $run taps] 3] \
        [expr {abs([dict get $run capacitor] - $onset_capacitor) < 1e-4}]
} -result {1 1}

test soft-path-start {an empty first sample runs the soft path and sets the soft flop, which a sample past tap 18 clears at the next middle} -body {
    set parameters [mistyrail::loop_parameters [design_inputs] tt_hot 1.6848 10]
    set run [mistyrail::loop_start $parameters 0.01 0.9 {0 0 0 0 0} 0 0]
    set first [mistyrail::loop_period $parameters run]
    set after_first [dict get $run soft]
    dict set run taps {1 1 1 1 0}
    set second [mistyrail::loop_period $parameters run]
    list [dict get $first first] [dict get $first second] $after_first \
        [dict get $second first] [dict get $second second] [dict get $run soft]
} -result {soft soft 1 soft discharge 0}

test soft-path-held {the soft flop holds the soft path while the samples miss tap 18} -body {
    set parameters [mistyrail::loop_parameters [design_inputs] tt_hot 1.6848 10]
    set run [mistyrail::loop_start $parameters 0.01 0.9 {1 0 0 0 0} 1 0]
    set record [mistyrail::loop_period $parameters run]
    list [dict get $record first] [dict get $record second] [dict get $run soft]
} -result {soft soft 1}

test dead-times-repeated {a clock given twice for a corner fails} -body {
    set text [string trim [read [set channel [open [file join $cases loop_dead_times.csv]]]]]
    close $channel
    mistyrail::read_dead_times [makeFile "$text\ntt_hot,1mhz,9.0,1.477,0.302,1.417" repeat.csv] $limits
} -returnCodes error -match glob -result "*repeats tt_hot at 1.0 MHz"

test onsets-found {an onset follows a charge sample with a discharge one} -body {
    set records [lmap taps {{1 1 1 0 0} {1 1 1 1 0} {1 1 1 1 0} {1 1 1 0 0} {1 1 1 1 0}} {
        dict create taps $taps
    }]
    mistyrail::onset_indices $records
} -result {1 4}

# Command line

test predict-orbits {predict writes the orbit of every corner, rail and load} -body {
    set build [makeDirectory orbits]
    lassign [run_tool predict --fit [file join $cases fit_design.csv] \
        --overhead [file join $cases overhead_design.csv] \
        --duties [file join $cases loop_duties.csv] --dead-times [file join $cases loop_dead_times.csv] \
        --switches [file join $cases loop_switches.csv] --sizing [file join $root tool sizing.tcl] \
        --corner ss_hot --build $build] status output
    set channel [open [file join $build predict orbit.csv] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [llength $lines] [string match "*largest ripple*" $output]
} -result {0 11 1}

test predict-missing-duties {predict fails on a missing comparator file before any work} -body {
    run_tool predict --fit [file join $cases fit_design.csv] \
        --overhead [file join $cases overhead_design.csv] \
        --duties [file join $cases no_such_duties.csv] --dead-times [file join $cases loop_dead_times.csv] \
        --switches [file join $cases loop_switches.csv] --build [makeDirectory no_duties]
} -match glob -result {1 *no_such_duties.csv is missing or unreadable*}

test predict-missing-fit {predict fails on a missing fit file} -body {
    run_tool predict --fit [file join $cases no_such_fit.csv] \
        --overhead [file join $cases overhead_design.csv] --build [makeDirectory no_fit]
} -match glob -result {1 *no_such_fit.csv is missing or unreadable*}

test predict-garbled-fit {predict fails on a garbled fit file} -body {
    run_tool predict --fit [file join $cases fit_garbled.csv] \
        --overhead [file join $cases overhead_design.csv] --build [makeDirectory garbled_fit]
} -match glob -result {1 *fit_garbled.csv*}

test predict-nokit {predict refuses a kit that is not on this machine} -body {
    run_tool predict --kit nokit --build [makeDirectory nokit]
} -match glob -result {1 *nokit*}

test predict-clocks {predict runs at the clocks of another prediction} -body {
    set build [makeDirectory clocks]
    set clocks [makeFile "corner,f_075_mhz,f_090_mhz,f_100_mhz\ntt_cold,1.7,2.5,3.0\ntt_hot,1.3,1.7,1.9\nss_cold,1.4,2.2,2.8\nss_hot,1.1,1.5,1.76\nff_cold,2.0,2.8,3.3\nff_hot,1.5,1.9,2.1" clocks.csv]
    lassign [run_tool predict --fit [file join $cases fit_design.csv] \
        --overhead [file join $cases overhead_design.csv] \
        --duties [file join $cases loop_duties.csv] --dead-times [file join $cases loop_dead_times.csv] \
        --switches [file join $cases loop_switches.csv] --sizing [file join $root tool sizing.tcl] \
        --corner ss_hot --clocks $clocks --build $build] status output
    set channel [open [file join $build predict predict.csv] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [lrange [split [lindex $lines 1] ,] 0 3]
} -result {0 {ss_hot 1.1 1.5 1.76}}

test predict-clocks-garbled {a garbled clock fails} -body {
    set clocks [makeFile "corner,f_075_mhz,f_090_mhz,f_100_mhz\ntt_cold,1.7,2.5x,3.0" bad_clocks.csv]
    mistyrail::read_clocks $clocks $limits {0.75 0.9 1.0}
} -returnCodes error -match glob -result "*f_090_mhz must be a positive number, not 2.5x"

cleanupTests
