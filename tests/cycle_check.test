# Tests of the closed-loop runs' cycle and conduction check
#
# No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root bench cycle_check.tcl]

# Write one run's log with its progress lines and figures
proc run_log {name args} {
    set lines [list "converter: a progress line = not a figure"]
    foreach {key value} $args {
        lappend lines "$key = $value"
    }
    return [makeFile [join $lines \n] $name]
}

test wanted-step {the step bench asks for one cycle before the step and two after each} -body {
    cycle_check::wanted step
} -result {step_cycles 1 rise_cycles 2 fall_cycles 2}

test wanted-reach {each end of reach asks for two cycles} -body {
    cycle_check::wanted reach
} -result {reach_075_cycles 2 reach_100_cycles 2}

test judge-one-cycle {one whole cycle where two are due fails, two pass} -body {
    list [cycle_check::judge regulate {regulate_cycles 1}] [cycle_check::judge regulate {regulate_cycles 2}]
} -result {{{regulate_cycles is 1, fewer than 2}} {}}

test judge-step-orders {a short phase fails whichever phase it is} -body {
    list [llength [cycle_check::judge step {step_cycles 1 rise_cycles 1 fall_cycles 2}]] \
        [llength [cycle_check::judge step {step_cycles 1 rise_cycles 2 fall_cycles 1}]] \
        [llength [cycle_check::judge step {step_cycles 0 rise_cycles 2 fall_cycles 2}]]
} -result {1 1 1}

test judge-conduction-just-past {a conduction error of 25.01% fails, 25% passes} -body {
    list [cycle_check::judge heavy {heavy_cycles 2 conduction_p_error_pct 25.01 conduction_n_error_pct 3}] \
        [cycle_check::judge heavy {heavy_cycles 2 conduction_p_error_pct 25 conduction_n_error_pct 25}]
} -result {{{conduction_p_error_pct is 25.01%, past 25%}} {}}

test judge-missing-figure {a run without its cycle figure fails} -body {
    cycle_check::judge reach {reach_075_cycles 2}
} -result {{no figure reach_100_cycles}}

test figures-read {the figures are read among the progress lines} -body {
    cycle_check::run_figures [run_log a.log regulate_cycles 2 ripple_mv 5.4]
} -result {regulate_cycles 2 ripple_mv 5.4}

test figures-garbled {a garbled figure fails} -body {
    cycle_check::run_figures [run_log b.log regulate_cycles 2x]
} -returnCodes error -match glob -result "*gives a garbled regulate_cycles: 2x"

test figures-none {a log without figures fails} -body {
    cycle_check::run_figures [run_log c.log]
} -returnCodes error -match glob -result "*holds no figures"

test figures-missing {a missing log fails} -body {
    cycle_check::main [list [file join [temporaryDirectory] no_such_run]]
} -returnCodes error -match glob -result "*command.log is missing or unreadable"

cleanupTests
