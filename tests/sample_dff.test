# Sample flop runner tests
#
# Tests the flop's own checking code in bench/sample_dff.tcl: the bit
# decoding, the reading of its ngspice logs, the crossing search in a
# waveform, the comparison with ngspice's measurements, the deck and the
# command line. The inputs are the hand-made logs and waveforms in
# tests/cases/. No simulation runs.
#
# Usage: tclsh tests/sample_dff.test

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $root tests cases]

# Load the runner without running it
source [file join $root bench sample_dff.tcl]

# Read one case file
proc case {name} {
    return [bench::read_text test [file join $::cases sample_dff_$name.txt]]
}

# Make the measurements of a good run, with some levels replaced
proc levels {args} {
    set values {q_1 1.2 q_2 4.0e-08 q_3 1.2 q_4 1.2 q_5 4.0e-08
        clk_to_q_fall 2.6e-10 clk_to_q_rise 2.3e-10}
    return [dict merge $values $args]
}

# Decode levels at 1.2 V, where 90% is 1.08 V and 10% is 0.12 V

test decode-high {a level just above 90% of vdd reads 1} -body {
    sample_dff::decode 1.0801 1.2
} -result 1

test decode-below-high {a level just below 90% of vdd is undecided and fails} -body {
    sample_dff::decode 1.0799 1.2
} -returnCodes error -result "sample_dff: level 1.0799 V is between 10% and 90% of 1.20 V, undecided"

test decode-low {a level just below 10% of vdd reads 0} -body {
    sample_dff::decode 0.1199 1.2
} -result 0

test decode-above-low {a level just above 10% of vdd is undecided and fails} -body {
    sample_dff::decode 0.1201 1.2
} -returnCodes error -result "sample_dff: level 0.1201 V is between 10% and 90% of 1.20 V, undecided"

test decode-negative {a level slightly below ground reads 0} -body {
    sample_dff::decode -2.5e-05 1.2
} -result 0

# Check the five bits

test bits-good {the bits of a good run read 1 0 1 1 0} -body {
    sample_dff::check_bits [levels] 1.2
} -result {1 0 1 1 0}

test bits-wrong {a wrong bit fails and names its edge} -body {
    sample_dff::check_bits [levels q_3 4.0e-08] 1.2
} -returnCodes error -result "sample_dff: wrong bits 10010 against 10110:\nq_3 after falling clock edge 3 at 675 ns reads 0 (0.0000 V), expected 1"

test bits-undecided {an undecided bit fails and names its edge} -body {
    sample_dff::check_bits [levels q_4 0.6] 1.2
} -returnCodes error -result "sample_dff: wrong bits 101?0 against 10110:\nq_4 after falling clock edge 4 at 925 ns: level 0.6000 V is between 10% and 90% of 1.20 V, undecided, expected 1"

test bits-all-listed {every wrong bit is listed} -body {
    sample_dff::check_bits [levels q_1 0.0 q_5 1.2] 1.2
} -returnCodes error -match glob -result "*q_1 after falling clock edge 1 at 175 ns reads 0*\nq_5 after falling clock edge 5 at 1175 ns reads 1*"

test bits-rising-edge {a flop that samples on the rising edge reads the complement} -body {
    sample_dff::check_bits [levels q_1 0.0 q_2 1.2 q_3 0.0 q_4 0.0 q_5 1.2] 1.2
} -returnCodes error -match glob -result "sample_dff: wrong bits 01001 against 10110:*"

# Read the flop's logs

test log-good {a good log gives bits and clock-to-q times in ns} -body {
    set values [bench::judge_run $sample_dff::spec [case good] 0]
    lassign [sample_dff::accept [sample_dff::point tt_cold mos_tt -40] $values] result summary
    list [dict get $result bits] [format %.4f [dict get $result rise]] \
        [format %.4f [dict get $result fall]] $summary
} -result {{1 0 1 1 0} 0.2314 0.2617 {bits 10110, clk to q rise 0.2314 ns, fall 0.2617 ns}}

test log-missing {a log whose clock-to-q measure failed fails and names it} -body {
    bench::judge_run $sample_dff::spec [case missing] 0
} -returnCodes error -match glob -result "sample_dff: ngspice reported: Error: measure  clk_to_q_rise*measurement clk_to_q_fall is missing\nmeasurement clk_to_q_rise is missing"

test log-garbled {a garbled level fails} -body {
    bench::judge_run $sample_dff::spec [case garbled] 0
} -returnCodes error -result "sample_dff: measurement q_3 has a garbled number: 1.2000.00e+00"

test log-wrong-bit {a log with a wrong bit fails in the runner's check, naming the edge} -body {
    set values [bench::judge_run $sample_dff::spec [case wrong_bit] 0]
    sample_dff::accept [sample_dff::point tt_cold mos_tt -40] $values
} -returnCodes error -match glob -result "sample_dff: wrong bits 10010 against 10110:\nq_3 after falling clock edge 3 at 675 ns reads 0*"

test log-undecided {a log with a level in between fails in the runner's check} -body {
    set values [bench::judge_run $sample_dff::spec [case undecided] 0]
    sample_dff::accept [sample_dff::point tt_cold mos_tt -40] $values
} -returnCodes error -match glob -result "*q_4 after falling clock edge 4 at 925 ns: level 0.6000 V*undecided*"

test log-zero-delay {a zero clock-to-q time fails} -body {
    bench::parse_log $sample_dff::spec [string map {"clk_to_q_rise = 2.314151e-10" "clk_to_q_rise = 0"} [case good]]
} -returnCodes error -result "sample_dff: measurement clk_to_q_rise is not positive: 0"

test log-killed {a killed run fails} -body {
    bench::judge_run $sample_dff::spec [case good] "was killed by SIGTERM"
} -returnCodes error -result "sample_dff: ngspice was killed by SIGTERM"

# Find crossings by linear interpolation

test crossing-known {a rising crossing lies a quarter of the way into its step} -body {
    format %.6e [sample_dff::crossing {0 1e-9 2e-9 3e-9} {0 0.4 1.2 1.2} 0.6 rise 1]
} -result 1.250000e-09

test crossing-count {the second falling crossing is found} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    format %.6e [sample_dff::crossing $times {1.2 0 1.2 1.2 0.3 0} 0.6 fall 2]
} -result 3.666667e-09

test crossing-after {a crossing before the given time is not counted} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    format %.6e [sample_dff::crossing $times {0 1.2 0 1.2 1.2} 0.6 rise 1 1e-9]
} -result 2.500000e-09

test crossing-never {a waveform that never crosses fails} -body {
    sample_dff::crossing {0 1e-9 2e-9} {1.2 1.1 1.2} 0.6 fall 1
} -returnCodes error -result "sample_dff: the waveform crosses 0.600 V falling 0 times, not 1"

test waves-known {the clock-to-q times of a hand-made waveform are found} -body {
    set figures [sample_dff::measure_waves [case waves_known] 1.2]
    lmap arc {clk_to_q_fall clk_to_q_rise} {
        lmap key {clock q delay} {format %.4f [dict get $figures $arc $key]}
    }
} -result {{5.5000 6.6000 1.1000} {9.3000 10.1500 0.8500}}

test waves-flat {a q that never switches fails} -body {
    sample_dff::measure_waves [case waves_flat] 1.2
} -returnCodes error -result "sample_dff: clk_to_q_fall: v(q) does not fall after falling clock edge 2: the waveform crosses 0.600 V falling 0 times, not 1 after 5.5000 ns"

test waves-garbled {a waveform line with a missing column fails} -body {
    sample_dff::measure_waves [case waves_garbled] 1.2
} -returnCodes error -result "sample_dff: garbled waveform line 6: 4.00000000e-09  1.20000000e+00"

test waves-header {a waveform with other vectors fails} -body {
    sample_dff::parse_waves " time v(clk) v(qload)\n 0 0 0\n 1e-9 1.2 1.2\n"
} -returnCodes error -result "sample_dff: waveform header is 'time v(clk) v(qload)', not 'time v(clk) v(q)'"

test waves-empty {a waveform with one point fails} -body {
    sample_dff::parse_waves " time v(clk) v(q)\n 0 0 0\n"
} -returnCodes error -result "sample_dff: waveform has 1 points, too few to interpolate"

# Compare with ngspice's measurement, 0.2 ns measured

test agree-high-outside {a waveform figure 5.1% high fails} -body {
    sample_dff::check_agreement clk_to_q_rise 0.2 0.2102 0.05
} -returnCodes error -result "sample_dff: clk_to_q_rise: the waveform gives 0.2102 ns and meas 0.2000 ns, a ratio of 1.0510, outside 5%"

test agree-low-outside {a waveform figure 5.1% low fails} -body {
    sample_dff::check_agreement clk_to_q_rise 0.2 0.1898 0.05
} -returnCodes error -match glob -result "*a ratio of 0.9490, outside 5%"

test agree-high-inside {a waveform figure 4.9% high passes} -body {
    format %.3f [sample_dff::check_agreement clk_to_q_rise 0.2 0.2098 0.05]
} -result 1.049

test agree-low-inside {a waveform figure 4.9% low passes} -body {
    format %.3f [sample_dff::check_agreement clk_to_q_rise 0.2 0.1902 0.05]
} -result 0.951

test agree-double {a factor of 2 fails} -body {
    sample_dff::check_agreement clk_to_q_fall 0.2 0.4 0.05
} -returnCodes error -match glob -result "*a ratio of 2.0000, outside 5%"

test agree-unit {a figure in the wrong unit fails} -body {
    sample_dff::check_agreement clk_to_q_fall 0.2 2e-10 0.05
} -returnCodes error -match glob -result "*outside 5%"

test agree-zero {a zero figure fails instead of dividing} -body {
    sample_dff::check_agreement clk_to_q_fall 0 0.2 0.05
} -returnCodes error -result "sample_dff: clk_to_q_fall: the measured figure must be a positive number, not 0"

test agree-default-tolerance {the runner's tolerance is 5%} -body {
    set sample_dff::tolerance
} -result 0.05

test compare-pass {figures that match the waveform pass} -body {
    set result {name tt_cold corner tt_cold supply 1.2 rise 0.85 fall 1.1}
    set table [sample_dff::compare $result [file join $cases sample_dff_waves_known.txt]]
    string match "*clk_to_q_rise  0.8500*1.00000*" $table
} -result 1 -match glob -output "*clk_to_q_fall*1.1000 ns*1.1000 ns*"

test compare-swapped {rise and fall swapped fail} -body {
    set result {name tt_cold corner tt_cold supply 1.2 rise 1.1 fall 0.85}
    sample_dff::compare $result [file join $cases sample_dff_waves_known.txt]
} -returnCodes error -match glob -output * \
    -result "sample_dff: comparison failed:\nclk_to_q_rise: *ratio of 0.7727*\nclk_to_q_fall: *ratio of 1.2941*"

test compare-missing-file {a missing waveform file fails} -body {
    set result {name tt_cold corner tt_cold supply 1.2 rise 0.85 fall 1.1}
    sample_dff::compare $result [file join $cases sample_dff_no_such_file.txt]
} -returnCodes error -match glob -result "sample_dff: *sample_dff_no_such_file.txt is missing or unreadable"

# Check the runner against the deck and the controller limits

test deck-expanded {the deck expands with no field left, on one thread} -body {
    set deck [sample_dff::deck [sample_dff::point ss_hot mos_ss 125]]
    set lines [lsearch -all -inline -not -regexp [split $deck \n] {^\s*\*}]
    list [regexp {\$\{} [join $lines \n]] \
        [string match "*.lib cornerMOSlv.lib mos_ss\n.temp 125\n*" $deck] \
        [string match "*vvdd vdd 0 DC 1.2\n*" $deck] \
        [string match "*val=0.6 fall=2*" $deck] \
        [string match "*set num_threads=1*" $deck] \
        [string match "*wrdata*" $deck]
} -result {0 1 1 1 1 0}

test deck-waves {the comparison deck writes v(clk) and v(q) once, in the same run} -body {
    set deck [sample_dff::deck [sample_dff::point tt_cold mos_tt -40 1]]
    list [regexp -all -line {^wrdata waves.txt v\(clk\) v\(q\)$} $deck] \
        [regexp {tran 0.01n 1450n\n.*wrdata.*\necho sample_dff_results_begin} $deck]
} -result {1 1}

test deck-bits {the runner's bits are those of the deck header} -body {
    set deck [bench::read_text test $sample_dff::template]
    regexp {Bits sampled at the five falling edges: ([01 ]+)\.} $deck -> bits
    list $bits $sample_dff::bits
} -result {{1 0 1 1 0} {1 0 1 1 0}}

test deck-edges {the runner's edges are the deck's falling clock edges, q read 5 ns before the next} -body {
    set deck [bench::read_text test $sample_dff::template]
    regexp {vclk clk 0 PULSE\(0 \$\{supply\} (\d+)n ([\d.]+)n [\d.]+n ([\d.]+)n (\d+)n\)} $deck -> delay rise width period
    set edges {}
    set reads {}
    foreach index {0 1 2 3 4} {
        lappend edges [expr {round($delay + $rise + $width + $index * $period)}]
        lappend reads [expr {round($delay + $rise + $width + ($index + 1) * $period - 5)}]
    }
    set found [lmap {match at} [regexp -all -inline {find v\(q\) at=(\d+)n} $deck] {set at}]
    list [expr {$edges eq $sample_dff::edges}] [expr {$reads eq $found}]
} -result {1 1}

test deck-arcs {the runner's arcs start at the deck's clock edges} -body {
    set deck [bench::read_text test $sample_dff::template]
    lmap arc {clk_to_q_fall clk_to_q_rise} {
        regexp "meas tran $arc trig v\\(clk\\) val=\\\$\\{half\\} fall=(\\d+) targ v\\(q\\) val=\\\$\\{half\\} (rise|fall)=1" $deck -> edge direction
        list [expr {$edge == [dict get $sample_dff::arcs $arc edge]}] \
            [expr {$direction eq [dict get $sample_dff::arcs $arc direction]}]
    }
} -result {{1 1} {1 1}}

test deck-measurements {the deck prints exactly the measurements of the spec} -body {
    set deck [bench::read_text test $sample_dff::template]
    regexp {echo sample_dff_results_begin\n(.*)\necho sample_dff_results_end} $deck -> block
    regsub -all {print } $block {} block
    list [lsort [regexp -all -inline {\S+} $block]] [lsort [dict get $sample_dff::spec measurements]]
} -result [list [lsort {q_1 q_2 q_3 q_4 q_5 clk_to_q_fall clk_to_q_rise}] \
    [lsort {q_1 q_2 q_3 q_4 q_5 clk_to_q_fall clk_to_q_rise}]]

test corners-limits {the six corners are those of the controller limits, at 1.2 V} -body {
    set text [bench::read_text test [file join $root signoff controller.limits.toml]]
    set found {}
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        regexp {name = "(\w+)"} $block -> name
        regexp {process = "(\w+)"} $block -> process
        regexp {vdd = ([\d.]+)} $block -> vdd
        regexp {temp = (-?\d+)} $block -> temp
        lappend found $name [list mos_$process $temp] $vdd
    }
    set expected {}
    dict for {name settings} $sample_dff::corners {
        lappend expected $name $settings $sample_dff::supply
    }
    expr {$found eq $expected}
} -result 1

# Choose the netlist

test netlist-extracted {the extracted netlist is the one signoff extract writes, and the deck uses it} -body {
    lassign [sample_dff::select_netlist extracted] path hint
    set deck [sample_dff::deck [sample_dff::point tt_cold mos_tt -40]]
    sample_dff::select_netlist schematic
    list [file tail [file dirname $path]] [file tail $path] $hint \
        [string match "*.include \"$path\"*" $deck]
} -result {extracted sample_dff.spice {signoff extract signoff/controller.toml sample_dff} 1}

test netlist-extracted-missing {a missing extracted netlist fails and names signoff extract} -body {
    lassign [sample_dff::select_netlist extracted] path hint
    sample_dff::select_netlist schematic
    bench::require_netlist sample_dff [file join $cases sample_dff_no_such_file.spice] $hint
} -returnCodes error -match glob -result "sample_dff: *sample_dff_no_such_file.spice is missing, run `signoff extract signoff/controller.toml sample_dff` first"

# Parse the command line

test arguments-default {the runner runs 4 jobs on the schematic without comparison by default} -body {
    bench::parse_arguments sample_dff {}
} -result {jobs 4 compare 0 netlist schematic clocks {}}

test arguments-given {the options are read} -body {
    bench::parse_arguments sample_dff {--netlist extracted --compare --jobs 3}
} -result {jobs 3 compare 1 netlist extracted clocks {}}

test arguments-bad-netlist {a netlist other than schematic or extracted fails} -body {
    bench::parse_arguments sample_dff {--netlist layout}
} -returnCodes error -result "sample_dff: --netlist takes schematic or extracted, not layout"

test arguments-unknown {an unknown argument fails} -body {
    bench::parse_arguments sample_dff {--quick}
} -returnCodes error -match glob -result "*unknown argument --quick*"

# Report and exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
