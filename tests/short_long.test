# Tests of the short-against-long comparison
#
# No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root bench short_long.tcl]

set cases [file join $root tests cases]

# Bounds

test limits-read {the bounds of the rows are read from the locked limits} -body {
    set limits [short_long::limits [file join $root signoff controller.limits.toml]]
    list [dict get $limits ripple] [dict get $limits efficiency] [dict get $limits band_low]
} -result {{max 20} {min 80} {max 30}}

test limits-garbled {a garbled bound fails} -body {
    short_long::limits [makeFile "\[\[spec\]\]\nname = \"ripple\"\nmax = 2x0\n" garbled.toml]
} -returnCodes error -match glob -result "*gives ripple a garbled max: 2x0"

# Judging a margin

test judge-max-just-past {a margin of 1.0 against a difference of 1.0 misses, 1.01 holds} -body {
    list [lindex [short_long::judge {max 30} 29.0 28.0] 2] \
        [lindex [short_long::judge {max 30} 28.99 27.99] 2]
} -result {0 1}

test judge-min-just-past {a minimum's margin is the figure above it} -body {
    list [short_long::judge {min 80} 82.0 84.0] [lindex [short_long::judge {min 80} 82.0 84.01] 2]
} -result {{2.0 2.0 0} 0}

test judge-orders {the difference counts whichever run is higher} -body {
    list [lindex [short_long::judge {max 20} 10.0 12.0] 1] [lindex [short_long::judge {max 20} 12.0 10.0] 1]
} -result {2.0 2.0}

test judge-outside {a figure past its bound misses at any difference} -body {
    lindex [short_long::judge {max 30} 31.0 31.0] 2
} -result 0

# Short-form values

test values-read {the schematic values are read by row and corner, layout ones left out} -body {
    set values [short_long::short_values [file join $cases short_long_values.csv]]
    list [dict get $values ripple tt_cold] [dict get $values ripple tt_hot] [dict get $values vout tt_cold]
} -result {5.398 7.100 1.605}

test values-missing {a missing values file fails} -body {
    short_long::short_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result "*no_such_values.csv*"

test values-garbled {a garbled value fails with its line} -body {
    short_long::short_values [makeFile "row,where,value,unit,netlist\nripple,tt_cold,5.x,mV,schematic" v.csv]
} -returnCodes error -match glob -result "*line 2 is garbled*"

test values-no-corner {a place that names no corner fails} -body {
    short_long::short_values [makeFile "row,where,value,unit,netlist\nripple,typical,5.0,mV,schematic" v.csv]
} -returnCodes error -match glob -result "*line 2 is garbled*"

test values-no-header {a file without the header fails} -body {
    short_long::short_values [makeFile "ripple,tt_cold,5.0,mV,schematic" v.csv]
} -returnCodes error -match glob -result "*does not start with the header*"

# Long-run figures

test long-error {the vout figure is the span mean less the prediction in mV} -body {
    # |0.87100 - 0.87447| V = 3.47 mV
    set figures [converter::read_figures [file join $cases short_long regulate_tt_cold_main figures.txt]]
    format %.2f [short_long::long_value $figures {error regulate_span_mean_v vout_predicted_v}]
} -result 3.47

test long-error-level {a band figure is the span mean less a fixed level} -body {
    format %.2f [short_long::long_value {reach_075_span_mean_v 0.7263} {error reach_075_span_mean_v 0.75}]
} -result 23.70

test long-missing-figure {a long run without the figure fails} -body {
    short_long::long_value {regulate_span_mean_v 0.87} {figure regulate_span_ripple_mv}
} -returnCodes error -match glob -result "*no figure regulate_span_ripple_mv"

test main-missing-long {a corner without its long run fails} -body {
    short_long::main [list [file join $cases short_long_values.csv] [file join $cases short_long] \
        --rows ripple]
} -returnCodes error -match glob -result "*regulate_tt_hot_main/figures.txt is missing or unreadable"

test main-missing-corner {a values file without every corner fails} -body {
    set path [makeFile "row,where,value,unit,netlist\nripple,tt_cold,5.0,mV,schematic" one.csv]
    short_long::main [list $path [file join $cases short_long] --rows ripple]
} -returnCodes error -match glob -result "*has no value of ripple at tt_hot"

test main-unknown-row {a row with no long run fails} -body {
    short_long::main [list [file join $cases short_long_values.csv] [file join $cases short_long] \
        --rows lx_high]
} -returnCodes error -match glob -result "*no long run is named for the row lx_high"

test main-one-corner {a comparison held to one corner reads that corner's long run alone} -body {
    short_long::main [list [file join $cases short_long_values.csv] [file join $cases short_long] \
        --rows ripple,vout --corners tt_cold]
} -match glob -output "*ripple*tt_cold*5.398*4.350*1.048*14.602*holds*vout*tt_cold*1.605*3.470*1.865*28.395*holds*every margin exceeds*"

test main-unknown-corner {an unknown corner fails} -body {
    short_long::main [list [file join $cases short_long_values.csv] [file join $cases short_long] \
        --corners nokit_hot]
} -returnCodes error -match glob -result "*unknown corner nokit_hot*"

cleanupTests
