# Tests of the drawn delay line
#
# Extracts build/layout/delay_line.mag in Magic, with its dl_stage
# cells as subcells, and checks the stage chain, the taps and the clear
# line in the extracted netlist. Needs build/layout/, which `make`
# writes.
#
# Usage: tclsh tests/delay_line.test

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set layouts [file join $root build layout]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Extract the line in Magic
#
# Returns the extracted SPICE text. Extract once and keep the text,
# because every test reads the same netlist.
proc extract_line {} {
    global layouts rcfile extracted
    if {[info exists extracted]} {
        return $extracted
    }
    set folder [makeDirectory line[clock clicks]]
    foreach cell {dl_stage delay_line} {
        set layout [file join $layouts $cell.mag]
        if {![file readable $layout]} {
            error "$layout is missing, run make first"
        }
        file copy $layout $folder
    }
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel {
        load delay_line
        select top cell
        extract all
        ext2spice lvs
        ext2spice
        puts "LINE_DONE"
        quit -noprompt
    }
    close $channel
    set here [pwd]
    cd $folder
    try {
        catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output
    } finally {
        cd $here
    }
    if {![string match *LINE_DONE* $output]} {
        error "Magic did not extract the line: [string range $output end-400 end]"
    }
    set channel [open [file join $folder delay_line.spice] r]
    set extracted [read $channel]
    close $channel
    return $extracted
}

# Read the nodes of each stage, by stage number
proc line_stages {spice} {
    regsub -all {\n\+} $spice { } spice
    set nodes {}
    foreach {line index ports} [regexp -all -inline -line \
            {^Xstage(\d+) (.*) dl_stage$} $spice] {
        dict set nodes $index [split $ports]
    }
    return $nodes
}

test delay-line-ports {the extracted line has the schematic's ports in order} -body {
    regexp -line {^\.subckt delay_line (.*)$} [extract_line] -> ports
    set ports
} -result {in clear tap12 tap18 tap19 tap20 tap21 vsense vss}

test delay-line-chain {21 stages chain from in, each output the next stage's input} -body {
    set nodes [line_stages [extract_line]]
    set chained 0
    for {set index 1} {$index < 21} {incr index} {
        set out [lindex [dict get $nodes $index] 1]
        set next [lindex [dict get $nodes [expr {$index + 1}]] 0]
        incr chained [expr {$out eq $next}]
    }
    list [dict size $nodes] [lindex [dict get $nodes 1] 0] $chained
} -result {21 in 20}

test delay-line-taps {the taps are the outputs of stages 12 and 18 to 21, and no other} -body {
    set nodes [line_stages [extract_line]]
    set taps {}
    for {set index 1} {$index <= 21} {incr index} {
        set out [lindex [dict get $nodes $index] 1]
        if {[string match tap* $out]} {
            lappend taps $index $out
        }
    }
    set taps
} -result {12 tap12 18 tap18 19 tap19 20 tap20 21 tap21}

test delay-line-clear {clear is one net along the line, apart from every other net} -body {
    set nodes [line_stages [extract_line]]
    set clears {}
    set others {}
    dict for {index ports} $nodes {
        lappend clears [lindex $ports 2]
        lappend others {*}[lreplace $ports 2 2]
    }
    list [lsort -unique $clears] [expr {"clear" in $others}]
} -result {clear 0}

test delay-line-rails {every stage sits on the vsense and vss ports} -body {
    set nodes [line_stages [extract_line]]
    set rails {}
    dict for {index ports} $nodes {
        lappend rails [lrange $ports 3 4]
    }
    lsort -unique $rails
} -result {{vsense vss}}

test delay-line-reader-finds-nothing {the stage reader finds nothing in a netlist without stages} -body {
    dict size [line_stages "* empty\n.subckt delay_line in\n.ends\n"]
} -result 0

cleanupTests
