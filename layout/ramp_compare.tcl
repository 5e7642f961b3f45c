# ramp_compare layout generator
#
# The comparators and their bias stand in one band along the bottom, and
# the two divider strings stand beside and above it.
#
# The band is one row of devices in eleven groups that alternate PMOS
# and NMOS from the left. Each comparator is a block of four neighbouring
# groups: the mirror's diode, then the tail, pair and load, then the
# mirror's output, the stage and one half of both inverters, then the
# inverters' other halves. The bias stands between the charge and
# discharge blocks. Each group has a tap strip along its bottom under a
# metal1 bar, a p-tap strip at vss under the NMOS groups and an n-tap
# strip at vdd inside each PMOS well.
# Every device stands in its own diffusion with its source on the left,
# and each source, gate and drain rises on its own metal2 strap. Sources
# at vss or vdd drop on metal1 onto their group's bar instead, and one
# strap at the left of each group lifts the bar to its rail track.
#
# The inner nets of a comparator and its output run on metal1 tracks of
# their own just over the devices that they join, so no inner net
# leaves its block, and the outputs are labelled there. Only the inputs,
# the bias and the supplies rise further, into a channel of metal3
# tracks over the band, where each net runs on one track along its span.
#
# The straps stand 0.51 um apart, the metal2 pitch, so a short gate sits
# 0.445 um from its contacts instead of the kit's 0.19 um.
#
# The input pairs sit in the middle of their second groups with the same
# order in each comparator, tail, pair, load, so each input device has a
# wide long device on one side and its partner on the other. The charge
# and discharge comparators are the same drawing, and the floor
# comparator is that drawing with the kinds of its groups swapped.
#
# The ramp takes the lowest track of the channel and vss the one above
# it as a shield. The divider taps vsense, tap9 and level1 take the
# highest track, on the far side of the channel.
#
# Each divider stage is a well of its own at its source potential, with
# its n-tap under a metal1 bar along the bottom, the diode's fingers over
# it and its capacitor on the right. The drain fingers and the gates
# join a metal1 bar over a poly bar along the top. A metal1 link in the
# 1.8 um between two wells (NW.b1) joins the top bar of one stage to the
# bottom bar of the next. The vdd string stands right of the band, from
# level1 on the left, and the vsense string above both, from vsense on
# the left.
#
# Sizes come from the sizing file: the cmp_* sizes and lg_l, lg_wn,
# lg_wp.

# Check the sizes
foreach name {
    cmp_l cmp_wn_input cmp_wp_mirror cmp_wp_stage cmp_wp_input cmp_wn_mirror
    cmp_wn_stage cmp_l_tail cmp_wn_tail cmp_wn_load cmp_wp_tail cmp_wp_load
    cmp_wp_sense cmp_wn_sense cmp_wp_bias cmp_l_bias cmp_w_divider
    cmp_l_divider cmp_w_floor cmp_w_cap cmp_l_cap lg_l lg_wn lg_wp
} {
    draw::on_grid $name [set $name]
    if {[set $name] < 0.13} {
        error "ramp_compare needs $name of at least 0.13 um"
    }
}
foreach name {cmp_ng_divider cmp_ng_floor} {
    if {[set $name] != round([set $name]) || [set $name] < 1} {
        error "ramp_compare needs a whole number of fingers in $name"
    }
}
set divider_finger [draw::on_grid "cmp_w_divider / cmp_ng_divider" \
    [expr {$cmp_w_divider / round($cmp_ng_divider)}]]
set floor_finger [draw::on_grid "cmp_w_floor / cmp_ng_floor" \
    [expr {$cmp_w_floor / round($cmp_ng_floor)}]]

load $cell_name

# Set the vertical plan of the band
#
# The tap strips lie 0.24 um inside the bottom of the PMOS wells (NW.e)
# and the diffusion 0.37 um over them, as in the row cells.
set strap_pitch 0.51
set pad_half 0.15
set bar_bottom 0.21
set bar_top 0.57
set bar_mid 0.39
set device_bottom 0.91
set well_margin 0.31
set well_space 1.80

# Return the contact-to-gate distance of a device
#
# Keep a short gate's contacts one strap pitch from its centre, and a
# narrow device's wide contact ends 0.07 um from its gate (Gat.d).
proc compare_gap {width length} {
    set gap [draw::snap [expr {max(0.19, 0.51 - $length / 2.0)}]]
    if {$width < 0.3 - 1e-6} {
        set gap [expr {max($gap, 0.22)}]
    }
    return $gap
}

# Draw one device with its source column at x
#
# Returns the straps that it needs, each as net, x and the height of its
# via1, and the x of its drain column. A source or drain on the group's
# rail drops onto the bar.
proc compare_device {kind x width length source gate drain rail} {
    upvar #0 device_bottom bottom bar_mid bar_mid
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cut [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set gap [compare_gap $width $length]
    set gate_left [expr {$x + $gap}]
    set gate_right [expr {$gate_left + $length}]
    set gate_x [draw::snap [expr {$gate_left + $length / 2.0}]]
    set drain_x [expr {$gate_right + $gap}]
    set region [expr {max($width, 0.3)}]
    set top [expr {$bottom + $region}]
    set gate_y [expr {$top + 0.32}]

    # Paint the diffusion, with wide ends under the contacts of a narrow device
    if {$width < 0.3 - 1e-6} {
        draw::rect $diffusion [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
        draw::rect $diffusion [expr {$drain_x - 0.15}] $bottom [expr {$drain_x + 0.15}] $top
        draw::rect $diffusion [expr {$x + 0.15}] $bottom [expr {$drain_x - 0.15}] [expr {$bottom + $width}]
    } else {
        draw::rect $diffusion [expr {$x - 0.15}] $bottom [expr {$drain_x + 0.15}] $top
    }

    # Paint the gate and lift it
    #
    # Grow each via1 pad 0.05 um along its strap, because a bare 0.3 um
    # pad sits exactly on the 0.09 um2 metal1 minimum area.
    draw::rect poly $gate_left [expr {$bottom - 0.18}] $gate_right $gate_y
    draw::poly_contact $gate_x $gate_y
    draw::via1 $gate_x $gate_y
    draw::rect m1 [expr {$gate_x - 0.15}] $gate_y [expr {$gate_x + 0.15}] [expr {$gate_y + 0.20}]
    set straps [list [list $gate $gate_x $gate_y]]

    # Contact the source and drain
    foreach {column net} [list $x $source $drain_x $drain] {
        set centres [draw::contact_column $cut $column $bottom $top]
        if {$net eq $rail} {
            draw::rect m1 [expr {$column - 0.13}] $bar_mid [expr {$column + 0.13}] [lindex $centres 0]
        } else {
            draw::via1 $column [lindex $centres end]
            draw::rect m1 [expr {$column - 0.15}] [expr {[lindex $centres end] - 0.20}] \
                [expr {$column + 0.15}] [lindex $centres end]
            lappend straps [list $net $column [lindex $centres end]]
        }
    }
    return [list $straps $drain_x]
}

# Draw one group of the band from its left edge
#
# A device is its name, drain, gate, source, width and length. Returns
# the straps and the group's right edge. A PMOS group's well reaches
# from its left edge to its right edge.
proc compare_group {kind left devices} {
    upvar #0 bar_bottom bar_bottom bar_top bar_top bar_mid bar_mid \
        device_bottom device_bottom well_margin well_margin
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set tie_x [expr {$left + 0.39}]
    set x [expr {$tie_x + 0.51}]
    set straps [list [list $rail $tie_x $bar_mid]]
    set tallest 0.3
    foreach device $devices {
        lassign $device name drain gate source width length
        lassign [compare_device $kind $x $width $length $source $gate $drain $rail] \
            device_straps drain_x
        lappend straps {*}$device_straps
        set tallest [expr {max($tallest, $width)}]
        set x [expr {$drain_x + 0.51}]
    }
    set right [expr {$drain_x + 0.15 + $well_margin}]

    # Paint the tap strip and its bar
    set tap [expr {$kind eq "n" ? "psd" : "nsd"}]
    set tap_cut [expr {$kind eq "n" ? "psc" : "nsc"}]
    draw::rect $tap [expr {$left + 0.24}] 0.24 [expr {$right - 0.24}] 0.54
    draw::rect m1 [expr {$left + 0.24}] $bar_bottom [expr {$right - 0.24}] $bar_top
    for {set x [expr {$left + 0.54}]} {$x < $right - 0.39 + 1e-6} {set x [expr {$x + 0.50}]} {
        draw::rect $tap_cut [expr {$x - 0.08}] 0.31 [expr {$x + 0.08}] 0.47
    }
    draw::via1 $tie_x $bar_mid

    # Paint the well of a PMOS group
    if {$kind eq "p"} {
        draw::rect nwell $left 0 $right [expr {$device_bottom + $tallest + $well_margin}]
    }
    return [list $straps $right]
}

# Describe one NMOS-input comparator
#
# Give each comparator the prefix of its devices, its first device's
# number, the prefix of its nets, its reference and its output. Returns
# its four groups: the mirror's diode, the tail with the pair and the
# load, the mirror's output with the stage and the PMOS of both
# inverters, and their NMOS. Put the pair between the tail and the load,
# which are alike, so that both input devices see a long device and
# their partner. Put each inner net's devices in neighbouring groups,
# and let only the diode's net, whose node swings least, cross the tail.
proc nmos_comparator {prefix first net reference output} {
    foreach name {
        cmp_l cmp_wn_input cmp_wp_mirror cmp_wp_stage cmp_l_tail cmp_wn_tail
        cmp_wn_load cmp_wp_sense cmp_wn_sense lg_l lg_wn lg_wp
    } {
        upvar #0 $name $name
    }
    set diode [list \
        [list X${prefix}[expr {$first + 2}] ${net}a ${net}a vdd $cmp_wp_mirror $cmp_l]]
    set pair [list \
        [list X${prefix}[expr {$first + 4}] ${net}tail nbias vss $cmp_wn_tail $cmp_l_tail] \
        [list X${prefix}[expr {$first + 0}] ${net}a ramp ${net}tail $cmp_wn_input $cmp_l] \
        [list X${prefix}[expr {$first + 1}] ${net}b $reference ${net}tail $cmp_wn_input $cmp_l] \
        [list X${prefix}[expr {$first + 6}] ${net}c nbias vss $cmp_wn_load $cmp_l_tail]]
    set stage [list \
        [list X${prefix}[expr {$first + 3}] ${net}b ${net}a vdd $cmp_wp_mirror $cmp_l] \
        [list X${prefix}[expr {$first + 5}] ${net}c ${net}b vdd $cmp_wp_stage $cmp_l] \
        [list X${prefix}[expr {$first + 7}] ${net}d ${net}c vdd $cmp_wp_sense $lg_l] \
        [list X${prefix}[expr {$first + 9}] $output ${net}d vdd $lg_wp $lg_l]]
    set inverters [list \
        [list X${prefix}[expr {$first + 8}] ${net}d ${net}c vss $cmp_wn_sense $lg_l] \
        [list X${prefix}[expr {$first + 10}] $output ${net}d vss $lg_wn $lg_l]]
    return [list $diode $pair $stage $inverters]
}

lassign [nmos_comparator MA 1 c vsense charge] \
    charge_diode charge_pair charge_stage charge_inverters
lassign [nmos_comparator MB 5 d tap9 discharge] \
    discharge_diode discharge_pair discharge_stage discharge_inverters

# Describe the bias and the floor comparator
#
# Draw the floor comparator as the others with the kinds swapped.
set bias_nmos [list \
    [list XMB2 nbias nbias vss $cmp_wn_tail $cmp_l_tail] \
    [list XMB3 pbias nbias vss $cmp_wn_tail $cmp_l_tail]]
set bias_pmos [list \
    [list XMB1 nbias vss vdd $cmp_wp_bias $cmp_l_bias] \
    [list XMB4 pbias pbias vdd $cmp_wp_tail $cmp_l_tail]]
set floor_diode [list \
    [list XMF10 fa fa vss $cmp_wn_mirror $cmp_l]]
set floor_pair [list \
    [list XMF12 ftail pbias vdd $cmp_wp_tail $cmp_l_tail] \
    [list XMF8 fa ramp ftail $cmp_wp_input $cmp_l] \
    [list XMF9 fb level1 ftail $cmp_wp_input $cmp_l] \
    [list XMF14 fc pbias vdd $cmp_wp_load $cmp_l_tail]]
set floor_stage [list \
    [list XMF11 fb fa vss $cmp_wn_mirror $cmp_l] \
    [list XMF13 fc fb vss $cmp_wn_stage $cmp_l] \
    [list XMF16 fd fc vss $lg_wn $lg_l] \
    [list XMF18 floor fd vss $lg_wn $lg_l]]
set floor_inverters [list \
    [list XMF15 fd fc vdd $lg_wp $lg_l] \
    [list XMF17 floor fd vdd $lg_wp $lg_l]]

# Draw the groups of the band
#
# Share a group between the bias and a comparator's neighbouring group
# of the same kind, and the floor comparator's diode with the discharge
# comparator's inverters.
set groups [list \
    p $charge_diode \
    n $charge_pair \
    p $charge_stage \
    n [concat $charge_inverters $bias_nmos] \
    p [concat $bias_pmos $discharge_diode] \
    n $discharge_pair \
    p $discharge_stage \
    n [concat $discharge_inverters $floor_diode] \
    p $floor_pair \
    n $floor_stage \
    p $floor_inverters]
set straps {}
set x 0
foreach {kind devices} $groups {
    lassign [compare_group $kind $x $devices] group_straps x
    lappend straps {*}$group_straps
}
set band_right $x

# Find the top of the band's wells
set tallest 0.3
foreach {kind devices} $groups {
    if {$kind eq "p"} {
        foreach device $devices {
            set tallest [expr {max($tallest, [lindex $device 4])}]
        }
    }
}
set band_well_top [expr {$device_bottom + $tallest + $well_margin}]

# Return the columns of a divider stage whose well starts at x
#
# Gives the first and last finger columns, the capacitor's columns and
# gate, the ends of the top bar and the well's right edge.
proc divider_columns {x fingers} {
    upvar #0 cmp_l_divider length cmp_l_cap cap_length
    set pitch [expr {0.38 + $length}]
    set first [expr {$x + 0.46}]
    set last [expr {$first + $fingers * $pitch}]
    set cap_source [expr {$last + 0.51}]
    set cap_gate [expr {$cap_source + 0.19}]
    set cap_drain [expr {$cap_gate + $cap_length + 0.19}]
    set cap_x [draw::snap [expr {$cap_gate + $cap_length / 2.0}]]
    return [dict create pitch $pitch first $first last $last \
        cap_source $cap_source cap_gate $cap_gate cap_drain $cap_drain cap_x $cap_x \
        bar_left [expr {$first + $pitch - 0.13}] bar_right [expr {$cap_x + 0.13}] \
        right [expr {$cap_drain + 0.46}]]
}

# Draw one divider stage, its well's lower left corner at x y
proc divider_stage {x y fingers finger} {
    upvar #0 cmp_l_divider length cmp_w_cap cap_width cmp_l_cap cap_length
    set columns [divider_columns $x $fingers]
    dict with columns {}
    set bottom [expr {$y + 0.91}]
    set top [expr {$bottom + $finger}]
    set bar_y [expr {$top + 0.32}]

    # Paint the well, the n-tap and the bottom bar
    draw::rect nwell $x $y $right [expr {$top + 0.31}]
    draw::rect nsd [expr {$x + 0.24}] [expr {$y + 0.24}] [expr {$right - 0.24}] [expr {$y + 0.54}]
    draw::rect m1 [expr {$x + 0.24}] [expr {$y + 0.21}] [expr {$right - 0.24}] [expr {$y + 0.57}]
    for {set tap [expr {$x + 0.54}]} {$tap < $right - 0.39 + 1e-6} {set tap [expr {$tap + 0.50}]} {
        draw::rect nsc [expr {$tap - 0.08}] [expr {$y + 0.31}] [expr {$tap + 0.08}] [expr {$y + 0.47}]
    }

    # Paint the diode's diffusion, gates and poly bar
    draw::rect pdiff [expr {$first - 0.15}] $bottom [expr {$last + 0.15}] $top
    for {set index 0} {$index < $fingers} {incr index} {
        set left [expr {$first + $index * $pitch + 0.19}]
        draw::rect poly $left [expr {$bottom - 0.18}] [expr {$left + $length}] $bar_y
    }
    draw::rect poly [expr {$first + 0.19}] [expr {$bar_y - 0.15}] \
        [expr {$cap_gate + $cap_length}] [expr {$bar_y + 0.15}]

    # Contact the fingers, sources down and drains up
    for {set index 0} {$index <= $fingers} {incr index} {
        set column [expr {$first + $index * $pitch}]
        set centres [draw::contact_column pdc $column $bottom $top]
        if {$index % 2 == 0} {
            draw::rect m1 [expr {$column - 0.13}] [expr {$y + 0.39}] [expr {$column + 0.13}] [lindex $centres 0]
        } else {
            draw::rect m1 [expr {$column - 0.13}] [lindex $centres end] [expr {$column + 0.13}] $bar_y
            draw::poly_contact $column $bar_y
        }
    }

    # Paint the capacitor, its plates down to the bottom bar
    draw::rect pdiff [expr {$cap_source - 0.15}] $bottom [expr {$cap_drain + 0.15}] [expr {$bottom + $cap_width}]
    draw::rect poly $cap_gate [expr {$bottom - 0.18}] [expr {$cap_gate + $cap_length}] $bar_y
    foreach column [list $cap_source $cap_drain] {
        set centres [draw::contact_column pdc $column $bottom [expr {$bottom + $cap_width}]]
        draw::rect m1 [expr {$column - 0.13}] [expr {$y + 0.39}] [expr {$column + 0.13}] [lindex $centres 0]
    }
    draw::poly_contact $cap_x $bar_y

    # Join the gates and drains along the top bar
    draw::rect m1 $bar_left [expr {$bar_y - 0.13}] $bar_right [expr {$bar_y + 0.13}]
}

# Return the width of a divider stage's well
proc divider_width {fingers} {
    return [dict get [divider_columns 0 $fingers] right]
}

# Draw one divider string from left to right
#
# Takes the stages' nets from left to right, each as its source and its
# drain, and links the drain of each stage to the source of its
# neighbour. Returns the x of each link by its net.
proc divider_row {x y stages finger fingers} {
    upvar #0 well_space well_space
    set width [divider_width $fingers]
    set bar_y [expr {$y + 0.91 + $finger + 0.32}]
    set links {}
    set previous {}
    foreach stage $stages {
        lassign $stage high low
        divider_stage $x $y $fingers $finger
        set bar_left [dict get [divider_columns $x $fingers] bar_left]
        if {[llength $previous] > 0} {
            lassign $previous previous_x previous_high previous_low
            set link [expr {$x - $well_space / 2.0}]
            set previous_right [expr {$previous_x + $width - 0.24}]
            set previous_bar [dict get [divider_columns $previous_x $fingers] bar_right]

            # Link the previous drain to this source, or this drain to the previous source
            if {$previous_low eq $high} {
                draw::rect m1 [expr {$previous_bar - 0.13}] [expr {$bar_y - 0.13}] [expr {$link + 0.15}] [expr {$bar_y + 0.13}]
                draw::rect m1 [expr {$link - 0.15}] [expr {$y + 0.21}] [expr {$x + 0.24}] [expr {$y + 0.57}]
                set net $high
            } elseif {$low eq $previous_high} {
                draw::rect m1 [expr {$link - 0.15}] [expr {$bar_y - 0.13}] [expr {$bar_left + 0.13}] [expr {$bar_y + 0.13}]
                draw::rect m1 $previous_right [expr {$y + 0.21}] [expr {$link + 0.15}] [expr {$y + 0.57}]
                set net $low
            } else {
                error "divider stages $previous and $stage share no net"
            }
            draw::rect m1 [expr {$link - 0.15}] [expr {$y + 0.21}] [expr {$link + 0.15}] [expr {$bar_y + 0.13}]
            dict set links $net $link
        }
        set previous [list $x $high $low]
        set x [expr {$x + $width + $well_space}]
    }
    return $links
}

# Name the stages of both strings
set sense_stages {}
for {set index 11} {$index >= 1} {incr index -1} {
    set high [expr {$index == 11 ? "vsense" : "tap$index"}]
    set low [expr {$index == 1 ? "vss" : "tap[expr {$index - 1}]"}]
    lappend sense_stages [list $high $low]
}
set floor_stages {}
for {set index 1} {$index <= 7} {incr index} {
    set high [expr {$index == 7 ? "vdd" : "level$index"}]
    set low [expr {$index == 1 ? "vss" : "level[expr {$index - 1}]"}]
    lappend floor_stages [list $high $low]
}

# Draw the vdd string right of the band
#
# Raise vss from a link left of level1's well, level1 from its link and
# vdd from the left end of its well. The band ends in a PMOS group, so
# its last bar is vdd and stays apart from the link.
set floor_fingers [expr {round($cmp_ng_floor)}]
set floor_left [expr {$band_right + $well_space}]
set floor_links [divider_row $floor_left 0 $floor_stages $floor_finger $floor_fingers]
set floor_pitch [expr {[divider_width $floor_fingers] + $well_space}]
set floor_bar_y [expr {0.91 + $floor_finger + 0.32}]
set vss_link [expr {$floor_left - $well_space / 2.0}]
draw::rect m1 [expr {$vss_link - 0.15}] $bar_bottom [expr {$vss_link + 0.15}] [expr {$floor_bar_y + 0.13}]
draw::rect m1 $vss_link [expr {$floor_bar_y - 0.13}] \
    [expr {[dict get [divider_columns $floor_left $floor_fingers] bar_left] + 0.13}] [expr {$floor_bar_y + 0.13}]
draw::via1 $vss_link $bar_mid
lappend straps [list vss $vss_link $bar_mid]
set level_x [dict get $floor_links level1]
draw::via1 $level_x $bar_mid
lappend straps [list level1 $level_x $bar_mid]
set vdd_x [expr {$floor_left + ([llength $floor_stages] - 1) * $floor_pitch + 0.39}]
draw::via1 $vdd_x $bar_mid
lappend straps [list vdd $vdd_x $bar_mid]
set floor_well_top [expr {0.91 + $floor_finger + 0.31}]

# Collect the span of each net
set spans [dict create]
foreach strap $straps {
    lassign $strap net x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# Name the inner nets and outputs of the comparators
set local_nets {
    ca cb cc cd ctail charge
    da db dc dd dtail discharge
    fa fb fc fd ftail floor
}
set local_pitch 0.66

# Plan the local tracks of each comparator
#
# Lay each net's track 0.55 um over the highest via1 along its span and
# one strap pitch past its ends, which keeps the track 0.2 um from the
# grown pads below it (M1.b), so a net among small devices stays low.
# Place the shortest nets first, and lift a track by the local pitch
# over any placed track that it would meet. Keep the pitch wider than
# metal1's, because neighbouring inner nets swing in opposite directions
# and their coupling counts twice.
set local_y [dict create]
set local_top 0
set order [lsort -real -index 1 [lmap net $local_nets {
    lassign [dict get $spans $net] low high
    list $net [expr {$high - $low}]
}]]
foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $spans $net] low high
    set below 0
    foreach strap $straps {
        lassign $strap - x y
        if {$x > $low - $strap_pitch - 1e-6 && $x < $high + $strap_pitch + 1e-6} {
            set below [expr {max($below, $y)}]
        }
    }
    set y [draw::snap [expr {$below + 0.55}]]

    # Lift the track until it clears every placed track along its span
    set moved 1
    while {$moved} {
        set moved 0
        dict for {other other_y} $local_y {
            lassign [dict get $spans $other] other_low other_high
            if {$other_low < $high + $strap_pitch - 1e-6 && $low < $other_high + $strap_pitch - 1e-6
                    && abs($y - $other_y) < $local_pitch - 1e-6} {
                set y [draw::snap [expr {$other_y + $local_pitch}]]
                set moved 1
            }
        }
    }
    dict set local_y $net $y
    set local_top [expr {max($local_top, $y)}]
}

# Plan the channel over the band
#
# Start it one strap pitch over the highest via1 of the band and one
# local pitch over the highest local track.
set highest 0
foreach strap $straps {
    set highest [expr {max($highest, [lindex $strap 2])}]
}
set channel_bottom [draw::snap [expr {max($highest + $strap_pitch, $local_top + $local_pitch)}]]

# Plan the drops from the vsense string
#
# Its height waits for the channel, but its plan along x does not. Drop
# vsense from the left end of the first well, tap9 from the link right
# of the second, and vss from a link right of the last.
set sense_fingers [expr {round($cmp_ng_divider)}]
set sense_pitch [expr {[divider_width $sense_fingers] + $well_space}]
set sense_right [expr {[llength $sense_stages] * $sense_pitch - $well_space}]
set sense_vss_link [expr {$sense_right + $well_space / 2.0}]
set sense_drops [dict create \
    vsense 0.39 \
    tap9 [expr {[lsearch -index 0 $sense_stages tap9] * $sense_pitch - $well_space / 2.0}] \
    vss $sense_vss_link]
dict for {net x} $sense_drops {
    lassign [dict get $spans $net] low high
    dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Assign the tracks
#
# Give ramp the lowest track and vss the next as its shield, then vdd
# and the two bias lines. Fill the tracks over them from the left with
# any other net that is not local, each on the first track that is free
# along its span. Keep the divider taps on the highest.
set fixed {ramp vss vdd nbias pbias}
set taps {vsense tap9 level1}
set track_of [dict create]
set track_ends {}
foreach net $fixed {
    dict set track_of $net [llength $track_ends]
    lappend track_ends [lindex [dict get $spans $net] 1]
}
set others [lsort -real -index 1 [lmap {net span} $spans {
    expr {$net in [concat $fixed $taps] || [dict exists $local_y $net] ? [continue] : [list $net [lindex $span 0]]}
}]]
proc place_net {net first} {
    upvar #0 spans spans track_of track_of track_ends track_ends
    lassign [dict get $spans $net] low high
    set track $first
    while {$track < [llength $track_ends]} {
        if {[lindex $track_ends $track] + 0.51 < $low - 1e-6} {
            break
        }
        incr track
    }
    if {$track == [llength $track_ends]} {
        lappend track_ends {}
    }
    lset track_ends $track $high
    dict set track_of $net $track
}
foreach item $others {
    place_net [lindex $item 0] [llength $fixed]
}
set tap_first [llength $track_ends]
foreach item [lsort -real -index 1 [lmap net $taps {list $net [lindex [dict get $spans $net] 0]}]] {
    place_net [lindex $item 0] $tap_first
}
set track_count [llength $track_ends]
proc track_y {track} {
    upvar #0 channel_bottom bottom strap_pitch pitch
    return [expr {$bottom + $track * $pitch}]
}
set channel_top [track_y [expr {$track_count - 1}]]

# Draw the vsense string over the channel and the vdd string
set sense_bottom [draw::snap [expr {max($channel_top + 0.8, $floor_well_top + $well_space, $band_well_top + $well_space)}]]
set sense_links [divider_row 0 $sense_bottom $sense_stages $divider_finger $sense_fingers]
if {abs([dict get $sense_links tap9] - [dict get $sense_drops tap9]) > 1e-6} {
    error "ramp_compare planned tap9 away from its link"
}

# Bring vss down from the last stage of the vsense string
set sense_bar_y [expr {$sense_bottom + 0.91 + $divider_finger + 0.32}]
set last_bar [dict get [divider_columns [expr {([llength $sense_stages] - 1) * $sense_pitch}] $sense_fingers] bar_right]
draw::rect m1 [expr {$last_bar - 0.13}] [expr {$sense_bar_y - 0.13}] [expr {$sense_vss_link + 0.15}] [expr {$sense_bar_y + 0.13}]
draw::rect m1 [expr {$sense_vss_link - 0.15}] [expr {$sense_bottom + 0.21}] [expr {$sense_vss_link + 0.15}] [expr {$sense_bar_y + 0.13}]
set drop_y [expr {$sense_bottom + $bar_mid}]
dict for {net x} $sense_drops {
    draw::via1 $x $drop_y
    lappend straps [list $net $x $drop_y]
}

# Return the height of a net's track, local or in the channel
proc net_y {net} {
    upvar #0 local_y local_y track_of track_of
    if {[dict exists $local_y $net]} {
        return [dict get $local_y $net]
    }
    return [track_y [dict get $track_of $net]]
}

# Check that no two straps of different nets meet
set segments {}
foreach strap $straps {
    lassign $strap net x y
    set track [net_y $net]
    lappend segments [list $net $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
}
foreach first $segments {
    foreach second $segments {
        lassign $first net1 x1 low1 high1
        lassign $second net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.51 - 1e-6
                && $low1 < $high2 + 0.51 - 1e-6 && $low2 < $high1 + 0.51 - 1e-6} {
            error "ramp_compare straps of $net1 and $net2 meet near x = $x1 um"
        }
    }
}

# Draw the straps, local ones onto metal1 and the others onto metal3
foreach segment $segments {
    lassign $segment net x low high
    draw::rect m2 [expr {$x - $pad_half}] [expr {$low - $pad_half}] [expr {$x + $pad_half}] [expr {$high + $pad_half}]
    if {[dict exists $local_y $net]} {
        draw::via1 $x [net_y $net]
    } else {
        draw::via2 $x [net_y $net]
    }
}

# Draw the tracks
set track_box [dict create]
dict for {net span} $spans {
    lassign $span low high
    set y [net_y $net]
    set box [list [expr {$low - $pad_half}] [expr {$y - $pad_half}] [expr {$high + $pad_half}] [expr {$y + $pad_half}]]
    set layer [expr {[dict exists $local_y $net] ? "m1" : "m3"}]
    draw::rect $layer {*}$box
    dict set track_box $net [list $layer {*}$box]
}

# Label the ports on their tracks
set index 0
foreach name {ramp vsense charge discharge floor vdd vss} {
    draw::port $name {*}[dict get $track_box $name] [incr index]
}
