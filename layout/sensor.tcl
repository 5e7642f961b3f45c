# sensor layout generator
#
# The delay line runs in one row on top. Under it, across a routing
# channel, runs the flop row, unmirrored, with its vdd rail on top, so
# that the line's vss rail and the row's vdd rail stay apart. The row
# holds the shifter of tap 12 under its tap, then its flop and
# clear_gen, and further right the shifters of taps 18 to 21 side by
# side, the shifter of the decision tap under its tap, then their four
# flops. A filler carries the rails across the empty stretch of the row.
#
# Every flop keeps a gap on its left, where a via1 and a metal2 wire
# bring clk_ref onto the flop's clk at the left edge. The gap's n-well
# is filled, so that the flop's well merges with its neighbour's.
#
# In the channel, metal2 runs vertically and metal3 horizontally. Taps
# come down on metal2 from the line's bottom edge onto the in straps of
# the shifters, with a short jog where a shifter is not under its tap.
# Shifter outputs rise on metal2 to one metal3 track each and come down
# onto the d straps of the flops, which the generator extends up across
# the vdd rail. The clear track is the top one, so that clear rises on
# metal3 from it across the line to a via2 on the line's clear strip.
# clk_ref takes the bottom track and reaches the line's in through a
# metal2 wire left of the line.
#
# vsense runs around the left side, outside the line's clear strip, and
# along the row on metal2 over the vss rail, where it joins the strips
# of the shifters. A metal1 strap left of the row joins both vss rails.
#
# delay_line, level_shift, clear_gen and sample_dff must be drawn
# earlier in the same run, into the same folder. The generator reads
# their sizes and port places from the drawn cells.

# Name the taps and group the shifters
#
# The shifters of one group abut. The anchor of the group sits right
# under its tap, and the others take a jog.
set early_taps {12}
set decision_taps {18 19 20 21}
set anchor_tap 20

# Assign the metal3 tracks from the bottom up
#
# Nets on one track must not overlap, which the generator checks. Keep
# clear on the top track, because it rises from there across the line.
set track_nets {clk_ref s21 s20 s19 {s18 s12} clear}

# Set the spacings of the plan
set half 0.15
set flop_gap 0.60
set track_pitch 0.60
set channel_margin 0.53
set line_x 2.00
set vsense_x 0.40
set clk_x 1.40
set jog_room 2.00

# Read a subcell drawn earlier in this run
#
# Check the file first, because Magic would create an empty cell
# without a word. Returns the width, the height and the port boxes in
# micrometres.
proc sensor_cell {cell} {
    if {![file exists $cell.mag]} {
        error "sensor needs $cell.mag in [pwd], draw $cell first in the same run"
    }
    load $cell
    units microns
    lassign [property abutment_um] left bottom right top
    if {abs($left) > 1e-6 || abs($bottom) > 1e-6} {
        error "sensor needs $cell with its abutment box at the origin"
    }
    select top cell
    select area labels
    set boxes [dict create]
    foreach text [setlabel text] box [setlabel box] {
        dict set boxes $text $box
    }
    select clear
    return [dict create width $right height $top boxes $boxes]
}

# Return a port's box, its centre or one of its edges
proc sensor_box {cell port} {
    global cells
    set boxes [dict get $cells $cell boxes]
    if {![dict exists $boxes $port]} {
        error "$cell.mag has no $port label"
    }
    return [dict get $boxes $port]
}
proc sensor_centre_x {cell port} {
    lassign [sensor_box $cell $port] x1 - x2 -
    return [expr {($x1 + $x2) / 2.0}]
}
proc sensor_centre_y {cell port} {
    lassign [sensor_box $cell $port] - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}
proc sensor_top {cell port} {
    return [lindex [sensor_box $cell $port] 3]
}

# Paint a wire 0.3 um wide between two points on one line
proc sensor_wire {layer x1 y1 x2 y2} {
    global half
    draw::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Paint and label a net in the top cell
#
# Paint each label's box in the top cell, because Magic's hierarchical
# extraction ignores a label that lies only on subcell paint.
proc sensor_label {name layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    magic::label $name c $layer
}
proc sensor_port {name layer x1 y1 x2 y2 index} {
    draw::rect $layer $x1 $y1 $x2 $y2
    draw::port $name $layer $x1 $y1 $x2 $y2 $index
}

# Read the subcells
set cells [dict create]
foreach cell {delay_line level_shift clear_gen sample_dff} {
    dict set cells $cell [sensor_cell $cell]
}
set row_height [dict get $cells level_shift height]
foreach cell {clear_gen sample_dff} {
    if {abs([dict get $cells $cell height] - $row_height) > 1e-6} {
        error "$cell.mag is not as tall as level_shift.mag"
    }
}
set shift_width [dict get $cells level_shift width]
set flop_width [dict get $cells sample_dff width]
set clear_width [dict get $cells clear_gen width]
set line_width [dict get $cells delay_line width]
set line_height [dict get $cells delay_line height]
set rail [sensor_top sample_dff vss]

# Read the bottom of the flop's n-well
load sample_dff
select top cell
select area nwell
lassign [select bbox] - well_bottom - well_top
select clear
set port_top [sensor_top level_shift in]

# Read the tap places on the line
foreach tap [concat $early_taps $decision_taps] {
    set tap_x($tap) [expr {$line_x + [sensor_centre_x delay_line tap$tap]}]
}

# Place the early shifter under its tap, then its flop and clear_gen
set in_offset [sensor_centre_x level_shift in]
set places {}
foreach tap $early_taps {
    set shift_x($tap) [expr {$tap_x($tap) - $in_offset}]
    set flop_x($tap) [expr {$shift_x($tap) + $shift_width + $flop_gap}]
    set right [expr {$flop_x($tap) + $flop_width}]
}
set clear_gen_x $right
set early_right [expr {$clear_gen_x + $clear_width}]

# Place the decision shifters side by side, the anchor under its tap
set anchor [lsearch $decision_taps $anchor_tap]
set index 0
foreach tap $decision_taps {
    set shift_x($tap) [expr {$tap_x($anchor_tap) - $in_offset + ($index - $anchor) * $shift_width}]
    incr index
}
set group_left $shift_x([lindex $decision_taps 0])
if {$group_left < $early_right} {
    error "sensor has no room for the decision shifters right of clear_gen"
}

# Place the decision flops right of the shifters, each behind its gap
set x [expr {$shift_x([lindex $decision_taps end]) + $shift_width}]
foreach tap $decision_taps {
    set flop_x($tap) [expr {$x + $flop_gap}]
    set x [expr {$flop_x($tap) + $flop_width}]
}
set row_left $shift_x([lindex $early_taps 0])
set row_right $x

# Put the vss strap left of the row, under the line
set strap_left [expr {$row_left - 1.50}]
set strap_right [expr {$row_left - 0.50}]
if {$strap_left < $line_x || $strap_right > $line_x + $line_width} {
    error "sensor needs the vss strap left of the flop row under the line"
}

# Check the jogs of the taps
#
# A jog longer than this would reach the straps of the next shifter.
foreach tap [concat $early_taps $decision_taps] {
    set in_x($tap) [expr {$shift_x($tap) + $in_offset}]
    if {abs($tap_x($tap) - $in_x($tap)) > $jog_room} {
        error "sensor cannot jog tap$tap from x $tap_x($tap) um to its shifter at $in_x($tap) um"
    }
}

# Set the channel tracks and the line's height
set index 0
foreach nets $track_nets {
    foreach net $nets {
        set track($net) [expr {$row_height + $channel_margin + $index * $track_pitch}]
    }
    incr index
}
set line_y [draw::snap [expr {$track(clear) + $track_pitch}]]

load $cell_name

# Place the subcells
proc sensor_place {cell name x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}
sensor_place delay_line line $line_x $line_y
sensor_place clear_gen clear $clear_gen_x 0
foreach tap [concat $early_taps $decision_taps] {
    sensor_place level_shift shift$tap $shift_x($tap) 0
    sensor_place sample_dff flop$tap $flop_x($tap) 0
}

# Run the rails along the row and fill the flop gaps
#
# Fill the n-well from the flop's well bottom up, so that the flop's
# well merges with its neighbour's instead of ending 0.12 um from it.
draw::rect m1 $row_left [expr {$row_height - $rail}] $row_right $row_height
draw::rect m1 $strap_left 0 $row_right $rail
foreach tap [concat $early_taps $decision_taps] {
    draw::rect nwell [expr {$flop_x($tap) - $flop_gap}] $well_bottom $flop_x($tap) $well_top
}

# Join the line's vss rail to the row's
draw::rect m1 $strap_left 0 $strap_right [expr {$line_y + $rail}]

# Bring the taps down onto the shifters
set jog_y [expr {$row_height + 0.30}]
foreach tap [concat $early_taps $decision_taps] {
    sensor_wire m2 $tap_x($tap) $jog_y $tap_x($tap) [expr {$line_y + 0.05}]
    sensor_wire m2 $tap_x($tap) $jog_y $in_x($tap) $jog_y
    sensor_wire m2 $in_x($tap) [expr {$port_top - 0.20}] $in_x($tap) $jog_y
}

# Route each shifter's output to its flop's d
set out_offset [sensor_centre_x level_shift out]
set d_offset [sensor_centre_x sample_dff d]
set d_top [sensor_top sample_dff d]
set spans [dict create]
foreach tap [concat $early_taps $decision_taps] {
    set y $track(s$tap)
    set out_x($tap) [expr {$shift_x($tap) + $out_offset}]
    set d_x [expr {$flop_x($tap) + $d_offset}]
    sensor_wire m2 $out_x($tap) [expr {$port_top - 0.20}] $out_x($tap) $y
    sensor_wire m2 $d_x [expr {$d_top - 0.20}] $d_x $y
    draw::via2 $out_x($tap) $y
    draw::via2 $d_x $y
    sensor_wire m3 $out_x($tap) $y $d_x $y
    dict lappend spans $y [list $out_x($tap) $d_x]
}

# Check that the nets sharing a track stay apart
dict for {y list} $spans {
    set list [lsort -real -index 0 $list]
    for {set index 1} {$index < [llength $list]} {incr index} {
        if {[lindex $list $index 0] - [lindex $list [expr {$index - 1}] 1] < 0.51} {
            error "sensor routes two outputs on the track at y $y um into each other"
        }
    }
}

# Route clear from clear_gen to the shifters and up to the line
set clear_offset [sensor_centre_x level_shift clear]
set source_x [expr {$clear_gen_x + [sensor_centre_x clear_gen clear]}]
set sinks [list $source_x]
foreach tap [concat $early_taps $decision_taps] {
    lappend sinks [expr {$shift_x($tap) + $clear_offset}]
}
foreach x $sinks {
    sensor_wire m2 $x [expr {$port_top - 0.20}] $x $track(clear)
    draw::via2 $x $track(clear)
}
set sinks [lsort -real $sinks]
sensor_wire m3 [lindex $sinks 0] $track(clear) [lindex $sinks end] $track(clear)
set strip_y [expr {$line_y + [sensor_centre_y delay_line clear]}]
sensor_wire m3 $source_x $track(clear) $source_x $strip_y
draw::via2 $source_x $strip_y

# Route clk_ref to the line's in
set in_y [expr {$line_y + [sensor_centre_y delay_line in]}]
lassign [sensor_box delay_line in] - in_y1 in_x2 in_y2
draw::rect m1 [expr {$clk_x - $half}] [expr {$line_y + $in_y1}] [expr {$line_x + $in_x2}] [expr {$line_y + $in_y2}]
draw::via1 $clk_x $in_y
sensor_wire m2 $clk_x $track(clk_ref) $clk_x $in_y
draw::via2 $clk_x $track(clk_ref)

# Route clk_ref to clear_gen's clk
set clock_x [expr {$clear_gen_x + [sensor_centre_x clear_gen clk]}]
sensor_wire m2 $clock_x [expr {$port_top - 0.20}] $clock_x $track(clk_ref)
draw::via2 $clock_x $track(clk_ref)

# Route clk_ref to each flop's clk through its gap
lassign [sensor_box sample_dff clk] - clk_y1 clk_x2 clk_y2
set clk_y [sensor_centre_y sample_dff clk]
set last_x $clk_x
foreach tap [concat $early_taps $decision_taps] {
    set x [expr {$flop_x($tap) - $flop_gap / 2.0}]
    draw::via1 $x $clk_y
    draw::rect m1 $x $clk_y1 [expr {$flop_x($tap) + $clk_x2}] $clk_y2
    sensor_wire m2 $x $clk_y $x $track(clk_ref)
    draw::via2 $x $track(clk_ref)
    set last_x [expr {max($last_x, $x)}]
}
sensor_wire m3 $clk_x $track(clk_ref) $last_x $track(clk_ref)

# Run vsense around the left side and along the row
#
# Keep the wire left of the line's clear strip, which starts at the
# line's left edge on the vsense rail.
lassign [sensor_box delay_line vsense] - rail_y1 - rail_y2
set rail_mid [expr {$line_y + ($rail_y1 + $rail_y2) / 2.0}]
lassign [sensor_box level_shift vsense] - strip_y1 - strip_y2
set strip_mid [expr {($strip_y1 + $strip_y2) / 2.0}]
draw::rect m1 [expr {$vsense_x - $half}] [expr {$line_y + $rail_y1}] [expr {$line_x + 0.20}] [expr {$line_y + $rail_y2}]
draw::via1 $vsense_x $rail_mid
sensor_wire m2 $vsense_x $strip_mid $vsense_x $rail_mid
draw::rect m2 [expr {$vsense_x - $half}] $strip_y1 [expr {$shift_x([lindex $decision_taps end]) + $shift_width}] $strip_y2

# Set the abutment box, from the vsense wire to the last flop
set top [expr {$line_y + $line_height}]
draw::abutment 0 0 [draw::snap $row_right] [draw::snap $top]

# Label the ports
set q_box [sensor_box sample_dff q]
sensor_port clk_ref m2 [expr {$clk_x - $half}] [expr {$track(clk_ref) + $half}] \
    [expr {$clk_x + $half}] [expr {$in_y - $half}] 1
set index 2
foreach tap [concat $early_taps $decision_taps] {
    lassign $q_box x1 y1 x2 y2
    sensor_port passed$tap m2 [expr {$flop_x($tap) + $x1}] $y1 [expr {$flop_x($tap) + $x2}] $y2 $index
    incr index
}
sensor_port vsense m2 [expr {$vsense_x - $half}] $strip_y2 [expr {$vsense_x + $half}] [expr {$rail_mid - $half}] 7
sensor_port vdd m1 $row_left [expr {$row_height - $rail}] $row_right $row_height 8
sensor_port vss m1 $strap_left 0 $row_right $rail 9

# Label the inner nets that the benches probe
foreach tap [concat $early_taps $decision_taps] {
    sensor_label t$tap m2 [expr {$tap_x($tap) - $half}] [expr {$jog_y + $half}] \
        [expr {$tap_x($tap) + $half}] $line_y
    sensor_label s$tap m2 [expr {$out_x($tap) - $half}] $row_height \
        [expr {$out_x($tap) + $half}] [expr {$track(s$tap) - $half}]
}
sensor_label clear m2 [expr {$source_x - $half}] $row_height \
    [expr {$source_x + $half}] [expr {$track(clear) - $half}]
