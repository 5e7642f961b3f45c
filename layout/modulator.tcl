# modulator layout generator
#
# One row cell at the height of sample_dff, with the vss rail over a
# p-tap strip along the bottom and the vdd rail over an n-tap strip
# along the top. The nine inverters and fifteen NAND2 gates stand in
# pairs, each pair one diffusion chain that shares its middle rail node,
# and the soft flop, an instance of sample_dff, abuts the row on the
# right. Each gate is one vertical poly across both rows.
#
# Every signal column, a gate or a contacted node, owns a metal2 lane
# 0.51 um from its neighbours. Nets with more than one terminal run on
# metal3 tracks over the row, and each lane rises or falls onto its
# net's track through a via2. The tracks also cross the flop to its d
# and q straps, and clkb enters the flop's clk on metal1 at its left
# edge.
#
# The input ports and hs are metal2 lanes that end at the lower edge of
# the vdd rail, with no metal2 above them, so the assembly reaches them
# from above like the ports of clear_gen.
#
# sample_dff must be drawn earlier in the same run, into the same
# folder. Sizes come from the sizing file: lg_l, lg_wn, lg_wp, lg_wn2.

lassign [draw::device_sizes modulator lg_l lg_wn lg_wp] length nwidth pwidth
lassign [draw::device_sizes modulator lg_l lg_wn2 lg_wp] - stack_nwidth -
draw::check_lengths modulator [list lg_l $length]

# Describe the gates from left to right
#
# Each gate names its kind, its output and its inputs. The first input
# of a NAND2 drives the NMOS at the output, the second the one at vss,
# as in the schematic. Neighbours pair up in this order, and clkb comes
# last, so that its output node meets the flop's clk.
set logic {
    {inv steadyb steady}
    {nand m1 adaptive steadyb}
    {nand pmb pt_enable m1}
    {inv pm pmb}
    {inv c passed20}
    {nand a2 passed20 discharge}
    {nand a1 c charge}
    {nand b2 pmb c}
    {nand pulse a1 a2}
    {nand b1 pm pulse}
    {nand normal b1 b2}
    {inv chargeb charge}
    {inv floorb floor}
    {nand soft_pulse chargeb floorb}
    {nand soft_active sb passed12}
    {inv soft_idle soft_active}
    {nand h2 soft_idle normal}
    {nand h1 soft_active soft_pulse}
    {nand hs h1 h2}
    {inv sb soft}
    {inv p18b passed18}
    {nand k1 soft p18b}
    {nand soft_next passed12 k1}
    {inv clkb clk_ref}
}
if {[llength $logic] % 2 != 0} {
    error "modulator pairs its gates, but the plan lists [llength $logic]"
}

# Name the ports in the order of the schematic
set ports {passed12 passed18 passed20 steady charge discharge floor pt_enable adaptive clk_ref hs}

# Read the flop drawn earlier in this run
#
# Check the file first, because Magic would create an empty cell
# without a word.
if {![file exists sample_dff.mag]} {
    error "modulator needs sample_dff.mag in [pwd], draw sample_dff first in the same run"
}
load sample_dff
units microns
lassign [property abutment_um] left bottom flop_width flop_height
if {abs($left) > 1e-6 || abs($bottom) > 1e-6} {
    error "modulator needs sample_dff with its abutment box at the origin"
}
if {abs($flop_height - $draw::row_height) > 1e-6} {
    error "sample_dff.mag is $flop_height um tall, not the row's $draw::row_height um"
}
select top cell
select area labels
set flop_boxes [dict create]
foreach text [setlabel text] box [setlabel box] {
    dict set flop_boxes $text $box
}
select clear
foreach name {d clk q} {
    if {![dict exists $flop_boxes $name]} {
        error "sample_dff.mag has no $name label"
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
set edge_to_contact 0.33
set lane_pitch 0.51
set track_pitch 0.51
set pad_half 0.15
set shortest_lane 0.50
set port_top [expr {$height - $rail}]

# Return a length rounded up to the 5 nm grid
proc modulator_ceil {value} {
    return [expr {ceil($value / $draw::grid - 1e-6) * $draw::grid}]
}

# Return the columns of one gate from its output node inwards
#
# A node names its NMOS net and its PMOS net, where vss and vdd tie to
# the rails and - leaves the node without a contact. A gate names its
# net, length, NMOS width and PMOS width. The rail node between the
# gates of a pair is left out.
proc modulator_half {gate} {
    global length nwidth pwidth stack_nwidth
    lassign $gate kind out first second
    if {$kind eq "inv"} {
        return [list \
            [list node $out $out] \
            [list gate $first $length $nwidth $pwidth]]
    }
    return [list \
        [list node $out vdd] \
        [list gate $first $length $stack_nwidth $pwidth] \
        [list node - $out] \
        [list gate $second $length $stack_nwidth $pwidth]]
}

# Build the diffusion chains, one for each pair
set chains {}
foreach {left_gate right_gate} $logic {
    lappend chains [draw::join_chain [modulator_half $left_gate] {node vss vdd} \
        [modulator_half $right_gate]]
}

# Return the contact-to-gate gap that a signal node needs
#
# Keep a node with a signal contact one lane pitch from the gate's
# middle, so that both own a metal2 lane.
proc modulator_gap {node gate} {
    global lane_pitch
    lassign $node - nnet pnet
    if {$nnet ni {vss -} || $pnet ni {vdd -}} {
        return [modulator_ceil [expr {$lane_pitch - [lindex $gate 2] / 2.0}]]
    }
    return 0
}

# Set the horizontal plan
#
# Leave one lane pitch between the chains.
lassign [draw::chain_plan $chains $edge_to_contact $lane_pitch modulator_gap] \
    nodes gates devices logic_width
set flop_x $logic_width
set width [expr {$logic_width + $flop_width}]

# Place the NMOS row, the PMOS row and the gate contacts
#
# Put the poly contacts and the lower edge of the n-well midway between
# the rows, at least 0.32 um from either diffusion, the room that
# clear_gen keeps for its tracks.
set ntop [expr {$nbottom + max($nwidth, $stack_nwidth)}]
set pbottom [expr {$ptop - $pwidth}]
set gate_y [draw::snap [expr {($ntop + $pbottom) / 2.0}]]
if {$gate_y - $ntop < 0.32 || $pbottom - $gate_y < 0.32} {
    error "modulator has no room for its gate contacts between the NMOS and PMOS rows"
}
set well_bottom $gate_y

# Draw the rails with their taps
#
# Run the metal1 rails across the flop as well, so that the vdd and vss
# labels lie on paint of the top cell.
draw::rails $logic_width $height $rail $well_bottom
draw::rect m1 0 0 $width $rail
draw::rect m1 0 [expr {$height - $rail}] $width $height

# Paint the diffusion
draw::chain_diffusion $devices $nbottom $ptop

# Paint the gates and their poly contacts
#
# Each contact carries a via1, the foot of the gate's lane. A terminal
# of a net is such a lane, with its x and the heights of its vias.
set terminals [dict create]
set gate_bottom [expr {$nbottom - $gate_extension}]
set gate_top [expr {$ptop + $gate_extension}]
foreach gate $gates {
    set middle [draw::gate_poly $gate $gate_bottom $gate_top]
    draw::poly_contact $middle $gate_y
    draw::grown_via1 $middle $gate_y up
    dict lappend terminals [lindex $gate 1] [list $middle $gate_y]
}

# Contact the nodes
#
# Tie rail nodes to their rails, and put a via1 on each signal row.
foreach node $nodes {
    lassign $node x nnet pnet
    set heights [draw::node_contacts $node $nbottom $ptop $height]

    # Refuse two signal nets on one lane
    if {[llength $heights] == 0} {
        continue
    }
    set net [expr {$nnet ni {vss -} ? $nnet : $pnet}]
    if {[llength $heights] == 2 && $nnet ne $pnet} {
        error "modulator has two nets, $nnet and $pnet, on the node at x $x um"
    }
    dict lappend terminals $net [list $x {*}$heights]
}

# Check that the lanes keep the metal2 spacing
set lanes {}
dict for {net list} $terminals {
    foreach terminal $list {
        lappend lanes [lindex $terminal 0]
    }
}
set lanes [lsort -real $lanes]
for {set index 1} {$index < [llength $lanes]} {incr index} {
    if {[lindex $lanes $index] - [lindex $lanes [expr {$index - 1}]] < $lane_pitch - 1e-6} {
        error "modulator has two metal2 lanes closer than $lane_pitch um at x [lindex $lanes $index] um"
    }
}

# Place the flop
getcell sample_dff child 0 0 parent [format %.3fum $flop_x] 0um
identify soft

# Add the flop's d and q straps as terminals
#
# Their label boxes run from the strap's lower via to its upper one.
foreach {net port} {soft_next d soft q} {
    lassign [dict get $flop_boxes $port] x1 y1 x2 y2
    dict lappend terminals $net [list [expr {$flop_x + ($x1 + $x2) / 2.0}] $y1 $y2]
}

# Bring clkb onto the flop's clk
#
# The output node of clkb is the last column of the row. A via1 on its
# lane at the height of clk feeds a metal1 stub across the join.
lassign [dict get $flop_boxes clk] - clk_y1 clk_x2 clk_y2
set clk_y [expr {($clk_y1 + $clk_y2) / 2.0}]
set clkb_terminal [lindex [dict get $terminals clkb] 0]
set clkb_x [lindex $clkb_terminal 0]
if {abs($flop_x - $edge_to_contact - $clkb_x) > 1e-6} {
    error "modulator needs the output node of clkb as the last column of the row"
}
dict set terminals clkb [list [list {*}$clkb_terminal $clk_y]]
draw::via1 $clkb_x $clk_y
draw::rect m1 [expr {$clkb_x - $pad_half}] $clk_y1 [expr {$flop_x + $clk_x2}] $clk_y2

# Assign the metal3 tracks
#
# Take the nets with two terminals or more from left to right, each onto
# the lowest track whose last net ends a lane pitch before it starts.
set spans {}
dict for {net list} $terminals {
    if {[llength $list] > 1} {
        set places [lsort -real [lmap terminal $list {lindex $terminal 0}]]
        lappend spans [list $net [lindex $places 0] [lindex $places end]]
    }
}
set track_ends {}
set track_of [dict create]
foreach span [lsort -real -index 1 $spans] {
    lassign $span net first last
    set index 0
    while {$index < [llength $track_ends] && [lindex $track_ends $index] > $first - $lane_pitch + 1e-6} {
        incr index
    }
    if {$index == [llength $track_ends]} {
        lappend track_ends $last
    } else {
        lset track_ends $index $last
    }
    dict set track_of $net $index
}

# Centre the tracks on the row, between the rails
set track_count [llength $track_ends]
set tracks {}
for {set index 0} {$index < $track_count} {incr index} {
    lappend tracks [draw::snap [expr {$height / 2.0 + ($index - ($track_count - 1) / 2.0) * $track_pitch}]]
}
if {[lindex $tracks 0] - $pad_half < $rail || [lindex $tracks end] + $pad_half > $port_top} {
    error "modulator needs $track_count metal3 tracks, more than fit between its rails"
}

# Find the lane of each port
#
# The first terminal of a port's net rises to the lower edge of the vdd
# rail.
set port_lane [dict create]
foreach net $ports {
    if {![dict exists $terminals $net]} {
        error "modulator has no terminal for the port $net"
    }
    dict set port_lane $net [lindex [lsort -real -index 0 [dict get $terminals $net]] 0 0]
}

# Draw each lane from its vias to its track, or up to the port edge
#
# Keep every lane at least 0.5 um long for the 0.144 um2 metal2 minimum
# area.
set port_bottom [dict create]
dict for {net list} $terminals {
    foreach terminal $list {
        set x [lindex $terminal 0]
        set heights [lrange $terminal 1 end]
        if {[dict exists $track_of $net]} {
            set y [lindex $tracks [dict get $track_of $net]]
            lappend heights $y
            draw::via2 $x $y
        }
        set heights [lsort -real $heights]
        set lane_bottom [expr {[lindex $heights 0] - $pad_half}]
        set lane_top [expr {[lindex $heights end] + $pad_half}]
        if {[dict exists $port_lane $net] && [dict get $port_lane $net] == $x} {
            set lane_top $port_top
            dict set port_bottom $net $lane_bottom
        }
        set lane_top [expr {max($lane_top, $lane_bottom + $shortest_lane)}]
        draw::rect m2 [expr {$x - $pad_half}] $lane_bottom [expr {$x + $pad_half}] $lane_top
    }
}

# Run each track from its first lane to its last
foreach span $spans {
    lassign $span net first last
    draw::run m3 [list $first $last] [lindex $tracks [dict get $track_of $net]] $pad_half $pad_half
}

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
set boxes [dict create]
foreach net $ports {
    set x [dict get $port_lane $net]
    dict set boxes $net [list [expr {$x - $pad_half}] [dict get $port_bottom $net] [expr {$x + $pad_half}] $port_top]
}
draw::row_ports $ports $boxes $width $height $rail
