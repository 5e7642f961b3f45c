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
        v(il) [lmap index [lsearch -all $out_levels *] {expr {0.01 + 0.01 * $index / ($count - 1)}}] \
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
    converter::load_points {2 20 2} {2002.0 5502.0 14002.0}
} -result {0 2 5502.0 2 5512.0 20 14002.0 20 14012.0 2}

# Sources cut into segments

test clock-corners {the clock starts high and falls at the first edge and each period after} -body {
    lrange [converter::clock_points 1.2 500.0 600.0] 0 13
} -result {0 1.2 2.0 1.2 2.2 0 252.0 0 252.2 1.2 502.0 1.2 502.2 0}

test clock-corners-low {a clock that starts low rises 0.5 ns in and still falls at the first edge} -body {
    lrange [converter::clock_points 1.2 500.0 600.0 1] 0 13
} -result {0 0 0.5 0 0.7 1.2 2.0 1.2 2.2 0 252.0 0 252.2 1.2}

test ramp-corners {the ramp rises from each falling edge to its top 1 ns before the next} -body {
    lrange [converter::ramp_points 1.0 500.0 1 600.0] 0 9
} -result {0 0 2.0 0 500.999 1.0 501.0 1.0 502.0 0}

test ramp-corners-pulses {four pulses a period reset the ramp four times} -body {
    set points [converter::ramp_points 1.0 500.0 4 600.0]
    lmap {time value} $points {expr {$value == 0 && $time > 1 ? $time : [continue]}}
} -result {2.0 127.0 252.0 377.0 502.0 627.0}

test point-value-between {a value between corners is interpolated, past the end held} -body {
    list [converter::point_value {0 0 10 1 20 1} 5] [converter::point_value {0 0 10 1} 30] \
        [converter::point_value {0 0 10 1} 0]
} -result {0.5 1 0}

test clip-segment {a cut starts at zero with its ends interpolated} -body {
    converter::clip {0 0 10 1 20 1 30 0} 5 25 m
} -result {0.000000n 0.5m 5.000000n 1m 15.000000n 1m 20.000000n 0.5m}

test clip-joins {two cuts meet at the same value, so segments join} -body {
    set points [converter::clock_points 1.2 593.54 2000.0]
    set first [converter::clip $points 0 1000.0]
    set second [converter::clip $points 1000.0 2000.0]
    list [lindex $first end] [lindex $second 1]
} -result {1.2 1.2}

test plan-edges {a plan places the windows on falling edges and runs past the stop} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set plan [converter::plan {name regulate rail 0.9 load 10 settle 2 window 8} $prediction 1.2 1]
    list [format %.2f [dict get $plan period]] [format %.1f [dict get $plan stop]] \
        [expr {[lindex [dict get $plan clock] end-1] > [dict get $plan stop]}]
} -result {593.54 10376.2 1}

test deck-fields {the deck sets every field from the prediction, the ramp at the clock} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set run {name regulate rail 0.9 load 10 settle 2 window 8 start {0.8975 0.0123}}
    set plan [converter::plan $run $prediction 1.2 1]
    set settings {vg 1.2 method gear reltol 1e-4 step 5 waves waves.txt}
    set text [converter::deck {* models} {* cells} $run $prediction $plan 0 5000.0 {} {} $settings]
    list [regexp {vramp ramp 0 PWL\(0.000000n 0 2.000000n 0 594.54\d+n 1.09091 } $text] \
        [regexp {gl1 lx inductor_dcr il 0 1\n} $text] [regexp {tran 5n 5000.000000n *\n} $text] \
        [regexp {vclk clk_ref 0 PWL\(0.000000n 0 0.500000n 0 0.700000n 1.2 2.000000n 1.2 } $text] \
        [regexp {reltol=1e-4} $text]
} -result {1 1 1 1 1}

test deck-orbit-start {the first segment holds the model's state in an operating point, the output with its ESR drop} -body {
    # 0.8975 V + 0.1 ohm x (12.3 - 10) mA = 0.89773 V
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set run {name regulate rail 0.9 load 10 settle 2 window 8 start {0.8975 0.0123}}
    set plan [converter::plan $run $prediction 1.2 1]
    set text [converter::deck {* models} {* cells} $run $prediction $plan 0 5000.0 {} {} \
        {vg 1.2 method gear reltol 1e-4 step 5 waves w.txt}]
    list [regexp {\.ic v\(out\)=0.89773 v\(esr\)=0.8975 v\(il\)=0.0123\n} $text] \
        [regexp {uic} [lsearch -inline -all -regexp [split $text \n] {^tran }]]
} -result {1 0}

test deck-no-start {a run without the model's start fails} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set run {name regulate rail 0.9 load 10 settle 2 window 8}
    set plan [converter::plan $run $prediction 1.2 1]
    converter::deck {* models} {* cells} $run $prediction $plan 0 5000.0 {} {} \
        {vg 1.2 method gear reltol 1e-4 step 5 waves w.txt}
} -returnCodes error -match glob -result "*run regulate has no start from the loop model"

test orbit-start-read {the start one period before an onset is read for a corner, rail and load} -body {
    converter::orbit_start [file join $cases orbit_design.csv] ss_hot 0.9 10 1
} -result {0.871974 0.002383}

test orbit-start-pulses {an orbit of another pulse count fails} -body {
    converter::orbit_start [file join $cases orbit_design.csv] ss_hot 0.9 10 2
} -returnCodes error -match glob -result "*holds orbits of 1 pulses a period, and the run takes 2"

test orbit-start-unsettled {an unsettled orbit still gives its start} -body {
    set text [string trim [read [set channel [open [file join $cases orbit_design.csv]]]]]
    close $channel
    set path [makeFile [string map {,4.001,1,0.914, ,4.001,0,0.914,} $text] unsettled.csv]
    converter::orbit_start $path ss_hot 0.9 10 1
} -result {0.871974 0.002383}

test orbit-cycle-read {the least cycle is read for a corner, rail and load} -body {
    converter::orbit_cycle [file join $cases orbit_design.csv] ss_hot 0.9 10
} -result 2.668

test orbit-cycle-no-row {a load that the orbit file lacks fails} -body {
    converter::orbit_cycle [file join $cases orbit_design.csv] ss_hot 0.9 20
} -returnCodes error -match glob -result "*has no orbit for ss_hot at 0.9 V and 20 mA"

test orbit-cycle-garbled {a garbled least cycle fails} -body {
    set text [string trim [read [set channel [open [file join $cases orbit_design.csv]]]]]
    close $channel
    set path [makeFile [regsub {(ss_hot,0.9,10,[^\n]*?,)2.668,} $text {\1x.xx,}] garbled_cycle.csv]
    converter::orbit_cycle $path ss_hot 0.9 10
} -returnCodes error -match glob -result "*gives a garbled orbit for ss_hot*"

test orbit-start-missing {a missing orbit file fails} -body {
    converter::orbit_start [file join $cases no_such_orbit.csv] ss_hot 0.9 10 1
} -returnCodes error -match glob -result "*no_such_orbit.csv is missing or unreadable"

test orbit-start-garbled {a garbled start fails} -body {
    converter::orbit_start [file join $cases orbit_garbled.csv] ss_hot 0.9 10 1
} -returnCodes error -match glob -result "*gives a garbled orbit for ss_hot*"

test orbit-start-no-row {a load that the orbit file lacks fails} -body {
    converter::orbit_start [file join $cases orbit_design.csv] ss_hot 0.9 20 1
} -returnCodes error -match glob -result "*has no orbit for ss_hot at 0.9 V and 20 mA"

test orbit-start-no-column {a file without the lead columns fails} -body {
    converter::orbit_start [file join $cases converter_predict.csv] ss_hot 0.9 10 1
} -returnCodes error -match glob -result "*has no rail_v column*"

test deck-start-scale {a start scale multiplies the inductor's starting current} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set run {name regulate rail 0.9 load 10 settle 2 window 8 start_scale 2 start {0.9 0.01}}
    set plan [converter::plan $run $prediction 1.2 1]
    set text [converter::deck {* models} {* cells} $run $prediction $plan 0 5000.0 {} {} \
        {vg 1.2 method gear reltol 1e-4 step 5 waves w.txt}]
    regexp {v\(il\)=0.02\n} $text
} -result 1

test deck-from-state {a later segment starts from an operating point held at every node and the inductor current} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set run {name regulate rail 0.9 load 10 settle 2 window 8}
    set plan [converter::plan $run $prediction 1.2 1]
    set state {time 5000.0 nodes {il -0.0123 out 0.8912 xdut.xsensor.a 1.2}}
    set text [converter::deck {* models} {* cells} $run $prediction $plan 5000.0 10376.2 $state \
        [converter::state_printing {il out xdut.xsensor.a}] {vg 1.2 method gear reltol 1e-4 step 5 waves w.txt}]
    list [regexp {\.ic v\(il\)=-0.0123\n\.ic v\(out\)=0.8912\n\.ic v\(xdut.xsensor.a\)=1.2\n} $text] \
        [regexp {print v\(xdut.xsensor.a\)\[last\]} $text] [regexp {tran 5n 5376.200000n *\n} $text] \
        [regexp {uic} [lsearch -inline -all -regexp [split $text \n] {^tran }]]
} -result {1 1 1 0}

test deck-from-zero {a start-up deck starts with uic and holds no node} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set run {name startup rail 0.9 load 10 settle 0 window 20 start_scale 0 from_zero 1}
    set plan [converter::plan $run $prediction 1.2 1]
    set text [converter::deck {* models} {* cells} $run $prediction $plan 0 5000.0 {} {} \
        {vg 1.2 method gear reltol 1e-4 step 5 waves w.txt}]
    list [regexp {tran 5n 5000.000000n uic\n} $text] [regexp -line {^\.ic } $text]
} -result {1 0}

test deck-listing {the node listing skips its operating point with uic and holds no node} -body {
    set prediction [converter::prediction [file join $cases converter_predict.csv] tt_hot]
    set run {name regulate rail 0.9 load 10 settle 2 window 8 start {0.8975 0.0123}}
    set plan [converter::plan $run $prediction 1.2 1]
    set text [converter::deck {* models} {* cells} $run $prediction $plan 0 0.01 {} display \
        {vg 1.2 method gear reltol 1e-4 step 0.001 waves w.txt listing 1}]
    list [regexp {tran 0.001n 0.010000n uic\n} $text] [regexp -line {^\.ic } $text] \
        [regexp -line {^display$} $text]
} -result {1 0 1}

# Segment state

test node-names {display's voltage vectors are kept, internal and branch ones left out} -body {
    converter::node_names "    out : voltage, real, 3 long\n    lx : voltage, real, 3 long\n    il : voltage, real, 3 long\n    vvg#branch : current, real, 3 long\n    xdut.m1#dbody : voltage, real, 3 long\n    xdut.a : voltage, real, 3 long"
} -result {out lx il xdut.a}

test node-names-empty {a listing without out fails} -body {
    converter::node_names "no listing here"
} -returnCodes error -match glob -result "*holds no out,*"

test node-names-no-inductor {a listing without the inductor's node il fails} -body {
    converter::node_names "    out : voltage, real, 3 long\n    lx : voltage, real, 3 long\n    xdut.a : voltage, real, 3 long"
} -returnCodes error -match glob -result "*holds no il,*"

test state-read {the state gives the time in ns, the current and each node} -body {
    converter::read_state "x\nconverter_state_begin\ntime\[last\] = 5.0e-06\nv(il)\[last\] = -1.5e-02\nv(out)\[last\] = 8.9e-01\nv(xdut.a)\[last\] = 1.2e+00\nconverter_state_end\n" {out xdut.a}
} -result {time 5000.0 inductor -1.5e-02 nodes {out 8.9e-01 xdut.a 1.2e+00}}

test state-missing-node {a node that the state lacks fails} -body {
    converter::read_state "converter_state_begin\ntime\[last\] = 5.0e-06\nv(il)\[last\] = 0.01\nv(out)\[last\] = 0.9\nconverter_state_end" {out lx}
} -returnCodes error -match glob -result "*state has no v(lx)"

test state-garbled {a garbled value fails} -body {
    converter::read_state "converter_state_begin\ntime\[last\] = 5.0e-06\nv(il)\[last\] = 0.0x1\nv(out)\[last\] = 0.9\nconverter_state_end" {out}
} -returnCodes error -match glob -result "*state of v(il) is not a number: 0.0x1"

test state-none {a log without a state block fails} -body {
    converter::read_state "tran simulation(s) aborted" {out}
} -returnCodes error -match glob -result "*printed no state"

test stitch-shift {a segment's time is shifted and its first point dropped} -body {
    set waves [converter::stitch {} {time {0 1e-6} v(out) {0.9 0.91}} 0]
    set waves [converter::stitch $waves {time {0 1e-6} v(out) {0.91 0.92}} 1e-6]
    list [lmap time [dict get $waves time] {format %.1f [expr {$time * 1e6}]}] [dict get $waves v(out)]
} -result {{0.0 1.0 2.0} {0.9 0.91 0.92}}

test stitch-operating-point {a later segment's operating point is dropped even 1 fs after the boundary} -body {
    set waves [converter::stitch {} {time {0 1e-6} v(out) {0.9 0.91} i(vvg) {-0.02 -0.02}} 0]
    set waves [converter::stitch $waves {time {1e-15 1e-6} v(out) {0.91 0.92} i(vvg) {0 -0.021}} 1e-6]
    list [llength [dict get $waves time]] [dict get $waves i(vvg)]
} -result {3 {-0.02 -0.02 -0.021}}

test reuse-garbled {a garbled segment list fails} -body {
    set folder [file join [temporaryDirectory] reuse_garbled]
    file mkdir $folder
    set channel [open [file join $folder list.txt] w]
    puts $channel "0.0 regulate_1.txt 5.2x 0"
    close $channel
    converter::reuse $folder [file join $folder list.txt] 1000.0
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result "*holds a garbled line*"

test pulses-read {the sizing file's pulse count is read} -body {
    converter::pulses [makeFile "set dl_l 3.01\nset pulses_per_period 2" pulses_sizing.tcl]
} -cleanup {
    removeFile pulses_sizing.tcl
} -result 2

test pulses-missing {a sizing file without a pulse count fails} -body {
    converter::pulses [file join $cases sizing_without_ff.tcl]
} -returnCodes error -match glob -result "*does not set pulses_per_period"

test pulses-three {three pulses a period fail} -body {
    converter::pulses [makeFile "set pulses_per_period 3" pulses_three.tcl]
} -cleanup {
    removeFile pulses_three.tcl
} -returnCodes error -match glob -result "*not 1, 2 or 4"

# Waveforms

test waves-garbled {a garbled number in the waveforms fails with its line} -body {
    converter::read_waves [file join $cases converter_waves_garbled.txt] {v(out) v(il)}
} -returnCodes error -match glob -result "*line 3: v(out) is not a number: 9.0x0000e-01"

test waves-short {a line with a missing field fails} -body {
    converter::read_waves [file join $cases converter_waves_short.txt] {v(out) v(il)}
} -returnCodes error -match glob -result "*line 3 has 2 fields, not 3"

test waves-missing-column {a vector that wrdata did not write fails} -body {
    converter::read_waves [file join $cases converter_waves_short.txt] {v(out) v(lx)}
} -returnCodes error -match glob -result "*has no v(lx) column"

test slice-ends {a window's ends are interpolated} -body {
    set part [converter::slice {time {0 1 2} v(out) {0 10 20}} 0.5 1.5]
    list [dict get $part time] [dict get $part v(out)]
} -result {{0.5 1 1.5} {5.0 10 15.0}}

test value-at-rounded-end {a time past the end by less than 1 fs reads the last value} -body {
    list [converter::value_at {0 6.074007812e-05} {0.9 0.8} [expr {60740.07812 * 1e-9}]] \
        [catch {converter::value_at {0 6.074007812e-05} {0.9 0.8} 6.0741e-05}]
} -result {0.8 1}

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

# Cycle statistics

test onsets-charge-to-discharge {an onset is a discharge decision after a charge one} -body {
    converter::onsets {0 0 1 1 2 1 3 0 4 1 5 1} 0 10
} -result {1 4}

test settled-from {the run is settled from the first onset after which every step is within 2 mV} -body {
    converter::settled_index {0.90 0.905 0.9001 0.9005 0.9003} 2.0
} -result 2

test settled-orders {a late large step unsettles, an early one does not} -body {
    list [converter::settled_index {0.900 0.9021 0.9021 0.9021} 2.0] \
        [converter::settled_index {0.9021 0.9021 0.9021 0.900} 2.0]
} -result {1 -1}

test settled-just-past {a last step of 2.01 mV is not settled, one of 1.99 mV is} -body {
    list [converter::settled_index {0.9 0.9 0.90201} 2.0] [converter::settled_index {0.9 0.9 0.90199} 2.0]
} -result {-1 0}

test window-need-even {equal cycles need one cycle} -body {
    set sums [lrepeat 4 {0.9e-6 0.899 0.901}]
    lassign [converter::window_need {0 1e-6 2e-6 3e-6 4e-6} $sums 1.0 0.1] cycles length
    list $cycles [format %.3f [expr {$length * 1e6}]]
} -result {1 1.000}

test window-need-uneven {a cycle whose mean lies 1.5 mV off needs longer windows} -body {
    set sums [list {0.9e-6 0.899 0.901} {0.9015e-6 0.899 0.901} {0.9e-6 0.899 0.901} {0.9e-6 0.899 0.901}]
    lindex [converter::window_need {0 1e-6 2e-6 3e-6 4e-6} $sums 1.0 0.1] 0
} -result 2

test turn-on-currents {a fall of pg through half the supply samples the inductor current} -body {
    set waves [dict create time {0 1 2 3 4 5} v(xdut.pg) {1.2 0 1.2 1.2 0 0} v(il) {0.01 -0.02 0 0.03 0.01 0}]
    lmap current [converter::turn_on_currents $waves 1.2] {format %.3f $current}
} -result {-0.005 0.020}

test pulse-swings {a pulse runs from pg's fall to its rise, with the current's rise over it} -body {
    set waves [dict create time {0 1 2 3 4 5} v(xdut.pg) {1.2 0 0 1.2 1.2 0} v(il) {0.01 0.02 0.03 0.04 0.03 0.02}]
    lmap value [converter::pulse_swings $waves 1.2] {format %.3f $value}
} -result {2.000 0.020}

# Build three limit cycles of 1 us with a 2 mV sawtooth on the output
proc cycle_waves {} {
    set times {}
    foreach step [lsearch -all [lrepeat 41 x] x] {
        lappend times [expr {$step * 0.1e-6}]
    }
    set out [lmap time $times {expr {0.9 + 0.002 * fmod($time * 1e6 + 1e-9, 1.0)}}]
    set gate [lmap time $times {expr {fmod($time * 1e6 + 1e-9, 1.0) < 0.25 ? 0.0 : 1.2}}]
    set current [lmap time $times {expr {$time > 1.85e-6 && $time < 2.05e-6 ? -0.01 : 0.02}}]
    set waves [constant_waves [lrepeat 41 0.9]]
    dict set waves time $times
    dict set waves v(out) $out
    dict set waves v(esr) $out
    dict set waves v(xdut.pg) $gate
    dict set waves v(il) $current
    set decisions {}
    foreach edge {0.0 0.5e-6 1.0e-6 1.5e-6 2.0e-6 2.5e-6 3.0e-6 3.5e-6} decision {0 1 0 1 0 1 0 1} {
        lappend decisions $edge $decision
    }
    return [list $waves $decisions]
}

# The mean of the sampled sawtooth by trapezoids is 0.9 V plus
# (0.0002 x 36 + 2 x 0.0009) / 10 V, which is 0.9009 V
test cycle-statistics-hand {three cycles give their lengths, mean, ripple and turn-ons as by hand} -body {
    lassign [cycle_waves] waves decisions
    set figures [converter::cycle_statistics $waves $decisions 0 4e-6 1.2]
    list [dict get $figures cycles] [format %.3f [dict get $figures cycle_mean_us]] \
        [format %.4f [dict get $figures mean_v]] [format %.2f [dict get $figures ripple_mv]] \
        [dict get $figures turn_ons] [format %.3f [dict get $figures negative_share]] \
        [dict get $figures settled] [format %.2f [dict get $figures peak_ma]]
} -result {3 1.000 0.9009 1.80 3 0.333 1 20.00}

test cycle-statistics-none {a span with one onset fails} -body {
    lassign [cycle_waves] waves decisions
    converter::cycle_statistics $waves $decisions 0 1e-6 1.2
} -returnCodes error -match glob -result "*no whole limit cycle*1 onsets"

# Tolerance agreement

# Give the figures of a reference run, with changes
proc reference_figures {args} {
    return [dict merge [dict create regulate_mean_v 0.8700 regulate_ripple_mv 7.3 \
        regulate_peak_ma 30.0 regulate_cycle_least_us 2.4 regulate_cycle_mean_us 3.0 \
        regulate_cycle_greatest_us 3.6 regulate_cycles 12] $args]
}

test agree-same {a run agrees with itself} -body {
    converter::agree [reference_figures] [reference_figures] regulate
} -result {}

test agree-mean-just-past {a mean 1.01 mV off fails, 0.99 mV passes} -body {
    list [llength [converter::agree [reference_figures] [reference_figures regulate_mean_v 0.87101] regulate]] \
        [llength [converter::agree [reference_figures] [reference_figures regulate_mean_v 0.86901] regulate]]
} -result {1 0}

test agree-ripple-just-past {a ripple 10.1% off the reference's fails above or below it, 9.9% passes} -body {
    # 7.3 mV x 1.101 = 8.037 mV, x 0.899 = 6.563 mV
    list [llength [converter::agree [reference_figures] [reference_figures regulate_ripple_mv 8.038] regulate]] \
        [llength [converter::agree [reference_figures] [reference_figures regulate_ripple_mv 6.562] regulate]] \
        [llength [converter::agree [reference_figures] [reference_figures regulate_ripple_mv 8.022] regulate]] \
        [llength [converter::agree [reference_figures] [reference_figures regulate_ripple_mv 6.578] regulate]]
} -result {1 1 0 0}

test agree-cycle-just-past {a cycle length 5.1% off fails, 4.9% passes} -body {
    list [converter::agree [reference_figures] [reference_figures regulate_cycle_greatest_us 3.7836] regulate] \
        [converter::agree [reference_figures] [reference_figures regulate_cycle_greatest_us 3.7764] regulate]
} -result {{{cycle_greatest_us 3.7836 against 3.6}} {}}

test agree-few-cycles {nine cycles are too few to judge, ten are enough} -body {
    list [converter::agree [reference_figures] [reference_figures regulate_cycles 9] regulate] \
        [converter::agree [reference_figures regulate_cycles 10] [reference_figures] regulate]
} -result {{{9 cycles, fewer than 10}} {}}

test agree-missing {a run without a figure fails} -body {
    converter::agree [reference_figures] [dict remove [reference_figures] regulate_peak_ma] regulate
} -returnCodes error -match glob -result "*has no figure regulate_peak_ma"

test figures-garbled {a garbled figure line fails with its number} -body {
    converter::read_figures [makeFile "ripple_mv = 7.3\n# a comment\nmean = 0.8x" figures_garbled.txt]
} -cleanup {
    removeFile figures_garbled.txt
} -returnCodes error -match glob -result "*line 3 is not NAME = NUMBER: mean = 0.8x"

test figures-read {figures and comments are read} -body {
    converter::read_figures [makeFile "ripple_mv = 7.3\n# onsets 0.9 0.9\ncycles = 4" figures_good.txt]
} -cleanup {
    removeFile figures_good.txt
} -result {ripple_mv 7.3 cycles 4}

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

# Conduction loss

# Build four 1 us intervals: PMOS on, NMOS on, NMOS body diode, end
proc switch_waves {args} {
    set waves [dict create \
        time {0 1e-6 2e-6 3e-6} \
        v(lx) {1.1 -0.05 -0.7 -0.7} \
        v(xdut.pg) {0.0 1.2 1.2 1.2} \
        i(vvg) {-0.02 0.0 0.0 0.0} \
        v(il) {0.02 0.02 0.02 0.02}]
    foreach {name index value} $args {
        dict set waves $name [lreplace [dict get $waves $name] $index $index $value]
    }
    return $waves
}

# The PMOS drops 0.1 V at 20 mA for 1 us of 3 us, 666.67 uW, and 5 ohm
# gives the same; the NMOS drops 50 mV at 20 mA, 333.33 uW, as 2.5 ohm
test conduction-hand {each switch's loss and its model by hand, the body diode left out} -body {
    set losses [converter::conduction [switch_waves] 1.2 5.0 2.5]
    lmap name {p_uw p_model_uw n_uw n_model_uw} {format %.2f [dict get $losses $name]}
} -result {666.67 666.67 333.33 333.33}

test conduction-quarter {a PMOS of four times the tool's resistance shows four times its loss} -body {
    set losses [converter::conduction [switch_waves v(lx) 0 0.8] 1.2 5.0 2.5]
    format %.2f [expr {[dict get $losses p_uw] / [dict get $losses p_model_uw]}]
} -result 4.00

test conduction-gate-inside {a PMOS gate at 0.119 V counts as on} -body {
    dict get [converter::conduction [switch_waves v(xdut.pg) 0 0.119] 1.2 5.0 2.5] p_uw
} -match glob -result 666.6*

test conduction-gate-outside {a PMOS gate at 0.121 V is not fully on, so no PMOS loss is found} -body {
    converter::conduction [switch_waves v(xdut.pg) 0 0.121] 1.2 5.0 2.5
} -returnCodes error -match glob -result "*never conducts*"

test conduction-channel-outside {lx at -0.31 V is the NMOS body diode, so no NMOS loss is found} -body {
    converter::conduction [switch_waves v(lx) 1 -0.31] 1.2 5.0 2.5
} -returnCodes error -match glob -result "*never conducts*"

test conduction-channel-inside {lx at -0.29 V is the NMOS channel} -body {
    format %.2f [dict get [converter::conduction [switch_waves v(lx) 1 -0.29] 1.2 5.0 2.5] n_uw]
} -result 1933.33

test conduction-pmos-not-off {a PMOS gate at 1.07 V is not fully off, so no NMOS loss is found} -body {
    converter::conduction [switch_waves v(xdut.pg) 1 1.07] 1.2 5.0 2.5
} -returnCodes error -match glob -result "*never conducts*"

test conduction-missing {waveforms without the PMOS gate fail} -body {
    converter::conduction [dict remove [switch_waves] v(xdut.pg)] 1.2 5.0 2.5
} -returnCodes error -match glob -result "*v(xdut.pg)*"

test conduction-garbled {a garbled supply current fails} -body {
    converter::conduction [switch_waves i(vvg) 0 -0.0x2] 1.2 5.0 2.5
} -returnCodes error -match glob -result "*non-numeric*"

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

# Short form

# Build passed20 from a decision for each falling edge, at 500 ns
proc decision_waves {sequence} {
    set times {0}
    set levels [list [expr {[lindex $sequence 0] ? 1.2 : 0.0}]]
    set index 0
    foreach decision $sequence {
        lappend times [expr {(2.0 + $index * 500.0 + 125.0) * 1e-9}]
        lappend levels [expr {$decision ? 1.2 : 0.0}]
        incr index
    }
    return [dict create time $times v(xdut.passed20) $levels]
}

# Onsets at edges 1, 4, 7 and 9
set short_decisions {0 1 1 0 1 0 0 1 0 1 1 1}

test phase-window-two {the window runs over the first two whole cycles} -body {
    set decisions [converter::decisions [decision_waves $short_decisions] 500.0 1.2]
    lmap value [converter::phase_window $decisions 0 6e-6 2] {format %.4g $value}
} -result {5.02e-07 3.502e-06 2}

test phase-window-one {one whole cycle where two are due gives one} -body {
    set decisions [converter::decisions [decision_waves {0 1 1 0 1 0 0 0}] 500.0 1.2]
    lindex [converter::phase_window $decisions 0 4e-6 2] 2
} -result 1

test phase-window-late {onsets before the phase's start are left out} -body {
    set decisions [converter::decisions [decision_waves $short_decisions] 500.0 1.2]
    lmap value [converter::phase_window $decisions 1e-6 6e-6 2] {format %.4g $value}
} -result {2.002e-06 4.502e-06 2}

test phase-window-none {a span with one onset gives the span and no cycle} -body {
    set decisions [converter::decisions [decision_waves {0 1 1 1 1 1}] 500.0 1.2]
    converter::phase_window $decisions 1e-7 3e-6 2
} -result {1e-7 3e-6 0}

test short-form-read {a run of cycles and caps is in the short form, one with a window is not} -body {
    list [converter::short_form {name regulate load 10 cycles 2 cap 14}] \
        [converter::short_form {name regulate load 10 cycles 2 cap 14 settle 0 window 30}] \
        [converter::short_form {name regulate load 10 settle 0 window 30}]
} -result {1 0 0}

test short-form-mismatch {a cap list that does not match the loads fails} -body {
    converter::short_form {name step load {2 20 2} cycles {1 2 2} cap {9 14}}
} -returnCodes error -match glob -result "*needs one cap entry for each load"

test short-form-garbled {a cycle count that is no whole number fails} -body {
    converter::short_form {name regulate load 10 cycles 1.5 cap 14}
} -returnCodes error -match glob -result "*needs whole cycles and caps*"

test timeline-short {a short-form run starts its phase at the first edge and stops at its cap} -body {
    converter::timeline {name regulate load 10 cycles 2 cap 14} 500.0
} -result {2.0 14002.0}

# Plan a short-form run at the 500 ns period
proc short_plan {run} {
    set prediction [dict create f_090_mhz 2.0 vout_090_v 0.9]
    return [converter::plan $run $prediction 1.2 1]
}

test advance-waits {a phase short of its cycles and its cap is left as it is} -body {
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    set plan [short_plan $run]
    set waves [decision_waves {0 1 1 0 1 0 0}]
    expr {[converter::advance $run 1.2 $plan $waves] eq $plan}
} -result 1

test advance-last-stops {the last phase stops at the last point once its cycles are counted} -body {
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    set plan [converter::advance $run 1.2 [short_plan $run] [decision_waves $short_decisions]]
    format %.1f [dict get $plan stop]
} -result 5627.0

test advance-steps {a counted phase steps the load at the next falling edge} -body {
    set run {name step rail 0.9 load {2 20 2} cycles {1 2 2} cap {9 14 14}}
    set waves [decision_waves {0 1 1 0 1 0}]
    set plan [converter::advance $run 1.2 [short_plan $run] $waves]
    list [dict get $plan edges] [format %.1f [dict get $plan stop]] [lrange [dict get $plan load] 2 end]
} -result {{2.0 3002.0} 17002.0 {3002.0 2 3012.0 20}}

test advance-cap-just-past {a phase that reaches its cap steps without its cycles, one just short waits} -body {
    set run {name step rail 0.9 load {2 20 2} cycles {1 2 2} cap {2 14 14}}
    set plan [short_plan $run]
    set past [dict create time {0 2.0021e-6} v(xdut.passed20) {0 0}]
    set short [dict create time {0 2.0009e-6} v(xdut.passed20) {0 0}]
    list [dict get [converter::advance $run 1.2 $plan $past] edges] \
        [dict get [converter::advance $run 1.2 $plan $short] edges]
} -result {{2.0 2502.0} 2.0}

test advance-no-passed20 {waveforms without the decision fail} -body {
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    converter::advance $run 1.2 [short_plan $run] [dict create time {0 1e-6} v(out) {0.9 0.9}]
} -returnCodes error -match glob -result "*"

test horizon-one-onset {a phase with one onset and no model cycle gives no horizon} -body {
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 1 1}]
} -result {}

test horizon-model-cycle {with one onset the model's least cycle of the phase's load counts} -body {
    # onset at 502 ns, two cycles of 4 periods due, read by 4652 ns
    set run {name step rail 0.9 load {2 20 2} cycles {2 2 2} cap {9 14 14} model_cycles {2.0 3.0 2.5}}
    format %.1f [converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 1 1}]]
} -result 4652.0

test horizon-model-cycle-later {the phase's own cycles take over from the model's} -body {
    # onsets at 502 and 1502 ns, 2 periods apart, the third at 2502 ns
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14 model_cycles 2.0}
    format %.1f [converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 0 1 0}]]
} -result 2652.0

test horizon-no-onset {a phase with no onset gives no horizon} -body {
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14 model_cycles 2.0}
    converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 0 0 0}]
} -result {}

test horizon-two-onsets {two onsets 3 periods apart put the third 3 periods on, read 0.3 of a period later} -body {
    # onsets at 502 and 2002 ns, third at 3502 ns, read by 3652 ns
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    format %.1f [converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 1 0 1 0}]]
} -result 3652.0

test horizon-least {the least cycle so far sets the rest, in either order} -body {
    # cycles of 2 and 3 periods, onsets at 502, 1502 and 3002 ns or at
    # 502, 2002 and 3002 ns, the fourth at 4002 ns, read by 4152 ns
    set run {name regulate rail 0.9 load 10 cycles 3 cap 14}
    list [format %.1f [converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 0 1 0 0 1 0}]]] \
        [format %.1f [converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 0 0 1 0 1 0}]]]
} -result {4152.0 4152.0}

test horizon-late {a horizon already passed gives one least cycle past the last point} -body {
    # third onset due by 3652 ns, waveform to 4627 ns, cycle of 3 periods
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    format %.1f [converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 1 0 1 0 0 0 0 0}]]
} -result 6127.0

test horizon-close {a horizon less than a period ahead gives one period past the last point} -body {
    # third onset due by 3652 ns, waveform to 3627 ns
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    format %.1f [converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 1 0 1 0 0 0}]]
} -result 4127.0

test horizon-reached {a segment that ended at its horizon without the onset goes on by a least cycle} -body {
    # onsets at 502 and 2002 ns, the third due by 3652 ns, waveform to
    # 10 fs short of it, as wrdata rounds the segment's last time
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    set waves [decision_waves {0 1 1 0 1 0 0}]
    dict lappend waves time 3.65199999e-6
    dict lappend waves v(xdut.passed20) 0.0
    format %.1f [converter::horizon $run 1.2 [short_plan $run] $waves]
} -result 5152.0

test horizon-late-model {with one onset long past, the model's least cycle sets the step} -body {
    # onset at 502 ns, a model cycle of 2 periods, waveform to 4627 ns
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14 model_cycles 1.0}
    format %.1f [converter::horizon $run 1.2 [short_plan $run] [decision_waves {0 1 1 1 1 1 1 1 1 1}]]
} -result 5627.0

test horizon-counted {a phase with all its onsets gives no horizon} -body {
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    converter::horizon $run 1.2 [short_plan $run] [decision_waves $short_decisions]
} -result {}

test horizon-later-phase {only the onsets of the current phase count} -body {
    # the step at 3002 ns leaves one onset, at 3502 ns, in the new phase,
    # and two model cycles of 6 periods put its last onset at 9502 ns,
    # read by 9652 ns
    set run {name step rail 0.9 load {2 20 2} cycles {1 2 2} cap {9 14 14} model_cycles {2.0 3.0 2.5}}
    set plan [converter::advance $run 1.2 [short_plan $run] [decision_waves {0 1 1 0 1 0}]]
    format %.1f [converter::horizon $run 1.2 $plan [decision_waves {0 1 1 0 1 0 0 1 0}]]
} -result 9652.0

test horizon-no-passed20 {waveforms without the decision fail} -body {
    set run {name regulate rail 0.9 load 10 cycles 2 cap 14}
    converter::horizon $run 1.2 [short_plan $run] [dict create time {0 1e-6} v(out) {0.9 0.9}]
} -returnCodes error -match glob -result "*"

test benches-short {every bench runs in the short form with two cycles a window, the step one before it} -body {
    lmap {bench runs} $converter::benches {
        lmap run $runs {list [dict get $run name] [dict get $run cycles] [converter::short_form $run]}
    }
} -result {{{regulate 2 1}} {{heavy 2 1}} {{step {1 2 2} 1}} {{reach_075 2 1} {reach_100 2 1}}}

test goals-bound-cycles {controller.toml bounds every short-form window's cycles from below} -body {
    set text [bench::read_text test [file join $root signoff controller.toml]]
    set missing {}
    foreach {figure count} {regulate.regulate_cycles 2 heavy.heavy_cycles 2 step.step_cycles 1
            step.rise_cycles 2 step.fall_cycles 2 reach.reach_075_cycles 2 reach.reach_100_cycles 2} {
        if {![regexp "figure = \"$figure\"\\s*\nmin = $count\\s*\n" $text]} {
            lappend missing $figure
        }
    }
    set missing
} -result {}

# Processor time

test cpu-seconds {user and system time add up} -body {
    converter::cpu_seconds "converter_cpu 12.250 0.750\n" t.time
} -result 13.0

test cpu-seconds-missing {a time file without the line fails} -body {
    converter::cpu_seconds "real 0m1.0s\n" t.time
} -returnCodes error -match glob -result "*t.time holds no processor time of ngspice"

test cpu-seconds-garbled {a garbled time fails} -body {
    converter::cpu_seconds "converter_cpu 1x.2 0.1\n" t.time
} -returnCodes error -match glob -result "*holds no processor time*"

cleanupTests
