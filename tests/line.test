# Tests of the line bench's and the decision run's own arithmetic
#
# No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root bench line.tcl]
source [file join $root bench decision.tcl]

set cases [file join $root tests cases]

# Set point

test setpoint-exponential-hand {an exponential delay gives the set point in closed form} -body {
    # ln t = ln 500 - 2 V, so t = 100 ns at V = ln 5 / 2 = 0.8047 V
    set delays [lmap supply {0.75 0.9 1.0} {expr {500.0 * exp(-2.0 * $supply)}}]
    set hand [expr {log(5.0) / 2.0}]
    expr {abs([line::setpoint {0.75 0.9 1.0} $delays 100.0] - $hand) < 1e-6}
} -result 1

test setpoint-outside {a half period longer than the slowest delay has no set point} -body {
    line::setpoint {0.75 0.9 1.0} {400 300 250} 401
} -returnCodes error -match glob -result "*half period 401.00 ns lies outside the decision delays 250.00 to 400.00 ns"

test setpoint-outside-fast {a half period shorter than the fastest delay has no set point} -body {
    line::setpoint {0.75 0.9 1.0} {400 300 250} 249.9
} -returnCodes error -match glob -result "*half period 249.90 ns lies outside*"

test setpoint-garbled {a garbled delay fails} -body {
    line::setpoint {0.75 0.9 1.0} {400 3x0 250} 300
} -returnCodes error -match glob -result "*decision delay must be a positive number, not 3x0"

test figures-hand {frequencies and the signed error match a hand calculation} -body {
    # 500 ns gives 1 MHz and 125 ns 4 MHz; 300 ns at 0.9 V is 5/3 MHz
    set figures [line::figures {500 300 125} [expr {1000.0 / 600.0}]]
    list [format %.4f [dict get $figures f_075_mhz]] [format %.4f [dict get $figures f_100_mhz]] \
        [format %.3f [dict get $figures setpoint_error_mv]]
} -result {1.0000 4.0000 0.000}

test figures-sign {a line slower than predicted places the set point high, and the error is its magnitude} -body {
    set figures [line::figures {510 306 255} [expr {1000.0 / 600.0}]]
    list [expr {[dict get $figures setpoint_signed_mv] > 0}] \
        [expr {[dict get $figures setpoint_error_mv] == abs([dict get $figures setpoint_signed_mv])}]
} -result {1 1}

test predicted-missing-corner {a prediction file without the corner fails} -body {
    line::predicted_mhz [file join $cases predict_two_corners.csv] ss_hot
} -returnCodes error -match glob -result "*has no prediction for the corner ss_hot"

test predicted-garbled {a garbled predicted frequency fails} -body {
    line::predicted_mhz [file join $cases predict_two_corners.csv] tt_hot
} -returnCodes error -match glob -result "*garbled frequency for tt_hot: 1.7x"

test predicted-found {the frequency for 0.9 V is read from its column} -body {
    line::predicted_mhz [file join $cases predict_two_corners.csv] tt_cold
} -result 2.5978

test predicted-missing-file {a missing prediction file fails} -body {
    line::predicted_mhz [file join $cases no_such_predict.csv] tt_cold
} -returnCodes error -match glob -result "*is missing or unreadable"

# Decision

test judge-charge {t20 more than a stage above half the period asks for charge} -body {
    decision::judge_level 270.0 250.0 0.0
} -result {1 1 1}

test judge-discharge {t20 more than a stage below half the period asks for discharge} -body {
    decision::judge_level 230.0 250.0 1.2
} -result {0 0 1}

test judge-wrong-both-ways {a wrong decision is caught on either side} -body {
    list [lindex [decision::judge_level 270.0 250.0 1.2] 2] [lindex [decision::judge_level 230.0 250.0 0.0] 2]
} -result {0 0}

test judge-within-stage {within one stage either decision stands} -body {
    list [decision::judge_level 255.0 250.0 0.0] [decision::judge_level 245.0 250.0 1.2]
} -result {{1 either 1} {0 either 1}}

test judge-garbled {a garbled flop output fails} -body {
    decision::judge_level 270.0 250.0 x
} -returnCodes error -match glob -result "*passed20 must be a voltage, not x"

cleanupTests
