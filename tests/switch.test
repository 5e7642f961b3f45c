# Tests of the power switch model: losses, widths and driver taper
#
# The procedures of tool/model.tcl and tool/flow.tcl run in this
# interpreter on made-up finger figures. No test runs ngspice.

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root tool mistyrail.tcl]
mistyrail::load_bench

set limits [mistyrail::read_limits [file join $root signoff controller.limits.toml]]

# Give two corners unequal fingers, b worse although a has the higher rp
#
# a conducts 0.75 x 200 + 0.25 x 60 = 165 ohm, b 0.75 x 190 + 0.25 x 100
# = 167.5 ohm.
set corner_a {rp 200 rn 60 qp 0.016 qn 0.018}
set corner_b {rp 190 rn 100 qp 0.017 qn 0.019}

# Format a list of numbers
proc figures {format values} {
    lmap value $values {format $format $value}
}

# Losses and efficiency

test loss-conduction-hand {the conduction loss matches a hand calculation} -body {
    # (20 mA)^2 x (0.75 x 2 + 0.25 x 3 + 0.1 ohm) = 4e-4 A^2 x 2.35 ohm = 0.94 mW
    format %.6f [mistyrail::conduction_loss 2 3]
} -result 0.940000

test loss-gate-hand {the gate loss matches a hand calculation} -body {
    # (1.5 + 0.5 pC) x 1.2 V x 16 MHz = 38.4 uW
    format %.6f [mistyrail::gate_loss 1.5 0.5]
} -result 0.038400

test loss-diode-hand {the body-diode loss matches a hand calculation} -body {
    # 2 x 1.5 ns x 0.7 V x 20 mA x 16 MHz = 672 uW
    format %.6f [mistyrail::diode_loss]
} -result 0.672000

test efficiency-hand {the efficiency matches a hand calculation} -body {
    # 18 mW / (18 + 0.94 + 0.0384 + 0.672 + 0.06 mW) = 91.3223%
    format %.4f [mistyrail::switch_efficiency 2 3 1.5 0.5 0.06]
} -result 91.3223

test efficiency-losses-named {every loss is given by name} -body {
    figures %.4f [dict values [mistyrail::switch_losses 2 3 1.5 0.5 0.06]]
} -result {0.9400 0.0384 0.6720 0.0600}

test loss-garbled {a garbled, zero, negative, hexadecimal or infinite figure fails} -body {
    lmap value {2x 0 -1 {} 0x10 Inf { 2}} {
        catch {mistyrail::conduction_loss $value 3}
    }
} -result {1 1 1 1 1 1 1}

test loss-garbled-message {a garbled charge fails with its name} -body {
    mistyrail::gate_loss 1.5 0.5p
} -returnCodes error -result "mistyrail: gate loss: qn must be a positive number, not 0.5p"

test efficiency-garbled-controller {a missing controller power fails} -body {
    mistyrail::switch_efficiency 2 3 1.5 0.5 {}
} -returnCodes error -match glob -result "*controller_mw must be a positive number, not "

# Width ratio and worst corner

test ratio-hand {the width ratio matches a hand calculation} -body {
    # sqrt(0.75 x 300 / (0.25 x 25)) = sqrt(36) = 6
    format %.6f [mistyrail::width_ratio 300 25]
} -result 6.000000

test worst-finger-either-order {the worst finger pair is found in both orders} -body {
    global corner_a corner_b
    list [mistyrail::worst_finger_corner [dict create a $corner_a b $corner_b]] \
        [mistyrail::worst_finger_corner [dict create b $corner_b a $corner_a]]
} -result {b b}

test choose-either-order {the choice takes its ratio and lowest corner alike in both orders} -body {
    global corner_a corner_b
    set one [mistyrail::choose_switches [dict create a $corner_a b $corner_b] 90 0.06]
    set two [mistyrail::choose_switches [dict create b $corner_b a $corner_a] 90 0.06]
    list [expr {$one eq [dict replace $two]}] [dict get $one ratio_corner] [dict get $one corner] \
        [dict get $one fingers_p] [dict get $one fingers_n]
} -result {1 b b 68 28}

test choose-ratio {the fingers split near the worst corner's ratio} -body {
    global corner_b
    set choice [mistyrail::choose_switches [dict create b $corner_b] 90 0.06]
    # sqrt(0.75 x 190 / (0.25 x 100)) = 2.387, and 68 / 28 = 2.429
    list [format %.3f [dict get $choice ratio]] \
        [format %.3f [expr {double([dict get $choice fingers_p]) / [dict get $choice fingers_n]}]]
} -result {2.387 2.429}

test choose-target-just-met {an efficiency just at the target is enough} -body {
    global corner_a corner_b
    set fingers [dict create a $corner_a b $corner_b]
    set choice [mistyrail::choose_switches $fingers 90 0.06]
    set again [mistyrail::choose_switches $fingers [dict get $choice efficiency] 0.06]
    list [dict get $again fingers_p] [dict get $again fingers_n] \
        [expr {[dict get $choice efficiency] >= 90}]
} -result {68 28 1}

test choose-target-just-missed {an efficiency just below the target takes the next wider switches} -body {
    global corner_a corner_b
    set fingers [dict create a $corner_a b $corner_b]
    set choice [mistyrail::choose_switches $fingers 90 0.06]
    set target [expr {[dict get $choice efficiency] + 1e-6}]
    set wider [mistyrail::choose_switches $fingers $target 0.06]
    list [expr {[dict get $wider fingers_p] + [dict get $wider fingers_n]}] \
        [expr {[dict get $wider efficiency] >= $target}]
} -result {97 1}

# Charge headroom

test headroom-hand {the charge headroom matches a hand calculation} -body {
    # 10 fingers of 200 ohm and 5 of 60 ohm are 20 and 12 ohm. At 0.75 V
    # the duty is 0.625, so the path is 0.625 x 20 + 0.375 x 12 + 0.1 =
    # 17.1 ohm, 342 mV at 20 mA, and 75 - 342 = -267 mV are left.
    format %.3f [mistyrail::charge_headroom {rp 200 rn 60} 10 5 0.75 20]
} -result -267.000

test choose-headroom-binds {a headroom that efficiency alone misses widens the switches} -body {
    global corner_a corner_b
    set fingers [dict create a $corner_a b $corner_b]
    set plain [mistyrail::choose_switches $fingers 90 0.06]
    set held [mistyrail::choose_switches $fingers 90 0.06 {share 0.5 vout 0.75}]
    list [expr {[dict get $held fingers_p] + [dict get $held fingers_n]
            > [dict get $plain fingers_p] + [dict get $plain fingers_n]}] \
        [expr {[dict get $held headroom_mv] >= 37.5}] [dict get $held headroom_corner]
} -result {1 1 b}

test choose-headroom-either-order {the least headroom is found in both orders} -body {
    global corner_a corner_b
    set one [mistyrail::choose_switches [dict create a $corner_a b $corner_b] 90 0.06 {share 0.5 vout 0.75}]
    set two [mistyrail::choose_switches [dict create b $corner_b a $corner_a] 90 0.06 {share 0.5 vout 0.75}]
    list [expr {$one eq [dict replace $two]}] [dict get $one headroom_corner]
} -result {1 b}

test choose-headroom-just-met {a headroom just at the need is enough, and one finger fewer misses it} -body {
    global corner_a corner_b
    set fingers [dict create a $corner_a b $corner_b]
    set held [mistyrail::choose_switches $fingers 90 0.06 {share 0.5 vout 0.75}]
    set share [expr {[dict get $held headroom_mv] / 75.0}]
    set again [mistyrail::choose_switches $fingers 90 0.06 [list share $share vout 0.75]]
    set past [mistyrail::choose_switches $fingers 90 0.06 [list share [expr {$share + 1e-9}] vout 0.75]]
    list [expr {[dict get $again fingers_p] + [dict get $again fingers_n]
            == [dict get $held fingers_p] + [dict get $held fingers_n]}] \
        [expr {[dict get $past fingers_p] + [dict get $past fingers_n]
            > [dict get $held fingers_p] + [dict get $held fingers_n]}]
} -result {1 1}

test choose-headroom-garbled {a garbled headroom share fails} -body {
    global corner_a corner_b
    mistyrail::choose_switches [dict create a $corner_a b $corner_b] 90 0.06 {share 0.5x vout 0.75}
} -returnCodes error -match glob -result "*share must be a positive number, not 0.5x*"

test choose-narrower-misses {one finger fewer misses the target at the lowest corner} -body {
    global corner_a corner_b
    # 96 fingers split 2.387 to 1 give 68 PMOS and 28 NMOS, 95 give 67 and 28
    list [expr {[dict get [mistyrail::predict_switches $corner_b 68 28 0.06] efficiency] >= 90}] \
        [expr {[dict get [mistyrail::predict_switches $corner_b 67 28 0.06] efficiency] < 90}]
} -result {1 1}

test choose-unreachable {a target that no width reaches fails with the best reached} -body {
    global corner_a corner_b
    mistyrail::choose_switches [dict create a $corner_a b $corner_b] 99 0.06
} -returnCodes error -match glob -result "mistyrail: no switches of up to 2000 fingers reach 99.00% and the charge headroom, the best reach *% at b with * PMOS and * NMOS fingers"

test choose-missing-figure {a corner without its gate charge fails} -body {
    global corner_a
    mistyrail::choose_switches [dict create a $corner_a b {rp 190 rn 100 qp 0.017}] 90 0.06
} -returnCodes error -result "mistyrail: finger figures of b have no qn"

test choose-garbled-figure {a garbled finger resistance fails} -body {
    global corner_a
    mistyrail::choose_switches [dict create a $corner_a b {rp 19o rn 100 qp 0.017 qn 0.019}] 90 0.06
} -returnCodes error -result "mistyrail: finger figures of b: rp must be a positive number, not 19o"

test choose-no-corners {no finger figures at all fails} -body {
    mistyrail::choose_switches {} 90 0.06
} -returnCodes error -result "mistyrail: no finger figures to size the switches from"

test choose-garbled-target {a garbled target fails} -body {
    global corner_a
    mistyrail::choose_switches [dict create a $corner_a] 9O 0.06
} -returnCodes error -result "mistyrail: switch choice: target must be a positive number, not 9O"

# Limits and sizes

test limits-efficiency-rows {the target and controller power come from the limits file} -body {
    global limits
    mistyrail::spec_unit $limits efficiency %
    mistyrail::spec_unit $limits controller_power uW
    list [mistyrail::spec_bound $limits efficiency min] \
        [mistyrail::spec_bound $limits controller_power max]
} -result {80 60}

test limits-wrong-unit {a row in another unit fails} -body {
    global limits
    mistyrail::spec_unit $limits controller_power mW
} -returnCodes error -result "mistyrail: limits row controller_power must be in mW"

test sizing-margin-default {the default sizing file sets the efficiency margin} -body {
    global root
    dict get [mistyrail::read_sizing [file join $root tool sizing.tcl]] sw_efficiency_margin
} -result 10

test sizing-margin-missing {a sizing file without the margin fails} -body {
    mistyrail::size_of {sw_l 0.13} sw_efficiency_margin
} -returnCodes error -match glob -result "mistyrail: sizing file * does not set sw_efficiency_margin"

test size-margin-missing-early {size stops on a sizing file without the margin before simulating} -body {
    global root
    set sizing [makeFile [string map {"set sw_efficiency_margin 10" ""} \
        [bench::read_text test [file join $root tool sizing.tcl]]] no_margin.tcl]
    set build [makeDirectory no_margin_build]
    set status [catch {
        exec [info nameofexecutable] [file join $root tool mistyrail.tcl] size \
            --sizing $sizing --build $build 2>@1
    } output]
    list $status [regexp {does not set sw_efficiency_margin} $output] \
        [regexp {measuring|start } $output] [file exists [file join $build sizing.tcl]]
} -result {1 1 0 0}

test switch-target {the target adds the margin to the efficiency row's minimum} -body {
    global limits
    mistyrail::switch_target {sw_efficiency_margin 10} $limits
} -result {90 80 10 0.06}

# Driver taper

test taper-hand {the taper of a 600 um switch matches a hand calculation} -body {
    # F = (600 / 0.9)^(1/4) = 5.0813. Inputs 0.9, 4.5732, 23.238 and
    # 118.08 um give wn 0.3, 1.5244, 7.746, 39.36 and wp twice that.
    # 15.492 um takes 2 fingers of 7.746, snapped to 7.75, and 78.72 um
    # takes 8 of 9.84.
    lmap stage [mistyrail::driver_taper 600] {
        dict values $stage
    }
} -result {{0.30 1 0.60 1} {1.52 1 3.05 1} {7.75 1 15.50 2} {39.36 4 78.72 8}}

test taper-fanout {the last stage drives the switch at the same fanout} -body {
    set fanout [mistyrail::driver_fanout 600]
    set last [lindex [mistyrail::driver_taper 600] end]
    list [format %.4f $fanout] \
        [format %.2f [expr {600 / ([dict get $last wn] + [dict get $last wp])}]]
} -result {5.0813 5.08}

test taper-finger-edge {exactly 10 um is one finger and just past it two} -body {
    list [mistyrail::driver_fingers 10.0] [mistyrail::driver_fingers 10.02] \
        [mistyrail::driver_fingers 15] [mistyrail::driver_fingers 0.3]
} -result {{10.00 1} {10.02 2} {15.00 2} {0.30 1}}

test taper-names {the driver sizes are every drv_ size of the gate_driver template} -body {
    global root
    set channel [open [file join $root spice gate_driver.spice] r]
    set text [read $channel]
    close $channel
    set used [lsort -unique [regexp -all -inline {drv_\w+} $text]]
    expr {$used eq [lsort [dict keys [mistyrail::driver_sizes 890 280]]]}
} -result 1

test taper-too-narrow {a switch no wider than the first stage fails} -body {
    mistyrail::driver_taper 0.9
} -returnCodes error -result "mistyrail: a switch of 0.9 um is no wider than the driver's 0.9 um input"

test taper-garbled {a missing or garbled switch width fails} -body {
    list [catch {mistyrail::driver_taper {}} one] [catch {mistyrail::driver_taper 6OO} two] $two
} -result {1 1 {mistyrail: driver taper: switch_um must be a positive number, not 6OO}}

# Finger deck and results

set finger_log {switch_finger_results_begin
rp_finger = 2.676773e+02
rn_finger = 7.932806e+01
qp_finger = 1.572069e-14
qn_finger = 1.785765e-14
switch_finger_results_end}

test finger-accept {a finger run gives ohm and pC} -body {
    global finger_log
    set values [bench::judge_run $mistyrail::finger_spec $finger_log 0]
    lassign [mistyrail::finger_accept {name ss_hot corner ss_hot} $values] result summary
    list [figures %.4f [dict values [dict filter $result key rp rn]]] \
        [figures %.6f [dict values [dict filter $result key qp qn]]] $summary
} -result {{267.6773 79.3281} {0.015721 0.017858} {rp 267.68 ohm, rn 79.33 ohm, qp 15.72 fC, qn 17.86 fC}}

test finger-missing {a finger run without its gate charge fails} -body {
    global finger_log
    bench::judge_run $mistyrail::finger_spec [string map {"qn_finger = 1.785765e-14\n" ""} $finger_log] 0
} -returnCodes error -result "switch_finger: measurement qn_finger is missing"

test finger-garbled {a garbled finger figure fails} -body {
    global finger_log
    bench::judge_run $mistyrail::finger_spec [string map {2.676773e+02 2.67o773e+02} $finger_log] 0
} -returnCodes error -result "switch_finger: measurement rp_finger has a garbled number: 2.67o773e+02"

test finger-deck {the finger deck has every field set and prints the spec's measurements} -body {
    set deck [mistyrail::finger_deck {section mos_ss temp 125 length 0.13}]
    regexp {echo switch_finger_results_begin\n(.*)\necho switch_finger_results_end} $deck -> block
    regsub -all {print } $block {} block
    list [regexp -line {^[^*].*\$\{} $deck] [regexp {w=10u l=0.13u} $deck] [regexp {vdrain_p_on \S+ 0 DC 1.15\n} $deck] \
        [expr {[lsort [split $block \n]] eq [lsort [dict get $mistyrail::finger_spec measurements]]}]
} -result {0 1 1 1}

# Switch file

test switch-csv {the switch file holds one row of every figure per corner} -body {
    set rows [list [dict merge [mistyrail::predict_switches {rp 200 rn 60 qp 0.016 qn 0.018} 20 10 0.06] \
        {corner a rp_finger 200 rn_finger 60 qp_finger 0.016 qn_finger 0.018}]]
    split [string trim [mistyrail::switch_csv $rows "made by hand"]] \n
} -result {{# made by hand} corner,rp_finger_ohm,rn_finger_ohm,qp_finger_fc,qn_finger_fc,rp_ohm,rn_ohm,qp_pc,qn_pc,efficiency_pct a,200.0000,60.0000,16.0000,18.0000,10.00000,6.00000,0.32000,0.18000,80.423}

cleanupTests
