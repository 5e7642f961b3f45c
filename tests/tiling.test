# Tests of row tiling
#
# Abuts built cells in a row in Magic, at the pitch that each cell
# records, and checks Magic's DRC and the extracted connectivity. The
# delay line abuts dl_stage cells, and the flop row abuts level_shift,
# sample_dff and clear_gen cells. Needs build/layout/, which `make`
# writes.

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set layouts [file join $root build layout]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Build a row of cells in Magic and extract it
#
# Places the cells from left to right, each with its origin where the
# one before ends, at the pitch that it records. Returns the DRC error
# count and the extracted SPICE text.
proc tile_cells {cells} {
    global layouts rcfile
    set folder [makeDirectory row[clock clicks]]
    foreach cell [lsort -unique $cells] {
        set layout [file join $layouts $cell.mag]
        if {![file readable $layout]} {
            error "$layout is missing, run make first"
        }
        file copy $layout $folder
    }
    set script [file join $folder row.tcl]
    set channel [open $script w]
    puts $channel [string map [list CELLS [list $cells]] {
        set cells CELLS
        foreach cell [lsort -unique $cells] {
            load $cell
            set box [property abutment_um]
            set pitch($cell) [expr {[lindex $box 2] - [lindex $box 0]}]
        }
        load row
        set x 0
        foreach cell $cells {
            box ${x}um 0um ${x}um 0um
            getcell $cell child 0 0
            set x [expr {$x + $pitch($cell)}]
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

# Build a row of one cell
proc tile_row {cell count} {
    return [tile_cells [lrepeat $count $cell]]
}

# Read the instance nodes of the row, by instance number
proc row_instances {cell spice} {
    regsub -all {\n\+} $spice { } spice
    set nodes {}
    foreach {line index ports} [regexp -all -inline -line \
            "^X${cell}_(\\d+) (.*) $cell\$" $spice] {
        dict set nodes $index [split $ports]
    }
    return $nodes
}

test tiling-stages-drc-clean {three abutted stages pass Magic's full DRC} -body {
    lassign [tile_row dl_stage 3] errors spice
    set errors
} -result 0

test tiling-stages-chain {each stage's output is the next stage's input, clear and rails shared} -body {
    lassign [tile_row dl_stage 3] errors spice
    set nodes [row_instances dl_stage $spice]
    set result [dict size $nodes]
    foreach index {0 1} {
        set next [expr {$index + 1}]
        lappend result [expr {[lindex [dict get $nodes $index] 1] eq [lindex [dict get $nodes $next] 0]}]
        foreach port {2 3 4} {
            lappend result [expr {[lindex [dict get $nodes $index] $port] eq [lindex [dict get $nodes $next] $port]}]
        }
    }
    set result
} -result {3 1 1 1 1 1 1 1 1}

test tiling-stages-clear {clear is one net along the row, apart from every other net} -body {
    lassign [tile_row dl_stage 3] errors spice
    set nodes [row_instances dl_stage $spice]
    set clears {}
    set others {}
    dict for {index ports} $nodes {
        lappend clears [lindex $ports 2]
        lappend others {*}[lreplace $ports 2 2]
    }
    list [llength [lsort -unique $clears]] [expr {[lindex $clears 0] in $others}]
} -result {1 0}

test tiling-flops-drc-clean {four abutted flops pass Magic's full DRC} -body {
    lassign [tile_row sample_dff 4] errors spice
    set errors
} -result 0

test tiling-flops-apart {four abutted flops share rails and keep d, clk and q apart} -body {
    lassign [tile_row sample_dff 4] errors spice
    set nodes [row_instances sample_dff $spice]
    set signals {}
    set rails {}
    dict for {index ports} $nodes {
        lappend signals {*}[lrange $ports 0 2]
        lappend rails [lrange $ports 3 4]
    }
    list [dict size $nodes] [llength [lsort -unique $signals]] [llength [lsort -unique $rails]]
} -result {4 12 1}

test tiling-shifters-drc-clean {four abutted level shifters pass Magic's full DRC} -body {
    lassign [tile_row level_shift 4] errors spice
    set errors
} -result 0

test tiling-shifters-apart {four abutted level shifters share vsense, vdd and vss and keep in, clear and out apart} -body {
    lassign [tile_row level_shift 4] errors spice
    set nodes [row_instances level_shift $spice]
    set signals {}
    set rails {}
    dict for {index ports} $nodes {
        lappend signals {*}[lrange $ports 0 2]
        lappend rails [lrange $ports 3 5]
    }
    list [dict size $nodes] [llength [lsort -unique $signals]] [llength [lsort -unique $rails]]
} -result {4 12 1}

# Abut every ordered pair of the three flop-row cells once
set flop_row {level_shift sample_dff clear_gen level_shift clear_gen sample_dff level_shift}

test tiling-flop-row-drc-clean {a mixed flop row passes Magic's full DRC} -body {
    lassign [tile_cells $flop_row] errors spice
    set errors
} -result 0

test tiling-flop-row-apart {a mixed flop row shares vdd and vss and keeps every signal and vsense apart} -body {
    lassign [tile_cells $flop_row] errors spice
    set signals {}
    set senses {}
    set rails {}
    set count 0
    foreach {cell signal_count} {level_shift 3 sample_dff 3 clear_gen 2} {
        dict for {index ports} [row_instances $cell $spice] {
            incr count
            lappend signals {*}[lrange $ports 0 [expr {$signal_count - 1}]]
            if {$cell eq "level_shift"} {
                lappend senses [lindex $ports 3]
            }
            lappend rails [lrange $ports end-1 end]
        }
    }
    set nets [concat $signals $senses [lsort -unique [join $rails]]]
    list $count [llength [lsort -unique $rails]] [llength $nets] [llength [lsort -unique $nets]]
} -result {7 1 24 24}

test tiling-parser-finds-nothing {the instance reader finds nothing in a netlist without the row} -body {
    dict size [row_instances dl_stage "* empty\n.subckt row\n.ends\n"]
} -result 0

cleanupTests
