# Tests of the mistyrail netlist and layout commands
#
# Each test copies the tool, templates and generators into a scratch tree,
# damages the copy where the case needs it, and runs the command there.

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

# Make a scratch copy of the project's sources
proc scratch_tree {} {
    global root
    set folder [makeDirectory tree[clock clicks]]
    foreach part {tool spice layout} {
        file copy -force [file join $root $part] [file join $folder $part]
    }
    return $folder
}

# Run the tool in a tree, returning exit status and output
proc run_tool {tree args} {
    global tclsh
    set status [catch {
        exec $tclsh [file join $tree tool mistyrail.tcl] {*}$args 2>@1
    } output]
    return [list $status $output]
}

# Netlists

test netlist-writes-sized-cells {netlist expands both templates with the default sizes} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree netlist --build [file join $tree build]] status output
    set text [read [set channel [open [file join $tree build netlist dl_stage.spice]]]]
    close $channel
    list $status [regexp {l=3.01u} $text] [string first "\$" $text] \
        [file exists [file join $tree build netlist sample_dff.spice]]
} -result {0 1 -1 1}

test netlist-missing-template {a missing template fails and writes nothing} -body {
    set tree [scratch_tree]
    file delete [file join $tree spice sample_dff.spice]
    lassign [run_tool $tree netlist --build [file join $tree build]] status output
    list $status [regexp {template .*sample_dff.spice is missing} $output] \
        [file exists [file join $tree build netlist]]
} -result {1 1 0}

test netlist-unknown-cell {an unknown cell fails with the known names} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree netlist nocell --build [file join $tree build]] status output
    list $status [regexp {unknown cell nocell \(known: dl_stage, sample_dff, level_shift, clear_gen, delay_line, sensor, window, ramp_compare, modulator, dead_time, gate_driver, power_switch, controller\)} $output]
} -result {1 1}

test netlist-garbled-sizing {a sizing line that is not set NAME NUMBER fails} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree netlist --sizing [file join $cases sizing_garbled.tcl] \
        --build [file join $tree build]] status output
    list $status [regexp {sizing_garbled.tcl line 4 is garbled} $output] \
        [file exists [file join $tree build netlist]]
} -result {1 1 0}

test netlist-sizing-runs-no-code {a sizing line with a command is refused, not run} -body {
    set tree [scratch_tree]
    set marker [file join $tree ran]
    set sizing [file join $tree sizing.tcl]
    set channel [open $sizing w]
    puts $channel "set dl_l \[close \[open $marker w\]\]"
    close $channel
    lassign [run_tool $tree netlist --sizing $sizing --build [file join $tree build]] status output
    list $status [regexp {line 1 is garbled} $output] [file exists $marker]
} -result {1 1 0}

test netlist-sizing-missing-size {a template size that the sizing file lacks fails} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree netlist --sizing [file join $cases sizing_without_ff.tcl] \
        --build [file join $tree build]] status output
    list $status [regexp {uses ff_\w+, which the sizing file does not set} $output] \
        [file exists [file join $tree build netlist]]
} -result {1 1 0}

test netlist-sizing-file-missing {a sizing file that is not there fails} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree netlist --sizing [file join $tree none.tcl] \
        --build [file join $tree build]] status output
    list $status [regexp {none.tcl is missing or unreadable} $output]
} -result {1 1}

test netlist-wrong-kit {the made-up kit nokit fails as not on this machine} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree netlist --kit nokit --build [file join $tree build]] status output
    list $status [regexp {kit nokit is not on this machine} $output] \
        [file exists [file join $tree build netlist]]
} -result {1 1 0}

test netlist-failure-keeps-old-output {a failed run leaves the earlier netlists as they were} -body {
    set tree [scratch_tree]
    set build [file join $tree build]
    run_tool $tree netlist --build $build
    set before [file mtime [file join $build netlist dl_stage.spice]]
    after 1100
    file delete [file join $tree spice sample_dff.spice]
    lassign [run_tool $tree netlist --build $build] status output
    list $status [expr {[file mtime [file join $build netlist dl_stage.spice]] == $before}] \
        [llength [glob -nocomplain -directory $build .*partial]]
} -result {1 1 0}

test usage-unknown-command {an unknown command fails with the usage} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree place] status output
    list $status [regexp {unknown command place} $output]
} -result {1 1}

# Layouts

test layout-writes-mag-and-gds {layout draws dl_stage into .mag and .gds} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree layout dl_stage --build [file join $tree build]] status output
    list $status [file exists [file join $tree build layout dl_stage.mag]] \
        [file exists [file join $tree build layout dl_stage.gds]] \
        [regexp {mistyrail: layout dl_stage} $output]
} -result {0 1 1 1}

test layout-magic-error {an error inside the generator fails and writes nothing} -body {
    set tree [scratch_tree]
    set channel [open [file join $tree layout dl_stage.tcl] a]
    puts $channel "paint nosuchlayer_at_all\nerror {generator stopped}"
    close $channel
    lassign [run_tool $tree layout dl_stage --build [file join $tree build]] status output
    list $status [regexp {layout dl_stage failed: .*generator stopped} $output] \
        [file exists [file join $tree build layout]]
} -result {1 1 0}

test layout-unknown-layer {a layer name that Magic does not know fails the generator} -body {
    set tree [scratch_tree]
    set channel [open [file join $tree layout dl_stage.tcl] a]
    puts $channel "draw::rect metal7x 0 5 1 6"
    close $channel
    lassign [run_tool $tree layout dl_stage --build [file join $tree build]] status output
    list $status [regexp {layer metal7x is not one of the drawing layers} $output] \
        [file exists [file join $tree build layout]]
} -result {1 1 0}

test layout-magic-drc-error {a drawing that breaks Magic's rules fails} -body {
    set tree [scratch_tree]
    set channel [open [file join $tree layout dl_stage.tcl] a]
    puts $channel "draw::rect m1 0 5 0.1 6"
    close $channel
    lassign [run_tool $tree layout dl_stage --build [file join $tree build]] status output
    list $status [regexp {Magic DRC found \d+ errors in dl_stage} $output] \
        [file exists [file join $tree build layout]]
} -result {1 1 0}

test layout-missing-generator {a missing generator fails and writes nothing} -body {
    set tree [scratch_tree]
    file delete [file join $tree layout sample_dff.tcl]
    lassign [run_tool $tree layout --build [file join $tree build]] status output
    list $status [regexp {layout generator .*sample_dff.tcl is missing} $output] \
        [file exists [file join $tree build layout]]
} -result {1 1 0}

test layout-schematic-only {a cell with only a schematic fails and writes nothing} -body {
    set tree [scratch_tree]
    lassign [run_tool $tree layout power_switch --build [file join $tree build]] status output
    list $status [regexp {cell power_switch has no layout yet, only a schematic} $output] \
        [file exists [file join $tree build layout]]
} -result {1 1 0}

test layout-no-magic {layout fails when magic is not on PATH} -body {
    global env
    set tree [scratch_tree]
    set saved $env(PATH)
    set env(PATH) [file dirname [info nameofexecutable]]
    try {
        lassign [run_tool $tree layout dl_stage --build [file join $tree build]] status output
    } finally {
        set env(PATH) $saved
    }
    list $status [regexp {magic is not on PATH} $output]
} -result {1 1}

test layout-subcells-first {a hierarchical cell draws its subcells first, in list order} -body {
    set tree [scratch_tree]
    set status [catch {
        exec [info nameofexecutable] << [format {
            source %s
            puts [mistyrail::with_subcells sensor]
            puts [mistyrail::with_subcells {delay_line sample_dff}]
        } [file join $tree tool mistyrail.tcl]]
    } output]
    list $status $output
} -result {0 {dl_stage sample_dff level_shift clear_gen delay_line sensor
dl_stage sample_dff delay_line}}

test extract-no-signoff {extract fails when signoff is not on PATH} -body {
    global env
    set tree [scratch_tree]
    set saved $env(PATH)
    set env(PATH) [file dirname [info nameofexecutable]]
    try {
        lassign [run_tool $tree extract dl_stage --build [file join $tree build]] status output
    } finally {
        set env(PATH) $saved
    }
    list $status [regexp {signoff is not on PATH} $output]
} -result {1 1}

test layout-off-grid-size {a size off the 5 nm grid fails in the generator} -body {
    set tree [scratch_tree]
    set sizing [file join $tree sizing.tcl]
    set channel [open $sizing w]
    puts $channel "set dl_l 3.0012\nset dl_wn 0.3\nset dl_wp 0.6\nset ff_l 0.13\nset ff_wn 0.3\nset ff_wp 0.6"
    close $channel
    lassign [run_tool $tree layout dl_stage --sizing $sizing --build [file join $tree build]] status output
    list $status [regexp {dl_l = 3.0012 um is not on the 5 nm grid} $output]
} -result {1 1}

test layout-ignores-stale-cell {a stale cell of the same name in the working folder is not drawn over} -body {
    global tclsh
    set tree [scratch_tree]
    run_tool $tree layout dl_stage --build [file join $tree clean]

    # Plant a stale dl_stage.mag with extra metal in the working folder
    set stale [makeDirectory stale[clock clicks]]
    set channel [open [file join $tree clean layout dl_stage.mag] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $stale dl_stage.mag] w]
    puts -nonewline $channel [string map {"<< metal1 >>\n" "<< metal1 >>\nrect 0 2000 400 2400\n"} $text]
    close $channel

    set here [pwd]
    cd $stale
    try {
        lassign [run_tool $tree layout dl_stage --build [file join $tree again]] status output
    } finally {
        cd $here
    }
    set read_geometry {{path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        regsub -line {^timestamp .*$} $text {} text
        return $text
    }}
    list $status [expr {[apply $read_geometry [file join $tree clean layout dl_stage.mag]]
        eq [apply $read_geometry [file join $tree again layout dl_stage.mag]]}]
} -result {0 1}

cleanupTests
