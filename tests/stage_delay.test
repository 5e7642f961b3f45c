# Stage delay runner tests
#
# Tests the parsing and checking code of bench/stage_delay.tcl on the
# hand-made ngspice logs in tests/cases/. No simulation runs.
#
# Usage: tclsh tests/stage_delay.test

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# Print each test as it passes or fails
configure -verbose {pass error skip}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Load the runner without running it
source [file join $root bench stage_delay.tcl]

# Read one case file
proc case {name} {
    return [stage_delay::read_text [file join $::cases stage_delay_$name.txt]]
}

# Parse good logs

test parse-good {a good log gives both delays in seconds} -body {
    stage_delay::parse_log [case good]
} -result {rise_delay 1.298801e-08 fall_delay 1.295271e-08}

test judge-good {a good log with exit status 0 is accepted} -body {
    dict get [stage_delay::judge_run [case good] 0] fall_delay
} -result 1.295271e-08

# Reject bad logs

test parse-missing {a log missing one measurement fails and names it} -body {
    stage_delay::parse_log [case missing]
} -returnCodes error -match glob -result "*measurement fall_delay is missing*"

test parse-missing-error {the ngspice error of a failed measure is reported} -body {
    stage_delay::parse_log [case missing]
} -returnCodes error -match glob -result "*ngspice reported: Error: measure*fall_delay*"

test parse-missing-quiet {a measurement missing without any error still fails} -body {
    stage_delay::parse_log [string map {"rise_delay = 1.298801e-08\n" ""} [case good]]
} -returnCodes error -result "stage_delay: measurement rise_delay is missing"

test parse-garbled-number {a garbled number fails} -body {
    stage_delay::parse_log [case garbled_number]
} -returnCodes error -result "stage_delay: measurement rise_delay has a garbled number: 1.29880.1e-08"

test parse-nan {a NaN delay fails as a garbled number} -body {
    stage_delay::parse_log [string map {"= 1.298801e-08\n" "= nan\n"} [case good]]
} -returnCodes error -match glob -result "*rise_delay has a garbled number: nan*"

test parse-garbled-line {a result line without an equals sign fails} -body {
    stage_delay::parse_log [case garbled_line]
} -returnCodes error -match glob -result "*garbled result line: fall_delay 1.295271e-08*"

test parse-zero {a zero delay fails} -body {
    stage_delay::parse_log [case zero]
} -returnCodes error -match glob -result "*fall_delay is not positive*"

test parse-twice {a measurement printed twice fails} -body {
    stage_delay::parse_log [string map {"rise_delay = 1.298801e-08\n" "rise_delay = 1.298801e-08\nrise_delay = 1.3e-08\n"} [case good]]
} -returnCodes error -match glob -result "*rise_delay is printed twice*"

test parse-cut-short {a log that stops inside the results fails} -body {
    stage_delay::parse_log [case cut_short]
} -returnCodes error -match glob -result "*the run was cut short*"

test parse-empty {an empty log fails} -body {
    stage_delay::parse_log ""
} -returnCodes error -match glob -result "*no results block*"

# Reject failed runs

test judge-failed {a failed ngspice run fails with its status and error} -body {
    stage_delay::judge_run [case failed] 1
} -returnCodes error -match glob -result "*exited with status 1*Could not find include file*"

test parse-failed {a failed run's log fails even with status 0} -body {
    stage_delay::parse_log [case failed]
} -returnCodes error -match glob -result "*ngspice reported: Error: Could not find include file*no results block*"

test judge-killed {a killed run fails even with a good log} -body {
    stage_delay::judge_run [case good] "was killed by SIGKILL"
} -returnCodes error -result "stage_delay: ngspice was killed by SIGKILL"

# Check the chain comparison, 20 stages of 10 ns against 200 ns

test chain-exact {a chain of exactly 20 stage delays passes} -body {
    stage_delay::check_chain 200.0 10.0 20 0.10
} -result 1.0

test chain-double {a chain twice too slow fails} -body {
    stage_delay::check_chain 400.0 10.0 20 0.10
} -returnCodes error -match glob -result "*is 2.000 times 20 x 10.000 ns, outside the tolerance of 10%"

test chain-half {a chain twice too fast fails} -body {
    stage_delay::check_chain 100.0 10.0 20 0.10
} -returnCodes error -match glob -result "*is 0.500 times*outside the tolerance*"

test chain-high-outside {a chain just above the tolerance fails} -body {
    stage_delay::check_chain 220.2 10.0 20 0.10
} -returnCodes error -match glob -result "*is 1.101 times*outside the tolerance*"

test chain-low-outside {a chain just below the tolerance fails} -body {
    stage_delay::check_chain 179.8 10.0 20 0.10
} -returnCodes error -match glob -result "*is 0.899 times*outside the tolerance*"

test chain-high-inside {a chain just inside the upper tolerance passes} -body {
    format %.3f [stage_delay::check_chain 219.8 10.0 20 0.10]
} -result 1.099

test chain-low-inside {a chain just inside the lower tolerance passes} -body {
    format %.3f [stage_delay::check_chain 180.2 10.0 20 0.10]
} -result 0.901

test chain-zero {a zero single-stage delay fails instead of dividing} -body {
    stage_delay::check_chain 200.0 0 20 0.10
} -returnCodes error -match glob -result "*single-stage delay must be a positive number*"

test chain-default-tolerance {the runner's tolerance is 10%} -body {
    set stage_delay::tolerance
} -result 0.10

# Expand the deck

test deck-expanded {the deck template expands with no field left} -body {
    set point [stage_delay::point tt_cold mos_tt -40 0.9 1]
    set deck [stage_delay::expand [stage_delay::read_text $stage_delay::template] \
        [stage_delay::deck_values $point]]
    list [regexp {\$\{[A-Za-z_]} $deck] \
        [string match "*.lib cornerMOSlv.lib mos_tt\n.temp -40\n*" $deck] \
        [string match "*val=0.45 rise=1 targ v(out) val=0.45 rise=1*" $deck] \
        [string match "*set num_threads=1*" $deck]
} -result {0 1 1 1}

test deck-unknown-field {a template field the runner does not set fails} -body {
    stage_delay::expand "vsense vsense 0 DC \${supply} \${missing}" {supply 0.9}
} -returnCodes error -result "stage_delay: deck template uses missing, which the runner does not set"

test stages-one {one stage under test runs from in to out} -body {
    stage_delay::stage_lines 1
} -result "xdut1 in out vsense 0 dl_stage"

test stages-three {three stages under test are chained} -body {
    stage_delay::stage_lines 3
} -result "xdut1 in n1 vsense 0 dl_stage\nxdut2 n1 n2 vsense 0 dl_stage\nxdut3 n2 out vsense 0 dl_stage"

test point-name {a point is named by corner and supply} -body {
    list [dict get [stage_delay::point ss_hot mos_ss 125 0.75 1] name] \
        [dict get [stage_delay::point tt_hot mos_tt 125 0.9 20] name]
} -result {ss_hot_0p75 chain20_tt_hot_0p90}

# Parse the command line

test arguments-default {the runner runs 4 jobs without comparison by default} -body {
    stage_delay::parse_arguments {}
} -result {jobs 4 compare 0}

test arguments-given {the options are read} -body {
    stage_delay::parse_arguments {--compare --jobs 2}
} -result {jobs 2 compare 1}

test arguments-bad-jobs {a job count of zero fails} -body {
    stage_delay::parse_arguments {--jobs 0}
} -returnCodes error -match glob -result "*--jobs needs a positive integer, not 0*"

test arguments-unknown {an unknown argument fails} -body {
    stage_delay::parse_arguments {--fast}
} -returnCodes error -match glob -result "*unknown argument --fast*"

# Report and exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
