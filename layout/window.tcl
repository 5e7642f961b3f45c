# window layout generator
#
# A row cell at the height of sample_dff, with the vss rail over a p-tap
# strip along the bottom and the vdd rail over an n-tap strip along the
# top. The NMOS devices run along the bottom and the PMOS devices along
# the top, in eight diffusion chains: each input inverter on its own,
# each XOR between the inverters of its two taps, and the NOR with the
# output inverter at the right. Each gate is one vertical poly across
# both rows.
#
# An XOR of a and b takes its gates in the order b, a, an, bn. Its NMOS
# row then runs vss, d, x, e, vss, so only x is contacted, and its PMOS
# row runs u, vdd, u, x, u. A metal1 strap along the bottom of the PMOS
# diffusion joins the three u contacts, under the contacts of vdd and x.
#
# Three metal1 tracks between the rows carry the taps and their
# inverses. Each XOR takes a and an from the inverter on its left and b
# and bn from the one on its right, so no more than three of them pass
# any point. A metal2 strap joins the NMOS and PMOS drains of each
# inverter and drops onto its track through via1. The XOR outputs rise
# on metal2 to one metal3 line each, which runs right to the NOR and
# comes down on metal2 onto that gate's poly contact. In the NOR, any
# runs on a lower track that its NMOS drains reach on metal1. The last
# node of the NOR stands further from the x3 gate, so that its metal2
# strap clears the drop onto that gate.
#
# The ports passed18 to passed21 are metal2 straps from the input tracks
# at the rail node of each inverter, and steady is the metal2 strap of
# the output inverter. All five end at the lower edge of the vdd rail,
# with no metal2 above them, so the assembly reaches them from above.
# The metal3 lines cross the straps of passed19 to passed21 and steady
# lower down, under the inverters' PMOS contacts, so the top of each
# strap stays free for a via2.
#
# Sizes come from the sizing file: lg_l, lg_wn, lg_wp, lg_wn2, lg_wp2,
# lg_wp3.

lassign [draw::device_sizes window lg_l lg_wn lg_wp] length nwidth pwidth
lassign [draw::device_sizes window lg_l lg_wn2 lg_wp2] - xor_nwidth xor_pwidth
lassign [draw::device_sizes window lg_l lg_wn lg_wp3] - - nor_pwidth
draw::check_lengths window [list lg_l $length]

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
set line_pitch 0.51
set port_top [expr {$height - $rail}]

# Keep the drop onto a gate 0.21 um (M2.b) from the strap of the next node
set drop_gap [draw::snap [expr {2 * $pad_half + 0.21 - $length / 2.0}]]
set drop_gap [expr {max($drop_gap, 0.19)}]

# Return the columns of an input inverter, from its drain to its rail node
#
# The rail node carries the port strap of the tap.
proc window_inverter {tap length nwidth pwidth} {
    return [list \
        [list node n$tap n$tap {}] \
        [list gate passed$tap $length $nwidth $pwidth] \
        [list node vss vdd [list port passed$tap]]]
}

# Return the columns of the XOR of taps a and b, output x<index>
proc window_xor {index a b length nwidth pwidth} {
    set x x$index
    set u u$index
    return [list \
        [list node vss $u {}] \
        [list gate passed$b $length $nwidth $pwidth] \
        [list node - vdd {}] \
        [list gate passed$a $length $nwidth $pwidth] \
        [list node $x $u {}] \
        [list gate n$a $length $nwidth $pwidth] \
        [list node - $x {}] \
        [list gate n$b $length $nwidth $pwidth] \
        [list node vss $u {}]]
}

# Describe the eight diffusion chains from left to right
#
# A node names its NMOS net, its PMOS net and its options, where vss and
# vdd tie to the rails and - leaves the node without a contact. A gate
# names its net, length, NMOS width and PMOS width.
set chains [list \
    [window_inverter 18 $length $nwidth $pwidth] \
    [window_xor 1 18 19 $length $xor_nwidth $xor_pwidth] \
    [window_inverter 19 $length $nwidth $pwidth] \
    [window_xor 2 19 20 $length $xor_nwidth $xor_pwidth] \
    [window_inverter 20 $length $nwidth $pwidth] \
    [window_xor 3 20 21 $length $xor_nwidth $xor_pwidth] \
    [window_inverter 21 $length $nwidth $pwidth] \
    [list \
        [list node steady steady [list port steady]] \
        [list gate any $length $nwidth $pwidth] \
        {node vss vdd {}} \
        [list gate x1 $length $nwidth $nor_pwidth] \
        {node any - {}} \
        [list gate x2 $length $nwidth $nor_pwidth] \
        {node vss - {}} \
        [list gate x3 $length $nwidth $nor_pwidth] \
        [list node any any [list gap $drop_gap]]]]

# Set the vertical plan
#
# The three input tracks clear the XOR's NMOS contact pads by the metal1
# spacing, counting a via pad, and the last one clears the u strap. The
# any track sits lower, over the narrower NMOS of the NOR, and the drops
# onto the NOR gates one track over it. The metal3 lines of x1, x2 and
# x3 lie above the drops.
set xor_pbottom [expr {$ptop - $xor_pwidth}]
set nor_pbottom [expr {$ptop - $nor_pwidth}]
set strap_y [expr {$xor_pbottom + 0.15}]
set strap_clear [expr {$strap_y + 0.29}]
set first_track [expr {$nbottom + $xor_nwidth + 0.32}]
for {set index 0} {$index < 3} {incr index} {
    set track($index) [expr {$first_track + $index * $track_pitch}]
}
set any_track [expr {$nbottom + $nwidth + 0.32}]
set drop_y [expr {$any_track + $track_pitch}]
if {$track(2) + 0.33 > $xor_pbottom + 1e-6} {
    error "window has no room for three tracks between its XOR rows"
}
if {$ptop - $strap_clear < 0.30 - 1e-6} {
    error "window needs lg_wp2 of at least [expr {$strap_clear - $xor_pbottom + 0.30}] um\
        for the u strap under the vdd and x contacts"
}
if {$drop_y + 0.20 + 0.18 > $nor_pbottom + 0.02 + 1e-6} {
    error "window has no room for the NOR drops under its PMOS row"
}
set ntop [expr {$nbottom + max($nwidth, $xor_nwidth)}]
set pbottom [expr {$ptop - max($pwidth, $xor_pwidth, $nor_pwidth)}]
if {$pbottom - $ntop < 0.62 - 1e-6} {
    error "window has no room for the well edge between its NMOS and PMOS rows"
}
set well_bottom [draw::snap [expr {($ntop + $pbottom) / 2.0}]]

# Assign the tracks and the metal3 lines
#
# Nets that share a track never overlap along the row: each XOR takes
# a and an from its left, b and bn from its right.
set track_of [dict create \
    passed18 $track(0) n18 $track(1) \
    passed19 $track(2) n19 $track(0) \
    passed20 $track(1) n20 $track(2) \
    passed21 $track(0) n21 $track(1) \
    any $any_track]
set line_of [dict create]
foreach net {x1 x2 x3} index {1 2 3} {
    dict set line_of $net [expr {$drop_y + $index * $line_pitch}]
}

# Return the contact-to-gate gap that a node asks for
proc window_gap {node gate} {
    set options [lindex $node 3]
    if {[dict exists $options gap]} {
        return [dict get $options gap]
    }
    return 0
}

# Set the horizontal plan
lassign [draw::chain_plan $chains $edge_to_contact $chain_gap window_gap] nodes gates devices width

# Mark the chains that hold a u strap
#
# Keep the other PMOS contacts of such a chain above the strap.
set strapped_chains [lmap chain $chains {expr {[lsearch -glob -index 2 $chain u*] >= 0}}]

# Draw the rails with their taps
draw::rails $width $height $rail $well_bottom

# Paint the diffusion
draw::chain_diffusion $devices $nbottom $ptop

# Paint the gates and their poly contacts
#
# A gate on a track takes its contact there. A gate of an XOR output
# takes its contact over the any track and a via1, and a metal2 drop
# rises from it to the output's metal3 line.
set places [dict create]
set line_places [dict create]
set gate_bottom [expr {$nbottom - $gate_extension}]
set gate_top [expr {$ptop + $gate_extension}]
foreach gate $gates {
    set net [lindex $gate 1]
    set middle [draw::gate_poly $gate $gate_bottom $gate_top]
    if {[dict exists $track_of $net]} {
        draw::poly_contact $middle [dict get $track_of $net]
        dict lappend places $net $middle
    } else {
        set y [dict get $line_of $net]
        draw::poly_contact $middle $drop_y
        draw::grown_via1 $middle $drop_y up
        draw::rect m2 [expr {$middle - $pad_half}] [expr {$drop_y - $pad_half}] \
            [expr {$middle + $pad_half}] [expr {$y + $pad_half}]
        draw::via2 $middle $y
        dict lappend line_places $net $middle
    }
}

# Contact the nodes and strap them
#
# The NMOS drains of any rise on metal1 straight onto their track, under
# the drops onto the NOR gates.
set strap_places [dict create]
set boxes [dict create]
foreach node $nodes {
    lassign $node x nnet pnet nregion pregion options chain
    if {$nnet eq "any"} {
        set ny [lindex [draw::contact_column ndc $x $nbottom [expr {$nbottom + $nregion}]] 0]
        draw::rect m1 [expr {$x - 0.13}] $ny [expr {$x + 0.13}] $any_track
        dict lappend places any $x
        set ny {}
    } else {
        set ny [draw::node_contact n $x $nnet $nbottom [expr {$nbottom + $nregion}] $height]
    }
    if {[string match u* $pnet]} {
        draw::contact pdc $x $strap_y
        dict lappend strap_places $pnet $x
        set py {}
    } else {
        set pbottom_here [expr {$ptop - $pregion}]
        if {[lindex $strapped_chains $chain]} {
            set pbottom_here [expr {max($pbottom_here, $strap_clear)}]
        }
        set py [draw::node_contact p $x $pnet $pbottom_here $ptop $height]
    }

    # Strap signal nodes to each other, their track and their line
    set ends {}
    if {$ny ne ""} {
        lappend ends $ny
    }
    if {$py ne ""} {
        lappend ends $py
    }
    if {[llength $ends] > 0} {
        lappend ends {*}[draw::track_vias $x [list $nnet $pnet] $track_of places]
        foreach net [lsort -unique [list $nnet $pnet]] {
            if {[dict exists $line_of $net]} {
                set y [dict get $line_of $net]
                draw::via2 $x $y
                dict lappend line_places $net $x
                lappend ends $y
            }
        }
    }

    # Bring the ports up to the lower edge of the vdd rail
    if {[dict exists $options port]} {
        lappend ends {*}[draw::track_vias $x [list [dict get $options port]] $track_of places] $port_top
    }
    set box [draw::strap $x $ends $port_top]
    if {[dict exists $options port] && $box ne ""} {
        dict set boxes [dict get $options port] $box
    }
}

# Run each track from its first contact to its last
dict for {net list} $places {
    draw::run m1 $list [dict get $track_of $net] $pad_half $track_half
}

# Join the u contacts of each XOR along the bottom of its PMOS diffusion
dict for {net list} $strap_places {
    draw::run m1 $list $strap_y 0.13 0.13
}

# Run each XOR output on metal3 from its drains to its NOR gate
dict for {net list} $line_places {
    draw::run m3 $list [dict get $line_of $net] $pad_half $pad_half
}

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
draw::row_ports {passed18 passed19 passed20 passed21 steady} $boxes $width $height $rail
