# Power switch runner tests
#
# Tests the bench's own code in bench/power_switch.tcl: its reading of
# the sizing tool's switch file, the comparison with the prediction, the
# judge and the deck. No simulation runs.
#
# Usage: tclsh tests/power_switch.test

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root tool mistyrail.tcl]

# Load the runner without running it
source [file join $root bench power_switch.tcl]

# Write a switch file as mistyrail size does, for corners a and b
proc switch_file {name} {
    set rows {}
    foreach corner {a b} fingers {{200 60} {190 100}} {
        lassign $fingers rp rn
        set figures [dict create rp $rp rn $rn qp 0.016 qn 0.018]
        lappend rows [dict merge [mistyrail::predict_switches $figures 20 10 0.06] \
            [dict create corner $corner rp_finger $rp rn_finger $rn qp_finger 0.016 qn_finger 0.018]]
    }
    return [makeFile [mistyrail::switch_csv $rows "made for the test"] $name]
}

# Change one line of a switch file
proc damaged {name from to} {
    set channel [open [switch_file $name] r]
    set text [read $channel]
    close $channel
    return [makeFile [string map [list $from $to] $text] $name]
}

# Comparison with the prediction

test compare-just-inside-high {a resistance 9.9% above its prediction passes} -body {
    format %.4f [power_switch::compare rp 2.198 2.0 0.10]
} -result 0.0990

test compare-just-past-high {a resistance 10.1% above its prediction fails} -body {
    power_switch::compare rp 2.202 2.0 0.10
} -returnCodes error -result "power_switch: rp is 2.2020 ohm against the predicted 2.0000 ohm, +10.10%, outside 10%"

test compare-just-inside-low {a resistance 9.9% below its prediction passes} -body {
    format %.4f [power_switch::compare rn 1.802 2.0 0.10]
} -result -0.0990

test compare-just-past-low {a resistance 10.1% below its prediction fails} -body {
    power_switch::compare rn 1.798 2.0 0.10
} -returnCodes error -result "power_switch: rn is 1.7980 ohm against the predicted 2.0000 ohm, -10.10%, outside 10%"

test compare-garbled {a garbled measurement or a zero prediction fails} -body {
    list [catch {power_switch::compare rp 2.1x 2.0 0.10} one] $one \
        [catch {power_switch::compare rp 2.1 0 0.10} two] $two
} -result {1 {power_switch: measured rp must be a positive number, not 2.1x} 1 {power_switch: predicted rp must be a positive number, not 0}}

# Switch file

test predicted-tool-file {the runner reads the file that the tool writes} -body {
    # b has 190 / 20 = 9.5 ohm and 100 / 10 = 10 ohm
    list [power_switch::predicted [switch_file tool.csv] b] \
        [power_switch::predicted [switch_file tool.csv] a]
} -result {{9.50000 10.00000} {10.00000 6.00000}}

test predicted-missing {a missing switch file fails} -body {
    power_switch::predicted [file join [temporaryDirectory] no_such_switches.csv] a
} -returnCodes error -match glob -result "power_switch: *no_such_switches.csv is missing or unreadable"

test predicted-short-row {a row with a field missing fails with its line} -body {
    power_switch::predicted [damaged short.csv ",80.423\n" "\n"] a
} -returnCodes error -match glob -result "power_switch: *short.csv line 3 is garbled: a,200.0000,*"

test predicted-garbled-number {a garbled resistance fails} -body {
    power_switch::predicted [damaged number.csv ",10.00000,6.00000," ",10.0O000,6.00000,"] a
} -returnCodes error -match glob -result "power_switch: *number.csv line 3 gives a garbled resistance for a: 10.0O000"

test predicted-garbled-elsewhere {a garbled row of another corner fails too} -body {
    power_switch::predicted [damaged elsewhere.csv ",10.00000,6.00000," ",10.00000,-6.00000,"] b
} -returnCodes error -match glob -result "power_switch: *elsewhere.csv line 3 gives a garbled resistance for a: -6.00000"

test predicted-no-corner {a file without the corner fails} -body {
    power_switch::predicted [switch_file corners.csv] ss_hot
} -returnCodes error -match glob -result "power_switch: *corners.csv has no prediction for the corner ss_hot"

test predicted-repeated {a corner given twice fails} -body {
    power_switch::predicted [damaged twice.csv "\nb," "\na,"] a
} -returnCodes error -match glob -result "power_switch: *twice.csv line 4 repeats the corner a"

test predicted-wrong-header {a header without rn_ohm fails} -body {
    power_switch::predicted [damaged header.csv ",rn_ohm," ",rn_ohms,"] a
} -returnCodes error -match glob -result "power_switch: *header.csv line 2 is not a header with the columns corner, rp_ohm, rn_ohm"

test predicted-empty {an empty file fails} -body {
    power_switch::predicted [makeFile "" empty.csv] a
} -returnCodes error -match glob -result "power_switch: *empty.csv holds no header"

# Judge

test judge-within {a corner within the tolerance gives every column of the table} -body {
    set power_switch::prediction [switch_file judge.csv]
    set figures [power_switch::judge {name a corner a} {rp_ohm 10.5 rn_ohm 5.7}]
    list $figures [expr {[lsort [dict keys $figures]]
        eq [lsort [dict keys $power_switch::columns]]}]
} -result {{rp_ohm 10.5000 rp_predicted_ohm 10.0000 rp_error_pct +5.00 rn_ohm 5.7000 rn_predicted_ohm 6.0000 rn_error_pct -5.00} 1}

test judge-outside {a switch 10.1% off fails and names its corner} -body {
    set power_switch::prediction [switch_file judge.csv]
    power_switch::judge {name b corner b} {rp_ohm 9.5 rn_ohm 11.01}
} -returnCodes error -match glob -result "power_switch: b: rn is 11.0100 ohm against the predicted 10.0000 ohm, +10.10%, outside 10% *"

test judge-both-outside {two switches off are both named} -body {
    set power_switch::prediction [switch_file judge.csv]
    power_switch::judge {name b corner b} {rp_ohm 8.5 rn_ohm 11.01}
} -returnCodes error -match glob -result "power_switch: b: rp is 8.5000 *, and rn is 11.0100 *"

test judge-missing-prediction {a judge without its prediction file fails} -body {
    set power_switch::prediction [file join [temporaryDirectory] gone.csv]
    power_switch::judge {name a corner a} {rp_ohm 10.5 rn_ohm 5.7}
} -returnCodes error -match glob -result "power_switch: *gone.csv is missing or unreadable"

test main-missing-prediction {the runner stops before simulating without a prediction} -body {
    set power_switch::prediction [file join [temporaryDirectory] gone.csv]
    power_switch::main {--jobs 1}
} -returnCodes error -match glob -result "power_switch: *gone.csv is missing, run `tclsh tool/mistyrail.tcl size` first"

# Deck

test deck-measurements {the deck prints exactly the runner's measurements} -body {
    set deck [bench::read_text test $power_switch::template]
    regexp {echo power_switch_results_begin\n(.*)\necho power_switch_results_end} $deck -> block
    regsub -all {print } $block {} block
    list [lsort [split $block \n]] [lsort $power_switch::measurements]
} -result {{rn_ohm rp_ohm} {rn_ohm rp_ohm}}

test deck-fields {the runner sets every field of the deck} -body {
    set deck [bench::read_text test $power_switch::template]
    set values [dict merge [lindex $power_switch::points 1] {models .lib netlists .include}]
    regexp -line {^[^*].*\$\{} [bench::expand power_switch $deck $values]
} -result 0

cleanupTests
