# dl_stage layout generator
#
# Two inverters side by side, each a horizontal NMOS under a horizontal
# PMOS with one vertical gate of length dl_l. The vss rail runs along the
# bottom over a p-tap strip and the vsense rail along the top over an
# n-tap strip, so stages abut in a row and share rails, taps and well.
# The input enters on metal1 at the left edge and the output leaves at
# the same height on the right edge, so abutted stages chain.
#
# The clear NMOS shares the drain diffusion of the second inverter's
# NMOS and pulls the output to vss. Its gate rises to a metal2 strip over
# the vsense rail, the whole cell wide, so clear runs along the row.
#
# Sizes come from the sizing file: dl_l, dl_wn, dl_wp, dl_clear_w,
# dl_clear_l.

lassign [draw::device_sizes dl_stage dl_l dl_wn dl_wp] length nwidth pwidth
lassign [draw::narrow_sizes dl_stage dl_clear_l dl_clear_w $nwidth] clear_length clear_width

load $cell_name

# Set the vertical plan
set rail 0.36
set nbottom 0.70
set ntop [expr {$nbottom + $nwidth}]
set well_bottom [expr {$ntop + 0.31}]
set pbottom [expr {$well_bottom + 0.34}]
set ptop [expr {$pbottom + $pwidth}]
set height [expr {$ptop + 0.69}]
set nmid [expr {($nbottom + $ntop) / 2.0}]
set pmid [expr {($pbottom + $ptop) / 2.0}]
set gate_mid [expr {($ntop + $pbottom) / 2.0}]

# Set the horizontal plan
#
# Add the clear device after the two inverters. Keep the wide diffusion
# under its contacts 0.07 um from its gate (Gat.d), which puts each
# contact 0.22 um from the gate.
set pitch [expr {$length + 0.95}]
set clear_gap 0.22
set width [expr {2 * $pitch + $clear_length + 2 * $clear_gap}]

# Draw the rails with their taps
draw::rails $width $height $rail $well_bottom

# Draw one inverter at x0
proc dl_inverter {x0 length nbottom ntop pbottom ptop nmid pmid gate_mid height} {
    set source [expr {$x0 + 0.35}]
    set gate_left [expr {$x0 + 0.54}]
    set gate_right [expr {$gate_left + $length}]
    set drain [expr {$gate_right + 0.19}]

    # Paint diffusion and gate
    draw::rect ndiff [expr {$x0 + 0.20}] $nbottom [expr {$drain + 0.15}] $ntop
    draw::rect pdiff [expr {$x0 + 0.20}] $pbottom [expr {$drain + 0.15}] $ptop
    draw::rect poly $gate_left [expr {$nbottom - 0.18}] $gate_right [expr {$ptop + 0.18}]

    # Tie the sources to the rails
    draw::contact ndc $source $nmid
    draw::contact pdc $source $pmid
    draw::rect m1 [expr {$source - 0.13}] 0 [expr {$source + 0.13}] $nmid
    draw::rect m1 [expr {$source - 0.13}] $pmid [expr {$source + 0.13}] $height

    # Join the drains
    draw::contact ndc $drain $nmid
    draw::contact pdc $drain $pmid
    draw::rect m1 [expr {$drain - 0.13}] $nmid [expr {$drain + 0.13}] $pmid

    # Contact the gate on its left end
    set contact_x [expr {$gate_left + 0.15}]
    draw::contact pc $contact_x $gate_mid
    return [list $contact_x $drain]
}

lassign [dl_inverter 0 $length $nbottom $ntop $pbottom $ptop $nmid $pmid $gate_mid $height] gate_a drain_a
lassign [dl_inverter $pitch $length $nbottom $ntop $pbottom $ptop $nmid $pmid $gate_mid $height] gate_b drain_b

# Place the clear device right of the output drain
set clear_left [expr {$drain_b + $clear_gap}]
set clear_right [expr {$clear_left + $clear_length}]
set clear_source [expr {$clear_right + $clear_gap}]

# Paint its diffusion, narrowed under the gate to dl_clear_w
#
# Keep the channel on the bottom edge of the row, so that the narrow
# diffusion leaves one notch of 0.27 um or more above it (Act.b).
draw::rect ndiff [expr {$drain_b + 0.15}] $nbottom [expr {$clear_source - 0.15}] [expr {$nbottom + $clear_width}]
draw::rect ndiff [expr {$clear_source - 0.15}] $nbottom [expr {$clear_source + 0.15}] $ntop

# Tie its source to vss
draw::contact ndc $clear_source $nmid
draw::rect m1 [expr {$clear_source - 0.13}] 0 [expr {$clear_source + 0.13}] $nmid

# Raise its gate to a contact at the PMOS row height
#
# Place the contact over the out route and one metal1 space right of the
# output drain strap. Stack via1 on it.
set clear_x [expr {max($drain_b + 0.46, ($clear_left + $clear_right) / 2.0)}]
draw::rect poly $clear_left [expr {$nbottom - 0.18}] $clear_right $pmid
draw::poly_contact $clear_x $pmid
draw::via1 $clear_x $pmid

# Run clear along the row over the vsense rail
set clear_y1 [expr {$height - $rail / 2.0 - 0.15}]
set clear_y2 [expr {$height - $rail / 2.0 + 0.15}]
draw::rect m2 [expr {$clear_x - 0.15}] $pmid [expr {$clear_x + 0.15}] $clear_y2
draw::rect m2 0 $clear_y1 $width $clear_y2

# Route in, mid and out at the gate-contact height
set y1 [expr {$gate_mid - 0.13}]
set y2 [expr {$gate_mid + 0.13}]
draw::rect m1 0 $y1 [expr {$gate_a + 0.13}] $y2
draw::rect m1 [expr {$drain_a - 0.13}] $y1 [expr {$gate_b + 0.13}] $y2
draw::rect m1 [expr {$drain_b - 0.13}] $y1 $width $y2

# Set the abutment box, the cell width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
draw::port in m1 0 $y1 0.2 $y2 1
draw::port out m1 [expr {$width - 0.2}] $y1 $width $y2 2
draw::port clear m2 0 $clear_y1 $width $clear_y2 3
draw::port vsense m1 0 [expr {$height - $rail}] $width $height 4
draw::port vss m1 0 0 $width $rail 5
