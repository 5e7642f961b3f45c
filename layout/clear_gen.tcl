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
draw::check_lengths clear_gen [list cg_l $length cg_l_delay $delay_length]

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

# Set the horizontal plan
lassign [draw::chain_plan $chains $edge_to_contact $chain_gap] nodes gates devices width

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
    lassign $node x nnet pnet
    set ends [draw::node_contacts $node $nbottom $ptop $height]
    lappend ends {*}[draw::track_vias $x [list $nnet $pnet] $track_y contacts]
    if {$pnet eq "clear"} {
        lappend ends $port_top
        dict set boxes clear [draw::strap $x $ends $port_top]
    } else {
        draw::strap $x $ends $port_top
    }
}

# Run each track from its first contact to its last
dict for {net places} $contacts {
    draw::run m1 $places [dict get $track_y $net] $pad_half $track_half
}

# Bring clk up over the rail node of the first delay pair
#
# The clk gate's own contact sits too close to the d1 strap for a
# metal2 strap of its own.
set clk_x [lindex $nodes 1 0]
set clk_y [dict get $track_y clk]
draw::via1 $clk_x $clk_y
dict set boxes clk [draw::strap $clk_x [list $clk_y $port_top] $port_top]

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
draw::row_ports {clk clear} $boxes $width $height $rail
