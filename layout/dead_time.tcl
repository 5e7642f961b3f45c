# dead_time layout generator
#
# A row cell of the flop row, at the height of sample_dff, with the vss
# rail over a p-tap strip along the bottom and the vdd rail over an
# n-tap strip along the top. The NMOS devices run along the bottom and
# the PMOS devices along the top, in five diffusion chains. From left to
# right they hold the two short inverters of the ng sense, its two long
# inverters, the p_on NOR with the p_off inverter, the n_on NOR with the
# hs inverter, and the pg inverter. Each gate is one vertical poly
# across both rows.
#
# A metal2 strap joins the NMOS and PMOS contacts of each shared node.
# Two metal1 tracks between the rows carry the inputs and the inner nets
# to the poly contacts, and the straps drop onto them through via1. The
# ports are metal2 straps that end at the lower edge of the vdd rail,
# with no metal2 above them, so the assembly reaches them from above.
# The inputs hs, pg and ng rise over a rail node next to their gates.
#
# Sizes come from the sizing file: lg_l, lg_wn, lg_wp, lg_wp2,
# dt_l_sense.

lassign [draw::device_sizes dead_time lg_l lg_wn lg_wp] length nwidth pwidth
lassign [draw::device_sizes dead_time dt_l_sense lg_wn lg_wp2] sense_length - nor_pwidth
foreach {name value} [list lg_l $length dt_l_sense $sense_length] {
    if {$value < 0.13} {
        error "dead_time needs $name of at least 0.13 um"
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
set metal1_space 0.18

# Describe the five diffusion chains from left to right
#
# A node names its NMOS net and its PMOS net, where vss and vdd tie to
# the rails and - leaves the node without a contact. A rail node may
# name a third net, an input that rises over it to the port edge. A
# gate names its net, length, NMOS width and PMOS width. Each NOR keeps
# the schematic's order of its series PMOS from vdd.
set chains [list \
    [list \
        {node ng1 ng1} \
        [list gate ng $length $nwidth $pwidth] \
        {node vss vdd ng} \
        [list gate ng1 $length $nwidth $pwidth] \
        {node ng2 ng2}] \
    [list \
        {node ng3 ng3} \
        [list gate ng2 $sense_length $nwidth $pwidth] \
        {node vss vdd} \
        [list gate ng3 $sense_length $nwidth $pwidth] \
        {node ngd ngd}] \
    [list \
        {node vss p_on} \
        [list gate ngd $length $nwidth $nor_pwidth] \
        {node p_on -} \
        [list gate hsb $length $nwidth $nor_pwidth] \
        {node vss vdd} \
        [list gate p_on $length $nwidth $pwidth] \
        {node p_off p_off}] \
    [list \
        {node hsb hsb} \
        [list gate hs $length $nwidth $pwidth] \
        {node vss vdd hs} \
        [list gate hs $length $nwidth $nor_pwidth] \
        {node n_on -} \
        [list gate pgb $length $nwidth $nor_pwidth] \
        {node vss n_on}] \
    [list \
        {node pgb pgb} \
        [list gate pg $length $nwidth $pwidth] \
        {node vss vdd pg}]]

# Name the outputs, whose straps rise to the port edge
set outputs {p_off n_on}

# Assign the tracks
#
# Nets that share a track never overlap along the row.
set track_of [dict create \
    ng 0 ng2 0 ngd 0 hsb 0 n_on 0 pg 0 \
    ng1 1 ng3 1 p_on 1 hs 1 pgb 1]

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
proc dt_gap {region gate} {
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
                set x [expr {$left + [lindex $gate 2] + [dt_gap $region $gate]}]
                lappend devices [list $previous_x $x [lindex $gate 3] [lindex $gate 4]]
            }
            lappend nodes [list $x [lindex $column 1] [lindex $column 2] [lindex $column 3] {*}$region]
            set previous_x $x
            set previous_region $region
            incr node_index
        } else {
            set left [expr {$x + [dt_gap $previous_region $column]}]
            lappend gates [list $left {*}[lrange $column 1 end]]
            set previous [list $left $column]
        }
    }
    set x [expr {$x + $chain_gap}]
}
set width [expr {$x - $chain_gap + $edge_to_contact}]

# Stack the tracks over the NMOS row and check the PMOS row clears them
#
# The first track clears the NMOS contact pads by the metal1 spacing,
# counting a via pad on either side.
set track_count [expr {[tcl::mathfunc::max {*}[dict values $track_of]] + 1}]
set ntop [expr {$nbottom + $nwidth}]
set nmid [expr {$nbottom + [draw::snap [expr {$nwidth / 2.0}]]}]
set pbottom [expr {$ptop - max($pwidth, $nor_pwidth)}]
set first_track [expr {max($ntop + 0.32, $nmid + 2 * $pad_half + $metal1_space)}]
set tracks {}
for {set index 0} {$index < $track_count} {incr index} {
    lappend tracks [expr {$first_track + $index * $track_pitch}]
}
if {[lindex $tracks end] + 0.33 > $pbottom + 1e-6} {
    error "dead_time has no room for $track_count tracks between its NMOS and PMOS rows"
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
    lassign $node x nnet pnet input nregion pregion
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
    foreach net [lsort -unique [list $nnet $pnet $input]] {
        if {[dict exists $track_of $net]} {
            set y [lindex $tracks [dict get $track_of $net]]
            draw::via1 $x $y
            dict lappend contacts $net $x
            lappend ends $y
        }
    }

    # Raise port straps to the vdd rail's lower edge
    set port {}
    if {$input ne ""} {
        set port $input
    } elseif {$pnet in $outputs} {
        set port $pnet
    }
    if {$port ne ""} {
        lappend ends $port_top
    }
    if {[llength $ends] > 1} {
        set ends [lsort -real $ends]
        set strap_bottom [expr {[lindex $ends 0] - $pad_half}]
        set strap_top [expr {min([lindex $ends end] + $pad_half, $port_top)}]
        draw::rect m2 [expr {$x - $pad_half}] $strap_bottom [expr {$x + $pad_half}] $strap_top
        if {$port ne ""} {
            set port_strap($port) [list [expr {$x - $pad_half}] $strap_bottom [expr {$x + $pad_half}] $strap_top]
        }
    }
}

# Check that nets sharing a track keep the metal1 spacing
set spans {}
dict for {net places} $contacts {
    set places [lsort -real $places]
    lappend spans [list [dict get $track_of $net] [lindex $places 0] [lindex $places end] $net]
}
set spans [lsort -index 1 -real $spans]
foreach span $spans {
    lassign $span track first last net
    if {[info exists track_end($track)]} {
        lassign $track_end($track) end other
        if {$first - $end < 2 * $pad_half + $metal1_space - 1e-6} {
            error "dead_time nets $other and $net come too close on track $track"
        }
    }
    set track_end($track) [list $last $net]
}

# Run each track from its first contact to its last
foreach span $spans {
    lassign $span track first last
    set y [lindex $tracks $track]
    draw::rect m1 [expr {$first - $pad_half}] [expr {$y - $track_half}] \
        [expr {$last + $pad_half}] [expr {$y + $track_half}]
}

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
set index 1
foreach port {hs pg ng p_off n_on} {
    draw::port $port m2 {*}$port_strap($port) $index
    incr index
}
draw::port vdd m1 0 [expr {$height - $rail}] $width $height $index
draw::port vss m1 0 0 $width $rail [incr index]
