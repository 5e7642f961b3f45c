# level_shift layout generator
#
# A row cell of the flop row, at the height of sample_dff, with the vss
# rail over a p-tap strip along the bottom and the vdd rail over an
# n-tap strip along the top. The input inverter's PMOS sits in its own
# n-well at vsense, tied by an n-tap inside it. Every other PMOS sits in
# the vdd well under the top rail.
#
# The kit keeps n-wells at different potentials 1.8 um apart (NW.b1 in
# the kit's KLayout deck). So the vsense well stands low in the cell,
# 1.8 um below the vdd well of the n-tap strip, 1.8 um left of the vdd
# well of the latch, and 1.8 um from the left side plus the 0.24 um by
# which a neighbour's well passes that side.
#
# Right of the vsense well, the NMOS devices run along the bottom and the
# latch and output PMOS devices along the top, in columns like
# sample_dff. Three metal1 tracks between the rows carry in, inb, a and
# b. Metal2 straps join the shared drains a, b and out.
#
# A metal2 strip over the vss rail carries vsense the whole cell wide,
# so abutted shifters share it. The ports in, clear and out are metal2
# straps that end at the lower edge of the vdd rail, with no metal2
# above them, so the assembly reaches them from above.
#
# Sizes come from the sizing file: ls_l, ls_wn, ls_wp, ls_wn_input,
# ls_wp_load, ls_l_load, ls_wn_clear.

lassign [draw::device_sizes level_shift ls_l ls_wn ls_wp] length nwidth pwidth
lassign [draw::device_sizes level_shift ls_l_load ls_wn_input ls_wp_load] load_length input_width load_width
lassign [draw::narrow_sizes level_shift ls_l ls_wn_clear $input_width] - clear_width
if {$load_length < 0.13} {
    error "level_shift needs ls_l_load of at least 0.13 um"
}

load $cell_name

# Set the vertical plan
#
# Take the NMOS row and the PMOS row of sample_dff. The vdd well of the
# n-tap strip starts 0.57 um below the top.
set height $draw::row_height
set rail 0.36
set nbottom 0.70
set ptop [expr {$height - 0.69}]
set strip_well_bottom [expr {$height - 0.57}]
set well_space 1.80
set neighbour_well 0.24

# Return the contact-to-gate distance on one side of a gate
#
# Keep a wider diffusion 0.07 um from a narrower gate (Gat.d), which puts
# the contact 0.22 um from that gate.
proc ls_gap {region gate} {
    if {$gate < $region - 1e-6} {
        return 0.22
    }
    return 0.19
}

# Place the vsense well, its n-tap and the input PMOS
#
# Start the well 0.24 um over the p-tap strip (NW.f), put the n-tap
# 0.24 um inside it (NW.e) and the PMOS 0.36 um over the n-tap, as the
# rails keep the PMOS row from the n-tap strip.
set sense_well_left [expr {$neighbour_well + $well_space}]
set sense_well_bottom [expr {0.33 + 0.24}]
set tap_bottom [expr {$sense_well_bottom + 0.24}]
set tap_top [expr {$tap_bottom + 0.30}]
set tap_mid [expr {($tap_bottom + $tap_top) / 2.0}]
set sense_pbottom [expr {$tap_top + 0.36}]
set sense_ptop [expr {$sense_pbottom + $pwidth}]
set sense_pmid [draw::snap [expr {($sense_pbottom + $sense_ptop) / 2.0}]]
set sense_well_top [expr {$sense_ptop + 0.31}]
set sense_source [expr {$sense_well_left + 0.46}]
set sense_gate_left [expr {$sense_source + 0.19}]
set sense_gate_right [expr {$sense_gate_left + $length}]
set sense_gate [draw::snap [expr {($sense_gate_left + $sense_gate_right) / 2.0}]]
set sense_drain [expr {$sense_gate_right + 0.19}]
set sense_well_right [expr {$sense_drain + 0.46}]
if {$sense_well_top > $strip_well_bottom - $well_space + 1e-6} {
    error "level_shift cannot fit ls_wp = $pwidth um in the vsense well\
        1.8 um below the vdd well"
}

# Place the latch columns right of the vsense well
#
# The PMOS loads run a, vdd, b. The NMOS row below holds MN1 and MN2 up
# to a, then MN3, MN4 and MN5 from b, so a and b each line up with
# their PMOS drain.
set latch_well_left [expr {$sense_well_right + $well_space}]
set a_x [expr {$latch_well_left + 0.46}]
set load_left [expr {$a_x + 0.19}]
set vdd_load [expr {$load_left + $load_length + 0.19}]
set load_right [expr {$vdd_load + 0.19}]
set b_x [expr {$load_right + $load_length + 0.19}]

# Place MN2 and MN1 left of a
set vss_input_region [expr {max($input_width, $nwidth)}]
set input_right [expr {$a_x - 0.19}]
set input_left [expr {$input_right - $length}]
set vss_input [expr {$input_left - [ls_gap $vss_input_region $input_width]}]
set first_right [expr {$vss_input - [ls_gap $vss_input_region $nwidth]}]
set first_left [expr {$first_right - $length}]
set inb_x [expr {$first_left - 0.19}]

# Place MN3 left of b, and MN4 and MN5 right of it
set b_region $input_width
set vss_clear_region [expr {max($clear_width, $nwidth)}]
set inverse_right [expr {$b_x - 0.19}]
set inverse_left [expr {$inverse_right - $length}]
set vss_inverse [expr {$inverse_left - 0.19}]
set clear_left [expr {$b_x + [ls_gap $b_region $clear_width]}]
set clear_right [expr {$clear_left + $length}]
set vss_clear [expr {$clear_right + [ls_gap $vss_clear_region $clear_width]}]
set output_left [expr {$vss_clear + [ls_gap $vss_clear_region $nwidth]}]
set output_right [expr {$output_left + $length}]
set out_x [expr {$output_right + 0.19}]
set vdd_output [expr {$output_left - 0.19}]
set width [expr {$out_x + 0.33}]

# Check that the two NMOS chains and the two PMOS chains stay apart
if {$vss_inverse - $a_x < 0.51 - 1e-6} {
    error "level_shift needs a longer ls_l_load to keep MN3 apart from MN2"
}
if {$vdd_output - $b_x < 0.51 - 1e-6} {
    error "level_shift cannot keep MP4 apart from the loads"
}

# Put the clear strap midway between the b and out straps
set clear_x [draw::snap [expr {($b_x + $out_x) / 2.0}]]
if {$out_x - $b_x < 1.02 - 1e-6} {
    error "level_shift has no room for the clear strap between b and out"
}

# Stack the tracks over the NMOS row and check the PMOS row clears them
#
# The first track clears the NMOS contact pads by the metal1 spacing.
set ntop [expr {$nbottom + max($input_width, $nwidth)}]
set track_low [expr {$ntop + 0.32}]
set track_mid [expr {$track_low + 0.50}]
set track_high [expr {$track_low + 1.00}]
set load_bottom [expr {$ptop - $load_width}]
set output_pbottom [expr {$ptop - $pwidth}]
set load_mid [draw::snap [expr {($load_bottom + $ptop) / 2.0}]]
set output_pmid [draw::snap [expr {($output_pbottom + $ptop) / 2.0}]]
if {$track_high + 0.33 > $load_bottom + 1e-6
        || $track_mid + 0.33 > $output_pbottom + 1e-6} {
    error "level_shift has no room for three tracks between its NMOS and PMOS rows"
}
if {$track_high < $sense_ptop + 0.22 - 1e-6 || $track_low < $sense_pmid - 1e-6} {
    error "level_shift cannot reach the input PMOS from its tracks"
}
set latch_well_bottom [draw::snap [expr {($ntop + $output_pbottom) / 2.0}]]

# Draw the rails with their taps, and the vdd well of the n-tap strip
draw::rails $width $height $rail $strip_well_bottom

# Paint the vdd well of the latch and the vsense well
draw::rect nwell $latch_well_left $latch_well_bottom [expr {$width + 0.24}] $strip_well_bottom
draw::rect nwell $sense_well_left $sense_well_bottom $sense_well_right $sense_well_top

# Paint the input PMOS and the n-tap of the vsense well
draw::rect pdiff [expr {$sense_source - 0.15}] $sense_pbottom [expr {$sense_drain + 0.15}] $sense_ptop
draw::rect nsd [expr {$sense_well_left + 0.24}] $tap_bottom [expr {$sense_well_right - 0.24}] $tap_top
draw::rect poly $sense_gate_left [expr {$sense_pbottom - 0.18}] $sense_gate_right [expr {$track_high + 0.15}]
draw::poly_contact $sense_gate $track_high

# Tie the source and the well to vsense
#
# Drop the n-tap contact onto the vsense strip through via1 and metal2.
draw::contact pdc $sense_source $sense_pmid
draw::contact nsc $sense_source $tap_mid
draw::via1 $sense_source $tap_mid
draw::rect m1 [expr {$sense_source - 0.13}] $tap_mid [expr {$sense_source + 0.13}] $sense_pmid
draw::rect m2 [expr {$sense_source - 0.15}] [expr {$rail / 2.0}] [expr {$sense_source + 0.15}] $tap_mid

# Raise the drain to the inb track
draw::contact pdc $sense_drain $sense_pmid
draw::rect m1 [expr {$sense_drain - 0.13}] $sense_pmid [expr {$sense_drain + 0.13}] $track_low

# Paint the NMOS row, each device the width of its gate
foreach device [list \
        [list $inb_x $vss_input $nwidth] \
        [list $vss_input $a_x $input_width] \
        [list $vss_inverse $b_x $input_width] \
        [list $b_x $vss_clear $clear_width] \
        [list $vss_clear $out_x $nwidth]] {
    lassign $device left right device_width
    draw::rect ndiff [expr {$left - 0.15}] $nbottom [expr {$right + 0.15}] [expr {$nbottom + $device_width}]
}

# Paint the PMOS row
draw::rect pdiff [expr {$a_x - 0.15}] $load_bottom [expr {$b_x + 0.15}] $ptop
draw::rect pdiff [expr {$vdd_output - 0.15}] $output_pbottom [expr {$out_x + 0.15}] $ptop

# Paint the NMOS gates up to their tracks
set gate_bottom [expr {$nbottom - 0.18}]
foreach gate [list \
        [list first $first_left $track_high] \
        [list input $input_left $track_high] \
        [list inverse $inverse_left $track_low] \
        [list clear $clear_left $track_low]] {
    lassign $gate name left y
    set middle [draw::snap [expr {$left + $length / 2.0}]]
    draw::rect poly $left $gate_bottom [expr {$left + $length}] [expr {$y + 0.15}]
    draw::poly_contact $middle $y
    set gate_x($name) $middle
}

# Paint the load gates down to their tracks
#
# Cross the loads: the gate of MP2 takes b on the high track, the gate
# of MP3 takes a on the middle one.
set gate_top [expr {$ptop + 0.18}]
set load_gate_b [draw::snap [expr {$load_left + $load_length / 2.0}]]
set load_gate_a [draw::snap [expr {$load_right + $load_length / 2.0}]]
draw::rect poly $load_left [expr {$track_high - 0.15}] [expr {$load_left + $load_length}] $gate_top
draw::rect poly $load_right [expr {$track_mid - 0.15}] [expr {$load_right + $load_length}] $gate_top
draw::poly_contact $load_gate_b $track_high
draw::poly_contact $load_gate_a $track_mid

# Paint the output gate across both rows
set output_gate [draw::snap [expr {$output_left + $length / 2.0}]]
draw::rect poly $output_left $gate_bottom $output_right $gate_top
draw::poly_contact $output_gate $track_mid

# Tie the NMOS sources to vss
foreach {x region} [list $vss_input $vss_input_region $vss_inverse $input_width \
        $vss_clear $vss_clear_region] {
    set centres [draw::contact_column ndc $x $nbottom [expr {$nbottom + $region}]]
    draw::rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [lindex $centres 0]
}

# Tie the PMOS sources to vdd
foreach {x y} [list $vdd_load $load_mid $vdd_output $output_pmid] {
    draw::contact pdc $x $y
    draw::rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $height
}

# Raise the inb drain of MN1 to its track
set inb_y [expr {$nbottom + 0.15}]
draw::contact ndc $inb_x $inb_y
draw::rect m1 [expr {$inb_x - 0.13}] $inb_y [expr {$inb_x + 0.13}] $track_low

# Strap a and b from the NMOS row to the loads
#
# Put the lower via on the bottom contact, away from the tracks, and
# grow the load's stacked pad 0.05 um up, because a bare 0.3 um pad sits
# exactly on the 0.09 um2 metal1 minimum area.
foreach {x track} [list $a_x $track_mid $b_x $track_high] {
    set centres [draw::contact_column ndc $x $nbottom [expr {$nbottom + $input_width}]]
    set y [lindex $centres 0]
    draw::via1 $x $y
    draw::contact pdc $x $load_mid
    draw::via1 $x $load_mid
    draw::rect m1 [expr {$x - 0.15}] $load_mid [expr {$x + 0.15}] [expr {$load_mid + 0.20}]
    draw::rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $load_mid
    draw::via1 $x $track
}

# Strap out from both drains up to the vdd rail
set out_y [expr {$nbottom + 0.15}]
draw::contact ndc $out_x $out_y
draw::via1 $out_x $out_y
draw::rect m1 [expr {$out_x - 0.15}] [expr {$out_y - 0.20}] [expr {$out_x + 0.15}] $out_y
draw::contact pdc $out_x $output_pmid
draw::via1 $out_x $output_pmid
draw::rect m1 [expr {$out_x - 0.15}] $output_pmid [expr {$out_x + 0.15}] [expr {$output_pmid + 0.20}]
set port_top [expr {$height - $rail}]
draw::rect m2 [expr {$out_x - 0.15}] [expr {$out_y - 0.15}] [expr {$out_x + 0.15}] $port_top

# Run the tracks
#
# The high track carries in from the input PMOS to MN1 and MN2, and b
# from MP2 to the b strap. The middle one carries a, the low one inb.
set track_half 0.13
set pad_half 0.15
foreach span [list \
        [list $track_high $sense_gate $gate_x(input)] \
        [list $track_high $load_gate_b $b_x] \
        [list $track_mid $a_x $output_gate] \
        [list $track_low $sense_drain $gate_x(inverse)]] {
    lassign $span y x1 x2
    draw::rect m1 [expr {$x1 - $pad_half}] [expr {$y - $track_half}] [expr {$x2 + $pad_half}] [expr {$y + $track_half}]
}

# Bring clear from the gate of MN4 to its strap
set clear_gate $gate_x(clear)
draw::rect m1 [expr {$clear_gate - $track_half}] [expr {$track_low - $track_half}] \
    [expr {$clear_x + $pad_half}] [expr {$track_low + $track_half}]
draw::via1 $clear_x $track_low
draw::rect m2 [expr {$clear_x - 0.15}] [expr {$track_low - 0.15}] [expr {$clear_x + 0.15}] $port_top

# Bring in up from the gate of the input PMOS
draw::via1 $sense_gate $track_high
draw::rect m2 [expr {$sense_gate - 0.15}] [expr {$track_high - 0.15}] [expr {$sense_gate + 0.15}] $port_top

# Run vsense along the row over the vss rail
set sense_y1 [expr {$rail / 2.0 - 0.15}]
set sense_y2 [expr {$rail / 2.0 + 0.15}]
draw::rect m2 0 $sense_y1 $width $sense_y2

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
draw::port in m2 [expr {$sense_gate - 0.15}] [expr {$track_high - 0.15}] [expr {$sense_gate + 0.15}] $port_top 1
draw::port clear m2 [expr {$clear_x - 0.15}] [expr {$track_low - 0.15}] [expr {$clear_x + 0.15}] $port_top 2
draw::port out m2 [expr {$out_x - 0.15}] [expr {$out_y - 0.15}] [expr {$out_x + 0.15}] $port_top 3
draw::port vsense m2 0 $sense_y1 $width $sense_y2 4
draw::port vdd m1 0 [expr {$height - $rail}] $width $height 5
draw::port vss m1 0 0 $width $rail 6
