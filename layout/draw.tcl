# Shared drawing procedures for the Magic Tcl generators
#
# Coordinates are in micrometres on the kit's 5 nm grid. Contacts are
# drawn as single 0.16 um cuts, the kit's Magic style, and Magic adds
# the implants and well markers when it writes GDS.

namespace eval draw {
    variable grid 0.005

    # Name the layers that the generators paint
    #
    # Magic only prints a message for an unknown layer and paints nothing,
    # so draw::rect refuses any other name.
    variable layers {
        nwell ndiff pdiff psd nsd poly
        ndc pdc psc nsc pc
        m1 v1 m2 v2 m3
    }

    # Keep the cells of the flop row at the height of sample_dff
    #
    # sample_dff sets it from rail edge to rail edge at its default
    # sizes. The other cells of that row draw to it, so the row shares
    # its rails, and tests/tiling.test checks a mixed row.
    variable row_height 4.87
}

# Check that a length lies on the 5 nm grid
proc draw::on_grid {name value} {
    variable grid
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$name = $value um is not on the 5 nm grid"
    }
    return $value
}

# Paint one rectangle
proc draw::rect {layer x1 y1 x2 y2} {
    variable layers
    if {$layer ni $layers} {
        error "layer $layer is not one of the drawing layers: $layers"
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a contact cut centred on x y with its metal pad
proc draw::contact {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a via1 centred on x y with both metal pads
proc draw::via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect v1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Paint a via2 centred on x y with both metal pads
proc draw::via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect v2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Check the device sizes of a row cell
#
# Takes the names of the sizing variables for length, NMOS width and PMOS
# width, and returns their values, each on the grid and wide enough for
# one contact.
proc draw::device_sizes {cell length_name nwidth_name pwidth_name} {
    set values {}
    foreach name [list $length_name $nwidth_name $pwidth_name] {
        upvar #0 $name value
        lappend values [on_grid $name $value]
    }
    lassign $values length nwidth pwidth
    if {$nwidth < 0.3 || $pwidth < 0.3} {
        error "$cell needs widths of at least 0.3 um for one contact"
    }
    return $values
}

# Check the sizes of a device narrower than its row
#
# Takes the names of the sizing variables for length and width, and the
# row's diffusion width. Returns both values, each on the grid, the width
# from the kit's 0.15 um minimum (Act.a) up to the row's width.
proc draw::narrow_sizes {cell length_name width_name row_width} {
    set values {}
    foreach name [list $length_name $width_name] {
        upvar #0 $name value
        lappend values [on_grid $name $value]
    }
    lassign $values length width
    if {$length < 0.13} {
        error "$cell needs $length_name of at least 0.13 um"
    }
    if {$width < 0.15 || $width > $row_width} {
        error "$cell needs $width_name from 0.15 um to the row's $row_width um"
    }
    return $values
}

# Draw the rails of a row cell with their taps and well
#
# The vss rail runs along the bottom over a p-tap strip and the supply
# rail along the top over an n-tap strip, both the whole cell wide, so
# that abutted cells share them. The n-well reaches from well_bottom to
# 0.24 um past the n-tap on every side (NW.e).
proc draw::rails {width height rail well_bottom} {
    rect m1 0 0 $width $rail
    rect psd 0 0.03 $width 0.33
    rect m1 0 [expr {$height - $rail}] $width $height
    rect nsd 0 [expr {$height - 0.33}] $width [expr {$height - 0.03}]
    rect nwell -0.24 $well_bottom [expr {$width + 0.24}] [expr {$height + 0.24}]
    for {set x 0.30} {$x < $width - 0.2} {set x [expr {$x + 0.50}]} {
        rect psc [expr {$x - 0.08}] 0.10 [expr {$x + 0.08}] 0.26
        rect nsc [expr {$x - 0.08}] [expr {$height - 0.26}] [expr {$x + 0.08}] [expr {$height - 0.10}]
    }
}

# Label a port on metal
proc draw::port {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    magic::label $name c $layer
    magic::port make $index
}

# Record the abutment box that tiling uses
#
# Keep it as the cell property abutment_um, in micrometres, because
# Magic rescales FIXED_BBOX when it saves a cell.
proc draw::abutment {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3f [on_grid abutment $value]]
    }
    magic::property abutment_um [join $values]
}

# Check DRC in Magic, then save the cell and write GDS
#
# Magic's rules are a first gate only. The kit's KLayout deck under
# signoff decides.
proc draw::finish {cell folder} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    set report {}
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        lappend report "$why at [lindex $boxes 0]"
    }
    if {$count > 0} {
        error "Magic DRC found $count errors in $cell: [join $report {; }]"
    }
    # Save from inside the folder, so that the cell keeps its plain name
    set here [pwd]
    cd $folder
    save $cell
    gds write $cell
    cd $here
}

# Round a length to the 5 nm grid
proc draw::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Paint a poly contact centred on x y with its poly and metal pads
proc draw::poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    contact pc $x $y
}

# Paint a column of contacts across a diffusion from y1 to y2
#
# Spaces the cuts evenly, one more for each 0.36 um of width past the
# first 0.3 um, and joins their pads into one metal1 strip. Returns the
# centres from bottom to top.
proc draw::contact_column {type x y1 y2} {
    set count [expr {int(floor(($y2 - $y1 - 0.30) / 0.36 + 1e-6)) + 1}]
    set first [expr {$y1 + 0.15}]
    set last [expr {$y2 - 0.15}]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        if {$count == 1} {
            set y [snap [expr {($y1 + $y2) / 2.0}]]
        } else {
            set y [snap [expr {$first + $index * ($last - $first) / ($count - 1)}]]
        }
        contact $type $x $y
        lappend centres $y
    }
    rect m1 [expr {$x - 0.13}] [expr {[lindex $centres 0] - 0.13}] \
        [expr {$x + 0.13}] [expr {[lindex $centres end] + 0.13}]
    return $centres
}
