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

# Check gate lengths against the kit's 0.13 um minimum
#
# Takes pairs of a sizing variable's name and its value.
proc draw::check_lengths {cell pairs} {
    foreach {name value} $pairs {
        if {$value < 0.13} {
            error "$cell needs $name of at least 0.13 um"
        }
    }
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

# Paint a via1 with its lower pad grown 0.05 um up or down
#
# Grow the pad away from the nearby tracks, because a bare 0.3 um pad
# sits exactly on the 0.09 um2 metal1 minimum area.
proc draw::grown_via1 {x y direction} {
    via1 $x $y
    if {$direction eq "down"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.20}] [expr {$x + 0.15}] $y
    } else {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.20}]
    }
}

# Join two halves of a diffusion chain at their shared rail node
#
# Each half runs from its outer node inwards, so the right one is
# reversed.
proc draw::join_chain {left rail right} {
    return [list {*}$left $rail {*}[lreverse $right]]
}

# Find the diffusion widths of each node of the chains
#
# A chain alternates nodes and gates, from a node. A gate names its net,
# length, NMOS width and PMOS width. A node is as wide in each row as
# the widest gate next to it.
proc draw::node_regions {chains} {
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
    return $regions
}

# Return the contact-to-gate distance between a node and a gate
#
# Keep a wider diffusion 0.07 um from a narrower gate (Gat.d), which puts
# the contact 0.22 um from that gate. A cell's own rule, a command given
# the node and the gate, may ask for more.
proc draw::gate_gap {node region gate rule} {
    lassign $region nregion pregion
    lassign $gate - - - gate_nwidth gate_pwidth
    set gap 0.19
    if {$gate_nwidth < $nregion - 1e-6 || $gate_pwidth < $pregion - 1e-6} {
        set gap 0.22
    }
    if {$rule ne ""} {
        set gap [expr {max($gap, [{*}$rule $node $gate])}]
    }
    return $gap
}

# Set the horizontal plan of the diffusion chains
#
# Starts the first contact at edge from the cell's left side and leaves
# chain_gap between the last contact of one chain and the first of the
# next. Returns the nodes, the gates, the devices and the cell width. A
# node lists its x, its NMOS net, its PMOS net, its two diffusion
# widths, any field that follows its nets and the index of its chain. A
# gate lists the x of its left edge and then its own fields, and a
# device its two contact columns and its two widths.
proc draw::chain_plan {chains edge chain_gap {rule {}}} {
    set regions [node_regions $chains]
    set x $edge
    set nodes {}
    set gates {}
    set devices {}
    set node_index 0
    set chain_index 0
    foreach chain $chains {
        set previous {}
        foreach column $chain {
            if {[lindex $column 0] eq "node"} {
                set region [lindex $regions $node_index]
                if {[llength $previous] > 0} {
                    lassign $previous left gate
                    set x [expr {$left + [lindex $gate 2] + [gate_gap $column $region $gate $rule]}]
                    lappend devices [list $previous_x $x [lindex $gate 3] [lindex $gate 4]]
                }
                lappend nodes [list $x [lindex $column 1] [lindex $column 2] {*}$region \
                    [lindex $column 3] $chain_index]
                set previous_x $x
                set previous_node $column
                set previous_region $region
                incr node_index
            } else {
                set left [expr {$x + [gate_gap $previous_node $previous_region $column $rule]}]
                lappend gates [list $left {*}[lrange $column 1 end]]
                set previous [list $left $column]
            }
        }
        set x [expr {$x + $chain_gap}]
        incr chain_index
    }
    set width [expr {$x - $chain_gap + $edge}]
    return [list $nodes $gates $devices $width]
}

# Paint the diffusion of the chains, each device the width of its gate
proc draw::chain_diffusion {devices nbottom ptop} {
    foreach device $devices {
        lassign $device left right nwidth pwidth
        rect ndiff [expr {$left - 0.15}] $nbottom [expr {$right + 0.15}] [expr {$nbottom + $nwidth}]
        rect pdiff [expr {$left - 0.15}] [expr {$ptop - $pwidth}] [expr {$right + 0.15}] $ptop
    }
}

# Paint the poly of a planned gate and return its middle
proc draw::gate_poly {gate bottom top} {
    lassign $gate left - length
    set right [expr {$left + $length}]
    set middle [snap [expr {$left + $length / 2.0}]]
    rect poly $left $bottom $right $top
    return $middle
}

# Paint the gates of the chains with their poly contacts on the tracks
#
# Takes a dictionary of the track height of each gate's net. Returns a
# dictionary of the contact places of each net.
proc draw::track_gates {gates bottom top track_y} {
    set places [dict create]
    foreach gate $gates {
        set net [lindex $gate 1]
        set middle [gate_poly $gate $bottom $top]
        poly_contact $middle [dict get $track_y $net]
        dict lappend places $net $middle
    }
    return $places
}

# Drop a node's strap onto the tracks of its nets
#
# Paints a via1 at x on the track of each net that has one, and adds x
# to that net's places in the caller's dictionary. Returns the track
# heights.
proc draw::track_vias {x nets track_y places_name} {
    upvar 1 $places_name places
    set heights {}
    foreach net [lsort -unique $nets] {
        if {[dict exists $track_y $net]} {
            set y [dict get $track_y $net]
            via1 $x $y
            dict lappend places $net $x
            lappend heights $y
        }
    }
    return $heights
}

# Contact one row of a node and tie it to its rail or raise a via1
#
# Takes the row, n or p, and the diffusion from y1 to y2. Ties vss to the
# bottom rail and vdd to the top rail at height. Puts the via1 of an
# NMOS node on its bottom contact and that of a PMOS node on its top
# one, away from the tracks. Returns the height of the via1, or nothing
# for a rail net or the net -, which has no contact.
proc draw::node_contact {row x net y1 y2 height} {
    if {$net eq "-"} {
        return {}
    }
    if {$row eq "n"} {
        set y [lindex [contact_column ndc $x $y1 $y2] 0]
        if {$net eq "vss"} {
            rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $y
            return {}
        }
        grown_via1 $x $y down
    } else {
        set y [lindex [contact_column pdc $x $y1 $y2] end]
        if {$net eq "vdd"} {
            rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $height
            return {}
        }
        grown_via1 $x $y up
    }
    return $y
}

# Contact both rows of a planned node
#
# Takes a node from draw::chain_plan. Returns the heights of its signal
# vias, the NMOS one first.
proc draw::node_contacts {node nbottom ptop height} {
    lassign $node x nnet pnet nregion pregion
    set heights {}
    foreach y [list \
        [node_contact n $x $nnet $nbottom [expr {$nbottom + $nregion}] $height] \
        [node_contact p $x $pnet [expr {$ptop - $pregion}] $ptop $height]] {
        if {$y ne ""} {
            lappend heights $y
        }
    }
    return $heights
}

# Paint a metal2 strap through the via heights of a node
#
# Stops the strap at top, the lower edge of the vdd rail. Returns the
# strap's box, or nothing when fewer than two heights need joining.
proc draw::strap {x heights top} {
    if {[llength $heights] < 2} {
        return {}
    }
    set heights [lsort -real $heights]
    set box [list [expr {$x - 0.15}] [expr {[lindex $heights 0] - 0.15}] \
        [expr {$x + 0.15}] [expr {min([lindex $heights end] + 0.15, $top)}]]
    rect m2 {*}$box
    return $box
}

# Paint a horizontal run at y from its first place to its last
#
# Reaches past the end places by reach and half each side of y.
proc draw::run {layer places y reach half} {
    set places [lsort -real $places]
    rect $layer [expr {[lindex $places 0] - $reach}] [expr {$y - $half}] \
        [expr {[lindex $places end] + $reach}] [expr {$y + $half}]
}

# Label the metal2 ports of a row cell and then its rails
#
# Takes the port names in the schematic's order and a dictionary of
# their boxes. Numbers the ports from 1, with vdd and vss last.
proc draw::row_ports {names boxes width height rail} {
    set index 1
    foreach name $names {
        port $name m2 {*}[dict get $boxes $name] $index
        incr index
    }
    port vdd m1 0 [expr {$height - $rail}] $width $height $index
    port vss m1 0 0 $width $rail [incr index]
}
