# clear_gen layout generator
#
# A row cell of the flop row, at the height of sample_dff, with the vss
# rail over a p-tap strip along the bottom and the vdd rail over an
# n-tap strip along the top. The NMOS devices run along the bottom and
# the PMOS devices along the top, in four diffusion chains: two pairs of
# delay inverters, the NOR, and the two-inverter buffer. Each gate is one
# vertical poly across both rows.
#
# A metal2 strap joins the NMOS and PMOS contacts of each shared node.
# Three metal1 tracks between the rows carry clk and the inner nets to
# the poly contacts, and the straps drop onto them through via1. The
# ports clk and clear are metal2 straps that end at the lower edge of
# the vdd rail, with no metal2 above them, so the assembly reaches them
# from above.
#
# Sizes come from the sizing file: cg_l, cg_l_delay, cg_wn, cg_wp,
# cg_wp_nor, cg_wn_drive, cg_wp_drive.

lassign [draw::device_sizes clear_gen cg_l cg_wn cg_wp] length nwidth pwidth
lassign [draw::device_sizes clear_gen cg_l_delay cg_wn_drive cg_wp_drive] delay_length drive_nwidth drive_pwidth
lassign [draw::device_sizes clear_gen cg_l cg_wn cg_wp_nor] - - nor_pwidth
foreach {name value} [list cg_l $length cg_l_delay $delay_length] {
    if {$value < 0.13} {
        error "clear_gen needs $name of at least 0.13 um"
    }
}

load $cell_name

# Set the spacings that the plan is built from
#
# Start the diffusion 0.18 um from each side, as sample_dff does, so
# that the pSD of abutting cells merges.
set height $draw::row_height
set rail 0.36
set nbottom 0.70
set ptop [expr {$height - 0.69}]
set gate_extension 0.18
set chain_gap 0.51
set edge_to_contact 0.33
set track_pitch 0.50
set track_half 0.13
set pad_half 0.15

# Describe the four diffusion chains from left to right
#
# A node names its NMOS net and its PMOS net, where vss and vdd tie to
# the rails and - leaves the node without a contact. A gate names its
# net, length, NMOS width and PMOS width.
set chains [list \
    [list \
        {node d1 d1} \
        [list gate clk $delay_length $nwidth $pwidth] \
        {node vss vdd} \
        [list gate d1 $delay_length $nwidth $pwidth] \
        {node d2 d2}] \
    [list \
        {node d3 d3} \
        [list gate d2 $delay_length $nwidth $pwidth] \
        {node vss vdd} \
        [list gate d3 $delay_length $nwidth $pwidth] \
        {node d4 d4}] \
    [list \
        {node vss vdd} \
        [list gate clk $length $nwidth $nor_pwidth] \
        {node nor -} \
        [list gate d4 $length $nwidth $nor_pwidth] \
        {node vss nor}] \
    [list \
        {node nb nb} \
        [list gate nor $length $nwidth $pwidth] \
        {node vss vdd} \
        [list gate nb $length $drive_nwidth $drive_pwidth] \
        {node clear clear}]]

# Assign the tracks
#
# Nets that share a track never overlap along the row.
set track_of [dict create clk 0 d1 1 d3 1 nor 1 d2 2 d4 2 nb 2]

# Find the height of each node's diffusion in both rows
#
# A node is as wide as the widest gate next to it.
set regions {}
foreach chain $chains {
    set count [llength $chain]
    for {set index 0} {$index < $count} {incr index 2} {
        set nregion 0
        set pregion 0
        foreach side {-1 1} {
            set gate [lindex $chain [expr {$index + $side}]]
            if {[lindex $gate 0] eq "gate"} {
                set nregion [expr {max($nregion, [lindex $gate 3])}]
                set pregion [expr {max($pregion, [lindex $gate 4])}]
            }
        }
        lappend regions [list $nregion $pregion]
    }
}

# Return the contact-to-gate distance on one side of a gate
#
# Keep a wider diffusion 0.07 um from a narrower gate (Gat.d), which puts
# the contact 0.22 um from that gate.
proc cg_gap {region gate} {
    lassign $region nregion pregion
    lassign $gate - - - gate_nwidth gate_pwidth
    if {$gate_nwidth < $nregion - 1e-6 || $gate_pwidth < $pregion - 1e-6} {
        return 0.22
    }
    return 0.19
}

# Set the horizontal plan
set x $edge_to_contact
set nodes {}
set gates {}
set devices {}
set node_index 0
foreach chain $chains {
    set previous {}
    foreach column $chain {
        if {[lindex $column 0] eq "node"} {
            set region [lindex $regions $node_index]
            if {[llength $previous] > 0} {
                lassign $previous left gate
                set x [expr {$left + [lindex $gate 2] + [cg_gap $region $gate]}]
                lappend devices [list $previous_x $x [lindex $gate 3] [lindex $gate 4]]
            }
            lappend nodes [list $x {*}[lrange $column 1 2] {*}$region]
            set previous_x $x
            set previous_region $region
            incr node_index
        } else {
            set left [expr {$x + [cg_gap $previous_region $column]}]
            lappend gates [list $left {*}[lrange $column 1 end]]
            set previous [list $left $column]
        }
    }
    set x [expr {$x + $chain_gap}]
}
set width [expr {$x - $chain_gap + $edge_to_contact}]

# Stack the tracks over the NMOS row and check the PMOS row clears them
#
# The first track clears the NMOS contact pads by the metal1 spacing.
set ntop [expr {$nbottom + max($nwidth, $drive_nwidth)}]
set pbottom [expr {$ptop - max($pwidth, $nor_pwidth, $drive_pwidth)}]
set tracks {}
for {set index 0} {$index < 3} {incr index} {
    lappend tracks [expr {$ntop + 0.32 + $index * $track_pitch}]
}
if {[lindex $tracks end] + 0.33 > $pbottom + 1e-6} {
    error "clear_gen has no room for three tracks between its NMOS and PMOS rows"
}
set well_bottom [draw::snap [expr {($ntop + $pbottom) / 2.0}]]

# Draw the rails with their taps
draw::rails $width $height $rail $well_bottom

# Paint the diffusion, each device the width of its gate
foreach device $devices {
    lassign $device left right device_nwidth device_pwidth
    draw::rect ndiff [expr {$left - 0.15}] $nbottom [expr {$right + 0.15}] [expr {$nbottom + $device_nwidth}]
    draw::rect pdiff [expr {$left - 0.15}] [expr {$ptop - $device_pwidth}] [expr {$right + 0.15}] $ptop
}

# Paint the gates and their poly contacts
set contacts [dict create]
set gate_bottom [expr {$nbottom - $gate_extension}]
set gate_top [expr {$ptop + $gate_extension}]
foreach gate $gates {
    lassign $gate left net gate_length
    set right [expr {$left + $gate_length}]
    set middle [draw::snap [expr {$left + $gate_length / 2.0}]]
    set y [lindex $tracks [dict get $track_of $net]]
    draw::rect poly $left $gate_bottom $right $gate_top
    draw::poly_contact $middle $y
    dict lappend contacts $net $middle
}

# Contact the nodes and strap them
#
# Put the NMOS via on the bottom contact and the PMOS via on the top
# one, away from the tracks. Grow each stacked pad of a single contact
# 0.05 um away from the tracks, because a bare 0.3 um pad sits exactly
# on the 0.09 um2 metal1 minimum area.
set port_top [expr {$height - $rail}]
foreach node $nodes {
    lassign $node x nnet pnet nregion pregion
    set node_x($nnet) $x
    set node_x($pnet) $x
    set ny {}
    set py {}
    if {$nnet ne "-"} {
        set ny [lindex [draw::contact_column ndc $x $nbottom [expr {$nbottom + $nregion}]] 0]
    }
    if {$pnet ne "-"} {
        set py [lindex [draw::contact_column pdc $x [expr {$ptop - $pregion}] $ptop] end]
    }

    # Tie rail nodes
    if {$nnet eq "vss"} {
        draw::rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $ny
    } elseif {$nnet ne "-"} {
        draw::via1 $x $ny
        draw::rect m1 [expr {$x - $pad_half}] [expr {$ny - 0.20}] [expr {$x + $pad_half}] $ny
    }
    if {$pnet eq "vdd"} {
        draw::rect m1 [expr {$x - 0.13}] $py [expr {$x + 0.13}] $height
    } elseif {$pnet ne "-"} {
        draw::via1 $x $py
        draw::rect m1 [expr {$x - $pad_half}] $py [expr {$x + $pad_half}] [expr {$py + 0.20}]
    }

    # Strap signal nodes to each other and to their track
    set ends {}
    if {$nnet ni {vss -}} {
        lappend ends $ny
    }
    if {$pnet ni {vdd -}} {
        lappend ends $py
    }
    foreach net [lsort -unique [list $nnet $pnet]] {
        if {[dict exists $track_of $net]} {
            set y [lindex $tracks [dict get $track_of $net]]
            draw::via1 $x $y
            dict lappend contacts $net $x
            lappend ends $y
        }
    }
    if {$pnet eq "clear"} {
        lappend ends $port_top
    }
    if {[llength $ends] > 1} {
        set ends [lsort -real $ends]
        set strap_bottom($x) [expr {[lindex $ends 0] - $pad_half}]
        draw::rect m2 [expr {$x - $pad_half}] [expr {[lindex $ends 0] - $pad_half}] \
            [expr {$x + $pad_half}] [expr {min([lindex $ends end] + $pad_half, $port_top)}]
    }
}

# Run each track from its first contact to its last
dict for {net places} $contacts {
    set places [lsort -real $places]
    set y [lindex $tracks [dict get $track_of $net]]
    draw::rect m1 [expr {[lindex $places 0] - $pad_half}] [expr {$y - $track_half}] \
        [expr {[lindex $places end] + $pad_half}] [expr {$y + $track_half}]
}

# Bring clk up over the rail node of the first delay pair
#
# The clk gate's own contact sits too close to the d1 strap for a
# metal2 strap of its own.
set clk_x [lindex $nodes 1 0]
set clk_y [lindex $tracks [dict get $track_of clk]]
draw::via1 $clk_x $clk_y
draw::rect m2 [expr {$clk_x - $pad_half}] [expr {$clk_y - $pad_half}] [expr {$clk_x + $pad_half}] $port_top

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
set clear_x $node_x(clear)
draw::port clk m2 [expr {$clk_x - $pad_half}] [expr {$clk_y - $pad_half}] [expr {$clk_x + $pad_half}] $port_top 1
draw::port clear m2 [expr {$clear_x - $pad_half}] $strap_bottom($clear_x) [expr {$clear_x + $pad_half}] $port_top 2
draw::port vdd m1 0 [expr {$height - $rail}] $width $height 3
draw::port vss m1 0 0 $width $rail 4
