# Tests of the start-up runner's own figures
#
# No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root bench startup.tcl]

# Build waveforms of 30 us in steps of 0.1 us from an output function
proc start_waves {body} {
    set times {}
    set out {}
    for {set index 0} {$index <= 300} {incr index} {
        set time [expr {$index * 1e-7}]
        lappend times $time
        lappend out [apply [list time $body] $time]
    }
    return [dict create time $times v(out) $out \
        v(il) [lmap value $out {expr {$value * 0.1}}] \
        v(lx) [lmap value $out {expr {$value * 2.0 - 0.5}}]]
}

# Steady output

test steady-too-short {a run shorter than the hold span goes on} -body {
    set waves [start_waves {expr {0.87}}]
    startup::steady 0.018 [converter::slice $waves 0.0 15e-6]
} -result {}

test steady-flat {a flat output is steady at its mean} -body {
    format %.4f [startup::steady 0.018 [start_waves {expr {0.87}}]]
} -result 0.8700

test steady-drift-inside {halves 1.9 mV apart are steady} -body {
    set waves [start_waves {expr {$time < 20e-6 ? 0.87 : 0.8719}}]
    expr {[startup::steady 0.018 $waves] ne ""}
} -result 1

test steady-drift-outside {halves 2.1 mV apart go on} -body {
    startup::steady 0.018 [start_waves {expr {$time < 20e-6 ? 0.87 : 0.8721}}]
} -result {}

test steady-falling-drift {a fall of 2.1 mV between the halves goes on as a rise does} -body {
    startup::steady 0.018 [start_waves {expr {$time < 20e-6 ? 0.8721 : 0.87}}]
} -result {}

test steady-peak-inside {a peak 17.9 mV above the mean stays in a band of 18 mV} -body {
    set waves [start_waves {expr {abs($time - 25e-6) < 1e-9 ? 0.8879 : 0.87}}]
    expr {[startup::steady 0.018 $waves] ne ""}
} -result 1

test steady-peak-outside {a peak 18.1 mV above the mean leaves a band of 18 mV} -body {
    startup::steady 0.018 [start_waves {expr {abs($time - 25e-6) < 1e-9 ? 0.8881 : 0.87}}]
} -result {}

test steady-dip-outside {a dip 18.1 mV below the mean leaves a band of 18 mV} -body {
    startup::steady 0.018 [start_waves {expr {abs($time - 25e-6) < 1e-9 ? 0.8519 : 0.87}}]
} -result {}

test steady-no-output {waveforms without the output fail} -body {
    startup::steady 0.018 [dict remove [start_waves {expr {0.87}}] v(out)]
} -returnCodes error -match glob -result {*v(out)*}

test steady-garbled {a garbled output value fails} -body {
    set waves [start_waves {expr {0.87}}]
    dict set waves v(out) [lreplace [dict get $waves v(out)] 250 250 0.8x7]
    startup::steady 0.018 $waves
} -returnCodes error -match glob -result {*non-numeric*}

test steady-as-rule {the runner's end rule calls the steady test with the waveforms} -body {
    set settings [dict create until [list startup::steady 0.018]]
    list [converter::ended $settings [start_waves {expr {0.87}}]] \
        [converter::ended $settings [start_waves {expr {0.03 * $time / 1e-6}}]] \
        [converter::ended {} [start_waves {expr {0.87}}]]
} -result {1 0 0}

# Start-up figures

test figures-settled {a ramp to 0.87 V settles where it enters the band about 0.87 V, at 5.0 us} -body {
    set waves [start_waves {expr {$time < 5.05e-6 ? 0.87 * $time / 5.05e-6 : 0.87}}]
    set figures [startup::figures $waves 0.9 0.02]
    list [dict get $figures state] [format %.1f [dict get $figures settle_us]] \
        [format %.4f [dict get $figures final_v]] [format %.1f [dict get $figures peak_ma]] \
        [format %.2f [dict get $figures lx_min_v]] [format %.1f [dict get $figures end_us]]
} -result {settled 5.0 0.8700 87.0 -0.50 30.0}

test figures-setpoint-inside {a steady output 29.9 mV below the prediction is the set point} -body {
    dict get [startup::figures [start_waves {expr {0.8701}}] 0.9 0.02] state
} -result settled

test figures-setpoint-below {a steady output 30.1 mV below the prediction is elsewhere} -body {
    dict get [startup::figures [start_waves {expr {0.8699}}] 0.9 0.02] state
} -result elsewhere

test figures-setpoint-above {a steady output 30.1 mV above the prediction is elsewhere} -body {
    dict get [startup::figures [start_waves {expr {0.9301}}] 0.9 0.02] state
} -result elsewhere

test figures-near-zero {an output that falls back to 5 mV is steady there, and elsewhere} -body {
    set waves [start_waves {expr {$time < 4.95e-6 ? 0.04 : 0.005}}]
    set figures [startup::figures $waves 0.9 0.02]
    list [dict get $figures state] [format %.4f [dict get $figures final_v]] \
        [format %.1f [dict get $figures settle_us]]
} -result {elsewhere 0.0050 5.0}

test figures-stall {a steady output at 0.3 V is elsewhere with its settling time} -body {
    set waves [start_waves {expr {$time < 2e-6 ? 0.3 * $time / 2e-6 : 0.3}}]
    set figures [startup::figures $waves 0.9 0.02]
    list [dict get $figures state] [format %.4f [dict get $figures final_v]]
} -result {elsewhere 0.3000}

test figures-running {a rising output has no final mean and no settling time} -body {
    set figures [startup::figures [start_waves {expr {0.03 * $time / 1e-6}}] 0.9 0.02]
    list [dict get $figures state] [dict get $figures final_v] [dict get $figures settle_us]
} -result {running {} {}}

# Command line

test options-no-kit {a corner of a kit that is not here fails} -body {
    startup::options {--corner nokit --mode adaptive --stop 40}
} -returnCodes error -match glob -result {*--corner takes one of*}

test options-mode {an unknown mode fails} -body {
    startup::options {--corner tt_cold --mode fast --stop 40}
} -returnCodes error -match glob -result {*--mode takes bang, always or adaptive*}

test options-stop {a stop of zero fails} -body {
    startup::options {--corner tt_cold --mode bang --stop 0}
} -returnCodes error -match glob -result {*--stop needs a positive number*}

test options-read {a whole command line is read} -body {
    set options [startup::options {--corner ss_hot --mode always --stop 120 --reuse}]
    list [dict get $options stop] [dict get $options reuse]
} -result {120 1}

cleanupTests
