# sample_dff layout generator
#
# A static master-slave flop in one row. The NMOS devices run along the
# bottom over the vss rail and its p-tap strip, the PMOS devices along
# the top under the vdd rail and its n-tap strip, so flops abut in a row
# and share rails, taps and well. Two diffusion chains hold the clock
# buffer and the two latches, with vertical gates of length ff_l.
#
# A metal2 strap joins the NMOS and PMOS contacts of each shared source
# or drain. Five metal1 tracks between the rows carry the two clocks and
# the latch feedback to the poly contacts, and the straps drop onto them
# through via1. The input d and output q are the metal2 straps of the
# chain ends, and clk enters on metal1 at the left edge.
#
# Sizes come from the sizing file: ff_l, ff_wn, ff_wp.

lassign [draw::device_sizes sample_dff ff_l ff_wn ff_wp] length nwidth pwidth

load $cell_name

# Set the spacings that the plan is built from
#
# Start the diffusion 0.18 um from each side, where Magic's pSD around
# the PMOS row ends on the side itself. The pSD of abutting flops then
# merges, where a narrower margin would leave a gap under 0.31 um
# (pSD.b) between them.
set rail 0.36
set gate_extension 0.18
set contact_to_gate 0.19
set chain_gap 0.51
set edge_to_contact 0.33
set track_pitch 0.50
set track_half 0.13
set pad_half 0.15

# Place the NMOS row and the first track
#
# The first track clears the NMOS contact pads by the metal1 spacing,
# counting a via pad on either side, and the diffusion by the 0.14 um
# poly-contact spacing.
set nbottom 0.70
set ntop [expr {$nbottom + $nwidth}]
set nmid [expr {$nbottom + [draw::snap [expr {$nwidth / 2.0}]]}]
set y [expr {max($ntop + 0.22, $nmid + 2 * $pad_half + 0.18)}]

# Stack the tracks
#
# Give clkn a track under clkp and one over it, because the input and
# feedback gates of each latch take the two clocks in opposite order.
foreach name {clkn_low clkp clkn_high local_a local_b} {
    set track($name) $y
    set y [expr {$y + $track_pitch}]
}
set last_track $track(local_b)

# Place the PMOS row over the tracks, clearing the last one the same way
set phalf [draw::snap [expr {$pwidth / 2.0}]]
set pbottom [expr {$last_track + max(0.25, 2 * $pad_half + 0.18 - $phalf)}]
set ptop [expr {$pbottom + $pwidth}]
set pmid [expr {$pbottom + $phalf}]
set height [expr {$ptop + 0.69}]
set well_bottom [draw::snap [expr {($ntop + $pbottom) / 2.0}]]

# Describe the two diffusion chains from left to right
#
# A node is a shared source or drain with its net and the tracks that
# its strap drops onto, or rail for vss below and vdd above. A gate is
# one poly across both rows with its contact on a track. A split gate is
# a transmission gate: NMOS net and track, then PMOS net and track. Give
# the NMOS half the lower track, because its poly rises from below and
# the PMOS poly comes down from above.
set chains {
    {
        {node clkn {clkn_low clkn_high}}
        {gate clk local_a}
        {node rail}
        {gate clkn clkn_low}
        {node clkp {clkp}}
    }
    {
        {node d {}}
        {split clkp clkp clkn clkn_high}
        {node m1 {local_a}}
        {split clkn clkn_low clkp clkp}
        {node m3 {}}
        {gate m2 local_b}
        {node rail}
        {gate m1 local_a}
        {node m2 {local_b}}
        {split clkn clkn_low clkp clkp}
        {node s1 {local_a}}
        {split clkp clkp clkn clkn_high}
        {node s2 {}}
        {gate q local_b}
        {node rail}
        {gate s1 local_a}
        {node q {local_b}}
    }
}

# Set the horizontal plan
set x $edge_to_contact
set nodes {}
set gates {}
set spans {}
foreach chain $chains {
    set start $x
    foreach column $chain {
        if {[lindex $column 0] eq "node"} {
            lappend nodes [list $x {*}[lrange $column 1 end]]
        } else {
            set left [expr {$x + $contact_to_gate}]
            lappend gates [list $left {*}$column]
            set x [expr {$left + $length + $contact_to_gate}]
        }
    }
    lappend spans [list $start $x]
    set x [expr {$x + $chain_gap}]
}
set width [expr {$x - $chain_gap + $edge_to_contact}]

# Draw the rails with their taps
draw::rails $width $height $rail $well_bottom

# Paint the diffusion of both chains
foreach span $spans {
    lassign $span start end
    draw::rect ndiff [expr {$start - 0.15}] $nbottom [expr {$end + 0.15}] $ntop
    draw::rect pdiff [expr {$start - 0.15}] $pbottom [expr {$end + 0.15}] $ptop
}

# Paint the gates and their poly contacts
set contacts [dict create]
set gate_bottom [expr {$nbottom - $gate_extension}]
set gate_top [expr {$ptop + $gate_extension}]
foreach gate $gates {
    lassign $gate left kind nnet ntrack pnet ptrack
    set right [expr {$left + $length}]
    set middle [expr {$left + [draw::snap [expr {$length / 2.0}]]}]
    set ny $track($ntrack)
    if {$kind eq "gate"} {
        draw::rect poly $left $gate_bottom $right $gate_top
        draw::poly_contact $middle $ny
        dict lappend contacts [list $nnet $ntrack] $middle
    } else {
        set py $track($ptrack)
        draw::rect poly $left $gate_bottom $right $ny
        draw::rect poly $left $py $right $gate_top
        draw::poly_contact $middle $ny
        draw::poly_contact $middle $py
        dict lappend contacts [list $nnet $ntrack] $middle
        dict lappend contacts [list $pnet $ptrack] $middle
    }
}

# Contact the nodes and strap them
#
# Grow each stacked contact pad 0.05 um away from the tracks, because a
# bare 0.3 um pad sits exactly on the 0.09 um2 metal1 minimum area.
# Draw each strap as wide as its via pads, so that no metal2 notch opens
# between two close vias. Straps of neighbouring nodes stay 0.21 um apart.
foreach node $nodes {
    lassign $node x net node_tracks
    set node_x($net) $x
    draw::contact ndc $x $nmid
    draw::contact pdc $x $pmid
    if {$net eq "rail"} {
        draw::rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $nmid
        draw::rect m1 [expr {$x - 0.13}] $pmid [expr {$x + 0.13}] $height
        continue
    }
    draw::via1 $x $nmid
    draw::via1 $x $pmid
    draw::rect m1 [expr {$x - $pad_half}] [expr {$nmid - 0.20}] [expr {$x + $pad_half}] $nmid
    draw::rect m1 [expr {$x - $pad_half}] $pmid [expr {$x + $pad_half}] [expr {$pmid + 0.20}]
    draw::rect m2 [expr {$x - $pad_half}] $nmid [expr {$x + $pad_half}] $pmid
    foreach name $node_tracks {
        draw::via1 $x $track($name)
        dict lappend contacts [list $net $name] $x
    }
}

# Run each track from its first contact to its last
dict for {key places} $contacts {
    lassign $key net name
    set places [lsort -real $places]
    set y $track($name)
    draw::rect m1 [expr {[lindex $places 0] - $pad_half}] [expr {$y - $track_half}] \
        [expr {[lindex $places end] + $pad_half}] [expr {$y + $track_half}]
}

# Bring clk to the left edge
set clk_x [lindex [dict get $contacts {clk local_a}] 0]
set clk_y $track(local_a)
draw::rect m1 0 [expr {$clk_y - $track_half}] $clk_x [expr {$clk_y + $track_half}]

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
draw::port d m2 [expr {$node_x(d) - $pad_half}] $nmid [expr {$node_x(d) + $pad_half}] $pmid 1
draw::port clk m1 0 [expr {$clk_y - $track_half}] 0.2 [expr {$clk_y + $track_half}] 2
draw::port q m2 [expr {$node_x(q) - $pad_half}] $nmid [expr {$node_x(q) + $pad_half}] $pmid 3
draw::port vdd m1 0 [expr {$height - $rail}] $width $height 4
draw::port vss m1 0 0 $width $rail 5
