# gate_driver layout generator
#
# The pg chain and the ng chain side by side, each four stages from
# left to right, between the vss rail over a p-tap strip along the
# bottom and the vdrv rail over an n-tap strip along the top. The cell
# is as tall as its widest fingers need. Each stage is a block of its
# own: its NMOS fingers hang below a gap across the cell and its PMOS
# fingers stand above it, all at their own finger width, so a stage's
# devices keep the finger count of the sizing.
#
# The sources run on metal1 to the rails. A metal2 plate over each
# stage joins its drains through via1 columns and covers the gap past
# the stage's right edge, where a via drops onto the metal1 track of
# the next stage. That track joins a poly contact on every finger of a
# poly bar in the gap, which ties all the stage's gates. The inputs
# p_off and n_on are metal2 pads left of each chain, and the outputs pg
# and ng are metal3 plates stacked on the last metal2 plates.
#
# Sizes come from the sizing file: lg_l and, for each chain p and n and
# each stage k, drv_CHAIN_wnk, drv_CHAIN_ngnk, drv_CHAIN_wpk and
# drv_CHAIN_ngpk.

set length [draw::on_grid lg_l $lg_l]
if {$length < 0.13} {
    error "gate_driver needs lg_l of at least 0.13 um"
}

# Return the finger count and finger width of one device
#
# Fail unless the count is whole and each finger is on the grid and
# wide enough for one contact.
proc gd_fingers {chain type stage} {
    set width_name drv_${chain}_w$type$stage
    set count_name drv_${chain}_ng$type$stage
    upvar #0 $width_name width $count_name count
    if {![info exists width] || ![info exists count]} {
        error "gate_driver needs $width_name and $count_name in the sizing file"
    }
    if {$count < 1 || $count != round($count)} {
        error "gate_driver needs a whole number of fingers in $count_name, not $count"
    }
    set count [expr {int(round($count))}]
    set finger [draw::on_grid "gate_driver finger $width_name / $count_name" [expr {double($width) / $count}]]
    set finger [draw::snap $finger]
    if {$finger < 0.3} {
        error "gate_driver needs fingers of at least 0.3 um for one contact,\
            not $finger um from $width_name / $count_name"
    }
    return [list $count $finger]
}

# Collect the stages of both chains
set chains {p n}
set stage_count 4
foreach chain $chains {
    for {set stage 1} {$stage <= $stage_count} {incr stage} {
        lassign [gd_fingers $chain n $stage] count finger
        dict set plan $chain $stage nmos [list $count $finger]
        lassign [gd_fingers $chain p $stage] count finger
        dict set plan $chain $stage pmos [list $count $finger]
    }
}

# Name the input and output of each chain
set ports [dict create p {p_off pg} n {n_on ng}]

load $cell_name

# Set the spacings that the plan is built from
#
# Keep the gap between the rows wide enough for the poly bar and for a
# via pad, 0.2 um clear of the diffusion contacts on either side. Space
# the plates by the 0.6 um that metal2 over 10 um wide needs (M2.f), so
# that a stage of many fingers passes too.
set rail 0.36
set nbottom 0.70
set gap 0.70
set tap_to_diffusion 0.69
set gate_extension 0.18
set contact_to_gate 0.19
set pitch [expr {$length + 2 * $contact_to_gate}]
set pad_half 0.15
set track_half 0.13
set via_pitch 0.50
set edge_to_pad 0.20
set pad_to_plate 0.30
set plate_reach 0.25
set plate_space 0.60

# Find the height of both rows
set nrow 0
set prow 0
dict for {chain stages} $plan {
    dict for {stage devices} $stages {
        set nrow [expr {max($nrow, [lindex [dict get $devices nmos] 1])}]
        set prow [expr {max($prow, [lindex [dict get $devices pmos] 1])}]
    }
}

# Set the vertical plan
#
# Align every device on the gap, so its gates reach the bar on the
# shortest poly.
set ntop [expr {$nbottom + $nrow}]
set bar_y [draw::snap [expr {$ntop + $gap / 2.0}]]
set well_bottom $bar_y
set pbottom [expr {$ntop + $gap}]
set ptop [expr {$pbottom + $prow}]
set height [expr {$ptop + $tap_to_diffusion}]

# Set the horizontal plan
#
# A block holds the left edge of its diffusion, its first column and
# the right edge of its plate. The plate of a stage covers one via pad
# past its diffusion, which clears the metal1 of its own track.
set x $edge_to_pad
set blocks {}
foreach chain $chains {
    set input_x [expr {$x + $pad_half}]
    dict set inputs $chain $input_x
    set left [expr {$input_x + $pad_half + $pad_to_plate}]
    for {set stage 1} {$stage <= $stage_count} {incr stage} {
        set fingers [expr {max([lindex [dict get $plan $chain $stage nmos] 0], \
            [lindex [dict get $plan $chain $stage pmos] 0])}]
        set first [expr {$left + 0.15}]
        set right [expr {$first + $fingers * $pitch + 0.15}]
        set plate_right [expr {$right + $plate_reach}]
        lappend blocks [list $chain $stage $left $first $fingers $plate_right]
        set left [expr {$plate_right + $plate_space}]
    }
    set x [expr {$plate_right + $plate_space}]
}
set width [expr {$x - $plate_space + $edge_to_pad}]

# Draw the rails with their taps
draw::rails $width $height $rail $well_bottom

# Paint a column of vias from y1 to y2
proc gd_via_column {via x y1 y2} {
    global via_pitch
    set count [expr {int(floor(($y2 - $y1 - 0.30) / $via_pitch + 1e-6)) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        if {$count == 1} {
            set y [draw::snap [expr {($y1 + $y2) / 2.0}]]
        } else {
            set y [draw::snap [expr {$y1 + 0.15 + $index * ($y2 - $y1 - 0.30) / ($count - 1)}]]
        }
        draw::$via $x $y
    }
}

# Draw one device of a stage
#
# Columns alternate source and drain from the first. Each source runs on
# metal1 to its rail and each drain rises to the plate through via1.
# Grow each drain's metal1 0.05 um away from the gap, because a bare via
# pad on one contact sits exactly on the 0.09 um2 metal1 minimum area.
proc gd_device {type first count finger} {
    global pitch length gate_extension bar_y ntop pbottom height
    if {$type eq "nmos"} {
        set diffusion ndiff
        set contact ndc
        set bottom [expr {$ntop - $finger}]
        set top $ntop
        set gate_y1 [expr {$bottom - $gate_extension}]
        set gate_y2 $bar_y
    } else {
        set diffusion pdiff
        set contact pdc
        set bottom $pbottom
        set top [expr {$pbottom + $finger}]
        set gate_y1 $bar_y
        set gate_y2 [expr {$top + $gate_extension}]
    }

    # Paint the diffusion and the gates
    draw::rect $diffusion [expr {$first - 0.15}] $bottom [expr {$first + $count * $pitch + 0.15}] $top
    for {set index 0} {$index < $count} {incr index} {
        set gate_left [expr {$first + $index * $pitch + $pitch / 2.0 - $length / 2.0}]
        draw::rect poly $gate_left $gate_y1 [expr {$gate_left + $length}] $gate_y2
    }

    # Contact the columns
    for {set index 0} {$index <= $count} {incr index} {
        set x [draw::snap [expr {$first + $index * $pitch}]]
        set centres [draw::contact_column $contact $x $bottom $top]
        if {$index % 2 == 0 && $type eq "nmos"} {
            draw::rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [lindex $centres 0]
        } elseif {$index % 2 == 0} {
            draw::rect m1 [expr {$x - 0.13}] [lindex $centres end] [expr {$x + 0.13}] $height
        } elseif {$type eq "nmos"} {
            gd_via_column via1 $x $bottom $top
            draw::rect m1 [expr {$x - 0.13}] [expr {$bottom - 0.05}] [expr {$x + 0.13}] [expr {$bottom + 0.15}]
        } else {
            gd_via_column via1 $x $bottom $top
            draw::rect m1 [expr {$x - 0.13}] [expr {$top - 0.15}] [expr {$x + 0.13}] [expr {$top + 0.05}]
        }
    }
}

# Draw each stage
#
# Start each stage's track at the via under the plate before it, or at
# the input pad for the first stage.
foreach block $blocks {
    lassign $block chain stage left first fingers plate_right
    lassign [dict get $plan $chain $stage nmos] ncount nfinger
    lassign [dict get $plan $chain $stage pmos] pcount pfinger

    # Paint both devices
    gd_device nmos $first $ncount $nfinger
    gd_device pmos $first $pcount $pfinger

    # Join the gates on the poly bar
    set bar_left [expr {$first + $pitch / 2.0 - $length / 2.0}]
    set bar_right [expr {$first + ($fingers - 0.5) * $pitch + $length / 2.0}]
    draw::rect poly $bar_left [expr {$bar_y - 0.15}] $bar_right [expr {$bar_y + 0.15}]
    for {set index 0} {$index < $fingers} {incr index} {
        set contact_x [draw::snap [expr {$first + ($index + 0.5) * $pitch}]]
        draw::poly_contact $contact_x $bar_y
    }

    # Run the track from the driving via to the last poly contact
    if {$stage == 1} {
        set via_x [dict get $inputs $chain]
    }
    draw::via1 $via_x $bar_y
    draw::rect m1 [expr {$via_x - $pad_half}] [expr {$bar_y - $track_half}] \
        [expr {$contact_x + $track_half}] [expr {$bar_y + $track_half}]

    # Cover the drains and the next stage's via with the plate
    set plate [list $left [expr {$ntop - $nfinger}] $plate_right [expr {$pbottom + $pfinger}]]
    draw::rect m2 {*}$plate
    set via_x [expr {$plate_right - $pad_half}]
    if {$stage < $stage_count} {
        continue
    }

    # Stack the output plate on metal3
    #
    # Size the output for the 20 mA peak into the switch gate, taking
    # 1 mA per um of metal2 or metal3 width as a cautious assumption for
    # thin metal. The current leaves the plates sideways, so their height
    # is the width that counts, and the two plates give the 20 um needed
    # once the stage is 10 um tall. Place each via2 over a source column,
    # where no via1 lies under it.
    draw::rect m3 {*}$plate
    lassign $plate - plate_bottom - plate_top
    for {set index 0} {$index <= $fingers} {incr index 2} {
        gd_via_column via2 [draw::snap [expr {$first + $index * $pitch}]] $plate_bottom $plate_top
    }
    dict set output_plate $chain $plate
}

# Paint the input pads
#
# Make each pad 0.6 um tall, past the metal2 minimum area.
foreach chain $chains {
    set input_x [dict get $inputs $chain]
    set input_pad($chain) [list [expr {$input_x - $pad_half}] [expr {$bar_y - 0.30}] \
        [expr {$input_x + $pad_half}] [expr {$bar_y + 0.30}]]
    draw::rect m2 {*}$input_pad($chain)
}

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
set index 1
foreach chain $chains {
    draw::port [lindex [dict get $ports $chain] 0] m2 {*}$input_pad($chain) $index
    incr index
}
foreach chain $chains {
    draw::port [lindex [dict get $ports $chain] 1] m3 {*}[dict get $output_plate $chain] $index
    incr index
}
draw::port vdrv m1 0 [expr {$height - $rail}] $width $height $index
draw::port vss m1 0 0 $width $rail [incr index]
