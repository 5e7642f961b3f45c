# Tests of the closed-loop bench's own arithmetic
#
# No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root bench converter.tcl]

set cases [file join $root tests cases]

# Build waveforms with constant supplies over one microsecond
proc constant_waves {out_levels} {
    set count [llength $out_levels]
    set times [lmap index [lsearch -all $out_levels *] {expr {$index * 1e-6 / ($count - 1)}}]
    set repeat [list apply {{count value} {lrepeat $count $value}}]
    return [dict create \
        time $times \
        v(out) $out_levels \
        v(esr) [{*}$repeat $count 0.9] \
        i(l1) [lmap index [lsearch -all $out_levels *] {expr {0.01 + 0.01 * $index / ($count - 1)}}] \
        v(lx) [lmap index [lsearch -all $out_levels *] {expr {$index % 2 ? 1.25 : -0.05}}] \
        i(vvg) [{*}$repeat $count -0.01] \
        i(vvdd) [{*}$repeat $count -50e-6] \
        i(vvdrv) [{*}$repeat $count -0.001] \
        i(vsense_meter) [{*}$repeat $count 10e-6] \
        i(vload_meter) [{*}$repeat $count 0.012]]
}

# Prediction

test prediction-read {the frequencies and outputs of a corner are read by column} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] ss_hot]
    list [dict get $prediction f_090_mhz] [dict get $prediction vout_075_v]
} -result {1.4995 0.7500}

test prediction-missing {a missing prediction file fails} -body {
    converter::prediction [file join $cases no_such_predict.csv] tt_hot
} -returnCodes error -match glob -result "*no_such_predict.csv is missing or unreadable"

test prediction-garbled {a garbled frequency fails} -body {
    converter::prediction [file join $cases converter_predict_garbled.csv] tt_hot
} -returnCodes error -match glob -result "*gives a garbled f_090_mhz for tt_hot: 1.6x48"

test prediction-no-output {a prediction without the output columns fails} -body {
    converter::prediction [file join $cases predict_two_corners.csv] tt_hot
} -returnCodes error -match glob -result "*has no vout_075_v column*"

test prediction-no-corner {a corner that the prediction lacks fails} -body {
    converter::prediction [file join $cases converter_predict.csv] ff_cold
} -returnCodes error -match glob -result "*has no prediction for the corner ff_cold"

# Time line and load

test timeline-whole-periods {windows start on falling edges, a whole number of periods in} -body {
    converter::timeline {name step settle 2 load {2 20 2} window {3 8 8}} 500.0
} -result {{2002.0 5502.0 14002.0} 22002.0}

test timeline-mismatch {a window list that does not match the loads fails} -body {
    converter::timeline {name step settle 2 load {2 20} window {3 8 8}} 500.0
} -returnCodes error -match glob -result "*needs one window for each load"

test load-steps {the load steps in 10 ns at each later window edge} -body {
    converter::load_pwl {2 20 2} {2002.0 5502.0 14002.0}
} -result {0 2m 5502.000n 2m 5512.000n 20m 14002.000n 20m 14012.000n 2m}

test deck-fields {the deck sets every field, with the ramp at four times the clock} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    lassign [converter::deck {* models} {* cells} \
        {name regulate rail 0.9 load 10 settle 2 window 8} $prediction 1.2 5 waves.txt] \
        text period
    list [format %.2f $period] [regexp {PULSE\(0 1.09091 2n 147.3846n 1n 1p 148.3856n\)} $text] \
        [regexp {l1 lx inductor_dcr 4.7u ic=10m} $text] [regexp {tran 5n 10376.2n uic} $text]
} -result {593.54 1 1 1}

test deck-start-scale {a start scale multiplies the inductor's starting current} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set text [lindex [converter::deck {* models} {* cells} \
        {name regulate rail 0.9 load 10 settle 2 window 8 start_scale 2} $prediction 1.2 5 waves.txt] 0]
    regexp {ic=20m} $text
} -result 1

# Waveforms

test waves-garbled {a garbled number in the waveforms fails with its line} -body {
    converter::read_waves [file join $cases converter_waves_garbled.txt] {v(out) i(l1)}
} -returnCodes error -match glob -result "*line 3: v(out) is not a number: 9.0x0000e-01"

test waves-short {a line with a missing field fails} -body {
    converter::read_waves [file join $cases converter_waves_short.txt] {v(out) i(l1)}
} -returnCodes error -match glob -result "*line 3 has 2 fields, not 3"

test waves-missing-column {a vector that wrdata did not write fails} -body {
    converter::read_waves [file join $cases converter_waves_short.txt] {v(out) v(lx)}
} -returnCodes error -match glob -result "*has no v(lx) column"

test slice-ends {a window's ends are interpolated} -body {
    set part [converter::slice {time {0 1 2} v(out) {0 10 20}} 0.5 1.5]
    list [dict get $part time] [dict get $part v(out)]
} -result {{0.5 1 1.5} {5.0 10 15.0}}

test window-ends-clamped {the last window ends at the last time point when the stop lies past it} -body {
    list [converter::window_ends {2002.0 5502.0} 15005.35 {0 15005.3e-9}] \
        [converter::window_ends {2002.0 5502.0} 15005.35 {0 15006e-9}]
} -result {{5502.0 15005.3} {5502.0 15005.35}}

# Decisions and limit cycles

test decisions-sampled {decisions are read a quarter period after each falling edge} -body {
    set waves [dict create time {0 600e-9 601e-9 2e-6} v(xdut.passed20) {0 0 1.2 1.2}]
    lmap {edge decision} [converter::decisions $waves 500.0 1.2] {set decision}
} -result {0 1 1 1}

test decisions-undecided {a decision level between the rails fails} -body {
    set waves [dict create time {0 2e-6} v(xdut.passed20) {0.6 0.6}]
    converter::decisions $waves 500.0 1.2
} -returnCodes error -match glob -result "*undecided"

test cycles-first-last {the window runs from the first to the last cycle start} -body {
    converter::cycle_window {0 1 1 1 2 0 3 1 4 0 5 0 6 1 7 0} 0 10
} -result {3 6 1}

test cycles-from-start {cycle starts before the window's start are skipped} -body {
    converter::cycle_window {0 0 1 1 2 0 3 1 4 0 5 0 6 1 7 0} 2 10
} -result {3 6 1}

test cycles-two {two whole cycles are counted} -body {
    converter::cycle_window {0 0 1 1 2 0 3 1 4 0 5 0 6 1 7 0} 0 10
} -result {1 6 2}

test cycles-none {a run with fewer than two cycle starts fails} -body {
    converter::cycle_window {0 0 1 0 2 0 3 1 4 1 5 1} 0 10
} -returnCodes error -match glob -result "*no whole limit cycle between*1 cycle starts"

# Window figures

test efficiency-hand {efficiency balances the rise of stored energy, as by hand} -body {
    # 10.8 mW out of 13.26 mW in over 1 us, less 0.705 nJ into the inductor
    set figures [converter::window_figures [constant_waves {0.9 0.9 0.9}] 1.2]
    list [format %.3f [dict get $figures efficiency_pct]] [format %.3f [dict get $figures controller_power_uw]] \
        [format %.4f [dict get $figures stored_uj]]
} -result {86.022 69.000 0.0007}

test ripple-orders {ripple is the range whichever extreme comes first} -body {
    set up [converter::window_figures [constant_waves {0.9 0.905 0.899}] 1.2]
    set down [converter::window_figures [constant_waves {0.9 0.899 0.905}] 1.2]
    list [format %.3f [dict get $up ripple_mv]] [format %.3f [dict get $down ripple_mv]]
} -result {6.000 6.000}

test lx-extremes {the switch node's highest and lowest levels are kept} -body {
    set figures [converter::window_figures [constant_waves {0.9 0.9 0.9 0.9}] 1.2]
    list [dict get $figures lx_max_v] [dict get $figures lx_min_v]
} -result {1.25 -0.05}

# Recovery

test recovery-inside {an output that stays inside the band recovers in zero time} -body {
    converter::recovery {0 1e-6 2e-6 3e-6} {0.9 0.8820100 0.9179900 0.9} 1e-6 0.9 0.02
} -result 0.0

test recovery-droop {a droop just past the band counts until the next point inside} -body {
    format %.3f [converter::recovery {0 1e-6 2e-6 3e-6 4e-6} {0.9 0.9 0.8819900 0.89 0.9} 1e-6 0.9 0.02]
} -result 2.000

test recovery-overshoot {an overshoot just past the band counts the same way} -body {
    format %.3f [converter::recovery {0 1e-6 2e-6 3e-6 4e-6} {0.9 0.9 0.9180100 0.91 0.9} 1e-6 0.9 0.02]
} -result 2.000

test recovery-last-exit {the last exit decides, whichever side comes first} -body {
    list [converter::recovery {0 1e-6 2e-6 3e-6 4e-6} {0.9 0.88 0.9 0.92 0.9} 0 0.9 0.02] \
        [converter::recovery {0 1e-6 2e-6 3e-6 4e-6} {0.9 0.92 0.9 0.88 0.9} 0 0.9 0.02]
} -result {4.0 4.0}

test recovery-never {an output still outside at the end fails} -body {
    converter::recovery {0 1e-6 2e-6} {0.9 0.88 0.87} 0 0.9 0.02
} -returnCodes error -match glob -result "*still outside the 2% band*"

# Retries

test retries-chain {each retry applies to the deck that the one before it left} -body {
    set text "tran 5n 10000n uic"
    foreach change [converter::retry_changes 5] {
        set text [bench::retry_deck $text $change]
    }
    set text
} -result {tran 3.5n 10000n uic}

# Options

test options-unknown-bench {an unknown bench fails} -body {
    converter::options {ripple}
} -returnCodes error -match glob -result "*unknown bench ripple*"

test options-garbled-step {a garbled step fails} -body {
    converter::options {regulate --step 5x}
} -returnCodes error -match glob -result "*--step needs a positive number, not '5x'*"

test options-step {a step cap is read} -body {
    dict get [converter::options {regulate --step 0.1}] step
} -result 0.1

test main-outside-signoff {the runner fails outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {converter::main regulate} message]
    array set ::env $saved
    list $status $message
} -match glob -result {1 *SIGNOFF_DIR is not set*}

cleanupTests
