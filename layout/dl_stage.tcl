# dl_stage layout generator
#
# Two inverters side by side, each a horizontal NMOS under a horizontal
# PMOS with one vertical gate of length dl_l. The vss rail runs along the
# bottom over a p-tap strip and the vsense rail along the top over an
# n-tap strip, so stages abut in a row and share rails, taps and well.
# The input enters on metal1 at the left edge and the output leaves at
# the same height on the right edge, so abutted stages chain.
#
# Sizes come from the sizing file: dl_l, dl_wn, dl_wp.

lassign [draw::device_sizes dl_stage dl_l dl_wn dl_wp] length nwidth pwidth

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
set pitch [expr {$length + 0.95}]
set width [expr {2 * $pitch}]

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

# Route in, mid and out at the gate-contact height
set y1 [expr {$gate_mid - 0.13}]
set y2 [expr {$gate_mid + 0.13}]
draw::rect m1 0 $y1 [expr {$gate_a + 0.13}] $y2
draw::rect m1 [expr {$drain_a - 0.13}] $y1 [expr {$gate_b + 0.13}] $y2
draw::rect m1 [expr {$drain_b - 0.13}] $y1 $width $y2

# Set the abutment box, one stage pitch wide and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
draw::port in m1 0 $y1 0.2 $y2 1
draw::port out m1 [expr {$width - 0.2}] $y1 $width $y2 2
draw::port vsense m1 0 [expr {$height - $rail}] $width $height 3
draw::port vss m1 0 0 $width $rail 4
