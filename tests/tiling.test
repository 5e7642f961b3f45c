# Tests of dl_stage tiling
#
# Abuts built dl_stage cells in a row in Magic, at the pitch that the
# cell records, and checks Magic's DRC and the extracted connectivity.
# Needs build/layout/dl_stage.mag, which `make` writes.

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set layout [file join $root build layout dl_stage.mag]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Build a row of stages in Magic and extract it
#
# Returns the DRC report and the extracted SPICE text.
proc tile_row {count} {
    global layout rcfile
    if {![file readable $layout]} {
        error "$layout is missing, run make first"
    }
    set folder [makeDirectory row[clock clicks]]
    file copy [file join [file dirname $layout] dl_stage.mag] $folder
    set script [file join $folder row.tcl]
    set channel [open $script w]
    puts $channel [string map [list COUNT $count] {
        load dl_stage
        set box [property abutment_um]
        set pitch [expr {[lindex $box 2] - [lindex $box 0]}]
        load row
        for {set index 0} {$index < COUNT} {incr index} {
            set x [expr {$index * $pitch}]
            box ${x}um 0um ${x}um 0um
            getcell dl_stage
        }
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        puts "ROW_DRC [llength [drc listall why]]"
        extract all
        ext2spice lvs
        ext2spice
        puts "ROW_DONE"
        quit -noprompt
    }]
    close $channel
    set here [pwd]
    cd $folder
    try {
        catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output
    } finally {
        cd $here
    }
    if {![string match *ROW_DONE* $output]
            || ![regexp {ROW_DRC (\d+)} $output -> errors]} {
        error "Magic did not finish the row: [string range $output end-400 end]"
    }
    set channel [open [file join $folder row.spice] r]
    set spice [read $channel]
    close $channel
    return [list $errors $spice]
}

# Read the instance nodes of the row
proc row_instances {spice} {
    set nodes {}
    foreach {line index in out supply ground} [regexp -all -inline -line \
            {^Xdl_stage_(\d+) (\S+) (\S+) (\S+) (\S+) dl_stage$} $spice] {
        dict set nodes $index [list $in $out $supply $ground]
    }
    return $nodes
}

test tiling-row-is-drc-clean {three abutted stages pass Magic's full DRC} -body {
    lassign [tile_row 3] errors spice
    set errors
} -result 0

test tiling-row-chains {each stage's output is the next stage's input, rails shared} -body {
    lassign [tile_row 3] errors spice
    set nodes [row_instances $spice]
    set result [dict size $nodes]
    foreach index {0 1} {
        set next [expr {$index + 1}]
        lappend result [expr {[lindex [dict get $nodes $index] 1] eq [lindex [dict get $nodes $next] 0]}]
        lappend result [expr {[lindex [dict get $nodes $index] 2] eq [lindex [dict get $nodes $next] 2]}]
        lappend result [expr {[lindex [dict get $nodes $index] 3] eq [lindex [dict get $nodes $next] 3]}]
    }
    set result
} -result {3 1 1 1 1 1 1}

test tiling-parser-refuses-empty {the instance reader finds nothing in a netlist without the row} -body {
    dict size [row_instances "* empty\n.subckt row\n.ends\n"]
} -result 0

cleanupTests
