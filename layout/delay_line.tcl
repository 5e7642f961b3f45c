# delay_line layout generator
#
# Twenty-one dl_stage cells in one row, placed by plain abutment at the
# pitch that dl_stage records in abutment_um. Each output meets the next
# input on metal1, and the rails, taps, well and the metal2 clear strip
# join along the row. Stages are never mirrored, because mirrored
# neighbours fail the kit's deck at the join.
#
# Taps 12 and 18 to 21 leave on metal2. A via1 on the end of the
# stage's out route drops each tap straight down across the vss rail to
# the bottom edge, where the level shifters of the sensor meet it.
#
# dl_stage must be drawn earlier in the same run, into the same folder.
# Sizes come from the sizing file: dl_l, dl_clear_l.

set stage_count 21
set taps {tap12 12 tap18 18 tap19 19 tap20 20 tap21 21}

# Find the stage drawn earlier in this run
#
# Check the file first, because Magic would create an empty dl_stage
# without a word.
if {![file exists dl_stage.mag]} {
    error "delay_line needs dl_stage.mag in [pwd], draw dl_stage first in the same run"
}
load dl_stage

# Read the stage pitch and height
lassign [property abutment_um] left bottom right top
set pitch [draw::on_grid pitch [expr {$right - $left}]]
set height [expr {$top - $bottom}]

# Refuse a stage drawn at another length
set length [draw::on_grid dl_l $dl_l]
set expected [expr {2 * ($length + 0.95) + $dl_clear_l + 0.44}]
if {abs($pitch - $expected) > 0.001} {
    error "dl_stage.mag is $pitch um wide, but dl_l = $length um gives $expected um"
}

# Read the stage's port boxes in micrometres
units microns
select top cell
select area labels
set boxes [dict create]
foreach text [setlabel text] box [setlabel box] {
    dict set boxes $text $box
}
foreach name {in out clear vsense vss} {
    if {![dict exists $boxes $name]} {
        error "dl_stage.mag has no $name label"
    }
}
lassign [dict get $boxes in] - route_y1 - route_y2
lassign [dict get $boxes clear] - clear_y1 - clear_y2
lassign [dict get $boxes vss] - - - rail
set route_mid [expr {($route_y1 + $route_y2) / 2.0}]
set width [expr {$stage_count * $pitch}]

load $cell_name

# Place the stages left to right
for {set stage 1} {$stage <= $stage_count} {incr stage} {
    set x [expr {($stage - 1) * $pitch - $left}]
    getcell dl_stage child 0 0 parent [format %.3fum $x] [format %.3fum [expr {-$bottom}]]
    identify stage$stage
}

# Bring each tap down to the bottom edge
#
# Centre the via 0.15 um left of the junction, so that its pads stay
# inside the tapped stage, also at the end of the row. The via pad then
# clears the clear NMOS's source strap below and the clear strap above.
set tap_places [dict create]
foreach {name stage} $taps {
    set tap_x [expr {$stage * $pitch - 0.15}]
    dict set tap_places $name $tap_x
    draw::via1 $tap_x $route_mid
    draw::rect m2 [expr {$tap_x - 0.15}] 0 [expr {$tap_x + 0.15}] $route_mid
}

# Set the abutment box, the row width and rail to rail
draw::abutment 0 0 $width $height

# Label the ports
#
# Paint each label's box in the top cell too, because Magic's
# hierarchical extraction ignores a label that lies only on subcell
# paint and leaves its port open.
proc delay_line_port {name layer x1 y1 x2 y2 index} {
    draw::rect $layer $x1 $y1 $x2 $y2
    draw::port $name $layer $x1 $y1 $x2 $y2 $index
}
delay_line_port in m1 0 $route_y1 0.2 $route_y2 1
delay_line_port clear m2 0 $clear_y1 $width $clear_y2 2
set index 3
dict for {name tap_x} $tap_places {
    delay_line_port $name m2 [expr {$tap_x - 0.15}] 0 [expr {$tap_x + 0.15}] 0.2 $index
    incr index
}
delay_line_port vsense m1 0 [expr {$height - $rail}] $width $height 8
delay_line_port vss m1 0 0 $width $rail 9
