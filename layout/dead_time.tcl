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
draw::check_lengths dead_time [list lg_l $length dt_l_sense $sense_length]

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

# Return the columns of an inverter from its output node inwards
#
# A node names its NMOS net and its PMOS net, where vss and vdd tie to
# the rails and - leaves the node without a contact. A gate names its
# net, length, NMOS width and PMOS width.
proc dead_time_inverter {out in length} {
    global nwidth pwidth
    return [list \
        [list node $out $out] \
        [list gate $in $length $nwidth $pwidth]]
}

# Return the columns of a NOR from its outer node inwards
#
# Keep the schematic's order of the series PMOS from vdd, so the gate
# near the inner rail node is the one at vdd.
proc dead_time_nor {out near far} {
    global length nwidth nor_pwidth
    return [list \
        [list node vss $out] \
        [list gate $far $length $nwidth $nor_pwidth] \
        [list node $out -] \
        [list gate $near $length $nwidth $nor_pwidth]]
}

# Describe the five diffusion chains from left to right
#
# Each chain joins two halves at a rail node. A rail node may name a
# third net, an input that rises over it to the port edge.
set chains [list \
    [draw::join_chain [dead_time_inverter ng1 ng $length] {node vss vdd ng} \
        [dead_time_inverter ng2 ng1 $length]] \
    [draw::join_chain [dead_time_inverter ng3 ng2 $sense_length] {node vss vdd} \
        [dead_time_inverter ngd ng3 $sense_length]] \
    [draw::join_chain [dead_time_nor p_on hsb ngd] {node vss vdd} \
        [dead_time_inverter p_off p_on $length]] \
    [draw::join_chain [dead_time_inverter hsb hs $length] {node vss vdd hs} \
        [dead_time_nor n_on hs pgb]] \
    [draw::join_chain [dead_time_inverter pgb pg $length] {node vss vdd pg} {}]]

# Name the outputs, whose straps rise to the port edge
set outputs {p_off n_on}

# Assign the tracks
#
# Nets that share a track never overlap along the row.
set track_of [dict create \
    ng 0 ng2 0 ngd 0 hsb 0 n_on 0 pg 0 \
    ng1 1 ng3 1 p_on 1 hs 1 pgb 1]

# Set the horizontal plan
lassign [draw::chain_plan $chains $edge_to_contact $chain_gap] nodes gates devices width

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

# Paint the diffusion
draw::chain_diffusion $devices $nbottom $ptop

# Paint the gates and their poly contacts
set track_y [dict map {net index} $track_of {lindex $tracks $index}]
set gate_bottom [expr {$nbottom - $gate_extension}]
set gate_top [expr {$ptop + $gate_extension}]
set contacts [draw::track_gates $gates $gate_bottom $gate_top $track_y]

# Contact the nodes and strap them to each other and to their track
set port_top [expr {$height - $rail}]
set boxes [dict create]
foreach node $nodes {
    lassign $node x nnet pnet nregion pregion input
    set ends [draw::node_contacts $node $nbottom $ptop $height]
    lappend ends {*}[draw::track_vias $x [list $nnet $pnet $input] $track_y contacts]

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
    set box [draw::strap $x $ends $port_top]
    if {$port ne "" && $box ne ""} {
        dict set boxes $port $box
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
    draw::run m1 [list $first $last] [lindex $tracks $track] $pad_half $track_half
}

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
draw::row_ports {hs pg ng p_off n_on} $boxes $width $height $rail
