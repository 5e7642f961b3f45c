# Tests of the loop model's comparison with the reference runs
#
# No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root bench loop_compare.tcl]

set cases [file join $root tests cases]

# Give a reference span's figures
proc span_figures {prefix settled mean ripple peak} {
    return [dict create ${prefix}_settled $settled ${prefix}_mean_v $mean \
        ${prefix}_ripple_mv $ripple ${prefix}_peak_ma $peak ${prefix}_cycle_least_us 2.0 \
        ${prefix}_cycle_mean_us 3.0 ${prefix}_cycle_greatest_us 4.0]
}

# Write a figure file into a run folder
proc write_figures {folder run figures} {
    file mkdir [file join $folder $run]
    set channel [open [file join $folder $run figures.txt] w]
    dict for {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
}

# Targets

test compare-mean-just-past {10 mV on the mean passes and just past it misses, either sign} -body {
    set orbit {mean_v 0.8800 ripple_mv 7.0 peak_ma 40.0}
    lmap reference {0.8700 0.86999 0.8900 0.89001} {
        dict get [loop_compare::compare $orbit [span_figures r 1 $reference 7.0 40.0] r] misses
    }
} -result {{} mean {} mean}

test compare-ripple-just-past {20% on the ripple passes and just past it misses, either sign} -body {
    set figures [span_figures r 1 0.88 10.0 40.0]
    lmap ripple {12.0 12.01 8.0 7.99} {
        dict get [loop_compare::compare [dict create mean_v 0.88 ripple_mv $ripple peak_ma 40.0] \
            $figures r] misses
    }
} -result {{} ripple {} ripple}

test compare-peak-just-past {20% on the peak passes and just past it misses} -body {
    set figures [span_figures r 1 0.88 10.0 50.0]
    lmap peak {60.0 60.01 40.0 39.99} {
        dict get [loop_compare::compare [dict create mean_v 0.88 ripple_mv 10.0 peak_ma $peak] \
            $figures r] misses
    }
} -result {{} peak {} peak}

test compare-unsettled {an orbit whose onsets did not settle is listed} -body {
    dict get [loop_compare::compare {settled 0 mean_v 0.88 ripple_mv 7.0 peak_ma 40.0} \
        [span_figures r 1 0.88 7.0 40.0] r] misses
} -result unsettled

test compare-zero-reference {a reference ripple that is not positive fails} -body {
    loop_compare::compare {mean_v 0.88 ripple_mv 7.0 peak_ma 40.0} [span_figures r 1 0.88 0.0 40.0] r
} -returnCodes error -match glob -result "*ripple_mv is not positive: 0.0"

# Reference spans

test span-falls-back {an unsettled span gives way to a later file's settled one} -body {
    set folder [makeDirectory spans]
    write_figures $folder reach_tt_hot_main [span_figures reach_075_span 0 0.71 52.0 64.0]
    write_figures $folder reach075_tt_hot_long [span_figures reach_075_span 1 0.72 7.5 40.0]
    lassign [loop_compare::span $folder {reach_%s_main/figures.txt reach075_%s_long/figures.txt} \
        tt_hot reach_075_span] figures path
    list [dict get $figures reach_075_span_mean_v] [file tail [file dirname $path]]
} -result {0.72 reach075_tt_hot_long}

test span-none-settled {no settled span gives an empty answer} -body {
    set folder [makeDirectory unsettled]
    write_figures $folder regulate_ss_hot_main [span_figures regulate_span 0 0.87 7.0 40.0]
    loop_compare::span $folder {regulate_%s_main/figures.txt} ss_hot regulate_span
} -result {}

test span-missing-figure {a figure file without a span figure fails} -body {
    set folder [makeDirectory missing]
    write_figures $folder regulate_ss_hot_main [dict remove [span_figures regulate_span 1 0.87 7.0 40.0] \
        regulate_span_peak_ma]
    loop_compare::span $folder {regulate_%s_main/figures.txt} ss_hot regulate_span
} -returnCodes error -match glob -result "*has no regulate_span_peak_ma"

# Orbit file

test orbits-read {the orbit file gives its rows by corner, rail and load} -body {
    set orbits [loop_compare::read_orbits [file join $cases orbit_design.csv]]
    dict get $orbits {ss_hot 0.9 10.0} mean_v
} -result 0.87302

test orbits-garbled {a garbled orbit fails} -body {
    loop_compare::read_orbits [file join $cases orbit_garbled.csv]
} -returnCodes error -match glob -result "*gives a garbled mean_v*"

test orbits-no-column {a file without the orbit columns fails} -body {
    loop_compare::read_orbits [file join $cases converter_predict.csv]
} -returnCodes error -match glob -result "*has no rail_v column"

test orbits-missing {a missing orbit file fails} -body {
    loop_compare::read_orbits [file join $cases no_such_orbit.csv]
} -returnCodes error -match glob -result "*no_such_orbit.csv is missing or unreadable"

cleanupTests
