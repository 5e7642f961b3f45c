# Stage delay runner tests
#
# Tests the bench's own code in bench/stage_delay.tcl: its reading of a
# hand-made ngspice log from tests/cases/, the chain check, the deck, the
# points and the command line. The shared parsing and the run pool are
# tested in tests/ngspice.test. No simulation runs.
#
# Usage: tclsh tests/stage_delay.test

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $root tests cases]

# Load the runner without running it
source [file join $root bench stage_delay.tcl]

# Read one case file
proc case {name} {
    return [bench::read_text test [file join $::cases stage_delay_$name.txt]]
}

# Read logs with the bench's spec

test parse-good {a good log gives both delays in seconds} -body {
    bench::parse_log $stage_delay::spec [case good]
} -result {rise_delay 1.298801e-08 fall_delay 1.295271e-08}

test accept-good {a good run gives rise, fall and mean delay in ns} -body {
    set values [bench::judge_run $stage_delay::spec [case good] 0]
    lassign [stage_delay::accept [stage_delay::point tt_cold mos_tt -40 0.75 1] $values] result summary
    list [format %.4f [dict get $result rise]] [format %.4f [dict get $result fall]] \
        [format %.4f [dict get $result mean]] $summary
} -result {12.9880 12.9527 12.9704 {rise 12.988 ns, fall 12.953 ns}}

test parse-zero {a zero delay fails, both delays must be positive} -body {
    bench::parse_log $stage_delay::spec [case zero]
} -returnCodes error -match glob -result "*fall_delay is not positive*"

test parse-missing {a log missing one measurement fails and names it} -body {
    bench::parse_log $stage_delay::spec [case missing]
} -returnCodes error -match glob -result "*measurement fall_delay is missing*"

test spec-deck {the deck prints exactly the measurements of the spec between its markers} -body {
    set deck [bench::read_text test $stage_delay::template]
    regexp {echo stage_delay_results_begin\n(.*)\necho stage_delay_results_end} $deck -> block
    regsub -all {print } $block {} block
    list [lsort [split $block \n]] [lsort [dict get $stage_delay::spec measurements]]
} -result {{fall_delay rise_delay} {fall_delay rise_delay}}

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
    set deck [stage_delay::deck $point]
    list [regexp {\$\{[A-Za-z_]} $deck] \
        [string match "*.lib cornerMOSlv.lib mos_tt\n.temp -40\n*" $deck] \
        [string match "*val=0.45 rise=1 targ v(out) val=0.45 rise=1*" $deck] \
        [string match "*set num_threads=1*" $deck]
} -result {0 1 1 1}

test stages-one {one stage under test runs from in to out} -body {
    stage_delay::stage_lines 1
} -result "xdut1 in out 0 vsense 0 dl_stage"

test stages-three {three stages under test are chained} -body {
    stage_delay::stage_lines 3
} -result "xdut1 in n1 0 vsense 0 dl_stage\nxdut2 n1 n2 0 vsense 0 dl_stage\nxdut3 n2 out 0 vsense 0 dl_stage"

test point-name {a point is named by corner and supply} -body {
    list [dict get [stage_delay::point ss_hot mos_ss 125 0.75 1] name] \
        [dict get [stage_delay::point tt_hot mos_tt 125 0.9 20] name]
} -result {ss_hot_0p75 chain20_tt_hot_0p90}

# Parse the command line

test arguments-default {the runner runs 4 jobs on the schematic without comparison by default} -body {
    bench::parse_arguments stage_delay {}
} -result {jobs 4 compare 0 netlist schematic clocks {}}

test arguments-given {the options are read} -body {
    bench::parse_arguments stage_delay {--compare --jobs 2 --netlist extracted}
} -result {jobs 2 compare 1 netlist extracted clocks {}}

test arguments-bad-netlist {a netlist other than schematic or extracted fails} -body {
    bench::parse_arguments stage_delay {--netlist layout}
} -returnCodes error -result "stage_delay: --netlist takes schematic or extracted, not layout"

test arguments-netlist-value {--netlist without a value fails} -body {
    bench::parse_arguments stage_delay {--netlist}
} -returnCodes error -match glob -result "stage_delay: --netlist needs a value*"

test arguments-bad-jobs {a job count of zero fails} -body {
    bench::parse_arguments stage_delay {--jobs 0}
} -returnCodes error -match glob -result "*--jobs needs a positive integer, not 0*"

test arguments-unknown {an unknown argument fails} -body {
    bench::parse_arguments stage_delay {--fast}
} -returnCodes error -match glob -result "*unknown argument --fast*"

# Check the corners against the controller limits

test corners-limits {the six corners are those of the controller limits} -body {
    set text [bench::read_text test [file join $root signoff controller.limits.toml]]
    set found {}
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        regexp {name = "(\w+)"} $block -> name
        regexp {process = "(\w+)"} $block -> process
        regexp {temp = (-?\d+)} $block -> temp
        lappend found $name [list mos_$process $temp]
    }
    expr {$found eq [lrange $stage_delay::corners 0 end]}
} -result 1

# Choose the netlist

test netlist-schematic {the schematic netlist is the one mistyrail writes} -body {
    lassign [stage_delay::select_netlist schematic] path hint
    list [file tail [file dirname $path]] [file tail $path] $hint \
        [file tail $stage_delay::netlist]
} -result {netlist dl_stage.spice {tclsh tool/mistyrail.tcl netlist} dl_stage.spice}

test netlist-extracted {the extracted netlist is the one signoff extract writes, and the deck uses it} -body {
    lassign [stage_delay::select_netlist extracted] path hint
    set deck [stage_delay::deck [stage_delay::point tt_cold mos_tt -40 0.9 1]]
    stage_delay::select_netlist schematic
    list [file tail [file dirname $path]] [file tail $path] $hint \
        [string match "*.include \"$path\"*" $deck]
} -result {extracted dl_stage.spice {signoff extract signoff/controller.toml dl_stage} 1}

test netlist-extracted-missing {a missing extracted netlist fails and names signoff extract} -body {
    lassign [stage_delay::select_netlist extracted] path hint
    stage_delay::select_netlist schematic
    bench::require_netlist stage_delay [file join [temporaryDirectory] dl_stage.spice] $hint
} -returnCodes error -match glob -result "stage_delay: *dl_stage.spice is missing, run `signoff extract signoff/controller.toml dl_stage` first"

# Report and exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
