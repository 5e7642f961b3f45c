# Shared ngspice runner tests
#
# Tests the log parsing, deck expansion and run pool of bench/ngspice.tcl.
# The logs are the hand-made stage delay logs in tests/cases/. The pool
# tests put a stand-in ngspice on PATH that prints its deck as its log,
# so no simulation runs.
#
# Usage: tclsh tests/ngspice.test

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $root tests cases]

# Load the shared runner
source [file join $root bench ngspice.tcl]

# Keep every scratch file in one folder, which cleanupTests removes
set scratch [makeDirectory ngspice_scratch]

# Describe the stage delay logs
set spec [dict create name stage_delay measurements {rise_delay fall_delay} \
    positive {rise_delay fall_delay}]

# Read one case file
proc case {name} {
    return [bench::read_text test [file join $::cases stage_delay_$name.txt]]
}

# Parse good logs

test parse-good {a good log gives both delays in seconds} -body {
    bench::parse_log $spec [case good]
} -result {rise_delay 1.298801e-08 fall_delay 1.295271e-08}

test judge-good {a good log with exit status 0 is accepted} -body {
    dict get [bench::judge_run $spec [case good] 0] fall_delay
} -result 1.295271e-08

test parse-not-positive-allowed {a measurement outside the positive list may be zero or negative} -body {
    set levels [dict replace $spec positive rise_delay]
    bench::parse_log $levels [string map {"fall_delay = 1.295271e-08" "fall_delay = -2.5e-05"} [case good]]
} -result {rise_delay 1.298801e-08 fall_delay -2.5e-05}

test parse-markers-by-name {the results markers follow the bench name} -body {
    bench::parse_log [dict replace $spec name other_bench] [case good]
} -returnCodes error -result "other_bench: log has no results block, the deck did not reach its measurements"

# Reject bad logs

test parse-missing {a log missing one measurement fails and names it} -body {
    bench::parse_log $spec [case missing]
} -returnCodes error -match glob -result "*measurement fall_delay is missing*"

test parse-missing-error {the ngspice error of a failed measure is reported} -body {
    bench::parse_log $spec [case missing]
} -returnCodes error -match glob -result "*ngspice reported: Error: measure*fall_delay*"

test parse-missing-quiet {a measurement missing without any error still fails} -body {
    bench::parse_log $spec [string map {"rise_delay = 1.298801e-08\n" ""} [case good]]
} -returnCodes error -result "stage_delay: measurement rise_delay is missing"

test parse-garbled-number {a garbled number fails} -body {
    bench::parse_log $spec [case garbled_number]
} -returnCodes error -result "stage_delay: measurement rise_delay has a garbled number: 1.29880.1e-08"

test parse-nan {a NaN delay fails as a garbled number} -body {
    bench::parse_log $spec [string map {"= 1.298801e-08\n" "= nan\n"} [case good]]
} -returnCodes error -match glob -result "*rise_delay has a garbled number: nan*"

test parse-garbled-line {a result line without an equals sign fails} -body {
    bench::parse_log $spec [case garbled_line]
} -returnCodes error -match glob -result "*garbled result line: fall_delay 1.295271e-08*"

test parse-unexpected {a result the spec does not list fails} -body {
    bench::parse_log $spec [string map {"stage_delay_results_end" "other = 1.0\nstage_delay_results_end"} [case good]]
} -returnCodes error -result "stage_delay: unexpected result other"

test parse-zero {a zero delay fails} -body {
    bench::parse_log $spec [case zero]
} -returnCodes error -match glob -result "*fall_delay is not positive*"

test parse-twice {a measurement printed twice fails} -body {
    bench::parse_log $spec [string map {"rise_delay = 1.298801e-08\n" "rise_delay = 1.298801e-08\nrise_delay = 1.3e-08\n"} [case good]]
} -returnCodes error -match glob -result "*rise_delay is printed twice*"

test parse-cut-short {a log that stops inside the results fails} -body {
    bench::parse_log $spec [case cut_short]
} -returnCodes error -match glob -result "*the run was cut short*"

test parse-empty {an empty log fails} -body {
    bench::parse_log $spec ""
} -returnCodes error -match glob -result "*no results block*"

# Reject failed runs

test judge-failed {a failed ngspice run fails with its status and error} -body {
    bench::judge_run $spec [case failed] 1
} -returnCodes error -match glob -result "*exited with status 1*Could not find include file*"

test parse-failed {a failed run's log fails even with status 0} -body {
    bench::parse_log $spec [case failed]
} -returnCodes error -match glob -result "*ngspice reported: Error: Could not find include file*no results block*"

test judge-killed {a killed run fails even with a good log} -body {
    bench::judge_run $spec [case good] "was killed by SIGKILL"
} -returnCodes error -result "stage_delay: ngspice was killed by SIGKILL"

# Expand decks

test deck-fields {every field of a template is replaced, and ngspice's $ is kept} -body {
    bench::expand test "vsense vsense 0 DC \${supply}\necho \$sourcepath \${half}" {supply 0.9 half 0.45}
} -result "vsense vsense 0 DC 0.9\necho \$sourcepath 0.45"

test deck-comment {a field in a comment line is left as text} -body {
    bench::expand test "* The runner fills in every \${name} below\nvvdd vdd 0 DC \${supply}" {supply 1.2}
} -result "* The runner fills in every \${name} below\nvvdd vdd 0 DC 1.2"

test deck-unknown-field {a template field the runner does not set fails} -body {
    bench::expand stage_delay "vsense vsense 0 DC \${supply} \${missing}" {supply 0.9}
} -returnCodes error -result "stage_delay: deck template uses missing, which the runner does not set"

# Check the set-up

test netlist-missing {a missing netlist fails and names the command that writes it} -body {
    bench::require_netlist stage_delay [file join $scratch none.spice] \
        "signoff extract signoff/controller.toml dl_stage"
} -returnCodes error -match glob -result "stage_delay: */none.spice is missing, run `signoff extract signoff/controller.toml dl_stage` first"

test read-missing {a missing file fails} -body {
    bench::read_text test [file join $scratch none.txt]
} -returnCodes error -match glob -result "test: */none.txt is missing or unreadable"

test prepare-folder {a run folder holds the deck and the kit's .spiceinit, and nothing older} -body {
    set folder [file join $scratch prepare_run]
    set spiceinit [makeFile "* kit init" spiceinit_copy $scratch]
    file mkdir $folder
    makeFile old ngspice.log $folder
    bench::prepare test $folder "* deck" $spiceinit
    lsort [concat [glob -tails -directory $folder -types f *] \
        [glob -tails -directory $folder -types {f hidden} *]]
} -result {.spiceinit test.sp}

# Run the pool with a stand-in ngspice

# Write a stand-in ngspice that prints its deck as its log
#
# It fails when the .spiceinit is not in its working folder, and exits
# with the status named on a line 'exit N' of the deck.
set stand_in [file join $scratch stand_in]
file mkdir $stand_in
set script [file join $stand_in ngspice]
bench::write_text $script {#!/bin/sh
test -r .spiceinit || { echo "Error: no .spiceinit in the run folder"; exit 1; }
cat "$2"
status=$(sed -n 's/^exit \([0-9]*\)$/\1/p' "$2")
exit ${status:-0}
}
file attributes $script -permissions 0755
set ::env(PATH) "$stand_in:$::env(PATH)"
set spiceinit [makeFile "* kit init" spiceinit_pool $scratch]

# Make a pool spec whose deck is the log to print
proc pool_spec {} {
    return [dict create name pool measurements {delay} positive {delay} \
        deck pool_deck accept pool_accept]
}
proc pool_deck {point} {
    set text "pool_results_begin\ndelay = [dict get $point delay]\npool_results_end\n"
    if {[dict exists $point status]} {
        append text "exit [dict get $point status]\n"
    }
    return $text
}
proc pool_accept {point values} {
    set delay [dict get $values delay]
    if {$delay > 1} {
        error "pool: delay $delay is too long"
    }
    return [list [dict create delay $delay] "delay $delay"]
}
proc pool_point {name delay args} {
    return [dict create name $name label "point $name" delay $delay {*}$args]
}

# Match the last done line by count alone, since under load b can end after c
test pool-results {the pool runs every point in its folder and returns every result} -body {
    set folder [file join $scratch pool_good]
    set points [list [pool_point a 0.1] [pool_point b 0.2] [pool_point c 0.3]]
    lassign [bench::run_points [pool_spec] $folder $points 2 $spiceinit] results wall
    list [lsort -index 0 [lmap {name result} $results {list $name [dict get $result delay]}]] \
        [file exists [file join $folder b ngspice.log]] \
        [file exists [file join $folder c .spiceinit]]
} -result {{{a 0.1} {b 0.2} {c 0.3}} 1 1} -match glob -output "*pool: done ? (3/3)*"

test pool-exit-status {a run that exits non-zero fails the pool, and no new run starts} -body {
    set folder [file join $scratch pool_status]
    set points [list [pool_point a 0.1 status 2] [pool_point b 0.2] [pool_point c 0.3]]
    list [catch {bench::run_points [pool_spec] $folder $points 1 $spiceinit} message] \
        $message [file exists [file join $folder b ngspice.log]]
} -match glob -result "1 {pool: 1 of 3 runs failed, 2 not started:\na (log */a/ngspice.log):\nngspice exited with status 2} 0" \
    -output "*pool: FAIL a (1/3)*"

test pool-accept-fails {a run whose figures the runner refuses fails the pool} -body {
    set folder [file join $scratch pool_accept]
    set points [list [pool_point a 0.1] [pool_point b 5.0]]
    catch {bench::run_points [pool_spec] $folder $points 2 $spiceinit} message
    set message
} -match glob -result "pool: 1 of 2 runs failed, 0 not started:\nb (log */b/ngspice.log):\ndelay 5.0 is too long" \
    -output "*pool: FAIL b (?/2)*"

test pool-retry {a too-small time step is retried with the next change of the deck} -body {
    set folder [file join $scratch pool_retry]
    set spec [dict merge [pool_spec] [dict create retries {{{step A} {step B}} {{step B} {step C}}}]]
    set point [pool_point a 0.1 status 1]
    proc pool_deck {point} {
        return "step A\ndoAnalyses: TRAN:  Timestep too small\nexit 1\n"
    }
    try {
        catch {bench::run_points $spec $folder [list $point] 1 $spiceinit} message
    } finally {
        proc pool_deck {point} {
            set text "pool_results_begin\ndelay = [dict get $point delay]\npool_results_end\n"
            if {[dict exists $point status]} {
                append text "exit [dict get $point status]\n"
            }
            return $text
        }
    }
    list [string match "*1 of 1 runs failed*exited with status 1*" $message] \
        [string trim [lindex [split [bench::read_text pool [file join $folder a pool.sp]] \n] 0]]
} -match glob -result {1 {step C}} -output "*retry a with*retry a with*FAIL a*"

test pool-retry-passes {a retried run that then passes gives its result} -body {
    set folder [file join $scratch pool_retry_pass]
    set spec [dict merge [pool_spec] [dict create retries {{{Timestep too small} {fine}}}]]
    proc pool_deck {point} {
        return "pool_results_begin\ndelay = 0.4\npool_results_end\nTimestep too small\n"
    }
    try {
        lassign [bench::run_points $spec $folder [list [pool_point a 0.4]] 1 $spiceinit] results
    } finally {
        proc pool_deck {point} {
            set text "pool_results_begin\ndelay = [dict get $point delay]\npool_results_end\n"
            if {[dict exists $point status]} {
                append text "exit [dict get $point status]\n"
            }
            return $text
        }
    }
    dict get $results a delay
} -match glob -result 0.4 -output "*retry a with*done a*"

test retry-change-missing {a retry change that does not apply to the deck fails} -body {
    bench::retry_deck "tran 1n 2u" {{tran 0.5n } {tran 0.25n }}
} -returnCodes error -match glob -result "*does not apply to the deck"

test pool-garbled {a run with a garbled measurement fails the pool} -body {
    set folder [file join $scratch pool_garbled]
    catch {bench::run_points [pool_spec] $folder [list [pool_point a 0.1.2]] 1 $spiceinit} message
    set message
} -match glob -result "*measurement delay has a garbled number: 0.1.2" -output "*FAIL a*"

test pool-run-times {the run times give the shortest, median and longest} -body {
    bench::run_times {a {seconds 3.0} b {seconds 1.0} c {seconds 2.0}}
} -result {1.0 2.0 3.0}

# Format tables

test rst-table {a simple table is as wide as its widest cell} -body {
    bench::rst_table {Corner Rise} {{tt_cold 0.23} {ss 10.5}}
} -result "=======  ====\nCorner   Rise\n=======  ====\ntt_cold  0.23\nss       10.5\n=======  ====\n"

# Report and exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
# Clocks of each corner's rails

test clocks-read {the clock file gives each corner its three rails' clocks} -body {
    dict get [bench::read_clocks test [file join $cases clocks_rails.csv]] ss_hot
} -result {0.75 1.0500 0.9 1.5600 1.0 1.9700}

test clocks-missing {a missing clock file fails} -body {
    bench::read_clocks test [file join $cases no_such_clocks.csv]
} -returnCodes error -match glob -result "*no_such_clocks.csv*"

test clocks-garbled {a garbled clock fails with its corner and rail} -body {
    set text [bench::read_text test [file join $cases clocks_rails.csv]]
    bench::read_clocks test [makeFile [string map {1.5600 1.5x00} $text] clocks_garbled.csv]
} -returnCodes error -match glob -result "*garbled clock for ss_hot at 0.9 V: '1.5x00'"

test clocks-zero {a clock of zero fails} -body {
    set text [bench::read_text test [file join $cases clocks_rails.csv]]
    bench::read_clocks test [makeFile [string map {2.6500 0} $text] clocks_zero.csv]
} -returnCodes error -match glob -result "*garbled clock for ff_hot at 1.0 V: '0'"

test clocks-no-corner {a file without one of the six corners fails} -body {
    set lines [split [bench::read_text test [file join $cases clocks_rails.csv]] \n]
    bench::read_clocks test [makeFile [join [lrange $lines 0 end-2] \n] clocks_short.csv]
} -returnCodes error -match glob -result "*has no clocks for ff_hot"

test clocks-no-column {a file without a rail's column fails} -body {
    bench::read_clocks test [makeFile "corner,f_075_mhz,f_090_mhz\ntt_cold,1,2" clocks_two.csv]
} -returnCodes error -match glob -result "*has no f_100_mhz column"

test clocks-option {--clocks takes a file, and wants one} -body {
    list [dict get [bench::parse_arguments test {--clocks c.csv}] clocks] \
        [catch {bench::parse_arguments test {--clocks}}]
} -result {c.csv 1}

cleanupTests
if {$failed > 0} {
    exit 1
}
